import math
import os
import re

from phase_adc import ngspice

SLOT = 62.5e-9
EDGE = 200e-12
BREAK_BEFORE_MAKE = 1e-9
LEAD = 5e-9
VCM = 0.9
AMPLITUDE = 0.25


def edge(slot, falling=False):
    """Bench time of a CLK16 edge of slots 4 to 7. Rising edge 4 falls at LEAD."""
    return LEAD + (slot - 4) * SLOT + (SLOT / 2 if falling else 0.0)


END_OF_AUTOZERO = edge(4) - 1e-9
ZERO_READ = edge(4, True) + 29e-9
CONNECT = edge(5, True)
BEFORE_DECISION = edge(6, True) - 1e-9
READ = edge(6, True) + 29e-9
ZERO_STOP = ZERO_READ + 1e-9
STOP = READ + 1e-9
TIME_STEP = 5e-10

# levels at the follower inputs, as RP - RN
LEVELS = {
    "l1": AMPLITUDE * math.cos(math.pi / 8),
    "l1n": -AMPLITUDE * math.cos(math.pi / 8),
    "l3": AMPLITUDE * math.cos(3 * math.pi / 8),
    "l3n": -AMPLITUDE * math.cos(3 * math.pi / 8),
}
VCM_CASES = {"vcm_low": 0.89, "vcm_high": 0.91}

CODE_BITS = 7
MID_CODE = 64
PROBE_MV = 10.0

# bisections: half range and steps, in mV at the Q pins or at the gates
AFTER_RANGE_MV = 1.6
AFTER_STEPS = 8
LEVEL_RANGE_MV = 3.2
LEVEL_STEPS = 8
LEVEL_PROBE_V = 0.2
GATE_RANGE_MV = 6.0
GATE_STEPS = 7
DELVTO_MV = 1.0
DELVTO_RANGE_MV = 1.2
DELVTO_STEPS = 7
# a higher threshold on the GSN input device reads as a positive offset at the inputs
SHIFTED_DEVICE = "@n.xcmp.xm2.nsg13_lv_pmos[delvto]"

FORCING_OHMS = 100
OPEN_OHMS = 1e12

# differences, made as vectors of each analysis' own plot before they are measured
WAVES = {
    "wave_inputs": "v(xbuf.sp) - v(xbuf.sn) - v(rp) + v(rn)",
    "wave_gates": "v(gsp) - v(gsn) - v(grp) + v(grn)",
    "wave_followers": "v(xbuf.fsp) - v(xbuf.fsn) - v(xbuf.frp) + v(xbuf.frn)",
    "wave_gate_source": "v(xbuf.sp) - v(xbuf.fsp) - v(xbuf.sn) + v(xbuf.fsn) - v(rp) + v(xbuf.frp) + v(rn) - v(xbuf.frn)",
}
PROBES = ("v(out)", "v(xbuf.sp)", "v(xbuf.sn)", "v(rp)", "v(rn)", "v(gsp)", "v(gsn)", "v(grp)", "v(grn)",
          "v(xbuf.fsp)", "v(xbuf.fsn)", "v(xbuf.frp)", "v(xbuf.frn)", "v(xbuf.vaz)")


def waveform(transitions, vdd):
    """PWL points of a logic input from its initial level (0 or 1) and (time, level) changes, 200 ps edges."""
    level = transitions[0]
    points = [0.0, level * vdd]
    for time, new_level in transitions[1:]:
        points += [time, level * vdd, time + EDGE, new_level * vdd]
        level = new_level
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{value:.6g}" for value in points) + ")"


