import math

import pytest

from benches.comparator_offset import CODES, code_thresholds
from benches.offset import parse
from benches.ofs import span_figures, step_figures, summary
from phase_adc.ngspice import SimulationError

STEP = 0.12
BINARY = [STEP * (1 << bit) for bit in range(5)]


def thresholds_of(weights, zero=7.68):
    curve = code_thresholds(weights, zero)
    return {code: curve[code] for code in CODES}


def bracket_line(name, threshold_mv):
    # a finished bisection whose two readings lie 2 uV either side of the threshold
    volts = threshold_mv / 1000
    return f"bracket {name} -0.014 0.014 {volts - 1e-6:.9g} {volts + 1e-6:.9g} {volts - 2e-6:.9g} {volts + 2e-6:.9g}"


def log_of(thresholds, invalid=0):
    lines = [bracket_line(f"code{code}", value) for code, value in thresholds.items()]
    return "\n".join(lines + [f"figure invalid {invalid}"]) + "\n"


def test_even_code():
    figures = step_figures(thresholds_of(BINARY + [32 * STEP] * 3))
    assert figures["step_min_mv"] == pytest.approx(STEP, abs=1e-9)
    assert figures["step_max_mv"] == pytest.approx(STEP, abs=1e-9)
    assert figures["span_down_mv"] == pytest.approx(64 * STEP, abs=1e-9)
    assert figures["span_up_mv"] == pytest.approx(63 * STEP, abs=1e-9)
    assert figures["step_mean_mv"] == pytest.approx(STEP, abs=1e-9)


def test_code_moving_the_threshold_up_has_negative_steps_and_spans():
    figures = step_figures(thresholds_of([-weight for weight in BINARY + [32 * STEP] * 3]))
    assert figures["step_min_mv"] == pytest.approx(-STEP, abs=1e-9)
    assert figures["span_down_mv"] == pytest.approx(-64 * STEP, abs=1e-9)
    assert figures["span_up_mv"] == pytest.approx(-63 * STEP, abs=1e-9)


def test_short_first_segment_gives_a_negative_step_at_32():
    # 31 to 32 trades 3.72 mV of binary cells for a 3.60 mV segment
    figures = step_figures(thresholds_of(BINARY + [3.60, 3.84, 3.84]))
    assert figures["step_min_mv"] == pytest.approx(-0.12, abs=1e-9)
    assert figures["step_max_mv"] == pytest.approx(0.12, abs=1e-9)


def test_worst_steps_found_in_either_order():
    long_first = step_figures(thresholds_of(BINARY + [3.96, 3.84, 3.84]))
    assert long_first["step_max_mv"] == pytest.approx(0.24, abs=1e-9)
    assert long_first["step_min_mv"] == pytest.approx(0.12, abs=1e-9)
    long_second = step_figures(thresholds_of(BINARY + [3.84, 3.96, 3.84]))
    assert long_second["step_max_mv"] == pytest.approx(0.24, abs=1e-9)
    short_second = step_figures(thresholds_of(BINARY + [3.84, 3.60, 3.84]))
    assert short_second["step_min_mv"] == pytest.approx(-0.12, abs=1e-9)
    assert short_second["step_max_mv"] == pytest.approx(0.12, abs=1e-9)


def test_missing_or_garbled_threshold_fails():
    thresholds = thresholds_of(BINARY + [32 * STEP] * 3)
    del thresholds[64]
    with pytest.raises(ValueError):
        step_figures(thresholds)
    with pytest.raises(ValueError):
        span_figures({0: 7.0, 64: math.nan, 127: -7.0})


def test_summary_from_a_log():
    thresholds = thresholds_of(BINARY + [32 * STEP] * 3)
    figures = summary(*parse(log_of(thresholds)))
    assert figures["step_min_mv"] == pytest.approx(STEP, abs=1e-6)
    assert figures["span_down_mv"] == pytest.approx(64 * STEP, abs=1e-6)


def test_wide_search_replaces_a_window_that_missed():
    thresholds = thresholds_of(BINARY + [32 * STEP] * 3)
    missed = "bracket code32 0.0025 0.0037 0.0025 0.00251 0.0023 0.00231\n"
    figures = summary(*parse(missed + log_of(thresholds)))
    assert figures["step_max_mv"] == pytest.approx(STEP, abs=1e-6)


def test_threshold_outside_every_range_fails():
    thresholds = thresholds_of(BINARY + [32 * STEP] * 3)
    log = log_of(thresholds) + "bracket code32 0.0025 0.0037 0.0025 0.00251 0.0023 0.00231\n"
    with pytest.raises(SimulationError):
        summary(*parse(log))


def test_incomplete_or_garbled_log_fails():
    thresholds = thresholds_of(BINARY + [32 * STEP] * 3)
    with pytest.raises(SimulationError):
        summary(*parse(log_of(thresholds).replace("bracket code96", "bracket other")))
    with pytest.raises(SimulationError):
        summary(*parse(log_of(thresholds).replace("figure invalid 0", "")))
    with pytest.raises(SimulationError):
        summary(*parse(log_of(thresholds, invalid=2)))
    with pytest.raises(SimulationError):
        parse(log_of(thresholds).replace("figure invalid 0", "figure invalid nan0"))
