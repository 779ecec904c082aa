import math
import re

import pytest

from benches.settling import (BOOST_WINDOWS, FOLLOWERS, MOMENTS, SLOT, controls, edge, gain_ratio,
                              paired_gain_ratio, path_gains, residue_pct, summarize)


def node(autozero, decision, final):
    return dict(zip(MOMENTS, (autozero, decision, final)))


def steady_input(value):
    return node(0.9, value, value)


def test_residue_of_an_output_short_of_a_rising_step():
    # 100 mV step, 1 mV still to go
    assert residue_pct(node(0.57, 0.669, 0.67), steady_input(1.0)) == pytest.approx(-1.0, rel=1e-9)


def test_residue_of_an_output_short_of_a_falling_step():
    assert residue_pct(node(0.57, 0.471, 0.47), steady_input(0.8)) == pytest.approx(-1.0, rel=1e-9)


def test_overshoot_is_positive_in_both_directions():
    assert residue_pct(node(0.57, 0.672, 0.67), steady_input(1.0)) == pytest.approx(2.0, rel=1e-9)
    assert residue_pct(node(0.57, 0.468, 0.47), steady_input(0.8)) == pytest.approx(2.0, rel=1e-9)


def test_input_drift_after_the_decision_is_taken_back():
    # gain 0.8, the input droops 2 mV after the decision and the output follows with 1.6 mV
    follower_input = node(0.9, 1.0, 0.998)
    output = node(0.5, 0.58, 0.5784)
    assert residue_pct(output, follower_input) == pytest.approx(0.0, abs=1e-9)
    # half a millivolt short of the drift-free final value
    short = node(0.5, 0.5795, 0.5784)
    assert residue_pct(short, follower_input) == pytest.approx(-100 * 0.0005 / 0.08, rel=1e-6)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "0.6", True])
def test_garbled_voltage_fails(bad):
    with pytest.raises(ValueError):
        residue_pct(node(0.57, bad, 0.67), steady_input(1.0))
    with pytest.raises(ValueError):
        residue_pct(node(0.57, 0.669, 0.67), node(0.9, bad, 1.0))


def test_missing_moment_fails():
    output = node(0.57, 0.669, 0.67)
    del output["final"]
    with pytest.raises(KeyError):
        residue_pct(output, steady_input(1.0))


def test_step_too_small_to_judge_fails():
    with pytest.raises(ValueError):
        residue_pct(node(0.57, 0.571, 0.572), steady_input(0.902))


def test_output_that_does_not_follow_fails():
    with pytest.raises(ValueError):
        residue_pct(node(0.57, 0.57, 0.57), steady_input(1.0))
    with pytest.raises(ValueError):
        residue_pct(node(0.57, 0.43, 0.43), steady_input(1.0))


def gains(signal, reference, held=0.2):
    return {"held_i": held, "level": held, "signal_zero": 0.001, "signal_decision": 0.001 + signal * held,
            "reference_zero": -0.002, "reference_decision": -0.002 + reference * held}


def test_path_gains_and_ratio():
    found = gains(0.7, 0.693)
    assert path_gains(found) == pytest.approx((0.7, 0.693), rel=1e-9)
    assert gain_ratio(found) == pytest.approx(0.99, rel=1e-9)


def test_ratio_uses_each_path_own_input():
    found = gains(0.7, 0.7)
    found["level"] = 0.1
    found["reference_decision"] = -0.002 + 0.07
    assert gain_ratio(found) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("name", ["held_i", "level"])
def test_missing_input_step_fails(name):
    found = gains(0.7, 0.7)
    found[name] = 0.001
    with pytest.raises(ValueError):
        gain_ratio(found)


def test_inverted_path_fails():
    with pytest.raises(ValueError):
        gain_ratio(gains(0.7, -0.7))


def test_paired_ratio_drops_what_the_cases_share():
    plus, minus = gains(0.7, 0.707), gains(0.7, 0.707, held=-0.19)
    assert gain_ratio(plus) == pytest.approx(1.01, rel=1e-9)
    # a kick of 1 mV on the reference gates in both cases moves each case's own ratio, not the paired one
    for found in (plus, minus):
        found["reference_decision"] += 0.001
    assert gain_ratio(plus) == pytest.approx(1.01 + 0.001 / 0.2 / 0.7, rel=1e-9)
    assert paired_gain_ratio(plus, minus) == pytest.approx(1.01, rel=1e-9)
    assert paired_gain_ratio(gains(0.707, 0.7), gains(0.707, 0.7, held=-0.2)) == pytest.approx(1 / 1.01, rel=1e-9)


def test_paired_ratio_with_a_swapped_case_fails():
    with pytest.raises(ValueError):
        paired_gain_ratio(gains(0.7, 0.7, held=-0.2), gains(0.7, 0.7))
    minus = gains(0.7, 0.7, held=-0.2)
    minus["level"] = 0.2
    with pytest.raises(ValueError):
        paired_gain_ratio(gains(0.7, 0.7), minus)


