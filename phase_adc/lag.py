"""Tracking lag of the phase-to-voltage network, from one simulated frame of REFCLK."""

import math
from numbers import Real

from phase_adc import ngspice

FREQUENCY = 1e6
AMPLITUDE = 0.25
COMMON_MODE = 0.9
SLOT = 1 / (16 * FREQUENCY)
PAIRS = (1, 2, 3)

SOURCE_OHMS = 5e3
LOW_SOURCE_OHMS = 50.0
ROUTING = 200e-15
FOLLOWER_LOAD = "10f"

# The frame before FRAME settles every pair from its operating point, so the measured frame
# starts from held levels as in operation. REFCLK phase 0 falls at FRAME.
FRAME = 1e-6
LAG_LIMIT = SLOT / 4
EDGE = 200e-12
BREAK = 0.8e-9
READ = FRAME + 4 * SLOT + 20e-9


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def lag_from_level(stored, instant, amplitude=AMPLITUDE, frequency=FREQUENCY):
    """Delay in seconds of the cosine amplitude*cos(2*pi*frequency*(t - delay)) that equals `stored`
    at `instant`, on the branch nearest the instant."""
    stored = _number("stored", stored)
    instant = _number("instant", instant)
    amplitude = _number("amplitude", amplitude)
    frequency = _number("frequency", frequency)
    if amplitude <= 0 or frequency <= 0:
        raise ValueError("amplitude and frequency must be positive")
    if abs(stored) >= amplitude:
        raise ValueError(f"stored level {stored} V is not inside +-{amplitude} V, so no lag explains it")

    phase = 2 * math.pi * frequency * instant
    base = math.acos(stored / amplitude)
    turn = 2 * math.pi
    candidates = [sign * base + turn * round((phase - sign * base) / turn) for sign in (1, -1)]
    nearest = min(candidates, key=lambda candidate: abs(phase - candidate))
    return (phase - nearest) / (turn * frequency)


def level_error(stored, instant, lag=0.0, amplitude=AMPLITUDE, frequency=FREQUENCY):
    """Stored level less the ideal level at `instant - lag`, in volts."""
    stored = _number("stored", stored)
    instant = _number("instant", instant)
    lag = _number("lag", lag)
    amplitude = _number("amplitude", amplitude)
    frequency = _number("frequency", frequency)
    return stored - amplitude * math.cos(2 * math.pi * frequency * (instant - lag))


def _pairs(name, values):
    if not isinstance(values, dict) or set(values) != set(PAIRS):
        raise ValueError(f"{name} must give one value for each of the pairs {PAIRS}")
    return values


def summarize(instants, stored, low_instants, low_stored):
    """Figures of the lag bench from each pair's switch instant and stored level (seconds, volts),
    with the bench's source (instants, stored) and with a low-impedance source (low_*)."""
    instants, stored = _pairs("instants", instants), _pairs("stored", stored)
    low_instants, low_stored = _pairs("low_instants", low_instants), _pairs("low_stored", low_stored)

    lags = {k: lag_from_level(stored[k], instants[k]) for k in PAIRS}
    low_lags = {k: lag_from_level(low_stored[k], low_instants[k]) for k in PAIRS}
    for k in PAIRS:
        if max(abs(lags[k]), abs(low_lags[k])) > LAG_LIMIT:
            raise ValueError(f"pair {k} lags by {lags[k] * 1e9:.2f} ns and {low_lags[k] * 1e9:.2f} ns, "
                             "so it did not hold the level of its own instant")
    lag = sum(lags.values()) / len(PAIRS)
    low_lag = sum(low_lags.values()) / len(PAIRS)

    figures = {"lag_ns": lag * 1e9}
    figures.update({f"lag{k}_ns": lags[k] * 1e9 for k in PAIRS})
    figures.update({f"e{k}_mv": level_error(stored[k], instants[k]) * 1e3 for k in PAIRS})

    # error left once each run is corrected for its own mean lag
    residue = {k: level_error(stored[k], instants[k], lag) for k in PAIRS}
    low_residue = {k: level_error(low_stored[k], low_instants[k], low_lag) for k in PAIRS}
    figures.update({f"residue{k}_mv": residue[k] * 1e3 for k in PAIRS})
    figures["low_lag_ns"] = low_lag * 1e9
    figures["lag_spread_mv"] = max(abs(residue[k] - low_residue[k]) for k in PAIRS) * 1e3
    return figures


