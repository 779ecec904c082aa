import math

from benches import offset
from benches.comparator_offset import MID_CODE, Script, code_figures, code_thresholds_mv, deck
from phase_adc import ngspice

# a threshold that falls outside its window is searched again over the whole range
WIDE_STEPS = 13


def sequence(vdd):
    script = Script(vdd)
    script.declare("end_low", "end_high")

    # trapezoidal integration stopped one decision at ff_hot with a time step too small, so these runs use gear
    script.add("option method=gear")
    script.search_code_thresholds(WIDE_STEPS)
    script.figure("invalid")
    return script


def span_figures(thresholds):
    """Span of the code about mid code in mV, both positive for a working code: code 0 moves the threshold up
    from its mid-code value, code 127 moves it down."""
    for code in (0, MID_CODE, 127):
        if code not in thresholds:
            raise ValueError(f"threshold missing for code {code}")
        if not math.isfinite(thresholds[code]):
            raise ValueError(f"threshold of code {code} is not a number")
    return {
        "span_down_mv": thresholds[0] - thresholds[MID_CODE],
        "span_up_mv": thresholds[MID_CODE] - thresholds[127],
        "step_mean_mv": (thresholds[0] - thresholds[127]) / 127,
    }


def step_figures(thresholds):
    """Smallest and largest step of the code from the cells' weights, the mean step and the span, all at the
    gates as the comparator's offset bench refers its thresholds."""
    curve = code_figures(thresholds)
    result = {"step_min_mv": curve["ofs_step_min_mv"], "step_max_mv": curve["ofs_step_max_mv"]}
    result.update(span_figures(thresholds))
    result["superposition_mv"] = curve["ofs_superposition_mv"]
    return result


def summary(figures, brackets):
    thresholds = code_thresholds_mv(figures, brackets)
    try:
        return step_figures(thresholds)
    except ValueError as error:
        raise ngspice.SimulationError(str(error)) from None


def main():
    offset.run("ofs", deck, sequence, summary)


if __name__ == "__main__":
    main()
