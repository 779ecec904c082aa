"""Long whole-macro records split into segments that run side by side.

Conversions share no state but the offset code, so each segment starts from reset with SYNC at once,
spends its frame 0 on the offset search and converts in frames 1 to N.
"""

from concurrent.futures import ThreadPoolExecutor

from phase_adc import macro, ngspice
from phase_adc.readout import conversions

OUTPUTS = "v(valid) v(dout3) v(dout2) v(dout1) v(dout0)"
POWER_FROM = macro.edge(1, 0)


def stop_time(frames):
    return macro.edge(frames, 13) + 60e-9


def body(phase_source, frames, table, power=False):
    """Deck body of one segment: its phase source, the transient to the last VALID, the codes into table."""
    stop = stop_time(frames)
    saves = OUTPUTS + (" v(vdda) i(vdda)" if power else "")
    lines = [phase_source, f".save {saves}", f".tran 1n {stop * 1e9:.1f}n 0 {macro.MAX_STEP * 1e9:g}n",
             "* measured in the control section, since a .meas line makes batch ngspice run the transient again",
             ".control", "run", "rusage all"]
    if power:
        # whole frames only, from edge 0 of the first converting frame
        end = macro.edge(frames, 0)
        lines += [f"meas tran supply_current avg i(vdda) from={POWER_FROM * 1e9:.1f}n to={end * 1e9:.1f}n",
                  f"meas tran supply_level avg v(vdda) from={POWER_FROM * 1e9:.1f}n to={end * 1e9:.1f}n",
                  "let analog_power_uw = (supply_level*1u - supply_current*supply_level)*1e6",
                  "print analog_power_uw"]
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {table} {OUTPUTS}", ".endc"]
    return "\n".join(lines)


def run(name, sources, frames, folder, code, vdd, power=False, amplitude=1.0):
    """Run one segment for each phase source, all at once. Returns, for each segment, its {frame: code}
    (frames numbered from 1 within the segment) and its analog power in uW, or None without power."""
    def one(index):
        table = f"{name}_{index}_codes.txt"
        deck = macro.deck(f"* {name}, segment {index}", body(sources[index], frames, table, power), folder, code,
                          amplitude)
        log = ngspice.run(deck, f"{name}_{index}", folder)
        found = conversions(folder / table, vdd / 2)
        watts = ngspice.measures(log, ["analog_power_uw"])["analog_power_uw"] if power else None
        return found, watts

    with ThreadPoolExecutor(len(sources)) as pool:
        return list(pool.map(one, range(len(sources))))
