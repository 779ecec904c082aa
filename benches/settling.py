import math
import os
from numbers import Real

from benches.references import path_gain
from phase_adc import ngspice

SLOT = 62.5e-9
EDGE = 200e-12
BREAK_BEFORE_MAKE = 1e-9
VCM = 0.9
AMPLITUDE = 0.25

LEVEL_1 = AMPLITUDE * math.cos(math.pi / 8)
LEVEL_2 = AMPLITUDE * math.cos(math.pi / 4)
Q_AT_22P5 = AMPLITUDE * math.sin(math.pi / 8)

# held I, held Q, level of slots 9 and 10, level of slots 11 and 12, all differential
# The L1 cases replay the conversion at 22.5 and 202.5 degrees and give the gain ratio. The full-scale
# cases put the largest single-ended step, 125 mV, on each reference follower in both directions.
CASES = {
    "l1_plus": (LEVEL_1, Q_AT_22P5, LEVEL_2, LEVEL_1),
    "l1_minus": (-LEVEL_1, -Q_AT_22P5, -LEVEL_2, -LEVEL_1),
    "full_plus": (AMPLITUDE, 0.0, LEVEL_2, AMPLITUDE),
    "full_minus": (-AMPLITUDE, 0.0, -LEVEL_2, -AMPLITUDE),
}
GAIN_CASES = ("l1_plus", "l1_minus")

# follower output and input nodes
FOLLOWERS = {"fsp": "xbuf.sp", "fsn": "xbuf.sn", "frp": "rp", "frn": "rn"}
SMALLEST_STEP = 5e-3
MOMENTS = ("autozero", "decision", "final")

# BOOST is high from the rising edge of the slot before each firing slot to the firing edge
BOOST_WINDOWS = [(slot - 1, False, slot, True) for slot in (4, 6, 8, 10, 12)]

# the decisions of slots 4 to 10 fire the load, the last one is read just before it would fire
FIRING_SLOTS = (4, 6, 8, 10)
FINAL_SLOTS = 8


def edge(slot, falling=False):
    """Bench time of a CLK16 edge of the frame's slot 0 to 12. Edge 13 of the frame before falls at one slot."""
    return (slot + 4) * SLOT + (SLOT / 2 if falling else 0.0)


# the previous frame's I and last level stay on the followers until its edge 13
PREVIOUS_END = edge(13 - 16)
AUTOZERO_END = edge(4)
DECISION = edge(12, True)
READ = DECISION - 1e-9
FINAL = DECISION + FINAL_SLOTS * SLOT
STOP = FINAL + 2e-9


def waveform(transitions):
    """PWL of a logic input from its initial level and (time, level) changes, with 200 ps edges."""
    level = transitions[0]
    points = [f"0 {{{level}}}"]
    for time, new_level in transitions[1:]:
        points.append(f"{time:.4e} {{{level}}}")
        points.append(f"{time + EDGE:.4e} {{{new_level}}}")
        level = new_level
    return "pwl(" + " ".join(points) + ")"


def controls():
    high, low = "vdd", "0"
    boost = ["0"]
    for first, first_falling, last, last_falling in BOOST_WINDOWS:
        boost.append((edge(first, first_falling), high))
        if edge(last, last_falling) <= READ:
            boost.append((edge(last, last_falling), low))
    clock = [low]
    for slot in FIRING_SLOTS:
        clock += [(edge(slot, True), high), (edge(slot + 1), low)]
    signals = {
        "trk_b": [low, (edge(4), high)],
        "sample_b": [low, (edge(4), high)],
        "sample": [high, (edge(4), low)],
        "az": [high, (edge(4), low)],
        "az_b": [low, (edge(4), high)],
        "sq_b": [high, (edge(5, True) + BREAK_BEFORE_MAKE, low), (edge(7), high)],
        "si_b": [low, (PREVIOUS_END, high), (edge(7, True) + BREAK_BEFORE_MAKE, low)],
        "svcm_b": [high, (PREVIOUS_END + BREAK_BEFORE_MAKE, low), (edge(5, True), high),
                   (edge(7) + BREAK_BEFORE_MAKE, low), (edge(7, True), high)],
        "r9_b": [low, (PREVIOUS_END, high), (edge(9, True) + BREAK_BEFORE_MAKE, low), (edge(11), high)],
        "r11_b": [high, (edge(11, True) + BREAK_BEFORE_MAKE, low)],
        "rvcm_b": [high, (PREVIOUS_END + BREAK_BEFORE_MAKE, low), (edge(9, True), high),
                   (edge(11) + BREAK_BEFORE_MAKE, low), (edge(11, True), high)],
        "clkc": clock,
        "boost": boost,
    }
    lines = []
    for name, transitions in signals.items():
        lines.append(f"v_{name} {name}_logic 0 {waveform(transitions)}")
        lines.append(f"x_{name} {name} {name}_logic vddd 0 sg13g2_buf_1")
    return "\n".join(lines)


