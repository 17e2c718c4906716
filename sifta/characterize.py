"""Nominal tables and pin capacitance of the cells at one configuration."""
from __future__ import annotations

import hashlib
import json
import math
import time
from pathlib import Path

import numpy as np

from .config import Config
from .functions import Arc, cell_arcs
from .grid import arc_grid
from .kit import atomic_write
from .runner import PKG, ROOT, CharacterizeError, Runner, arc_points, key_points
from .tables import EDGE_TABLES, entry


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


# Files whose text a result's runs depend on, beside the configuration, the cell and its
# grid: a result whose fingerprint differs from today's is never written to a library.
RUN_CODE = ("characterize.py", "tables.py", "runner.py", "functions.py", "measure.py", "ngspice.py",
            "point.py", "session.py", "decks/arc.sp")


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
