"""Sensitivities through ngspice on a small grid of inv_1 at tt (two slews, two loads,
both edges): 1 and 3 workers give identical numbers; one stored s against a second
simulation in a fresh session; the run cache returns identical numbers and misses when
the step, a threshold or measure.py changes; the store round trip of real rows."""
import shutil
from pathlib import Path

import pytest

import sifta.point as point
from sifta import measure
from sifta import sensitivity as S
from sifta.cache import RunCache
from sifta.cells import load_cells
from sifta.config import load_config
from sifta.kit import Kit
from sifta.params import read_params
from sifta.point import simulate_point
from sifta.runner import PKG, Runner, arc_deck
from sifta.session import Session
from sifta.store import read_store, write_store

from conftest import ROOT

INV = "sky130_fd_sc_hd__inv_1"
# a 2 x 2 base grid in library units (ns, pF): the first and middle slews and loads of
# inv_1's 5 x 5 base grid, so that the reach probe's entry (the middle) is the real one
GRID = {INV: {"A->Y": {"base_slews": [0.01, 0.122474], "base_loads": [0.0005, 0.00952061]}}}


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    cfg = load_config(ROOT / "configs" / "sky130_tt.toml")
    kit = Kit(cfg.kit)
    cells = load_cells()
    params = read_params(kit, cfg.model_section,
                         [ROOT / "cells" / f"{c}.spice" for c in cells])
    tmp = tmp_path_factory.mktemp("sens")
    out = {}
    for jobs in (1, 3):
        cache = RunCache(tmp / f"cache{jobs}.sqlite")
        r = Runner(cfg, jobs, kit, tmp / "work", run_root=tmp / f"run{jobs}",
                      params=params, cache=cache)
        out[jobs] = (r, S.sensitivities(r, {INV: cells[INV]}, GRID, log=lambda *a: None))
    return cfg, kit, cells, params, tmp, out


def _numbers(result):
    return {(e.in_edge, e.i_slew, e.i_load, p, q): (v.status, v.value, v.step,
                                                    tuple(sorted(e.D[(p, q)].items())))
            for e in result.entries for (p, q), v in e.verdicts.items()}


def test_one_and_three_workers_identical(setup):
    *_, out = setup
    a, b = _numbers(out[1][1]), _numbers(out[3][1])
    assert len(a) == 8 * 7 * 2
    assert a == b
    assert [e.x0 for e in out[1][1].entries] == [e.x0 for e in out[3][1].entries]


def test_one_s_against_a_second_simulation(setup):
    """x at +1σ and -1σ of the nfet threshold, run in a fresh session without the cache:
    (x+ - x-)/2σ equals the stored s within the agreement tolerance (catches a factor
    of 2 or a swapped sign)."""
    cfg, kit, cells, params, tmp, out = setup
    runner, result = out[1]
    p = next(x for x in params if "nfet" in x.name)
    # the falling output edge, driven by the nfet: its strongest entry
    e = max((x for x in result.entries if x.in_edge == "rise"),
            key=lambda x: abs(x.verdicts[(p.name, "delay")].value or 0))
    v = e.verdicts[(p.name, "delay")]
    assert v.status == "agreed"
    s_stored = v.value / p.sigma
    info = cells[INV]
    sess = Session(arc_deck(info, cfg, runner.models, runner.vdd), "second")
    try:
        x = {}
        for sign in (+1, -1):
            sess.set_params({**runner.nominal, p.name: p.nominal + sign * p.sigma})
            x[sign] = simulate_point(sess, runner.th, info.inputs, e.point["delay"])["delay"]
    finally:
        sess.close()
    s_direct = (x[1] - x[-1]) / (2 * p.sigma)
    tol = max(S.REL * abs(v.value), S.floor_at(e.x0["delay"])) / p.sigma
    assert tol < 0.5 * abs(s_stored)         # tight enough to catch a factor of 2
    print(f"s stored {s_stored:.6g} s/V, direct at 1σ {s_direct:.6g} s/V, tolerance {tol:.3g}")
    assert abs(s_direct - s_stored) <= tol
    assert s_stored > 0          # a higher nfet threshold slows the falling output


