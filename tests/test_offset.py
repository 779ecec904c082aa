import pytest

from benches.offset import levels_summary, parse, summary, threshold_mv
from phase_adc.ngspice import SimulationError

# the probe moves the follower inputs by 20 mV, the gates by 80% of it and the followers by 85%
PROBE = {"inputs_plus": 0.0075, "inputs_minus": -0.0125, "gates_plus": 0.006, "gates_minus": -0.010,
         "followers_plus": 0.0085, "followers_minus": -0.0085, "gate_source_mismatch": 0.00085, "vaz": 0.42}


def bracket(threshold_mv, lo_first=-0.0016, hi_first=0.0016):
    # the two readings lie 2 uV either side of the threshold
    volts = threshold_mv / 1000
    return (lo_first, hi_first, volts - 1e-5, volts + 1e-5, volts - 2e-6, volts + 2e-6)


def log_of(figures, brackets):
    lines = [f"figure {name} {value}" for name, value in figures.items()]
    lines += [f"bracket {name} " + " ".join(f"{value:.9g}" for value in values) for name, values in brackets.items()]
    return "\n".join(lines) + "\n"


def rows_log(gate_mv=-0.4, after_mv=0.12, invalid=0):
    figures = dict(PROBE, zero_code=61, invalid=invalid)
    brackets = {"gate": bracket(gate_mv, -0.006, 0.006), "after": bracket(after_mv)}
    return log_of(figures, brackets)


def test_threshold_is_the_mean_of_the_readings():
    assert threshold_mv(bracket(0.25)) == pytest.approx(0.25, abs=1e-9)
    assert threshold_mv(bracket(-0.25)) == pytest.approx(-0.25, abs=1e-9)


def test_threshold_at_the_edge_of_its_range_fails():
    with pytest.raises(SimulationError, match="outside the search range"):
        threshold_mv((-0.0016, 0.0016, 0.0015, 0.0016, 0.0015, 0.0016))
    with pytest.raises(SimulationError, match="not a number"):
        threshold_mv((-0.0016, 0.0016, float("nan"), 0.0016, 0.0, 0.0))


def test_rows_figures():
    figures = summary(*parse(rows_log()))
    assert figures["gain_g"] == pytest.approx(0.8)
    assert figures["follower_gain"] == pytest.approx(0.85)
    assert figures["hold_transfer"] == pytest.approx(1.0)
    assert figures["follower_offset_mv"] == pytest.approx(1.0)
    # the gate offset is divided by the path gain, the followers' own mismatch added
    assert figures["before_mv"] == pytest.approx(-0.4 / 0.8 + 1.0)
    assert figures["after_mv"] == pytest.approx(0.12)
    assert figures["code"] == 61


def test_swapped_probe_flips_the_gain():
    figures = dict(PROBE, zero_code=61, invalid=0)
    figures["gates_plus"], figures["gates_minus"] = figures["gates_minus"], figures["gates_plus"]
    log = log_of(figures, {"gate": bracket(-0.4, -0.006, 0.006), "after": bracket(0.12)})
    assert summary(*parse(log))["gain_g"] == pytest.approx(-0.8)


def test_unresolved_decision_fails():
    with pytest.raises(SimulationError, match="between logic levels"):
        summary(*parse(rows_log(invalid=2)))


def test_missing_or_garbled_lines_fail():
    with pytest.raises(SimulationError, match="after is missing"):
        summary(*parse(rows_log().replace("bracket after", "bracket other")))
    with pytest.raises(SimulationError, match="garbled"):
        parse("figure vaz 0.4x2\n")
    figures = dict(PROBE, zero_code=61, invalid=0, inputs_plus=0.0, inputs_minus=0.0)
    with pytest.raises(SimulationError, match="only"):
        summary(*parse(log_of(figures, {"gate": bracket(0.1, -0.006, 0.006), "after": bracket(0.1)})))


def test_levels_figures():
    figures = dict(PROBE, zero_code=61, vcm_low_code=60, vcm_high_code=63, invalid=0)
    brackets = {"after": bracket(0.10), "delvto": bracket(0.95),
                "after_l1": bracket(0.2), "after_l1n": bracket(-0.3), "after_l3": bracket(0.05),
                "after_l3n": bracket(-0.05), "after_vcm_low": bracket(0.15), "after_vcm_high": bracket(-0.15)}
    result = levels_summary(*parse(log_of(figures, brackets)))
    # a device shifted by 1 mV reads 0.85 mV above the residue at zero
    assert result["delvto_referred_mv"] == pytest.approx(0.85)
    assert result["delvto_times_g"] == pytest.approx(0.85 * 0.8)
    assert result["after_l1_mv"] == pytest.approx(0.2)
    assert result["after_l1n_mv"] == pytest.approx(-0.3)
    assert result["after_vcm_high_mv"] == pytest.approx(-0.15)
    assert result["vcm_low_code"] == 60
    del brackets["after_l3n"]
    with pytest.raises(SimulationError, match="after_l3n is missing"):
        levels_summary(*parse(log_of(figures, brackets)))


def test_comparator_offset_figures():
    from benches import comparator_offset
    log = log_of({"zero_code": 83, "invalid": 0}, {"after": bracket(-0.07)})
    assert comparator_offset.summary(*parse(log)) == {"code": 83, "after_mv": pytest.approx(-0.07, abs=1e-9)}
    with pytest.raises(SimulationError, match="between logic levels"):
        comparator_offset.summary(*parse(log_of({"zero_code": 83, "invalid": 1}, {"after": bracket(-0.07)})))
    with pytest.raises(SimulationError, match="after is missing"):
        comparator_offset.summary(*parse(log_of({"zero_code": 83, "invalid": 0}, {})))
    with pytest.raises(SimulationError, match="invalid is missing"):
        comparator_offset.summary(*parse(log_of({"zero_code": 83}, {"after": bracket(-0.07)})))
