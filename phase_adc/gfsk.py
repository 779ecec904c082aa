"""GFSK stimulus and demodulation from successive phase codes."""

import math

import numpy as np


def frequency_pulse(time, bit_period, bt):
    """Gaussian-filtered rectangular frequency pulse of unit area, centred on time 0."""
    sigma = math.sqrt(math.log(2.0)) / (2.0 * math.pi * bt) * bit_period
    scale = math.sqrt(2.0) * sigma
    half = bit_period / 2.0
    erf = np.vectorize(math.erf)
    return (erf((time + half) / scale) - erf((time - half) / scale)) / (2.0 * bit_period)


def phase(bits, time, start, bit_period=1e-6, index=0.5, bt=0.5, initial=0.0):
    """Phase in radians at each time for bits (0 or 1) whose first symbol starts at start."""
    time = np.asarray(time, dtype=float)
    step = bit_period / 200.0
    grid = np.arange(time.min() - 4 * bit_period, time.max() + step, step)
    frequency = np.zeros_like(grid)
    for number, bit in enumerate(bits):
        centre = start + (number + 0.5) * bit_period
        frequency += (1.0 if bit else -1.0) * frequency_pulse(grid - centre, bit_period, bt)
    accumulated = np.cumsum(frequency) * step * math.pi * index
    return initial + np.interp(time, grid, accumulated)


def demodulate(codes):
    """One bit from each pair of successive codes: 1 where the phase advanced, 0 where it fell back.

    A difference of zero or of exactly half a turn carries no decision and gives None.
    """
    bits = []
    for previous, code in zip(codes, codes[1:]):
        if not (0 <= previous <= 15 and 0 <= code <= 15):
            raise ValueError(f"code out of range: {previous}, {code}")
        step = (code - previous + 8) % 16 - 8
        bits.append(None if step in (0, -8) else int(step > 0))
    return bits


def bit_errors(expected, received):
    if len(received) < len(expected):
        raise ValueError(f"only {len(received)} bits received of {len(expected)}")
    return sum(want != got for want, got in zip(expected, received))
