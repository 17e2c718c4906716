"""OpenSTA on the path check's chains (sifta.checks.pathsta, sifta.checks.path --sta): sta/path.tcl's
report read and refused, the figure and the written deck's agreement against their bounds,
the SDC, the cells' form that write_path_spice reads, OpenSTA's statistical lines, and the
tied chain's run at nominal against a sum of its stages' table values worked out here."""
import dataclasses
import re

import pytest

from sifta import measure
from sifta.checks import pathsta as S
from sifta.cells import load_cells
from sifta.chain import chain_deck, edge_run, read_chains, run_edge, stages
from sifta.checks import path as bench
from sifta.config import check_config, load_config
from sifta.liberty import nominal_groups, pin_capacitances, sigma_groups
from sifta.path import stage_arc

from conftest import ROOT

TT_LIB = ROOT / "liberty" / "sifta_tt_025C_1v80.lib"
TT_LVF = ROOT / "liberty" / "sifta_tt_025C_1v80_lvf.lib"
CHAINS = ROOT / "configs" / "chains.toml"


@pytest.fixture(scope="module")
def chains():
    infos = load_cells()
    return infos, read_chains(CHAINS, infos)


def _report(chain, edge, folder, loads=None, extra=None):
    sdc = folder / f"{chain.name}_{edge}.sdc"
    sdc.write_text(S.sdc_text(chain, edge, loads or chain.loads, "sky130_tt"))
    return S.run_sta(S.PATH_SCRIPT, TT_LIB, chain, sdc, edge, extra)


