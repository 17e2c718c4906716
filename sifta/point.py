"""One point: the transient of one arc pin, side state, slew, load and input edge, and
its delay, output slew and driver charge."""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from . import measure
from .functions import out_edge
from .session import StopWhen


# transient settings
LEAD = 20e-12           # input level held before the edge
SETTLE_BASE = 0.35e-9   # tail after the input ramp
SETTLE_R = 90e3         # tail per load
STEP_DIV = 15           # fastest expected edge / max step
STEP_RAMP = True        # input ramp bounds the edge
STEP_MIN, STEP_MAX = 0.1e-12, 20e-12
SETTLED = 0.02          # of vdd: an output this near its end rail has settled
STOP_TAILS = 4          # an arc run's stop time: the input ramp plus this many tails
SETTLE_TRIES = 3        # disable runs whose current has not fallen at the stop time


def tran_settings(full_ramp: float, load: float, step_div: float | None = None,
                  settle_base: float | None = None, settle_r: float | None = None,
                  ramp_bound: bool | None = None) -> tuple[float, float]:
    """(max step, stop time) of a point's transient, from its slew and load only. The
    keywords override STEP_DIV, SETTLE_BASE, SETTLE_R and STEP_RAMP
    (scripts/transient_cost.py)."""
    step_div = STEP_DIV if step_div is None else step_div
    settle_base = SETTLE_BASE if settle_base is None else settle_base
    settle_r = SETTLE_R if settle_r is None else settle_r
    ramp_bound = STEP_RAMP if ramp_bound is None else ramp_bound
    out_est = 5e-12 + 0.5e-12 * (load / 1e-15) + 0.05 * full_ramp
    edge = min(full_ramp, out_est) if ramp_bound else out_est
    step = min(max(edge / step_div, STEP_MIN), STEP_MAX)
    stop = LEAD + full_ramp + settle_base + settle_r * load
    return step, stop


# three-state outputs
R_OPEN = 1e15           # Z's hold path when Z is not held (1.8 fA at VDD)
R_HOLD = 1e-3           # Z's hold path when Z is held or ramped by its source
MIN_DRIVE = 1e-6        # a driver current below this before a disable edge is leakage
DISABLE_LEVEL = 0.1     # a disable ends when the current falls to this share of its start
# Z's own capacitance ramp has eased corners: at reltol=1e-4 a linear ramp's end fails
# with "timestep too small" on three of its four runs, and the charge is the same.
ZCAP_SEGMENTS = 8


def zic(out: str) -> str:
    """The deck parameter of a three-state output's initial level (.ic)."""
    return f"sifta_zic_{out.lower()}"


# one point
@dataclass(frozen=True)
class Point:
    pin: str
    out: str
    state: tuple        # ((pin, 0/1), ...)
    sense: str          # of this state
    slew: float         # s (Liberty slew)
    load: float         # F: the table's index; a three-state output's own capacitance is in it
    in_edge: str        # rise or fall
    kind: str = "arc"   # arc (combinational, three_state_enable), disable, zcap
    hold: float = 0.5   # disable: Z's hold level, a share of VDD
    route: str = "source"   # disable: the current of Z's hold source, or of the supply pin

    @property
    def out_edge(self) -> str:
        return out_edge(self.sense, self.in_edge)


