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
