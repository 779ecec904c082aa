"""Whole-macro decks for the command benches: the cells from signoff, core, the logic and the testbench."""

import os
import threading
from pathlib import Path

from phase_adc import ngspice

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "build" / "sar_cosim.vvp"

REFERENCE_START = 100e-9
PERIOD = 1e-6
SLOT = 62.5e-9
LEAD = 25e-9

# Largest time step of a whole-macro transient. Unbounded, the step grows across a slow ramp of the delay line
# and can stop a deck with 'timestep too small' at the next fast edge (at 2 ns a references deck 4.6 ns into a
# ramp). Every whole-macro deck runs through at 0.4 ns, the sectors segments at ff_hot also at 0.2 ns.
MAX_STEP = 0.4e-9


def edge(frame, slot, falling=False):
    """Time of a CLK16 edge at the CLK16 pin."""
    return REFERENCE_START - LEAD + frame * PERIOD + slot * SLOT + (SLOT / 2 if falling else 0.0)


def hold(frame):
    return edge(frame, 4)


def logic_link(folder):
    """ngspice lowers the case of a sim_args path, so the compiled logic is linked into the run folder.
    Segments build their decks side by side in one folder, so the link is made under a name of the
    caller's own and renamed into place, which replaces an existing link in one step."""
    if not LOGIC.is_file():
        raise ngspice.SimulationError(f"{LOGIC} is missing; build it with 'make logic'")
    link = Path(folder) / "sar_cosim.vvp"
    if not (link.is_symlink() and Path(os.readlink(link)) == LOGIC):
        temporary = link.with_name(f".sar_cosim.{os.getpid()}.{threading.get_ident()}")
        temporary.unlink(missing_ok=True)
        temporary.symlink_to(LOGIC)
        os.replace(temporary, link)
    return "./sar_cosim.vvp"


HARNESS = ROOT / "benches" / "harness.spice"

# Current tolerance of a whole-macro transient: 10 pA in place of ngspice's 1 pA. At 1 pA, Newton stalled
# where the delay's fifth detector output falls through mid-supply: about ten iterations an accepted point
# over the 150 ns before, then no convergence in 100 iterations at any step down to 5e-22 s. At 10 pA the
# same decks take 4.5 iterations a point throughout. The smallest current that a whole-macro row reads is
# the supply's, tens of microamperes.
TOLERANCE = ".option abstol=1e-11"


def deck(title, body, folder, trim, amplitude=1.0, harness=None):
    """A whole-macro deck: title, models and cells, the macro, the testbench and the bench's own body.
    A bench that changes the testbench passes its text as harness."""
    top = (ROOT / "spice" / "phase_adc.spice").read_text().replace("$ROOT/build/sar_cosim.vvp", logic_link(folder))
    return "\n".join([
        title,
        ngspice.preamble(),
        TOLERANCE,
        ngspice.standard_cells("sg13g2_buf_1"),
        top,
        (ROOT / "spice" / "core.spice").read_text(),
        f".param trim={int(trim)} amplitude={amplitude}",
        HARNESS.read_text() if harness is None else harness,
        body,
        ".end",
    ])


def phase_steps(phases, settle=50e-9):
    """A PWL phase node that holds phases[n] (radians) over the I/Q track of frame n + 1."""
    points = [(0.0, phases[0])]
    for number, value in enumerate(phases[1:], start=1):
        step = hold(number) + settle
        points += [(step, phases[number - 1]), (step + 10e-9, value)]
    return "vphi phi 0 pwl(" + " ".join(f"{time * 1e9:.3f}n {value:.9f}" for time, value in points) + ")"
