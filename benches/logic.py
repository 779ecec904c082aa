import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = Path("rtl/sar_ctrl.sv")
BENCH = Path("benches/logic/sar_tb.sv")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\S+\)")


class BenchError(Exception):
    pass


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def verdict(output, names):
    """Figures from the last lines of a bench's output, which must be NAME = N for each name, then $finish."""
    lines = [line.rstrip() for line in output.splitlines()]
    if not lines or not FINISH.fullmatch(lines[-1]):
        raise BenchError("the bench did not reach $finish")
    tail = lines[-len(names) - 1:-1]
    if len(tail) != len(names):
        raise BenchError("the verdict lines are missing")
    figures = {}
    for name, line in zip(names, tail):
        match = re.fullmatch(rf"{name} = (\d+)", line)
        if not match:
            raise BenchError(f"garbled verdict line: {line!r}")
        if sum(1 for other in lines if re.match(rf"\s*{name}\b", other)) != 1:
            raise BenchError(f"{name} is printed more than once")
        figures[name] = int(match.group(1))
    return figures


def simulate(bench, names, rtl):
    """Compile the RTL with one bench, run it and return its figures; raise BenchError if the run is not whole."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    image = run_folder() / f"{Path(bench).stem}.vvp"
    if image.exists():
        image.unlink()

    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(rtl), str(bench)],
                              cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(compiled.stdout)
    sys.stderr.write(compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed with exit code {compiled.returncode}")

    ran = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(ran.stdout)
    sys.stderr.write(ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed with exit code {ran.returncode}")
    return verdict(ran.stdout, names)


def run(bench, names, argv=None):
    parser = argparse.ArgumentParser(description=f"Run {bench} in Icarus and print its figures.")
    parser.add_argument("--rtl", type=Path, default=RTL, help="SAR logic source, rtl/sar_ctrl.sv by default")
    args = parser.parse_args(argv)
    rtl = args.rtl if args.rtl == RTL else args.rtl.resolve()
    try:
        figures = simulate(bench, names, rtl)
    except (BenchError, OSError) as error:
        sys.stdout.flush()
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


def main(argv=None):
    return run(BENCH, ("failures", "checked", "request_changes"), argv)


if __name__ == "__main__":
    sys.exit(main())
