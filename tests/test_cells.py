"""Cell templates against the kit netlist, and the generated cells/ files."""
import dataclasses
import shutil
from collections import Counter

import pytest

from sifta.cells import (ROOT, TEMPLATES, CellError, cell_info, load_cells, main_cells,
                         match)
from sifta.kit import Kit, KitError

EIGHT = ["inv_1", "buf_4", "a22oi_1", "mux2i_1", "xor2_1", "maj3_1", "einvp_1", "nand2_1"]


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.mark.parametrize("short", EIGHT)
def test_template_matches_kit(kit, short):
    cell = "sky130_fd_sc_hd__" + short
    sized = match(TEMPLATES[cell], kit)
    sub = kit.subckt(cell)
    by_name = {d.name: d for d in sub.devices}
    assert sorted(s.kit_name for s in sized) == sorted(by_name)
    for s in sized:
        k = by_name[s.kit_name]
        assert (s.device.model, s.w, s.l) == (k.model, k.w, k.l)
    assert Counter((s.device.model, s.w, s.l) for s in sized) == \
        Counter((d.model, d.w, d.l) for d in sub.devices)


def test_widths_land_on_their_devices(kit):
    maj = {s.device.name: s.w for s in match(TEMPLATES["sky130_fd_sc_hd__maj3_1"], kit)}
    assert (maj["Xn1a"], maj["Xno"], maj["Xpo"]) == (0.42, 0.65, 1.0)
    einv = {s.device.name: s.w for s in match(TEMPLATES["sky130_fd_sc_hd__einvp_1"], kit)}
    assert (einv["Xnt"], einv["Xpt"], einv["Xpe"], einv["Xne"]) == (0.42, 0.42, 1.0, 0.65)


def test_committed_files_are_current(kit):
    assert main_cells(check=True, kit=kit) == 0


def test_changed_width_is_reported(kit, tmp_path, capsys):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    path = tmp_path / "cells" / "sky130_fd_sc_hd__a22oi_1.spice"
    text = path.read_text()
    assert "w=0.65" in text
    path.write_text(text.replace("w=0.65", "w=0.7", 1))
    assert main_cells(check=True, root=tmp_path, kit=kit) != 0
    assert "a22oi_1.spice" in capsys.readouterr().out
    assert "w=0.7" in path.read_text()  # check writes nothing


def test_moved_gate_does_not_match(kit):
    t = TEMPLATES["sky130_fd_sc_hd__a22oi_1"]
    devices = tuple(dataclasses.replace(d, g="A2") if d.name == "Xna1" else d
                    for d in t.devices)
    with pytest.raises(CellError, match="sky130_fd_sc_hd__a22oi_1"):
        match(dataclasses.replace(t, devices=devices), kit)


def test_unknown_cell_in_toml_writes_nothing(kit, tmp_path, capsys):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "cells.toml").write_text(
        '[sky130_fd_sc_hd__nocell_1]\ninputs = ["A"]\noutputs = ["Y"]\n'
        'function = {Y = "(!A)"}\nsupplies = {VPWR = "vdd", VGND = "gnd"}\n')
    assert main_cells(check=False, root=tmp_path, kit=kit) == 2
    assert "sky130_fd_sc_hd__nocell_1" in capsys.readouterr().err
    assert sorted(p.name for p in (tmp_path / "cells").iterdir()) == ["cells.toml"]


def test_cells_toml():
    cells = load_cells()
    assert sorted(cells) == sorted("sky130_fd_sc_hd__" + c for c in EIGHT)
    a22 = cells["sky130_fd_sc_hd__a22oi_1"]
    assert a22.ports == ["A1", "A2", "B1", "B2", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert a22.supplies["VPB"] == "vdd"
    einv = cell_info("sky130_fd_sc_hd__einvp_1")
    assert einv.ports == ["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"]
    assert einv.three_state == {"Z": "!TE"} and einv.function == {"Z": "(!A)"}
    assert all(not c.three_state for n, c in cells.items() if n != einv.name)
    with pytest.raises(CellError, match="sky130_fd_sc_hd__nocell_1"):
        cell_info("sky130_fd_sc_hd__nocell_1")


def test_unknown_kit():
    with pytest.raises(KitError):
        Kit("nokit")