def simulate_point(session, th: measure.Thresholds, inputs, p: Point, settings=None,
                   interp: str = "cubic", waves: bool = False, tri=None) -> dict:
    """One point's delay, slew and driver charge; MeasureError when the output is not
    settled. settings: keywords of tran_settings, and settle_stop=False for a run to the
    first stop time without the early end (scripts only); waves: the vectors too;
    tri: {three-state output: its own capacitance (F)} of the cell, whose deck holds
    Z's hold path and initial level."""
    tri = tri or {}
    if p.kind == "disable":
        return _disable(session, th, inputs, p, tri, interp, waves)
    if p.kind == "zcap":
        return _zcap(session, th, inputs, p, tri)
    if p.kind != "arc":
        raise measure.MeasureError(f"point kind {p.kind!r}")
    vdd = th.vdd
    full = th.full_ramp(p.slew, p.in_edge)
    external = p.load - tri.get(p.out, 0.0)
    if external < 0:
        raise measure.MeasureError(f"load {p.load:.4g} F lies below {p.out}'s own "
                                   f"capacitance {tri[p.out]:.4g} F")
    settings = dict(settings or {})
    early = settings.pop("settle_stop", True)
    band = settings.pop("stop_band", SETTLED)
    step, stop = tran_settings(full, p.load, **settings)
    _inputs(session, inputs, p, vdd)
    v0, v1 = (0.0, vdd) if p.in_edge == "rise" else (vdd, 0.0)
    session.pwl(f"v_{p.pin.lower()}", [(0, v0), (LEAD, v0), (LEAD + full, v1), (1, v1)])
    session.alter(f"c_{p.out.lower()}", external)
    start_level = 0.0 if p.out_edge == "rise" else vdd
    end_level = vdd - start_level
    # a three-state output starts at the level the arc leaves (enable: the other rail)
    _tri_start(session, tri, {p.out: start_level}, held=())
    inn, out, cur = f"v(in_{p.pin.lower()})", f"v(out_{p.out.lower()})", f"i(v_{p.pin.lower()})"
    until = None
    if early:
        stop = LEAD + full + STOP_TAILS * (stop - LEAD - full)
        until = until_settled(th, inn, p.in_edge, step, full, {out: p.out_edge}, band)
    w = session.tran(step, stop, [inn, out, cur], until=until)
    t = w["time"]
    measure.settled(t, w[out], start_level, LEAD, SETTLED * vdd, net=out)
    if until is not None and not until.met({k: v[-1] for k, v in w.items()}):
        raise measure.Unsettled(f"{out} unsettled: {w[out][-1]:.4g} V at the stop time "
                                f"{t[-1]:.4g} s, not within {band * vdd:.3g} V of "
                                f"{end_level:.4g} V")
    measure.settled(t, w[out], end_level, t[-1], SETTLED * vdd, net=out)
    d = measure.delay(t, w[inn], w[out], th, p.in_edge, p.out_edge, after=0.0,
                      nets=(inn, out), interp=interp)
    near, far = measure.slew_crossings(t, w[out], th, p.out_edge, net=out, interp=interp)
    s = (far - near) / th.derate
    # the slew's far crossing and the two samples its cubic needs lie before the end
    measure.samples_after(t, far, 2, net=out)
    r = {"delay": d, "slew": s, **pin_charge(t, w[inn], w[cur], th, p.in_edge, interp),
         "step": step, "stop": stop, "end": float(t[-1])}
    if waves:
        r["waves"] = {"time": t, "in": w[inn], "out": w[out]}
    return r


def until_settled(th: measure.Thresholds, inn: str, in_edge: str, step: float, full: float,
                  outs: dict, band: float = SETTLED) -> StopWhen:
    """The early end of a run: every output in outs ({vector: its edge}) within band of
    VDD of its end rail, and the input two max steps past its threshold."""
    # two steps past, so that the samples of both crossings' cubics lie before the end;
    # a condition on time would add a breakpoint and move the samples
    vdd = th.vdd
    past = vdd * 2 * step / full
    level = th.input_level(in_edge)
    conds = [(inn, level + past if in_edge == "rise" else level - past, in_edge == "rise")]
    for vec, edge in outs.items():
        rising = edge == "rise"
        conds.append((vec, vdd - band * vdd if rising else band * vdd, rising))
    return StopWhen(tuple(conds))


def pin_charge(t, vin, cur, th: measure.Thresholds, in_edge: str, interp: str) -> dict:
    """The charge the input source delivers from the start of the run to the input's
    threshold, and that charge over the swing to the threshold: the pin's capacitance as
    a driver sees it up to its own delay threshold (SIFTA method, "Driver and
    measurement")."""
    level = th.input_level(in_edge)
    t_in = measure.crossing(t, vin, level, in_edge, 0.0, None, "in", interp)
    q = measure.charge(t, cur, t[0], t_in, net="i(input)")
    # ngspice's source current flows from + through the source: delivering charge to the
    # pin on a rising edge is a negative current.
    q = -q if in_edge == "rise" else q
    swing = level if in_edge == "rise" else th.vdd - level
    return {"charge": q, "pin_cap": q / swing}


def _inputs(session, inputs, p: Point, vdd: float) -> None:
    state = dict(p.state)
    for q in inputs:
        if q == p.pin:
            continue
        level = vdd if state[q] else 0.0
        session.pwl(f"v_{q.lower()}", [(0, level), (1, level)])


def _tri_start(session, tri: dict, levels: dict, held) -> None:
    """Each three-state output's initial level (.ic, one reset when it moves) and hold
    path: closed for the outputs in held, open for the others."""
    if not tri:
        return
    missing = sorted(set(levels) - set(tri))
    if missing:
        raise measure.MeasureError(f"{', '.join(missing)}: not a three-state output of the deck")
    for o in tri:
        session.alter(f"r_zh_{o.lower()}", R_HOLD if o in held else R_OPEN)
    want = {zic(o): v for o, v in levels.items()}
    session.set_params({**session.params, **want})


