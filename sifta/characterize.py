"""Nominal tables: decks, points, side states, grid and its refinement, pin capacitance.

A point is one transient of one deck: one input edge of one arc pin, one side state,
one slew and one load. Its delay, output slew and the charge the driver delivered are
measured from the saved vectors (sifta.measure). Tables take, at each entry, the
slowest side state's delay and that state's slew (sifta.functions.slowest).
"""
from __future__ import annotations

import json
import math
import os
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from .config import Config, check_config
from .functions import Arc, derive_arcs, out_edge, slowest
from .kit import Kit, atomic_write
from .ngspice import SimulationError
from .workers import run_chunks

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
BOUND_REL, BOUND_ABS = 0.05, 2e-12   # the specification's arc bound: 5% or 2 ps


class CharacterizeError(RuntimeError):
    pass


# -- transient settings (docs/method.md, "Transient settings") ---------------------------
LEAD = 20e-12           # input holds its level this long before the edge starts
SETTLE_BASE = 0.5e-9    # the run goes on this long after the input ramp ends ...
SETTLE_R = 120e3        # ... plus this resistance times the load
STEP_DIV = 25           # max step = the fastest expected edge / STEP_DIV ...
STEP_MIN, STEP_MAX = 0.1e-12, 20e-12


def tran_settings(full_ramp: float, load: float) -> tuple[float, float]:
    """(max step, stop time) of a point's transient, from its slew and load only."""
    out_est = 5e-12 + 0.5e-12 * (load / 1e-15) + 0.05 * full_ramp
    step = min(max(min(full_ramp, out_est) / STEP_DIV, STEP_MIN), STEP_MAX)
    stop = LEAD + full_ramp + SETTLE_BASE + SETTLE_R * load
    return step, stop


# -- decks ---------------------------------------------------------------------------------
def net_of(port: str, info) -> str:
    if port in info.supplies:
        return "vpwr" if info.supplies[port] == "vdd" else "vgnd"
    if port in info.inputs:
        return f"in_{port.lower()}"
    if port in info.outputs:
        return f"out_{port.lower()}"
    raise CharacterizeError(f"{info.name}: port {port} is neither supply, input nor output")


def arc_deck(info, cfg: Config, models: Path, vdd: float) -> str:
    cell_file = ROOT / "cells" / f"{info.name}.spice"
    if not cell_file.is_file():
        raise CharacterizeError(f"cell netlist {cell_file} missing (run python -m sifta cells)")
    sources = "\n".join(f"V_{p} in_{p.lower()} 0 pwl(0 0 1 0)" for p in info.inputs)
    loads = "\n".join(f"C_{p} out_{p.lower()} 0 1e-15" for p in info.outputs)
    saves = " ".join([f"v(in_{p.lower()})" for p in info.inputs]
                     + [f"i(v_{p.lower()})" for p in info.inputs]
                     + [f"v(out_{p.lower()})" for p in info.outputs])
    ports = " ".join(net_of(p, info) for p in info.ports)
    return (DECKS / "arc.sp").read_text().format(
        cell=info.name, config=cfg.name, models=models, cell_file=cell_file, vdd=vdd,
        sources=sources, loads=loads, ports=ports, options=cfg.options or "",
        temp=cfg.temperature, saves=saves)


# -- one point -----------------------------------------------------------------------------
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


def simulate_point(session, th: measure.Thresholds, inputs, p: Point) -> dict:
    vdd = th.vdd
    full = th.full_ramp(p.slew, p.in_edge)
    step, stop = tran_settings(full, p.load)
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
    w = session.tran(step, stop, [inn, out, cur])
    t = w["time"]
    start_level = 0.0 if p.out_edge == "rise" else vdd
    measure.settled(t, w[out], start_level, LEAD, 0.02 * vdd, net=out)
    d = measure.delay(t, w[inn], w[out], th, p.in_edge, p.out_edge, after=0.0,
                      nets=(inn, out))
    s = measure.slew(t, w[out], th, p.out_edge, after=0.0, net=out)
    q = measure.charge(t, w[cur], t[0], t[-1], net=cur)
    # ngspice's source current flows from + through the source: delivering charge to the
    # pin on a rising edge is a negative current.
    q = -q if p.in_edge == "rise" else q
    return {"delay": d, "slew": s, "charge": q, "step": step, "stop": stop}