# The network's devices carry the kit's post-layout flag, as its extraction writes them, and its wiring is
# plain capacitance, which no cap corner scales.
SWITCH = "sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u pre_layout=0"
PAIR_WIRE = "7f"
RAIL_WIRE = "39.2f"
RAIL_COUPLING = "1.4f"
SAMPLING_SWITCH = "sg13_lv_pmos w=1.3u l=0.32u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u pre_layout=0"
INJECTION_DUMMY = "sg13_lv_pmos w=0.65u l=0.32u ng=1 as=1.0828p ad=0.221p ps=10.56u pd=1.98u pre_layout=0"

# input stage of the comparator as the followers' load: clock inverter, tail, the four input devices, the
# regenerative latch and its reset, sized as in the comparator
LOAD = """.subckt settling_load VDDA VSSA GSP GSN GRP GRN CLKC
xmckp clkb CLKC VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmckn clkb CLKC VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt tail clkb VDDA VDDA sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm1 xa GSP tail VDDA sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
xm2 xb GSN tail VDDA sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
xm3 xb GRP tail VDDA sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
xm4 xa GRN tail VDDA sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
xwt tail VSSA cparasitic c=5f
xwxa xa VSSA cparasitic c=3f
xwxb xb VSSA cparasitic c=3f
xmlpa outa outb xa VDDA sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmlpb outb outa xb VDDA sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmlna outa outb VSSA VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmlnb outb outa VSSA VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwoa outa VSSA cparasitic c=7f
xwob outb VSSA cparasitic c=7f
xmrxa xa clkb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrxb xb clkb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmroa outa clkb VSSA VSSA sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrob outb clkb VSSA VSSA sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends settling_load
"""


def step_source(before, after):
    """A source at `after`, or at `before` until the previous frame ends."""
    if before is None:
        return f"{after:.6f}"
    return f"pwl(0 {before:.6f} {PREVIOUS_END:.4e} {before:.6f} {PREVIOUS_END + EDGE:.4e} {after:.6f})"


def network(level9, level11):
    """The reference lines as the network loads them: on each, the zero switch, the straight and crossed
    selectors of the two pairs in use, two more selectors off, and the rail's wire. Each pair is held on
    its capacitor behind its sampling switch and injection dummy. The slot 9 pair carries the previous
    frame's last level."""
    lines = []
    pairs = {9: level9, 11: level11}
    for side, other, sign in (("rp", "rn", 1), ("rn", "rp", -1)):
        lines.append(f"x_{side}_vcm {side} rvcm_b vcm vdda {SWITCH}")
        for slot, level in pairs.items():
            pair = f"pair{slot}_{side}"
            held = step_source(VCM - sign * level11 / 2 if slot == 9 else None, VCM + sign * level / 2)
            lines += [
                f"v_{pair} {pair}_source 0 {held}",
                f"x_{pair}_sample {pair} sample_b {pair}_source vdda {SAMPLING_SWITCH}",
                f"x_{pair}_dummy {pair} sample {pair} vdda {INJECTION_DUMMY}",
                f"x_{pair}_cap {pair} 0 cap_cmim w=11.5u l=11.5u",
                f"c_{pair}_wire {pair} 0 {PAIR_WIRE}",
                f"x_{pair}_select {side} r{slot}_b {pair} vdda {SWITCH}",
                f"x_{pair}_crossed {other} vdda {pair} vdda {SWITCH}",
            ]
        for index in range(2):
            lines.append(f"x_{side}_off{index} {side} vdda vcm vdda {SWITCH}")
        lines.append(f"c_{side}_rail {side} 0 {RAIL_WIRE}")
    lines.append(f"c_rails rp rn {RAIL_COUPLING}")
    return lines


