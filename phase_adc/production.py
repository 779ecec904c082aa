"""The production trim as run inside the whole-macro benches: delay curve, lag, then the code."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from phase_adc import lag, ngspice, trim

SLOT = 62.5e-9
FIRST_EDGE = 5e-9
PERIODS = 3
LOGIC_LAG = 0.5e-9
WORKERS = 2
PROBES = ["clk16", "clkd", "dly_out", "f1_b"]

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


def clock_path():
    """The delay and the drivers as they sit in the macro, from the CLK16 pin to DLY_OUT and F1_B."""
    # le1 is high in slot 1 only, so F1_B falls after CLKD edge 1 and rises at CLKD edge 2
    start = FIRST_EDGE + SLOT + LOGIC_LAG
    stop = start + SLOT
    low = " ".join(["low"] * 12)
    return f"""
vdd vdd 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE * 1e9:g}n 200p 200p {SLOT * 5e8 - 0.2:g}n {SLOT * 1e9:g}n)
xclk clk16 clk_src vdd 0 sg13g2_buf_2
vrst rst_src 0 pwl(0 0 2n 0 2.2n {{vdd}})
xrst rst_n rst_src vdd 0 sg13g2_buf_2
vle1 le1_src 0 pwl(0 0 {start * 1e9:g}n 0 {start * 1e9 + 0.2:g}n {{vdd}} {stop * 1e9:g}n {{vdd}} {stop * 1e9 + 0.2:g}n 0)
xle1 le1 le1_src vdd 0 sg13g2_buf_2
xtest test vdd vdd 0 sg13g2_buf_2
xlow low 0 vdd 0 sg13g2_buf_2

* delay bias as the buffer's mirror makes it
ibias 0 nbd 1u
rbias nbd 0 10meg
cbias nbd 0 1p
xnbd nbd nbd 0 0 sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwnbd nbd 0 cparasitic c=10f

* trim code, changed by alter between runs
""" + "".join(f"vt{bit} trim_src{bit} 0 0\nxt{bit} trim{bit} trim_src{bit} vdd 0 sg13g2_buf_2\n" for bit in range(5)) + f"""
xdly vdd 0 nbd clkb clkd trim0 trim1 trim2 trim3 trim4 delay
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


def control(codes, vdd, prefix):
    stop = FIRST_EDGE + PERIODS * SLOT
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        lines += [f"alter vt{bit} dc = {vdd * value:g}" for bit, value in enumerate(bits(code))]
        lines += [f"tran 0.2n {stop * 1e9:g}n 0 1n",
                  f"wrdata {prefix}_{code:02d}.txt " + " ".join(f"v({probe})" for probe in PROBES),
                  "destroy all"]
    return "\n".join(lines + [".endc"])


def simulate(codes, name, folder, vdd, header=None):
    deck = "\n".join(["* delay trim curve", ngspice.preamble(header), clock_path(), control(codes, vdd, name)])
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


def analyse(table, vdd):
    """Delay CLK16 to DLY_OUT and DLY_OUT to F1_B at the last edge, after CLKD is checked in every period.

    Each code starts from its own operating point, so every code's edge has the same history.
    """
    time = table["time"]
    half = vdd / 2
    pins = ngspice.edges(time, table["v(clk16)"], half)[:PERIODS]
    if len(pins) < PERIODS:
        raise ngspice.SimulationError(f"{len(pins)} CLK16 edges, expected {PERIODS}")
    clkd = ngspice.edges(time, table["v(clkd)"], half)
    per_period = [[t for t in clkd if pin <= t < pin + SLOT] for pin in pins]
    counts = [len(found) for found in per_period]
    if counts != [1] * PERIODS:
        raise ngspice.SimulationError(f"CLKD rising edges per period {counts}, expected one in each")
    last_pin, last_clkd = pins[-1], per_period[-1][0]
    out = [t for t in ngspice.edges(time, table["v(dly_out)"], half) if last_pin <= t < last_pin + SLOT]
    if len(out) != 1:
        raise ngspice.SimulationError(f"{len(out)} DLY_OUT rising edges in the last period")
    switch = [t for t in ngspice.edges(time, table["v(f1_b)"], half) if last_clkd <= t < last_clkd + SLOT / 2]
    if len(switch) != 1:
        raise ngspice.SimulationError(f"{len(switch)} F1_B rising edges after the last CLKD edge")
    return (out[0] - last_pin) * 1e9, (switch[0] - out[0]) * 1e9


def measure_curve(folder, vdd=None, header=None):
    """Delay of every code (ns, CLK16 pin to DLY_OUT) and the mean DLY_OUT to F1_B offset (ns), at the corner
    or under another model header and supply."""
    vdd = supply() if vdd is None else vdd
    groups = [list(range(worker, trim.CODES, WORKERS)) for worker in range(WORKERS)]
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = [pool.submit(simulate, codes, f"curve{index}", folder, vdd, header) for index, codes in enumerate(groups)]
        for run in runs:
            run.result()
    delays, offsets, broken = [], [], []
    for code in range(trim.CODES):
        try:
            delay, offset = analyse(ngspice.read_table(folder / f"curve{code % WORKERS}_{code:02d}.txt"), vdd)
        except ngspice.SimulationError as error:
            broken.append(f"code {code}: {error}")
            continue
        delays.append(delay)
        offsets.append(offset)
    if broken:
        raise ngspice.SimulationError("; ".join(broken))
    return delays, sum(offsets) / len(offsets)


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
