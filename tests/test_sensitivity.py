"""The step rule of sifta.sensitivity on synthetic D values (no ngspice): agreement just
inside and just past the floor and the relative bound, each in both orders of the two
steps; below floor marked, not flagged; the first agreeing pair wins; a parameter that
never agrees is flagged."""
import math

import pytest

from sifta.sensitivity import (PAIRS, SensitivityError, Verdict, agree, central, judge,
                               read_sample)

from conftest import ROOT

F = 0.05e-12     # a floor of 0.05 ps a σ
REL = 0.05


def test_pairs_are_the_architecture_sweep():
    assert PAIRS == ((1.0, 0.5), (0.5, 0.25), (2.0, 1.0))


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_floor_just_inside_and_just_past(order):
    d_small = 0.2e-12                    # rel * |D| = 0.01 ps, under the floor
    inside, past = d_small + 0.99 * F, d_small + 1.01 * F
    for other, expect in ((inside, True), (past, False)):
        args = (d_small, 0.5, other, 1.0) if order == "small first" else (other, 1.0, d_small, 0.5)
        assert agree(*args, F, REL) is expect


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_rel_just_inside_and_just_past(order):
    d_small = 10e-12                     # rel * |D| = 0.5 ps, over the floor
    for other, expect in ((d_small * (1 + 0.99 * REL), True), (d_small * (1 + 1.01 * REL), False)):
        args = (d_small, 0.5, other, 1.0) if order == "small first" else (other, 1.0, d_small, 0.5)
        assert agree(*args, F, REL) is expect


def test_rel_is_taken_at_the_smaller_step_in_both_orders():
    # |D| at the smaller step is 10 ps; at the larger 12 ps. rel of the smaller: 0.5 ps,
    # so a difference of 0.55 ps disagrees whichever order the steps come in.
    a, b = 10e-12, 10.55e-12
    assert not agree(a, 0.25, b, 0.5, F, REL)
    assert not agree(b, 0.5, a, 0.25, F, REL)


def test_first_pair_agrees_and_its_smaller_step_wins():
    v = judge({1.0: 10.2e-12, 0.5: 10.0e-12}, F, REL)
    assert v == Verdict("agreed", 10.0e-12, 0.5)


def test_first_pair_disagrees_second_agrees_picks_the_second():
    D = {1.0: 12.0e-12, 0.5: 10.0e-12}
    v = judge(D, F, REL)
    assert v.status == "need" and v.need == (0.25,)
    D[0.25] = 10.1e-12
    v = judge(D, F, REL)
    assert v == Verdict("agreed", 10.1e-12, 0.25)


def test_third_pair():
    D = {1.0: 12.0e-12, 0.5: 10.0e-12, 0.25: 8.0e-12}
    v = judge(D, F, REL)
    assert v.status == "need" and v.need == (2.0,)
    D[2.0] = 12.3e-12
    assert judge(D, F, REL) == Verdict("agreed", 12.0e-12, 1.0)


def test_never_agrees_is_flagged_without_a_value():
    D = {1.0: 12.0e-12, 0.5: 10.0e-12, 0.25: 8.0e-12, 2.0: 16.0e-12}
    v = judge(D, F, REL)
    assert v.status == "flagged" and v.value is None and v.step is None


def test_under_the_floor_at_every_step_is_marked_not_flagged():
    # noise-sized values of opposite sign: no pair agrees (differences of 1.5 floors)
    D = {1.0: 0.8 * F, 0.5: -0.7 * F, 0.25: 0.8 * F, 2.0: -0.7 * F}
    v = judge(D, F, REL)
    assert v == Verdict("below_floor", 0.8 * F, 1.0)
    # one step just over the floor: flagged
    D[2.0] = -1.01 * F
    assert judge(D, F, REL).status == "flagged"


def test_agreeing_pair_under_the_floor_is_marked_below_floor():
    assert judge({1.0: 0.3 * F, 0.5: 0.2 * F}, F, REL) == Verdict("below_floor", 0.2 * F, 0.5)
    # just over the floor at one of the two steps: agreed
    assert judge({1.0: 1.01 * F, 0.5: 0.99 * F}, F, REL).status == "agreed"


