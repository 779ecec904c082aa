import math

from phase_adc import lag, ngspice

# the selector must hand the follower inputs what the pair holds, with the pair's sign
SELECTION_TOLERANCE_MV = 0.5


def measure_names():
    names = [f"stored{k}{side}" for k in lag.PAIRS for side in "pn"] + ["selected_zero"]
    return names + [f"{kind}_{name[:-2]}" for name, _, _ in lag.SELECTIONS for kind in ("selected", "pair")]


def figures(found, amplitude=lag.AMPLITUDE):
    """Signed error of each of the seven levels held on the pairs, and the selection check, in mV.
    Raises SimulationError when a selected level is not its pair's, with its sign."""
    result = {"error_l4_mv": 0.0}
    for k in lag.PAIRS:
        stored = found[f"stored{k}p"] - found[f"stored{k}n"]
        result[f"error_l{k}_mv"] = (stored - amplitude * math.cos(k * math.pi / 8)) * 1e3
        result[f"error_l{8 - k}_mv"] = -result[f"error_l{k}_mv"]
    worst = abs(found["selected_zero"]) * 1e3
    for name, _, sign in lag.SELECTIONS:
        selected, pair = found[f"selected_{name[:-2]}"], found[f"pair_{name[:-2]}"]
        result[f"selected_{name[:-2]}_mv"] = selected * 1e3
        worst = max(worst, abs(selected - sign * pair) * 1e3)
    if worst > SELECTION_TOLERANCE_MV:
        raise ngspice.SimulationError(f"a selected level differs by {worst:.2f} mV from its pair, so the selector "
                                      "does not connect the level with its sign")
    result["selection_error_max_mv"] = worst
    result["error_max_mv"] = max(abs(result[f"error_l{k}_mv"]) for k in range(1, 8))
    return result


def droop(found):
    """Largest change in mV of a held level between slot 4 and slot 12, with its sign."""
    changes = [(found[f"held{k}p"] - found[f"held{k}n"] - found[f"stored{k}p"] + found[f"stored{k}n"]) * 1e3
               for k in lag.PAIRS]
    return max(changes, key=abs)


def held_errors(found, amplitude=lag.AMPLITUDE):
    """Signed error in mV of each pair's level as it is held in slot 12, where the last one is used."""
    return {k: (found[f"held{k}p"] - found[f"held{k}n"] - amplitude * math.cos(k * math.pi / 8)) * 1e3
            for k in lag.PAIRS}


def main():
    folder = ngspice.work_folder()
    lag_ns = lag.measure_lag(folder)["lag_ns"]
    print(f"lag_ns = {lag_ns:.3f}")

    # sampling edges at the sixteenth instants plus the lag, then every level selected in turn
    log = ngspice.run(lag.deck(lag.SOURCE_OHMS, shift=lag_ns * 1e-9, select=True), "network", folder)
    for name, value in figures(ngspice.measures(log, measure_names())).items():
        print(f"{name} = {value:.3f}")

    # the same levels held with the selector idle until slot 12, where the last one is used
    log = ngspice.run(lag.deck(lag.SOURCE_OHMS, shift=lag_ns * 1e-9, hold=True), "network_hold", folder)
    names = [f"{kind}{k}{side}" for kind in ("stored", "held") for k in lag.PAIRS for side in "pn"]
    held = ngspice.measures(log, names)
    print(f"droop_mv = {droop(held):.3f}")
    for k, error in held_errors(held).items():
        print(f"held_error_l{k}_mv = {error:.3f}")


if __name__ == "__main__":
    main()
