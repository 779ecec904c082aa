import pytest

from phase_adc import production
from phase_adc.ngspice import SimulationError

VDD = 1.2
STEP = 0.1e-9


def pulse_train(time, rises, width):
    return [VDD if any(rise <= t < rise + width for rise in rises) else 0.0 for t in time]


def table(delay_ns, offset_ns, drop_clkd=None):
    pins = [production.FIRST_EDGE + period * production.SLOT for period in range(production.PERIODS)]
    clkd = [pin + delay_ns * 1e-9 - 0.3e-9 for pin in pins if pin != drop_clkd]
    outs = [pin + delay_ns * 1e-9 for pin in pins]
    switch = [outs[-1] + offset_ns * 1e-9]
    stop = pins[-1] + production.SLOT
    time = [index * STEP for index in range(int(stop / STEP))]
    return {
        "time": time,
        "v(clk16)": pulse_train(time, pins, 31e-9),
        "v(clkd)": pulse_train(time, clkd, 20e-9),
        "v(dly_out)": pulse_train(time, outs, 20e-9),
        "v(f1_b)": pulse_train(time, switch, 20e-9),
    }


def test_known_delay_and_offset_come_back():
    delay, offset = production.analyse(table(23.4, 0.7), VDD)
    assert delay == pytest.approx(23.4, abs=0.11)
    assert offset == pytest.approx(0.7, abs=0.11)


def test_negative_offset_keeps_its_sign():
    delay, offset = production.analyse(table(12.0, -0.3), VDD)
    assert delay == pytest.approx(12.0, abs=0.11)
    assert offset == pytest.approx(-0.3, abs=0.11)


def test_a_lost_clkd_edge_fails():
    with pytest.raises(SimulationError):
        production.analyse(table(23.4, 0.7, drop_clkd=production.FIRST_EDGE + production.SLOT), VDD)


def test_trim_bits_are_least_significant_first():
    assert production.bits(1) == [1, 0, 0, 0, 0]
    assert production.bits(22) == [0, 1, 1, 0, 1]


def test_missing_supply_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SimulationError):
        production.supply()
