import math

from benches import offset
from benches.offset import (BEFORE_DECISION, BREAK_BEFORE_MAKE, CODE_BITS, READ, STOP, TIME_STEP, edge, pwl,
                            threshold_mv, waveform)
from phase_adc import ngspice

# follower output as the gates see it through C_AZ: output resistance, kickback shunt, series capacitor
FOLLOWER_LEVEL = 0.6
FOLLOWER_OHMS = 10e3

MID_CODE = 64
# codes whose thresholds give each cell's weight: zero, every binary bit alone, then the three segments
CODES = (0, 1, 2, 4, 8, 16, 32, 64, 96, 127)
# the two end codes are found over the whole range, the others in a window about the straight line between them
END_RANGE_MV = 14.0
END_STEPS = 14
WINDOW_MV = 1.2
WINDOW_STEPS = 10
AFTER_RANGE_MV = 1.6
AFTER_STEPS = 10

GATES = "v(gsp) - v(gsn) - v(grp) + v(grn)"


# a code's threshold is taken from one decision, the input stepping at the falling edge of slot 4 and the
# comparator firing one slot later
SINGLE_READ = edge(5, True) + (READ - edge(6, True))
SINGLE_BEFORE = edge(5, True) - 1e-9
SINGLE_STOP = SINGLE_READ + 1e-9


def logic_inputs(single=False):
    """Auto-zero ends at edge 4, the zero-input decision fires in slot 4, the input steps at the falling edge of
    slot 5 and the compare fires in slot 6, as in the whole sequence. A single decision steps the input at the
    falling edge of slot 4 and fires in slot 5."""
    if single:
        return {
            "az": [1, (edge(4), 0)],
            "az_b": [0, (edge(4), 1)],
            "step": [0, (edge(4, True), 1)],
            "clkc": [0, (edge(5, True), 1), (edge(6), 0)],
        }
    return {
        "az": [1, (edge(4), 0)],
        "az_b": [0, (edge(4), 1)],
        "step": [0, (edge(5, True) + BREAK_BEFORE_MAKE, 1)],
        "clkc": [0, (edge(4, True), 1), (edge(5), 0), (edge(6, True), 1), (edge(7), 0)],
    }


def deck(control, vdd):
    """The comparator alone, each gate on a 2.3 pF series capacitor from a follower-like source, auto-zeroed to a
    bias made as the buffer makes it."""
    drives = []
    for name, transitions in logic_inputs().items():
        drives.append(f"v_{name} {name}_logic 0 {pwl(waveform(transitions, vdd))}")
        if name != "step":
            drives.append(f"x_{name} {name} {name}_logic vddd 0 sg13g2_buf_1")
    drives = "\n".join(drives)
    gates = []
    for side, sign in (("sp", "+"), ("sn", "-"), ("rp", "+"), ("rn", "-")):
        gate = "g" + side
        input_term = f" {sign} v(input) / 2 * v(step_logic) / {vdd}" if side in ("sp", "sn") else ""
        gates += [f"b_{side} {side}_source 0 v = {FOLLOWER_LEVEL}{input_term}",
                  f"r_{side} {side}_source f{side} {FOLLOWER_OHMS:g}",
                  f"x_{side}_shunt f{side} 0 cap_cmim w=18.3u l=18.3u",
                  f"x_{side}_series {gate} f{side} cap_cmim w=39u l=39u",
                  f"x_{side}_az_n {gate} az vaz 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u",
                  f"x_{side}_az_p {gate} az_b vaz vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u "
                  "pd=1.68u",
                  f"x_{side}_wire {gate} 0 cparasitic c=4f"]
    gates = "\n".join(gates)
    bits = "\n".join(f"v_ofs{bit} ofs{bit} 0 dc 0" for bit in range(CODE_BITS))
    return f"""comparator offset after its own code search
{ngspice.preamble()}{ngspice.standard_cells("sg13g2_buf_1")}
v_input input 0 dc 0
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}

* reference and auto-zero bias as in the buffer
i_bias vddd nbd 1u
x_reference nbd nbd 0 0 sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
x_vaz_sink vaz nbd 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_vaz_diode vaz vaz vddd vddd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x_vaz_decoupling vaz 0 cap_cmim w=20u l=20u

{gates}

{drives}

{bits}

xcmp vdda 0 nbd gsp gsn grp grn clkc ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 out out_b comparator
c_out out 0 5f
c_out_b out_b 0 5f

* the operating point would leave the output latch metastable
.ic v(out)=0 v(out_b)={{vdd}}

.control
{control}
.endc
"""


