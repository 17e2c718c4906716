"""The path check (sifta.path) and its bench (sifta.checks.path): interpolation, balance,
arrivals, figures, and one stage's slopes against a second simulation."""
import dataclasses
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sifta import path as P
from sifta.cells import load_cells
from sifta.chain import Stage, read_chains
from sifta.checks import path as bench
from sifta.liberty import nominal_groups, pin_capacitances
from sifta.sensitivity import Verdict
from sifta.ssta import Form, sigma

from conftest import ROOT

TT_LIB = ROOT / "liberty" / "sifta_tt_025C_1v80.lib"
CASES = Path(__file__).parent / "cases" / "chains"


# interpolation
I1, I2 = [1.0, 2.0, 4.0], [10.0, 20.0, 50.0]


def f(x, y):
    # bilinear in each cell, so interpolation is exact; every corner differs
    return 1.0 + 2.0 * x + 3.0 * y + 0.5 * x * y


TABLE = [[f(x, y) for y in I2] for x in I1]


@pytest.mark.parametrize("x, y", [(1.5, 15.0), (1.5, 35.0), (3.0, 15.0), (3.7, 47.0),
                                  (4.0, 50.0), (1.0, 10.0), (2.0, 33.0)])
def test_lookup_off_grid_both_axes_and_last_interval(x, y):
    assert P.lookup(I1, I2, TABLE, x, y) == pytest.approx(f(x, y), rel=1e-12)


def test_lookup_by_hand():
    # (x, y) = (3, 35) lies halfway in both axes' last intervals: the four corners' mean
    corners = [TABLE[1][1], TABLE[1][2], TABLE[2][1], TABLE[2][2]]
    assert P.lookup(I1, I2, TABLE, 3.0, 35.0) == pytest.approx(np.mean(corners), rel=1e-12)
    v = [[0.0, 1.0], [10.0, 100.0]]
    # 0.25 along x, 0.5 along y: 0.75*0.5*0 + 0.25*0.5*10 + 0.75*0.5*1 + 0.25*0.5*100
    assert P.lookup([0, 1], [0, 1], v, 0.25, 0.5) == pytest.approx(14.125)


@pytest.mark.parametrize("x, y", [(0.99, 15.0), (4.01, 15.0), (2.0, 9.9), (2.0, 50.1)])
def test_lookup_off_table_refused(x, y):
    with pytest.raises(P.PathError, match="off the table"):
        P.lookup(I1, I2, TABLE, x, y)


def test_lookup_garbled_table_refused():
    with pytest.raises(P.PathError):
        P.lookup(I1, I2, TABLE[:2], 2.0, 20.0)
    with pytest.raises(P.PathError, match="do not increase"):
        P.lookup([1.0, 1.0, 4.0], I2, TABLE, 2.0, 20.0)


# balance
def test_balance_equalises_the_table_arrivals():
    infos = load_cells()
    chain = read_chains(ROOT / "configs" / "chains.toml", infos)["close"]
    tables = nominal_groups(TT_LIB, "sifta_tt_025C_1v80")
    caps = pin_capacitances(TT_LIB, "sifta_tt_025C_1v80")
    for edge in ("rise", "fall"):
        before = P.table_arrivals(chain, infos, tables, caps, edge, {})
        extra = P.balance(chain, infos, tables, caps, edge)
        (out, c), = extra.items()
        assert out == min(before, key=before.get) and c > 0
        after = P.table_arrivals(chain, infos, tables, caps, edge, extra)
        assert abs(after["Y1"] - after["Y2"]) < 0.05e-12


# figures
def _fig(mean_pct=1.0, sigma_pct=1.0, name="distinct", edge="rise", paired_pct=0.5):
    return P.Figure(name, edge, 100e-12 * (1 + mean_pct / 100), 10e-12 * (1 + sigma_pct / 100),
                    100e-12, 10e-12, 100e-12, 10e-12 * (1 + paired_pct / 100), None, None, 500)


