"""Power-up of the whole macro: RST_N released a wait after the supplies and IBIAS come up.

The run starts from zero supply with no operating point. VDDA, VDDD, the bench's clock buffers, IBIAS and
the static pins ramp from zero together; REFCLK and the I/Q sources are live from the start. RST_N rises a
wait after the ramp and RELEASE_LEAD before a SYNC, so that the search frame begins as soon after the
release as the frame grid allows. The four frames after the search frame convert phases whose codes are
known. Case "ready" waits the minimum that the README's Timing section gives RST_N; case "early" waits 1 us
and is the case that fails.

The logic's bridges drive their outputs at the corner's full supply from time zero, while VDDD ramps for
0.1 us, so the logic's outputs are not modelled during the ramp itself.
"""

import math
import os
import resource
import sys
from dataclasses import dataclass

import numpy as np

from benches import segments
from phase_adc import macro, ngspice
from phase_adc.production import trimmed_code
from phase_adc.readout import frame_codes, sector, word_at

WAITS = {"ready": 20e-6, "early": 1e-6}
RAMP = 0.1e-6
RELEASE_LEAD = 50e-9
PHASES = (11.25, 101.25, 191.25, 281.25)
CONVERSIONS = len(PHASES)
EDGE = 0.2e-9

# the slow bias nodes: the comparator's tail bias (1.35 pF to VDDA) and the delay's source bias (3.5 pF)
BIASES = {"vbp": "xdut.xcore.xcmp.vbp", "pb": "xdut.xcore.xdly.pb"}
# a bias counts as settled within this of its value at slot 0 of the last converting frame
TOLERANCE = 10e-3
OFS_BITS = [f"xdut.ofs{bit}" for bit in range(6, -1, -1)]


@dataclass(frozen=True)
class Schedule:
    wait: float
    ramp_start: float
    ramp_end: float
    release: float
    search_frame: int
    stop: float


def schedule(wait):
    """The ramp and the release for a wait, with the release RELEASE_LEAD before the next SYNC that leaves
    room for the ramp after time zero."""
    if isinstance(wait, bool) or not (isinstance(wait, (int, float)) and math.isfinite(wait) and wait > 0):
        raise ValueError(f"wait {wait!r} is not a positive time")
    earliest = wait + RAMP + RELEASE_LEAD
    frame = max(0, math.ceil((earliest - macro.REFERENCE_START) / macro.PERIOD - 1e-9))
    release = macro.REFERENCE_START + frame * macro.PERIOD - RELEASE_LEAD
    ramp_end = release - wait
    return Schedule(wait, ramp_end - RAMP, ramp_end, release, frame,
                    segments.stop_time(frame + CONVERSIONS))


def _ramp(plan, value):
    return f"pwl(0 0 {plan.ramp_start * 1e9:.3f}n 0 {plan.ramp_end * 1e9:.3f}n {value})"


def from_zero(harness, plan):
    """The whole-macro testbench with its supplies, IBIAS, reset and static pins brought up as at power-up,
    and without the operating point's initial condition on the comparator's latch. Each line that this
    replaces must stand in the testbench exactly once."""
    release = f"pwl(0 0 {plan.release * 1e9:.3f}n 0 {(plan.release + EDGE) * 1e9:.3f}n {{vdd}})"
    lines = {
        "vdda vdda 0 {vdd}": f"vdda vdda 0 {_ramp(plan, '{vdd}')}",
        "vddd vddd 0 {vdd}": f"vddd vddd 0 {_ramp(plan, '{vdd}')}",
        "vbench vbench 0 {vdd}": f"vbench vbench 0 {_ramp(plan, '{vdd}')}",
        "ibias 0 ibias 1u": f"ibias 0 ibias {_ramp(plan, '1u')}",
        "vrst rst_src 0 pwl(0 0 50n 0 50.2n {vdd})": f"vrst rst_src 0 {release}",
        ".ic v(xdut.cmp)=0 v(xdut.xcore.cmp_b)={vdd}": "* no initial condition: the run starts from zero supply",
    }
    for bit in range(5):
        lines[f"vtrim{bit} trim{bit}_src 0 {{abit{bit}*vdd}}"] = f"vtrim{bit} trim{bit}_src 0 {_ramp(plan, f'{{abit{bit}*vdd}}')}"
    found = harness.split("\n")
    for old, new in lines.items():
        places = [number for number, line in enumerate(found) if line.strip() == old]
        if len(places) != 1:
            raise ValueError(f"the testbench holds {len(places)} lines '{old}', expected one")
        found[places[0]] = new
    return "\n".join(found)


def phase_source(plan):
    """The first phase up to the search frame, then one phase a conversion."""
    phases = [PHASES[0]] * plan.search_frame + list(PHASES)
    return macro.phase_steps([math.radians(value) for value in phases])


