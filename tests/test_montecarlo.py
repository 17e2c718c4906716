"""Monte Carlo's draws and the sigma figure (sifta.montecarlo, sifta.checks.sigma): rows
whatever N, spreads against `sifta params`, the bound either side of 6.67 ps, the worst
class in both orders, refused inputs, the result file, the library gate, the affine sigma
against sqrt(s'Σs), and the sigma_variance fault's catch written out.

The stores, runs and tables here are made up in this file; tests/test_montecarlo_runs.py
runs ngspice."""
import math
import subprocess
from dataclasses import dataclass

import numpy as np
import pytest

from sifta import montecarlo as M
from sifta.runner import CharacterizeError
from sifta.cli import excused_cells
from sifta.kit import Kit
from sifta.liberty import LibertyError, sigma_groups
from sifta.lvf import group_sigmas, library_lvf
from sifta.params import listed_cell_files, read_params
from sifta.sensitivity import noise_at

from conftest import ROOT
from test_lvf import CELL, make_store, result

SEED = 20261221


@dataclass(frozen=True)
class P:
    name: str
    sigma: float
    nominal: float


PARAMS = [P("vth_n", 0.006, 0.0), P("polycd", 1.5e-9, 0.0)]


# draws
def test_rows_are_the_same_whatever_n():
    a, b = M.draws(50, 7, SEED), M.draws(200, 7, SEED)
    assert np.array_equal(a, b[:50])
    assert not np.array_equal(M.draws(50, 7, SEED + 1), a)
    with pytest.raises(M.MonteCarloError):
        M.draws(1, 7, SEED)


def test_spreads_against_sifta_params():
    kit = Kit("sky130A")
    params = read_params(kit, "tt", listed_cell_files())
    lams = M.states(params, M.draws(200, len(params), SEED))
    values = np.array([[v for _, v in lam] for lam in lams])
    assert [n for n, _ in lams[0]] == [p.name for p in params]
    for j, p in enumerate(params):
        spread = np.std(values[:, j], ddof=1)
        assert abs(spread / p.sigma - 1) < 0.15, p.name
        assert abs(np.mean(values[:, j]) - p.nominal) < 3 * p.sigma / math.sqrt(200), p.name


# the figure
def test_bound_either_side_of_where_15_percent_is_1_ps():
    assert M.bound(1e-12 / 0.15) == pytest.approx(1e-12)
    big = 10e-12                                   # bound 1.5 ps
    assert M.ratio(big + 1.49e-12, big) < 1 < M.ratio(big + 1.51e-12, big)
    assert M.ratio(big - 1.49e-12, big) < 1 < M.ratio(big - 1.51e-12, big)
    small = 4e-12                                  # bound 1 ps
    assert M.ratio(small + 0.99e-12, small) < 1 < M.ratio(small + 1.01e-12, small)
    assert M.ratio(small - 0.99e-12, small) < 1 < M.ratio(small - 1.01e-12, small)


def test_ratio_refuses_what_is_not_a_spread():
    for bad in (float("nan"), -1e-12, None, True):
        with pytest.raises(M.MonteCarloError):
            M.ratio(bad, 1e-12)
        with pytest.raises(M.MonteCarloError):
            M.ratio(1e-12, bad)


def _fig(cls, r, cell="c", arc="A->Y"):
    t = M.Target(0, cell, arc, "", "cell_rise", "rise", 1, 1, 1e-11, 1e-15, "1", 1e-10, {})
    return M.Figure(t, cls, 1e-12, 1e-10, 1e-12, 1e-12, r, np.zeros(2), np.zeros(2))


def test_worst_class_in_both_orders():
    a = _fig("combinational cell_rise", 0.3)
    b = _fig("combinational cell_fall", 0.9)
    for order in ([a, b], [b, a]):
        f = M.class_figures(order)
        assert f["worst_over_bound"] == 0.9
        assert f["worst_over_bound_combinational_cell_rise"] == 0.3
        assert f["worst_over_bound_combinational_cell_fall"] == 0.9
    with pytest.raises(M.MonteCarloError):
        M.class_figures([])
    with pytest.raises(M.MonteCarloError):
        M.class_figures([_fig("x", float("nan")), a])


def test_group_worst_in_both_orders():
    a, b = _fig("x", 0.2, arc="A->Y"), _fig("x", 0.8, arc="A->Y")
    for order in ([a, b], [b, a]):
        assert M.group_worst(order) == {("c", "A->Y"): 0.8}


