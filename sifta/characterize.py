"""Nominal tables: decks, points, side states, the grid and its refinement, pin capacitance."""
from __future__ import annotations

import hashlib
import itertools
import json
import math
import time
import tomllib
from pathlib import Path

import numpy as np

from . import measure
from .config import Config, check_config
from .functions import Arc, cell_arcs, slowest
from .kit import THRESHOLD_ATTRS, Kit, atomic_write
from .ngspice import SimulationError
from .point import (LEAD, R_OPEN, SETTLE_BASE, SETTLE_R, STEP_DIV, STEP_MAX,  # noqa: F401
                    STEP_MIN, STEP_RAMP, Point, simulate_point, tran_settings, zic)
from .workers import Progress, run_chunks

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
BOUND_REL, BOUND_ABS = 0.05, 2e-12   # the specification's arc bound: 5% or 2 ps


class CharacterizeError(RuntimeError):
    pass


# decks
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
    # three-state outputs: a hold source behind a switched resistor, and the initial level
    tri = three_state_outputs(info)
    lines = []
    for p in tri:
        o = p.lower()
        lines += [f".param {zic(p)}=0", f"V_ZH_{p} zh_{o} 0 pwl(0 0 1 0)",
                  f"R_ZH_{p} out_{o} zh_{o} {R_OPEN:g}", f".ic v(out_{o})={{{zic(p)}}}"]
    if tri:
        saves += " " + " ".join([f"i(v_zh_{p.lower()})" for p in tri] + ["i(vpwr)", "i(vgnd)"])
    ports = " ".join(net_of(p, info) for p in info.ports)
    return (DECKS / "arc.sp").read_text().format(
        cell=info.name, config=cfg.name, models=models, cell_file=cell_file, vdd=vdd,
        sources=sources, loads=loads, tristate="\n".join(lines), ports=ports, options=cfg.options or "",
        temp=cfg.temperature, saves=saves)


def three_state_outputs(info) -> list:
    return [p for p in info.outputs if p in info.three_state]


def _points_job(session, payload) -> list:
    """Run a chunk's points in one deck. A chunk with a λ state first moves the deck to
    it (alterparam of each changed parameter, one reset); a state that cannot be set
    fails every point of the chunk with its reason."""
    th = payload["th"]
    state = payload.get("state")
    if state is not None:
        try:
            session.set_params(state)
        except SimulationError as exc:
            first = str(exc).splitlines()[0] if str(exc) else type(exc).__name__
            return [{"error": f"λ state not set: {first}", "detail": str(exc)}
                    for _ in payload["points"]]
    out = []
    for p in payload["points"]:
        try:
            out.append(simulate_point(session, th, payload["inputs"], p,
                                      tri=payload.get("tri")))
        except (SimulationError, measure.MeasureError) as exc:
            out.append({"error": str(exc).splitlines()[0] if str(exc) else type(exc).__name__,
                        "detail": str(exc)})
    return out


def _sha(*parts) -> str:
    h = hashlib.sha256()
    for part in parts:
        h.update(part if isinstance(part, bytes) else str(part).encode())
        h.update(b"\0")
    return h.hexdigest()


def model_text_hash(include: Path) -> str:
    """Hash of the model include and of every file it includes (their text, not paths),
    so that a run-time copy in another work folder keys the same runs."""
    parts = []
    for line in Path(include).read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            parts.append(Path(words[1].strip("'\"")).read_bytes())
        else:
            parts.append(line)
    return _sha(*parts)


# Only the code a measured point depends on is in the run cache's key, so a fault patched
# into the fitting or writing code re-uses the runs.
POINT_CODE = ("ngspice.py", "session.py", "measure.py", "decks/arc.sp", "point.py")


