import numpy as np
import pytest

from phase_adc.ngspice import SimulationError
from phase_adc.readout import FIRST_VALID, ReadoutError, codes_at_valid, conversions, sector, word_at


def waveform(codes, start, period=1e-6, step=1e-9, vdd=1.2):
    """valid pulses of 62.5 ns at start + n periods, with each code set 20 ns ahead of its pulse."""
    time = np.arange(0.0, start + len(codes) * period, step)
    valid = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(4)]
    for number, code in enumerate(codes):
        edge = start + number * period
        valid[(time >= edge) & (time < edge + 62.5e-9)] = vdd
        for place in range(4):
            level = vdd * ((code >> (3 - place)) & 1)
            bits[place][time >= edge - 20e-9] = level
    return time, valid, bits


def test_codes_read_in_order_with_msb_first():
    time, valid, bits = waveform([1, 8, 14, 3], 500e-9)
    codes, instants = codes_at_valid(time, valid, bits, 0.6)
    assert codes == [1, 8, 14, 3]
    assert instants[1] == pytest.approx(1.5e-6, abs=2e-9)


def test_swapped_bit_order_gives_other_codes():
    time, valid, bits = waveform([1, 8], 500e-9)
    codes, _ = codes_at_valid(time, valid, bits[::-1], 0.6)
    assert codes == [8, 1]


def test_unequal_lengths_fail():
    time, valid, bits = waveform([1], 500e-9)
    with pytest.raises(ReadoutError):
        codes_at_valid(time[:-1], valid, bits, 0.6)


def test_sector_edges_and_wrap():
    assert sector(0.0) == 0
    assert sector(22.4) == 0
    assert sector(22.6) == 1
    assert sector(359.9) == 15
    assert sector(-11.25) == 15
    assert sector(371.25) == 0
    with pytest.raises(ReadoutError):
        sector(float("nan"))


NAMES = ["v(valid)", "v(dout3)", "v(dout2)", "v(dout1)", "v(dout0)"]


def write_table(path, time, columns, names=NAMES):
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")


def test_conversions_are_numbered_by_frame(tmp_path):
    time, valid, bits = waveform([5, 6, 7], FIRST_VALID + 1e-6)
    path = tmp_path / "codes.txt"
    write_table(path, time, [valid, *bits])
    assert conversions(path, 0.6) == {1: 5, 2: 6, 3: 7}


def test_valid_off_the_frame_grid_fails(tmp_path):
    time, valid, bits = waveform([5, 6], FIRST_VALID + 1.3e-6)
    path = tmp_path / "codes.txt"
    write_table(path, time, [valid, *bits])
    with pytest.raises(ReadoutError):
        conversions(path, 0.6)


def test_missing_column_and_garbled_files_fail(tmp_path):
    time, valid, bits = waveform([5], FIRST_VALID + 1e-6)
    short = tmp_path / "short.txt"
    write_table(short, time, [valid, *bits[:3]], NAMES[:4])
    with pytest.raises(ReadoutError):
        conversions(short, 0.6)
    with pytest.raises(SimulationError):
        conversions(tmp_path / "absent.txt", 0.6)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(valid)\n0 x\n")
    with pytest.raises(SimulationError):
        conversions(garbled, 0.6)


def test_word_read_at_an_instant_with_msb_first():
    time = np.array([0.0, 1e-6, 2e-6])
    bits = [np.array([0.0, 1.2, 1.2]), np.array([1.2, 1.2, 0.0]), np.array([0.0, 0.0, 1.2])]
    assert word_at(time, bits, 0.6, 1e-6) == 0b110
    assert word_at(time, bits[::-1], 0.6, 1e-6) == 0b011
    assert word_at(time, bits, 0.6, 2e-6) == 0b101


def test_word_outside_the_waveform_or_from_garbled_bits_fails():
    time = np.array([0.0, 1e-6])
    bits = [np.array([0.0, 1.2]), np.array([1.2, 1.2])]
    with pytest.raises(ReadoutError):
        word_at(time, bits, 0.6, 3e-6)
    with pytest.raises(ReadoutError):
        word_at(time, [bits[0][:1], bits[1]], 0.6, 0.5e-6)
    with pytest.raises(ReadoutError):
        word_at(time, [], 0.6, 0.5e-6)
