import math
import os

from benches import segments
from phase_adc import macro, ngspice
from phase_adc.production import trimmed_code
from phase_adc.readout import sector

SECTORS = 16
SEGMENTS = 4
FRAMES = SECTORS // SEGMENTS


def centre(number):
    return 11.25 + 22.5 * number


def main():
    folder = ngspice.work_folder()
    code = trimmed_code(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    sources = []
    for segment in range(SEGMENTS):
        phases = [math.radians(centre(segment * FRAMES + frame)) for frame in range(FRAMES)]
        sources.append(macro.phase_steps(phases))
    results = segments.run("sectors", sources, FRAMES, folder, code, vdd, power=True)

    wrong = 0
    for segment, (found, _) in enumerate(results):
        for frame in range(1, FRAMES + 1):
            number = segment * FRAMES + frame - 1
            expected = sector(centre(number))
            got = found.get(frame)
            wrong += got != expected
            print(f"sector {number:2d}: phase {centre(number):6.2f} deg, expected {expected:2d}, code {got}")
    powers = [watts for _, watts in results]
    print("segment powers uW: " + " ".join(f"{watts:.2f}" for watts in powers))
    print(f"wrong_codes = {wrong}")
    print(f"analog_power_uw = {sum(powers) / len(powers):.3f}")


if __name__ == "__main__":
    main()