def test_cache_hit_returns_identical_numbers(setup):
    cfg, kit, cells, params, tmp, out = setup
    r = Runner(cfg, 2, kit, tmp / "work", run_root=tmp / "again", params=params,
                  cache=RunCache(tmp / "cache1.sqlite"))
    again = S.sensitivities(r, {INV: cells[INV]}, GRID, log=lambda *a: None)
    assert r.runs == 0 and r.hits > 0
    assert _numbers(again) == _numbers(out[1][1])
    text = S.report(again, r, "again")
    assert "no run made by this command" in text and f"{r.hits} taken from the run cache" in text


def test_cache_key_misses_on_step_threshold_and_measure_code(setup, monkeypatch, tmp_path):
    cfg, kit, cells, params, tmp, out = setup
    runner = out[1][0]
    info = cells[INV]
    e = out[1][1].entries[0]
    state = runner.state(())

    def key():
        runner._key_base = None
        runner._code_hash.clear()
        return runner.cache_key(info, state, e.point["delay"])

    base = key()
    assert key() == base
    with monkeypatch.context() as m:                     # the transient step
        m.setattr(point, "STEP_DIV", point.STEP_DIV * 4)
        assert key() != base
    with monkeypatch.context() as m:                     # a threshold, just moved
        attrs = dict(runner.header.attrs)
        attrs["output_threshold_pct_rise"] = attrs["output_threshold_pct_rise"] + 1e-4
        m.setattr(runner.header, "attrs", attrs)
        assert key() != base
    with monkeypatch.context() as m:                     # measure.py edited
        pkg = tmp_path / "sifta"
        shutil.copytree(PKG, pkg, ignore=shutil.ignore_patterns("__pycache__"))
        (pkg / "measure.py").write_text((pkg / "measure.py").read_text() + "\n# edited\n")
        m.setattr("sifta.runner.PKG", pkg)
        assert key() != base
    with monkeypatch.context() as m:                     # the deck writer edited
        m.setattr("sifta.runner.arc_deck", lambda *a: arc_deck(*a) + "* edited\n")
        runner._netlist_hash.clear()
        assert key() != base
    runner._netlist_hash.clear()
    assert key() == base
    # the same runs from another work folder, or from a copy of the project
    other = Runner(cfg, 1, kit, tmp_path / "other_work", run_root=tmp_path / "run",
                   params=params)
    assert other.models != runner.models
    assert other.cache_key(info, state, e.point["delay"]) == base
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "cells", copy / "cells")
    with monkeypatch.context() as m:
        m.setattr("sifta.runner.ROOT", copy)
        other._key_base = None
        other._netlist_hash.clear()
        assert other.cache_key(info, state, e.point["delay"]) == base
    # a λ value one σ away is another key
    p = params[0]
    runner._key_base = None
    assert runner.cache_key(info, runner.state(S.move(p, +1, 1.0)), e.point["delay"]) != base


def test_store_round_trip_of_real_rows(setup, tmp_path):
    cfg, kit, cells, params, tmp, out = setup
    runner, result = out[1]
    rows, sens = S.store_rows(result, params)
    conf = S.store_config(runner, {INV: cells[INV]})
    path = tmp_path / "s.sqlite"
    write_store(path, conf, rows, sens)
    st = read_store(path, expect_name=cfg.name, expect_fingerprint=conf["fingerprint"])
    assert len(st.entries) == len(rows) == 16
    assert [x["x0"] for x in st.entries] == [x["x0"] for x in rows]
    got = {(x["entry"], x["parameter"]): x["s"] for x in st.sensitivities}
    assert got == {(x["entry"], x["parameter"]): x["s"] for x in sens}


