"""The playback bench `affine` (sifta.checks.affine): its bound and worst, the Sobol
points, the store it refuses, the checked entries, the sign_flip margin against its formula, and one
playback point against a hand sum and a second simulation in a fresh session.

The stores here are made up in this file (tests/test_store.py's sample, and a whole
synthetic group); the one ngspice test runs inv_1 at tt."""

import numpy as np
import pytest

from sifta import targets as T
from sifta.cells import load_cells
from sifta.checks import affine as A
from sifta.config import load_config
from sifta.kit import Kit
from sifta.params import read_params
from sifta.point import simulate_point
from sifta.runner import Runner, arc_deck
from sifta.session import Session
from sifta.store import Store, write_store

from conftest import ROOT
from test_store import sample as store_sample


# bound, ratio and worst
def test_bound_relative_and_absolute():
    assert A.bound(100e-12) == pytest.approx(5e-12)
    assert A.bound(-100e-12) == pytest.approx(5e-12)
    assert A.bound(10e-12) == pytest.approx(2e-12)
    assert A.bound(40e-12) == pytest.approx(2e-12)      # 5% is 2 ps: either
    assert A.bound(41e-12) == pytest.approx(2.05e-12)


def test_just_past_and_just_inside():
    direct = 100e-12                                      # bound 5 ps
    past = A.ratio(direct, direct - 5.01e-12)
    inside = A.ratio(direct, direct + 4.99e-12)
    assert past > 1 > inside
    assert A.verdict({"worst_over_bound": past}) == 1
    assert A.verdict({"worst_over_bound": inside}) == 0
    small = 10e-12                                        # bound 2 ps
    assert A.ratio(small, small + 2.01e-12) > 1 > A.ratio(small, small - 1.99e-12)


def test_worst_in_both_orders():
    a, b = (0.3, "a"), (0.9, "b")
    assert A.worst([a, b]) == b
    assert A.worst([b, a]) == b
    assert A.worst([(0.5, "x"), (0.5, "y")]) == (0.5, "x")
    with pytest.raises(A.AffineError):
        A.worst([])
    with pytest.raises(A.AffineError):
        A.worst([(float("nan"), "x"), (0.1, "y")])


def test_figures_per_class_both_orders():
    def chk(cls):
        return T.Target(0, "c", "A->Y", cls, "cell_rise", "rise", 0, 0, 1e-11, 1e-15, "1",
                       1e-10, {"p": 1.0})
    one, two = chk("plain drive"), chk("slowest of several side states")
    for order in ([(0.2, one), (0.7, two)], [(0.7, two), (0.2, one)]):
        f = A.figures([(r, c, 0, 0.0, 0.0) for r, c in order], [(0.4, one), (1.3, two)])
        assert f["worst_over_bound"] == 0.7
        assert f["worst_over_bound_plain_drive"] == 0.2
        assert f["worst_over_bound_slowest_of_several_side_states"] == 0.7
        assert f["sign_flip_margin_max"] == 1.3


def test_predict_term_by_term():
    # the bench's own hand-check line at tt (SIFTA method, "Playback: the affine model at
    # unseen points"): buf_4 A->X
    # cell_rise, slew 10 ps, load 0.5 fF, point 0
    s = {"a": 1.545778e-04, "b": 1.467392e-09, "c": 4.798044e-04, "d": 4.099900e-09,
         "e": -3.750625e-03, "f": 1.560207e-10, "g": -6.978969e-11}
    d = {"a": 7.701031e-09, "b": -5.254120e-05, "c": -6.231742e-10, "d": -1.108816e-05,
         "e": -5.425117e-11, "f": -1.039198e-02, "g": -1.196020e-02}
    # the terms, in ps: 1.19041 - 0.07710 - 0.29900 - 0.04546 + 0.20347 - 1.62136 + 0.83470
    assert A.predict(55.188886e-12, s, d) == pytest.approx(55.374544e-12, abs=2e-17)
    with pytest.raises(A.AffineError):
        A.predict(1e-10, {"a": 1.0}, {"b": 1.0})


