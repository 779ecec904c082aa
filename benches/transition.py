import math
import os

from benches import segments
from phase_adc import macro, ngspice, transition
from phase_adc.production import trimmed_code

SEGMENTS = 2


def main():
    folder = ngspice.work_folder()
    code = trimmed_code(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    phases = transition.phases()
    frames = len(phases) // SEGMENTS
    sources = [macro.phase_steps([math.radians(value) for value in phases[start:start + frames]])
               for start in range(0, len(phases), frames)]
    results = segments.run("transition", sources, frames, folder, code, vdd)
    codes = [found.get(frame) for found, _ in results for frame in range(1, frames + 1)]
    for phase, value in zip(phases, codes):
        print(f"phase {phase:.3f} deg: code {value}")
    position, error = transition.locate(codes)
    if position is not None:
        print(f"transition_offset_lsb = {position:.2f}")
    print(f"error_lsb = {error:.2f}")


if __name__ == "__main__":
    main()
