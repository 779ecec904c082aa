import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from phase_adc import macro, ngspice


def test_logic_link_from_many_segments_at_once(tmp_path, monkeypatch):
    logic = tmp_path / "sar_cosim.vvp"
    logic.write_text("compiled logic")
    monkeypatch.setattr(macro, "LOGIC", logic)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "sar_cosim.vvp").write_text("stale copy")

    with ThreadPoolExecutor(8) as pool:
        names = list(pool.map(lambda _: macro.logic_link(folder), range(64)))

    assert set(names) == {"./sar_cosim.vvp"}
    link = folder / "sar_cosim.vvp"
    assert link.is_symlink() and os.readlink(link) == str(logic)
    assert [path.name for path in folder.iterdir()] == ["sar_cosim.vvp"]


def test_logic_link_without_compiled_logic(tmp_path, monkeypatch):
    monkeypatch.setattr(macro, "LOGIC", tmp_path / "missing.vvp")
    with pytest.raises(ngspice.SimulationError, match="make logic"):
        macro.logic_link(tmp_path)


def test_edges_of_a_frame():
    assert macro.edge(0, 0) == pytest.approx(75e-9)
    assert macro.edge(1, 4) == pytest.approx(1325e-9)
    assert macro.edge(1, 4, True) - macro.edge(1, 4) == pytest.approx(31.25e-9)
