"""The production trim as run inside the whole-macro benches: delay curve, lag, then the code."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from phase_adc import lag, ngspice, trim

SLOT = 62.5e-9
FIRST_EDGE = 5e-9
EDGE = 0.2e-9
PROBES = ["clk16", "clkd", "dly_out", "f1_b"]

# Each of two transients holds half the curve, one window a code. The code and LE1 change at the start
# of a window and the CLK16 pulse comes SETTLE later. The codes run in Gray order, so that one trim input
# switches between windows, and the offset to F1_B is read in the third and the last window. A run's
# first window repeats its first code and is not read, because the first edge after the operating point
# came out up to 0.45 ns short. A settling time of 150 ns in place of 60 ns moved no code by more than
# 0.23 ns and cost half as much again.
SETTLE = 60e-9
WINDOW = SETTLE + 1.75 * SLOT
WORKERS = 2

# The slow ramps need short steps: at 1 ns the delay of one code scattered by 0.8 ns from window to
# window at ff_hot, at 0.2 ns by 0.06 ns.
MAX_STEP = 0.2e-9

# A part is trimmed once, at the tester's supply and temperature, and keeps its code over the whole range.
TEST_VDD = 1.2
TEST_TEMP = 27


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except KeyError:
        raise ngspice.SimulationError("SIGNOFF_VDD is not set; run the bench through signoff") from None


def bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def pulse_time(window):
    """Time of the CLK16 source's rising edge in a window."""
    return FIRST_EDGE + window * WINDOW + SETTLE


def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e9:.4f}n {value}" for time, value in points) + ")"


def _steps(levels):
    """Value of a logic source that takes levels[w] at the start of window w."""
    points = [(0.0, levels[0])]
    for window in range(1, len(levels)):
        start = FIRST_EDGE + window * WINDOW
        if levels[window] != levels[window - 1]:
            points += [(start, levels[window - 1]), (start + EDGE, levels[window])]
    return pwl(points) if len(points) > 1 else str(levels[0])


def gray_codes():
    return [code ^ (code >> 1) for code in range(trim.CODES)]


def offset_windows(windows):
    if windows < 4:
        raise ValueError(f"{windows} windows cannot hold two offset windows apart")
    return (2, windows - 1)


def path():
    """The delay and the drivers as they sit in the macro, with the delay's bias, from the CLK16 pin to
    DLY_OUT and F1_B. The caller drives clk16, en, le1 and the trim inputs."""
    low = " ".join(["low"] * 12)
    return f"""
vdd vdd 0 {{vdd}}
vrst rst_src 0 pwl(0 0 2n 0 2.2n {{vdd}})
xrst rst_n rst_src vdd 0 sg13g2_buf_2
xtest test vdd vdd 0 sg13g2_buf_2
xlow low 0 vdd 0 sg13g2_buf_2

* delay bias as the buffer's mirror and filter make it
ibias 0 ibias 1u
rbias ibias 0 10meg
cbias ibias 0 1p
xmref ibias ibias 0 0 sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrbd ibias nbd 0 rhigh w=0.5u l=75u
xcbd nbd 0 cap_cmim w=20u l=20u
xwnbd nbd 0 cparasitic c=10f

xdly vdd 0 nbd clkb en clkd trim0 trim1 trim2 trim3 trim4 delay
xdrv vdd 0 rst_n test clk16 clkb clkd dly_out
+ {low} le1 low low low
+ trk_b az az_b svcm_b si_b sq_b rvcm_b r1p_b r1n_b r2p_b r2n_b r3p_b r3n_b
+ f1_b f2_b f3_b cmpclk drivers

* loads: core wiring, two pair switches on F1_B, a pad on DLY_OUT
xwclkd clkd 0 cparasitic c=10f
xwf1 f1_b 0 cparasitic c=10f
vcm vcm 0 0.9
xs1p vcm f1_b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1n vcm f1_b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpad dly_out 0 cap_cmim w=25.8u l=25.8u
"""


def clock_path(codes=tuple(range(trim.CODES))):
    """The clock path with EN tied high and one window for each code in `codes`."""
    high = "{vdd}"
    clock = [(0.0, 0)]
    for window in range(len(codes)):
        rise = pulse_time(window)
        clock += [(rise, 0), (rise + EDGE, high), (rise + SLOT / 2 - EDGE, high), (rise + SLOT / 2, 0)]

    # le1 is high in the window before each offset window, so F1_B falls after that window's CLKD edge
    # and rises at the CLKD edge of the next
    enable = [high if window + 1 in offset_windows(len(codes)) else 0 for window in range(len(codes))]
    trims = "".join(f"vt{bit} trim_src{bit} 0 {_steps([high if (code >> bit) & 1 else 0 for code in codes])}\n"
                    f"xt{bit} trim{bit} trim_src{bit} vdd 0 sg13g2_buf_2\n" for bit in range(5))
    return f"""
vclk clk_src 0 {pwl(clock)}
xclk clk16 clk_src vdd 0 sg13g2_buf_2
vle1 le1_src 0 {_steps(enable)}
xle1 le1 le1_src vdd 0 sg13g2_buf_2
xen en vdd vdd 0 sg13g2_buf_2

* trim code, one value a window
{trims}""" + path()


