import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benches.logic import BenchError, verdict

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sar_ctrl.sv"
FINISH = "benches/logic/sar_tb.sv:300: $finish called at 1100031250 (1ps)"


def run_bench(module, folder, rtl=RTL, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    if path is not None:
        env["PATH"] = path
    result = subprocess.run([sys.executable, "-m", module, "--rtl", str(rtl)], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=600)
    figures = {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", result.stdout)}
    return result.returncode, figures, result.stdout + result.stderr


def planted(folder, original, replacement):
    text = RTL.read_text()
    assert text.count(original) == 1, f"the slip no longer fits the RTL: {original!r}"
    copy = folder / "sar_ctrl.sv"
    copy.write_text(text.replace(original, replacement))
    return copy


# the product

def test_logic_bench_passes(tmp_path):
    code, figures, output = run_bench("benches.logic", tmp_path)
    assert code == 0, output
    assert figures["failures"] == 0, output
    assert figures["checked"] >= 1000
    assert figures["request_changes"] >= 7920, output


def test_reset_test_passes(tmp_path):
    code, figures, output = run_bench("benches.logic_reset", tmp_path)
    assert code == 0, output
    assert figures["unknown_outputs"] == 0, output


# planted slips, each on a copy of the RTL

LOGIC_SLIPS = {
    "mapping of the lower half plane": ("4'd15 - {1'b0", "4'd16 - {1'b0"),
    "missing SYNC left aligned": ("end else if (slot == 4'd0) aligned <= 1'b0;", "end"),
    "first SYNC after reset trusted": pytest.param(
        ("aligned <= seen && slot == 4'd0;", "aligned <= slot == 4'd0;"),
        marks=pytest.mark.xfail(strict=True, reason="a listed miss: the frame of the first SYNC now searches the "
                                "offset code and never sets VALID, so this slip no longer changes any output")),
    "search frame converts": pytest.param(
        ("if (!search) case (next_slot)", "case (next_slot)"),
        marks=pytest.mark.xfail(strict=True, reason="a listed miss: VALID stays low in that frame all the same, and "
                                "the bench does not hold DOUT still between VALID pulses, since unaligned frames "
                                "also update it")),
    "counter steps at three": ("cmp && count == -4'sd3", "cmp && count == -4'sd2"),
    "search keeps the wrong bit": ("if (cmp) ofs[trial] <= 1'b0;", "if (!cmp) ofs[trial] <= 1'b0;"),
    "delay gate open in slot 3": ("gate     <= slot >= 4'd14 || slot <= 4'd2;", "gate     <= slot >= 4'd14 || slot <= 4'd3;"),
    "boost ends a slot early": ("boost        <= next_slot >= 4'd3 && next_slot <= 4'd12;",
                                "boost        <= next_slot >= 4'd3 && next_slot <= 4'd11;"),
    "auto-zero one slot long": ("az    <= next_slot >= 4'd13 || next_slot <= 4'd3;",
                                "az    <= next_slot >= 4'd13 || next_slot <= 4'd4;"),
    "odd levels swapped": ("window_odd && m[2:1] == 2'b01, window_level && !m[2], window_odd && m[2:1] == 2'b00",
                           "window_odd && m[2:1] == 2'b00, window_level && !m[2], window_odd && m[2:1] == 2'b01"),
    "track one slot long": ("trk   <= next_slot >= 4'd13 || next_slot <= 4'd3;",
                            "trk   <= next_slot >= 4'd13 || next_slot <= 4'd4;"),
    "zero request decoded from si alone": ("assign svcm    = ~(sq | si);", "assign svcm    = ~si;"),
    "levels held through the I window": (
        "assign rpos    = {window_odd, window_level, window_odd} & take_pos;\n"
        "  assign rneg    = {window_odd, window_level, window_odd} & take_neg;",
        "assign rpos    = {3{window_i}} & take_pos;\n  assign rneg    = {3{window_i}} & take_neg;"),
}

# slips that only the request rule sees, with a message each must print
REQUEST_SLIPS = {
    "L2 decision stored a slot late": (("        4'd9:  m[2] <= ~cmp;", "        4'd10: m[2] <= ~cmp;"),
                                       ["rpos[2] went to rneg[2] with no zero request between",
                                        "rneg[2] went to rpos[2] with no zero request between"]),
    "Q request released 20 ns late": (("assign sq      = window_q & take_q;", "assign #20 sq  = window_q & take_q;"),
                                      ["sq went to si after 11.250 ns of svcm"]),
}

RESET_SLIPS = {
    "dout": ("      dout  <= 4'd0;\n", ""),
    "frame count": ("      slot      <= 4'd0;\n", ""),
    "Q window": ("      window_q     <= 1'b0;\n", ""),
    "offset code": ("      ofs   <= 7'd64;\n      count <= 4'sd0;\n    end else if (search && next_slot == 4'd4)",
                    "    end else if (search && next_slot == 4'd4)"),
}


@pytest.mark.parametrize("slip", LOGIC_SLIPS.values(), ids=list(LOGIC_SLIPS))
def test_logic_bench_catches_a_slip(tmp_path, slip):
    rtl = planted(tmp_path, *slip)
    code, figures, output = run_bench("benches.logic", tmp_path / "run", rtl)
    assert code == 0, output
    assert figures["failures"] > 0


@pytest.mark.parametrize("slip, messages", REQUEST_SLIPS.values(), ids=list(REQUEST_SLIPS))
def test_logic_bench_catches_a_request_overlap(tmp_path, slip, messages):
    rtl = planted(tmp_path, *slip)
    code, figures, output = run_bench("benches.logic", tmp_path / "run", rtl)
    assert code == 0, output
    assert figures["failures"] > 0
    for message in messages:
        assert message in output


@pytest.mark.parametrize("slip", RESET_SLIPS, ids=list(RESET_SLIPS))
def test_reset_test_catches_a_missing_reset(tmp_path, slip):
    rtl = planted(tmp_path, *RESET_SLIPS[slip])
    code, figures, output = run_bench("benches.logic_reset", tmp_path / "run", rtl)
    assert code == 0, output
    assert figures["unknown_outputs"] > 0


# runs that cannot be trusted

@pytest.mark.parametrize("module", ["benches.logic", "benches.logic_reset"])
def test_missing_simulator_fails(tmp_path, module):
    code, figures, _ = run_bench(module, tmp_path, path=str(tmp_path / "empty"))
    assert code != 0
    assert not figures


def test_rtl_that_does_not_compile_fails(tmp_path):
    rtl = planted(tmp_path, "endmodule", "")
    code, figures, _ = run_bench("benches.logic", tmp_path / "run", rtl)
    assert code != 0
    assert not figures


def test_verdict_is_read():
    assert verdict(f"failures = 0\nchecked = 1075\n{FINISH}\n", ("failures", "checked")) == \
        {"failures": 0, "checked": 1075}
    assert verdict(f"failures = 2\nchecked = 1075\nrequest_changes = 8758\n{FINISH}\n",
                   ("failures", "checked", "request_changes")) == \
        {"failures": 2, "checked": 1075, "request_changes": 8758}


def test_missing_request_count_is_refused():
    with pytest.raises(BenchError):
        verdict(f"failures = 0\nchecked = 1075\n{FINISH}\n", ("failures", "checked", "request_changes"))


@pytest.mark.parametrize("output", [
    "failures = 0\nchecked = 1075\n",
    f"checked = 1075\n{FINISH}\n",
    f"failures = 0\nchecked = 1075\nextra line\n{FINISH}\n",
    f"failures = -1\nchecked = 1075\n{FINISH}\n",
    f"failures = 0\nchecked = 10x5\n{FINISH}\n",
    f"failures = 3\nfailures = 0\nchecked = 1075\n{FINISH}\n",
    "",
])
def test_incomplete_or_garbled_verdict_is_refused(output):
    with pytest.raises(BenchError):
        verdict(output, ("failures", "checked"))