@pytest.mark.parametrize("pct, miss", [(9.99, False), (10.01, True)])
def test_bench_just_inside_and_past_the_bound(pct, miss):
    for figs, name in (([_fig(mean_pct=pct)], "mean_error_pct"),
                       ([_fig(sigma_pct=-pct)], "sigma_error_pct")):
        worst = bench.figures(figs)
        assert worst[name] == pytest.approx(pct, rel=1e-9)
        assert bench.misses(worst) == ([name] if miss else [])


@pytest.mark.parametrize("pct, miss", [(4.99, False), (-5.01, True)])
def test_paired_sigma_just_inside_and_past_its_bound(pct, miss):
    worst = bench.figures([_fig(paired_pct=pct)])
    assert worst["paired_sigma_error_pct"] == pytest.approx(abs(pct), rel=1e-9)
    assert bench.misses(worst) == (["paired_sigma_error_pct"] if miss else [])


def test_bench_worst_chain_in_both_orders():
    a = _fig(mean_pct=3.0, sigma_pct=8.0, name="distinct", paired_pct=1.0)
    b = _fig(mean_pct=6.0, sigma_pct=2.0, name="close", paired_pct=-4.0)
    for figs in ([a, b], [b, a]):
        w = bench.figures(figs)
        assert w == {"mean_error_pct": pytest.approx(6.0), "sigma_error_pct": pytest.approx(8.0),
                     "paired_sigma_error_pct": pytest.approx(4.0)}


def test_error_pct_refuses_what_is_not_a_number():
    for model, ref in ((float("nan"), 1.0), (1.0, float("nan")), (1.0, 0.0), (1.0, -1.0)):
        with pytest.raises(P.PathError):
            P.error_pct(model, ref)
    with pytest.raises(P.PathError, match="no chain"):
        P.worst([], key=lambda f: 0)


def test_a_chain_with_no_samples_fails():
    arr = P.Arrival(Form(1e-10, [1e-12]), 1e-10, 1e-12, [], [("Y", [], Form(1e-10, [1e-12]))])
    params = [SimpleNamespace(name="p", sigma=1.0)]
    with pytest.raises(P.PathError, match="0 runs for 0 samples"):
        P.figure("c", "rise", arr, {"Y": np.array([])}, np.zeros((0, 1)), params)
    with pytest.raises(P.PathError, match="no output"):
        P.figure("c", "rise", arr, {}, np.zeros((0, 1)), params)


@pytest.mark.parametrize("gap, ok", [(0.99, True), (1.01, False)])
def test_close_paths_must_lie_within_theta(gap, ok):
    var = np.array([1.0, 1.0])
    a, b = Form(100e-12, [3e-12, 0.0]), Form(100e-12, [0.0, 4e-12])   # θ = 5 ps
    b = Form(100e-12 - gap * 5e-12, b.v)
    arr = P.Arrival(a, 0, 0, [P.clark_max(a, b, var)[1]], [("Y1", [], a), ("Y2", [], b)])
    if ok:
        P.assert_close("close", "rise", "tt", arr)
    else:
        with pytest.raises(P.PathError, match="does not hold"):
            P.assert_close("close", "rise", "tt", arr)


# arrivals against a sum written out
class _Entry:
    def __init__(self, x0: dict, per_sigma: dict):
        self.x0 = x0
        self.verdicts = {(p, q): Verdict("agreed", d, 1.0) for (p, q), d in per_sigma.items()}
        self.arc = SimpleNamespace(quantities=("delay", "slew"))


def _stage(inst, a, b):
    return Stage(inst, "sky130_fd_sc_hd__inv_1", "A", "Y", a, b, (), "negative_unate", "rise")


