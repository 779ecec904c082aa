import re

import pytest

from benches import drift
from phase_adc import ngspice, production

STEP = 50e-12


def square(time, rises, width):
    """A 1.2 V wave that crosses 0.6 V exactly at each rise and width later, with 100 ps ramps."""
    values = []
    for t in time:
        level = 0.0
        for rise in rises:
            if rise - STEP <= t < rise + width + STEP:
                level = min(1.0, (t - rise + STEP) / (2 * STEP), (rise + width + STEP - t) / (2 * STEP))
        values.append(level * 1.2)
    return values


def write_run(path, delays, edges=drift.EDGES, extra=()):
    """CLK16 with `edges` rising edges and DLY_OUT rising delays[edge] ns after each edge in `delays`."""
    time = [index * STEP for index in range(int(drift.STOP / STEP))]
    pins = [drift.rise(edge) + 0.1e-9 for edge in range(edges)]
    outs = sorted([pins[edge] + delay * 1e-9 for edge, delay in delays.items()] + list(extra))
    clock = square(time, pins, drift.SLOT / 2)
    out = square(time, outs, drift.SLOT / 2)
    rows = ["time v(clk16) v(dly_out)"] + [f"{t:.6e} {a:.6e} {b:.6e}" for t, a, b in zip(time, clock, out)]
    path.write_text("\n".join(rows) + "\n")
    return ngspice.read_table(path)


KNOWN = {0: 25.0, 1: 25.2, 2: 25.3, 3: 25.3, 9: 24.1, 15: 24.4, 16: 24.9, 17: 25.5, 18: 24.7, 19: 26.0}


def test_delays_of_passed_edges(tmp_path):
    found = drift.edge_delays(write_run(tmp_path / "run.txt", KNOWN), 1.2)
    assert sorted(found) == drift.passed()
    for edge, delay in KNOWN.items():
        assert found[edge] == pytest.approx(delay, abs=0.01)
    assert drift.sampling_delay(found) == pytest.approx((25.5 + 24.7 + 26.0) / 3, abs=0.01)


def test_missing_edge_fails(tmp_path):
    delays = dict(KNOWN)
    del delays[18]
    with pytest.raises(ngspice.SimulationError, match="0 DLY_OUT rising edges after passed CLK16 edge 18"):
        drift.edge_delays(write_run(tmp_path / "run.txt", delays), 1.2)


def test_edge_through_a_closed_gate_fails(tmp_path):
    delays = {**KNOWN, 12: 25.0}
    with pytest.raises(ngspice.SimulationError, match="edge 12, which the gate blocks"):
        drift.edge_delays(write_run(tmp_path / "run.txt", delays), 1.2)


def test_wrong_clock_count_and_late_output_fail(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="19 CLK16 rising edges"):
        drift.edge_delays(write_run(tmp_path / "short.txt", {e: d for e, d in KNOWN.items() if e < 19}, edges=19), 1.2)
    late = [drift.rise(drift.EDGES - 1) + drift.SLOT + 5e-9]
    with pytest.raises(ngspice.SimulationError, match="after the last CLK16 edge"):
        drift.edge_delays(write_run(tmp_path / "late.txt", KNOWN, extra=late), 1.2)


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="cannot read"):
        drift.edge_delays(ngspice.read_table(tmp_path / "none.txt"), 1.2)
    path = tmp_path / "bad.txt"
    path.write_text("time v(clk16) v(dly_out)\n0 0 0\n1e-9 1.2\n")
    with pytest.raises(ngspice.SimulationError, match="2 columns"):
        drift.edge_delays(ngspice.read_table(path), 1.2)


def sampled(value):
    return {edge: value for edge in drift.SAMPLING}


def test_drift_is_the_largest_change_either_way():
    runs = {drift.NOMINAL: sampled(28.0), (1.08, -40): sampled(26.9), (1.32, 85): sampled(29.3)}
    assert drift.drift(runs) == pytest.approx(1.3)
    runs = {drift.NOMINAL: sampled(28.0), (1.08, -40): sampled(26.2), (1.32, 85): sampled(29.3)}
    assert drift.drift(runs) == pytest.approx(-1.8)


def test_drift_needs_the_nominal_and_another_condition():
    with pytest.raises(KeyError):
        drift.drift({(1.08, -40): sampled(26.9)})
    with pytest.raises(ValueError):
        drift.drift({drift.NOMINAL: sampled(28.0)})


def test_labels():
    assert drift.label((1.08, -40)) == "1p08v_m40c"
    assert drift.label((1.32, 85.0)) == "1p32v_85c"
    assert drift.label(drift.NOMINAL) == "1p2v_27c"


def test_enable_passes_exactly_the_listed_edges_and_changes_while_clk16_is_low():
    netlist = drift.stimulus()
    line = next(line for line in netlist.splitlines() if line.startswith("ven "))
    fields = re.search(r"pwl\((.*)\)", line).group(1).split()
    points = [(float(fields[i].rstrip("n")) * 1e-9, fields[i + 1] != "0") for i in range(0, len(fields), 2)]

    def enabled(t):
        level = points[0][1]
        for time, high in points:
            if time <= t:
                level = high
        return level

    assert [e for e in range(drift.EDGES) if enabled(drift.rise(e) + 1e-9)] == drift.passed()
    for time, _ in points[1:]:
        phase = (time - drift.FIRST_EDGE) % drift.SLOT
        assert drift.SLOT / 2 < phase < drift.SLOT - 1e-9
    assert "xdly vdd 0 nbd clkb en clkd trim0 trim1 trim2 trim3 trim4 delay" in netlist
    trims = [line.split()[-1] for line in netlist.splitlines() if line.startswith("vt")]
    assert trims == ["0", "0", "0", "0", "{vdd}"] and production.bits(drift.CODE) == [0, 0, 0, 0, 1]