def test_nan_run_and_short_sample_refused():
    with pytest.raises(M.MonteCarloError):
        M.sample_sigma([1e-12, float("nan"), 2e-12])
    with pytest.raises(M.MonteCarloError):
        M.sample_sigma([1e-12])
    assert M.sample_sigma([1.0, 2.0, 3.0]) == pytest.approx(1.0)     # ddof 1


# a synthetic group: the store of tests/test_lvf.py, its sigma tables as a library gives them
def lvf_of(store, scale=1.0):
    g = group_sigmas(store)[(CELL, "A->Y")]
    return {(CELL, "A->Y"): {"timing_type": "combinational", "tables": {
        t: (g.slews, g.loads, [[v * scale for v in row] for row in g.tables[t]])
        for t in g.tables}}}


def test_lvf_at_exact_entry_and_off_the_index():
    store = make_store()
    lvf = lvf_of(store)
    t = M.targets(store, [(CELL, "A->Y")])[0]
    got, ttype = M.lvf_at(lvf, t)
    g = group_sigmas(store)[(CELL, "A->Y")]
    assert got == g.tables[t.tbl][t.i_slew][t.i_load] and ttype == "combinational"
    off = M.Target(**{**t.__dict__, "slew": t.slew * 1.01})
    with pytest.raises(M.MonteCarloError):
        M.lvf_at(lvf, off)
    with pytest.raises(M.MonteCarloError):
        M.lvf_at({}, t)


def test_targets_twelve_a_group_and_refused_when_short():
    store = make_store()
    tg = M.targets(store, [(CELL, "A->Y")])
    assert len(tg) == 12
    assert {(t.i_slew, t.i_load) for t in tg} == set(M.ENTRIES)
    with pytest.raises(M.MonteCarloError):
        M.targets(make_store(drop=("cell_fall", 4, 0)), [(CELL, "A->Y")])
    with pytest.raises(M.MonteCarloError):
        M.targets(make_store(flag=("cell_rise", 3, 3)), [(CELL, "A->Y")])
    with pytest.raises(M.MonteCarloError):
        M.targets(store, [("sky130_fd_sc_hd__buf_4", "A->X")])


class FakeRunner:
    """Runs the affine model itself (plus a square term, so the runs are not the model),
    or fails or lacks what it is told to."""

    def __init__(self, store, fail=None, cache_miss=False):
        self.targets = M.targets(store, [(CELL, "A->Y")])
        self.fail, self.cache_miss = fail, cache_miss

    def run_states(self, work, stage):
        if self.cache_miss:
            raise CharacterizeError(f"{stage}: 12 points are not in the run cache, and this "
                                    "run may only read it")
        out = {}
        for (cell, lam), (info, points) in work.items():
            d = {n: v for n, v in lam}
            for p in points:
                r = {}
                for t in self.targets:
                    if (t.slew, t.load, t.in_edge) == (p.slew, p.load, p.in_edge):
                        lin = sum(t.s[q.name] * d[q.name] for q in PARAMS)
                        r[M.QUANTITY[t.tbl]] = t.x0 + lin + 0.01 * lin * lin / t.x0
                if lam == self.fail:
                    r = {"error": "no crossing"}
                out[(cell, lam, p)] = r
        return out


def test_compare_gives_each_entry_and_refuses_missing_runs():
    store = make_store()
    z = M.draws(200, 2, SEED)
    figs = M.compare(store, lvf_of(store), PARAMS, z, FakeRunner(store), "t")
    assert len(figs) == 12
    for f in figs:
        assert f.sigma_affine == pytest.approx(np.std(f.affine, ddof=1))
        assert f.sigma_mc == pytest.approx(f.sigma_affine, rel=0.01)
        assert f.ratio == pytest.approx(abs(f.sigma_lvf - f.sigma_mc) / M.bound(f.sigma_mc))
    with pytest.raises(M.MonteCarloError, match="no Monte Carlo result"):
        M.compare(store, lvf_of(store), PARAMS, z, FakeRunner(store, cache_miss=True), "t")
    lam0 = M.states(PARAMS, z)[0]
    with pytest.raises(M.MonteCarloError, match="sample 0: the run failed: no crossing"):
        M.compare(store, lvf_of(store), PARAMS, z, FakeRunner(store, fail=lam0), "t")
    with pytest.raises(M.MonteCarloError, match="nothing to compare"):
        M.compare(store, {}, PARAMS, z, FakeRunner(store), "t")


