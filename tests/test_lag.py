import math

import pytest

from phase_adc.lag import AMPLITUDE, FREQUENCY, SLOT, lag_from_level, level_error, summarize

OMEGA = 2 * math.pi * FREQUENCY


def delayed(instant, delay):
    return AMPLITUDE * math.cos(OMEGA * (instant - delay))


@pytest.mark.parametrize("k", [1, 2, 3, 5, 11, 13])
@pytest.mark.parametrize("delay", [2e-9, -2e-9, 0.5e-9])
def test_lag_of_a_delayed_cosine(k, delay):
    instant = k * SLOT
    assert lag_from_level(delayed(instant, delay), instant) == pytest.approx(delay, abs=1e-13)


def test_lag_after_whole_periods():
    instant = 3e-6 + 2 * SLOT
    assert lag_from_level(delayed(instant, 2e-9), instant) == pytest.approx(2e-9, abs=1e-13)


def test_error_sign_and_size():
    # 2 ns late at pi/8 reads high by about A*omega*2ns*sin(pi/8)
    instant = SLOT
    error = level_error(delayed(instant, 2e-9), instant)
    assert error == pytest.approx(1.1840e-3, rel=1e-3)
    assert level_error(delayed(instant, 2e-9), instant, lag=2e-9) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("stored", [0.25, -0.3, float("nan"), float("inf"), None, "0.1", True])
def test_garbled_level_raises(stored):
    with pytest.raises(ValueError):
        lag_from_level(stored, SLOT)


@pytest.mark.parametrize("instant", [float("nan"), None, "62.5n"])
def test_garbled_instant_raises(instant):
    with pytest.raises(ValueError):
        lag_from_level(0.1, instant)


def test_bad_amplitude_or_frequency_raises():
    with pytest.raises(ValueError):
        lag_from_level(0.1, SLOT, amplitude=0)
    with pytest.raises(ValueError):
        lag_from_level(0.1, SLOT, frequency=-1e6)


def frame(delays):
    instants = {k: k * SLOT + 90e-12 for k in (1, 2, 3)}
    return instants, {k: delayed(instants[k], delays[k]) for k in (1, 2, 3)}


def test_summary_of_pure_delays():
    figures = summarize(*frame({1: 2e-9, 2: 2e-9, 3: 2e-9}), *frame({1: 0.5e-9, 2: 0.5e-9, 3: 0.5e-9}))
    assert figures["lag_ns"] == pytest.approx(2.0, abs=1e-4)
    assert figures["low_lag_ns"] == pytest.approx(0.5, abs=1e-4)
    assert figures["e1_mv"] == pytest.approx(1.1856, rel=1e-3)
    assert figures["e3_mv"] == pytest.approx(2.8955, rel=1e-3)
    assert figures["lag_spread_mv"] == pytest.approx(0, abs=1e-9)


def test_spread_picks_the_worst_level_in_both_orders():
    # lags 2.5, 2, 1.5 ns keep the mean at 2 ns, so level 3 is off by its own 0.5 ns
    uneven = frame({1: 2.5e-9, 2: 2e-9, 3: 1.5e-9})
    even = frame({1: 0.5e-9, 2: 0.5e-9, 3: 0.5e-9})
    instant3 = uneven[0][3]
    expected = abs(delayed(instant3, 1.5e-9) - delayed(instant3, 2e-9)) * 1e3
    assert expected == pytest.approx(0.725, abs=0.01)
    assert summarize(*uneven, *even)["lag_spread_mv"] == pytest.approx(expected, rel=1e-6)
    assert summarize(*even, *uneven)["lag_spread_mv"] == pytest.approx(expected, rel=1e-6)


def test_missing_pair_raises():
    instants, stored = frame({1: 2e-9, 2: 2e-9, 3: 2e-9})
    del stored[2]
    with pytest.raises(ValueError):
        summarize(instants, stored, *frame({1: 0, 2: 0, 3: 0}))
    with pytest.raises(ValueError):
        summarize(instants, None, *frame({1: 0, 2: 0, 3: 0}))


def test_level_far_from_its_instant_raises():
    with pytest.raises(ValueError):
        summarize(*frame({1: 2e-9, 2: 20e-9, 3: 2e-9}), *frame({1: 0, 2: 0, 3: 0}))