class Runner:
    """Runs points of several cells at one configuration through the pool: `run` at the
    kit's nominal, `run_states` in λ states (docs/method.md, "Sensitivities")."""

    def __init__(self, cfg: Config, jobs: int, kit: Kit | None = None, work: Path | None = None,
                 run_root: Path | None = None, params: list | None = None, cache=None):
        self.cfg = cfg
        self.kit, self.header = check_config(cfg, kit)
        self.vdd = self.header.vdd
        self.th = measure.Thresholds(self.header, self.vdd)
        self.models = self.kit.model_include(cfg.model_section, work)
        self.jobs = jobs
        self.run_root = Path(run_root or ROOT / "build" / "run" / cfg.name)
        self.params = list(params or [])
        self.nominal = {p.name: p.nominal for p in self.params}
        self.cache = cache
        self.runs = 0
        self.loads = 0
        self.cpu = 0.0
        self.hits = 0
        self.cache_only = False      # True: a point not in the run cache is an error
        self._key_base = None
        self._netlist_hash = {}
        self.own: dict = {}          # cell -> {three-state output: {rise, fall, capacitance}}

    def run(self, work: dict, stage: str = "runs", chunk: int = 40) -> dict:
        """work: {cell: (CellInfo, [Point, ...])} -> {(cell, Point): result}. Each point
        runs once, in a fixed order; progress goes to standard error under `stage`."""
        chunks, index = [], []
        for info, points in work.values():
            points = sorted(set(points), key=_point_key)
            deck = arc_deck(info, self.cfg, self.models, self.vdd)
            key = f"{info.name}@{self.cfg.name}"
            tri = self.tri(info, points)
            for k in range(0, len(points), chunk):
                part = points[k:k + chunk]
                chunks.append((key, deck, {"th": self.th, "inputs": info.inputs, "points": part,
                                           "tri": tri}))
                index.append((info.name, part))
        results = self._pool(chunks, sum(len(part) for _, part in index), stage)
        out = {}
        for (cell, part), res in zip(index, results):
            for p, r in zip(part, res):
                out[(cell, p)] = r
        return out

    def state(self, lam: tuple) -> dict:
        """The full λ state of a move: every parameter at nominal but those in lam,
        ((name, value), ...)."""
        unknown = [n for n, _ in lam if n not in self.nominal]
        if unknown:
            raise CharacterizeError(f"λ parameter(s) {', '.join(unknown)} not read for "
                                    f"{self.cfg.name}")
        return {**self.nominal, **dict(lam)}

    def run_states(self, work: dict, stage: str = "runs") -> dict:
        """work: {(cell, lam): (CellInfo, [Point, ...])}, lam = ((name, value), ...) the
        moved parameters (() is nominal) -> {(cell, lam, Point): result}. One chunk a
        cell and state: one reset, then every point of it by alter."""
        if not self.params:
            raise CharacterizeError("run_states needs the λ parameters (sifta params)")
        chunks, index, out = [], [], {}
        decks = {}
        for (cell, lam), (info, points) in sorted(work.items(), key=lambda kv: kv[0]):
            state = self.state(lam)
            points = sorted(set(points), key=_point_key)
            tri = self.tri(info, points)
            keys = {}
            if self.cache is not None:
                keys = {p: self.cache_key(info, state, p, tri) for p in points}
                held = self.cache.get_many(list(keys.values()))
                for p in points:
                    if keys[p] in held:
                        out[(cell, lam, p)] = held[keys[p]]
                        self.hits += 1
                points = [p for p in points if keys[p] not in held]
            if not points:
                continue
            if cell not in decks:
                decks[cell] = arc_deck(info, self.cfg, self.models, self.vdd)
            chunks.append((f"{cell}@{self.cfg.name}", decks[cell],
                           {"th": self.th, "inputs": info.inputs, "points": points,
                            "state": state, "tri": tri}))
            index.append((cell, lam, points, keys))
        if chunks and self.cache_only:
            n = sum(len(x[2]) for x in index)
            raise CharacterizeError(f"{stage}: {n} points are not in the run cache, and this "
                                    "run may only read it")
        results = self._pool(chunks, sum(len(x[2]) for x in index), stage) if chunks else []
        fresh = {}
        for (cell, lam, points, keys), res in zip(index, results):
            for p, r in zip(points, res):
                out[(cell, lam, p)] = r
                if self.cache is not None and "error" not in r:
                    fresh[keys[p]] = r
        if fresh:
            self.cache.put_many(fresh)
        return out

    def tri(self, info, points) -> dict:
        """{three-state output: own capacitance (F)} that the points of a cell run with:
        none for a cell without, zeros for its own capacitance runs."""
        outs = three_state_outputs(info)
        if not outs:
            return {}
        if all(p.kind == "zcap" for p in points):
            return {o: 0.0 for o in outs}
        return {o: v["capacitance"] for o, v in self.own_caps(info).items()}

    def own_caps(self, info) -> dict:
        """{three-state output: {rise, fall, capacitance}} at the kit's nominal: charge
        over swing with the driver off, each edge the mean over the driver-off states."""
        if info.name in self.own:
            return self.own[info.name]
        pts = zcap_points(info)
        if self.params:
            res = self.run_states({(info.name, ()): (info, pts)}, stage=f"own capacitance "
                                  f"{info.name} {self.cfg.name}")
            res = {(c, p): r for (c, _, p), r in res.items()}
        else:
            res = self.run({info.name: (info, pts)}, stage=f"own capacitance {info.name} "
                           f"{self.cfg.name}")
        out = {}
        for o in three_state_outputs(info):
            q = {"rise": [], "fall": []}
            for p in pts:
                if p.out != o:
                    continue
                r = res[(info.name, p)]
                if "error" in r:
                    raise CharacterizeError(f"{info.name} {o} own capacitance, state "
                                            f"{dict(p.state)} {p.in_edge}: {r['error']}")
                q[p.in_edge].append(r["capacitance"])
            rise, fall = float(np.mean(q["rise"])), float(np.mean(q["fall"]))
            if not (rise > 0 and fall > 0):
                raise CharacterizeError(f"{info.name} {o}: own capacitance {rise:.4g} F "
                                        f"rising, {fall:.4g} F falling is not positive")
            out[o] = {"rise": rise, "fall": fall, "capacitance": 0.5 * (rise + fall)}
        self.own[info.name] = out
        return out

    def cache_key(self, info, state: dict, p: Point, tri: dict | None = None) -> str:
        """The run cache's key of a point: what its run depends on (SIFTA architecture,
        section 3; second review of the plan, case 3)."""
        from .cache import cache_key
        if self._key_base is None:
            self._key_base = {
                "models": model_text_hash(self.models),
                "options": self.cfg.options, "corner": self.cfg.corner,
                "model_section": self.cfg.model_section, "temperature": self.cfg.temperature,
                "thresholds": {a: float(self.header.attrs[a]) for a in THRESHOLD_ATTRS},
                "vdd": self.vdd,
                "code": _sha(*((PKG / name).read_bytes() for name in POINT_CODE)),
            }
        if info.name not in self._netlist_hash:
            netlist = ROOT / "cells" / f"{info.name}.spice"
            self._netlist_hash[info.name] = _sha(netlist.read_bytes())
        full = self.th.full_ramp(p.slew, p.in_edge)
        step, stop = tran_settings(full, p.load)
        return cache_key({**self._key_base,
                          "cell": [info.name, info.ports, info.inputs, info.outputs],
                          "netlist": self._netlist_hash[info.name],
                          "point": [p.pin, p.out, [list(x) for x in p.state], p.sense,
                                    p.slew, p.load, p.in_edge]
                          + ([p.kind, p.hold, p.route] if p.kind != "arc" else []),
                          "lam": state, "step": step, "stop": stop,
                          **({"tri": tri} if tri else {})})

    def _pool(self, chunks, total: int, stage: str) -> list:
        results, runs, loads, cpu = run_chunks(_points_job, chunks, self.jobs, self.run_root,
                                               progress=Progress(stage, total))
        self.runs += runs
        self.loads += loads
        self.cpu += cpu
        return results