def test_flagged_entry_is_stored_as_flagged_and_fails_the_command(setup, tmp_path):
    """Second review of the plan, case 2: a flagged entry is an accuracy miss: the store
    says so (no s), and the command exits 1 naming it with its D values."""
    import copy
    import io

    from sifta.cli import finish_sensitivities
    cfg, kit, cells, params, tmp, out = setup
    runner, result = out[1]
    result = copy.deepcopy(result)
    e = result.entries[3]
    p = params[0]
    e.verdicts[(p.name, "delay")] = S.Verdict("flagged")
    err = io.StringIO()
    store = tmp_path / "store.sqlite"
    rc = finish_sensitivities(cfg, runner, {INV: cells[INV]}, result, "test", store,
                              tmp_path / "report.md", err=err)
    assert rc == 1
    text = err.getvalue()
    assert "flagged" in text and p.name in text and e.label() in text and "σ·D 0.5σ" in text
    st = read_store(store)
    flagged = [x for x in st.sensitivities if x["status"] == "flagged"]
    assert len(flagged) == 1 and flagged[0]["s"] is None and flagged[0]["parameter"] == p.name
    assert "## Flagged (1)" in (tmp_path / "report.md").read_text()
    # the same result without the flag passes
    rc = finish_sensitivities(cfg, runner, {INV: cells[INV]}, out[1][1], "test", store,
                              tmp_path / "report.md", err=io.StringIO())
    assert rc == 0


def test_reach_probe_refuses_a_parameter_that_moves_nothing(setup, tmp_path):
    """Design review, finding L1: a parameter that the devices do not reference (the
    kit's lvt threshold, defined in models_global.spice, moved by alterparam without
    error) leaves the probe delay where it was: the run is refused, naming it."""
    from sifta.params import Param
    cfg, kit, cells, params, tmp, out = setup
    lvt = Param(name="sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc", source="test", line=1,
                dist="gauss", sigma=0.006, nominal=0.0, unit="V", spread="test")
    r = Runner(cfg, 2, kit, tmp / "work", run_root=tmp_path / "run",
                  params=[*params, lvt], cache=None)
    with pytest.raises(S.ReachError,
                       match="sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc moves .* by 0 ps"):
        S.sensitivities(r, {INV: cells[INV]}, GRID, log=lambda *a: None)


def test_flagged_arc_listed_in_pending_does_not_fail_and_a_stale_row_does(setup, tmp_path):
    """An arc whose flagged sensitivities stand in signoff/pending by name for this
    configuration does not fail the command (make check); a row naming an arc under which
    nothing is flagged fails as no longer true; a row of another configuration is not
    taken."""
    import copy
    import io

    from sifta.cli import finish_sensitivities, listed_flags
    cfg, kit, cells, params, tmp, out = setup
    runner, result = out[1]
    flagged = copy.deepcopy(result)
    flagged.entries[0].verdicts[(params[0].name, "delay")] = S.Verdict("flagged")
    pend = tmp_path / "pending"
    row = f"arc:{INV}/A->Y    sensitivities flagged at {cfg.name}: test row\n"
    pend.write_text(row)
    listed = listed_flags(pend)
    assert listed == {(INV, "A->Y"): f"sensitivities flagged at {cfg.name}: test row"}
    args = (cfg, runner, {INV: cells[INV]})
    err = io.StringIO()
    assert finish_sensitivities(*args, flagged, "t", tmp_path / "s1", tmp_path / "r.md",
                                err=err, listed=listed) == 0
    assert "flagged (listed in signoff/pending)" in err.getvalue()
    err = io.StringIO()
    assert finish_sensitivities(*args, result, "t", tmp_path / "s2", tmp_path / "r.md",
                                err=err, listed=listed) == 1
    assert "no longer true" in err.getvalue()
    pend.write_text(row.replace(cfg.name, "sky130_other"))
    assert finish_sensitivities(*args, flagged, "t", tmp_path / "s3", tmp_path / "r.md",
                                err=io.StringIO(), listed=listed_flags(pend)) == 1