def logic_inputs(level_path):
    """Version 2's sequence: auto-zero and hold end at edge 4, the zero-input decision fires in slot 4, Q (and the
    reference level when level_path is set) connects at the falling edge of slot 5 and fires in slot 6."""
    connect = edge(5, True)
    return {
        "trk_b": [0, (edge(4), 1)],
        "az": [1, (edge(4), 0)],
        "az_b": [0, (edge(4), 1)],
        "svcm_b": [0, (connect, 1)],
        "sq_b": [1, (connect + BREAK_BEFORE_MAKE, 0)],
        "rvcm_b": [0, (connect, 1)] if level_path else [0],
        "rlvl_b": [1, (connect + BREAK_BEFORE_MAKE, 0)] if level_path else [1],
        "clkc": [0, (edge(4, True), 1), (edge(5), 0), (edge(6, True), 1), (edge(7), 0)],
    }


def reference_path():
    """RP and RN as the network presents them: the VCM selector, a level held on a 200 fF pair that tracks its
    source until edge 4, five more selector terminals and the rail."""
    switch = "sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"
    lines = []
    for side in ("rp", "rn"):
        lines += [f"x_{side}_vcm {side} rvcm_b vcm vddd {switch}",
                  f"x_{side}_level {side} rlvl_b hold_{side} vddd {switch}",
                  *(f"x_{side}_off{index} {side} vddd vcm vddd {switch}" for index in range(5)),
                  f"x_{side}_rail {side} 0 cparasitic c=36f",
                  f"v_{side}_level {side}_source 0 dc {VCM}",
                  f"r_{side}_level {side}_source {side}_pin 5k",
                  f"x_{side}_track hold_{side} trk_b {side}_pin vddd sg13_lv_pmos w=1.3u l=0.32u ng=1 "
                  "as=0.442p ad=0.442p ps=3.28u pd=3.28u",
                  f"x_{side}_pair hold_{side} 0 cap_cmim w=11.5u l=11.5u"]
    return "\n".join(lines)


def deck(control, vdd):
    """Buffer and comparator through auto-zero, the zero-input decision and one compare, run by a control
    script that sets the Q pins, the reference level, the code and the switches between analyses."""
    drives = []
    for name, transitions in logic_inputs(level_path=False).items():
        drives += [f"v_{name} {name}_logic 0 {pwl(waveform(transitions, vdd))}",
                   f"x_{name} {name} {name}_logic vddd 0 sg13g2_buf_1"]
    drives = "\n".join(drives)
    bits = "\n".join(f"v_ofs{bit} ofs{bit} 0 dc 0" for bit in range(CODE_BITS))
    return f"""offset through auto-zero and compare
{ngspice.preamble()}{ngspice.standard_cells("sg13g2_buf_1")}
vdda_buffer vdda_buffer 0 {{vdd}}
vdda_comparator vdda_comparator 0 {{vdd}}
vddd vddd 0 {{vdd}}

i_bias 0 ibias 1u
r_bias ibias 0 10meg
c_bias ibias 0 1p

v_vcm vcm_source 0 dc {VCM}
r_vcm vcm_source vcm 5k
c_vcm vcm 0 200f
v_ip ip_source 0 {VCM}
r_ip ip_source ip 5k
c_ip ip 0 200f
v_in in_source 0 {VCM}
r_in in_source in 5k
c_in in 0 200f
v_qp qp_source 0 dc {VCM}
r_qp qp_source qp 5k
c_qp qp 0 200f
v_qn qn_source 0 dc {VCM}
r_qn qn_source qn 5k
c_qn qn 0 200f

{reference_path()}

{drives}

{bits}

* I stays off the signal followers, and the followers' boost, raised at edge 3, is on from the operating point
xbuf vdda_buffer 0 ibias nbd vcm ip in qp qn rp rn trk_b svcm_b vddd sq_b az az_b vddd gsp gsn grp grn buffer
xcmp vdda_comparator 0 nbd gsp gsn grp grn clkc ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 out out_b comparator
c_out out 0 5f
c_out_b out_b 0 5f

* the operating point would leave the output latch metastable
.ic v(out)=0 v(out_b)={{vdd}}

* gate forcing for the search at the comparator gates, open otherwise
r_force_sp gsp force_sp {OPEN_OHMS:g}
r_force_sn gsn force_sn {OPEN_OHMS:g}
r_force_rp grp force_rp {OPEN_OHMS:g}
r_force_rn grn force_rn {OPEN_OHMS:g}
v_force_sp force_sp 0 dc 0.4
v_force_sn force_sn 0 dc 0.4
v_force_rp force_rp 0 dc 0.4
v_force_rn force_rn 0 dc 0.4

.control
{control}
.endc
"""


