"""Bad input gives a one-line error naming it and writes nothing."""
import os
import subprocess
import sys

from conftest import ROOT

CONFIG = (ROOT / "configs" / "sky130_tt.toml").read_text()


def _run(args, env=None, cwd=ROOT):
    e = dict(os.environ)
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", "sifta", *args], cwd=cwd, env=e,
                          capture_output=True, text=True, timeout=600)


def _config(tmp_path, name, **changes):
    text = CONFIG.replace('name = "sky130_tt"', f'name = "{name}"')
    for k, v in changes.items():
        text = text.replace(f'{k} = "', f'{k} = "{v}" #', 1)
    p = tmp_path / f"{name}.toml"
    p.write_text(text)
    return p


def _one_line(r, word):
    lines = [ln for ln in r.stderr.splitlines() if ln.strip()]
    assert r.returncode == 2, r.stderr
    assert len(lines) == 1 and word in lines[0], r.stderr


def _untouched(name, lib_before):
    assert not (ROOT / "build" / "char" / name).exists()
    lib = ROOT / "build" / "lib" / "sifta_tt_025C_1v80.lib"
    assert (lib.stat().st_mtime if lib.exists() else None) == lib_before


def _lib_mtime():
    lib = ROOT / "build" / "lib" / "sifta_tt_025C_1v80.lib"
    return lib.stat().st_mtime if lib.exists() else None


def test_unknown_cell(tmp_path):
    before = _lib_mtime()
    cfg = _config(tmp_path, "cli_unknown_cell")
    r = _run(["characterize", str(cfg), "--cells", "nosuchcell_1", "--jobs", "1"])
    _one_line(r, "nosuchcell_1")
    _untouched("cli_unknown_cell", before)


def test_nokit(tmp_path):
    before = _lib_mtime()
    cfg = _config(tmp_path, "cli_nokit", kit="nokit")
    r = _run(["characterize", str(cfg), "--jobs", "1"])
    _one_line(r, "nokit")
    _untouched("cli_nokit", before)


def _fake_kit(tmp_path, header_text):
    lib = tmp_path / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    lib.mkdir(parents=True)
    (lib / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(header_text)
    return str(tmp_path / "pdk")


def _real_header():
    from sifta.kit import Kit, _header_text
    return _header_text(Kit().lib_path("tt_025C_1v80"))[:-2]


def test_garbled_header(tmp_path):
    before = _lib_mtime()
    text = _real_header().replace("time_unit : \"1ns\";", "time_unit : \"1ns;", 1)
    root = _fake_kit(tmp_path, text + '    cell ("x") {\n    }\n}\n')
    cfg = _config(tmp_path, "cli_garbled")
    r = _run(["characterize", str(cfg), "--jobs", "1"], env={"PDK_ROOT": root})
    _one_line(r, "garbled")
    _untouched("cli_garbled", before)


def test_missing_model_file(tmp_path):
    before = _lib_mtime()
    root = _fake_kit(tmp_path, _real_header() + '    cell ("x") {\n    }\n}\n')
    cfg = _config(tmp_path, "cli_nomodels")
    r = _run(["characterize", str(cfg), "--jobs", "1"], env={"PDK_ROOT": root})
    _one_line(r, "sky130.lib.spice")
    _untouched("cli_nomodels", before)


# liberty --store and --listed
def test_liberty_store_missing_fails(tmp_path, monkeypatch, capsys):
    from sifta import cli
    monkeypatch.setattr(cli, "_store_path", lambda cfg: tmp_path / "none.sqlite")
    monkeypatch.setattr(cli, "_lib_path", lambda cfg, lvf=False: tmp_path / f"lib{lvf}.lib")
    monkeypatch.setattr(cli, "_char_dir", lambda cfg: tmp_path / "char")
    (tmp_path / "char").mkdir()
    rc = cli.main(["liberty", str(ROOT / "configs" / "sky130_tt.toml"), "--store"])
    err = capsys.readouterr().err
    assert rc == 2 and "store refused: missing" in err
    assert not (tmp_path / "libFalse.lib").exists() and not (tmp_path / "libTrue.lib").exists()


def test_listed_cells(tmp_path):
    from sifta.cli import listed_cells
    from sifta.config import load_config
    cfg = load_config(ROOT / "configs" / "sky130_tt.toml")
    p = tmp_path / "pending"
    p.write_text("# comment\n"
                 "sifta:liberty:cell_a/tt/present   left out at tt: measured\n"
                 "sifta:liberty:cell_b/ss/present   left out at ss: measured\n"
                 "sifta:liberty:cell_c/*/present    left out: measured\n"
                 "sifta:liberty:cell_d/*/present    not built yet: later\n"
                 "arc:cell_e/A->Y                   flagged\n")
    assert listed_cells(p, cfg, "sifta") == {"cell_a", "cell_c"}
    assert listed_cells(p, cfg, "sifta_lvf") == set()
    p.write_text("sifta_lvf:liberty:cell_f/tt/present   left out at tt: measured\n"
                 "sifta:liberty:cell_a/tt/present   left out at tt: measured\n")
    assert listed_cells(p, cfg, "sifta_lvf") == {"cell_f"}
    p.write_text("sifta:liberty:cell_a/tt/present\n")
    import pytest
    from sifta.checks.pending import PendingError
    with pytest.raises(PendingError):
        listed_cells(p, cfg, "sifta")


def test_excused_only_listed_and_only_for_measured_misses():
    from sifta.cli import excused_cells
    left = {"a": ["a A->Y: sensitivities flagged at 3 table entries, ..."],
            "b": ["b A->Y: sensitivities flagged at 1 table entries, ...",
                  "b B->Y: no sensitivities in the store"],
            "c": ["c A->Y: sensitivities flagged at 2 table entries, ..."],
            "e": ["e A->Y: playback missed: worst_over_bound 1.1880 (above 1) ..."],
            "f": ["f A->Y: playback missed: worst_over_bound 1.1 (above 1) ...",
                  "f B->Y: not played back (the playback file lacks it)"]}
    assert excused_cells(left, {"a", "b", "e", "f"}) == {"a", "e"}
    assert excused_cells(left, {"f", "e", "b", "a"}) == {"a", "e"}
    assert excused_cells(left, set()) == set()
    assert excused_cells({"d": []}, {"d"}) == set()