def test_a_short_run_series_is_refused():
    store = make_store()
    z = M.draws(20, 2, SEED)
    tg = M.targets(store, [(CELL, "A->Y")])
    values = {i: np.full(19, 1e-11) for i in range(len(tg))}
    with pytest.raises(M.MonteCarloError, match="19 runs for 20 samples"):
        M.figures(tg, values, z, PARAMS, lvf_of(store))


def test_affine_sigma_against_sqrt_s_sigma_s():
    # the model's σ on the 200 draws differs from sqrt(s'Σs) only by sampling, whose
    # relative standard error is 1/sqrt(2 x 199) = 5.0%
    z = M.draws(200, 7, SEED)
    rng = np.random.Generator(np.random.PCG64(7))
    for _ in range(5):
        s_sigma = rng.normal(size=7) * 1e-12
        exact = math.sqrt(float(np.sum(s_sigma ** 2)))
        assert abs(np.std(z @ s_sigma, ddof=1) / exact - 1) < 3 / math.sqrt(2 * 199)


# the library files
def test_sigma_groups_of_the_committed_sample():
    lib = ROOT / "liberty" / "sifta_ss_100C_1v60_lvf.lib"
    got = sigma_groups(lib, "sifta_ss_100C_1v60_lvf")
    assert ("sky130_fd_sc_hd__buf_4", "A->X") in got
    i1, i2, values = got[("sky130_fd_sc_hd__buf_4", "A->X")]["tables"]["cell_rise"]
    assert i1[0] == pytest.approx(1e-11) and i2[0] == pytest.approx(5e-16)
    assert all(v > 0 for row in values for v in row)


