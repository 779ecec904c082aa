"""Production delay trim: pick the code whose delay puts the sampling edges on the reference instants."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

CODES = 32
MIDDLE_CODE = 16
LEAD_NS = 25.0


class CurveError(ValueError):
    pass


@dataclass(frozen=True)
class Figures:
    below_ns: float
    above_ns: float
    step_max_ns: float
    step_min_ns: float
    negative_steps: tuple

    @property
    def monotonic(self):
        return not self.negative_steps


@dataclass(frozen=True)
class Choice:
    code: int
    delay_ns: float
    target_ns: float
    error_ns: float
    in_range: bool
    negative_steps: tuple


def check_curve(curve):
    """The curve as a list of 32 finite delays in ns, indexed by code.

    A mapping must hold every code 0..31 exactly once, a sequence must be 32 long.
    """
    if isinstance(curve, dict):
        codes = list(curve)
        missing = [code for code in range(CODES) if code not in curve]
        extra = [code for code in codes if not (isinstance(code, int) and 0 <= code < CODES)]
        if missing:
            raise CurveError(f"delay curve must hold codes 0..{CODES - 1}: missing {missing}")
        if extra:
            raise CurveError(f"delay curve must hold codes 0..{CODES - 1}: unexpected {extra}")
        values = [curve[code] for code in range(CODES)]
    else:
        try:
            values = list(curve)
        except TypeError:
            raise CurveError(f"delay curve must be a sequence or a mapping, not {type(curve).__name__}") from None
        if len(values) != CODES:
            raise CurveError(f"delay curve has {len(values)} codes, expected {CODES}")

    delays = []
    for code, value in enumerate(values):
        if isinstance(value, bool):
            raise CurveError(f"delay at code {code} is not a number: {value!r}")
        try:
            delay = float(value)
        except (TypeError, ValueError):
            raise CurveError(f"delay at code {code} is not a number: {value!r}") from None
        if not math.isfinite(delay):
            raise CurveError(f"delay at code {code} is not finite: {value!r}")
        delays.append(delay)
    return delays


def figures(curve):
    """Span below and above the middle code, and the largest and smallest step."""
    delays = check_curve(curve)
    steps = [delays[code] - delays[code - 1] for code in range(1, CODES)]
    negative = tuple(code for code in range(1, CODES) if steps[code - 1] < 0)
    return Figures(
        below_ns=delays[MIDDLE_CODE] - delays[0],
        above_ns=delays[CODES - 1] - delays[MIDDLE_CODE],
        step_max_ns=max(steps),
        step_min_ns=min(steps),
        negative_steps=negative,
    )


def target_ns(lag_ns, offset_ns, lead_ns=LEAD_NS):
    """Delay from the CLK16 pin to DLY_OUT that opens the switch one lag after the reference instant.

    A pair holds the reference as it was one lag earlier, so its switch must open that much late.
    """
    for name, value in (("lag", lag_ns), ("offset", offset_ns), ("lead", lead_ns)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number of ns, got {value!r}")
    return lead_ns + lag_ns - offset_ns


def pick(curve, lag_ns, offset_ns, lead_ns=LEAD_NS):
    """The code whose delay lies closest to the target. A tie goes to the lower code.

    A non-monotonic curve is still searched over every code, and its negative steps are returned.
    """
    delays = check_curve(curve)
    target = target_ns(lag_ns, offset_ns, lead_ns)
    code = min(range(CODES), key=lambda c: (abs(delays[c] - target), c))
    return Choice(
        code=code,
        delay_ns=delays[code],
        target_ns=target,
        error_ns=delays[code] - target,
        in_range=min(delays) <= target <= max(delays),
        negative_steps=figures(delays).negative_steps,
    )


def read_curve(path):
    """Delays from a text file of two columns, code and delay in ns. '#' starts a comment."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CurveError(f"cannot read delay curve {path}: {error.strerror}") from None

    curve = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != 2:
            raise CurveError(f"{where}: expected 'code delay_ns', got {line.strip()!r}")
        try:
            code = int(fields[0])
        except ValueError:
            raise CurveError(f"{where}: code {fields[0]!r} is not an integer") from None
        try:
            delay = float(fields[1])
        except ValueError:
            raise CurveError(f"{where}: delay {fields[1]!r} is not a number") from None
        if not 0 <= code < CODES:
            raise CurveError(f"{where}: code {code} is outside 0..{CODES - 1}")
        if code in curve:
            raise CurveError(f"{where}: code {code} appears twice")
        if not math.isfinite(delay):
            raise CurveError(f"{where}: delay {fields[1]!r} is not finite")
        curve[code] = delay
    if not curve:
        raise CurveError(f"{path}: no delay values")
    return check_curve(curve)


def figure_lines(result):
    """The trim figures as 'name = number' lines, spans to 10 ps and steps to 1 ps."""
    return [
        f"below_ns = {result.below_ns:.2f}",
        f"above_ns = {result.above_ns:.2f}",
        f"step_max_ns = {result.step_max_ns:.3f}",
        f"step_min_ns = {result.step_min_ns:.3f}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phase_adc.trim", description=pick.__doc__.splitlines()[0])
    parser.add_argument("curve", metavar="CURVE_FILE", help="measured delay, CLK16 to DLY_OUT, by code")
    parser.add_argument("--lag-ns", type=float, required=True, help="tracking lag of a network pair")
    parser.add_argument("--offset-ns", type=float, required=True, help="DLY_OUT edge to the switch gate edge")
    parser.add_argument("--lead-ns", type=float, default=LEAD_NS, help="CLK16 lead on the reference instants")
    args = parser.parse_args(argv)

    try:
        delays = read_curve(args.curve)
        choice = pick(delays, args.lag_ns, args.offset_ns, args.lead_ns)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    if choice.negative_steps:
        codes = ", ".join(str(code) for code in choice.negative_steps)
        print(f"warning: the delay falls at codes {codes}", file=sys.stderr)
    if not choice.in_range:
        print(f"error: target {choice.target_ns:.2f} ns lies outside the measured delays "
              f"{min(delays):.2f} to {max(delays):.2f} ns", file=sys.stderr)
        return 1
    print(f"target_ns = {choice.target_ns:.3f}")
    print(f"delay_ns = {choice.delay_ns:.3f}")
    print(f"code = {choice.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