# grid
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
                        if tab["index_1"] is None:      # a disable's scalar transition
                            continue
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
    if "left_out" in g:
        raise CharacterizeError(f"{cell} {arc.key} is left out by the grid rule: {g['left_out']}")
    return ([s * header.time_unit_s for s in g["slews"]],
            [c * header.cap_unit_f for c in g["loads"]])


def base_grid(grid: dict, cell: str, arc: Arc, header) -> tuple:
    """(slews in s, loads in F) of an arc's 5 x 5 base grid, the specification's grid
    on which sensitivities live (points added by refinement keep nominal values only).
    Read from configs/grid.toml; an arc that the grid rule left out still has its base."""
    try:
        g = grid[cell][arc.key]
        slews, loads = g["base_slews"], g["base_loads"]
    except KeyError:
        raise CharacterizeError(f"{cell} {arc.key} has no base grid in configs/grid.toml "
                                f"(run python -m sifta grid)") from None
    return ([s * header.time_unit_s for s in slews], [c * header.cap_unit_f for c in loads])


# tables
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


ZCAP_SLEW = 100e-12     # Liberty slew of the ramp on a three-state output, driver off


def zcap_points(info) -> list:
    """A three-state output's own capacitance runs: its hold source ramps it over the
    swing in each input state that turns its driver off, both edges."""
    from .functions import Function
    pts = []
    for o in three_state_outputs(info):
        off = Function(info.three_state[o], info.inputs)
        for bits in itertools.product((0, 1), repeat=len(info.inputs)):
            state = tuple(zip(info.inputs, bits))
            if off(dict(state)):
                pts += [Point(o, o, state, "positive_unate", ZCAP_SLEW, 0.0, e, kind="zcap")
                        for e in ("rise", "fall")]
    if three_state_outputs(info) and not pts:
        raise CharacterizeError(f"{info.name}: no input state turns a three-state driver off")
    return pts