def control(windows, name):
    stop = FIRST_EDGE + windows * WINDOW
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      f"tran 0.2n {stop * 1e9:g}n 0 {MAX_STEP * 1e9:g}n",
                      f"wrdata {name}.txt " + " ".join(f"v({probe})" for probe in PROBES),
                      ".endc"])


def simulate(name, folder, header=None, codes=tuple(range(trim.CODES))):
    """One transient with a warm-up window at the first code, then a window for each code."""
    codes = [codes[0]] + list(codes)
    deck = "\n".join(["* delay trim curve", ngspice.preamble(header), clock_path(codes), control(len(codes), name)])
    ngspice.run(deck, name, folder)


def at_test_conditions(header, vdd=TEST_VDD, temp=TEST_TEMP):
    """The corner's model header with its supply and temperature replaced by the tester's, process unchanged."""
    replaced = header
    for pattern, line in ((r"(?im)^\.temp\s+\S+[ \t]*$", f".temp {temp:g}"),
                          (r"(?im)^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={vdd:g}")):
        replaced, count = re.subn(pattern, line, replaced)
        if count != 1:
            raise ngspice.SimulationError(f"the model header holds {count} lines matching {pattern!r}, expected one")
    return replaced


def _one(found, what, window):
    if len(found) != 1:
        raise ngspice.SimulationError(f"window {window}: {len(found)} {what}, expected one")
    return found[0]


def analyse(table, vdd, windows):
    """Delay from the CLK16 pin to DLY_OUT in each window (ns), and the offsets from DLY_OUT to F1_B read in
    the offset windows (ns). CLKD must rise exactly once in every window, after that window's CLK16 edge."""
    time = table["time"]
    half = vdd / 2
    rising = {probe: ngspice.edges(time, table[f"v({probe})"], half) for probe in PROBES}
    clock_falls = ngspice.edges(time, table["v(clk16)"], half, rising=False)
    delays, offsets = [], []
    for window in range(windows):
        start = FIRST_EDGE + window * WINDOW
        stop = start + WINDOW

        def inside(times, begin=start, end=stop):
            return [t for t in times if begin <= t < end]

        pin = _one(inside(rising["clk16"]), "CLK16 rising edges", window)
        _one(inside(clock_falls), "CLK16 falling edges", window)
        if not start + SETTLE <= pin < start + SETTLE + 2e-9:
            raise ngspice.SimulationError(f"window {window}: CLK16 rises {(pin - start) * 1e9:.2f} ns into it, "
                                          f"expected {SETTLE * 1e9:g} ns")
        clkd = _one(inside(rising["clkd"]), "CLKD rising edges", window)
        if not pin < clkd < pin + SLOT:
            raise ngspice.SimulationError(f"window {window}: CLKD rises {(clkd - pin) * 1e9:.2f} ns after CLK16")
        out = _one(inside(rising["dly_out"], pin, pin + SLOT), "DLY_OUT rising edges after CLK16", window)
        delays.append((out - pin) * 1e9)
        if window in offset_windows(windows):
            switch = _one(inside(rising["f1_b"], clkd, clkd + SLOT / 2), "F1_B rising edges after CLKD", window)
            offsets.append((switch - out) * 1e9)
    return delays, offsets


def measure_curve(folder, vdd=None, header=None):
    """Delay of every code (ns, CLK16 pin to DLY_OUT) and the mean DLY_OUT to F1_B offset (ns), at the corner
    or under another model header and supply. Two transients, each code read from an isolated CLK16 edge."""
    vdd = supply() if vdd is None else vdd
    order = gray_codes()
    half = trim.CODES // WORKERS
    parts = [order[start:start + half] for start in range(0, trim.CODES, half)]
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = [pool.submit(simulate, f"curve{index}", folder, header, codes) for index, codes in enumerate(parts)]
        for run in runs:
            run.result()
    delays, offsets = {}, []
    for index, codes in enumerate(parts):
        found, read = analyse(ngspice.read_table(Path(folder) / f"curve{index}.txt"), vdd, len(codes) + 1)
        delays.update(zip(codes, found[1:]))
        offsets += read
    return [delays[code] for code in range(trim.CODES)], sum(offsets) / len(offsets)


def trimmed_code(folder):
    """Trim as production does: curve and lag on this corner's process at the tester's supply and temperature.
    Prints how the code was chosen; the bench then runs the part at its own corner with that code."""
    header, _ = ngspice.signoff_files()
    try:
        text = header.read_text()
    except OSError as error:
        raise ngspice.SimulationError(f"cannot read {header}: {error.strerror}") from None
    tester = Path(folder) / "test_conditions.spice"
    tester.write_text(at_test_conditions(text))
    delays, offset = measure_curve(folder, TEST_VDD, tester)
    lag_ns = lag.measure_lag(folder, tester)["lag_ns"]
    choice = trim.pick(delays, lag_ns, offset)
    if not choice.in_range:
        raise ngspice.SimulationError(f"trim target {choice.target_ns:.2f} ns lies outside the delay curve")
    print(f"trim_vdd = {TEST_VDD:g}")
    print(f"trim_temp = {TEST_TEMP:g}")
    print(f"trim_lag_ns = {lag_ns:.3f}")
    print(f"trim_offset_ns = {offset:.3f}")
    print(f"trim_target_ns = {choice.target_ns:.3f}")
    print(f"trim_code = {choice.code}")
    print(f"trim_residue_ns = {choice.error_ns:.3f}")
    return choice.code