def test_paired_figure_against_a_written_out_sum():
    params = [SimpleNamespace(name="n", sigma=2.0), SimpleNamespace(name="p", sigma=0.5)]
    var = np.array([4.0, 0.25])
    chain = SimpleNamespace(name="c", input="IN", outputs=("Y1", "Y2"), slew=30e-12)
    sfs = []
    for inst, a, b, d, s, dn, dp, sn, sp, kd, ks in (
            ("u1", "IN", "n1", 20e-12, 15e-12, 2e-12, 1e-12, 1e-12, 0.5e-12, 0.3, 0.1),
            ("u2", "n1", "Y1", 40e-12, 30e-12, 3e-12, -1e-12, 2e-12, 1e-12, 0.4, 0.2),
            ("u3", "IN", "Y2", 58e-12, 25e-12, 1e-12, 3e-12, 1e-12, 1e-12, 0.2, 0.1)):
        sf = P.StageForm("c", "rise", _stage(inst, a, b), 30e-12 if a == "IN" else 15e-12, 1e-15)
        sf.entry = _Entry({"delay": d, "slew": s}, {("n", "delay"): dn, ("p", "delay"): dp,
                                                   ("n", "slew"): sn, ("p", "slew"): sp})
        sf.slopes = {"delay": kd, "slew": ks}
        sfs.append(sf)
    arr = P.arrival(chain, sfs, params, var)
    by = {o: f for o, _, f in arr.paths}
    # Y1: u1 + u2, u2's delay vector gains 0.4 x u1's slew vector; σ·D per σ, so s = D/σ
    y1 = np.array([(2 + 3 + 0.4 * 1) / 2.0, (1 - 1 + 0.4 * 0.5) / 0.5]) * 1e-12
    y2 = np.array([1 / 2.0, 3 / 0.5]) * 1e-12
    assert by["Y1"].c == pytest.approx(60e-12) and by["Y2"].c == pytest.approx(58e-12)
    assert np.allclose(by["Y1"].v, y1, rtol=1e-12) and np.allclose(by["Y2"].v, y2, rtol=1e-12)
    assert sigma(by["Y1"], var) == pytest.approx(np.hypot(5.4, 0.2) * 1e-12)
    # OpenSTA's way on the later path, Y1: u1's σ² 2² + 1², u2's 3² + 1²
    assert P.independent_sigma(arr, params, var) == pytest.approx(np.sqrt(15) * 1e-12)
    later = sfs[:2] + [dataclasses.replace(sfs[2], entry=_Entry(
        {"delay": 62e-12, "slew": 25e-12}, {("n", "delay"): 1e-12, ("p", "delay"): 3e-12,
                                            ("n", "slew"): 1e-12, ("p", "slew"): 1e-12}))]
    # Y2 later now: u3 alone, 1² + 3²
    assert P.independent_sigma(P.arrival(chain, later, params, var), params,
                               var) == pytest.approx(np.sqrt(10) * 1e-12)
    z = np.random.Generator(np.random.PCG64(7)).standard_normal((400, 2))
    dl = z * np.array([2.0, 0.5])
    exact = np.maximum(60e-12 + dl @ y1, 58e-12 + dl @ y2)
    fig = P.figure("c", "rise", arr, {"Y1": 60e-12 + dl @ y1 + 1e-12,
                                      "Y2": 58e-12 + dl @ y2 + 1e-12}, z, params)
    assert fig.paired_mean == pytest.approx(float(np.mean(exact)), rel=1e-12)
    assert fig.paired_sigma == pytest.approx(float(np.std(exact, ddof=1)), rel=1e-12)
    assert fig.mc_mean == pytest.approx(fig.paired_mean + 1e-12, rel=1e-12)


# bench inputs
def test_bench_without_a_run_cache_cannot_run(tmp_path, capsys):
    assert bench.main(["--corner", "tt", "--cache", str(tmp_path / "none.sqlite")]) == 2
    assert "no run cache" in capsys.readouterr().err


def test_bench_with_a_run_missing_from_the_cache_cannot_run(tmp_path, capsys, monkeypatch):
    from sifta.cache import RunCache
    RunCache(tmp_path / "empty.sqlite").close()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert bench.main(["--corner", "tt", "--cache", str(tmp_path / "empty.sqlite"),
                       "--library", str(TT_LIB)]) == 2
    assert "not in the run cache" in capsys.readouterr().err