def state_point(arc: Arc, st, slew: float, load: float, edge: str) -> Point:
    """The run of one side state of a group at a slew, load and related-pin edge. A
    disable run holds its output with a source, so it has no load and serves every load
    of its slew."""
    if arc.timing_type == "three_state_disable":
        return Point(arc.related_pin, arc.pin, st.values, st.sense, slew, 0.0, edge,
                     kind="disable")
    return Point(arc.related_pin, arc.pin, st.values, st.sense, slew, load, edge)


def key_points(arc: Arc, slew: float, load: float, key: str) -> list:
    """[(index into arc.states, Point)] that fill the table entry of one key edge (the
    input edge of a combinational group)."""
    return [(k, state_point(arc, st, slew, load, e)) for k, st, e in arc.drives(key)]


def arc_points(arc: Arc, slews, loads) -> list:
    """Every point of an arc's table: each side state, slew, load and input edge."""
    return pair_points(arc, [(s, c) for s in slews for c in loads])


def pair_points(arc: Arc, pairs) -> list:
    """The points of an arc at the given (slew, load) pairs: each side state and edge."""
    return list(dict.fromkeys(p for s, c in pairs for key in ("rise", "fall")
                              for _, p in key_points(arc, s, c, key)))


def entry(arc: Arc, slew: float, load: float, in_edge: str, results: dict, cell: str) -> tuple:
    """(delay, slew, delay's state index, slew's state index) of one table entry of key
    edge in_edge: each table the slowest of the side states for it, so both stay
    continuous where two states' delays cross. A disable entry has no slew (None).
    Raises CharacterizeError naming a failed point."""
    vals, index = [], []
    for k, p in key_points(arc, slew, load, in_edge):
        r = results[(cell, p)]
        if "error" in r:
            raise CharacterizeError(f"{cell} {arc.key} {in_edge} slew {slew:.4g} s "
                                    f"load {load:.4g} F state {arc.states[k].when}: "
                                    f"{r['error']}")
        vals.append(r)
        index.append(k)
    kd = slowest([v["delay"] for v in vals])
    if "slew" not in arc.quantities:
        return vals[kd]["delay"], None, index[kd], None
    ks = slowest([v["slew"] for v in vals])
    return vals[kd]["delay"], vals[ks]["slew"], index[kd], index[ks]


def build_tables(arc: Arc, slews, loads, results: dict, cell: str) -> dict:
    """Tables of one arc from point results: each entry of each table the slowest state
    for it. Raises CharacterizeError naming the first failed point."""
    tables, chosen = {}, {}
    has_slew = "slew" in arc.quantities
    for in_edge in ("rise", "fall"):
        dname, sname = EDGE_TABLES[arc.out_edge(in_edge)]
        D = np.zeros((len(slews), len(loads)))
        S = np.zeros_like(D)
        pick = np.zeros(D.shape, dtype=int)
        pick_s = np.zeros(D.shape, dtype=int)
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                d, sl, kd, ks = entry(arc, s, c, in_edge, results, cell)
                D[i, j], pick[i, j] = d, kd
                if has_slew:
                    S[i, j], pick_s[i, j] = sl, ks
        tables[dname], chosen[dname] = D, pick
        if has_slew:
            tables[sname], chosen[sname] = S, pick_s
    return {"tables": tables, "chosen": chosen}


