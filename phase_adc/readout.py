"""Output codes read from a simulated waveform."""

import math

import numpy as np

from phase_adc import ngspice


class ReadoutError(ValueError):
    pass


def _word(time, bits, threshold, instant):
    """The word on bits, most significant first, at an instant; the callers check the waveforms."""
    word = 0
    for bit in bits:
        word = 2 * word + int(float(np.interp(instant, time, bit)) > threshold)
    return word


def codes_at_valid(time, valid, bits, threshold, settle=5e-9):
    """The code on the output bits (most significant first) shortly after each rising edge of valid."""
    time = np.asarray(time, dtype=float)
    valid = np.asarray(valid, dtype=float)
    if len(time) != len(valid) or any(len(bit) != len(time) for bit in bits):
        raise ReadoutError("the waveforms differ in length")
    if np.any(np.diff(time) < 0):
        raise ReadoutError("time runs backwards")
    high = valid > threshold
    rises = np.nonzero(high[1:] & ~high[:-1])[0] + 1
    codes, instants = [], []
    for index in rises:
        crossing = np.interp(threshold, valid[index - 1:index + 1], time[index - 1:index + 1])
        instant = crossing + settle
        if instant > time[-1]:
            continue
        codes.append(_word(time, bits, threshold, instant))
        instants.append(crossing)
    return codes, instants


def word_at(time, bits, threshold, instant):
    """The binary word on bits (most significant first) at an instant inside the waveform."""
    time = np.asarray(time, dtype=float)
    if not bits or any(len(bit) != len(time) for bit in bits):
        raise ReadoutError("the waveforms differ in length or there are none")
    if np.any(np.diff(time) < 0):
        raise ReadoutError("time runs backwards")
    if not time[0] <= instant <= time[-1]:
        raise ReadoutError(f"{instant * 1e9:.1f} ns lies outside the waveform")
    return _word(time, bits, threshold, instant)


def sector(phase_degrees):
    """The ideal code: the 22.5 degree sector that holds the phase."""
    if not math.isfinite(phase_degrees):
        raise ReadoutError(f"phase {phase_degrees} is not a number")
    return int(math.floor((phase_degrees % 360.0) / 22.5)) % 16


FIRST_VALID = 100e-9 - 25e-9 + 13 * 62.5e-9
PERIOD = 1e-6


def conversions(path, threshold):
    """{frame: code} of a whole-macro run whose wrdata file (one time column, vector names) holds
    valid and dout3 to dout0.

    Frame n is the conversion whose I/Q hold falls n periods after the reference clock starts.
    """
    return frame_codes(ngspice.read_table(path), threshold, path)


def frame_codes(columns, threshold, source):
    """{frame: code} from the columns of a whole-macro record read from source, as conversions."""
    names = ["time", "v(valid)", "v(dout3)", "v(dout2)", "v(dout1)", "v(dout0)"]
    if missing := [name for name in names if name not in columns]:
        raise ReadoutError(f"{source} lacks {', '.join(missing)}")
    bits = [columns[name] for name in names[2:]]
    codes, instants = codes_at_valid(columns["time"], columns["v(valid)"], bits, threshold)
    found = {}
    for code, instant in zip(codes, instants):
        frame = (instant - FIRST_VALID) / PERIOD
        if abs(frame - round(frame)) > 0.05:
            raise ReadoutError(f"valid rose at {instant * 1e9:.1f} ns, off the frame grid")
        found[round(frame)] = code
    return found
