import pytest

from phase_adc import production
from phase_adc.ngspice import SimulationError


def test_trim_bits_are_least_significant_first():
    assert production.bits(1) == [1, 0, 0, 0, 0]
    assert production.bits(22) == [0, 1, 1, 0, 1]


def test_missing_supply_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SimulationError):
        production.supply()
