import math

from phase_adc import macro, ngspice
from phase_adc.production import trimmed_code

AMPLITUDE = 0.25
PHASE = math.radians(10.0)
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
    lines.append(f".tran 0.5n {macro.edge(1, 11) * 1e9:.1f}n 0 2n")
    for k in (1, 2, 3):
        lines.append(f".meas tran level{k} find {difference(PAIR.format(k=k, side='p'), PAIR.format(k=k, side='n'))} at={read}")

    # path gains from one level through each path, inside windows with no comparator firing
    signal = difference(GATE.format(name="gsp"), GATE.format(name="gsn"))
    reference = difference(GATE.format(name="grp"), GATE.format(name="grn"))
    before_i, after_i = macro.edge(1, 7, True) - 1e-9, macro.edge(1, 8, True) - 1e-9
    before_l, after_l = macro.edge(1, 9, True) - 1e-9, macro.edge(1, 10, True) - 1e-9
    lines += [
        f".meas tran held_i find {difference(HOLD.format(name='hip'), HOLD.format(name='hin'))} at={before_i}",
        f".meas tran signal_before find {signal} at={before_i}",
        f".meas tran signal_after find {signal} at={after_i}",
        f".meas tran pair_two find {difference(PAIR.format(k=2, side='p'), PAIR.format(k=2, side='n'))} at={before_l}",
        f".meas tran reference_before find {reference} at={before_l}",
        f".meas tran reference_after find {reference} at={after_l}",
    ]
    return "\n".join(lines)


def main():
    folder = ngspice.work_folder()
    code = trimmed_code(folder)
    log = ngspice.run(macro.deck("* references after trim", body(), folder, code), "references", folder)
    names = ["level1", "level2", "level3", "held_i", "signal_before", "signal_after",
             "pair_two", "reference_before", "reference_after"]
    found = ngspice.measures(log, names)

    errors = {}
    for k in (1, 2, 3):
        errors[k] = (found[f"level{k}"] - AMPLITUDE * math.cos(k * math.pi / 8)) * 1e3
        errors[8 - k] = -errors[k]
    errors[4] = 0.0
    for k in sorted(errors):
        print(f"error_l{k}_mv = {errors[k]:.3f}")
    print(f"error_max_mv = {max(abs(value) for value in errors.values()):.3f}")

    signal_gain = (found["signal_after"] - found["signal_before"]) / found["held_i"]
    reference_gain = (found["reference_after"] - found["reference_before"]) / found["pair_two"]
    print(f"signal_gain = {signal_gain:.5f}")
    print(f"reference_gain = {reference_gain:.5f}")
    print(f"gain_ratio = {reference_gain / signal_gain:.5f}")


if __name__ == "__main__":
    main()
