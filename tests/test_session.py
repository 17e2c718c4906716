"""Session layer against libngspice: errors raise, alter and alterparam+reset agree
(finding B1), the stripped model include equals the kit's own lines (finding L1),
and the pool gives the same numbers with 1 and 3 workers."""
import numpy as np
import pytest

from sifta import measure
from sifta.cells import load_cells
from sifta.point import Point, simulate_point
from sifta.runner import Runner, arc_deck
from sifta.config import check_config, load_config
from sifta.functions import derive_arcs
from sifta.ngspice import SimulationError
from sifta.session import Session, StopWhen

from conftest import ROOT

INV = "sky130_fd_sc_hd__inv_1"


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    cfg = load_config(ROOT / "configs" / "sky130_tt.toml")
    kit, header = check_config(cfg)
    work = tmp_path_factory.mktemp("work")
    models = kit.model_include(cfg.model_section, work)
    info = load_cells()[INV]
    th = measure.Thresholds(header, header.vdd)
    state = derive_arcs(INV, info.inputs, info.function)[0].states[0]
    return cfg, kit, header, models, info, th, state, work


def _point(state, slew, load, edge="rise"):
    return Point("A", "Y", state.values, state.sense, slew, load, edge)


def test_deck_with_error_line_raises(tt):
    cfg, kit, header, models, info, th, state, work = tt
    deck = f"* bad deck\n.include {models}\nV1 a 0 1.8\nX1 a 0 nosuchsubckt\n.end\n"
    with pytest.raises(SimulationError):
        s = Session(deck, "bad")
        s.tran(1e-12, 1e-10, ["v(a)"])


def test_alterparam_unknown_name_raises(tt):
    cfg, kit, header, models, info, th, state, work = tt
    s = Session(arc_deck(info, cfg, models, header.vdd), "inv")
    try:
        with pytest.raises(SimulationError, match="not found"):
            s.set_params({"sw_nosuch_parameter": 1.0})
    finally:
        s.close()


def test_alter_and_reset_routes_agree(tt):
    """The same grid point reached by alter only, and after alterparam + reset (which
    re-loads the circuit, so the session applies its alters again), agrees to 1e-6."""
    cfg, kit, header, models, info, th, state, work = tt
    s = Session(arc_deck(info, cfg, models, header.vdd), "inv")
    try:
        first = simulate_point(s, th, info.inputs, _point(state, 0.05e-9, 5e-15))
        simulate_point(s, th, info.inputs, _point(state, 0.5e-9, 20e-15, "fall"))
        by_alter = simulate_point(s, th, info.inputs, _point(state, 0.05e-9, 5e-15))
        s.set_params({"sw_polycd": 0.0})          # its nominal value: a reset, same λ
        assert s.resets == 1
        by_reset = simulate_point(s, th, info.inputs, _point(state, 0.05e-9, 5e-15))
    finally:
        s.close()
    for key in ("delay", "slew", "charge"):
        assert by_alter[key] == pytest.approx(first[key], rel=1e-6)
        assert by_reset[key] == pytest.approx(by_alter[key], rel=1e-6)


def test_alterparam_reaches_stripped_parameter(tt):
    """With the tails stripped, alterparam moves sw_polycd (finding L1)."""
    cfg, kit, header, models, info, th, state, work = tt
    s = Session(arc_deck(info, cfg, models, header.vdd), "inv")
    try:
        p = _point(state, 0.05e-9, 5e-15)
        nominal = simulate_point(s, th, info.inputs, p)["delay"]
        s.set_params({"sw_polycd": 3e-9})
        moved = simulate_point(s, th, info.inputs, p)["delay"]
    finally:
        s.close()
    assert abs(moved - nominal) > 0.1e-12


def test_stripped_include_equals_kit_lines(tt):
    """One delay through our include and through the kit's own .lib section (with its
    statistical tails, at MC_PR_SWITCH = 0) agree to 1e-6."""
    cfg, kit, header, models, info, th, state, work = tt
    p = _point(state, 0.05e-9, 5e-15)
    ours = Session(arc_deck(info, cfg, models, header.vdd), "inv-ours")
    try:
        a = simulate_point(ours, th, info.inputs, p)
    finally:
        ours.close()
    kit_lib = work / "kit_section.spice"
    kit_lib.write_text(f".lib {kit.combined / 'sky130.lib.spice'} {cfg.model_section}\n")
    theirs = Session(arc_deck(info, cfg, kit_lib, header.vdd), "inv-kit")
    try:
        b = simulate_point(theirs, th, info.inputs, p)
    finally:
        theirs.close()
    assert b["delay"] == pytest.approx(a["delay"], rel=1e-6)
    assert b["slew"] == pytest.approx(a["slew"], rel=1e-6)


def test_pin_charge_of_ideal_capacitor(tt):
    """Charge over swing from an ideal 2 fF capacitor deck: C = dQ/dV = 2 fF."""
    cfg, kit, header, models, info, th, state, work = tt
    deck = ("* ideal capacitor\nV_A in_a 0 pwl(0 0 1 0)\nC1 in_a 0 2e-15\n"
            ".save v(in_a) i(v_a)\n.end\n")
    s = Session(deck, "cap")
    try:
        s.pwl("v_a", [(0, 0), (20e-12, 0), (120e-12, 1.8), (1, 1.8)])
        w = s.tran(0.5e-12, 300e-12, ["v(in_a)", "i(v_a)"])
    finally:
        s.close()
    q = -measure.charge(w["time"], w["i(v_a)"], w["time"][0], w["time"][-1])
    assert q / 1.8 == pytest.approx(2e-15, rel=1e-3)


