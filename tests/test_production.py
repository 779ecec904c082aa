import pytest

from phase_adc import ngspice, production
from phase_adc.ngspice import SimulationError


def test_trim_bits_are_least_significant_first():
    assert production.bits(1) == [1, 0, 0, 0, 0]
    assert production.bits(22) == [0, 1, 1, 0, 1]


def test_missing_supply_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SimulationError):
        production.supply()


HEADER = """* ss_cold
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.option seed=1 method=trap
.temp -40
.param vdd=1.08
"""


def test_test_conditions_keep_the_process_and_set_supply_and_temperature():
    lines = production.at_test_conditions(HEADER).splitlines()
    assert ".temp 27" in lines
    assert ".param vdd=1.2" in lines
    assert ".temp -40" not in lines and ".param vdd=1.08" not in lines
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss" in lines
    assert ".lib /kit/models/cornerRES.lib res_wcs" in lines


def test_test_conditions_take_other_values():
    lines = production.at_test_conditions(HEADER, vdd=1.32, temp=85).splitlines()
    assert ".temp 85" in lines and ".param vdd=1.32" in lines


@pytest.mark.parametrize("text", [
    HEADER.replace(".temp -40\n", ""),
    HEADER.replace(".param vdd=1.08\n", ""),
    HEADER + ".temp 85\n",
    "",
])
def test_header_without_exactly_one_supply_and_temperature_fails(text):
    with pytest.raises(SimulationError):
        production.at_test_conditions(text)


# synthetic waveforms

STEP = 50e-12


def square(time, rises, falls, vdd=1.2):
    """A rail-to-rail wave that crosses half the supply exactly at each rise and fall, 100 ps ramps."""
    values = []
    for t in time:
        level = 0.0
        for rise, fall in zip(rises, falls):
            if rise - STEP <= t < fall + STEP:
                level = min(1.0, (t - rise + STEP) / (2 * STEP), (fall + STEP - t) / (2 * STEP))
        values.append(max(level, 0.0) * vdd)
    return values


def write_table(path, stop, columns):
    time = [index * STEP for index in range(int(stop / STEP))]
    names = ["time"] + [f"v({name})" for name in columns]
    waves = [time] + [square(time, *edges) for edges in columns.values()]
    rows = [" ".join(names)] + [" ".join(f"{wave[index]:.6e}" for wave in waves) for index in range(len(time))]
    path.write_text("\n".join(rows) + "\n")
    return ngspice.read_table(path)


def windows_table(path, delays, offsets, clkd_extra=(), clkd_missing=(), late_clock=()):
    """CLK16, CLKD, DLY_OUT and F1_B of a curve run with delays[w] in window w and offsets at the offset windows."""
    count = len(delays)
    pins = [production.FIRST_EDGE + w * production.WINDOW + production.SETTLE + 0.1e-9 + (5e-9 if w in late_clock else 0)
            for w in range(count)]
    outs = [pin + delay * 1e-9 for pin, delay in zip(pins, delays)]
    clkd = [out - 0.3e-9 for out in outs]
    half = production.SLOT / 2
    clkd_rises = [t for w, t in enumerate(clkd) if w not in clkd_missing] + [clkd[w] + 20e-9 for w in clkd_extra]
    clkd_rises.sort()
    first, last = production.offset_windows(count)
    switch_falls = [clkd[first - 1] + 1e-9, clkd[last - 1] + 1e-9]
    switch_rises = [0.0, outs[first] + offsets[0] * 1e-9, outs[last] + offsets[1] * 1e-9]
    columns = {
        "clk16": (pins, [pin + half for pin in pins]),
        "clkd": (clkd_rises, [t + half for t in clkd_rises]),
        "dly_out": (outs, [t + half for t in outs]),
        "f1_b": (switch_rises, switch_falls + [1.0]),
    }
    return write_table(path, production.FIRST_EDGE + count * production.WINDOW, columns)


DELAYS = [4.4, 23.75, 12.5, 43.1, 30.2]
OFFSETS = [-0.28, 0.41]


def test_windows_give_delays_and_offsets(tmp_path):
    table = windows_table(tmp_path / "curve.txt", DELAYS, OFFSETS)
    delays, offsets = production.analyse(table, 1.2, len(DELAYS))
    assert delays == pytest.approx(DELAYS, abs=0.01)
    assert offsets == pytest.approx(OFFSETS, abs=0.01)