class Script(offset.Script):
    """The offset bench's control script, with the comparator's own vectors and probes."""

    probes = ("v(out)", "v(gsp)", "v(gsn)", "v(grp)", "v(grn)")

    def __init__(self, vdd):
        super().__init__(vdd)
        self.names = ["invalid", "lo", "hi", "lo_first", "hi_first", "x_lo", "x_hi", "k", "pin", "out_level", "high",
                      "gates_compare"]

    def single(self, on):
        """Switches between the whole sequence and a single decision."""
        for name in ("step", "clkc"):
            points = " ".join(f"{value:.6g}" for value in waveform(logic_inputs(on)[name], self.vdd))
            self.add(f"alter @v_{name}[pwl] = [ {points} ]")

    def bisection(self, name, centre, half_range, steps, single=False):
        """Bisection of the input step (V, centre may be a vector expression) for the compare that turns OUT high,
        echoing the first range, the bracketing inputs and the gate differences read just before the two
        bracketing decisions."""
        stop, before, read = (SINGLE_STOP, SINGLE_BEFORE, SINGLE_READ) if single else (STOP, BEFORE_DECISION, READ)
        self.add(f"let lo = {centre} - {half_range:.6g}", f"let hi = {centre} + {half_range:.6g}",
                 "let lo_first = lo", "let hi_first = hi", "let x_lo = 0", "let x_hi = 0", "let k = 0",
                 f"while k < {steps}",
                 "  let pin = (lo + hi) / 2", "  alter v_input dc = $&pin",
                 f"  tran {TIME_STEP:g} {stop:.4e}", f"  let wave_gates = {GATES}",
                 f"  meas tran gates_compare find wave_gates at={before:.4e}")
        self.decision(read)
        self.add("  if high > 0.5", "    let hi = pin", "    let x_hi = gates_compare", "  else", "    let lo = pin",
                 "    let x_lo = gates_compare", "  end", "  let k = k + 1", "end",
                 f"echo \"bracket {name} $&lo_first $&hi_first $&lo $&hi $&x_lo $&x_hi\"")

    def search_code_thresholds(self, wide_steps=None):
        """Thresholds of the code, the end codes first and the others in a window about the line between them.
        With wide_steps, a threshold that ends at an edge of its window is searched again over the whole range,
        and the later bracket replaces the first."""
        self.single(True)
        for code, vector in ((0, "end_low"), (127, "end_high")):
            self.code(code)
            self.bisection(f"code{code}", 0, END_RANGE_MV / 1000, END_STEPS, single=True)
            self.add(f"let {vector} = (lo + hi) / 2")
        for code in CODES:
            if code in (0, 127):
                continue
            self.code(code)
            self.bisection(f"code{code}", f"end_low + {code / 127:.6f} * (end_high - end_low)", WINDOW_MV / 1000,
                           WINDOW_STEPS, single=True)
            if wide_steps:
                self.add("if lo = lo_first | hi = hi_first")
                self.bisection(f"code{code}", 0, END_RANGE_MV / 1000, wide_steps, single=True)
                self.add("end")


def sequence(vdd):
    """The logic's search, then the residue through the whole sequence."""
    script = Script(vdd)
    # trapezoidal integration stopped one sample with a time step too small at nbd, so these runs use gear
    script.add("option method=gear")
    script.code_search("zero")
    script.bisection("after", 0, AFTER_RANGE_MV / 1000, AFTER_STEPS)
    script.add("echo \"figure invalid $&invalid\"")
    return script


def cell_weights(thresholds):
    """Weights in mV of the code's cells from the thresholds at CODES: the five binary bits, then the three
    segments, which OFS5 and OFS6 switch on one after another (32 turns on the first, 64 the second, 96 the
    third). A higher code moves the threshold down, so every weight of a working cell is positive."""
    missing = [code for code in CODES if code not in thresholds]
    if missing:
        raise ValueError(f"thresholds missing for codes {missing}")
    zero = thresholds[0]
    weights = [zero - thresholds[1 << bit] for bit in range(5)]
    weights.append(thresholds[16] - thresholds[32] + weights[4])
    weights.append(thresholds[32] - thresholds[64])
    weights.append(thresholds[64] - thresholds[96])
    return weights


def code_thresholds(weights, zero):
    """Threshold at every code from the cell weights, the cells adding up."""
    if len(weights) != 8:
        raise ValueError(f"{len(weights)} cell weights, expected 8")
    result = []
    for code in range(1 << CODE_BITS):
        low, segments = code & 31, code >> 5
        shift = sum(weights[bit] for bit in range(5) if low >> bit & 1) + sum(weights[5:5 + segments])
        result.append(zero - shift)
    return result


def code_figures(thresholds):
    """Step and span of the code, in mV at the gates, as equivalent inputs: a step is how far one code up moves
    the threshold down, and the span runs from code 0 to code 127 about mid code."""
    weights = cell_weights(thresholds)
    curve = code_thresholds(weights, thresholds[0])
    steps = [before - after for before, after in zip(curve, curve[1:])]
    if not all(math.isfinite(step) for step in steps):
        raise ValueError("a step is not a number")
    return {
        "ofs_step_min_mv": min(steps),
        "ofs_step_max_mv": max(steps),
        "ofs_span_low_mv": thresholds[MID_CODE] - thresholds[0],
        "ofs_span_high_mv": thresholds[MID_CODE] - thresholds[127],
        "ofs_superposition_mv": (thresholds[0] - thresholds[127]) - (curve[0] - curve[127]),
    }


def code_thresholds_mv(figures, brackets):
    """{code: threshold in mV} of a run whose every decision resolved."""
    offset.valid(figures)
    try:
        return {code: threshold_mv(brackets[f"code{code}"]) for code in CODES}
    except KeyError as missing:
        raise ngspice.SimulationError(f"{missing.args[0]} is missing from the log") from None


def summary(figures, brackets):
    offset.valid(figures)
    try:
        return {"code": figures["zero_code"], "after_mv": threshold_mv(brackets["after"])}
    except KeyError as missing:
        raise ngspice.SimulationError(f"{missing.args[0]} is missing from the log") from None


def main():
    offset.run("comparator_offset", deck, sequence, summary)


if __name__ == "__main__":
    main()
