import math
from pathlib import Path

import pytest

from phase_adc import ngspice, trim

CASES = Path(__file__).parent / "cases"


def linear(start=8.0, step=1.5):
    return [start + step * code for code in range(trim.CODES)]


# curve figures

def test_linear_curve_figures():
    result = trim.figures(trim.read_curve(CASES / "trim_linear.txt"))
    assert result.below_ns == pytest.approx(24.0)
    assert result.above_ns == pytest.approx(22.5)
    assert result.step_max_ns == pytest.approx(1.5)
    assert result.step_min_ns == pytest.approx(1.5)
    assert result.monotonic


def test_even_0p968_ns_curve_misses_15_ns_above():
    result = trim.figures(trim.read_curve(CASES / "trim_dr7.txt"))
    assert result.above_ns == pytest.approx(14.52, abs=1e-6)
    assert round(result.above_ns, 1) == 14.5
    assert result.below_ns == pytest.approx(15.488, abs=1e-6)
    assert "above_ns = 14.52" in trim.figure_lines(result)


def test_unequal_steps_give_largest_and_smallest():
    delays = linear()
    delays[5] += 0.7
    result = trim.figures(delays)
    assert result.step_max_ns == pytest.approx(2.2)
    assert result.step_min_ns == pytest.approx(0.8)
    delays = linear()
    delays[25] -= 0.7
    result = trim.figures(delays)
    assert result.step_max_ns == pytest.approx(2.2)
    assert result.step_min_ns == pytest.approx(0.8)


def test_non_monotonic_curve_is_reported():
    delays = trim.read_curve(CASES / "trim_nonmonotonic.txt")
    result = trim.figures(delays)
    assert result.step_min_ns == pytest.approx(-0.3)
    assert result.negative_steps == (20,)
    assert not result.monotonic
    choice = trim.pick(delays, lag_ns=2.0, offset_ns=1.0)
    assert choice.code == 12
    assert choice.negative_steps == (20,)


# picking a code

def test_target_is_lead_plus_lag_less_offset():
    assert trim.target_ns(2.0, 1.0) == pytest.approx(26.0)
    assert trim.target_ns(2.0, 1.0, lead_ns=30.0) == pytest.approx(31.0)
    with pytest.raises(ValueError, match="lag"):
        trim.target_ns(float("nan"), 1.0)


def test_pick_nearer_the_lower_code():
    choice = trim.pick(linear(), lag_ns=2.0, offset_ns=0.4)
    assert choice.target_ns == pytest.approx(26.6)
    assert choice.code == 12
    assert choice.error_ns == pytest.approx(-0.6)
    assert choice.in_range


def test_pick_nearer_the_upper_code():
    choice = trim.pick(linear(), lag_ns=2.0, offset_ns=-0.2)
    assert choice.target_ns == pytest.approx(27.2)
    assert choice.code == 13
    assert choice.error_ns == pytest.approx(0.3)


def test_pick_catches_swapped_sign_and_factor_of_two():
    assert trim.pick(linear(), lag_ns=2.0, offset_ns=1.0).code == 12
    assert trim.pick(linear(), lag_ns=4.0, offset_ns=1.0).code == 13
    assert trim.pick(linear(), lag_ns=-2.0, offset_ns=1.0).code == 9
    assert trim.pick(linear(), lag_ns=2.0, offset_ns=-1.0).code == 13


def test_tie_goes_to_the_lower_code():
    assert trim.pick(linear(), lag_ns=2.0, offset_ns=0.25).code == 12


def test_target_outside_the_curve_is_flagged():
    choice = trim.pick(linear(), lag_ns=0.0, offset_ns=21.0)
    assert choice.code == 0
    assert not choice.in_range


# bad curves

def test_missing_code_fails():
    with pytest.raises(trim.CurveError, match=r"missing \[7\]"):
        trim.read_curve(CASES / "trim_missing.txt")


def test_garbled_file_fails_with_its_line():
    with pytest.raises(trim.CurveError, match=r"trim_garbled.txt:15: delay '2O.000' is not a number"):
        trim.read_curve(CASES / "trim_garbled.txt")


def test_absent_file_fails():
    with pytest.raises(trim.CurveError, match="cannot read"):
        trim.read_curve(CASES / "no_such_curve.txt")


@pytest.mark.parametrize("text, message", [
    ("0 1.0 2.0\n", "expected 'code delay_ns'"),
    ("x 1.0\n", "not an integer"),
    ("32 1.0\n", "outside"),
    ("0 1.0\n0 2.0\n", "twice"),
    ("0 nan\n", "not finite"),
    ("# only a comment\n", "no delay values"),
])
def test_bad_lines_fail(tmp_path, text, message):
    path = tmp_path / "curve.txt"
    path.write_text(text)
    with pytest.raises(trim.CurveError, match=message):
        trim.read_curve(path)


def test_bad_sequences_fail():
    with pytest.raises(trim.CurveError, match="31 codes"):
        trim.figures(linear()[:31])
    delays = linear()
    delays[4] = math.nan
    with pytest.raises(trim.CurveError, match="code 4 is not finite"):
        trim.pick(delays, 2.0, 1.0)
    delays[4] = "fast"
    with pytest.raises(trim.CurveError, match="code 4 is not a number"):
        trim.figures(delays)
    with pytest.raises(trim.CurveError, match=r"missing \[31\]"):
        trim.figures({code: 1.0 * code for code in range(31)})


# command line

def test_command_line_prints_the_code(capsys):
    assert trim.main([str(CASES / "trim_linear.txt"), "--lag-ns", "2", "--offset-ns", "1"]) == 0
    assert "code = 12" in capsys.readouterr().out


def test_command_line_warns_on_a_falling_curve(capsys):
    assert trim.main([str(CASES / "trim_nonmonotonic.txt"), "--lag-ns", "2", "--offset-ns", "1"]) == 0
    captured = capsys.readouterr()
    assert "code = 12" in captured.out
    assert "codes 20" in captured.err


def test_command_line_fails_on_bad_input(capsys):
    assert trim.main([str(CASES / "trim_garbled.txt"), "--lag-ns", "2", "--offset-ns", "1"]) == 2
    assert "not a number" in capsys.readouterr().err
    assert trim.main([str(CASES / "trim_linear.txt"), "--lag-ns", "0", "--offset-ns", "21"]) == 1
    assert "outside" in capsys.readouterr().err


# waveform edges used by the trim bench

def test_edges_interpolate_both_directions():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.4, 1.2, 1.2, 0.0]
    assert ngspice.edges(time, values, 0.6) == pytest.approx([1.25])
    assert ngspice.edges(time, values, 0.6, rising=False) == pytest.approx([3.5])
    assert ngspice.edges(time, values, 2.0) == []
    with pytest.raises(ValueError):
        ngspice.edges(time, values[:-1], 0.6)


def test_read_table_rejects_garbled_rows(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(ngspice.SimulationError, match=":3: not a number"):
        ngspice.read_table(path)
    path.write_text("time v(a)\n0 1 2\n")
    with pytest.raises(ngspice.SimulationError, match="3 columns"):
        ngspice.read_table(path)
