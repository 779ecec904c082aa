import os
import sys
from concurrent.futures import ThreadPoolExecutor

from phase_adc import ngspice, production

# the middle code, which lies within four codes of the trimmed one at every corner
CODE = 16

SLOT = production.SLOT
FIRST_EDGE = 5e-9
EDGE = 0.2e-9
LOGIC_LAG = 1e-9
NOMINAL = (1.2, 27)
RANGE = [(1.08, -40), (1.08, 85), (1.32, -40), (1.32, 85)]
WORKERS = 2

# CLK16 edges numbered from the start of the run, sixteen to a frame. The gate first passes edges 0 to 3
# to settle the bias lines, then edge 9 alone, then edges 15 to 3 of the next frame as the logic does.
# The sampling edges 1 to 3 of that frame are edges 17 to 19 here.
OPENINGS = [(0, 3), (9, 9), (15, 19)]
ISOLATED = 9
BURST = [15, 16, 17, 18, 19]
SAMPLING = [17, 18, 19]
EDGES = 20
STOP = FIRST_EDGE + EDGES * SLOT + 20e-9


def rise(edge):
    return FIRST_EDGE + edge * SLOT


def passed():
    return sorted(edge for first, last in OPENINGS for edge in range(first, last + 1))


def stimulus():
    high = "{vdd}"
    clock = [(0.0, 0)]
    for edge in range(EDGES):
        clock += [(rise(edge), 0), (rise(edge) + EDGE, high),
                  (rise(edge) + SLOT / 2 - EDGE, high), (rise(edge) + SLOT / 2, 0)]

    # EN changes just after a falling CLK16 edge, while IN is low
    enable = [(0.0, 0)]
    for first, last in OPENINGS:
        if first == 0:
            enable = [(0.0, high)]
        else:
            opens = rise(first - 1) + SLOT / 2 + LOGIC_LAG
            enable += [(opens, 0), (opens + EDGE, high)]
        closes = rise(last) + SLOT / 2 + LOGIC_LAG
        enable += [(closes, high), (closes + EDGE, 0)]

    pwl = production.pwl
    trims = "".join(f"vt{bit} trim_src{bit} 0 {high if value else 0}\nxt{bit} trim{bit} trim_src{bit} vdd 0 sg13g2_buf_2\n"
                    for bit, value in enumerate(production.bits(CODE)))
    return f"""
vclk clk_src 0 {pwl(clock)}
xclk clk16 clk_src vdd 0 sg13g2_buf_2
ven en_src 0 {pwl(enable)}
xen en en_src vdd 0 sg13g2_buf_2
xle1 le1 0 vdd 0 sg13g2_buf_2
{trims}""" + production.path()


def deck(header, name):
    return "\n".join(["* delay drift", ngspice.preamble(header), stimulus(),
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      f"tran 0.2n {STOP * 1e9:g}n 0 {production.MAX_STEP * 1e9:g}n",
                      f"wrdata {name}.txt v(clk16) v(dly_out)", ".endc"])


def edge_delays(table, vdd):
    """Delay from the CLK16 pin to DLY_OUT (ns) of every edge the gate passes. DLY_OUT must rise exactly
    once after each passed edge and never after a blocked one."""
    time = table["time"]
    pins = ngspice.edges(time, table["v(clk16)"], vdd / 2)
    outs = ngspice.edges(time, table["v(dly_out)"], vdd / 2)
    if len(pins) != EDGES:
        raise ngspice.SimulationError(f"{len(pins)} CLK16 rising edges, expected {EDGES}")
    delays = {}
    for edge, pin in enumerate(pins):
        if abs(pin - rise(edge)) > 2e-9:
            raise ngspice.SimulationError(f"CLK16 edge {edge} at {pin * 1e9:.2f} ns, expected {rise(edge) * 1e9:.2f} ns")
        found = [t for t in outs if pin <= t < pin + SLOT]
        if edge in passed():
            if len(found) != 1:
                raise ngspice.SimulationError(f"{len(found)} DLY_OUT rising edges after passed CLK16 edge {edge}")
            delays[edge] = (found[0] - pin) * 1e9
        elif found:
            raise ngspice.SimulationError(f"DLY_OUT rose after CLK16 edge {edge}, which the gate blocks")
    late = [t for t in outs if t >= pins[-1] + SLOT]
    if late:
        raise ngspice.SimulationError(f"DLY_OUT rose {len(late)} times after the last CLK16 edge")
    return delays


def sampling_delay(delays):
    return sum(delays[edge] for edge in SAMPLING) / len(SAMPLING)


def drift(delays_by_condition, nominal=NOMINAL):
    """Largest change (ns) of the sampling-edge delay from its value at the nominal condition, by size."""
    reference = sampling_delay(delays_by_condition[nominal])
    changes = [sampling_delay(delays) - reference for condition, delays in delays_by_condition.items()
               if condition != nominal]
    if not changes:
        raise ValueError("no condition besides the nominal one")
    return max(changes, key=abs)


def label(condition):
    vdd, temp = condition
    return f"{vdd:g}v_{'m' if temp < 0 else ''}{abs(temp):g}c".replace(".", "p")


def main():
    folder = ngspice.work_folder()
    header, _ = ngspice.signoff_files()
    text = header.read_text()
    own = (production.supply(), float(os.environ["SIGNOFF_TEMP"]))
    conditions = [NOMINAL] + RANGE + ([] if own in RANGE or own == NOMINAL else [own])

    def measure(condition):
        name = f"drift_{label(condition)}"
        path = folder / f"{name}.spice"
        path.write_text(production.at_test_conditions(text, *condition))
        ngspice.run(deck(path, name), name, folder)
        return condition, edge_delays(ngspice.read_table(folder / f"{name}.txt"), condition[0])

    with ThreadPoolExecutor(WORKERS) as pool:
        found = dict(pool.map(measure, conditions))

    print(f"code = {CODE}")
    for condition in conditions:
        delays = found[condition]
        print(f"delay_{label(condition)}_ns = {sampling_delay(delays):.3f}")
    print(f"delay_own_ns = {sampling_delay(found[own]):.3f}")
    spread = max(max(delays[edge] for edge in SAMPLING) - min(delays[edge] for edge in SAMPLING)
                 for delays in found.values())
    nominal = found[NOMINAL]
    print(f"burst_spread_ns = {spread:.3f}")
    print(f"isolated_minus_sampling_ns = {nominal[ISOLATED] - sampling_delay(nominal):.3f}")
    change = drift(found)
    print(f"drift_signed_ns = {change:.3f}")
    print(f"drift_ns = {abs(change):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
