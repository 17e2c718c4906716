"""The header bench (sifta.checks.header) on the committed samples and on copies of them
with one attribute changed."""

import pytest

from sifta.checks import header as H

from conftest import ROOT

TT = ROOT / "liberty" / "sifta_tt_025C_1v80.lib"
SS_LVF = ROOT / "liberty" / "sifta_ss_100C_1v60_lvf.lib"


@pytest.fixture(autouse=True)
def no_signoff_corner(monkeypatch):
    for var in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(var, raising=False)


def run(capsys, path, *extra, corner="tt"):
    rc = H.main(["--corner", corner, "--library", str(path), *extra])
    captured = capsys.readouterr()
    return rc, captured.out, captured.err


def figure(out, name):
    lines = [line for line in out.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1, out
    return int(lines[0].split(" = ")[1])


def variant(tmp_path, old, new, source=TT):
    """A copy of a sample with one piece of text, found exactly once, replaced."""
    text = source.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


# committed samples
def test_samples_match(capsys):
    for path, corner, extra in ((TT, "tt", ()), (SS_LVF, "ss", ("--lvf",))):
        rc, out, _ = run(capsys, path, *extra, corner=corner)
        assert rc == 0
        assert figure(out, "mismatches") == 0
        assert figure(out, "attributes") == 34


# numbers
def test_threshold_just_past_equality(capsys, tmp_path):
    path = variant(tmp_path, "input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 50.0001;")
    rc, out, _ = run(capsys, path)
    assert rc == 0 and figure(out, "mismatches") == 1
    assert 'mismatch input_threshold_pct_rise: written 50.0001, kit 50.0' in out
    assert H.main(["--corner", "tt", "--library", str(path), "--strict"]) == 1


def test_threshold_inside_print_precision(capsys, tmp_path):
    path = variant(tmp_path, "input_threshold_pct_rise : 50;",
                   "input_threshold_pct_rise : 50.0000000001;")
    rc, out, _ = run(capsys, path, "--strict")
    assert rc == 0 and figure(out, "mismatches") == 0


def test_numbers_both_orders():
    assert not H.same("nom_voltage", 50.0, 50.0001)
    assert not H.same("nom_voltage", 50.0001, 50.0)
    assert H.same("nom_voltage", 50.0, 50.0000000001)
    assert H.same("nom_voltage", 50.0000000001, 50.0)
    assert not H.same("nom_voltage", 1.8, "1.8V")
    assert not H.same("delay_model", "table_lookup", "table_lookup ")


# units
def test_time_unit_by_scale(capsys, tmp_path):
    same = variant(tmp_path, 'time_unit : "1ns";', 'time_unit : "1000ps";')
    rc, out, _ = run(capsys, same)
    assert rc == 0 and figure(out, "mismatches") == 0
    other = variant(tmp_path, 'time_unit : "1ns";', 'time_unit : "1ps";')
    rc, out, _ = run(capsys, other)
    assert figure(out, "mismatches") == 1
    assert 'mismatch time_unit: written "1ps", kit "1ns"' in out


def test_capacitive_load_unit_forms(capsys, tmp_path):
    for text, count in (("capacitive_load_unit (1000, ff);", 0),
                        ('capacitive_load_unit ("1pf");', 0),
                        ("capacitive_load_unit (1, ff);", 1)):
        path = variant(tmp_path, "capacitive_load_unit (1, pf);", text)
        rc, out, _ = run(capsys, path)
        assert rc == 0 and figure(out, "mismatches") == count, text


def test_unit_values():
    assert H.unit_value("1ns", "s") == pytest.approx(1e-9, rel=1e-15)
    assert H.unit_value("1kohm", "ohm") == 1e3
    assert H.unit_value([1000, "ff"], "f") == pytest.approx(1e-12, rel=1e-15)
    assert H.unit_value("1nW", "s") is None
    assert H.unit_value("fast", "s") is None
    assert H.unit_value("0ns", "s") is None
    with pytest.raises(H.HeaderError, match="not understood"):
        H.same("time_unit", "soon", "1ns")


# attributes missing on either side
def test_absent_on_either_side(capsys, tmp_path):
    path = variant(tmp_path, "  nom_voltage : 1.8;\n", "")
    rc, out, _ = run(capsys, path)
    assert figure(out, "mismatches") == 1
    assert "mismatch nom_voltage: written (absent), kit 1.8" in out
    path = variant(tmp_path, "  nom_voltage : 1.8;\n",
                   "  nom_voltage : 1.8;\n  default_max_capacitance : 0.5;\n")
    rc, out, _ = run(capsys, path)
    assert figure(out, "mismatches") == 1 and figure(out, "attributes") == 35
    assert "mismatch default_max_capacitance: written 0.5, kit (absent)" in out


def test_nothing_compared_fails():
    with pytest.raises(H.HeaderError, match="nothing compared"):
        H.compare({}, {}, set())
    with pytest.raises(H.HeaderError, match="lacks time_unit"):
        H.compare({}, {}, {"time_unit"})


# inputs that cannot be judged
def test_missing_and_garbled_files_fail(capsys, tmp_path):
    rc, _, err = run(capsys, tmp_path / "none.lib")
    assert rc == 2 and "cannot run" in err and "missing" in err
    path = tmp_path / "cut.lib"
    path.write_text(TT.read_text().split("  nom_voltage")[0])
    rc, _, err = run(capsys, path)
    assert rc == 2 and "cannot be parsed" in err
    path = variant(tmp_path, 'time_unit : "1ns";', 'time_unit : "1ns" : 2;')
    rc, _, err = run(capsys, path)
    assert rc == 2 and "cannot be parsed" in err
    path = variant(tmp_path, "  nom_voltage : 1.8;\n", "  nom_voltage : 1.8;\n  nom_voltage : 1.8;\n")
    rc, _, err = run(capsys, path)
    assert rc == 2 and "given twice" in err


def test_foreign_library_name_fails(capsys, tmp_path):
    path = variant(tmp_path, "library (sifta_tt_025C_1v80)", "library (nokit_tt_025C_1v80)")
    rc, _, err = run(capsys, path)
    assert rc == 2 and "not sifta_tt_025C_1v80" in err
    rc, _, err = run(capsys, TT, "--lvf")
    assert rc == 2 and "not sifta_tt_025C_1v80_lvf" in err
    rc, _, err = run(capsys, TT, corner="nokit")
    assert rc == 2 and "no configuration" in err


def test_corner_facts_must_match(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.6")
    rc, _, err = run(capsys, TT)
    assert rc == 2 and "SIGNOFF_VDD" in err