def test_garbled_or_foreign_library_refused(tmp_path):
    lib = ROOT / "liberty" / "sifta_ss_100C_1v60_lvf.lib"
    with pytest.raises(LibertyError, match="not sifta_tt_025C_1v80_lvf"):
        sigma_groups(lib, "sifta_tt_025C_1v80_lvf")
    text = lib.read_text()
    bad = tmp_path / "garbled.lib"
    bad.write_text(text[: len(text) // 2])
    with pytest.raises(LibertyError):
        sigma_groups(bad, "sifta_ss_100C_1v60_lvf")
    other = tmp_path / "nokit.lib"
    other.write_text(text.replace("library (sifta_ss_100C_1v60_lvf)", "library (nokit_lvf)"))
    with pytest.raises(LibertyError, match="nokit_lvf"):
        sigma_groups(other, "sifta_ss_100C_1v60_lvf")
    with pytest.raises(LibertyError):
        sigma_groups(tmp_path / "missing.lib", "sifta_ss_100C_1v60_lvf")


# the result file and the library's gate
class S:
    path = "mem"
    config = {"name": "sky130_tt", "fingerprint": "abc"}


def test_result_round_trip_and_refusals(tmp_path):
    path = tmp_path / "mc.json"
    figs = [_fig("x", 0.4, cell=CELL), _fig("x", 1.2, cell="sky130_fd_sc_hd__buf_4", arc="A->X")]
    M.write_result(path, S, SEED, 200, figs, {("sky130_fd_sc_hd__a22oi_1", "A1->Y"): "why"})
    groups, failed = M.read_result(path, S, SEED, 200)
    assert groups == {(CELL, "A->Y"): 0.4, ("sky130_fd_sc_hd__buf_4", "A->X"): 1.2}
    assert failed == {("sky130_fd_sc_hd__a22oi_1", "A1->Y"): "why"}
    for seed, n in ((SEED + 1, 200), (SEED, 50)):
        with pytest.raises(M.MonteCarloError, match="another store or draw"):
            M.read_result(path, S, seed, n)
    path.write_text(path.read_text()[:40])
    with pytest.raises(M.MonteCarloError, match="garbled"):
        M.read_result(path, S, SEED, 200)
    with pytest.raises(M.MonteCarloError, match="missing"):
        M.read_result(tmp_path / "none.json", S, SEED, 200)


def test_sigma_miss_leaves_its_cell_out_and_is_excused_only_as_a_miss():
    groups = group_sigmas(make_store())
    for worst, out in ((1.0001, True), (1.0, False)):
        lvf, left = library_lvf([result()], groups, 1e-9, 1e-12, noise_at,
                                montecarlo=({(CELL, "A->Y"): worst}, {}))
        assert bool(left) == out, worst
        if out:
            assert "sigma missed: worst_over_bound 1.0001" in left[CELL][0]
            assert not [k for k in lvf if k[0] == CELL]
            assert excused_cells(left, {CELL}) == {CELL}
    lvf, left = library_lvf([result()], groups, 1e-9, 1e-12, noise_at,
                            montecarlo=({}, {(CELL, "A->Y"): "sample 3: no crossing"}))
    assert "Monte Carlo failed" in left[CELL][0] and excused_cells(left, {CELL}) == set()
    lvf, left = library_lvf([result()], groups, 1e-9, 1e-12, noise_at, montecarlo=({}, {}))
    assert "no Monte Carlo result" in left[CELL][0] and excused_cells(left, {CELL}) == set()


def test_a_cell_out_for_a_flag_gets_no_monte_carlo_reason():
    # sifta mc runs only what the LVF library holds, so a cell already out has no result
    flagged = group_sigmas(make_store(flag=("cell_fall", 4, 0)))
    lvf, left = library_lvf([result()], flagged, 1e-9, 1e-12, noise_at, montecarlo=({}, {}))
    assert len(left[CELL]) == 1 and "sensitivities flagged at" in left[CELL][0]
    assert excused_cells(left, {CELL}) == {CELL}


# the sigma_variance fault, written out
def test_sigma_variance_fault_caught_as_written_out(tmp_path):
    # buf_4 A->X cell_fall at entry (4,0), tt (sifta mc, seed 20261221): σ_LVF 31.0127 ps,
    # σ_MC 30.6781 ps. Written as variance the entry holds (31.0127e-12)² = 9.618e-22 s²,
    # read back 9.618e-22 s, so the ratio is (30.6781 - 0.0000) / (0.15 x 30.6781) = 6.667
    # against a bound of 1: every σ_MC above 6.67 ps misses by the same 6.67.
    work = tmp_path / "copy"
    (work / "sifta").mkdir(parents=True)
    (work / "sifta" / "lvf.py").write_text((ROOT / "sifta" / "lvf.py").read_text())
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" /
                                                    "sigma_variance.patch")],
                   cwd=work, check=True)
    text = (work / "sifta" / "lvf.py").read_text()
    assert "Deliberate test bug" in text
    ns = {}
    # the module alone, without the package's relative imports
    text = text.replace("from .store import GRID, TABLES", "GRID, TABLES = 5, ()")
    text = text.replace("from .functions import disable_key, group_key",
                        "disable_key = group_key = None")
    exec(compile(text, "lvf_fault", "exec"), ns)
    s = {"p": 31.0127e-12 / 0.006}
    written = ns["sigma"](s, {"p": 0.006})
    assert written == pytest.approx(31.0127e-12 ** 2, rel=1e-9)
    r = M.ratio(written, 30.6781e-12)
    assert r == pytest.approx(1 / 0.15, rel=1e-6)
    assert M.ratio(31.0127e-12, 30.6781e-12) == pytest.approx(0.0727, abs=1e-4)


# review draws: another seed is a score beside the gate's own draw
def test_review_seed_only_for_another_seed():
    assert M.review_seed(None, SEED) == (SEED, None)
    assert M.review_seed(SEED, SEED) == (SEED, None)
    seed, line = M.review_seed(777, SEED)
    assert seed == 777
    assert line == f"review draw: seed 777 in place of the committed {SEED}; a score, not a gate"


class ReviewRunner(FakeRunner):
    def __init__(self, store):
        super().__init__(store)
        self.runs = self.hits = self.loads = 0
        self.cache_only = False


def _config(tmp_path):
    from types import SimpleNamespace
    return SimpleNamespace(name="sky130_tt", mc_seed=SEED, mc_samples=200, kit="sky130A",
                           model_section="tt", library="sifta_tt_025C_1v80",
                           path=tmp_path / "sky130_tt.toml")


