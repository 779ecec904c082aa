import math

from phase_adc import macro, ngspice
from phase_adc.production import trimmed_code

AMPLITUDE = 0.25
PHASE = math.radians(22.5)
PAIR = "xdut.xcore.xpvcn.c{k}{side}"
GATE = "xdut.xcore.{name}"
HOLD = "xdut.xcore.xbuf.{name}"


def difference(positive, negative):
    return f"par('v({positive})-v({negative})')"


def body():
    read = macro.edge(1, 4) + 30e-9
    lines = [f"vphi phi 0 {PHASE}"]
    nodes = [PAIR.format(k=k, side=side) for k in (1, 2, 3) for side in "pn"]
    nodes += [GATE.format(name=name) for name in ("gsp", "gsn", "grp", "grn")]
    nodes += [HOLD.format(name=name) for name in ("hip", "hin")]
    lines.append(".save " + " ".join(f"v({node})" for node in nodes))
    lines.append(f".tran 0.5n {macro.edge(1, 12, True) * 1e9 + 5:.1f}n 0 {macro.MAX_STEP * 1e9:g}n")
    for k in (1, 2, 3):
        lines.append(f".meas tran level{k} find {difference(PAIR.format(k=k, side='p'), PAIR.format(k=k, side='n'))} at={read}")

    # path gains at the last decision, held I against the freshly connected L1 at 22.5 degrees
    # I has settled since slot 7 and L1 only since the falling edge of slot 11, so each gain is read at the
    # decision, from the end of auto-zero, against its stored value before it first met its follower.
    signal = difference(GATE.format(name="gsp"), GATE.format(name="gsn"))
    reference = difference(GATE.format(name="grp"), GATE.format(name="grn"))
    autozero_end = macro.edge(1, 5) - 1e-9
    connect_i = macro.edge(1, 7, True) - 1e-9
    connect_l1 = macro.edge(1, 11, True) - 1e-9
    decide = macro.edge(1, 12, True) - 1e-9
    lines += [
        f".meas tran held_i find {difference(HOLD.format(name='hip'), HOLD.format(name='hin'))} at={connect_i}",
        f".meas tran pair_one find {difference(PAIR.format(k=1, side='p'), PAIR.format(k=1, side='n'))} at={connect_l1}",
        f".meas tran signal_zero find {signal} at={autozero_end}",
        f".meas tran signal_decision find {signal} at={decide}",
        f".meas tran reference_zero find {reference} at={autozero_end}",
        f".meas tran reference_decision find {reference} at={decide}",
    ]
    return "\n".join(lines)


def main():
    folder = ngspice.work_folder()
    code = trimmed_code(folder)
    log = ngspice.run(macro.deck("* references after trim", body(), folder, code), "references", folder)
    names = ["level1", "level2", "level3", "held_i", "pair_one", "signal_zero", "signal_decision",
             "reference_zero", "reference_decision"]
    found = ngspice.measures(log, names)

    errors = {}
    for k in (1, 2, 3):
        errors[k] = (found[f"level{k}"] - AMPLITUDE * math.cos(k * math.pi / 8)) * 1e3
        errors[8 - k] = -errors[k]
    errors[4] = 0.0
    for k in sorted(errors):
        print(f"error_l{k}_mv = {errors[k]:.3f}")
    print(f"error_max_mv = {max(abs(value) for value in errors.values()):.3f}")

    signal_gain = (found["signal_decision"] - found["signal_zero"]) / found["held_i"]
    reference_gain = (found["reference_decision"] - found["reference_zero"]) / found["pair_one"]
    print(f"signal_gain = {signal_gain:.5f}")
    print(f"reference_gain = {reference_gain:.5f}")
    print(f"gain_ratio = {reference_gain / signal_gain:.5f}")


if __name__ == "__main__":
    main()
