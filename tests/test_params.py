"""sifta.params: λ read where the kit states it (vary block and AGAUSS/GAUSS tails).

The kit's own files are read where they lie; the small models set in tests/cases/params
(written in the kit's format) is copied into a fake kit root in tmp_path, and its
variants are made there by replacing one line.
"""
import shutil
from pathlib import Path

import pytest

from sifta.kit import Kit, KitError
from sifta.params import (ParamsError, cell_netlists, evaluate, main_params,
                          nominal_state, read_params)

CASES = Path(__file__).parent / "cases" / "params"
ROOT = Path(__file__).resolve().parent.parent

NFET_MC = "sw_vth0_sky130_fd_pr__nfet_01v8_mc"
PFET_MC = "sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc"


# the kit on this machine
def _expected(section):
    """(σ, nominal, unit) per parameter, from the kit's lines (process_mc_factor = 1 and
    corner_factor = 1 in both sections of sky130.lib.spice)."""
    if section == "tt":
        # parameters_fet_tt.spice: sw_polycd = {0.0+corner_factor*0.0} + ...AGAUSS(0,1.5e-09,1)
        polycd, activecd = 0.0, 0.0
        nsd, psd = 0.00135 + 1 * 0.0, 0.0007408 + 1 * 0.0
    else:
        # parameters_fet_ss.spice: sw_polycd = {0.0+corner_factor*5.5e-09},
        # sw_activecd = {0.0+corner_factor*2.25e-08},
        # sw_nsd_pw_cj = {0.00135+corner_factor*0.00019999999999999987},
        # sw_psd_nw_cj = {0.0007408+corner_factor*4.629999999999999e-05}
        polycd, activecd = 5.5e-09, 2.25e-08
        nsd, psd = 0.00135 + 0.00019999999999999987, 0.0007408 + 4.629999999999999e-05
    return {
        # models_global.spice vary lines: std=0.375e-10, 0.006, 0.009 (*process_mc_factor)
        "sw_tox_lv_mc": (0.375e-10, 0.0, "m"),
        NFET_MC: (0.006, 0.0, "V"),
        PFET_MC: (0.009, 0.0, "V"),
        # tails AGAUSS(0,1.5e-09,1), AGAUSS(0,5e-09,1): absolute σ
        "sw_polycd": (1.5e-09, polycd, "m"),
        "sw_activecd": (5e-09, activecd, "m"),
        # tails GAUSS(0,0.025,1): σ = 0.025 × the corner's braced nominal
        "sw_nsd_pw_cj": (0.025 * nsd, nsd, "F/m^2"),
        "sw_psd_nw_cj": (0.025 * psd, psd, "F/m^2"),
    }


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


@pytest.mark.parametrize("section", ["tt", "ss"])
def test_kit_lambda_as_read(kit, section):
    params = read_params(kit, section, cell_netlists(ROOT))
    want = _expected(section)
    assert [p.name for p in params] == sorted(want)
    assert len(params) == 7
    for p in params:
        sigma, nominal, unit = want[p.name]
        assert p.dist == "gauss"
        assert p.sigma == pytest.approx(sigma, rel=1e-12), p.name
        assert p.nominal == pytest.approx(nominal, rel=1e-12, abs=1e-30), p.name
        assert p.unit == unit, p.name
        # the line cited is the kit's line that states the parameter
        text = Path(p.source).read_text().splitlines()[p.line - 1]
        assert p.name in text and p.spread in text
    tails = {p.name: Path(p.source).name for p in params if "GAUSS" in p.spread}
    assert tails == {n: f"parameters_fet_{section}.spice" for n in
                     ("sw_polycd", "sw_activecd", "sw_nsd_pw_cj", "sw_psd_nw_cj")}
    assert nominal_state(params) == {p.name: p.nominal for p in params}


def test_main_params_prints_one_line_a_parameter():
    lines = []
    assert main_params(ROOT / "configs" / "sky130_ss.toml", out=lines.append) == 0
    assert len(lines) == 1 + 7
    assert lines[0].split()[:3] == ["name", "source", "dist"]
    row = next(ln for ln in lines if ln.startswith("sw_nsd_pw_cj "))
    assert "parameters_fet_ss.spice:" in row and "F/m^2" in row and "3.875e-05" in row