# the Sobol points
def test_sobol_fixed_inside_and_off_axis():
    u = A.sobol_points(7)
    assert u.shape == (8, 7)
    assert np.array_equal(u, A.sobol_points(7))
    assert not np.array_equal(u, A.sobol_points(7, seed=A.SEED + 1))
    assert np.all(np.abs(u) < 2.0)
    assert not any(A.on_axis(row) for row in u)


def test_on_axis():
    assert A.on_axis([0.0, 1.5, 0.0])
    assert A.on_axis([0.0499, 1.5, -0.0499])             # just under 0.05σ off the axis
    assert not A.on_axis([0.0501, 1.5, 0.0])
    assert A.on_axis([0.0, 0.0, 0.0])
    with pytest.raises(A.AffineError):
        A.sobol_points(1)


# checked entries from a store
def whole_store(flag=None):
    params = [{"name": "p", "sigma": 0.01}, {"name": "q", "sigma": 2e-9}]
    entries, sens = [], []
    for tbl, edge, in_edge in (("cell_rise", "rise", "fall"), ("cell_fall", "fall", "rise"),
                               ("rise_transition", "rise", "fall"),
                               ("fall_transition", "fall", "rise")):
        for i in range(5):
            for j in range(5):
                k = len(entries)
                entries.append({"cell": "c", "arc": "A->Y", "when": None, "tbl": tbl,
                                "edge": edge, "in_edge": in_edge, "i_slew": i, "i_load": j,
                                "slew": 1e-11 * (i + 1), "load": 1e-15 * (j + 1),
                                "x0": 1e-11 * (1 + i + j), "side_state": "1"})
                for p in params:
                    bad = flag == (tbl, i, j) and p["name"] == "q"
                    sens.append({"entry": k, "parameter": p["name"],
                                 "s": None if bad else 1e-9 * (k + 1), "sigma": p["sigma"],
                                 "step": None if bad else 0.5,
                                 "status": "flagged" if bad else "agreed", "d_values": {}})
    return Store("mem", {"params": params}, entries, sens)


def test_checks_whole_group_and_flagged_named():
    checks, unplayed = A.checks_of(whole_store(), {("c", "A->Y"): "plain drive"})
    assert len(checks) == 100 and not unplayed
    checks, unplayed = A.checks_of(whole_store(flag=("cell_fall", 4, 0)),
                                   {("c", "A->Y"): "plain drive"})
    assert len(checks) == 99 and len(unplayed) == 1
    assert "cell_fall" in unplayed[0] and "slew[4]" in unplayed[0] and "flagged q" in unplayed[0]


def test_sample_group_absent_or_partial_fails():
    with pytest.raises(A.AffineError, match="0 table entries"):
        A.checks_of(whole_store(), {("c", "A->Y"): "x", ("c", "B->Y"): "y"})
    st = whole_store()
    st.entries = st.entries[:99]
    st.sensitivities = [r for r in st.sensitivities if r["entry"] < 99]
    with pytest.raises(A.AffineError, match="99 table entries"):
        A.checks_of(st, {("c", "A->Y"): "x"})


def test_sign_flip_margin_written_out():
    st = whole_store()
    checks, _ = A.checks_of(st, {("c", "A->Y"): "x"})
    u = np.array([[0.5, -1.5], [-1.9, 0.2]])
    m = A.margins(checks, u, {"p": 0.01, "q": 2e-9}, param="p")
    c = checks[10]                       # s_p = 1.1e-8, x0 = 1e-11 x (1 + 2 + 0) = 30 ps
    # 2 x |1.1e-8 x 0.01| x 1.9 / max(5% of 30 ps, 2 ps) = 4.18e-10 / 2e-12 = 209
    assert m[10][1] is c
    assert m[10][0] == pytest.approx(2 * 1.1e-8 * 0.01 * 1.9 / 2e-12, rel=1e-12)
    with pytest.raises(A.AffineError):
        A.margins(checks, u, {"p": 0.01, "q": 2e-9}, param="nfet")