def _points_job(session, payload) -> list:
    th = payload["th"]
    out = []
    for p in payload["points"]:
        try:
            out.append(simulate_point(session, th, payload["inputs"], p))
        except (SimulationError, measure.MeasureError) as exc:
            out.append({"error": str(exc).splitlines()[0] if str(exc) else type(exc).__name__,
                        "detail": str(exc)})
    return out


class Runner:
    """Runs points of several cells at one configuration through the pool."""

    def __init__(self, cfg: Config, jobs: int, kit: Kit | None = None, work: Path | None = None,
                 run_root: Path | None = None):
        self.cfg = cfg
        self.kit, self.header = check_config(cfg, kit)
        self.vdd = self.header.vdd
        self.th = measure.Thresholds(self.header, self.vdd)
        self.models = self.kit.model_include(cfg.model_section, work)
        self.jobs = jobs
        self.run_root = Path(run_root or ROOT / "build" / "run" / cfg.name)
        self.runs = 0
        self.loads = 0

    def run(self, work: dict, chunk: int = 40) -> dict:
        """work: {cell: (CellInfo, [Point, ...])} -> {(cell, Point): result}."""
        chunks, index = [], []
        for info, points in work.values():
            deck = arc_deck(info, self.cfg, self.models, self.vdd)
            key = f"{info.name}@{self.cfg.name}"
            for k in range(0, len(points), chunk):
                part = points[k:k + chunk]
                chunks.append((key, deck, {"th": self.th, "inputs": info.inputs, "points": part}))
                index.append((info.name, part))
        results, runs, loads = run_chunks(_points_job, chunks, self.jobs, self.run_root)
        self.runs += runs
        self.loads += loads
        out = {}
        for (cell, part), res in zip(index, results):
            for p, r in zip(part, res):
                out[(cell, p)] = r
        return out


# -- grid ------------------------------------------------------------------------------------
def _sig(x: float, digits: int = 6) -> float:
    return float(f"{x:.{digits}g}")


def logspace(lo: float, hi: float, n: int = 5) -> list:
    return [_sig(v) for v in np.geomspace(lo, hi, n)]


def shipped_ranges(kit: Kit, corners, cell: str, related_pin: str) -> tuple:
    """Intersection over the corners of the shipped tables' index ranges (library units)."""
    s_lo, s_hi, l_lo, l_hi = 0.0, math.inf, 0.0, math.inf
    found = False
    for corner in corners:
        g = kit.shipped_cell(corner, cell)
        for pin in g.get_groups("pin"):
            for tg in pin.get_groups("timing"):
                if str(tg["related_pin"]).strip('"') != related_pin:
                    continue
                for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    for tab in tg.get_groups(name):
                        i1 = tab.get_array("index_1").ravel()
                        i2 = tab.get_array("index_2").ravel()
                        s_lo, s_hi = max(s_lo, i1.min()), min(s_hi, i1.max())
                        l_lo, l_hi = max(l_lo, i2.min()), min(l_hi, i2.max())
                        found = True
    if not found or not (s_lo < s_hi and l_lo < l_hi):
        raise CharacterizeError(f"{cell}: no shipped table ranges for related pin {related_pin}")
    return s_lo, s_hi, l_lo, l_hi


def load_grid(path: Path = ROOT / "configs" / "grid.toml") -> dict:
    if not path.is_file():
        raise CharacterizeError(f"grid file {path} missing (run python -m sifta grid)")
    return tomllib.loads(path.read_text())


def arc_grid(grid: dict, cell: str, arc: Arc, header) -> tuple:
    """(slews in s, loads in F) of an arc from the committed grid file."""
    try:
        g = grid[cell][arc.key]
    except KeyError:
        raise CharacterizeError(f"{cell} {arc.key} has no grid in configs/grid.toml "
                                f"(run python -m sifta grid)") from None
    return ([s * header.time_unit_s for s in g["slews"]],
            [c * header.cap_unit_f for c in g["loads"]])


# -- tables ----------------------------------------------------------------------------------
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def arc_points(arc: Arc, slews, loads) -> list:
    pts = []
    for st in arc.states:
        for s in slews:
            for c in loads:
                for e in ("rise", "fall"):
                    pts.append(Point(arc.related_pin, arc.pin, st.values, st.sense, s, c, e))
    return pts