# the grid rule
MAX_ADDED = 12   # added points an axis, 17 in all (SIFTA architecture, section 5)


def interp_miss(direct: float, left: float, right: float, frac: float) -> float:
    """|direct - linear interpolation| over half the arc bound."""
    est = left + frac * (right - left)
    bound = 0.5 * max(BOUND_REL * abs(direct), BOUND_ABS)
    return abs(direct - est) / bound


def _mid(a: float, b: float) -> float:
    return _sig(0.5 * (a + b))


def _pairs(axis) -> list:
    return list(zip(axis, axis[1:]))


def split_points(a: float, b: float, miss: float) -> list:
    """The points that cut a missing interval [a, b] into n = max(2, ceil(sqrt(miss)))
    parts of equal ratio. Linear interpolation's miss falls with the square of the
    interval, so n parts are predicted to miss about miss / n^2 <= 1; parts of equal
    ratio because the axes are log-spaced (the base grid is, and the tables bend most at
    their small ends)."""
    n = max(2, math.ceil(math.sqrt(miss)))
    return [_sig(a * (b / a) ** (i / n)) for i in range(1, n)]


class GridRefiner:
    """The grid rule for one arc (docs/method.md, "Tables and the grid"), on values
    {(slew, load): {table: value}} measured outside it, every table of every corner."""

    def __init__(self, slews, loads, max_added: int = MAX_ADDED):
        self.base = (sorted(slews), sorted(loads))
        self.axes = [list(self.base[0]), list(self.base[1])]
        self.max_added = max_added
        self.values: dict = {}
        self.passes = 0
        self.first_miss = None   # worst miss of each base interval, first pass
        self.miss = None         # worst miss of each interval of the current axes
        self.left_out = None     # why the arc is left out, or None
        self.done = False
        self.where = [[], []]    # table and other-axis value of each interval's worst miss

    def added(self, axis: int) -> list:
        return sorted(set(self.axes[axis]) - set(self.base[axis]))

    def needed(self) -> list:
        """(slew, load) pairs that the next pass needs and that are not measured yet."""
        S, L = self.axes
        pts = [(s, c) for s in S for c in L]
        pts += [(_mid(a, b), c) for a, b in _pairs(S) for c in L]
        pts += [(s, _mid(a, b)) for s in S for a, b in _pairs(L)]
        return [p for p in dict.fromkeys(pts) if p not in self.values]

    def add(self, values: dict) -> None:
        for p, tabs in values.items():
            if not tabs or not all(math.isfinite(v) for v in tabs.values()):
                raise CharacterizeError(f"grid point {p}: no finite values {tabs}")
            self.values[p] = dict(tabs)

    def _at(self, p) -> dict:
        try:
            return self.values[p]
        except KeyError:
            raise CharacterizeError(f"grid point slew {p[0]:.6g} load {p[1]:.6g} "
                                    f"was not measured") from None

    def misses(self) -> list:
        """[slew intervals, load intervals]: each interval's worst miss over half the
        arc bound, over every point of the other axis and every table."""
        out = []
        for k in (0, 1):
            axis, other = self.axes[k], self.axes[1 - k]
            row, where = [], []
            for a, b in _pairs(axis):
                m = _mid(a, b)
                f = (m - a) / (b - a)
                worst, at = 0.0, ""
                for y in other:
                    va, vb, vm = (self._at((x, y) if k == 0 else (y, x)) for x in (a, b, m))
                    if not set(va) == set(vb) == set(vm):
                        raise CharacterizeError("grid points of one arc hold different tables")
                    for t in sorted(vm):
                        miss = interp_miss(vm[t], va[t], vb[t], f)
                        if miss > worst:
                            worst, at = miss, f"{t} at {('load', 'slew')[k]} {y:.6g}"
                row.append(worst)
                where.append(at)
            out.append(row)
            self.where[k] = where
        return out

    def step(self) -> bool:
        """Judge the pass just measured; True when another pass is needed."""
        if self.done:
            return False
        self.miss = self.misses()
        self.passes += 1
        if self.first_miss is None:
            self.first_miss = self.miss
        add = [[x for (a, b), m in zip(_pairs(ax), ms) if m > 1 for x in split_points(a, b, m)]
               for ax, ms in zip(self.axes, self.miss)]
        if not add[0] and not add[1]:
            self.done = True
            return False
        for k, name in enumerate(("slew", "load")):
            if len(self.added(k)) + len(add[k]) > self.max_added:
                missing = sum(m > 1 for m in self.miss[k])
                self.left_out = (f"its {name} axis would need more than {self.max_added} added "
                                 f"points: after pass {self.passes}, {missing} interval(s) "
                                 f"still miss, worst {max(self.miss[k]):.3g} times half the "
                                 f"arc bound, and would take {len(add[k])} more points to "
                                 f"the {len(self.added(k))} added")
                self.done = True
                return False
        for k in (0, 1):
            self.axes[k] = sorted(set(self.axes[k]) | set(add[k]))
        return True

    def record(self) -> dict:
        """What configs/grid.toml keeps of the arc."""
        rnd = lambda xs: [round(float(x), 3) for x in xs]  # noqa: E731
        out = {"slews": self.axes[0], "loads": self.axes[1],
               "base_slews": list(self.base[0]), "base_loads": list(self.base[1]),
               "added_slews": self.added(0), "added_loads": self.added(1),
               "passes": self.passes,
               "worst_slew_interval_miss": rnd(self.miss[0]),
               "worst_load_interval_miss": rnd(self.miss[1]),
               "first_pass_slew_interval_miss": rnd(self.first_miss[0]),
               "first_pass_load_interval_miss": rnd(self.first_miss[1]),
               "worst_slew_interval_at": self.where[0],
               "worst_load_interval_at": self.where[1]}
        if self.left_out:
            out["left_out"] = self.left_out
        return out