def test_sample_file_garbled(tmp_path):
    bad = tmp_path / "s.toml"
    bad.write_text("[[group]]\ncell = 'c'\narc = 'A->Y'\n")
    with pytest.raises(T.TargetError, match="exactly cell, arc, class"):
        T.read_classes(bad)
    bad.write_text("[[group]\n")
    with pytest.raises(T.TargetError):
        T.read_classes(bad)
    with pytest.raises(T.TargetError):
        T.read_classes(tmp_path / "missing.toml")


# a store the bench cannot use fails it
def _run_main(capsys, *argv):
    rc = A.main(["--corner", "tt", *argv])
    return rc, capsys.readouterr().err


def test_missing_store_fails(capsys, tmp_path):
    rc, err = _run_main(capsys, "--store", str(tmp_path / "none.sqlite"))
    assert rc == 2 and "missing" in err


def test_foreign_store_fails(capsys, tmp_path):
    path = tmp_path / "foreign.sqlite"
    write_store(path, *store_sample())                  # named tt_025C_1v80, not sky130_tt
    rc, err = _run_main(capsys, "--store", str(path))
    assert rc == 2 and "another configuration" in err


def test_truncated_store_fails(capsys, tmp_path):
    path = tmp_path / "cut.sqlite"
    write_store(path, *store_sample())
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2 + 100])
    rc, err = _run_main(capsys, "--store", str(path))
    assert rc == 2 and "store refused" in err


def test_unknown_corner_fails(capsys):
    assert A.main(["--corner", "nokit"]) == 2
    assert "no configuration" in capsys.readouterr().err