def _pwl(low_intervals, stop, idle="{vdd}", active="0"):
    """PWL text of a logic input that is high (idle) except in the given (start, end) intervals."""
    points = [(0.0, idle)]
    for start, end in low_intervals:
        points += [(start - EDGE / 2, idle), (start + EDGE / 2, active),
                   (end - EDGE / 2, active), (end + EDGE / 2, idle)]
    points.append((stop, idle))
    return " ".join(f"{time:.6e} {value}" for time, value in points)


# selector sequence after READ: the follower inputs return to VCM, then one level connects
SELECTIONS = (("r1p_b", 1, 1), ("r1n_b", 1, -1), ("r2p_b", 2, 1), ("r2n_b", 2, -1), ("r3p_b", 3, 1),
              ("r3n_b", 3, -1))
SELECT_SLOT = 60e-9
SELECT_SETTLE = 20e-9


def selection_window(index):
    """(connect, read) times of the index-th selection after READ."""
    start = READ + 5e-9 + index * SELECT_SLOT
    return start + SELECT_SETTLE, start + SELECT_SLOT - 2e-9


# a level is last used in slot 12, eight slots after it is read
HELD = READ + 8 * SLOT


def deck(source_ohms, header=None, shift=0.0, select=False, hold=False):
    """Bench deck: REFCLK through `source_ohms` and 200 fF, each pair tracking alone in the slot before
    its instant for two frames, every level read in slot 4 of the second frame. `shift` moves every
    sampling edge later. With `select`, the selector then connects each stored level in turn; with
    `hold`, every level is read again at HELD with the selector idle."""
    if select and hold:
        raise ValueError("a deck either selects the levels or holds them")
    stop = (selection_window(len(SELECTIONS))[0] if select else HELD if hold else READ) + 5e-9
    lines = [f"pvcn tracking lag, {source_ohms:g} ohm source", ngspice.preamble(header),
             ngspice.standard_cells("sg13g2_buf_1")]

    lines += [
        "vdd vdda 0 {vdd}",
        "vss vssa 0 0",
        f"vrefp refp_source 0 sin({COMMON_MODE} {AMPLITUDE / 2} {FREQUENCY:g} 0 0 90)",
        f"vrefn refn_source 0 sin({COMMON_MODE} {-AMPLITUDE / 2} {FREQUENCY:g} 0 0 90)",
        f"rrefp refp_source refp {source_ohms:g}",
        f"rrefn refn_source refn {source_ohms:g}",
        f"crefp refp 0 {ROUTING:g}",
        f"crefn refn 0 {ROUTING:g}",
        f"vvcm vcm_source 0 {COMMON_MODE}",
        f"rvcm vcm_source vcm {SOURCE_OHMS:g}",
    ]

    # sampling switch drive
    # The next pair closes BREAK after the previous one opens, as break-before-make in the drivers
    # must. An overlap of 0.1 ns already moves L1 by about 0.5 mV through the shared source.
    for k in PAIRS:
        intervals = []
        for frame in (FRAME - 1 / FREQUENCY, FRAME):
            intervals.append((frame + (k - 1) * SLOT + BREAK + shift, frame + k * SLOT + shift))
        lines.append(f"vf{k} f{k}_drive 0 pwl({_pwl(intervals, stop)})")
        lines.append(f"xf{k} f{k}_b f{k}_drive vdda vssa sg13g2_buf_1")

    # selector: follower inputs held at VCM, every level switch open
    if not select:
        lines.append("xrvcm rvcm_b vssa vdda vssa sg13g2_buf_1")
        for name, _, _ in SELECTIONS:
            lines.append(f"x{name[:-2]} {name} vdda vdda vssa sg13g2_buf_1")
    else:
        # each level switch closes BREAK after the zero switch opens, and opens before it closes again
        zero, windows = [], {}
        for index, (name, _, _) in enumerate(SELECTIONS):
            connect, read = selection_window(index)
            zero.append((connect - BREAK, read + 2e-9))
            windows[name] = [(connect, read + 2e-9 - BREAK)]
        lines.append(f"vrvcm rvcm_drive 0 pwl({_pwl(zero, stop, idle='0', active='{vdd}')})")
        lines.append("xrvcm rvcm_b rvcm_drive vdda vssa sg13g2_buf_1")
        for name, _, _ in SELECTIONS:
            lines.append(f"v{name[:-2]} {name[:-2]}_drive 0 pwl({_pwl(windows[name], stop)})")
            lines.append(f"x{name[:-2]} {name} {name[:-2]}_drive vdda vssa sg13g2_buf_1")
    lines += [f"xloadp rp vssa cparasitic c={FOLLOWER_LOAD}",
              f"xloadn rn vssa cparasitic c={FOLLOWER_LOAD}"]

    lines.append("xpvcn vdda vssa vcm refp refn f1_b f2_b f3_b rvcm_b r1p_b r1n_b r2p_b r2n_b "
                 "r3p_b r3n_b rp rn pvcn")

    lines.append("")
    lines.append(".save " + " ".join([f"v(f{k}_b)" for k in PAIRS]
                                     + [f"v(xpvcn.c{k}{side})" for k in PAIRS for side in "pn"]
                                     + (["v(rp)", "v(rn)"] if select else [])))
    lines.append(f".tran 50p {stop:.6e} 0 0.5n")
    for k in PAIRS:
        after = FRAME + (k - 1) * SLOT + 5e-9
        lines.append(f".meas tran instant{k} when v(f{k}_b)={{vdd/2}} rise=1 td={after:.6e}")
        for side in "pn":
            lines.append(f".meas tran stored{k}{side} find v(xpvcn.c{k}{side}) at={READ:.6e}")
            if hold:
                lines.append(f".meas tran held{k}{side} find v(xpvcn.c{k}{side}) at={HELD:.6e}")
    if select:
        for index, (name, k, _) in enumerate(SELECTIONS):
            read = selection_window(index)[1]
            lines.append(f".meas tran selected_{name[:-2]} find par('v(rp)-v(rn)') at={read:.6e}")
            lines.append(f".meas tran pair_{name[:-2]} find par('v(xpvcn.c{k}p)-v(xpvcn.c{k}n)') at={read:.6e}")
        connect = selection_window(0)[0]
        lines.append(f".meas tran selected_zero find par('v(rp)-v(rn)') at={connect - 2 * BREAK:.6e}")
    return "\n".join(lines) + "\n.end\n"


def _simulate(source_ohms, name, folder, header):
    log = ngspice.run(deck(source_ohms, header), name, folder)
    names = [f"instant{k}" for k in PAIRS] + [f"stored{k}{side}" for k in PAIRS for side in "pn"]
    found = ngspice.measures(log, names)
    return ({k: found[f"instant{k}"] for k in PAIRS},
            {k: found[f"stored{k}p"] - found[f"stored{k}n"] for k in PAIRS})


def measure_lag(folder=None, header=None):
    """Lag figures of the network at the current corner, or under another model header (run under signoff,
    cells including pvcn)."""
    instants, stored = _simulate(SOURCE_OHMS, "lag", folder, header)
    low_instants, low_stored = _simulate(LOW_SOURCE_OHMS, "lag_low_source", folder, header)
    figures = summarize(instants, stored, low_instants, low_stored)
    figures.update({f"instant{k}_ns": (instants[k] - FRAME) * 1e9 for k in PAIRS})
    return figures