class Script:
    """Lines of an ngspice control script. Every vector is declared before the first analysis, so that it
    lives in the constant plot and keeps its value from one analysis to the next."""

    probes = PROBES

    def __init__(self, vdd):
        self.vdd = vdd
        self.names = ["invalid", "lo", "hi", "x_lo", "x_hi", "k", "pin", "x", "base", "shifted", "out_level",
                      "high", "inputs_compare", "lo_first", "hi_first"]
        self.lines = []

    def declare(self, *names):
        self.names += [name for name in names if name not in self.names]

    def add(self, *lines):
        self.lines += lines

    def text(self):
        return "\n".join([f"let {name} = 0" for name in self.names] + [f"save {' '.join(self.probes)}"] + self.lines)

    def code(self, code):
        for bit in range(CODE_BITS):
            self.add(f"alter v_ofs{bit} dc = {self.vdd if code >> bit & 1 else 0}")

    def decision(self, time):
        """Reads OUT at time into high (1 or 0), and counts any output that is not a logic level."""
        self.add(f"meas tran out_level find v(out) at={time:.4e}",
                 "let high = 0",
                 f"if out_level > {0.5 * self.vdd:.4f}",
                 "  let high = 1",
                 "end",
                 f"if out_level > {0.2 * self.vdd:.4f}",
                 f"  if out_level < {0.8 * self.vdd:.4f}",
                 "    let invalid = invalid + 1",
                 "  end",
                 "end")

    def figure(self, name, vector=None):
        self.add(f"echo \"figure {name} $&{vector or name}\"")

    def level_path(self, on, level_v=0.0):
        """Connects the reference level at the falling edge of slot 5 (on), or keeps RP and RN at VCM."""
        for name, transitions in logic_inputs(on).items():
            if name in ("rvcm_b", "rlvl_b"):
                points = " ".join(f"{value:.6g}" for value in waveform(transitions, self.vdd))
                self.add(f"alter @v_{name}[pwl] = [ {points} ]")
        self.add(f"alter v_rp_level dc = {VCM + level_v / 2:.6f}", f"alter v_rn_level dc = {VCM - level_v / 2:.6f}")

    def code_search(self, name):
        """The search frame's binary search: one zero-input decision a bit, most significant first, keeping the
        bit where the decision came out low. The code is left on the OFS sources and echoed."""
        bits = [f"{name}_b{bit}" for bit in range(CODE_BITS)]
        self.declare(*bits, f"{name}_code")
        self.code(0)
        for bit in reversed(range(CODE_BITS)):
            self.add(f"alter v_ofs{bit} dc = {self.vdd}", f"tran {TIME_STEP:g} {ZERO_STOP:.4e}")
            self.decision(ZERO_READ)
            self.add("if high > 0.5", f"  alter v_ofs{bit} dc = 0", f"  let {name}_b{bit} = 0", "else",
                     f"  let {name}_b{bit} = 1", "end")
        self.add(f"let {name}_code = " + " + ".join(f"{1 << bit} * {name}_b{bit}" for bit in range(CODE_BITS)))
        self.figure(f"{name}_code")

    def bisection(self, name, centre, half_range, steps):
        """Bisection of the Q pins (V, centre may be a vector expression) for the compare of slot 6 that turns OUT
        high. Echoes the first range, the bracketing pin values and the follower-input difference read just
        before the two bracketing decisions."""
        self.add(f"let lo = {centre} - {half_range:.6g}", f"let hi = {centre} + {half_range:.6g}",
                 "let lo_first = lo", "let hi_first = hi", "let x_lo = 0", "let x_hi = 0", "let k = 0",
                 f"while k < {steps}",
                 "  let pin = (lo + hi) / 2",
                 f"  let x = {VCM} + pin / 2", "  alter v_qp dc = $&x",
                 f"  let x = {VCM} - pin / 2", "  alter v_qn dc = $&x",
                 f"  tran {TIME_STEP:g} {STOP:.4e}",
                 f"  let wave_inputs = {WAVES['wave_inputs']}",
                 f"  meas tran inputs_compare find wave_inputs at={BEFORE_DECISION:.4e}")
        self.decision(READ)
        self.add("  if high > 0.5", "    let hi = pin", "    let x_hi = inputs_compare", "  else",
                 "    let lo = pin", "    let x_lo = inputs_compare", "  end", "  let k = k + 1", "end",
                 f"echo \"bracket {name} $&lo_first $&hi_first $&lo $&hi $&x_lo $&x_hi\"")

    def gate_bisection(self, name, half_range, steps):
        """Bisection of the signal gates, forced around the auto-zero bias vaz, for the zero-input decision."""
        for side in ("sp", "sn", "rp", "rn"):
            self.add(f"alter r_force_{side} = {FORCING_OHMS}", f"alter v_force_{side} dc = $&vaz")
        self.add(f"let lo = {-half_range:.6g}", f"let hi = {half_range:.6g}", "let lo_first = lo",
                 "let hi_first = hi", "let k = 0", f"while k < {steps}",
                 "  let pin = (lo + hi) / 2",
                 "  let x = vaz + pin / 2", "  alter v_force_sp dc = $&x",
                 "  let x = vaz - pin / 2", "  alter v_force_sn dc = $&x",
                 f"  tran {TIME_STEP:g} {ZERO_STOP:.4e}")
        self.decision(ZERO_READ)
        self.add("  if high > 0.5", "    let hi = pin", "  else", "    let lo = pin", "  end", "  let k = k + 1", "end",
                 f"echo \"bracket {name} $&lo_first $&hi_first $&lo $&hi $&lo $&hi\"")
        for side in ("sp", "sn", "rp", "rn"):
            self.add(f"alter r_force_{side} = {OPEN_OHMS:g}")


