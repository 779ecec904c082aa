import math
import re

import numpy as np
import pytest

from benches import powerup, segments
from phase_adc import macro
from phase_adc.readout import sector


def pwl_points(text):
    body = text[text.index("pwl(") + 4:text.rindex(")")].split()
    times = np.array([float(value.rstrip("n")) * 1e-9 for value in body[0::2]])
    return times, np.array([float(value) for value in body[1::2]])


@pytest.mark.parametrize("wait, frame", [(20e-6, 21), (1e-6, 2), (0.3e-6, 1)])
def test_release_comes_a_wait_after_the_ramp_and_just_before_a_sync(wait, frame):
    plan = powerup.schedule(wait)
    assert plan.search_frame == frame
    assert plan.release == pytest.approx(macro.REFERENCE_START + frame * macro.PERIOD - 50e-9)
    assert plan.release - plan.ramp_end == pytest.approx(wait)
    assert plan.ramp_end - plan.ramp_start == pytest.approx(0.1e-6)
    assert 0 <= plan.ramp_start < macro.PERIOD
    assert plan.stop == pytest.approx(segments.stop_time(frame + 4))


@pytest.mark.parametrize("wait", [0, -1e-6, math.nan, "20u", None, True])
def test_a_wait_that_is_not_a_positive_time_fails(wait):
    with pytest.raises(ValueError):
        powerup.schedule(wait)


def source(text, name):
    return next(line for line in text.split("\n") if line.startswith(name + " "))


def test_supplies_bias_and_pins_ramp_and_reset_rises_at_the_release():
    plan = powerup.schedule(20e-6)
    text = powerup.from_zero(macro.HARNESS.read_text(), plan)
    for name in ["vdda", "vddd", "vbench", "vtrim0", "vtrim4", "ibias"]:
        times, values = pwl_points(source(text, name).replace("{vdd}", "1").replace("1u", "1")
                                   .replace("{abit0*vdd}", "1").replace("{abit4*vdd}", "1"))
        assert list(times) == pytest.approx([0, plan.ramp_start, plan.ramp_end])
        assert list(values) == [0, 0, 1]
    times, values = pwl_points(source(text, "vrst").replace("{vdd}", "1"))
    assert times[1] == pytest.approx(plan.release) and values[1] == 0
    assert times[2] == pytest.approx(plan.release + 0.2e-9) and values[2] == 1
    assert not re.search(r"(?m)^\.ic\b", text)
    assert "vdda vdda 0 {vdd}" not in text


def test_a_testbench_without_a_replaced_line_fails():
    harness = macro.HARNESS.read_text().replace("ibias 0 ibias 1u", "ibias 0 ibias 2u")
    with pytest.raises(ValueError, match="ibias"):
        powerup.from_zero(harness, powerup.schedule(1e-6))


def test_a_testbench_with_a_replaced_line_twice_fails():
    harness = macro.HARNESS.read_text() + "\nvddd vddd 0 {vdd}\n"
    with pytest.raises(ValueError, match="2 lines"):
        powerup.from_zero(harness, powerup.schedule(1e-6))


def test_each_conversion_frame_holds_its_phase():
    plan = powerup.schedule(1e-6)
    times, values = pwl_points(powerup.phase_source(plan))
    assert np.interp(macro.hold(1), times, values) == pytest.approx(math.radians(powerup.PHASES[0]))
    for number, phase in enumerate(powerup.PHASES):
        frame = plan.search_frame + 1 + number
        assert np.interp(macro.hold(frame), times, values) == pytest.approx(math.radians(phase))


def right_codes(search_frame):
    return {search_frame + 1 + number: sector(phase) for number, phase in enumerate(powerup.PHASES)}


def test_right_codes_after_the_search_frame_count_no_miss():
    found = right_codes(21)
    assert [found[frame] for frame in range(22, 26)] == [0, 4, 8, 12]
    assert powerup.judge(found, 21)[0] == 0


def test_a_wrong_a_missing_and_an_unexpected_code_each_count():
    found = right_codes(2)
    found[4] = 5
    assert powerup.judge(found, 2)[0] == 1
    del found[3]
    assert powerup.judge(found, 2)[0] == 2
    found[2] = 0
    wrong, lines = powerup.judge(found, 2)
    assert wrong == 3
    assert "frame 2: no conversion due, expected None, code 0" in lines
    assert powerup.judge({}, 2)[0] == 4


def decay(amplitude, tau, start=1e-6, end=21e-6, reference=0.7):
    time = np.linspace(0.0, end + 5e-6, 20001)
    values = reference + amplitude * np.exp(-np.clip(time - start, 0, None) / tau)
    return time, values


@pytest.mark.parametrize("amplitude", [0.45, -0.45])
def test_settle_time_of_an_exponential_from_either_side(amplitude):
    time, values = decay(amplitude, 2e-6)
    took = powerup.settle_time(time, values, 1e-6, 21e-6, 0.7, 10e-3)
    assert took == pytest.approx(2e-6 * math.log(0.45 / 10e-3), rel=1e-3)


def test_settle_time_follows_the_time_constant():
    slow = powerup.settle_time(*decay(0.45, 4e-6), 1e-6, 21e-6, 0.7, 10e-3)
    fast = powerup.settle_time(*decay(0.45, 2e-6), 1e-6, 21e-6, 0.7, 10e-3)
    assert slow == pytest.approx(2 * fast, rel=1e-3)


@pytest.mark.parametrize("bumps", [((5e-6, 0.05), (12e-6, 0.02)), ((5e-6, 0.02), (12e-6, 0.05))])
def test_settle_time_is_the_last_exit_whichever_bump_is_larger(bumps):
    time = np.linspace(0.0, 25e-6, 25001)
    values = np.full_like(time, 0.7)
    for centre, height in bumps:
        values += height * np.clip(1 - np.abs(time - centre) / 1e-6, 0, None)
    took = powerup.settle_time(time, values, 1e-6, 21e-6, 0.7, 10e-3)
    second = bumps[1][1]
    assert took == pytest.approx(12e-6 + (1 - 10e-3 / second) * 1e-6 - 1e-6, rel=1e-3)


def test_a_bias_outside_the_band_at_the_end_has_no_settle_time():
    time, values = decay(0.45, 10e-6)
    assert powerup.settle_time(time, values, 1e-6, 21e-6, 0.7, 10e-3) is None


def test_a_bias_inside_the_band_throughout_settles_at_once():
    time, values = decay(0.005, 2e-6)
    assert powerup.settle_time(time, values, 1e-6, 21e-6, 0.7, 10e-3) == 0.0


def test_garbled_waveforms_fail():
    time, values = decay(0.45, 2e-6)
    broken = values.copy()
    broken[100] = math.nan
    with pytest.raises(ValueError):
        powerup.settle_time(time, broken, 1e-6, 21e-6, 0.7, 10e-3)
    with pytest.raises(ValueError):
        powerup.settle_time(time[:-1], values, 1e-6, 21e-6, 0.7, 10e-3)
    with pytest.raises(ValueError):
        powerup.settle_time(time, values, 1e-6, 40e-6, 0.7, 10e-3)
    with pytest.raises(ValueError):
        powerup.settle_time(time[::-1], values, 1e-6, 21e-6, 0.7, 10e-3)
    with pytest.raises(ValueError):
        powerup.settle_time(time, values, 1e-6, 21e-6, 0.7, 0)
