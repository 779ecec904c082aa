import os
from pathlib import Path

from phase_adc import gfsk
from phase_adc.readout import conversions

BITS_FILE = Path(__file__).resolve().parent.parent / "tests" / "cases" / "gfsk_burst.bits"


def main():
    expected = [int(bit) for bit in BITS_FILE.read_text().split("\n", 1)[1].strip()]
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    found = conversions(Path(os.environ["SIGNOFF_DIR"]) / "gfsk_codes.txt", threshold)
    codes = [found.get(frame) for frame in range(1, len(expected) + 2)]
    received = [None if None in pair else gfsk.demodulate(list(pair))[0] for pair in zip(codes, codes[1:])]
    print("codes:", " ".join("-" if code is None else str(code) for code in codes))
    print("bits sent:    ", "".join(map(str, expected)))
    print("bits received:", "".join("?" if bit is None else str(bit) for bit in received))
    print(f"bit_errors = {gfsk.bit_errors(expected, received)}")


if __name__ == "__main__":
    main()
