"""Failure paths of `sifta path` (fifth-turn review, Y4): a flagged operating point, a
failed nominal stage run, a failed chain sample, a stage driven by a max and the balancing
load's 1 pF limit each fail, naming what failed. The runs are made up: a runner that
answers from a table, and a sensitivity sweep that hands out verdicts."""
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sifta import path as P
from sifta.cells import load_cells
from sifta.chain import read_chains
from sifta.sensitivity import Verdict

CASES = Path(__file__).parent / "cases" / "chains"
PARAMS = [SimpleNamespace(name="n_vth", sigma=0.01), SimpleNamespace(name="p_vth", sigma=0.02)]


@pytest.fixture(scope="module")
def infos():
    return load_cells()


def _chain(tmp_path, infos, verilog: str, loads: str = "{Y = 2e-15}"):
    (tmp_path / "chains.toml").write_text(
        f'[c]\nverilog = "{CASES / verilog}"\ninput = "IN"\nslew = 30e-12\n'
        f'loads = {loads}\n')
    return read_chains(tmp_path / "chains.toml", infos)["c"]


class Runner:
    """Answers each nominal point with a made-up delay and slew; fail names the stages
    (cells) whose runs fail."""
    def __init__(self, fail=()):
        self.params, self.fail = PARAMS, set(fail)
        self.cfg = SimpleNamespace(name="sky130_tt")
        self.stages = []

    def run_states(self, work, stage="runs"):
        self.stages.append(stage)
        out = {}
        for (cell, lam), (_, pts) in work.items():
            for p in pts:
                out[(cell, lam, p)] = ({"error": "timestep too small"} if cell in self.fail
                                       else {"delay": 20e-12 + 0.2 * p.slew,
                                             "slew": 30e-12 + 0.1 * p.slew})
        return out


def _sweep(flag=None):
    """A sweep that agrees every parameter, or flags flag = (parameter, quantity)."""
    def sweep(entries, params, res, run, failed, name):
        for e in entries:
            for p in params:
                for q in e.arc.quantities:
                    e.D[(p.name, q)] = {0.5: 1e-13, 1.0: 2e-13}
                    e.verdicts[(p.name, q)] = (Verdict("flagged") if (p.name, q) == flag
                                               else Verdict("agreed", 1e-13, 1.0))
    return sweep


def test_an_agreed_operating_point_gives_forms(tmp_path, infos, monkeypatch):
    # the made-up runs pass, so each failure below is the one named
    chain = _chain(tmp_path, infos, "one_inv.v")
    monkeypatch.setattr(P, "sweep", _sweep())
    forms = P.measure_stages(Runner(), {("c", "rise"): (chain, {})}, infos,
                             {("sky130_fd_sc_hd__inv_1", "A"): {"rise": 1e-15, "fall": 1e-15}})
    (sf,) = forms[("c", "rise")]
    assert sf.slopes["delay"] == pytest.approx(0.2) and sf.slew == 30e-12


@pytest.mark.parametrize("flag", [("n_vth", "delay"), ("p_vth", "slew")])
def test_a_flagged_operating_point_fails_naming_it(tmp_path, infos, monkeypatch, flag):
    chain = _chain(tmp_path, infos, "one_inv.v")
    monkeypatch.setattr(P, "sweep", _sweep(flag))
    with pytest.raises(P.PathError, match=rf"flagged operating point.*u1.*{flag[1]} in "
                                          rf"{flag[0]}"):
        P.measure_stages(Runner(), {("c", "rise"): (chain, {})}, infos,
                         {("sky130_fd_sc_hd__inv_1", "A"): {"rise": 1e-15, "fall": 1e-15}})


def test_a_failed_nominal_stage_run_fails_naming_the_stage(tmp_path, infos, monkeypatch):
    chain = _chain(tmp_path, infos, "one_inv.v")
    monkeypatch.setattr(P, "sweep", _sweep())
    with pytest.raises(P.PathError, match=r"c rise: .*u1.*nominal run failed: timestep"):
        P.measure_stages(Runner(fail={"sky130_fd_sc_hd__inv_1"}),
                         {("c", "rise"): (chain, {})}, infos,
                         {("sky130_fd_sc_hd__inv_1", "A"): {"rise": 1e-15, "fall": 1e-15}})


def test_a_stage_driven_by_a_max_is_refused(tmp_path, infos, monkeypatch):
    chain = _chain(tmp_path, infos, "max_inside.v")
    monkeypatch.setattr(P, "sweep", _sweep())
    caps = {(c, p): {"rise": 1e-15, "fall": 1e-15}
            for c, p in (("sky130_fd_sc_hd__inv_1", "A"), ("sky130_fd_sc_hd__nand2_1", "A"),
                         ("sky130_fd_sc_hd__nand2_1", "B"))}
    with pytest.raises(P.PathError, match=r"u2.* is driven by a max of 2 arcs"):
        P.measure_stages(Runner(), {("c", "rise"): (chain, {})}, infos, caps)


@pytest.mark.parametrize("sample", [0, 3])
def test_a_failed_chain_sample_fails_naming_it(tmp_path, infos, monkeypatch, sample):
    chain = _chain(tmp_path, infos, "one_inv.v")
    monkeypatch.setattr(P, "chain_deck", lambda *a: "* made-up deck\n")
    monkeypatch.setattr(P, "chain_facts", lambda runner, deck: {"deck": deck})

    class ChainRunner:
        cache, cache_only, hits, cfg = None, False, 0, SimpleNamespace(name="sky130_tt")
        models, vdd, th = Path("/nowhere"), 1.8, None

        def _pool(self, chunks, n, stage, job):
            out = []
            for _, _, payload in chunks:
                res = []
                for k, _ in enumerate(payload["states"]):
                    for _ in payload["edges"]:
                        res.append({"error": "λ state not set"} if k == sample
                                   else {"delay_Y": 50e-12})
                out.append(res)
            return out

    runs = {("c", e): SimpleNamespace(facts=lambda: []) for e in ("rise", "fall")}
    lams = [(("n_vth", 0.0),)] * 5
    with pytest.raises(P.PathError, match=rf"c rise at sky130_tt: sample {sample} failed: "
                                          r"λ state not set"):
        P.chain_runs(ChainRunner(), {"c": chain}, runs, infos, lams, "test")


def _balance_with(monkeypatch, slope: float):
    """A close chain whose early output (Y1, 100 ps) gains slope seconds a farad of load
    against Y2 at 110 ps."""
    chain = SimpleNamespace(name="c", balance=True, outputs=("Y1", "Y2"))
    monkeypatch.setattr(P, "_table_stages", lambda *a: None)
    monkeypatch.setattr(P, "_table_arrivals", lambda chain, infos, caps, prepared, extra: {
        "Y1": 100e-12 + slope * extra.get("Y1", 0.0), "Y2": 110e-12})
    return P.balance(chain, {}, {}, {}, "rise")


def test_a_balance_just_under_1_pf_is_found(monkeypatch):
    # 10 ps at 10.2 ps a pF: 0.980 pF
    (c,) = _balance_with(monkeypatch, 10.2e-12 / 1e-12).values()
    assert c == pytest.approx(10 / 10.2 * 1e-12, abs=2e-17)


def test_a_balance_past_1_pf_fails(monkeypatch):
    # 10 ps at 9.8 ps a pF: 1.02 pF
    with pytest.raises(P.PathError, match="no load under 1 pF on Y1 balances it"):
        _balance_with(monkeypatch, 9.8e-12 / 1e-12)