def _disable(session, th, inputs, p: Point, tri: dict, interp: str, waves: bool) -> dict:
    """Z held at hold·VDD by its source, the enable pin's edge turns the driver off: the
    delay from the pin's threshold to the held current falling to DISABLE_LEVEL of its
    value before the edge (SIFTA method, "Three-state disable: the driver current before
    the edge")."""
    vdd = th.vdd
    if p.out not in tri:
        raise measure.MeasureError(f"disable point on {p.out}, not a three-state output")
    if not 0.0 < p.hold < 1.0:
        raise measure.MeasureError(f"hold level {p.hold} is not inside (0, 1) of VDD")
    full = th.full_ramp(p.slew, p.in_edge)
    step, stop = tran_settings(full, 0.0)
    _inputs(session, inputs, p, vdd)
    v0, v1 = (0.0, vdd) if p.in_edge == "rise" else (vdd, 0.0)
    session.pwl(f"v_{p.pin.lower()}", [(0, v0), (LEAD, v0), (LEAD + full, v1), (1, v1)])
    session.alter(f"c_{p.out.lower()}", 0.0)
    level = p.hold * vdd
    session.pwl(f"v_zh_{p.out.lower()}", [(0, level), (1, level)])
    _tri_start(session, tri, {p.out: level}, held=(p.out,))
    inn, pin_cur = f"v(in_{p.pin.lower()})", f"i(v_{p.pin.lower()})"
    if p.route == "source":
        cur = f"i(v_zh_{p.out.lower()})"
    elif p.route == "supply":
        # the driver's rail: a high-driving output (Liberty's fall) draws from VPWR
        cur = "i(vpwr)" if p.out_edge == "fall" else "i(vgnd)"
    else:
        raise measure.MeasureError(f"disable route {p.route!r}")
    tail = stop - LEAD - full
    for k in range(SETTLE_TRIES):
        w = session.tran(step, stop, [inn, cur, pin_cur])
        t = w["time"]
        i0 = float(np.interp(LEAD, t, w[cur]))
        try:
            d = measure.disable_delay(t, w[inn], w[cur], th, p.in_edge, LEAD,
                                      DISABLE_LEVEL, MIN_DRIVE, net=cur, interp=interp)
            break
        except measure.Unsettled:
            if k == SETTLE_TRIES - 1:
                raise
            stop = LEAD + full + tail * 2 ** (k + 1)
    r = {"delay": d, "i0": i0, **pin_charge(t, w[inn], w[pin_cur], th, p.in_edge, interp),
         "step": step, "stop": stop}
    if waves:
        r["waves"] = {"time": t, "in": w[inn], "current": w[cur]}
    return r


def eased_ramp(v0: float, v1: float, start: float, full: float,
               segments: int = ZCAP_SEGMENTS) -> list:
    """PWL points of a raised-cosine ramp from v0 to v1 over [start, start + full]."""
    pts = [(0.0, v0)]
    for k in range(segments + 1):
        pts.append((start + full * k / segments,
                    v0 + (v1 - v0) * (1.0 - math.cos(math.pi * k / segments)) / 2.0))
    return pts + [(1.0, v1)]


def _zcap(session, th, inputs, p: Point, tri: dict) -> dict:
    """A three-state output's own capacitance with its driver off: Z ramped by its hold
    source over the full swing, the charge that source delivers over VDD."""
    vdd = th.vdd
    if p.out not in tri:
        raise measure.MeasureError(f"capacitance point on {p.out}, not a three-state output")
    full = th.full_ramp(p.slew, p.in_edge)
    step, stop = tran_settings(full, 0.0)
    _inputs(session, inputs, p, vdd)        # p.pin is the output: every input is held
    session.alter(f"c_{p.out.lower()}", 0.0)
    v0, v1 = (0.0, vdd) if p.in_edge == "rise" else (vdd, 0.0)
    session.pwl(f"v_zh_{p.out.lower()}", eased_ramp(v0, v1, LEAD, full))
    _tri_start(session, tri, {p.out: v0}, held=(p.out,))
    cur, out = f"i(v_zh_{p.out.lower()})", f"v(out_{p.out.lower()})"
    w = session.tran(step, stop, [cur, out])
    t = w["time"]
    measure.settled(t, w[out], v1, t[-1], SETTLED * vdd, net=out)
    q = measure.charge(t, w[cur], t[0], t[-1], net=cur)
    # the source current's sign as at an input pin (sifta.point.simulate_point)
    q = -q if p.in_edge == "rise" else q
    return {"charge": q, "capacitance": q / vdd, "step": step, "stop": stop}
