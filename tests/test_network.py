import math

import pytest

from benches import network
from phase_adc import lag
from phase_adc.ngspice import SimulationError


def ideal(error_mv=None, swap=None):
    """Measures of a network that holds the ideal levels (plus error_mv[k] on pair k) and selects them."""
    error_mv = error_mv or {}
    found = {"selected_zero": 0.0}
    for k in lag.PAIRS:
        level = 0.25 * math.cos(k * math.pi / 8) + error_mv.get(k, 0.0) * 1e-3
        found[f"stored{k}p"] = 0.9 + level / 2
        found[f"stored{k}n"] = 0.9 - level / 2
    for name, k, sign in lag.SELECTIONS:
        pair = 0.9 * (found[f"stored{k}p"] - found[f"stored{k}n"])
        found[f"pair_{name[:-2]}"] = pair
        found[f"selected_{name[:-2]}"] = -sign * pair if name == swap else sign * pair
    return found


def test_ideal_network_has_no_error():
    result = network.figures(ideal())
    assert result["error_max_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["selection_error_max_mv"] == pytest.approx(0.0, abs=1e-9)


def test_error_of_a_pair_shows_on_both_of_its_levels_with_opposite_signs():
    result = network.figures(ideal({3: 2.0}))
    assert result["error_l3_mv"] == pytest.approx(2.0, abs=1e-6)
    assert result["error_l5_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert result["error_max_mv"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("errors", [{1: 1.5, 2: -3.0}, {1: -3.0, 2: 1.5}])
def test_largest_error_is_picked_in_either_order(errors):
    assert network.figures(ideal(errors))["error_max_mv"] == pytest.approx(3.0, abs=1e-6)


def test_a_selected_level_of_the_wrong_sign_fails():
    with pytest.raises(SimulationError):
        network.figures(ideal(swap="r2n_b"))


def test_a_zero_level_away_from_zero_fails():
    found = ideal()
    found["selected_zero"] = 2e-3
    with pytest.raises(SimulationError):
        network.figures(found)


def test_a_missing_measure_fails():
    found = ideal()
    del found["stored2n"]
    with pytest.raises(KeyError):
        network.figures(found)


def test_shifted_deck_moves_every_sampling_edge(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    plain = lag.deck(lag.SOURCE_OHMS)
    shifted = lag.deck(lag.SOURCE_OHMS, shift=3e-9, select=True)
    assert "selected_r3n" in shifted and "selected_r3n" not in plain
    # the closing edge of pair 1 in the measured frame, at 1 us plus one slot, moves by the shift
    assert f"{lag.FRAME + lag.SLOT + lag.EDGE / 2:.6e}" in plain
    assert f"{lag.FRAME + lag.SLOT + 3e-9 + lag.EDGE / 2:.6e}" in shifted
    assert f"{lag.FRAME + lag.SLOT + lag.EDGE / 2:.6e}" not in shifted


def held(changes_mv):
    found = ideal()
    for k in lag.PAIRS:
        change = changes_mv.get(k, 0.0) * 1e-3
        found[f"held{k}p"] = found[f"stored{k}p"] + change / 2
        found[f"held{k}n"] = found[f"stored{k}n"] - change / 2
    return found


@pytest.mark.parametrize("changes, worst", [({1: -0.4, 3: 0.2}, -0.4), ({1: 0.2, 3: -0.4}, -0.4),
                                            ({2: 0.8}, 0.8)])
def test_droop_is_the_largest_change_with_its_sign(changes, worst):
    assert network.droop(held(changes)) == pytest.approx(worst, abs=1e-9)


def test_droop_without_held_levels_fails():
    with pytest.raises(KeyError):
        network.droop(ideal())


def test_held_error_of_each_pair_with_its_sign():
    found = {}
    for k, error_mv in zip(lag.PAIRS, (-0.9, 0.3, 0.0)):
        level = 0.25 * math.cos(k * math.pi / 8)
        found[f"held{k}p"] = 0.9 + level / 2 + error_mv * 1e-3
        found[f"held{k}n"] = 0.9 - level / 2
    errors = network.held_errors(found)
    assert errors[1] == pytest.approx(-0.9, abs=1e-6)
    assert errors[2] == pytest.approx(0.3, abs=1e-6)
    assert errors[3] == pytest.approx(0.0, abs=1e-6)
    del found["held2n"]
    with pytest.raises(KeyError):
        network.held_errors(found)
