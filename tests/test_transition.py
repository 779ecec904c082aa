import pytest

from phase_adc.transition import OFFSETS_LSB, locate, phases


def test_steps_straddle_the_transition():
    assert OFFSETS_LSB[0] == -0.45 and OFFSETS_LSB[-1] == 0.45
    assert phases()[0] == pytest.approx(22.5 - 0.45 * 22.5)
    assert phases()[9] == pytest.approx(22.5 + 0.45 * 22.5)


def test_ideal_transition_has_no_error():
    assert locate([0] * 5 + [1] * 5) == (0.0, 0.0)


def test_late_and_early_transitions_have_their_sign():
    assert locate([0] * 8 + [1] * 2) == (0.3, 0.3)
    assert locate([0] * 1 + [1] * 9) == (-0.4, 0.4)


def test_non_monotonic_pattern_counts_upper_codes():
    assert locate([0, 0, 0, 1, 0, 0, 1, 1, 1, 1]) == (0.0, 0.0)


def test_no_step_in_window_gives_the_bound():
    assert locate([0] * 10) == (None, 0.5)
    assert locate([1] * 10) == (None, 0.5)


def test_foreign_code_gives_the_bound():
    assert locate([0] * 5 + [1] * 4 + [15]) == (None, 0.5)


def test_wrong_count_fails():
    with pytest.raises(ValueError):
        locate([0] * 5 + [1] * 4)