def test_main_params_missing_section_raises(tmp_path):
    text = (ROOT / "configs" / "sky130_tt.toml").read_text()
    cfg = tmp_path / "bad.toml"
    cfg.write_text(text.replace('model_section = "tt"', 'model_section = "nosection"'))
    with pytest.raises(ParamsError, match="nosection"):
        main_params(cfg, out=lambda line: None)


def test_nokit_refused():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_missing_section_refused(kit):
    with pytest.raises(ParamsError, match="nosection"):
        read_params(kit, "nosection", cell_netlists(ROOT))


# the models set in tests/cases/params
def _fake(tmp_path, edits=(), cell_edit=None):
    """A fake kit root (Kit's layout) from tests/cases/params; edits: (file, old, new)."""
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    shutil.copy(CASES / "sky130.lib.spice", combined)
    for name in ("models_global.spice", "models_fet.spice", "parameters_fet_tt.spice"):
        shutil.copy(CASES / name, combined / "continuous")
    for name, old, new in edits:
        path = combined / name if name.startswith("sky130") else combined / "continuous" / name
        text = path.read_text()
        assert text.count(old) == 1, old
        path.write_text(text.replace(old, new))
    cell = tmp_path / "cell.spice"
    text = (CASES / "cell.spice").read_text()
    cell.write_text(text if cell_edit is None else text.replace(*cell_edit))
    return Kit("sky130A", pdk_root=str(tmp_path)), [cell]


def test_fake_reads(tmp_path):
    kit, cells = _fake(tmp_path)
    got = {p.name: (p.sigma, p.nominal, p.unit, p.line) for p in read_params(kit, "tt", cells)}
    # process_mc_factor=2, corner_factor=1 (sky130.lib.spice of the case)
    nsd = 0.00135 + 0.0002
    assert got == {
        "sw_activecd": (pytest.approx(2 * 5e-09), 0.0, "m", 4),           # tail only
        "sw_nsd_pw_cj": (pytest.approx(2 * 0.025 * nsd), pytest.approx(nsd), "F/m^2", 6),
        "sw_polycd": (pytest.approx(2 * 1.5e-09), pytest.approx(5.5e-09), "m", 3),
        "sw_tox_lv_mc": (pytest.approx(2 * 0.375e-10), 0.0, "m", 27),
        NFET_MC: (pytest.approx(2 * 0.006), 0.0, "V", 31),
    }
    # not in λ: sw_rfake (lnorm, named only in a comment line of the card),
    # the pfet's lnorm parameter (the cell uses no pfet), sw_u0_* (not varied)


def test_fake_referenced_lnorm_refused(tmp_path):
    kit, cells = _fake(tmp_path, [("models_global.spice",
                                   f"{NFET_MC}          dist=gauss", f"{NFET_MC} dist=lnorm")])
    with pytest.raises(ParamsError, match=f"{NFET_MC}.*lnorm"):
        read_params(kit, "tt", cells)


def test_fake_devices_come_from_the_cell_netlist(tmp_path):
    # the same models set: a pfet in the cell brings in its lnorm parameter, refused
    kit, cells = _fake(tmp_path, cell_edit=(
        ".ends", "Xp Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends"))
    with pytest.raises(ParamsError, match="sw_vth0_sky130_fd_pr__pfet_01v8_mc.*lnorm"):
        read_params(kit, "tt", cells)


def test_fake_lognormal_tail_refused(tmp_path):
    kit, cells = _fake(tmp_path, [("parameters_fet_tt.spice",
                                   "AGAUSS(0,5e-09,1)", "EXP(AGAUSS(0,5e-09,1))")])
    with pytest.raises(ParamsError, match="sw_activecd.*lognormal"):
        read_params(kit, "tt", cells)


def test_fake_varied_name_absent_from_include_refused(tmp_path):
    kit, cells = _fake(tmp_path, [("models_global.spice", "*          vary sw_rfake",
                                   "*          vary sw_gone_mc dist=gauss std=0.01\n"
                                   "*          vary sw_rfake")])
    with pytest.raises(ParamsError, match="sw_gone_mc.*absent"):
        read_params(kit, "tt", cells)


def test_fake_tailed_file_not_in_include_refused(tmp_path):
    # the section no longer includes the parameter file: sw_polycd, varied and
    # referenced by the card, is defined nowhere in the model include
    kit, cells = _fake(tmp_path, [("sky130.lib.spice",
                                   ".include continuous/parameters_fet_tt.spice\n", "")])
    with pytest.raises(ParamsError, match="sw_polycd.*absent"):
        read_params(kit, "tt", cells)


