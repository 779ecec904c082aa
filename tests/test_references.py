import math

import pytest

from benches.references import PHASES, offsets_mv, path_gain, path_gains

LEVEL = 0.25 * math.cos(math.pi / 8)


def runs(signal_gain, reference_gain, signal_offset=0.0, reference_offset=0.0, held=LEVEL, pair=LEVEL):
    """Measures of the two runs: the held I changes sign, the stored L1 does not, the offsets stay."""
    return {
        "plus": {"held_i": held, "pair_one": pair,
                 "signal_decision": signal_gain * held + signal_offset,
                 "reference_decision": reference_gain * pair + reference_offset},
        "minus": {"held_i": -held, "pair_one": pair,
                  "signal_decision": -signal_gain * held + signal_offset,
                  "reference_decision": -reference_gain * pair + reference_offset},
    }


def test_two_runs_are_the_two_phases():
    assert PHASES == {"plus": 22.5, "minus": 202.5}


def test_gain_of_a_known_path():
    gates = {"plus": 0.8 * 0.2 + 0.003, "minus": -0.8 * 0.19 + 0.003}
    assert path_gain(gates, {"plus": 0.2, "minus": -0.19}) == pytest.approx(0.8, rel=1e-12)


def test_offsets_and_kickback_shared_by_the_runs_drop_out():
    signal, reference = path_gains(runs(0.78, 0.79, signal_offset=0.004, reference_offset=-0.006))
    assert signal == pytest.approx(0.78, rel=1e-12)
    assert reference == pytest.approx(0.79, rel=1e-12)
    assert offsets_mv(runs(0.78, 0.79, signal_offset=0.004, reference_offset=-0.006)) == pytest.approx((4.0, -6.0))


def test_ratio_off_by_a_percent_in_either_path():
    signal, reference = path_gains(runs(0.8, 0.808))
    assert reference / signal == pytest.approx(1.01, rel=1e-9)
    signal, reference = path_gains(runs(0.808, 0.8))
    assert reference / signal == pytest.approx(1 / 1.01, rel=1e-9)


def test_uncrossed_level_is_caught():
    # the 202.5 degree run meets L1 crossed; a reading taken as straight sees no input change
    found = runs(0.8, 0.8)
    found["minus"]["pair_one"] = -LEVEL
    with pytest.raises(ValueError):
        path_gains(found)


def test_swapped_gate_sign_is_caught():
    gates = {"plus": -0.8 * 0.2, "minus": 0.8 * 0.2}
    with pytest.raises(ValueError):
        path_gain(gates, {"plus": 0.2, "minus": -0.2})


def test_halved_or_doubled_gain_is_caught():
    for gain in (0.2, 2.0):
        with pytest.raises(ValueError):
            path_gain({"plus": gain * 0.2, "minus": -gain * 0.2}, {"plus": 0.2, "minus": -0.2})


def test_inputs_of_one_sign_fail():
    with pytest.raises(ValueError):
        path_gain({"plus": 0.16, "minus": 0.08}, {"plus": 0.2, "minus": 0.1})
    with pytest.raises(ValueError):
        path_gain({"plus": 0.16, "minus": -0.0008}, {"plus": 0.2, "minus": -0.001})


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "0.2", True])
def test_garbled_reading_fails(bad):
    with pytest.raises(ValueError):
        path_gain({"plus": bad, "minus": -0.16}, {"plus": 0.2, "minus": -0.2})
    with pytest.raises(ValueError):
        path_gain({"plus": 0.16, "minus": -0.16}, {"plus": 0.2, "minus": bad})


def test_missing_run_fails():
    found = runs(0.8, 0.8)
    del found["minus"]
    with pytest.raises(KeyError):
        path_gains(found)