def test_corner_facts_must_match(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.6")
    rc, err = _run_main(capsys, "--store", str(tmp_path / "none.sqlite"))
    assert rc == 2 and "SIGNOFF_VDD" in err


def test_only_groups_of_the_library_cells_are_judged(tmp_path):
    classes = {("cell_b", "A->Y"): "plain drive", ("cell_a", "A1->Y"): "slowest",
               ("cell_a", "B1->Y"): "slowest"}
    kept, out = A.in_library(classes, {"cell_a"})
    assert kept == {("cell_a", "A1->Y"): "slowest", ("cell_a", "B1->Y"): "slowest"}
    assert out == [("cell_b", "A->Y")]
    kept, out = A.in_library(classes, {"cell_b", "cell_c"})
    assert list(kept) == [("cell_b", "A->Y")] and len(out) == 2
    lib = tmp_path / "x.lib"
    lib.write_text('library (x) {\n  cell ("cell_a") {\n    area : 1;\n  }\n}\n')
    assert A.library_cells(lib) == {"cell_a"}


def test_missing_or_garbled_library_fails(capsys, tmp_path):
    with pytest.raises(A.AffineError, match="missing"):
        A.library_cells(tmp_path / "none.lib")
    (tmp_path / "bad.lib").write_text("library (x) {\n  cell (")
    with pytest.raises(A.AffineError, match="cannot be parsed"):
        A.library_cells(tmp_path / "bad.lib")


# one playback point against a hand sum and a second simulation
def test_one_point_summed_and_second_simulation(tmp_path):
    """inv_1 A->Y cell_fall (rising input), slew 122.5 ps, load 2.18 fF, at the first
    Sobol point: the bench's direct run equals a fresh session's run with every λ
    parameter set directly to nominal + u σ (to 1e-6), differs from nominal by more than
    the run-to-run noise (so Δλ was applied), and its prediction equals the hand sum."""
    cfg = load_config(ROOT / "configs" / "sky130_tt.toml")
    kit = Kit(cfg.kit)
    cells = load_cells()
    params = read_params(kit, cfg.model_section, [ROOT / "cells" / f"{c}.spice" for c in cells])
    runner = Runner(cfg, 1, kit, tmp_path / "work", run_root=tmp_path / "run", params=params)
    s = {p.name: (k + 1) * 1e-12 / p.sigma for k, p in enumerate(params)}  # k+1 ps a σ
    x0 = 40e-12
    c = T.Target(0, "sky130_fd_sc_hd__inv_1", "A->Y", "plain drive", "cell_fall", "rise", 2, 1,
                1.22474e-10, 2.18214e-15, "1", x0, s)
    u = A.sobol_points(len(params))[:1]
    (ratio, chk, k, direct, pred), = A.playback(runner, [c], u, params)
    hand = x0 + sum((j + 1) * 1e-12 * u[0, j] for j in range(len(params)))
    assert pred == pytest.approx(hand, rel=1e-12)
    assert ratio == pytest.approx(abs(direct - hand) / A.bound(direct), rel=1e-9)
    info, point = T.point_of(c, cells)
    sess = Session(arc_deck(info, cfg, runner.models, runner.vdd), "second")
    try:
        sess.set_params({p.name: p.nominal + float(u[0, j]) * p.sigma
                         for j, p in enumerate(params)})
        again = simulate_point(sess, runner.th, info.inputs, point)["delay"]
        sess.set_params({p.name: p.nominal for p in params})
        nominal = simulate_point(sess, runner.th, info.inputs, point)["delay"]
    finally:
        sess.close()
    assert direct == pytest.approx(again, rel=1e-6)
    assert abs(direct - nominal) > 10 * 0.065e-12


# the per-group playback file that `sifta liberty --playback` reads
def _result(cell, arc, r):
    c = T.Target(0, cell, arc, "x", "cell_rise", "rise", 0, 0, 1e-11, 1e-15, "1", 1e-10, {})
    return (r, c, 0, 0.0, 0.0)


def test_group_worst_both_orders():
    rs = [_result("c", "A->Y", 0.2), _result("c", "A->Y", 0.8), _result("d", "A->X", 0.5)]
    assert A.group_worst(rs) == {("c", "A->Y"): 0.8, ("d", "A->X"): 0.5}
    assert A.group_worst(list(reversed(rs))) == {("c", "A->Y"): 0.8, ("d", "A->X"): 0.5}


def test_playback_file_round_trip_and_refusals(tmp_path):
    st = whole_store()
    st.config.update(name="sky130_tt", fingerprint="f1")
    path = tmp_path / "affine.json"
    A.write_playback(path, st, [_result("c", "A->Y", 0.3), _result("c", "A->Y", 1.2)], [])
    assert A.read_playback(path, st) == {("c", "A->Y"): 1.2}
    review = tmp_path / "review.json"
    A.write_playback(review, st, [_result("c", "A->Y", 0.3)], [], seed=4711)
    with pytest.raises(A.AffineError, match="review draw"):
        A.read_playback(review, st)
    other = whole_store()
    other.config.update(name="sky130_tt", fingerprint="f2")
    with pytest.raises(A.AffineError, match="another store"):
        A.read_playback(path, other)
    with pytest.raises(A.AffineError, match="missing"):
        A.read_playback(tmp_path / "none.json", st)
    path.write_text(path.read_text()[:40])
    with pytest.raises(A.AffineError, match="garbled"):
        A.read_playback(path, st)
    path.write_text('{"kind": "sifta-playback", "config": "sky130_tt", "fingerprint": "f1", '
                    '"groups": {"c A->Y": "0.3"}}')
    with pytest.raises(A.AffineError, match="garbled"):
        A.read_playback(path, st)


def test_disable_group_is_whole_with_its_50_delay_entries():
    # a three_state_disable group: cell_rise and cell_fall only
    st = whole_store()
    keep = [k for k, e in enumerate(st.entries) if e["tbl"] in ("cell_rise", "cell_fall")]
    new = {k: n for n, k in enumerate(keep)}
    st.entries = [dict(st.entries[k], arc="TE->Z(disable)") for k in keep]
    st.sensitivities = [dict(r, entry=new[r["entry"]]) for r in st.sensitivities
                        if r["entry"] in new]
    checks, _ = A.checks_of(st, {("c", "TE->Z(disable)"): "x"})
    assert len(checks) == 50
    # the same 50 entries under a combinational name are not whole
    for e in st.entries:
        e["arc"] = "TE->Z(enable)"
    with pytest.raises(A.AffineError, match="50 table entries in the store, not 100"):
        A.checks_of(st, {("c", "TE->Z(enable)"): "x"})