def build_tables(arc: Arc, slews, loads, results: dict, cell: str) -> dict:
    """Tables of one arc from point results: each entry the slowest state's delay, and
    that state's slew. Raises CharacterizeError naming the first failed point."""
    tables, chosen = {}, {}
    for in_edge in ("rise", "fall"):
        dname, sname = EDGE_TABLES[arc.out_edge(in_edge)]
        D = np.zeros((len(slews), len(loads)))
        S = np.zeros_like(D)
        pick = np.zeros(D.shape, dtype=int)
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                vals = []
                for st in arc.states:
                    p = Point(arc.related_pin, arc.pin, st.values, st.sense, s, c, in_edge)
                    r = results[(cell, p)]
                    if "error" in r:
                        raise CharacterizeError(f"{cell} {arc.key} {in_edge} slew {s:.4g} s "
                                                f"load {c:.4g} F state {st.when}: {r['error']}")
                    vals.append(r)
                k = slowest([v["delay"] for v in vals])
                D[i, j], S[i, j], pick[i, j] = vals[k]["delay"], vals[k]["slew"], k
        tables[dname], tables[sname] = D, S
        chosen[dname] = pick
    return {"tables": tables, "chosen": chosen}


def interp_miss(direct: float, left: float, right: float, frac: float) -> float:
    """|direct - linear interpolation| over half the arc bound."""
    est = left + frac * (right - left)
    bound = 0.5 * max(BOUND_REL * abs(direct), BOUND_ABS)
    return abs(direct - est) / bound


def _mid(a: float, b: float) -> float:
    return _sig(0.5 * (a + b))


def decide_grid(runners: list, cells: dict, kit: Kit, log=print) -> dict:
    """The grid of every arc, decided once for all corners (design review, finding L4):
    5 x 5 log-spaced inside the intersection of the shipped index ranges at every
    corner; a midpoint whose direct run misses linear interpolation by more than half
    the arc bound, at any corner, adds that midpoint (at most 4 an axis)."""
    corners = [r.cfg.corner for r in runners]
    base = {}
    for info in cells.values():
        for arc in derive_arcs(info.name, info.inputs, info.function):
            s_lo, s_hi, l_lo, l_hi = shipped_ranges(kit, corners, info.name, arc.related_pin)
            slews, loads = logspace(s_lo, s_hi), logspace(l_lo, l_hi)
            ms = [_mid(a, b) for a, b in zip(slews, slews[1:])]
            ml = [_mid(a, b) for a, b in zip(loads, loads[1:])]
            base[(info.name, arc.key)] = (arc, slews, loads, ms, ml)
    out = {}
    measured = {}
    for r in runners:
        tu, cu = r.header.time_unit_s, r.header.cap_unit_f
        work = {}
        for (cell, key), (arc, slews, loads, ms, ml) in base.items():
            pts = set()
            for S, L in ((slews, loads), (ms, loads), (slews, ml)):
                pts.update(arc_points(arc, [s * tu for s in S], [c * cu for c in L]))
            work.setdefault(cell, (cells[cell], []))[1].extend(sorted(pts, key=_point_key))
        t0 = time.time()
        res = r.run(work)
        log(f"grid {r.cfg.name}: {r.runs} runs, {r.loads} loads, {time.time() - t0:.1f} s wall, "
            f"jobs {r.jobs}")
        measured[r.cfg.name] = (res, tu, cu)
    for (cell, key), (arc, slews, loads, ms, ml) in base.items():
        add_s, add_l, worst = set(), set(), {}
        for name, (res, tu, cu) in measured.items():
            def table(S, L):
                return build_tables(arc, [s * tu for s in S], [c * cu for c in L], res, cell)["tables"]
            grid_t = table(slews, loads)
            mid_s, mid_l = table(ms, loads), table(slews, ml)
            for tname, G in grid_t.items():
                for k in range(len(slews) - 1):
                    f = (ms[k] - slews[k]) / (slews[k + 1] - slews[k])
                    for j in range(len(loads)):
                        m = interp_miss(mid_s[tname][k, j], G[k, j], G[k + 1, j], f)
                        worst[("slew", k)] = max(worst.get(("slew", k), 0), m)
                        if m > 1:
                            add_s.add(ms[k])
                for k in range(len(loads) - 1):
                    f = (ml[k] - loads[k]) / (loads[k + 1] - loads[k])
                    for i in range(len(slews)):
                        m = interp_miss(mid_l[tname][i, k], G[i, k], G[i, k + 1], f)
                        worst[("load", k)] = max(worst.get(("load", k), 0), m)
                        if m > 1:
                            add_l.add(ml[k])
        out.setdefault(cell, {})[key] = {
            "slews": sorted(set(slews) | add_s), "loads": sorted(set(loads) | add_l),
            "added_slews": sorted(add_s), "added_loads": sorted(add_l),
            "worst_slew_interval_miss": [round(float(worst[("slew", k)]), 3) for k in range(len(slews) - 1)],
            "worst_load_interval_miss": [round(float(worst[("load", k)]), 3) for k in range(len(loads) - 1)],
        }
    return out