def test_paired_ratio_with_a_garbled_case_fails():
    minus = gains(0.7, 0.7, held=-0.2)
    minus["signal_decision"] = float("nan")
    with pytest.raises(ValueError):
        paired_gain_ratio(gains(0.7, 0.7), minus)
    del minus["signal_decision"]
    with pytest.raises(KeyError):
        paired_gain_ratio(gains(0.7, 0.7), minus)


def case(signal=0.7, reference=0.7, residues=None, held=0.2):
    """Measures of one case whose followers step by +-100 mV at the output with the given residues (percent)."""
    residues = residues or {}
    found = gains(signal, reference, held)
    for number, follower in enumerate(FOLLOWERS):
        sign = 1 if number % 2 == 0 else -1
        final = 0.5 + sign * 0.1
        decision = final + sign * 0.1 * residues.get(follower, 0.0) / 100
        found.update({f"{follower}_autozero": 0.5, f"{follower}_decision": decision, f"{follower}_final": final,
                      f"{follower}_in_autozero": 0.9, f"{follower}_in_decision": 0.9 + sign * 0.125,
                      f"{follower}_in_final": 0.9 + sign * 0.125})
    return found


def test_summary_picks_the_worst_follower_in_both_orders():
    slow = case(residues={"frn": -0.3, "frp": -0.05})
    quick = case(residues={"frn": -0.02, "fsp": 0.08})
    for results in ({"l1_plus": slow, "full_plus": quick}, {"l1_plus": quick, "full_plus": slow}):
        figures = summarize(results)
        assert figures["settle_falling_max_pct"] == pytest.approx(0.3, rel=1e-6)
        assert figures["settle_rising_max_pct"] == pytest.approx(0.08, rel=1e-6)
        assert figures["settle_error_max_pct"] == pytest.approx(0.3, rel=1e-6)
    assert summarize({"l1_plus": slow})["l1_plus_frn_falling_pct"] == pytest.approx(-0.3, rel=1e-6)


def test_summary_picks_the_ratio_farthest_from_one_in_both_orders():
    low, high = case(reference=0.693), case(reference=0.7035, held=-0.2)
    figures = summarize({"l1_plus": low, "l1_minus": high})
    assert figures["gain_ratio"] == pytest.approx(0.99, rel=1e-9)
    low, high = case(reference=0.693, held=-0.2), case(reference=0.7035)
    figures = summarize({"l1_plus": high, "l1_minus": low})
    assert figures["gain_ratio"] == pytest.approx(0.99, rel=1e-9)
    assert figures["gain_ratio_paired"] == pytest.approx((0.7035 + 0.693) / 1.4, rel=1e-9)
    figures = summarize({"l1_plus": case(reference=0.714), "l1_minus": low})
    assert figures["gain_ratio"] == pytest.approx(1.02, rel=1e-9)


def test_summary_without_gain_case_fails():
    with pytest.raises(ValueError):
        summarize({"full_plus": case()})
    with pytest.raises(ValueError):
        summarize({})


def test_summary_with_a_missing_measure_fails():
    found = case()
    del found["frp_in_final"]
    with pytest.raises(KeyError):
        summarize({"l1_plus": found})


def pwl_changes(name):
    """(time, level) of every change of a control in the bench deck, level as written."""
    line = next(line for line in controls().splitlines() if line.startswith(f"v_{name} "))
    values = re.findall(r"(\S+) \{(\w+)\}", line[line.index("pwl(") + 4:])
    changes = []
    for (start, before), (end, after) in zip(values, values[1:]):
        if before != after:
            changes.append((float(start), after))
    return values[0][1], changes


def test_boost_runs_from_the_rising_edge_before_each_firing_slot_to_the_firing_edge():
    first, changes = pwl_changes("boost")
    assert first == "0"
    expected = []
    for slot in (4, 6, 8, 10):
        expected += [(edge(slot - 1), "vdd"), (edge(slot, True), "0")]
    expected.append((edge(11), "vdd"))
    assert [level for _, level in changes] == [level for _, level in expected]
    assert [time for time, _ in changes] == pytest.approx([time for time, _ in expected], abs=1e-12)
    assert BOOST_WINDOWS[0] == (3, False, 4, True)


def test_edges_and_level_connections():
    assert edge(4) - edge(3) == pytest.approx(SLOT)
    assert edge(12, True) - edge(12) == pytest.approx(SLOT / 2)
    _, changes = pwl_changes("r11_b")
    assert changes[0][1] == "0" and changes[0][0] == pytest.approx(edge(11, True) + 1e-9, abs=1e-12)
    _, changes = pwl_changes("si_b")
    assert [level for _, level in changes] == ["vdd", "0"]
    assert changes[1][0] == pytest.approx(edge(7, True) + 1e-9, abs=1e-12)
    _, changes = pwl_changes("clkc")
    rises = [time for time, level in changes if level == "vdd"]
    assert rises == pytest.approx([edge(slot, True) for slot in (4, 6, 8, 10)], abs=1e-12)
    assert math.isclose(edge(4), 8 * SLOT)