def probes(vdd):
    """Script that starts with the path gain and the followers' own mismatch, code at mid scale, Q at +-PROBE_MV."""
    script = Script(vdd)
    readout = ("gates_plus", "gates_minus", "inputs_plus", "inputs_minus", "followers_plus", "followers_minus",
               "gate_source_mismatch", "vaz")
    script.declare(*readout, "g_compare", "g_autozero", "i_compare", "i_autozero", "f_compare", "f_autozero",
                   "gs_autozero", "vaz_now", "transfer", "r_compare", "reference_transfer")
    script.level_path(False)
    script.code(MID_CODE)
    for sign, suffix in ((1, "plus"), (-1, "minus")):
        half = sign * PROBE_MV / 2000
        script.add(f"alter v_qp dc = {VCM + half:.6f}", f"alter v_qn dc = {VCM - half:.6f}",
                   f"tran {TIME_STEP:g} {STOP:.4e}",
                   *(f"let {name} = {expression}" for name, expression in WAVES.items()),
                   f"meas tran g_compare find wave_gates at={BEFORE_DECISION:.4e}",
                   f"meas tran g_autozero find wave_gates at={END_OF_AUTOZERO:.4e}",
                   f"meas tran i_compare find wave_inputs at={BEFORE_DECISION:.4e}",
                   f"meas tran i_autozero find wave_inputs at={END_OF_AUTOZERO:.4e}",
                   f"meas tran f_compare find wave_followers at={BEFORE_DECISION:.4e}",
                   f"meas tran f_autozero find wave_followers at={END_OF_AUTOZERO:.4e}",
                   f"meas tran gs_autozero find wave_gate_source at={END_OF_AUTOZERO:.4e}",
                   f"meas tran vaz_now find v(xbuf.vaz) at={END_OF_AUTOZERO:.4e}",
                   f"let gates_{suffix} = g_compare - g_autozero",
                   f"let inputs_{suffix} = i_compare - i_autozero",
                   f"let followers_{suffix} = f_compare - f_autozero")
        if sign > 0:
            script.add("let gate_source_mismatch = gs_autozero", "let vaz = vaz_now")
    script.add(f"let transfer = (inputs_plus - inputs_minus) / {2 * PROBE_MV / 1000}")
    for name in readout:
        script.figure(name)
    return script