@pytest.mark.parametrize("bad", [math.nan, math.inf, None])
def test_garbled_d_raises(bad):
    with pytest.raises(SensitivityError):
        judge({1.0: 1e-12, 0.5: bad}, F, REL)


def test_step_outside_the_sweep_raises():
    with pytest.raises(SensitivityError):
        judge({1.0: 1e-12, 0.3: 1e-12}, F, REL)


def test_central_difference_by_hand():
    # x = 3 + 2u + 5u^2 (u in σ): central difference is 2 at every step
    x = lambda u: 3 + 2 * u + 5 * u * u  # noqa: E731
    for h in (0.25, 0.5, 1.0, 2.0):
        assert central(x(h), x(-h), h) == pytest.approx(2.0, rel=1e-12)


def test_sample_file_of_the_repository_reads():
    groups = read_sample(ROOT / "configs" / "ci_sample.toml")
    assert ("sky130_fd_sc_hd__buf_4", "A->X") in groups


def test_sample_file_missing_or_garbled_raises(tmp_path):
    with pytest.raises(SensitivityError, match="not found"):
        read_sample(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[[group]]\ncell = \"x\"\n")
    with pytest.raises(SensitivityError, match="needs exactly"):
        read_sample(bad)
    bad.write_text("[[group]\n")
    with pytest.raises(SensitivityError):
        read_sample(bad)


def test_noise_and_floor_take_the_smaller_bound_in_both_orders():
    from sifta.sensitivity import floor_at, noise_at
    # 0.065 ps against 1.03e-4 |x0|: a 100 ps entry takes the relative one, a 1000 ps
    # entry the absolute one
    assert noise_at(100e-12) == pytest.approx(1.03e-4 * 100e-12)
    assert noise_at(1000e-12) == pytest.approx(0.065e-12)
    assert noise_at(-100e-12) == noise_at(100e-12)
    assert floor_at(100e-12) == pytest.approx(6 * noise_at(100e-12))
    assert floor_at(1000e-12) == pytest.approx(0.39e-12)


def test_reach_probe_just_inside_and_just_past_its_bound():
    from sifta.sensitivity import noise_at, probe_verdict
    x0 = 50e-12
    n = noise_at(x0)
    assert probe_verdict([(x0 + 1.01 * n, x0)])[0] is True
    assert probe_verdict([(x0 - 1.01 * n, x0)])[0] is True      # a delay that falls
    assert probe_verdict([(x0 + 0.99 * n, x0)])[0] is False
    assert probe_verdict([(x0, x0)])[0] is False


def test_reach_probe_takes_the_edge_with_the_most_noise_bounds_in_both_orders():
    from sifta.sensitivity import noise_at, probe_verdict
    # edge a: 0.05 ps at x0 = 40 ps (bound 0.0041 ps, 12 bounds); edge b: 0.06 ps at
    # x0 = 2000 ps (bound 0.065 ps, 0.9 bounds): reached through edge a, either order
    a, b = (40e-12 + 0.05e-12, 40e-12), (2000e-12 + 0.06e-12, 2000e-12)
    for pairs in ([a, b], [b, a]):
        reached, change, bound = probe_verdict(pairs)
        assert reached and change == pytest.approx(0.05e-12) and bound == noise_at(40e-12)
    # both under their bounds: refused, reporting the nearer one
    a = (40e-12 + 0.003e-12, 40e-12)
    for pairs in ([a, b], [b, a]):
        reached, change, bound = probe_verdict(pairs)
        assert not reached and change == pytest.approx(0.06e-12)


@pytest.mark.parametrize("pairs", [[], [(math.nan, 1e-12)], [(1e-12, math.inf)]])
def test_reach_probe_garbled_input_raises(pairs):
    from sifta.sensitivity import probe_verdict
    with pytest.raises(SensitivityError):
        probe_verdict(pairs)


