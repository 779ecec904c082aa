import math
import os

import numpy as np

from benches import comparator_offset, offset
from benches.comparator_offset import END_RANGE_MV, END_STEPS, MID_CODE, SINGLE_STOP, TIME_STEP, edge
from phase_adc import ngspice

COUNTER_DEPTH = 4

# the pair integrates onto xa and xb from VSSA until the latch nmos, whose gates follow outa and outb, start
# to conduct; the noise is taken with both nodes held at the level they pass half way
LEAVE_V = 0.02
LATCH_START_V = 0.3
HOLD_V = 0.3
HOLD_OHMS = 1
DRIVE_OHMS = 100
SENSE_OHMS = 1e4

# noise slower than a frame moves every decision alike, and the counter follows it like an offset
FRAME_HZ = 1e6
SWEEP = "dec 20 1e3 1e11"
SPECTRUM = "comparator_noise_spectrum.txt"

NOISE_ELEMENTS = f"""
* noise of the decision: internal nodes held, the difference of their currents read through noiseless sources
r_hold_xa xcmp.xa hold_xa 1e12 noisy=0
v_sense_xa hold_xa hold_xa_source dc 0
v_hold_xa hold_xa_source 0 dc {HOLD_V}
r_hold_xb xcmp.xb hold_xb 1e12 noisy=0
v_sense_xb hold_xb hold_xb_source dc 0
v_hold_xb hold_xb_source 0 dc {HOLD_V}
h_sense_xa current_xa 0 v_sense_xa {SENSE_OHMS:g}
h_sense_xb current current_xa v_sense_xb {-SENSE_OHMS:g}
r_drive gsp drive 1e12 noisy=0
v_drive drive 0 dc 0 ac 1
r_rest_sn gsn rest 1e12 noisy=0
r_rest_rp grp rest 1e12 noisy=0
r_rest_rn grn rest 1e12 noisy=0
v_rest rest 0 dc 0

* gate difference as the thresholds are read
e_gates_s gates_s 0 gsp gsn 1
e_gates gates gates_s grp grn -1
"""


def deck(control, vdd):
    text = comparator_offset.deck(control, vdd)
    return text.replace("\n.control\n", NOISE_ELEMENTS + "\n.control\n", 1)


class Script(comparator_offset.Script):
    probes = comparator_offset.Script.probes + ("v(xcmp.xa)", "v(xcmp.xb)", "v(xcmp.outa)", "v(xcmp.outb)")


