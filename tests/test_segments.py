import numpy as np
import pytest

from benches import gfsk as gfsk_bench
from benches import segments
from benches.make_gfsk import BT, INDEX, INITIAL_PHASE, PERIOD
from phase_adc import gfsk, macro


def pwl_points(text):
    body = text[text.index("pwl(") + 4:text.rindex(")")].split()
    times = np.array([float(value.rstrip("n")) * 1e-9 for value in body[0::2]])
    return times, np.array([float(value) for value in body[1::2]])


def test_segment_stops_after_its_last_valid():
    assert segments.stop_time(5) == pytest.approx(macro.edge(5, 13) + 60e-9)
    assert segments.stop_time(5) - segments.stop_time(4) == pytest.approx(1e-6)


def test_segment_body_measures_power_over_whole_frames():
    text = segments.body("vphi phi 0 0", 4, "codes.txt", power=True)
    assert f"from={macro.edge(1, 0) * 1e9:.1f}n to={macro.edge(4, 0) * 1e9:.1f}n" in text
    assert "wrdata codes.txt" in text
    assert "analog_power_uw" not in segments.body("vphi phi 0 0", 4, "codes.txt")


@pytest.mark.parametrize("first_frame", [1, 5, 21])
def test_gfsk_segment_holds_the_burst_phase_of_its_frames(first_frame):
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1]
    times, values = pwl_points(gfsk_bench.phase_source(bits, first_frame, 5))
    for frame in range(1, 6):
        burst_frame = first_frame + frame - 1
        want = gfsk.phase(bits, [0.0, macro.hold(burst_frame)], macro.hold(1), PERIOD, INDEX, BT, INITIAL_PHASE)[1]
        got = np.interp(macro.hold(frame), times, values)
        assert got == pytest.approx(want, abs=2e-3)


def test_gfsk_segments_differ_by_their_shift():
    bits = [1] * 24
    _, early = pwl_points(gfsk_bench.phase_source(bits, 1, 5))
    _, late = pwl_points(gfsk_bench.phase_source(bits, 5, 5))
    # a run of ones advances the phase by a quarter turn a bit, so four frames later it is a full turn on
    assert late[-1] - early[-1] == pytest.approx(2 * np.pi, abs=0.05)
