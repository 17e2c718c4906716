"""A nominal and an LVF library a corner: the LVF library's cell groups are the nominal
one's plus their ocv_sigma tables, and a cell with a flagged group stays in the nominal
library only, named by the command's exit."""
import copy
import json

import pytest

from conftest import ROOT
from sifta import cli
from sifta.cells import load_cells
from sifta.characterize import fingerprint
from sifta.grid import load_grid
from sifta.config import load_config
from sifta.kit import Kit
from sifta.liberty import (LibertyError, group_name, read_library, same_cell_groups,
                           write_library)
from sifta.lvf import group_sigmas, library_lvf
from sifta.sensitivity import noise_at
from test_lvf import CELL, make_store, result

BUF = "sky130_fd_sc_hd__buf_4"
CONFIG = ROOT / "configs" / "sky130_tt.toml"


def buf_result():
    """inv_1's made-up result as buf_4's: another cell with other values."""
    r = copy.deepcopy(result())
    r["cell"] = BUF
    r["arcs"][0].update(pin="X", timing_sense="positive_unate")
    for rows in r["arcs"][0]["tables"].values():
        for row in rows:
            row[:] = [v * 1.5 for v in row]
    return r


def buf_store(flag=None):
    st = make_store(flag=flag)
    for e in st.entries:
        e["cell"], e["arc"] = BUF, "A->X"
        e["x0"] *= 1.5
    return st


def groups(flag_inv=None):
    g = group_sigmas(make_store(flag=flag_inv))
    g.update(group_sigmas(buf_store()))
    return g


@pytest.fixture(scope="module")
def kit():
    return Kit()


def _write_pair(tmp_path, kit, results, lvf_results, lvf):
    header = kit.header("tt_025C_1v80")
    name = "sifta_tt_025C_1v80"
    for r in results + lvf_results:
        r["library"] = name
    nominal = write_library(tmp_path / "n.lib", header, name, results, load_cells(), kit, "t")
    built = write_library(tmp_path / "l.lib", header, name, lvf_results, load_cells(), kit,
                          "t", lvf, title=name + "_lvf")
    return nominal, built


def _strip(group):
    group.groups = [_strip(g) for g in group.groups
                    if not g.group_name.startswith("ocv_sigma_")]
    return group


def test_lvf_cell_groups_equal_the_nominal_ones(tmp_path, kit):
    lvf, left = library_lvf([result(), buf_result()], groups(), 1e-9, 1e-12, noise_at)
    assert not left
    nominal, built = _write_pair(tmp_path, kit, [result(), buf_result()],
                                 [result(), buf_result()], lvf)
    same_cell_groups(nominal, built)
    # the same, written out: read back, sigma tables and their template removed
    a, b = read_library(nominal), read_library(built)
    assert "ocv_sigma_cell_fall" in str(b) and "ocv_sigma" not in str(a)
    cells_a = {group_name(g): str(g) for g in a.get_groups("cell")}
    cells_b = {group_name(g): str(_strip(g)) for g in b.get_groups("cell")}
    assert cells_a == cells_b and set(cells_a) == {CELL, BUF}
    plain = [str(t) for t in b.get_groups("lu_table_template")
             if "sigma" not in group_name(t)]
    assert plain == [str(t) for t in a.get_groups("lu_table_template")]


def test_a_cell_only_in_the_lvf_library_fails(tmp_path, kit):
    lvf, _ = library_lvf([result(), buf_result()], groups(), 1e-9, 1e-12, noise_at)
    nominal, built = _write_pair(tmp_path, kit, [result()], [result(), buf_result()], lvf)
    with pytest.raises(LibertyError, match=f"cell {BUF} is not in the nominal library"):
        same_cell_groups(nominal, built)


def test_a_changed_nominal_value_fails(tmp_path, kit):
    lvf, _ = library_lvf([result()], groups(), 1e-9, 1e-12, noise_at)
    other = result()
    other["arcs"][0]["tables"]["cell_fall"][2][3] *= 1.001
    nominal, built = _write_pair(tmp_path, kit, [other], [result()], lvf)
    with pytest.raises(LibertyError, match=f"cell {CELL} differs"):
        same_cell_groups(nominal, built)
    with pytest.raises(LibertyError, match="no nominal library"):
        same_cell_groups(None, built)
    (tmp_path / "bad.lib").write_text("library (x) {\n  cell (")
    with pytest.raises(LibertyError, match="cannot be parsed"):
        same_cell_groups(tmp_path / "bad.lib", built)


