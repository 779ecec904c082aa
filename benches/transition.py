import math
import os

from phase_adc import macro, ngspice, readout, transition
from phase_adc.production import trimmed_code

FRAMES = range(1, 11)


def body(phases):
    stop = macro.edge(FRAMES[-1], 13) + 60e-9
    return "\n".join([
        macro.phase_steps([math.radians(value) for value in phases]),
        ".save v(valid) v(dout3) v(dout2) v(dout1) v(dout0)",
        f".tran 0.5n {stop * 1e9:.1f}n 0 2n",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata transition_codes.txt v(valid) v(dout3) v(dout2) v(dout1) v(dout0)",
        ".endc",
    ])


def main():
    folder = ngspice.work_folder()
    code = trimmed_code(folder)
    phases = transition.phases()
    ngspice.run(macro.deck("* 22.5 degree transition after trim", body(phases), folder, code), "transition", folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    found = readout.conversions(folder / "transition_codes.txt", vdd / 2)
    codes = [found.get(frame) for frame in FRAMES]
    for phase, value in zip(phases, codes):
        print(f"phase {phase:.3f} deg: code {value}")
    position, error = transition.locate(codes)
    if position is not None:
        print(f"transition_offset_lsb = {position:.2f}")
    print(f"error_lsb = {error:.2f}")


if __name__ == "__main__":
    main()