# one stage's slopes against a second simulation
def test_slopes_against_a_run_at_a_larger_slew(tmp_path):
    from sifta.config import load_config
    from sifta.kit import Kit
    from sifta.params import listed_cell_files, read_params
    from sifta.runner import Runner, state_point
    cfg = load_config(ROOT / "configs" / "sky130_tt.toml")
    kit = Kit(cfg.kit)
    params = read_params(kit, cfg.model_section, listed_cell_files())
    infos = load_cells()
    text = (f'[c]\nverilog = "{(CASES / "one_inv.v").relative_to(ROOT)}"\ninput = "IN"\n'
            'slew = 30e-12\nloads = {Y = 2e-15}\n')
    (tmp_path / "chains.toml").write_text(text)
    chain = read_chains(tmp_path / "chains.toml", infos)["c"]
    caps = pin_capacitances(TT_LIB, "sifta_tt_025C_1v80")
    runner = Runner(cfg, 1, kit, tmp_path / "work", run_root=tmp_path / "run", params=params)
    forms = P.measure_stages(runner, {("c", "rise"): (chain, {})}, infos, caps)
    (sf,) = forms[("c", "rise")]
    info, arc, k = P.stage_arc(infos, sf.stage)
    pts = [state_point(arc, arc.states[k], sf.slew * x, sf.load, "rise") for x in (1.0, 1.1)]
    res = runner.run_states({(info.name, ()): (info, pts)})
    for q in ("delay", "slew"):
        second = (res[(info.name, (), pts[1])][q] - res[(info.name, (), pts[0])][q]) / (0.1 * sf.slew)
        assert second * sf.slopes[q] > 0
        assert 0.5 < sf.slopes[q] / second < 2.0


# the max_smaller fault, written out
def test_max_smaller_fault_caught_as_written_out(tmp_path):
    # distinct rise at tt (sifta path, seed 20261222): paths of 263.492 and 171.031 ps,
    # Monte Carlo mean 268.820 ps; the smaller path in place of the max errs by
    # (268.820 - 171.031) / 268.820 = 36.4%, against a bound of 10%
    ns = _patched_ssta(tmp_path, ROOT / "tests" / "faults" / "max_smaller.patch")
    var = np.array([1.0, 1.0])
    a = ns["Form"](263.492e-12, [8e-12, 4e-12])
    b = ns["Form"](171.031e-12, [5e-12, 2e-12])
    for x, y in ((a, b), (b, a)):
        got, info = ns["clark_max"](x, y, var)
        assert got is b and info.mean == b.c
    assert P.error_pct(b.c, 268.820e-12) == pytest.approx(36.377, abs=1e-3)
    assert P.error_pct(P.clark_max(Form(a.c, a.v), Form(b.c, b.v), var)[1].mean,
                       268.820e-12) < 2.0


