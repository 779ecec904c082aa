import math
import os
from pathlib import Path

from phase_adc.readout import conversions, sector

FRAMES = range(1, 17)
FIRST_HOLD = 1325e-9


def main():
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    found = conversions(Path(os.environ["SIGNOFF_DIR"]) / "sectors_codes.txt", threshold)
    wrong = 0
    for frame in FRAMES:
        phase = 11.25 + 22.5 * (frame - 1)
        expected = sector(phase)
        code = found.get(frame)
        wrong += code != expected
        print(f"frame {frame}: phase {phase:.2f} deg, expected {expected}, code {code}")
    print(f"wrong_codes = {wrong}")


if __name__ == "__main__":
    main()