def _point_key(p: Point):
    return (p.pin, p.state, p.in_edge, p.slew, p.load)


def write_grid(grid: dict, path: Path, command: str, configs) -> None:
    lines = [f"# generated by {command} -- do not edit",
             f"# configurations: {', '.join(configs)}",
             "# Per cell and arc: the table indices in library units (slews in the time unit,",
             "# loads in the capacitive load unit), the midpoints added because a direct run",
             "# missed linear interpolation by more than half the arc bound, and the worst",
             "# miss of each interval over half the bound (over 1 adds its midpoint).", ""]
    for cell in sorted(grid):
        for key in sorted(grid[cell]):
            g = grid[cell][key]
            lines.append(f'[{cell}."{key}"]')
            for k, v in g.items():
                lines.append(f"{k} = [{', '.join(repr(x) for x in v)}]")
            lines.append("")
    atomic_write(path, "\n".join(lines))


def characterize(runner: Runner, cells: dict, grid: dict, out_dir: Path, log=print) -> dict:
    """Nominal tables and pin capacitances of the cells at one configuration. Writes
    out_dir/CELL.json for each cell that succeeds; returns {cell: error} for those that
    do not (they are left out of the library)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    header = runner.header
    work, plan = {}, {}
    for info in cells.values():
        arcs = derive_arcs(info.name, info.inputs, info.function)
        pts = []
        for arc in arcs:
            slews, loads = arc_grid(grid, info.name, arc, header)
            plan[(info.name, arc.key)] = (arc, slews, loads)
            pts.extend(arc_points(arc, slews, loads))
        work[info.name] = (info, sorted(set(pts), key=_point_key))
    t0 = time.time()
    runs_before = runner.runs
    res = runner.run(work)
    log(f"nominal {runner.cfg.name}: {runner.runs - runs_before} runs, {runner.loads} loads, "
        f"{time.time() - t0:.1f} s wall, jobs {runner.jobs}")
    failed = {}
    for info in cells.values():
        try:
            data = cell_result(info, plan, res, runner)
        except CharacterizeError as exc:
            failed[info.name] = str(exc)
            log(f"  {info.name}: left out: {exc}")
            continue
        atomic_write(out_dir / f"{info.name}.json", json.dumps(data, indent=1))
    return failed


def cell_result(info, plan: dict, res: dict, runner: Runner) -> dict:
    header = runner.header
    tu, cu = header.time_unit_s, header.cap_unit_f
    arcs_out = []
    caps = {}
    for (cell, key), (arc, slews, loads) in plan.items():
        if cell != info.name:
            continue
        t = build_tables(arc, slews, loads, res, cell)
        arcs_out.append({
            "related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.timing_sense,
            "timing_type": arc.timing_type, "when": arc.when,
            "index_1": [s / tu for s in slews], "index_2": [c / cu for c in loads],
            "tables": {k: (v / tu).tolist() for k, v in t["tables"].items()},
            "chosen_state": {k: [[arc.states[x].when for x in row] for row in v]
                             for k, v in t["chosen"].items()},
        })
        # pin capacitance: charge over swing at the grid's second slew and first load,
        # first side state of the pin's first arc
        if arc.related_pin not in caps:
            st = arc.states[0]
            q = {}
            for e in ("rise", "fall"):
                p = Point(arc.related_pin, arc.pin, st.values, st.sense, slews[1], loads[0], e)
                r = res[(cell, p)]
                if "error" in r:
                    raise CharacterizeError(f"{cell} pin {arc.related_pin} capacitance: {r['error']}")
                q[e] = r["charge"] / runner.vdd / cu
            caps[arc.related_pin] = {"rise_capacitance": q["rise"], "fall_capacitance": q["fall"],
                                     "capacitance": 0.5 * (q["rise"] + q["fall"])}
    for pin in info.inputs:
        if pin not in caps:
            raise CharacterizeError(f"{info.name}: input {pin} has no arc, so no capacitance")
    return {"cell": info.name, "config": runner.cfg.name, "corner": runner.cfg.corner,
            "library": runner.cfg.library, "arcs": arcs_out, "pins": caps}
