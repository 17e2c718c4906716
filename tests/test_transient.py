"""The transient settings' measured effect on delay and slew (SIFTA method, section
"Transient settings"): the max step at STEP_DIV against a step four times finer, at tt,
on the four corners of inv_1's base grid and at the spine's worst point of
scripts/transient_cost.py (a22oi_1 A2->Y, 1.5 ns, 0.5 fF, rising input, every side
state); and a tail too short for its point raises, never measures. Run with -s to print
the figures."""
import pytest

from sifta import measure, point
from sifta.cells import load_cells
from sifta.config import check_config, load_config
from sifta.functions import cell_arcs
from sifta.point import STEP_DIV, STEP_MIN, Point, simulate_point
from sifta.runner import arc_deck
from sifta.session import Session

from conftest import ROOT

INV = "sky130_fd_sc_hd__inv_1"
A22OI = "sky130_fd_sc_hd__a22oi_1"


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    cfg = load_config(ROOT / "configs" / "sky130_tt.toml")
    kit, header = check_config(cfg)
    models = kit.model_include(cfg.model_section, tmp_path_factory.mktemp("models"))
    return cfg, header, models, measure.Thresholds(header, header.vdd)


def _points(cell, key, pairs, edges=("rise", "fall")):
    info = load_cells()[cell]
    arc = {a.key: a for a in cell_arcs(info)}[key]
    return info, [Point(arc.related_pin, arc.pin, st.values, st.sense, s, c, e)
                  for st in arc.states for s, c in pairs for e in edges]


def test_step_effect(tt):
    cfg, header, models, th = tt
    cases = [_points(INV, "A->Y", [(s, c) for s in (0.01e-9, 1.5e-9)
                                   for c in (0.5e-15, 181.284e-15)]),
             _points(A22OI, "A2->Y", [(1.5e-9, 0.5e-15)], ("rise",))]
    worst = {"delay": 0.0, "slew": 0.0}
    for info, points in cases:
        s = Session(arc_deck(info, cfg, models, header.vdd), info.name)
        try:
            for p in points:
                a = simulate_point(s, th, info.inputs, p)
                b = simulate_point(s, th, info.inputs, p,
                                      settings={"step_div": 4 * STEP_DIV})
                assert b["step"] < a["step"] or a["step"] == STEP_MIN
                for k in worst:
                    d = abs(a[k] - b[k])
                    worst[k] = max(worst[k], d)
                    print(f"{info.name[16:]} {p.pin} {dict(p.state)} slew {p.slew*1e12:7.1f} ps "
                          f"load {p.load*1e15:7.2f} fF {p.in_edge:4s} {k:5s} "
                          f"{a[k]*1e12:9.4f} ps, finer step {b[k]*1e12:9.4f} ps, "
                          f"diff {d*1e12:.4f} ps")
        finally:
            s.close()
    print(f"worst difference: delay {worst['delay']*1e12:.4f} ps, slew {worst['slew']*1e12:.4f} ps")
    # a tenth of the 2 ps floor of the arc bound
    assert worst["delay"] < 0.2e-12
    assert worst["slew"] < 0.2e-12


def test_unsettled_at_the_stop_time_raises(tt):
    # a22oi_1 A2->Y, input falling (output rising through the two series pull-ups), 0.01 ns,
    # 88.8 fF at tt: the output settles 4.37 ns after the input ramp ends
    # (scripts/transient_cost.py --tails). With the settings' tail the run ends early,
    # once settled. With a stop time of delay + slew after the ramp (a quarter of that as
    # the tail) every crossing lies before the stop, but the output is still short of its
    # end rail there: the run raises, it is not measured.
    cfg, header, models, th = tt
    info, points = _points(A22OI, "A2->Y", [(0.01e-9, 88.8161e-15)], ("fall",))
    p = points[0]
    s = Session(arc_deck(info, cfg, models, header.vdd), info.name)
    try:
        ok = simulate_point(s, th, info.inputs, p)
        assert ok["delay"] > 0
        assert ok["end"] < ok["stop"]
        full = th.full_ramp(p.slew, p.in_edge)
        short = {"settle_base": (ok["delay"] + ok["slew"]) / point.STOP_TAILS, "settle_r": 0.0}
        with pytest.raises(measure.Unsettled, match="unsettled"):
            simulate_point(s, th, info.inputs, p, settings=short)
        # a stop time just past the early end's last sample is enough
        enough = {"settle_base": (ok["end"] - point.LEAD - full) / point.STOP_TAILS * 1.01,
                  "settle_r": 0.0}
        again = simulate_point(s, th, info.inputs, p, settings=enough)
        assert again["delay"] == ok["delay"] and again["slew"] == ok["slew"]
    finally:
        s.close()


def test_maj3_slow_inner_node_settles_before_the_stop_time(tmp_path):
    # maj3_1 A->X, A falling with B&!C at ss, 0.01 ns, 0.5 fF: x_m rises through two
    # series 0.42 um pfets, and X is still at 0.157 V at the first stop time of the
    # settings' tail (0.43 ns, the grid's run of 2026-12-21); the run goes on until X has
    # settled, inside the stop time of four tails, and the delay is 374.5 ps
    cfg = load_config(ROOT / "configs" / "sky130_ss.toml")
    kit, header = check_config(cfg)
    models = kit.model_include(cfg.model_section, tmp_path)
    th = measure.Thresholds(header, header.vdd)
    info, points = _points("sky130_fd_sc_hd__maj3_1", "A->X", [(0.01e-9, 0.5e-15)], ("fall",))
    p = next(q for q in points if dict(q.state) == {"B": 1, "C": 0})
    s = Session(arc_deck(info, cfg, models, header.vdd), info.name)
    try:
        r = simulate_point(s, th, info.inputs, p)
    finally:
        s.close()
    full = th.full_ramp(p.slew, p.in_edge)
    _, first = point.tran_settings(full, p.load)
    assert r["stop"] == pytest.approx(point.LEAD + full + point.STOP_TAILS * (first - point.LEAD - full))
    assert first < r["end"] < r["stop"]
    assert r["delay"] == pytest.approx(374.5e-12, abs=1e-12)


# one point of three cells, with and without the early end
SAME = [(INV, "A->Y", {}, 0.1225e-9, 5e-15, "rise"),
        ("sky130_fd_sc_hd__xor2_1", "A->X[B]", {"B": 1}, 0.035e-9, 2e-15, "fall"),
        ("sky130_fd_sc_hd__mux2i_1", "S->Y[A0&!A1]", {"A0": 1, "A1": 0}, 0.4286e-9, 10e-15, "rise")]


@pytest.mark.parametrize("cell,key,state,slew,load,edge", SAME)
def test_early_end_leaves_delay_and_slew(tt, cell, key, state, slew, load, edge):
    cfg, header, models, th = tt
    info, points = _points(cell, key, [(slew, load)], (edge,))
    p = next(q for q in points if all(dict(q.state)[k] == v for k, v in state.items()))
    s = Session(arc_deck(info, cfg, models, header.vdd), info.name)
    try:
        early = simulate_point(s, th, info.inputs, p)
        whole = simulate_point(s, th, info.inputs, p, settings={"settle_stop": False})
    finally:
        s.close()
    assert early["end"] < whole["end"]
    for k in ("delay", "slew", "pin_cap"):
        assert early[k] == pytest.approx(whole[k], abs=0.01e-12 if k != "pin_cap" else 1e-20), k