def test_window_without_clkd_fails(tmp_path):
    table = windows_table(tmp_path / "curve.txt", DELAYS, OFFSETS, clkd_missing=(3,))
    with pytest.raises(SimulationError, match="window 3: 0 CLKD rising edges"):
        production.analyse(table, 1.2, len(DELAYS))


def test_window_with_two_clkd_edges_fails(tmp_path):
    table = windows_table(tmp_path / "curve.txt", DELAYS, OFFSETS, clkd_extra=(1,))
    with pytest.raises(SimulationError, match="window 1: 2 CLKD rising edges"):
        production.analyse(table, 1.2, len(DELAYS))


def test_late_clock_edge_fails(tmp_path):
    table = windows_table(tmp_path / "curve.txt", DELAYS, OFFSETS, late_clock=(2,))
    with pytest.raises(SimulationError, match="window 2: CLK16 rises"):
        production.analyse(table, 1.2, len(DELAYS))


def test_window_past_the_run_fails(tmp_path):
    table = windows_table(tmp_path / "curve.txt", DELAYS, OFFSETS)
    with pytest.raises(SimulationError, match="window 5: 0 CLK16 rising edges"):
        production.analyse(table, 1.2, len(DELAYS) + 1)


def test_missing_or_garbled_curve_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot read"):
        production.analyse(ngspice.read_table(tmp_path / "curve0.txt"), 1.2, 4)
    path = tmp_path / "curve1.txt"
    path.write_text("time v(clk16) v(clkd) v(dly_out) v(f1_b)\n0 0 0 0 1.2\n1e-9 0 0 O.1 1.2\n")
    with pytest.raises(SimulationError, match="not a number"):
        production.analyse(ngspice.read_table(path), 1.2, 4)


# stimulus and code order

def test_gray_order_holds_every_code_and_changes_one_bit():
    order = production.gray_codes()
    assert sorted(order) == list(range(32))
    assert order[:4] == [0, 1, 3, 2]
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(order, order[1:]))


def test_offset_windows_need_room():
    assert production.offset_windows(17) == (2, 16)
    with pytest.raises(ValueError):
        production.offset_windows(3)


def pwl_values(netlist, source):
    line = next(line for line in netlist.splitlines() if line.startswith(source + " "))
    if "pwl(" not in line:
        return [(0.0, line.split()[-1])]
    fields = line.split("pwl(")[1].rstrip(")").split()
    return [(float(fields[index].rstrip("n")) * 1e-9, fields[index + 1]) for index in range(0, len(fields), 2)]


def test_clock_path_switches_one_trim_input_a_window_and_ties_en_high():
    codes = [0] + production.gray_codes()[:8]
    netlist = production.clock_path(codes)
    assert "xen en vdd vdd 0 sg13g2_buf_2" in netlist
    assert "xdly vdd 0 nbd clkb en clkd trim0 trim1 trim2 trim3 trim4 delay" in netlist
    changes = []
    for bit in range(5):
        points = pwl_values(netlist, f"vt{bit}")
        changes += [time for (time, level), (_, before) in zip(points[1:], points) if level != before]
    starts = sorted(round((time - production.FIRST_EDGE) / production.WINDOW) for time in changes)
    assert starts == list(range(2, len(codes)))
    clock = pwl_values(netlist, "vclk")
    rises = [time for (time, level), (_, before) in zip(clock[1:], clock) if level != "0" and before == "0"]
    assert rises == pytest.approx([production.pulse_time(w) + production.EDGE for w in range(len(codes))])


def test_measure_curve_returns_delays_by_code(tmp_path, monkeypatch):
    def fake(name, folder, header=None, codes=()):
        codes = [codes[0]] + list(codes)
        windows_table(tmp_path / f"{name}.txt", [5.0 + 1.25 * code for code in codes], [-0.25, -0.15])

    monkeypatch.setattr(production, "simulate", fake)
    delays, offset = production.measure_curve(tmp_path, vdd=1.2)
    assert delays == pytest.approx([5.0 + 1.25 * code for code in range(32)], abs=0.01)
    assert offset == pytest.approx(-0.20, abs=0.01)
