import math

import numpy as np
import pytest

from phase_adc import gfsk


def test_long_runs_advance_a_quarter_turn_per_bit():
    bits = [1] * 6 + [0] * 6
    time = np.arange(0, 13) * 1e-6
    steps = np.degrees(np.diff(gfsk.phase(bits, time, 0.0)))
    assert steps[2] == pytest.approx(90.0, abs=0.5)
    assert steps[8] == pytest.approx(-90.0, abs=0.5)


def test_gaussian_filter_shrinks_alternating_bits():
    bits = [1, 0] * 6
    time = np.arange(0, 13) * 1e-6
    steps = np.degrees(np.diff(gfsk.phase(bits, time, 0.0)))
    assert 40.0 < steps[4] < 70.0
    assert -70.0 < steps[5] < -40.0


def test_demodulate_across_the_wrap():
    assert gfsk.demodulate([14, 1, 15, 3, 3, 11]) == [1, 0, 1, None, None]


def test_demodulate_rejects_codes_out_of_range():
    with pytest.raises(ValueError):
        gfsk.demodulate([3, 16])


def test_bit_errors_count_undecided_bits():
    assert gfsk.bit_errors([1, 0, 1], [1, 1, None]) == 2
    with pytest.raises(ValueError):
        gfsk.bit_errors([1, 0, 1], [1, 0])


def test_burst_file_matches_its_generator():
    from benches import make_gfsk
    from pathlib import Path
    case = Path(__file__).parent / "cases"
    bits = (case / "gfsk_burst.bits").read_text().split("\n", 1)[1].strip()
    expected = np.random.default_rng(make_gfsk.SEED).integers(0, 2, make_gfsk.BITS)
    assert bits == "".join(str(int(bit)) for bit in expected)


def test_burst_starts_at_the_hold_of_the_first_converting_frame():
    from phase_adc import macro
    assert math.isclose(macro.hold(1), 1.325e-6)
