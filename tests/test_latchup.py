import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from phase_adc import latchup

ROOT = Path(__file__).parent.parent


def layout(tmp_path, shapes, name="case.gds"):
    """A GDS of one cell holding rectangles (layer, x1, y1, x2, y2 in um)."""
    drawn = db.Layout()
    drawn.dbu = 0.001
    cell = drawn.create_cell("case")
    for (number, x1, y1, x2, y2) in shapes:
        cell.shapes(drawn.layer(*number)).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    drawn.write(str(path))
    return path


def n_diffusion(x1, y1, x2, y2):
    return [(latchup.ACTIV, x1, y1, x2, y2)]


def p_diffusion(x1, y1, x2, y2):
    return [(latchup.ACTIV, x1, y1, x2, y2), (latchup.PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def test_strip_with_a_tie_at_one_end_reads_its_far_end(tmp_path):
    # the strip ends 24 um beyond the tie's right edge, level with it
    path = layout(tmp_path, n_diffusion(5, 0, 25, 0.5) + p_diffusion(0, 0, 1, 1))
    lu_b = latchup.measure(path)
    assert lu_b.um == pytest.approx(24.0, abs=0.01)
    assert lu_b.at[0] > 24.0


def test_strip_between_two_ties_reads_its_middle(tmp_path):
    path = layout(tmp_path, n_diffusion(5, 0, 25, 0.5) + p_diffusion(0, 0, 1, 1) + p_diffusion(29, 0, 30, 1))
    lu_b = latchup.measure(path)
    assert lu_b.um == pytest.approx(14.0, abs=0.01)
    assert 14.0 < lu_b.at[0] < 16.0


def test_diagonal_distance_is_euclidean(tmp_path):
    # the diffusion's far corner (13, 5) lies 12 um in x and 5 um in y from the tie's nearest corner (1, 0)
    path = layout(tmp_path, n_diffusion(10, 4, 13, 5) + p_diffusion(0, -1, 1, 0))
    assert latchup.measure(path).um == pytest.approx(math.hypot(12.0, 5.0), abs=0.01)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_worst_of_two_diffusions_in_either_order(tmp_path, order):
    near = n_diffusion(12.5, 0, 13, 0.5)    # its far end 12 um from the tie
    far = n_diffusion(-18, 0, -17.5, 0.5)   # its far end 18 um from the tie
    shapes = near + far if order == "near first" else far + near
    path = layout(tmp_path, shapes + p_diffusion(0, 0, 1, 1))
    assert latchup.measure(path).um == pytest.approx(18.0, abs=0.01)


def test_tie_of_the_wrong_kind_does_not_count(tmp_path):
    # a p tie inside an NWell is no substrate tie, and an n diffusion outside one is none either
    shapes = (n_diffusion(5, 0, 6, 0.5) + [(latchup.NWELL, -1, -1, 2, 2)] + p_diffusion(0, 0, 1, 1)
              + n_diffusion(0, 5, 1, 6))
    lu_b = latchup.measure(layout(tmp_path, shapes))
    assert lu_b.um == math.inf
    assert latchup.main([str(layout(tmp_path, shapes, "again.gds"))]) == 1


def test_n_diffusion_only_inside_an_nwell_has_nothing_to_judge(tmp_path):
    # an NWell tie is N+ Activ inside an NWell, outside the rule
    path = layout(tmp_path, [(latchup.NWELL, -1, -1, 7, 2)] + n_diffusion(5, 0, 6, 0.5) + p_diffusion(0, 0, 1, 1))
    assert latchup.measure(path).um is None


def printed_um(out, rule):
    return float(re.search(rf"{re.escape(rule)}: ([0-9.]+) um", out).group(1))


def test_over_the_limit_fails_and_within_passes(tmp_path, capsys):
    over = layout(tmp_path, n_diffusion(5, 0, 21.5, 0.5) + p_diffusion(0, 0, 1, 1), "over.gds")
    within = layout(tmp_path, n_diffusion(5, 0, 20.5, 0.5) + p_diffusion(0, 0, 1, 1), "within.gds")
    assert latchup.main([str(over)]) == 1
    out = capsys.readouterr().out
    assert printed_um(out, "LU.b") == pytest.approx(20.5, abs=0.01)
    assert "over 20 um" in out
    assert latchup.main([str(within)]) == 0
    out = capsys.readouterr().out
    assert printed_um(out, "LU.b") == pytest.approx(19.5, abs=0.01)
    assert "within 20 um" in out


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        latchup.measure(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all\n" * 8)
    with pytest.raises(ValueError):
        latchup.measure(path)


def test_layout_without_activ_fails(tmp_path):
    with pytest.raises(ValueError):
        latchup.measure(layout(tmp_path, [(latchup.NWELL, 0, 0, 5, 5)]))


def test_no_arguments_fails():
    assert latchup.main([]) == 2


@pytest.mark.parametrize("block", ["pvcn", "comparator"])
def test_drawn_blocks_keep_every_n_diffusion_within_20_um_of_a_substrate_tie(block):
    distance = latchup.measure(ROOT / "build" / "layout" / f"{block}.gds")
    assert distance.um is not None
    assert distance.um <= latchup.LIMIT_UM, distance