class _FakeRunner:
    """A Runner stand-in: x = x0 + s·Δλ per parameter (no ngspice), and one λ move
    whose runs fail, to hold sensitivities()'s bookkeeping."""

    def __init__(self, params, fail=None):
        from types import SimpleNamespace
        self.params = params
        self.cfg = SimpleNamespace(name="fake", corner="tt")
        self.header = SimpleNamespace(time_unit_s=1e-9, cap_unit_f=1e-12)
        self.runs = self.hits = self.loads = 0
        self.cpu = 0.0
        self.jobs = 1
        self.fail = fail
        self.moves = []

    def run_states(self, work, stage=""):
        out = {}
        for (cell, lam), (info, points) in work.items():
            self.moves.append(lam)
            for p in points:
                self.runs += 1
                if lam and lam[0][0] == self.fail:
                    out[(cell, lam, p)] = {"error": f"injected failure at {lam[0][0]}"}
                    continue
                base = 50e-12 + 1e-12 * (p.state[0][1] if p.state else 0)
                d = sum((v - 0.0) * 1e-9 for _, v in lam)      # s = 1e-9 s a unit
                out[(cell, lam, p)] = {"delay": base + d, "slew": 20e-12 + 0.5 * d,
                                       "charge": 0.0}
        return out


def _fake_setup(fail=None):
    from sifta.cells import load_cells
    from sifta.params import Param
    params = [Param(name=n, source="t", line=1, dist="gauss", sigma=0.01, nominal=0.0,
                    unit="V", spread="t") for n in ("pa", "pb")]
    info = load_cells()["sky130_fd_sc_hd__inv_1"]
    grid = {info.name: {"A->Y": {"base_slews": [0.01, 0.1], "base_loads": [0.001, 0.01]}}}
    return _FakeRunner(params, fail), {info.name: info}, grid


def test_sensitivities_bookkeeping_on_an_affine_response():
    import sifta.sensitivity as S
    r, cells, grid = _fake_setup()
    res = S.sensitivities(r, cells, grid, log=lambda *a: None)
    assert not res.failed and len(res.entries) == 8
    for e in res.entries:
        for name in ("pa", "pb"):
            v = e.verdicts[(name, "delay")]
            assert v.status == "agreed" and v.step == 0.5
            assert v.value / 0.01 == pytest.approx(1e-9, rel=1e-9)
            assert e.verdicts[(name, "slew")].value / 0.01 == pytest.approx(0.5e-9, rel=1e-9)
    # nominal, the +2σ probe of each parameter, then ±1σ and ±0.5σ of each
    assert len(set(r.moves)) == 1 + 2 + 2 * 4


def test_sensitivities_failed_run_leaves_the_cell_out_naming_it():
    import sifta.sensitivity as S
    r, cells, grid = _fake_setup(fail="pb")
    res = S.sensitivities(r, cells, grid, log=lambda *a: None)
    assert res.entries == []
    why = res.failed["sky130_fd_sc_hd__inv_1"]
    assert why and "injected failure at pb" in why[0]


def test_sensitivities_of_a_three_state_cell():
    # einvp_1: A->Z and the enable give delay and transition, the disable delay only, on
    # its one TE edge; a disable run has no transition, so a fake run gives none
    import sifta.sensitivity as S
    from sifta.cells import load_cells
    r, _, _ = _fake_setup()
    base = r.run_states

    def run_states(work, stage=""):
        out = base(work, stage)
        for k, v in out.items():
            if k[2].kind == "disable":
                v.pop("slew")
        return out
    r.run_states = run_states
    info = load_cells()["sky130_fd_sc_hd__einvp_1"]
    g = {"base_slews": [0.01, 0.1], "base_loads": [0.003, 0.01]}
    grid = {info.name: {k: g for k in ("A->Z", "TE->Z(enable)", "TE->Z(disable)")}}
    res = S.sensitivities(r, {info.name: info}, grid, log=lambda *a: None)
    assert not res.failed and len(res.entries) == 3 * 8
    rows, _ = S.store_rows(res, r.params)
    by = {}
    for row in rows:
        by.setdefault(row["arc"], []).append(row)
    assert len(by["A->Z"]) == len(by["TE->Z(enable)"]) == 16 and len(by["TE->Z(disable)"]) == 8
    assert {row["tbl"] for row in by["TE->Z(disable)"]} == {"cell_rise", "cell_fall"}
    # the runs' own edges: TE rises for both enable tables, falls for both disable ones
    assert {row["in_edge"] for row in by["TE->Z(enable)"]} == {"rise"}
    assert {row["in_edge"] for row in by["TE->Z(disable)"]} == {"fall"}
    assert {(row["tbl"], row["side_state"]) for row in by["TE->Z(disable)"]} == \
        {("cell_rise", "A"), ("cell_fall", "!A")}
