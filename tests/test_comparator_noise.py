import math

import numpy as np
import pytest

from benches.comparator_noise import counter_loop, decision_sigma, summary, wander
from phase_adc.ngspice import SimulationError

FREQUENCY = np.logspace(3, 11, 801)
STEP = 0.12


def white(density):
    return np.full(FREQUENCY.shape, density)


def boxcar_sigma(density, integration_s, low_hz=1e6):
    # white noise through a boxcar of length T, less the band below low_hz, where the sinc is still one
    return density * math.sqrt(1 / (2 * integration_s) - low_hz)


def test_white_noise_through_the_integration_window():
    sigma = decision_sigma(FREQUENCY, white(20e-9), 10e-9)
    assert sigma == pytest.approx(boxcar_sigma(20e-9, 10e-9), rel=0.01)


def test_longer_integration_averages_more():
    short = decision_sigma(FREQUENCY, white(20e-9), 5e-9)
    long = decision_sigma(FREQUENCY, white(20e-9), 20e-9)
    assert short / long == pytest.approx(2.0, rel=0.02)


def test_noise_below_a_frame_is_left_to_the_loop():
    slow = np.where(FREQUENCY < 1e6, 1e-6, 20e-9)
    assert decision_sigma(FREQUENCY, slow, 10e-9) == pytest.approx(boxcar_sigma(20e-9, 10e-9), rel=0.01)


@pytest.mark.parametrize("frequency, density, integration_s", [
    (FREQUENCY, np.where(FREQUENCY > 1e8, np.nan, 20e-9), 10e-9),
    (FREQUENCY[::-1], white(20e-9), 10e-9),
    (FREQUENCY, white(20e-9)[:-1], 10e-9),
    (FREQUENCY, white(20e-9), 0.0),
    (FREQUENCY[FREQUENCY < 1e8], white(20e-9)[FREQUENCY < 1e8], 10e-9),
    (FREQUENCY[FREQUENCY > 1e7], white(20e-9)[FREQUENCY > 1e7], 10e-9),
])
def test_garbled_or_short_spectrum_fails(frequency, density, integration_s):
    with pytest.raises(ValueError):
        decision_sigma(frequency, density, integration_s)


def test_noiseless_loop_cycles_between_the_two_codes_about_balance():
    # four decisions at each code, residues of a quarter and three quarters of a step
    residue, spread = counter_loop(STEP, 0.0, 0.25)
    assert residue == pytest.approx(STEP * math.sqrt((0.25 ** 2 + 0.75 ** 2) / 2), rel=1e-6)
    assert spread == pytest.approx(0.5, rel=1e-6)


def test_loop_pulls_towards_balance():
    # with the sign of the correction swapped the code would run to the end of its range
    residue, _ = counter_loop(STEP, STEP, 0.5)
    assert residue < 1.5 * STEP


def test_counter_quietens_a_noisy_loop():
    counted, counted_dither = wander(STEP, 3 * STEP)
    bare, bare_dither = wander(STEP, 3 * STEP, depth=1)
    assert counted < 0.6 * bare
    assert counted_dither < bare_dither


def test_wander_scales_with_the_step():
    small, _ = wander(STEP, 2 * STEP)
    large, _ = wander(2 * STEP, 4 * STEP)
    assert large == pytest.approx(2 * small, rel=1e-6)


@pytest.mark.parametrize("step, sigma, position", [(0.0, 0.1, 0.5), (STEP, -0.1, 0.5), (STEP, 0.1, 1.0)])
def test_loop_out_of_range_fails(step, sigma, position):
    with pytest.raises(ValueError):
        counter_loop(step, sigma, position)


def bracket(threshold_mv):
    volts = threshold_mv / 1000
    return (-0.014, 0.014, volts - 1e-6, volts + 1e-6, volts - 2e-6, volts + 2e-6)


def parsed():
    figures = {"invalid": 0.0, "leave": 100e-9, "latch_start": 110e-9, "frozen": 1e-4}
    brackets = {"code0": bracket(7.62), "code127": bracket(-7.62)}
    spectrum = {"frequency": list(FREQUENCY), "inoise_spectrum": list(white(20e-9))}
    return figures, brackets, spectrum


def test_summary_of_a_known_decision():
    result = summary(*parsed())
    assert result["integration_ns"] == pytest.approx(10.0, rel=1e-9)
    assert result["step_mean_mv"] == pytest.approx(0.12, rel=1e-6)
    assert result["comparator_noise_mv"] == pytest.approx(1000 * boxcar_sigma(20e-9, 10e-9), rel=0.01)
    assert result["frozen_noise_mv"] == pytest.approx(0.1, rel=1e-9)
    assert result["decision_noise_mv"] == pytest.approx(math.hypot(result["comparator_noise_mv"], 0.1), rel=1e-9)
    assert result["wander_mv"] < result["wander_bare_loop_mv"]


def test_summary_of_a_broken_log_fails():
    figures, brackets, spectrum = parsed()
    del figures["frozen"]
    with pytest.raises(SimulationError):
        summary(figures, brackets, spectrum)
    figures, brackets, spectrum = parsed()
    figures["latch_start"] = 90e-9
    with pytest.raises(SimulationError):
        summary(figures, brackets, spectrum)
    figures, brackets, spectrum = parsed()
    del brackets["code127"]
    with pytest.raises(SimulationError):
        summary(figures, brackets, spectrum)
    figures, brackets, spectrum = parsed()
    del spectrum["inoise_spectrum"]
    with pytest.raises(SimulationError):
        summary(figures, brackets, spectrum)
    figures, brackets, spectrum = parsed()
    figures["invalid"] = 1.0
    with pytest.raises(SimulationError):
        summary(figures, brackets, spectrum)