def _sigma_main(monkeypatch, tmp_path, store, lvf, *argv):
    import io
    from sifta.checks import affine, sigma
    monkeypatch.setattr(affine, "corner_setup",
                        lambda corner, st: (_config(tmp_path), None, PARAMS, None, store))
    monkeypatch.setattr("sifta.liberty.sigma_groups", lambda path, name: lvf)
    monkeypatch.setattr("sifta.cache.RunCache", lambda path: None)
    monkeypatch.setattr("sifta.runner.Runner", lambda *a, **k: ReviewRunner(store))
    cache = tmp_path / "cache.sqlite"
    cache.write_text("")
    out = io.StringIO()
    rc = sigma.main(["--corner", "tt", "--cache", str(cache), *argv], out=out)
    return rc, out.getvalue()


def _figure(text, name="worst_over_bound"):
    return float(next(line for line in text.splitlines()
                      if line.startswith(f"{name} = ")).split("=")[1])


def test_sigma_bench_review_draw(monkeypatch, tmp_path):
    store = make_store()
    rc, gate = _sigma_main(monkeypatch, tmp_path, store, lvf_of(store))
    assert rc == 0 and "review draw" not in gate and f"seed {SEED})" in gate
    # the committed seed's figures are the gate's, and what compare gives on its draws
    rc, same = _sigma_main(monkeypatch, tmp_path, store, lvf_of(store), "--seed", str(SEED))
    assert same == gate
    z = M.draws(200, 2, SEED)
    want = M.class_figures(M.compare(store, lvf_of(store), PARAMS, z, ReviewRunner(store), "t"))
    assert _figure(gate) == pytest.approx(want["worst_over_bound"], abs=5e-5)
    rc, review = _sigma_main(monkeypatch, tmp_path, store, lvf_of(store), "--seed", "777")
    assert rc == 0
    assert f"review draw: seed 777 in place of the committed {SEED}; a score, not a gate" in review
    assert abs(_figure(review) - _figure(gate)) > 1e-3
    # a miss fails --strict on the committed draw only
    wide = lvf_of(store, scale=2.0)
    rc, text = _sigma_main(monkeypatch, tmp_path, store, wide, "--strict")
    assert rc == 1 and "sigma: miss" in text
    rc, text = _sigma_main(monkeypatch, tmp_path, store, wide, "--strict", "--seed", "777")
    assert rc == 0 and "sigma: miss" in text and "a score, not a gate" in text


def test_mc_review_draw_writes_beside_the_gate(monkeypatch, tmp_path, capsys):
    import argparse
    import json
    store = make_store()
    store.config.update(name="sky130_tt", fingerprint="f1")
    monkeypatch.setattr("sifta.config.load_config", lambda path: _config(tmp_path))
    monkeypatch.setattr("sifta.kit.Kit", lambda name: None)
    monkeypatch.setattr("sifta.params.read_params", lambda *a: PARAMS)
    monkeypatch.setattr("sifta.params.listed_cell_files", lambda: [])
    monkeypatch.setattr("sifta.sensitivity.today_store", lambda *a, **k: store)
    monkeypatch.setattr("sifta.liberty.sigma_groups", lambda path, name: lvf_of(store))
    monkeypatch.setattr("sifta.cache.RunCache", lambda path: None)
    monkeypatch.setattr("sifta.runner.Runner", lambda *a, **k: ReviewRunner(store))
    monkeypatch.setattr("sifta.runner.ROOT", tmp_path)
    sample = tmp_path / "sample.toml"
    sample.write_text(f'[[group]]\ncell = "{CELL}"\narc = "A->Y"\nclass = "plain drive"\n')

    def run(seed):
        args = argparse.Namespace(config="c", groups="sample", sample=str(sample), library="x",
                                  out=None, seed=seed, jobs=1, work=str(tmp_path / "work"))
        assert M.main_mc(args) == 0
        return capsys.readouterr().out

    gate_file = tmp_path / "build" / "report" / "sky130_tt" / "montecarlo.json"
    text = run(None)
    assert "review draw" not in text
    gate = gate_file.read_text()
    assert json.loads(gate)["seed"] == SEED
    text = run(777)
    assert "review draw: seed 777 in place of the committed" in text
    assert gate_file.read_text() == gate
    review = json.loads((gate_file.parent / "review_seed777" / "montecarlo.json").read_text())
    assert review["seed"] == 777
    assert review["groups"] != json.loads(gate)["groups"]
    with pytest.raises(M.MonteCarloError, match="another store or draw"):
        M.read_result(gate_file.parent / "review_seed777" / "montecarlo.json", store, SEED, 200)
    run(SEED)
    assert gate_file.read_text() == gate