def deck(name, held_i, held_q, level9, level11):
    probes = [f"v(xbuf.{follower})" for follower in FOLLOWERS] + [f"v({node})" for node in FOLLOWERS.values()]
    probes += ["v(gsp)", "v(gsn)", "v(grp)", "v(grn)", "v(xbuf.hip)", "v(xbuf.hin)",
               "v(pair11_rp)", "v(pair11_rn)", "i(v_vdda)"]
    measures = []
    for follower, gate in FOLLOWERS.items():
        for name, node in ((follower, f"v(xbuf.{follower})"), (f"{follower}_in", f"v({gate})")):
            measures += [f"meas tran {name}_autozero find {node} at={AUTOZERO_END - 1e-9:.4e}",
                         f"meas tran {name}_decision find {node} at={READ:.4e}",
                         f"meas tran {name}_final find {node} at={FINAL:.4e}"]
    measures += [
        "let held_pins = v(xbuf.hip) - v(xbuf.hin)",
        "let pair_pins = v(pair11_rp) - v(pair11_rn)",
        "let signal_gates = v(gsp) - v(gsn)",
        "let reference_gates = v(grp) - v(grn)",
        f"meas tran held_i find held_pins at={edge(7, True) - 1e-9:.4e}",
        f"meas tran level find pair_pins at={edge(11, True) - 1e-9:.4e}",
        f"meas tran signal_zero find signal_gates at={AUTOZERO_END - 1e-9:.4e}",
        f"meas tran signal_decision find signal_gates at={READ:.4e}",
        f"meas tran reference_zero find reference_gates at={AUTOZERO_END - 1e-9:.4e}",
        f"meas tran reference_decision find reference_gates at={READ:.4e}",
        f"meas tran idle_current avg i(v_vdda) from={edge(0):.4e} to={edge(3):.4e}",
        f"meas tran compare_charge integ i(v_vdda) from={edge(3):.4e} to={edge(13):.4e}",
    ]
    # the previous frame's I has the other sign
    sources = []
    for pin, value in (("ip", held_i / 2), ("in", -held_i / 2), ("qp", held_q / 2), ("qn", -held_q / 2)):
        level = step_source(VCM - value if pin in ("ip", "in") else None, VCM + value)
        sources += [f"v_{pin} {pin}_source 0 {level}", f"r_{pin} {pin}_source {pin} 5k", f"c_{pin} {pin} 0 200f"]
    return "\n".join([
        f"follower settling, {name}",
        ngspice.preamble() + ngspice.standard_cells("sg13g2_buf_1"),
        LOAD,
        "v_vdda vdda 0 {vdd}",
        "v_load vload 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "i_bias 0 ibias 1u",
        "r_bias ibias 0 10meg",
        "c_bias ibias 0 1p",
        f"v_vcm vcm_source 0 {VCM}",
        "r_vcm vcm_source vcm 5k",
        "c_vcm vcm 0 200f",
        *sources,
        "",
        *network(level9, level11),
        "",
        controls(),
        "",
        "xbuf vdda 0 ibias nbd vcm ip in qp qn rp rn trk_b svcm_b si_b sq_b az az_b boost gsp gsn grp grn buffer",
        "xload vload 0 gsp gsn grp grn clkc settling_load",
        "c_nbd nbd 0 100f",
        "",
        ".control",
        "save " + " ".join(probes),
        f"tran 0.5n {STOP:.4e}",
        *measures,
        ".endc",
    ])


MEASURES = ([f"{follower}{side}_{moment}" for follower in FOLLOWERS for side in ("", "_in")
             for moment in ("autozero", "decision", "final")]
            + ["held_i", "level", "signal_zero", "signal_decision", "reference_zero", "reference_decision",
               "idle_current", "compare_charge"])


