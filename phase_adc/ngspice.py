"""Batch ngspice runs for the command benches."""

import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"(?m)^\s*(?:Error\b|ERROR\b|Fatal\b|error:)|Timestep too small|simulation\(s\) aborted|"
                     r"no such vector|Unable to open|could not find a valid modelname")
STANDARD_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                  / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


class SimulationError(RuntimeError):
    pass


def signoff_files():
    """The model header and the cell netlist that signoff hands to a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run the bench through signoff") from None


def standard_cells(*names):
    """Definitions of kit standard cells that a bench uses for its own drivers, leaving out those that
    the cell netlist already holds, so that no subcircuit is defined twice."""
    _, netlist = signoff_files()
    present = netlist.read_text().lower()
    library = STANDARD_CELLS.read_text()
    found = []
    for name in names:
        if re.search(rf"(?m)^\.subckt\s+{re.escape(name.lower())}\s", present):
            continue
        match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", library)
        if not match:
            raise SimulationError(f"standard cell {name} is not in {STANDARD_CELLS}")
        found.append(match.group(0))
    return "\n".join(found) + "\n"


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def preamble(header=None):
    """The first lines of every deck: models, corner and the cells under test. A bench may pass a header of
    its own in place of the corner's."""
    corner_header, netlist = signoff_files()
    return f'.include "{header or corner_header}"\n.include "{netlist}"\n'


def run(deck, name, folder=None):
    """Run one deck in batch mode and return its log. Any ngspice error raises SimulationError."""
    folder = Path(folder or work_folder())
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failure = FAILURE.search(log)
    if done.returncode or failure:
        reason = failure.group(0).strip() if failure else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {reason}")
    return log


def measures(log, names):
    """{name: value} for each named measure in the log. A missing or failed measure raises SimulationError."""
    found = {}
    for name in names:
        match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*({NUMBER})\b", log)
        if not match:
            raise SimulationError(f"measure {name} is missing or failed")
        found[name] = float(match.group(1))
    return found


def read_table(path):
    """{name: [values]} from a wrdata file written with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error.strerror}") from None
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 2:
        raise SimulationError(f"{path} holds no data")
    names = rows[0]
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise SimulationError(f"{path}:{number}: {len(row)} columns, expected {len(names)}")
        try:
            for name, field in zip(names, row):
                columns[name].append(float(field))
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number in {row}") from None
    return columns


def edges(time, values, level, rising=True):
    """Times at which values cross level in one direction, interpolated linearly between samples."""
    if len(time) != len(values):
        raise ValueError(f"{len(time)} times against {len(values)} values")
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        crossed = before < level <= after if rising else before > level >= after
        if crossed:
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found