@pytest.fixture(scope="module")
def reports(chains, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sta")
    _, cs = chains
    return {(n, e): _report(c, e, folder) for n, c in cs.items() for e in ("rise", "fall")}


# the report
@pytest.mark.parametrize("name", ["distinct", "close", "tied"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_report_read_on_each_chain(chains, reports, name, edge):
    infos, cs = chains
    paths = S.parse_report(reports[(name, edge)], cs[name], edge)
    assert sorted(paths) == sorted(cs[name].outputs)
    S.check_edges(paths, cs[name], infos, edge)
    assert all(0 < p.arrival < 2e-9 for p in paths.values())
    if name == "tied":
        assert paths["X"].through == ("u1", "u2", "u3", "u4", "u5", "u6")
    if name == "distinct":
        # the later branch: buf_4, xor2_1, maj3_1's A
        assert paths["X"].through == ("u1", "u2", "u3")


def test_report_without_its_section_fails(chains, reports):
    _, cs = chains
    text = reports[("tied", "rise")]
    for cut in ("path_sta end", "path_sta path_tied rise from IN"):
        with pytest.raises(S.StaError, match="lacks its section"):
            S.parse_report(text.replace(cut, ""), cs["tied"], "rise")
    with pytest.raises(S.StaError, match="lacks its section"):
        S.parse_report(text, cs["tied"], "fall")


def test_report_with_an_unreadable_line_fails(chains, reports):
    _, cs = chains
    text = reports[("tied", "rise")].replace("Path Type: max", "Path Type: max\nWarning: odd", 1)
    with pytest.raises(S.StaError, match="cannot be read"):
        S.parse_report(text, cs["tied"], "rise")


def test_report_without_its_arrival_line_fails(chains, reports):
    _, cs = chains
    text = re.sub(r"\n\s+\S+\s+data arrival time", "", reports[("tied", "rise")])
    with pytest.raises(S.StaError, match="arrival"):
        S.parse_report(text, cs["tied"], "rise")


def test_path_that_does_not_end_where_the_chain_ends_fails(chains, reports):
    _, cs = chains
    # the tied chain's endpoint renamed: the path ends on another net
    text = reports[("tied", "rise")].replace("Endpoint: X", "Endpoint: n5").replace(
        " X (out)", " n5 (out)")
    with pytest.raises(S.StaError, match="not at the chain's outputs"):
        S.parse_report(text, cs["tied"], "rise")
    # the close chain with one of its two paths gone
    text = reports[("close", "rise")]
    second = text.index("Startpoint:", text.index("Startpoint:") + 1)
    cut = text[:second] + "path_sta end\n"
    with pytest.raises(S.StaError, match="not at the chain's outputs"):
        S.parse_report(cut, cs["close"], "rise")


def test_path_on_the_other_edge_fails(chains, reports):
    infos, cs = chains
    text = reports[("tied", "rise")].replace("path_sta path_tied rise", "path_sta path_tied fall")
    with pytest.raises(S.StaError, match="starts"):
        S.parse_report(text, cs["tied"], "fall")
    paths = S.parse_report(reports[("tied", "rise")], cs["tied"], "rise")
    flipped = {o: dataclasses.replace(p, edge="rise" if p.edge == "fall" else "fall")
               for o, p in paths.items()}
    with pytest.raises(S.StaError, match="logic moves it"):
        S.check_edges(flipped, cs["tied"], infos, "rise")


def test_path_delay_is_the_later_output_in_both_orders():
    a = S.StaPath("Y1", "fall", 180e-12, ("p1_inv",))
    b = S.StaPath("Y2", "rise", 190e-12, ("q1_buf",))
    for paths in ({"Y1": a, "Y2": b}, {"Y2": b, "Y1": a}):
        assert S.latest(paths) is b
    with pytest.raises(S.StaError, match="no path"):
        S.latest({})


# figures
def _sfig(pct, name="tied", edge="rise", written_pct=None):
    spice = 500e-12
    w = None if written_pct is None else spice * (1 + written_pct / 100)
    return bench.StaFigure(name, edge, spice * (1 + pct / 100), spice, "u1", w)


@pytest.mark.parametrize("pct, miss", [(9.99, False), (-10.01, True), (10.01, True)])
def test_sta_figure_just_inside_and_past_the_bound(pct, miss):
    worst = {"sta_error_pct": bench.sta_worst([_sfig(pct)]).error_pct}
    assert worst["sta_error_pct"] == pytest.approx(abs(pct), rel=1e-9)
    assert bench.misses(worst) == (["sta_error_pct"] if miss else [])


def test_sta_worst_chain_in_both_orders():
    a, b = _sfig(3.0, name="distinct"), _sfig(-7.0, name="close")
    for figs in ([a, b], [b, a]):
        assert bench.sta_worst(figs).chain == "close"
    with pytest.raises(Exception, match="no chain"):
        bench.sta_worst([])


@pytest.mark.parametrize("pct, miss", [(1.99, False), (-2.01, True)])
def test_written_deck_just_inside_and_past_two_percent(pct, miss):
    figs = [_sfig(1.0, written_pct=pct), _sfig(1.0, name="close")]
    assert [f.chain for f in bench.written_miss(figs)] == (["tied"] if miss else [])


# the SDC
def test_sdc_holds_the_deck_settings(chains):
    _, cs = chains
    text = S.sdc_text(cs["distinct"], "fall", {"X": 2e-15}, "sky130_tt")
    assert text.splitlines()[0].startswith("# generated by")
    assert "set_input_transition 0.03 [get_ports IN]" in text
    assert "set_load 0.002 [get_ports X]" in text
    assert "set_case_analysis 1 [get_ports C]" in text
    text = S.sdc_text(cs["close"], "rise", {"Y1": 43.14e-15, "Y2": 10e-15}, "sky130_tt")
    assert "set_load 0.04314 [get_ports Y1]" in text and "set_load 0.01 [get_ports Y2]" in text


# the written deck
DECK = """* Path from IN ^ to X v
.include "models.spice"
.include "path_1.subckt"
.tran 1e-13 7.65e-10
v1 IN 0 pwl(
+0.000e+00 0.000e+00
+5.000e-11 1.800e+00
+)
xstage1 IN u1/A stage1
.subckt stage1 IN u1/A
R1 IN u1/A 1.000e-04
R2 u1/A u9/B 2.5
.ends
.end
"""


class _Th:
    def input_level(self, edge):
        return 0.9

    def output_level(self, edge):
        return 0.9


def test_written_deck_gains_load_temperature_step_and_measure():
    text = S.written_deck(DECK, "X", "fall", "rise", "IN", 5e-15, _Th(), 25.0, "reltol=1e-3",
                          6e-13)
    lines = text.splitlines()
    assert ".tran 1e-13 7.65e-10 0 6e-13" in lines
    assert "c_sifta_load X 0 5e-15" in lines and ".temp 25" in lines
    assert ".options reltol=1e-3" in lines
    assert (".meas tran path_delay TRIG v(IN) VAL=0.9 RISE=1 TARG v(X) VAL=0.9 FALL=1"
            in lines)
    assert lines[-1] == ".end" and lines.index(".temp 25") < lines.index(".end")
    # the net short raised, another resistor kept
    assert "R1 IN u1/A 0.01" in lines and "R2 u1/A u9/B 2.5" in lines


@pytest.mark.parametrize("cut, match", [(".tran 1e-13 7.65e-10\n", "tran"),
                                        ("v1 IN 0 pwl(\n", "pwl source"),
                                        (".end\n", ".end")])
def test_written_deck_without_its_parts_refused(cut, match):
    with pytest.raises(S.StaError, match=match):
        S.written_deck(DECK.replace(cut, ""), "X", "fall", "rise", "IN", 5e-15, _Th(), 25.0,
                       "", 6e-13)


def test_trig_targ_measure_read_and_garbled_refused():
    from sifta.checks.tristate import TristateError, read_measures
    line = "path_delay          =  5.724625e-10 targ=  5.974625e-10 trig=  2.500000e-11\n"
    assert read_measures(line, "log", ("path_delay",)) == {"path_delay": 5.724625e-10}
    for bad, match in ((line.replace("trig=", "trog="), "cannot be read"),
                       (line + line, "twice"), ("", "no result"),
                       ("path_delay failed\n" + line, "failed")):
        with pytest.raises(TristateError, match=match):
            read_measures(bad, "log", ("path_delay",))


def test_form_is_read_by_write_path_spice_and_the_cells_are_not(chains, tmp_path):
    _, cs = chains
    models = tmp_path / "models.spice"
    models.write_text("* models\n")
    out = _report(cs["tied"], "rise", tmp_path, extra={
        "SPICE": str(tmp_path / "tied"), "SUBCKTS": str(S.SUBCKTS), "MODELS": str(models)})
    assert "path_sta spice" in out
    written = (tmp_path / "tied_1.subckt").read_text()
    assert ".subckt sky130_fd_pr__nfet_01v8__w0p65_l0p15 d g s b" in written
    assert ".subckt sky130_fd_sc_hd__maj3_1 " in written
    # the cells as cells/ holds them: write_path_spice takes l=0.15 for a subcircuit
    plain = tmp_path / "plain.spice"
    plain.write_text("".join((ROOT / "cells" / f"{c}.spice").read_text()
                             for c in load_cells()))
    with pytest.raises(S.StaError, match="exited 1"):
        _report(cs["tied"], "rise", tmp_path, extra={
            "SPICE": str(tmp_path / "plain"), "SUBCKTS": str(plain), "MODELS": str(models)})
    log = (tmp_path / "tied_rise.path.log").read_text()
    assert "Error: 1605" in log and "is missing definitions for" in log


# the statistical path
def test_arcs_without_sigma_are_named(chains):
    infos, cs = chains
    sigma = sigma_groups(TT_LVF, "sifta_tt_025C_1v80_lvf")
    lack = S.lacking_sigma(cs["distinct"], infos, "rise", sigma)
    # CI's tt sample carries sigma on buf_4 alone among the chain's cells
    assert any("u2 xor2_1" in x for x in lack) and any("u3 maj3_1" in x for x in lack)
    assert not any("buf_4" in x for x in lack)


def test_statistical_lines_refused_when_garbled(chains):
    _, cs = chains
    good = "ssta X rise 0.5 0.01 fall 0.6 0.02\n"
    got = S.parse_pocv(good, cs["tied"])
    assert got["X"]["fall"] == pytest.approx((0.6e-9, 0.02e-9))
    for bad, match in ((good + good, "twice"), ("ssta X rise 0.5 fall 0.6 0.02\n", "cannot"),
                       ("nothing\n", "not the chain's")):
        with pytest.raises(S.StaError, match=match):
            S.parse_pocv(bad, cs["tied"])


# the nominal run against its tables' sum
def _bilinear(i1, i2, v, x, y):
    def seg(axis, q):
        k = max(0, min(len(axis) - 2, sum(1 for a in axis if a <= q) - 1))
        return k, (q - axis[k]) / (axis[k + 1] - axis[k])
    i, fx = seg(list(i1), x)
    j, fy = seg(list(i2), y)
    return ((1 - fx) * (1 - fy) * v[i][j] + fx * (1 - fy) * v[i + 1][j]
            + (1 - fx) * fy * v[i][j + 1] + fx * fy * v[i + 1][j + 1])


def test_tied_chain_at_nominal_against_its_table_sum(chains):
    infos, cs = chains
    chain = cs["tied"]
    tables = nominal_groups(TT_LIB, "sifta_tt_025C_1v80")
    caps = pin_capacitances(TT_LIB, "sifta_tt_025C_1v80")
    sts, moving, _ = stages(chain, infos, "rise")
    # each stage: delay and slew from its tables at the carried slew and its net's load
    total, slew, ops = 0.0, chain.slew, []
    for k, st in enumerate(sts):
        _, arc, _ = stage_arc(infos, st)
        g = tables[(st.cell, arc.key)]["tables"]
        d, s = (("cell_rise", "rise_transition") if st.out_edge == "rise"
                else ("cell_fall", "fall_transition"))
        load = (caps[(sts[k + 1].cell, sts[k + 1].pin)][moving[st.out_net]]
                if k + 1 < len(sts) else chain.loads["X"])
        total += _bilinear(*g[d], slew, load)
        ops.append((slew, load, st.in_edge))
        slew = _bilinear(*g[s], slew, load)
    cfg = load_config(ROOT / "configs" / "sky130_tt.toml")
    kit, header = check_config(cfg)
    th = measure.Thresholds(header, header.vdd)
    from sifta.session import Session
    session = Session(chain_deck(chain, infos, cfg, kit.model_include(cfg.model_section, None),
                                 header.vdd), chain.name)
    try:
        r = run_edge(session, th, chain.input, chain.outputs,
                     edge_run(th, chain, "rise", chain.loads, ops, moving))
    finally:
        session.close()
    run = r["delay_X"]
    # the six tables' sum lies within the path bound of the run, and far from half or twice
    assert abs(total - run) / run < 0.10, (total, run)
    assert 0.5 < total / run < 2.0


def test_statistical_path_without_its_lvf_library_fails(chains, tmp_path):
    from types import SimpleNamespace

    from sifta.path import PathError
    infos, cs = chains
    cfg = SimpleNamespace(name="sky130_tt", library="sifta_tt_025C_1v80")
    with pytest.raises(PathError, match="none.lib is missing"):
        bench.pocv_lines(cfg, None, cs, infos, tmp_path / "none.lib", tmp_path, [])