def body(plan, table):
    outputs = segments.OUTPUTS + " " + " ".join(f"v({node})" for node in OFS_BITS + list(BIASES.values()))
    return "\n".join([
        phase_source(plan),
        f".save {outputs}",
        f".tran 1n {plan.stop * 1e9:.1f}n 0 {macro.MAX_STEP * 1e9:g}n uic",
        ".control", "set num_threads=1", "run", "rusage all",
        "set wr_singlescale", "set wr_vecnames", f"wrdata {table} {outputs}", ".endc",
    ])


def judge(found, search_frame):
    """Wrong codes among {frame: code}: a conversion due in one of the CONVERSIONS frames after the search
    frame that is missing or wrong, or a code in any other frame. Returns the count and a line a frame."""
    first = search_frame + 1
    due = {first + number: sector(phase) for number, phase in enumerate(PHASES)}
    wrong, lines = 0, []
    for frame in sorted(set(due) | set(found)):
        expected, got = due.get(frame), found.get(frame)
        wrong += got != expected
        phase = f"phase {PHASES[frame - first]:6.2f} deg" if frame in due else "no conversion due"
        lines.append(f"frame {frame}: {phase}, expected {expected}, code {got}")
    return wrong, lines


def settle_time(time, values, start, end, reference, tolerance):
    """Time from start after which values stay within tolerance of reference up to end, interpolated at the
    last exit from the band; None if they are outside it at end."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) != len(values) or len(time) < 2:
        raise ValueError("time and values differ in length or hold fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values)) and math.isfinite(reference)):
        raise ValueError("a waveform point or the reference is not a number")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    if not (tolerance > 0 and time[0] <= start < end <= time[-1]):
        raise ValueError("the window lies outside the waveform or the tolerance is not positive")
    inside = (time > start) & (time < end)
    window_time = np.concatenate([[start], time[inside], [end]])
    deviation = np.concatenate([[np.interp(start, time, values)], values[inside],
                                [np.interp(end, time, values)]]) - reference
    outside = np.nonzero(np.abs(deviation) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(deviation) - 1:
        return None
    edge = math.copysign(tolerance, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    return window_time[last] + fraction * (window_time[last + 1] - window_time[last]) - start


def main():
    case = sys.argv[1] if len(sys.argv) > 1 else "ready"
    if case not in WAITS:
        raise SystemExit(f"unknown case {case}; the cases are {', '.join(WAITS)}")
    plan = schedule(WAITS[case])
    folder = ngspice.work_folder()
    code = trimmed_code(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    name = f"powerup_{case}"
    table = f"{name}.txt"
    harness = from_zero(macro.HARNESS.read_text(), plan)
    deck = macro.deck(f"* power-up, case {case}", body(plan, table), folder, code, harness=harness)
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice.run(deck, name, folder)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - used

    columns = ngspice.read_table(folder / table)
    if missing := [node for node in OFS_BITS + list(BIASES.values()) if f"v({node})" not in columns]:
        raise ngspice.SimulationError(f"{table} lacks {', '.join(missing)}")
    time = columns["time"]
    ofs = [columns[f"v({node})"] for node in OFS_BITS]
    wrong, lines = judge(frame_codes(columns, vdd / 2, folder / table), plan.search_frame)
    print("\n".join(lines))

    first = plan.search_frame + 1
    last = plan.search_frame + CONVERSIONS
    print(f"wait_us = {plan.wait * 1e6:g}")
    print(f"release_us = {plan.release * 1e6:.3f}")
    print(f"search_frame = {plan.search_frame}")
    print(f"ofs_search = {word_at(time, ofs, vdd / 2, macro.edge(first, 0))}")
    print(f"ofs_last = {word_at(time, ofs, vdd / 2, macro.edge(last, 13))}")
    for label, node in BIASES.items():
        values = columns[f"v({node})"]
        settled = float(np.interp(macro.edge(last, 0), time, values))
        at_release = float(np.interp(plan.release, time, values))
        print(f"{label}_release_v = {at_release:.4f}")
        print(f"{label}_last_frame_v = {settled:.4f}")
        if case == "ready":
            print(f"{label}_release_error_mv = {abs(at_release - settled) * 1e3:.2f}")
            took = settle_time(time, values, plan.ramp_end, plan.release, settled, TOLERANCE)
            if took is None:
                print(f"{label} is not within {TOLERANCE * 1e3:g} mV of its last-frame value when RST_N rises")
            else:
                print(f"{label}_settle_us = {took * 1e6:.2f}")
    print(f"ngspice_cpu_s = {cpu:.0f}")
    print(f"simulated_us = {plan.stop * 1e6:.2f}")
    print(f"wrong_codes = {wrong}")


if __name__ == "__main__":
    main()