def decide_grid(runners: list, cells: dict, kit: Kit, log=print) -> dict:
    """The grid of every arc, decided once for all corners: {cell: {arc: record}}, an arc
    left out with `left_out` in its record. Arcs run their passes together, one batch a
    pass and corner."""
    corners = [r.cfg.corner for r in runners]
    arcs = {}
    for info in cells.values():
        for arc in cell_arcs(info):
            s_lo, s_hi, l_lo, l_hi = shipped_ranges(kit, corners, info.name, arc.related_pin)
            arcs[(info.name, arc.key)] = (info, arc,
                                          GridRefiner(logspace(s_lo, s_hi), logspace(l_lo, l_hi)))
    active = dict(arcs)
    level = 0
    while active:
        level += 1
        need = {key: ref.needed() for key, (_, _, ref) in active.items()}
        values = {key: {p: {} for p in pairs} for key, pairs in need.items()}
        for r in runners:
            tu, cu = r.header.time_unit_s, r.header.cap_unit_f
            work = {}
            for key, (info, arc, _) in active.items():
                pts = pair_points(arc, [(s * tu, c * cu) for s, c in need[key]])
                work.setdefault(info.name, (info, []))[1].extend(pts)
            t0, runs0 = time.time(), r.runs
            res = r.run(work, stage=f"grid pass {level} {r.cfg.name}")
            log(f"grid pass {level} {r.cfg.name}: {r.runs - runs0} runs, {r.loads} loads, "
                f"{time.time() - t0:.1f} s wall, jobs {r.jobs}, {len(active)} arcs")
            for key, (info, arc, ref) in active.items():
                if ref.left_out:
                    continue
                try:
                    for s, c in need[key]:
                        for in_edge in ("rise", "fall"):
                            d, sl, _, _ = entry(arc, s * tu, c * cu, in_edge, res, info.name)
                            dname, sname = EDGE_TABLES[arc.out_edge(in_edge)]
                            values[key][(s, c)][f"{r.cfg.name}/{dname}"] = d
                            if sl is not None:
                                values[key][(s, c)][f"{r.cfg.name}/{sname}"] = sl
                except CharacterizeError as exc:
                    ref.left_out, ref.done = f"a point failed: {exc}", True
        for key, (info, arc, ref) in list(active.items()):
            if not ref.left_out:
                try:
                    ref.add(values[key])
                    ref.step()
                except CharacterizeError as exc:
                    ref.left_out, ref.done = str(exc), True
            if ref.done:
                del active[key]
    out = {}
    for (cell, key), (_, _, ref) in arcs.items():
        if ref.miss is None:     # failed before its first pass was judged
            ref.miss = ref.first_miss = [[], []]
        out.setdefault(cell, {})[key] = ref.record()
    return out


