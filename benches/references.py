import math
from concurrent.futures import ThreadPoolExecutor
from numbers import Real

from phase_adc import macro, ngspice
from phase_adc.production import trimmed_code

AMPLITUDE = 0.25
PAIR = "xdut.xcore.xpvcn.c{k}{side}"
GATE = "xdut.xcore.{name}"
HOLD = "xdut.xcore.xbuf.{name}"

# At 22.5 degrees the last decision sets the held I against L1 straight, at 202.5 degrees against L1
# crossed, so both inputs change sign while the offsets and the zero readings stay. Kickback that follows a
# decision's outcome flips with the inputs, so what is left of it at the decision still reads as gain.
PHASES = {"plus": 22.5, "minus": 202.5}
REFERENCE_SIGN = {"plus": 1.0, "minus": -1.0}
SMALLEST_STEP = 5e-3
MEASURES = ["level1", "level2", "level3", "held_i", "pair_one", "signal_zero", "signal_decision",
            "reference_zero", "reference_decision"]


def difference(positive, negative):
    return f"par('v({positive})-v({negative})')"


def body(phase):
    read = macro.edge(1, 4) + 30e-9
    lines = [f"vphi phi 0 {math.radians(phase)}"]
    nodes = [PAIR.format(k=k, side=side) for k in (1, 2, 3) for side in "pn"]
    nodes += [GATE.format(name=name) for name in ("gsp", "gsn", "grp", "grn")]
    nodes += [HOLD.format(name=name) for name in ("hip", "hin")]
    lines.append(".save " + " ".join(f"v({node})" for node in nodes))
    lines.append(f".tran 0.5n {macro.edge(1, 12, True) * 1e9 + 5:.1f}n 0 {macro.MAX_STEP * 1e9:g}n")
    for k in (1, 2, 3):
        lines.append(f".meas tran level{k} find {difference(PAIR.format(k=k, side='p'), PAIR.format(k=k, side='n'))} at={read}")

    # gates at the last decision, the held I against the freshly connected L1
    signal = difference(GATE.format(name="gsp"), GATE.format(name="gsn"))
    reference = difference(GATE.format(name="grp"), GATE.format(name="grn"))
    zero = macro.edge(1, 5) - 1e-9
    connect_i = macro.edge(1, 7, True) - 1e-9
    connect_l1 = macro.edge(1, 11, True) - 1e-9
    decide = macro.edge(1, 12, True) - 1e-9
    lines += [
        f".meas tran held_i find {difference(HOLD.format(name='hip'), HOLD.format(name='hin'))} at={connect_i}",
        f".meas tran pair_one find {difference(PAIR.format(k=1, side='p'), PAIR.format(k=1, side='n'))} at={connect_l1}",
        f".meas tran signal_zero find {signal} at={zero}",
        f".meas tran signal_decision find {signal} at={decide}",
        f".meas tran reference_zero find {reference} at={zero}",
        f".meas tran reference_decision find {reference} at={decide}",
    ]
    return "\n".join(lines)


def path_gain(gates, inputs):
    """Gain of one path from two runs, each given as {"plus": value, "minus": value}: the change of the gate
    difference over the change of the input that the path carried. The inputs must have opposite signs."""
    values = [gates[run] for run in PHASES] + [inputs[run] for run in PHASES]
    if not all(isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value) for value in values):
        raise ValueError("a path reading is not a number")
    if not (inputs["plus"] >= SMALLEST_STEP and inputs["minus"] <= -SMALLEST_STEP):
        raise ValueError(f"inputs {inputs['plus'] * 1e3:.2f} and {inputs['minus'] * 1e3:.2f} mV do not change sign")
    gain = (gates["plus"] - gates["minus"]) / (inputs["plus"] - inputs["minus"])
    if not 0.3 < gain < 1.2:
        raise ValueError(f"path gain {gain:.4f} is not a follower path's")
    return gain


def path_gains(runs):
    """g_s and g_r from the measures of the two runs, keyed as PHASES."""
    signal = path_gain({run: runs[run]["signal_decision"] for run in PHASES},
                       {run: runs[run]["held_i"] for run in PHASES})
    reference = path_gain({run: runs[run]["reference_decision"] for run in PHASES},
                          {run: REFERENCE_SIGN[run] * runs[run]["pair_one"] for run in PHASES})
    return signal, reference


def offsets_mv(runs):
    """What the two runs share at the decision, signal and reference gates, in mV."""
    return tuple(500 * (runs["plus"][name] + runs["minus"][name]) for name in ("signal_decision", "reference_decision"))


def main():
    folder = ngspice.work_folder()
    code = trimmed_code(folder)

    def one(run):
        deck = macro.deck(f"* references after trim, {PHASES[run]} degrees", body(PHASES[run]), folder, code)
        return run, ngspice.measures(ngspice.run(deck, f"references_{run}", folder), MEASURES)

    with ThreadPoolExecutor(len(PHASES)) as pool:
        runs = dict(pool.map(one, PHASES))

    found = runs["plus"]
    errors = {}
    for k in (1, 2, 3):
        errors[k] = (found[f"level{k}"] - AMPLITUDE * math.cos(k * math.pi / 8)) * 1e3
        errors[8 - k] = -errors[k]
    errors[4] = 0.0
    for k in sorted(errors):
        print(f"error_l{k}_mv = {errors[k]:.3f}")
    print(f"error_max_mv = {max(abs(value) for value in errors.values()):.3f}")

    for run, values in runs.items():
        single_signal = (values["signal_decision"] - values["signal_zero"]) / values["held_i"]
        single_reference = (values["reference_decision"] - values["reference_zero"]) / (REFERENCE_SIGN[run] * values["pair_one"])
        print(f"gain_ratio_single_{run} = {single_reference / single_signal:.5f}")
    signal_gain, reference_gain = path_gains(runs)
    signal_offset, reference_offset = offsets_mv(runs)
    print(f"signal_gain = {signal_gain:.5f}")
    print(f"reference_gain = {reference_gain:.5f}")
    print(f"signal_offset_mv = {signal_offset:.3f}")
    print(f"reference_offset_mv = {reference_offset:.3f}")
    print(f"gain_ratio = {reference_gain / signal_gain:.5f}")


if __name__ == "__main__":
    main()