def sequence(vdd):
    """The rows' sequence in one ngspice run: the comparator's own offset at its gates with the code at mid
    scale, then the search at zero and the residue after it."""
    script = probes(vdd)
    script.gate_bisection("gate", GATE_RANGE_MV / 1000, GATE_STEPS)
    script.code_search("zero")
    script.bisection("after", 0, AFTER_RANGE_MV / 1000, AFTER_STEPS)
    script.figure("invalid")
    return script


def levels_sequence(vdd):
    """The residue after the search at zero when the reference path carries a level, with one input device
    shifted, and with VCM off the inputs' common mode, in one ngspice run."""
    script = probes(vdd)

    # the reference path's own transfer from its source to RP - RN, Q at VCM
    script.level_path(True, LEVEL_PROBE_V)
    script.add(f"alter v_qp dc = {VCM}", f"alter v_qn dc = {VCM}", f"tran {TIME_STEP:g} {BEFORE_DECISION + 1e-9:.4e}",
               "let wave_reference = v(rp) - v(rn)",
               f"meas tran r_compare find wave_reference at={BEFORE_DECISION:.4e}",
               f"let reference_transfer = r_compare / {LEVEL_PROBE_V}")
    script.level_path(False)
    script.figure("reference_transfer")

    # search and residue at zero, then with one input device shifted and the code kept
    script.code_search("zero")
    script.bisection("after", 0, AFTER_RANGE_MV / 1000, AFTER_STEPS)
    script.add(f"let base = {SHIFTED_DEVICE}", f"let shifted = base + {DELVTO_MV / 1000}",
               f"alter {SHIFTED_DEVICE} = $&shifted")
    script.bisection("delvto", f"{DELVTO_MV / 1000} / transfer", DELVTO_RANGE_MV / 1000, DELVTO_STEPS)
    script.add(f"alter {SHIFTED_DEVICE} = $&base")

    # the same code at the reference levels, the signal near each
    for name, level in LEVELS.items():
        script.level_path(True, level)
        script.bisection(f"after_{name}", f"{level:.6f} * reference_transfer / transfer", LEVEL_RANGE_MV / 1000,
                         LEVEL_STEPS)
    script.level_path(False)

    # VCM off the inputs' common mode: auto-zero and the search at VCM, conversions at 0.9 V
    for name, vcm in VCM_CASES.items():
        script.add(f"alter v_vcm dc = {vcm}")
        script.code_search(name)
        script.bisection(f"after_{name}", 0, AFTER_RANGE_MV / 1000, AFTER_STEPS)
    script.add(f"alter v_vcm dc = {VCM}")
    script.figure("invalid")
    return script


BRACKET = re.compile(r"(?m)^bracket (\S+)((?: \S+){6})\s*$")
FIGURE = re.compile(r"(?m)^figure (\S+) (\S+)\s*$")


def parse(log):
    """({name: value}, {name: (lo_first, hi_first, lo, hi, x_lo, x_hi)}) from the echoed lines of a log."""
    figures, brackets = {}, {}
    try:
        for match in FIGURE.finditer(log):
            figures[match.group(1)] = float(match.group(2))
        for match in BRACKET.finditer(log):
            brackets[match.group(1)] = tuple(float(value) for value in match.group(2).split())
    except ValueError:
        raise ngspice.SimulationError(f"garbled result line: {match.group(0)!r}") from None
    return figures, brackets