def sequence(vdd):
    script = Script(vdd)
    script.declare("leave", "latch_start", "frozen", "vaz_level")
    # gear for the reason given in the offset code bench
    script.add("option method=gear")
    script.single(True)

    # mean step of the code
    for code in (0, 127):
        script.code(code)
        script.bisection(f"code{code}", 0, END_RANGE_MV / 1000, END_STEPS, single=True)

    # integration time of a zero-input decision at mid code
    fire = edge(5, True)
    script.code(MID_CODE)
    script.add("alter v_input dc = 0", f"tran {TIME_STEP:g} {SINGLE_STOP:.4e}",
               "let common_x = (v(xcmp.xa) + v(xcmp.xb)) / 2",
               "let common_out = (v(xcmp.outa) + v(xcmp.outb)) / 2",
               f"meas tran leave_now when common_x = {LEAVE_V} rise = 1 from = {fire:.4e}",
               f"meas tran latch_now when common_out = {LATCH_START_V} rise = 1 from = {fire:.4e}",
               "let leave = leave_now", "let latch_start = latch_now")
    script.figure("leave")
    script.figure("latch_start")

    # kT/C frozen on the gates when auto-zero opens: the whole noise of their difference with the switches on,
    # the follower stand-in's 10 kOhm included. A noise analysis saves nothing while a save list stands.
    script.add("save all", f"noise v(gates) v_drive {SWEEP}", "let frozen = onoise_total", "setplot const")
    script.figure("frozen")

    # the decision's own noise at the integration bias, every gate held at the auto-zero level through a
    # noiseless resistor and the switches open, so that the bias line's noise stays out as it does when the
    # gates float
    script.add(f"alter @v_clkc[pwl] = [ 0 {vdd} 1 {vdd} ]", f"alter r_hold_xa = {HOLD_OHMS}",
               f"alter r_hold_xb = {HOLD_OHMS}", "op", "let vaz_level = v(vaz)", "setplot const",
               "alter @v_az[pwl] = [ 0 0 1 0 ]", f"alter @v_az_b[pwl] = [ 0 {vdd} 1 {vdd} ]",
               "alter v_drive dc = $&vaz_level", "alter v_rest dc = $&vaz_level",
               *(f"alter {name} = {DRIVE_OHMS}" for name in ("r_drive", "r_rest_sn", "r_rest_rp", "r_rest_rn")),
               f"noise v(current) v_drive {SWEEP}", "setplot previous", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {SPECTRUM} inoise_spectrum", "setplot const")
    script.figure("vaz_level")
    script.figure("invalid")
    return script


def decision_sigma(frequency, density, integration_s, low_hz=FRAME_HZ):
    """Input-referred rms noise of a decision that integrates its input for integration_s, from the input
    noise density (V/sqrt(Hz)) over frequency: the density's square weighted by the boxcar's sinc squared
    from low_hz up. White noise S gives sqrt(S^2 / (2 T)) for a sweep wide enough."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("the spectrum needs equal columns of at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("the spectrum holds a value that is not a number")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the spectrum's frequencies do not rise")
    if not integration_s > 0:
        raise ValueError(f"integration time {integration_s} is not positive")
    if frequency[0] > low_hz or frequency[-1] < 10 / integration_s:
        raise ValueError(f"the sweep {frequency[0]:g} .. {frequency[-1]:g} Hz does not cover the decision")
    keep = frequency >= low_hz
    frequency, density = frequency[keep], density[keep]
    weight = np.sinc(frequency * integration_s) ** 2
    power = density ** 2 * weight
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def _phi(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


def _code_visit(residue, sigma, depth):
    """One stay at a code, entered with the counter at zero: the expected number of decisions spent there and
    the chance of leaving towards the next lower code."""
    high = _phi(residue / sigma) if sigma > 0 else float(residue > 0) + 0.5 * float(residue == 0)
    size = 2 * depth - 1
    moves = np.zeros((size, size))
    for index in range(size):
        if index + 1 < size:
            moves[index, index + 1] = high
        if index > 0:
            moves[index, index - 1] = 1 - high
    entry = np.zeros(size)
    entry[depth - 1] = 1
    visits = np.linalg.solve((np.eye(size) - moves).T, entry)
    return float(np.sum(visits)), float(visits[-1] * high)


def counter_loop(step, sigma, position, depth=COUNTER_DEPTH):
    """Stationary state of the offset loop: the comparator's residue at code k is (k + position) * step, a
    decision comes out high with the probability that noise of rms sigma exceeds it, and a counter of the given
    depth moves the code by one towards balance when it reaches depth either way, then restarts from zero.
    Returns the rms residue and the rms spread of the code about its mean, in steps."""
    if not (step > 0 and sigma >= 0 and 0 <= position < 1 and depth >= 1):
        raise ValueError(f"step {step}, sigma {sigma}, position {position} or depth {depth} out of range")
    span = 8 + math.ceil(8 * sigma / step)
    codes = list(range(-span, span + 1))
    stays, lower = zip(*(_code_visit((k + position) * step, sigma, depth) for k in codes))

    # the codes form a birth-death chain, solved outwards from code 0, the first whose residue is not negative
    weight = [0.0] * len(codes)
    zero = codes.index(0)
    weight[zero] = 1.0
    for index in range(zero, len(codes) - 1):
        weight[index + 1] = weight[index] * (1 - lower[index]) / lower[index + 1]
    for index in range(zero, 0, -1):
        weight[index - 1] = weight[index] * lower[index] / (1 - lower[index - 1])
    time = np.array(weight) * np.array(stays)
    time /= np.sum(time)
    code = np.array(codes, dtype=float)
    mean = float(np.sum(time * code))
    residue = float(np.sum(time * ((code + position) * step) ** 2))
    spread = float(np.sum(time * (code - mean) ** 2))
    return math.sqrt(residue), math.sqrt(max(spread, 0.0))


def wander(step, sigma, depth=COUNTER_DEPTH, positions=16):
    """Residue and dither of the loop, rms over a balance point spread evenly within one step."""
    results = [counter_loop(step, sigma, (index + 0.5) / positions, depth) for index in range(positions)]
    residue = math.sqrt(sum(value ** 2 for value, _ in results) / positions)
    dither = math.sqrt(sum(value ** 2 for _, value in results) / positions)
    return residue, dither


def summary(figures, brackets, spectrum):
    """Figures of the bench, in mV at the gates, from the parsed log and the input noise spectrum."""
    for name in ("invalid", "leave", "latch_start", "frozen"):
        if name not in figures:
            raise ngspice.SimulationError(f"{name} is missing from the log")
    if figures["invalid"] != 0:
        raise ngspice.SimulationError(f"{figures['invalid']:g} decisions left OUT between logic levels")
    integration_s = figures["latch_start"] - figures["leave"]
    if not (figures["leave"] > 0 and integration_s > 0):
        raise ngspice.SimulationError("the decision's integration window was not found")
    try:
        thresholds = {code: offset.threshold_mv(brackets[f"code{code}"]) for code in (0, 127)}
    except KeyError as missing:
        raise ngspice.SimulationError(f"{missing.args[0]} is missing from the log") from None
    step_mv = (thresholds[0] - thresholds[127]) / 127
    try:
        comparator_mv = 1000 * decision_sigma(spectrum["frequency"], spectrum["inoise_spectrum"], integration_s)
    except (KeyError, ValueError) as error:
        raise ngspice.SimulationError(f"noise spectrum: {error}") from None
    frozen_mv = 1000 * figures["frozen"]
    decision_mv = math.hypot(comparator_mv, frozen_mv)
    try:
        residue_mv, dither = wander(step_mv, decision_mv)
        bare_mv, _ = wander(step_mv, decision_mv, depth=1)
    except ValueError as error:
        raise ngspice.SimulationError(str(error)) from None
    return {
        "integration_ns": 1e9 * integration_s,
        "comparator_noise_mv": comparator_mv,
        "frozen_noise_mv": frozen_mv,
        "decision_noise_mv": decision_mv,
        "step_mean_mv": step_mv,
        "wander_mv": residue_mv,
        "dither_steps": dither,
        "wander_bare_loop_mv": bare_mv,
    }


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise ngspice.SimulationError("SIGNOFF_VDD is not set to a number; run the bench through signoff") from None
    log = ngspice.run(deck(sequence(vdd).text(), vdd), "comparator_noise")
    spectrum = ngspice.read_table(ngspice.work_folder() / SPECTRUM)
    for figure, value in summary(*offset.parse(log), spectrum).items():
        print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    main()