def _patched_ssta(tmp_path, patch: Path) -> dict:
    """sifta/ssta.py copied to tmp_path, patch applied to the copy, loaded as a module."""
    import importlib.util
    import subprocess
    import sys
    work = tmp_path / "copy"
    (work / "sifta").mkdir(parents=True)
    (work / "sifta" / "ssta.py").write_text((ROOT / "sifta" / "ssta.py").read_text())
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=work, check=True, timeout=30)
    assert "Deliberate test bug" in (work / "sifta" / "ssta.py").read_text()
    name = f"ssta_{patch.stem}"
    spec = importlib.util.spec_from_file_location(name, work / "sifta" / "ssta.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod      # dataclasses look their module up
    try:
        spec.loader.exec_module(mod)
    finally:
        del sys.modules[name]
    return vars(mod)


def _written_chain():
    """Three stages, u1 -> u2 to Y1 and u3 to Y2, with unequal slopes and vectors."""
    params = [SimpleNamespace(name="n", sigma=2.0), SimpleNamespace(name="p", sigma=0.5)]
    chain = SimpleNamespace(name="c", input="IN", outputs=("Y1", "Y2"), slew=30e-12)
    sfs = []
    for inst, a, b, d, s, dn, dp, sn, sp, kd, ks in (
            ("u1", "IN", "n1", 20e-12, 15e-12, 2e-12, 1e-12, 1e-12, 0.5e-12, 0.3, 0.1),
            ("u2", "n1", "n2", 40e-12, 30e-12, 3e-12, -1e-12, 2e-12, 1e-12, 0.4, 0.2),
            ("u4", "n2", "Y1", 30e-12, 20e-12, 1e-12, 1e-12, 1e-12, -2e-12, 0.6, 0.3),
            ("u3", "IN", "Y2", 88e-12, 25e-12, 1e-12, 3e-12, 1e-12, 1e-12, 0.2, 0.1)):
        sf = P.StageForm("c", "rise", _stage(inst, a, b), 30e-12 if a == "IN" else s, 1e-15)
        sf.entry = _Entry({"delay": d, "slew": s}, {("n", "delay"): dn, ("p", "delay"): dp,
                                                   ("n", "slew"): sn, ("p", "slew"): sp})
        sf.slopes = {"delay": kd, "slew": ks}
        sfs.append(sf)
    return chain, sfs, params


# the slew_flipped fault, written out
def test_slew_flipped_fault_against_the_margins_forms(tmp_path):
    # the margin's forms (each stage fed its input slew's vector negated) against the
    # patched propagate, stage by stage, and against a hand sum on Y1's three stages
    ns = _patched_ssta(tmp_path, ROOT / "tests" / "faults" / "slew_flipped.patch")
    chain, sfs, params = _written_chain()
    by = {o: f for o, _, f in P.slew_flipped_forms(chain, sfs, params)}
    for o, trail in P.trails(chain, sfs):
        arrival, slew = ns["Form"](0.0, np.zeros(2)), ns["Form"](chain.slew, np.zeros(2))
        for sf in trail:
            d, s = sf.form("delay", params), sf.form("slew", params)
            arrival, slew = ns["propagate"](arrival, slew, ns["Form"](d.c, d.v),
                                            ns["Form"](s.c, s.v), sf.slew,
                                            sf.slopes["delay"], sf.slopes["slew"])
        assert arrival.c == pytest.approx(by[o].c, rel=1e-12)
        assert np.allclose(arrival.v, by[o].v, rtol=1e-12, atol=0)
    # written out, per σ (s = D/σ): u1's slew vector S1 = (1/2, 0.5/0.5); u2's delay gains
    # -0.4 S1 and its slew S2 = (2/2, 1/0.5) - 0.2 S1; u4's delay gains -0.6 S2
    s1 = np.array([0.5, 1.0])
    s2 = np.array([1.0, 2.0]) - 0.2 * s1
    y1 = (np.array([1.0, 2.0]) + np.array([1.5, -2.0]) - 0.4 * s1 + np.array([0.5, 2.0])
          - 0.6 * s2) * 1e-12
    assert np.allclose(by["Y1"].v, y1, rtol=1e-12, atol=0)
    built = {o: f for o, _, f in P.path_forms(chain, sfs, params)}
    assert not np.allclose(built["Y1"].v, y1, rtol=1e-3, atol=0)   # a term to flip
    assert np.allclose(by["Y2"].v, built["Y2"].v, rtol=1e-12, atol=0)  # Y2's one stage is
    # fed the chain's input, which has no slew vector


def _drawn(seed: int, n: int):
    """The written chain's arrival and n fixed-seed draws: (chain, sfs, params, arr, z,
    Δλ)."""
    chain, sfs, params = _written_chain()
    arr = P.arrival(chain, sfs, params, np.array([4.0, 0.25]))
    z = np.random.Generator(np.random.PCG64(seed)).standard_normal((n, 2))
    return chain, sfs, params, arr, z, z * np.array([2.0, 0.5])


def test_slew_flipped_margin_against_the_paired_bound():
    chain, sfs, params, arr, z, dl = _drawn(11, 500)
    exact = np.max(np.stack([f.at(dl) for _, _, f in arr.paths]), axis=0)
    outputs = {o: f.at(dl) for o, _, f in arr.paths}
    fig = P.figure("c", "rise", arr, outputs, z, params)
    assert fig.paired_sigma_pct == pytest.approx(0.0, abs=1e-9)   # the forms are the runs
    res = SimpleNamespace(figures=[fig], forms={("c", "rise"): sfs}, z=z)
    lines = P.slew_flipped_margin(res, {"c": chain}, params)
    flipped = P.paired_sigma(P.slew_flipped_forms(chain, sfs, params), z, params)
    pct = 100 * abs(flipped - float(np.std(exact, ddof=1))) / float(np.std(exact, ddof=1))
    assert pct > 5.0 and f"{pct:.2f}%" in lines[0] and "it breaches" in lines[-1]
    with pytest.raises(P.PathError, match="no draws"):
        P.slew_flipped_margin(SimpleNamespace(figures=[fig], forms={}, z=None), {}, params)


# the max's excess over the larger path mean
def test_excess_written_out_and_its_standard_error():
    y1 = np.array([10.0, 12.0, 9.0, 11.0])
    y2 = np.array([11.0, 10.0, 10.0, 10.0])   # mean 10.25 under y1's 10.5
    for outs in ({"Y1": y1, "Y2": y2}, {"Y2": y2, "Y1": y1}):
        e, se = P.excess(outs)
        # max - y1 = 1, 0, 1, 0: mean 0.5, sd sqrt(1/3), se sqrt(1/3)/2
        assert e == pytest.approx(0.5) and se == pytest.approx(np.sqrt(1 / 3) / 2)
    for bad in ({"Y1": y1}, {"Y1": y1, "Y2": y2[:3]}, {"Y1": y1[:1], "Y2": y2[:1]}):
        with pytest.raises(P.PathError, match="excess"):
            P.excess(bad)


def test_excess_figures_of_a_two_output_chain():
    chain, sfs, params, arr, z, dl = _drawn(3, 400)
    outputs = {o: f.at(dl) + 1e-12 for o, _, f in arr.paths}
    fig = P.figure("c", "rise", arr, outputs, z, params)
    a, b = (f.c for _, _, f in arr.paths)
    assert fig.excess["clark"] == pytest.approx(arr.mean - max(a, b), rel=1e-12)
    assert fig.excess["clark"] > 0
    # the same draws shifted by 1 ps: the paired and Monte Carlo excesses agree
    assert fig.excess["mc"] == pytest.approx(fig.excess["paired"], rel=1e-9)
    one = P.figure("c", "rise", P.Arrival(arr.paths[0][2], 1e-10, 1e-12, [], arr.paths[:1]),
                   {"Y1": outputs["Y1"]}, z, params)
    assert one.excess is None


# the case max_larger: Clark's max against the larger operand (fifth-turn review, Y2)
# close chain (sifta path in CI at bec8520, seed 20261222): (corner, edge, path to Y1's
# constant and σ, path to Y2's, ρ, Monte Carlo mean and σ), in ps
CLOSE = [("tt", "rise", 173.669, 4.744, 173.648, 5.556, 0.7327, 179.696, 4.752),
         ("tt", "fall", 184.131, 7.474, 184.163, 5.974, 0.9270, 189.520, 6.265),
         ("ss", "rise", 248.485, 8.001, 248.819, 10.010, 0.7223, 261.758, 8.334),
         ("ss", "fall", 262.962, 13.699, 263.448, 10.410, 0.9342, 274.749, 11.849)]


def _close_forms(ns, c1, s1, c2, s2, rho):
    return (ns["Form"](c1 * 1e-12, [s1 * 1e-12, 0.0]),
            ns["Form"](c2 * 1e-12, [s2 * rho * 1e-12, s2 * np.sqrt(1 - rho * rho) * 1e-12]))


def test_clark_max_on_the_close_chain_as_printed():
    # Clark's max of the printed forms gives the printed SSTA mean (tt rise 175.191 ps)
    ns = vars(__import__("sifta.ssta", fromlist=["Form"]))
    a, b = _close_forms(ns, *CLOSE[0][2:7])
    _, info = P.clark_max(a, b, np.ones(2))
    assert info.mean == pytest.approx(175.191e-12, abs=0.002e-12)


@pytest.mark.parametrize("corner", [
    pytest.param("tt", marks=pytest.mark.xfail(strict=True, reason=(
        "miss:max_excess (signoff/pending): at tt the larger operand's mean errs by 3.35% "
        "and 2.83% and its sigma by 0.17% and 4.64%, under the 10% bounds"))),
    "ss"])
def test_a_max_returning_the_larger_operand_breaches_a_gated_figure(tmp_path, corner):
    # at ss the larger-constant path (Y2, by 0.33 and 0.49 ps) has the sigma far from
    # Clark's: 10.010 against 8.334 ps (rise, 20.1%) and 10.410 against 11.849 (fall,
    # 12.1%), so path_sigma catches the case there; the mean catches it at no corner
    ns = _patched_ssta(tmp_path, ROOT / "tests" / "cases" / "max_larger.patch")
    worst = {"mean_error_pct": 0.0, "sigma_error_pct": 0.0}
    rows = [r for r in CLOSE if r[0] == corner]
    for _, edge, c1, s1, c2, s2, rho, mc_mean, mc_sigma in rows:
        a, b = _close_forms(ns, c1, s1, c2, s2, rho)
        got, info = ns["clark_max"](a, b, np.ones(2))
        assert got.c == max(a.c, b.c)                  # the patch is in force
        worst["mean_error_pct"] = max(worst["mean_error_pct"],
                                      P.error_pct(info.mean, mc_mean * 1e-12))
        worst["sigma_error_pct"] = max(worst["sigma_error_pct"],
                                       P.error_pct(info.sigma, mc_sigma * 1e-12))
    # tt rise: (179.696 - 173.669) / 179.696 = 3.354%; the mean stays under 10% at both
    assert worst["mean_error_pct"] == pytest.approx(
        max(P.error_pct(max(r[2], r[4]), r[7]) for r in rows), rel=1e-9)
    assert worst["mean_error_pct"] < 5.0
    assert bench.misses(worst), f"no gated figure breaches at {corner}: {worst}"


# the configuration's [path] table
@pytest.mark.parametrize("table, match", [
    ("[path]\nchains = \"configs/chains.toml\"\nseed = 1\nsamples = 0\n", "not a positive"),
    ("[path]\nchains = \"configs/chains.toml\"\nseed = true\nsamples = 500\n", "not a positive"),
    ("[path]\nchain = \"configs/chains.toml\"\n", "unknown key"),
    ("[path]\nchains = 3\n", "not a path"),
])
def test_bad_path_table_fails(table, match, tmp_path):
    from sifta.config import ConfigError, load_config
    text = (ROOT / "configs" / "sky130_tt.toml").read_text().split("[path]")[0] + table
    (tmp_path / "c.toml").write_text(text)
    with pytest.raises(ConfigError, match=match):
        load_config(tmp_path / "c.toml")


def test_a_configuration_without_a_path_table_cannot_run(tmp_path):
    from sifta.config import load_config
    text = (ROOT / "configs" / "sky130_tt.toml").read_text().split("[path]")[0]
    (tmp_path / "c.toml").write_text(text)
    with pytest.raises(P.PathError, match=r"no \[path\]"):
        P.setup(load_config(tmp_path / "c.toml"))