@pytest.fixture
def command(tmp_path, monkeypatch):
    """sifta liberty on made-up results of inv_1 and buf_4, with today's fingerprints,
    and a made-up store in place of build/store."""
    cfg = load_config(CONFIG)
    grid = load_grid()
    cells = load_cells()
    char = tmp_path / "char"
    char.mkdir()
    for r in (result(), buf_result()):
        r["library"] = cfg.library
        r["fingerprint"] = fingerprint(cfg, cells[r["cell"]], grid)
        (char / f"{r['cell']}.json").write_text(json.dumps(r))
    monkeypatch.setattr(cli, "_char_dir", lambda c: char)
    monkeypatch.setattr(cli, "_lib_path",
                        lambda c, lvf=False: tmp_path / ("lvf.lib" if lvf else "nominal.lib"))
    state = {}
    monkeypatch.setattr(cli, "store_lvf",
                        lambda c, k, h, results, wanted, playback=None, montecarlo=None: library_lvf(
                            results, state["groups"], h.time_unit_s, h.cap_unit_f, noise_at,
                            wanted))

    def run(flag, *extra):
        state["groups"] = groups(flag)
        return cli.main(["liberty", str(CONFIG), "--cells", CELL, BUF, "--store", *extra])
    return tmp_path, run


def test_flagged_cell_stays_in_the_nominal_library_only(command, capsys):
    tmp_path, run = command
    rc = run(("cell_fall", 3, 1))
    err = capsys.readouterr().err
    assert rc == 1
    assert f"left out of sifta_tt_025C_1v80_lvf: {CELL} A->Y: sensitivities flagged" in err
    assert f"sifta_tt_025C_1v80_lvf: 1 cell(s) left out: {CELL}" in err
    names = lambda p: {group_name(g) for g in read_library(p).get_groups("cell")}  # noqa: E731
    assert names(tmp_path / "nominal.lib") == {CELL, BUF}
    assert names(tmp_path / "lvf.lib") == {BUF}
    assert "ocv_sigma" not in (tmp_path / "nominal.lib").read_text()
    # nothing flagged: both libraries hold both cells, and the command passes
    assert run(None) == 0
    assert names(tmp_path / "lvf.lib") == {CELL, BUF}


def test_listed_miss_does_not_fail_and_other_rows_do(command, capsys, tmp_path):
    _, run = command
    pending = tmp_path / "pending"
    pending.write_text(f"sifta_lvf:liberty:{CELL}/tt/present  left out at tt: flagged, measured\n")
    assert run(("cell_fall", 3, 1), "--listed", str(pending)) == 0
    assert "listed in" in capsys.readouterr().err
    for row in (f"sifta_lvf:liberty:{CELL}/tt/present  not built yet: inverter",
                f"sifta_lvf:liberty:{CELL}/ss/present  left out at ss: measured",
                f"sifta:liberty:{CELL}/tt/present  left out at tt: measured"):
        pending.write_text(row + "\n")
        assert run(("cell_fall", 3, 1), "--listed", str(pending)) == 1, row


def test_without_store_no_lvf_library_stands(command):
    tmp_path, run = command
    assert run(None) == 0 and (tmp_path / "lvf.lib").is_file()
    assert cli.main(["liberty", str(CONFIG), "--cells", CELL, BUF]) == 0
    assert (tmp_path / "nominal.lib").is_file() and not (tmp_path / "lvf.lib").exists()


def test_an_lvf_library_unlike_the_nominal_one_is_removed(command, monkeypatch):
    tmp_path, run = command

    def refuse(nominal, built):
        raise LibertyError("made up by the test: the cell groups differ")
    monkeypatch.setattr(cli, "same_cell_groups", refuse)
    assert run(None) == 2
    assert (tmp_path / "nominal.lib").is_file() and not (tmp_path / "lvf.lib").exists()