def grid_left_out(grid: dict) -> list:
    """[(cell, arc key, reason)] of every arc that the grid rule left out."""
    return [(cell, key, g["left_out"]) for cell in sorted(grid)
            for key, g in sorted(grid[cell].items()) if "left_out" in g]


def _point_key(p: Point):
    return (p.pin, p.state, p.in_edge, p.slew, p.load)


def _toml_value(v) -> str:
    if isinstance(v, str):
        return json.dumps(v)
    if isinstance(v, (list, tuple)):
        return f"[{', '.join(repr(x) for x in v)}]"
    return repr(v)


def write_grid(grid: dict, path: Path, command: str, configs) -> None:
    lines = [f"# generated by {command} -- do not edit",
             f"# configurations: {', '.join(configs)}",
             "# Per cell and arc: the table indices in library units (slews in the time unit,",
             "# loads in the capacitive load unit); the points added because a direct run at",
             "# an interval's midpoint missed linear interpolation by more than half the arc",
             "# bound; the passes of the rule; each interval's worst miss over half the bound",
             "# on the final grid (all at most 1 unless the arc is left out) and on the base",
             "# grid's first pass; and where each final worst miss lies (configuration/table",
             "# and the other axis's value). left_out names an arc that the rule leaves out,",
             "# with its measured miss (docs/method.md, \"Tables and the grid\").", ""]
    for cell in sorted(grid):
        for key in sorted(grid[cell]):
            g = grid[cell][key]
            lines.append(f'[{cell}."{key}"]')
            for k, v in g.items():
                lines.append(f"{k} = {_toml_value(v)}")
            lines.append("")
    atomic_write(path, "\n".join(lines))


# Files whose text a result's runs depend on, beside the configuration, the cell and its
# grid: a result whose fingerprint differs from today's is never written to a library.
PKG = Path(__file__).resolve().parent
RUN_CODE = ("characterize.py", "functions.py", "measure.py", "ngspice.py", "point.py",
            "session.py", "decks/arc.sp")


def fingerprint(cfg: Config, info, grid: dict) -> str:
    """What a cell's nominal result depends on: configuration, cell description and
    netlist, the cell's grid, and the simulation and measurement code."""
    h = hashlib.sha256()
    facts = {"config": [cfg.name, cfg.kit, cfg.corner, cfg.model_section, cfg.temperature,
                        cfg.options],
             "cell": [info.name, info.ports, info.inputs, info.outputs, info.function,
                      info.supplies, info.three_state],
             "grid": grid.get(info.name)}
    h.update(json.dumps(facts, sort_keys=True).encode())
    netlist = ROOT / "cells" / f"{info.name}.spice"
    h.update(netlist.read_bytes() if netlist.is_file() else b"no netlist")
    for name in RUN_CODE:
        h.update((PKG / name).read_bytes())
    return h.hexdigest()[:20]


