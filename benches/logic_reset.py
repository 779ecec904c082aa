import sys
from pathlib import Path

from benches.logic import run

BENCH = Path("benches/logic/reset_tb.sv")


def main(argv=None):
    return run(BENCH, ("unknown_outputs",), argv)


if __name__ == "__main__":
    sys.exit(main())
