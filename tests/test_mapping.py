"""The mapping bench (sifta.checks.mapping) on the committed tt nominal sample: both
designs map and prove; a copy without nand2_1, an edited netlist and a failing Yosys
script fail; a bench that cannot run, or whose Yosys run times out, exits 2; the bench
maps with TERM unset or dumb."""
import io
import re

import pytest

from sifta.checks import mapping as M

from conftest import ROOT

LIB = ROOT / "liberty" / "sifta_tt_025C_1v80.lib"
EIGHT = {f"sky130_fd_sc_hd__{c}" for c in
         ("inv_1", "buf_4", "a22oi_1", "mux2i_1", "xor2_1", "maj3_1", "einvp_1", "nand2_1")}
CASES = ROOT / "tests" / "cases"


@pytest.fixture(autouse=True)
def work(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path / "run"


def bench(*args):
    out = io.StringIO()
    code = M.main(list(args), out=out)
    text = out.getvalue()
    return code, text, {k: int(v) for k, v in re.findall(r"^(\w+) = (\d+)$", text, re.M)}


def without(cell, path, source=LIB):
    """A copy of source (LIB) with one cell group cut out."""
    text = source.read_text()
    start = text.index(f'cell ("{cell}")')
    depth, i = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            break
        i += 1
    path.write_text(text[:start] + text[i + 1:])
    return path


def test_sample_maps_and_proves():
    from sifta.checks.affine import library_cells
    assert library_cells(LIB) == EIGHT
    code, text, figs = bench("--library", str(LIB))
    assert code == 0, text
    assert figs["failures"] == 0 and figs["designs"] == 2, text
    assert text.count("proved equal to the RTL") == 2
    assert figs["uses_a22oi_1"] == 1 and figs["uses_maj3_1"] == 1, text


@pytest.mark.parametrize("term", [None, "dumb"])
def test_maps_with_term_unset_or_dumb(work, monkeypatch, term):
    # a TMPDIR of 36 characters or more hung yosys-abc on such a terminal
    assert len(str(work / "tmp")) >= 36
    monkeypatch.delenv("COLUMNS", raising=False)
    if term is None:
        monkeypatch.delenv("TERM", raising=False)
    else:
        monkeypatch.setenv("TERM", term)
    # fail rather than hang without the fix
    monkeypatch.setattr(M, "YOSYS_TIMEOUT", 60)
    code, text, figs = bench("--library", str(LIB))
    assert code == 0 and figs["failures"] == 0 and figs["designs"] == 2, text


def test_yosys_past_its_timeout_fails(tmp_path, work, monkeypatch, capsys):
    sleep = tmp_path / "sleep.tcl"
    sleep.write_text("after 600000\n")
    monkeypatch.setattr(M, "YOSYS_TIMEOUT", 1)
    with pytest.raises(M.external.TimedOut, match=r"yosys -c .*sleep\.tcl.*sleep\.log"):
        M.yosys(sleep, {}, work / "sleep.log")
    monkeypatch.setattr(M, "MAP_SCRIPT", sleep)
    code, text, figs = bench("--library", str(LIB))
    assert code == 2 and not figs
    err = capsys.readouterr().err
    assert "cannot run: yosys -c" in err and "sleep.tcl" in err and "time-out" in err, err
    assert "aoi_maj.map.log" in err, err


def test_no_nand2_fails(tmp_path):
    lib = without("sky130_fd_sc_hd__nand2_1", tmp_path / "no_nand2.lib")
    code, text, figs = bench("--library", str(lib))
    assert code == 0
    assert figs["failures"] == 2 and figs["designs"] == 2, text
    assert text.count("mapping failed") == 2
    assert bench("--library", str(lib), "--strict")[0] == 1


def test_edited_netlist_fails_proof(work):
    design = ROOT / "synth" / "designs" / "aoi_maj.v"
    result = M.run_design(design, LIB, EIGHT, work)
    assert result.failure is None and "sky130_fd_sc_hd__a22oi_1" in result.cells
    netlist = work / "aoi_maj.mapped.v"
    text = netlist.read_text()
    cell = re.search(r"sky130_fd_sc_hd__a22oi_1 \S+ \(.*?\);", text, re.S).group(0)
    a2 = re.search(r"\.A2\(([^)]*)\)", cell).group(1)
    b1 = re.search(r"\.B1\(([^)]*)\)", cell).group(1)
    assert a2 != b1
    swapped = cell.replace(f".A2({a2})", f".A2({b1})").replace(f".B1({b1})", f".B1({a2})")
    netlist.write_text(text.replace(cell, swapped))
    assert M.prove(design, netlist, LIB, work).startswith("proof failed")


def test_script_errors_fail(work, monkeypatch):
    env = {"DESIGN": str(ROOT / "synth" / "designs" / "aoi_maj.v"), "TOP": "aoi_maj"}
    why = M.yosys(CASES / "mapping_error.tcl", env, work / "error.log")
    assert why and "exited 1" in why and "ERROR" in why
    why = M.yosys(CASES / "mapping_error_logged.tcl", env, work / "logged.log")
    assert why and "written by the test script" in why
    monkeypatch.setattr(M, "PROVE_SCRIPT", CASES / "mapping_no_proof.tcl")
    design = ROOT / "synth" / "designs" / "aoi_maj.v"
    assert M.run_design(design, LIB, EIGHT, work).failure.startswith("proof not decided")


def test_foreign_cells():
    assert M.foreign({"$_AND_": 1, "sky130_fd_sc_hd__inv_1": 2, "nokit_inv": 1}, EIGHT) \
        == ["$_AND_", "nokit_inv"]


def test_cannot_run(tmp_path):
    assert bench("--library", str(tmp_path / "missing.lib"))[0] == 2
    (tmp_path / "garbled.lib").write_text(LIB.read_text()[:4000])
    assert bench("--library", str(tmp_path / "garbled.lib"))[0] == 2
    assert bench("--corner", "nokit")[0] == 2
    (tmp_path / "none").mkdir()
    assert bench("--library", str(LIB), "--designs", str(tmp_path / "none"))[0] == 2


@pytest.mark.xfail(strict=True, reason="miss:lvf_mapping (signoff/pending): make lib's LVF "
                   "libraries leave out inv_1 (both corners) and nand2_1 (tt)")
def test_the_lvf_library_that_make_lib_writes_maps(tmp_path):
    # the tt nominal sample less the cells that make lib's tt LVF library leaves out
    # (2026-12-21: every cell but buf_4)
    lib = LIB
    for cell in sorted(EIGHT - {"sky130_fd_sc_hd__buf_4"}):
        lib = without(cell, tmp_path / f"{cell}.lib", lib)
    code, text, figs = bench("--library", str(lib))
    assert code == 0 and figs["failures"] == 0, text
