"""One point: the transient of one arc pin, side state, slew, load and input edge, and
its delay, output slew and driver charge."""
from __future__ import annotations

from dataclasses import dataclass

from . import measure
from .functions import out_edge


# transient settings
LEAD = 20e-12           # input level held before the edge
SETTLE_BASE = 0.35e-9   # tail after the input ramp
SETTLE_R = 90e3         # tail per load
STEP_DIV = 15           # fastest expected edge / max step
STEP_RAMP = True        # input ramp bounds the edge
STEP_MIN, STEP_MAX = 0.1e-12, 20e-12
SETTLE_TRIES = 3        # runs of a point whose output has not settled at the stop time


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


# one point
@dataclass(frozen=True)
class Point:
    pin: str
    out: str
    state: tuple        # ((pin, 0/1), ...)
    sense: str          # of this state
    slew: float         # s (Liberty slew)
    load: float         # F
    in_edge: str        # rise or fall

    @property
    def out_edge(self) -> str:
        return out_edge(self.sense, self.in_edge)


def simulate_point(session, th: measure.Thresholds, inputs, p: Point, settings=None,
                   interp: str = "cubic", waves: bool = False) -> dict:
    """One point's delay, slew and driver charge; MeasureError when the output is not
    settled. settings: keywords of tran_settings (scripts only); waves: the vectors too."""
    vdd = th.vdd
    full = th.full_ramp(p.slew, p.in_edge)
    step, stop = tran_settings(full, p.load, **(settings or {}))
    state = dict(p.state)
    for q in inputs:
        if q == p.pin:
            continue
        level = vdd if state[q] else 0.0
        session.pwl(f"v_{q.lower()}", [(0, level), (1, level)])
    v0, v1 = (0.0, vdd) if p.in_edge == "rise" else (vdd, 0.0)
    session.pwl(f"v_{p.pin.lower()}", [(0, v0), (LEAD, v0), (LEAD + full, v1), (1, v1)])
    session.alter(f"c_{p.out.lower()}", p.load)
    inn, out, cur = f"v(in_{p.pin.lower()})", f"v(out_{p.out.lower()})", f"i(v_{p.pin.lower()})"
    start_level = 0.0 if p.out_edge == "rise" else vdd
    tail = stop - LEAD - full
    for k in range(SETTLE_TRIES):
        w = session.tran(step, stop, [inn, out, cur])
        t = w["time"]
        measure.settled(t, w[out], start_level, LEAD, 0.02 * vdd, net=out)
        try:
            measure.settled(t, w[out], vdd - start_level, t[-1], 0.02 * vdd, net=out)
            break
        except measure.MeasureError:
            # an inner node slower than the tail estimate (maj3_1's stacked 0.42 um
            # pfets): run again with the tail doubled
            if k == SETTLE_TRIES - 1:
                raise
            stop = LEAD + full + tail * 2 ** (k + 1)
    d = measure.delay(t, w[inn], w[out], th, p.in_edge, p.out_edge, after=0.0,
                      nets=(inn, out), interp=interp)
    s = measure.slew(t, w[out], th, p.out_edge, after=0.0, net=out, interp=interp)
    q = measure.charge(t, w[cur], t[0], t[-1], net=cur)
    # ngspice's source current flows from + through the source: delivering charge to the
    # pin on a rising edge is a negative current.
    q = -q if p.in_edge == "rise" else q
    r = {"delay": d, "slew": s, "charge": q, "step": step, "stop": stop}
    if waves:
        r["waves"] = {"time": t, "in": w[inn], "out": w[out]}
    return r