def residue_pct(output, follower_input):
    """Distance of a follower output from its final value at the decision, in percent of its step from the
    end of auto-zero. Each argument holds the node's voltage at "autozero", "decision" and "final". The held
    input still drifts after the decision (leakage, the gate's own current), so the final output is moved
    back by that drift times the follower's gain. Negative while the output has not yet arrived."""
    values = [output[moment] for moment in MOMENTS] + [follower_input[moment] for moment in MOMENTS]
    if not all(isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value) for value in values):
        raise ValueError("a follower voltage is not a number")
    input_step = follower_input["final"] - follower_input["autozero"]
    if abs(input_step) < SMALLEST_STEP:
        raise ValueError(f"the follower input stepped by {input_step * 1e3:.2f} mV only, too little to judge")
    gain = (output["final"] - output["autozero"]) / input_step
    if not 0.3 < gain < 1.2:
        raise ValueError(f"follower gain {gain:.3f} is not a follower's")
    final = output["final"] - gain * (follower_input["final"] - follower_input["decision"])
    return 100.0 * (output["decision"] - final) / (final - output["autozero"])


def path_gains(found):
    """g_s and g_r: each gate swing from the end of auto-zero to the decision over its held input."""
    for name in ("held_i", "level"):
        if abs(found[name]) < SMALLEST_STEP:
            raise ValueError(f"{name} is {found[name] * 1e3:.2f} mV, too small for a gain")
    signal = (found["signal_decision"] - found["signal_zero"]) / found["held_i"]
    reference = (found["reference_decision"] - found["reference_zero"]) / found["level"]
    if signal <= 0 or reference <= 0:
        raise ValueError(f"path gains {signal:.4f} and {reference:.4f} are not positive")
    return signal, reference


def gain_ratio(found):
    signal, reference = path_gains(found)
    return reference / signal


def paired_gain_ratio(plus, minus):
    """g_r/g_s from the two L1 cases, whose held I and level have opposite signs: each gain is the change of
    its gate difference over the change of its input, so the offsets and kickback that the cases share drop
    out, and the zero readings with them."""
    signal, reference = (path_gain({"plus": plus[gates], "minus": minus[gates]},
                                   {"plus": plus[name], "minus": minus[name]})
                         for name, gates in (("held_i", "signal_decision"), ("level", "reference_decision")))
    return reference / signal


def summarize(results):
    """Figures from the measures of each case: every follower's residue, the worst rising and falling
    ones, and the gain ratio of each L1 case with the one farthest from 1."""
    if not results:
        raise ValueError("no case was simulated")
    figures = {}
    worst = {"rising": 0.0, "falling": 0.0}
    for case, found in results.items():
        for follower in FOLLOWERS:
            output = {moment: found[f"{follower}_{moment}"] for moment in MOMENTS}
            follower_input = {moment: found[f"{follower}_in_{moment}"] for moment in MOMENTS}
            residue = residue_pct(output, follower_input)
            direction = "rising" if output["final"] > output["autozero"] else "falling"
            figures[f"{case}_{follower}_{direction}_pct"] = residue
            worst[direction] = max(worst[direction], abs(residue))
    figures["settle_rising_max_pct"] = worst["rising"]
    figures["settle_falling_max_pct"] = worst["falling"]
    figures["settle_error_max_pct"] = max(worst.values())

    ratios = {case: gain_ratio(results[case]) for case in GAIN_CASES if case in results}
    if not ratios:
        raise ValueError(f"none of the cases {', '.join(GAIN_CASES)} was simulated")
    for case, ratio in ratios.items():
        figures[f"gain_ratio_{case}"] = ratio
    for case in ratios:
        signal, reference = path_gains(results[case])
        figures[f"signal_gain_{case}"] = signal
        figures[f"reference_gain_{case}"] = reference
    figures["gain_ratio"] = max(ratios.values(), key=lambda ratio: abs(ratio - 1))
    if all(case in results for case in GAIN_CASES):
        figures["gain_ratio_paired"] = paired_gain_ratio(*(results[case] for case in GAIN_CASES))
    return figures


def main():
    folder = ngspice.work_folder()
    results = {}
    for case, values in CASES.items():
        log = ngspice.run(deck(case, *values), f"settling_{case}", folder)
        results[case] = ngspice.measures(log, MEASURES)
    for name, value in summarize(results).items():
        print(f"{name} = {value:.5g}")

    # slots 3 to 12 as simulated, the other six at the auto-zero current
    vdd = float(os.environ["SIGNOFF_VDD"])
    found = results["l1_plus"]
    frame_charge = -found["compare_charge"] - found["idle_current"] * 6 * SLOT
    print(f"buffer_power_uw = {vdd * frame_charge / (16 * SLOT) * 1e6:.4g}")


if __name__ == "__main__":
    main()