def test_fake_missing_file_refused(tmp_path):
    kit, cells = _fake(tmp_path)
    (kit.combined / "continuous" / "parameters_fet_tt.spice").unlink()
    with pytest.raises(ParamsError, match="parameters_fet_tt.spice.*missing"):
        read_params(kit, "tt", cells)


def test_fake_missing_cell_netlist_refused(tmp_path):
    kit, _ = _fake(tmp_path)
    with pytest.raises(ParamsError, match="nocell.spice"):
        read_params(kit, "tt", [tmp_path / "nocell.spice"])


@pytest.mark.parametrize("old, new, match", [
    ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_gone", "sky130_fd_pr__nfet_gone"),
    ("Y A VGND VNB sky130_fd_pr__nfet_01v8 ", "", "names no model"),
])
def test_fake_cell_device_garbled_refused(tmp_path, old, new, match):
    kit, cells = _fake(tmp_path, cell_edit=(old, new))
    with pytest.raises(ParamsError, match=match):
        read_params(kit, "tt", cells)


@pytest.mark.parametrize("std, ok", [
    ("1.5000000005e-9", True),    # 3.3e-10 relative: within 1e-9
    ("1.500000003e-9", False),    # 2e-9 relative: just past
    ("1.6e-9", False),
])
def test_fake_both_places_must_agree(tmp_path, std, ok):
    kit, cells = _fake(tmp_path, [("models_global.spice", "std=1.5e-9*process_mc_factor",
                                   f"std={std}*process_mc_factor")])
    if ok:
        p = {p.name: p for p in read_params(kit, "tt", cells)}["sw_polycd"]
        assert p.spread == "AGAUSS(0,1.5e-09,1)" and p.line == 3   # the tail's σ
    else:
        with pytest.raises(ParamsError,
                           match=r"sw_polycd.*parameters_fet_tt.spice:3.*models_global.spice:28"):
            read_params(kit, "tt", cells)


@pytest.mark.parametrize("std, match", [
    ("0.006*no_such_factor", "no_such_factor"),           # unknown name
    ("0.006*(process_mc_factor", "missing '\\)'"),         # garbled
    ("0.006*process_mc_factor*2e", "2e"),                 # garbled number
    ("0*process_mc_factor", "not positive"),              # σ = 0
    ("-0.006*process_mc_factor", "not positive"),         # σ < 0
])
def test_fake_bad_std_refused(tmp_path, std, match):
    kit, cells = _fake(tmp_path, [("models_global.spice", "std=0.006*process_mc_factor",
                                   f"std={std}")])
    with pytest.raises(ParamsError, match=match):
        read_params(kit, "tt", cells)


def test_fake_unknown_kind_refused(tmp_path):
    # sw_u0_* is referenced by the card (u0); given a tail it is varied, of no known unit
    kit, cells = _fake(tmp_path, [("parameters_fet_tt.spice", "{1.0+corner_factor*-0.02}",
                                   "{1.0+corner_factor*-0.02} + process_mc_factor*"
                                   "MC_PR_SWITCH*AGAUSS(0,0.01,1)")])
    with pytest.raises(ParamsError, match="sw_u0_sky130_fd_pr__nfet_01v8.*unknown kind"):
        read_params(kit, "tt", cells)


# the evaluator
def _names(name):
    if name == "a":
        return 2.0
    raise ParamsError(f"unknown name {name}")


@pytest.mark.parametrize("text, value", [
    ("1.5e-9*a", 3e-9), ("2+3*a", 8.0), ("(2+3)*a", 10.0), ("-a**2", -4.0),
    ("2**-1", 0.5), ("10n/a", 5e-9), ("1meg", 1e6), ("4.148E-09", 4.148e-9),
    ("0.00135+a*0.0002", 0.00175),
])
def test_evaluate(text, value):
    assert evaluate(text, _names) == pytest.approx(value, rel=1e-15)


@pytest.mark.parametrize("text, match", [
    ("1.5e-9*b", "unknown name b"), ("1.5e-9*", "unexpected end"), ("(1", "missing"),
    ("1 2", "unexpected"), ("2x", "not understood"), ("sqrt(4)", "sqrt"),
    ("1/0", "division by zero"), ("", "empty"), ("1;2", "not understood"),
    ("__import__('os')", "not understood"), ("a(2)", "not supported"),
])
def test_evaluate_refuses(text, match):
    with pytest.raises(ParamsError, match=match):
        evaluate(text, _names)