def characterize(runner: Runner, cells: dict, grid: dict, out_dir: Path, log=print) -> tuple:
    """Nominal tables and pin capacitances of the cells at one configuration, into
    out_dir/CELL.json: ({cell: result}, {cell left out: [reason of each arc]})."""
    # a cell's earlier result goes before its runs, so a failed run never leaves it
    out_dir.mkdir(parents=True, exist_ok=True)
    for info in cells.values():
        (out_dir / f"{info.name}.json").unlink(missing_ok=True)
    header = runner.header
    work, plan, left = {}, {}, {}
    for info in cells.values():
        pts = []
        for arc in cell_arcs(info):
            try:
                slews, loads = arc_grid(grid, info.name, arc, header)
            except CharacterizeError as exc:
                left.setdefault(info.name, []).append(str(exc))
                continue
            plan[(info.name, arc.key)] = (arc, slews, loads)
            pts.extend(arc_points(arc, slews, loads))
        if info.name not in left:       # no runs for a cell that is left out already
            work[info.name] = (info, pts)
    t0 = time.time()
    runs_before = runner.runs
    res = runner.run(work, stage=f"nominal {runner.cfg.name}")
    log(f"nominal {runner.cfg.name}: {runner.runs - runs_before} runs, {runner.loads} loads, "
        f"{time.time() - t0:.1f} s wall, jobs {runner.jobs}")
    done = {}
    for name, (info, _) in work.items():
        data, why = cell_result(info, plan, res, runner)
        if why:
            left[name] = why
            continue
        data["fingerprint"] = fingerprint(runner.cfg, info, grid)
        atomic_write(out_dir / f"{name}.json", json.dumps(data, indent=1))
        done[name] = data
    return done, left


def cap_slew(slews) -> float:
    """The slew a pin's capacitance is measured at: the grid's point nearest the
    geometric middle of its range (a base point)."""
    mid = math.sqrt(slews[0] * slews[-1])
    return min(slews, key=lambda s: abs(math.log(s / mid)))


def _failed_points(arc: Arc, slews, loads, res: dict, cell: str) -> int:
    return sum("error" in res[(cell, p)] for p in arc_points(arc, slews, loads))


def cell_result(info, plan: dict, res: dict, runner: Runner) -> tuple:
    """(result, []) of a cell whose every arc and pin succeeded, else (None, [reason of
    each arc or pin that failed])."""
    header = runner.header
    tu, cu = header.time_unit_s, header.cap_unit_f
    arcs_out, caps, charges, why = [], {}, {}, []
    for (cell, key), (arc, slews, loads) in plan.items():
        if cell != info.name:
            continue
        try:
            t = build_tables(arc, slews, loads, res, cell)
        except CharacterizeError as exc:
            n = len(arc_points(arc, slews, loads))
            why.append(f"{cell} {arc.key}: {_failed_points(arc, slews, loads, res, cell)} of "
                       f"{n} points failed; first: {exc}")
            continue
        arcs_out.append({
            "related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.timing_sense,
            "timing_type": arc.timing_type, "when": arc.when,
            "index_1": [s / tu for s in slews], "index_2": [c / cu for c in loads],
            "tables": {k: (v / tu).tolist() for k, v in t["tables"].items()},
            "chosen_state": {k: [[arc.states[x].when for x in row] for row in v]
                             for k, v in t["chosen"].items()},
        })
        # pin capacitance at the grid's middle slew and first load, each edge from the
        # first point of the pin's arcs that moves the pin that way
        q = charges.setdefault(arc.related_pin, {})
        for key_edge in ("rise", "fall"):
            for _, p in key_points(arc, cap_slew(slews), loads[0], key_edge):
                if p.in_edge not in q:
                    q[p.in_edge] = res[(cell, p)]["pin_cap"] / cu
    for pin in info.inputs:
        q = charges.get(pin, {})
        if set(q) == {"rise", "fall"}:
            caps[pin] = {"rise_capacitance": q["rise"], "fall_capacitance": q["fall"],
                         "capacitance": 0.5 * (q["rise"] + q["fall"])}
        elif not why:
            why.append(f"{info.name}: input {pin} has no arc on its "
                       f"{'rising' if 'rise' not in q else 'falling'} edge, so no capacitance")
    if why:
        return None, why
    # a three-state output's own capacitance, driver off
    for o, c in runner.own_caps(info).items():
        caps[o] = {"rise_capacitance": c["rise"] / cu, "fall_capacitance": c["fall"] / cu,
                   "capacitance": c["capacitance"] / cu}
    return {"cell": info.name, "config": runner.cfg.name, "corner": runner.cfg.corner,
            "library": runner.cfg.library, "arcs": arcs_out, "pins": caps}, []
