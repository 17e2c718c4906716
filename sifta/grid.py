"""The grid rule: each arc's slews and loads, with points added where linear interpolation
between grid points misses half the arc bound."""
from __future__ import annotations

import json
import math
import time
import tomllib
from pathlib import Path

import numpy as np

from .functions import Arc, cell_arcs
from .kit import Kit, atomic_write
from .runner import ROOT, CharacterizeError, pair_points
from .tables import EDGE_TABLES, entry

BOUND_REL, BOUND_ABS = 0.05, 2e-12   # the specification's arc bound: 5% or 2 ps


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


# the grid rule
MAX_ADDED = 12   # added points an axis, 17 in all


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
    """The grid rule for one arc (SIFTA method, "Tables and the grid"), on values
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
             "# with its measured miss (SIFTA method, \"Tables and the grid\").", ""]
    for cell in sorted(grid):
        for key in sorted(grid[cell]):
            g = grid[cell][key]
            lines.append(f'[{cell}."{key}"]')
            for k, v in g.items():
                lines.append(f"{k} = {_toml_value(v)}")
            lines.append("")
    atomic_write(path, "\n".join(lines))