def test_workers_1_and_3_identical(tt, tmp_path):
    cfg, kit, header, models, info, th, state, work = tt
    pts = [_point(state, s, c, e) for s in (0.02e-9, 0.3e-9) for c in (1e-15, 10e-15)
           for e in ("rise", "fall")]
    out = []
    for jobs in (1, 3):
        r = Runner(cfg, jobs, kit, work, run_root=tmp_path / f"j{jobs}")
        res = r.run({INV: (info, pts)}, chunk=2)
        out.append([res[(INV, p)] for p in pts])
    for a, b in zip(*out):
        assert "error" not in a
        assert a == b


# the early end (ngspice's stop when)
def _ramp(s):
    s.pwl("v_a", [(0, 0), (20e-12, 0), (120e-12, 1.8), (1, 1.8)])
    s.alter("c_y", 5e-15)


def _until(out_below, in_above=1.0):
    return StopWhen((("v(in_a)", in_above, True), ("v(out_y)", out_below, False)))


VECTORS = ["v(in_a)", "v(out_y)"]


def test_stop_when_ends_early_on_the_same_samples(tt):
    cfg, kit, header, models, info, th, state, work = tt
    s = Session(arc_deck(info, cfg, models, header.vdd), "inv")
    until = _until(0.009)
    try:
        _ramp(s)
        early = s.tran(1e-12, 1e-9, VECTORS, until=until)
        whole = s.tran(1e-12, 1e-9, VECTORS)
    finally:
        s.close()
    n = len(early["time"])
    last = {k: v[-1] for k, v in early.items()}
    before = {k: v[-2] for k, v in early.items()}
    assert early["time"][-1] < 0.5e-9 and whole["time"][-1] == pytest.approx(1e-9)
    assert until.met(last) and not until.met(before)
    # the second run is not stopped by the first's condition, and its first samples
    # are those of the early run
    assert np.array_equal(early["time"], whole["time"][:n])
    assert np.array_equal(early["v(out_y)"], whole["v(out_y)"][:n])


def test_stop_when_every_condition_at_once(tt):
    """An output in its band with the input short of its level does not end the run;
    a second condition set after the first replaces it."""
    cfg, kit, header, models, info, th, state, work = tt
    s = Session(arc_deck(info, cfg, models, header.vdd), "inv")
    try:
        _ramp(s)
        w = s.tran(1e-12, 1e-9, VECTORS, until=_until(1.7, in_above=1.79))
        w2 = s.tran(1e-12, 1e-9, VECTORS, until=_until(0.9, in_above=0.0))
    finally:
        s.close()
    # the output falls below 1.7 V before the input reaches 1.79 V at 119.4 ps
    assert w["v(out_y)"][-1] < 1.7 and w["v(in_a)"][-1] > 1.79 > w["v(in_a)"][-2]
    assert w2["v(out_y)"][-1] < 0.9 < w2["v(out_y)"][-2]


def test_stop_when_unmet_never_ends_early(tt):
    cfg, kit, header, models, info, th, state, work = tt
    s = Session(arc_deck(info, cfg, models, header.vdd), "inv")
    try:
        _ramp(s)
        w = s.tran(1e-12, 1e-9, VECTORS, until=_until(-0.5))
    finally:
        s.close()
    assert w["time"][-1] == pytest.approx(1e-9)


class _ShortRun:
    """A stand-in for libngspice whose transient ends at half its stop time."""

    def __init__(self, met_line: bool, last: float):
        self.exited, self.met_line, self.last, self.sent = None, met_line, last, []

    def command(self, cmd):
        self.sent.append(cmd)
        if cmd == "status":
            self.lines = ["    1    save out_y", "    2    stop when time > 0 when v(out_y) < 0.5"]
        elif cmd.startswith("tran"):
            self.lines = ["2 : condition met: stop  when v(out_y) < 0.5"] if self.met_line else []
        else:
            self.lines = []
        return 0

    def take_lines(self):
        out, self.lines = getattr(self, "lines", []), []
        return out

    def vector(self, name):
        return np.array([0.0, 0.25e-9, 0.5e-9]) if name == "time" else np.array([1.8, 1.0, self.last])


@pytest.mark.parametrize("met_line,last,ok", [(True, 0.4, True), (False, 0.4, False),
                                              (True, 0.6, False)])
def test_early_end_accepted_only_where_met(met_line, last, ok):
    s = object.__new__(Session)
    s.ng, s.name, s.params, s.alters, s.runs = _ShortRun(met_line, last), "stand-in", {}, {}, 0
    until = StopWhen((("time", 0.0, True), ("v(out_y)", 0.5, False)))
    if ok:
        assert s.tran(1e-12, 1e-9, ["v(out_y)"], until=until)["time"][-1] == 0.5e-9
    else:
        with pytest.raises(SimulationError, match="stopped at"):
            s.tran(1e-12, 1e-9, ["v(out_y)"], until=until)
    assert s.ng.sent[-1] == "delete 2"
    with pytest.raises(SimulationError, match="stopped at"):
        s.tran(1e-12, 1e-9, ["v(out_y)"])