def threshold_mv(bracket):
    """Threshold of a finished bisection in mV, the mean of the two bracketing readings. Both ends of the first
    range must have been replaced by a decision, otherwise the threshold lies outside it."""
    lo_first, hi_first, lo, hi, x_lo, x_hi = bracket
    if not all(math.isfinite(value) for value in bracket):
        raise ngspice.SimulationError(f"bracket {bracket} holds a value that is not a number")
    if not lo_first <= lo < hi <= hi_first:
        raise ngspice.SimulationError(f"bracket {lo} .. {hi} does not lie inside {lo_first} .. {hi_first}")
    if lo == lo_first or hi == hi_first:
        raise ngspice.SimulationError(f"threshold outside the search range {lo_first:.6g} .. {hi_first:.6g} V")
    return 1000 * (x_lo + x_hi) / 2


def needed(table, name):
    if name not in table:
        raise ngspice.SimulationError(f"{name} is missing from the log")
    return table[name]


def gains(figures):
    """Path gain to the gates and follower gain, each per volt at the follower inputs."""
    input_step = needed(figures, "inputs_plus") - needed(figures, "inputs_minus")
    if abs(input_step) < 1e-4:
        raise ngspice.SimulationError(f"the probe moved the follower inputs by only {input_step:.3g} V")
    gain = (needed(figures, "gates_plus") - needed(figures, "gates_minus")) / input_step
    follower_gain = (needed(figures, "followers_plus") - needed(figures, "followers_minus")) / input_step
    return input_step, gain, follower_gain


def valid(figures):
    if needed(figures, "invalid") != 0:
        raise ngspice.SimulationError(f"{figures['invalid']:g} decisions left OUT between logic levels")


def summary(figures, brackets):
    """The offset rows' figures from the parsed log."""
    valid(figures)
    input_step, gain, follower_gain = gains(figures)
    gate_offset_mv = threshold_mv(needed(brackets, "gate"))
    follower_offset_mv = 1000 * needed(figures, "gate_source_mismatch") / follower_gain
    return {
        "gain_g": gain,
        "follower_gain": follower_gain,
        "hold_transfer": input_step / (2 * PROBE_MV / 1000),
        "vaz_v": needed(figures, "vaz"),
        "gate_offset_mv": gate_offset_mv,
        "follower_offset_mv": follower_offset_mv,
        "before_mv": gate_offset_mv / gain + follower_offset_mv,
        "code": needed(figures, "zero_code"),
        "after_mv": threshold_mv(needed(brackets, "after")),
    }


def levels_summary(figures, brackets):
    """The residues at the levels, under a shifted device and off VCM, from the parsed log."""
    valid(figures)
    _, gain, _ = gains(figures)
    after_mv = threshold_mv(needed(brackets, "after"))
    delvto_referred_mv = threshold_mv(needed(brackets, "delvto")) - after_mv
    result = {
        "code": needed(figures, "zero_code"),
        "after_mv": after_mv,
        "delvto_referred_mv": delvto_referred_mv,
        "delvto_times_g": delvto_referred_mv * gain / DELVTO_MV,
    }
    for name in LEVELS:
        result[f"after_{name}_mv"] = threshold_mv(needed(brackets, f"after_{name}"))
    for name in VCM_CASES:
        result[f"{name}_code"] = needed(figures, f"{name}_code")
        result[f"after_{name}_mv"] = threshold_mv(needed(brackets, f"after_{name}"))
    return result


def run(name, deck, sequence, summary):
    """Runs a bench's whole sequence in one ngspice run at the corner's supply and prints its figures."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise ngspice.SimulationError("SIGNOFF_VDD is not set to a number; run the bench through signoff") from None
    log = ngspice.run(deck(sequence(vdd).text(), vdd), name)
    for figure, value in summary(*parse(log)).items():
        print(f"{figure} = {value:.6g}")


def main():
    run("offset", deck, sequence, summary)


if __name__ == "__main__":
    main()
