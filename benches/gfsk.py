import os

import numpy as np

from benches import segments
from benches.make_gfsk import BITS_FILE, BT, INDEX, INITIAL_PHASE, PERIOD
from phase_adc import gfsk, macro, ngspice
from phase_adc.production import trimmed_code

SEGMENTS = 6
POINT = 20e-9


def read_bits():
    text = BITS_FILE.read_text().split("\n", 1)[1].strip()
    if not text or set(text) - {"0", "1"}:
        raise ValueError(f"{BITS_FILE} holds no bit pattern")
    return [int(bit) for bit in text]


def phase_source(bits, first_frame, frames):
    """The burst's phase as a PWL source, shifted so that the segment's frame 1 is the burst's first_frame.
    The burst's first bit starts at the I/Q hold of its frame 1."""
    stop = segments.stop_time(frames)
    shift = (first_frame - 1) * PERIOD
    # the phase accumulates from the start of the burst, so it is made over the whole burst and then cut
    burst = np.arange(0.0, shift + stop + POINT, POINT)
    time = np.arange(0.0, stop + POINT, POINT)
    phase = np.interp(time + shift, burst, gfsk.phase(bits, burst, macro.hold(1), PERIOD, INDEX, BT, INITIAL_PHASE))
    return "vphi phi 0 pwl(" + " ".join(f"{t * 1e9:.1f}n {value:.6f}" for t, value in zip(time, phase)) + ")"


def main():
    bits = read_bits()
    if len(bits) % SEGMENTS:
        raise ValueError(f"{len(bits)} bits do not split into {SEGMENTS} segments")
    per_segment = len(bits) // SEGMENTS
    frames = per_segment + 1
    folder = ngspice.work_folder()
    code = trimmed_code(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])

    # each segment repeats the last code of the one before, since a bit needs two successive codes
    sources = [phase_source(bits, 1 + segment * per_segment, frames) for segment in range(SEGMENTS)]
    results = segments.run("gfsk", sources, frames, folder, code, vdd)

    received, shown = [], []
    for found, _ in results:
        codes = [found.get(frame) for frame in range(1, frames + 1)]
        shown.append(" ".join("-" if value is None else str(value) for value in codes))
        received += [None if None in pair else gfsk.demodulate(list(pair))[0] for pair in zip(codes, codes[1:])]
    print("codes by segment: " + " | ".join(shown))
    print("bits sent:    ", "".join(map(str, bits)))
    print("bits received:", "".join("?" if bit is None else str(bit) for bit in received))
    print(f"bit_errors = {gfsk.bit_errors(bits, received)}")


if __name__ == "__main__":
    main()
