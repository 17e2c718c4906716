"""Sensitivities on the base grid by central differences with the step sweep."""
from __future__ import annotations

import hashlib
import json
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from .characterize import RUN_CODE
from .tables import EDGE_TABLES
from .functions import Arc, cell_arcs, slowest
from .grid import base_grid
from .runner import ROOT, Point, Runner, _sha, key_points, model_text_hash

# step pairs in σ, in the order tried
PAIRS = ((1.0, 0.5), (0.5, 0.25), (2.0, 1.0))
STEPS = (0.25, 0.5, 1.0, 2.0)
# run-to-run noise as measured (scripts/noise_floor.py)
NOISE_S = 0.065e-12
NOISE_REL = 1.03e-4
# the floor is six noise bounds, because noise n alone can part the pair (0.5σ, 0.25σ)
# by 6n.
FLOOR_FACTOR = 6.0
FLOOR_S = FLOOR_FACTOR * NOISE_S            # the floor's cap, for the largest entries
FLOOR_REL = FLOOR_FACTOR * NOISE_REL
REL = 0.1


def noise_at(x0: float, noise: float = NOISE_S, noise_rel: float = NOISE_REL) -> float:
    """The run-to-run noise bound of an entry whose nominal value is x0 (seconds)."""
    return min(noise, noise_rel * abs(x0))


def probe_verdict(pairs, noise: float = NOISE_S, noise_rel: float = NOISE_REL) -> tuple:
    """The reach probe at one entry: pairs [(delay at +2σ, nominal delay)], one an edge.
    Returns (reached, change, bound) for the edge whose change is the most noise bounds:
    reached when that change is beyond its edge's run-to-run noise bound."""
    if not pairs:
        raise SensitivityError("reach probe: no edge measured")
    best = None
    for moved, x0 in pairs:
        if not (math.isfinite(moved) and math.isfinite(x0)):
            raise SensitivityError(f"reach probe: a delay is not finite ({moved}, {x0})")
        change, bound = abs(moved - x0), noise_at(x0, noise, noise_rel)
        if best is None or change / bound > best[1] / best[2]:
            best = (change / bound > 1.0, change, bound)
    return best


def floor_at(x0: float, floor: float = FLOOR_S, floor_rel: float = FLOOR_REL) -> float:
    """The agreement floor at an entry whose nominal value is x0 (seconds)."""
    return min(floor, floor_rel * abs(x0))




class SensitivityError(RuntimeError):
    pass


class ReachError(SensitivityError):
    """A λ parameter that does not move the probe entry's delay beyond the noise floor."""


# step rule
@dataclass(frozen=True)
class Verdict:
    status: str                 # agreed | below_floor | flagged | need
    value: float | None = None  # D (seconds per σ) at the chosen step
    step: float | None = None   # the chosen step, in σ
    need: tuple = ()            # steps still to run, when status is need


def agree(d_a: float, h_a: float, d_b: float, h_b: float, floor: float, rel: float) -> bool:
    """Whether D at two steps agree: |D_a - D_b| <= max(rel |D at the smaller step|, floor).
    The same answer whichever order the steps come in."""
    small = d_a if h_a < h_b else d_b
    return abs(d_a - d_b) <= max(rel * abs(small), floor)


def judge(D: dict, floor: float, rel: float = REL) -> Verdict:
    """The step rule on the D values measured so far ({step in σ: D per σ})."""
    if not (floor >= 0 and rel >= 0):
        raise SensitivityError(f"floor {floor} and rel {rel} must not be negative")
    for h, d in D.items():
        if h not in STEPS:
            raise SensitivityError(f"step {h} is not one of the sweep's {STEPS}")
        if d is None or not math.isfinite(d):
            raise SensitivityError(f"D at step {h} is not a finite number: {d}")
    for pair in PAIRS:
        missing = tuple(h for h in pair if h not in D)
        if missing:
            return Verdict("need", need=missing)
        h_small = min(pair)
        if agree(D[pair[0]], pair[0], D[pair[1]], pair[1], floor, rel):
            below = max(abs(D[h]) for h in pair) <= floor
            return Verdict("below_floor" if below else "agreed", D[h_small], h_small)
    if all(abs(d) <= floor for d in D.values()):
        return Verdict("below_floor", D[1.0], 1.0)
    return Verdict("flagged")


def central(x_plus: float, x_minus: float, h: float) -> float:
    """D(h) = (x(+h) - x(-h)) / 2h, h in σ: the effect per σ."""
    return (x_plus - x_minus) / (2.0 * h)


# plan
@dataclass
class Entry:
    """One (arc, input edge, slew, load) of the base grid: its delay and transition
    entries share the runs."""
    info: object
    arc: Arc
    in_edge: str
    i_slew: int
    i_load: int
    slew: float
    load: float
    state: dict = field(default_factory=dict)     # quantity -> index into arc.states
    point: dict = field(default_factory=dict)     # quantity -> Point of that state
    x0: dict = field(default_factory=dict)        # quantity -> nominal value (s)
    verdicts: dict = field(default_factory=dict)  # (param, quantity) -> Verdict
    D: dict = field(default_factory=dict)         # (param, quantity) -> {h: D}
    title: str = ""                               # a name in place of the grid label

    @property
    def cell(self) -> str:
        return self.info.name

    def tables(self) -> dict:
        dname, sname = EDGE_TABLES[self.arc.out_edge(self.in_edge)]
        return {q: {"delay": dname, "slew": sname}[q] for q in self.arc.quantities}

    def label(self) -> str:
        if self.title:
            return self.title
        return (f"{self.cell} {self.arc.key} {self.in_edge} slew[{self.i_slew}]="
                f"{self.slew * 1e12:.4g} ps load[{self.i_load}]={self.load * 1e15:.4g} fF")


def read_sample(path: Path) -> list:
    """[(cell, arc key)] of the CI sample's whole timing groups (configs/ci_sample.toml)."""
    from .targets import TargetError, read_classes
    try:
        return list(read_classes(path))
    except TargetError as exc:
        raise SensitivityError(str(exc)) from None


def plan_entries(runner: Runner, cells: dict, grid: dict, groups=None) -> list:
    """Entries of every arc of the cells (or only the named whole groups)."""
    entries, seen = [], set()
    for info in cells.values():
        for arc in cell_arcs(info):
            if groups is not None and (info.name, arc.key) not in groups:
                continue
            seen.add((info.name, arc.key))
            slews, loads = base_grid(grid, info.name, arc, runner.header)
            for in_edge in ("rise", "fall"):
                for i, s in enumerate(slews):
                    for j, c in enumerate(loads):
                        entries.append(Entry(info, arc, in_edge, i, j, s, c))
    if groups is not None:
        unknown = [g for g in groups if g not in seen]
        if unknown:
            raise SensitivityError("no such timing group among the cells: "
                                   + ", ".join(f"{c} {a}" for c, a in unknown))
    return entries


def move(param, sign: int, h: float) -> tuple:
    """The λ move of one parameter by sign * h σ: ((name, value),)."""
    return ((param.name, param.nominal + sign * h * param.sigma),)


@dataclass
class Result:
    entries: list
    failed: dict           # cell -> [reasons]
    probe: dict            # cell -> {param: (largest |Δdelay| at +2σ, noise bound) (s)}
    runs: int = 0
    hits: int = 0
    cpu: float = 0.0
    wall: float = 0.0
    rounds: list = field(default_factory=list)   # (name, runs, cache hits) a stage

    def flagged(self) -> list:
        return [(e, p, q) for e in self.entries for (p, q), v in e.verdicts.items()
                if v.status == "flagged"]


def _first_error(results) -> str | None:
    for r in results:
        if "error" in r:
            return r["error"]
    return None


def sensitivities(runner: Runner, cells: dict, grid: dict, groups=None,
                  floor: float = FLOOR_S, floor_rel: float = FLOOR_REL, rel: float = REL,
                  log=print) -> Result:
    """x0 and s of every entry of the arcs asked for. A cell any of whose runs fails is
    dropped whole with the reason (Result.failed); flagged parameters stay in the
    entries' verdicts."""
    t0 = time.time()
    params = runner.params
    if not params:
        raise SensitivityError("no λ parameters")
    entries = plan_entries(runner, cells, grid, groups)
    failed: dict = {}
    stages = []

    def run(work, stage):
        runs0, hits0 = runner.runs, runner.hits
        t = time.time()
        res = runner.run_states(work, stage=stage)
        n = sum(len(pts) for _, pts in work.values())
        stages.append((stage, runner.runs - runs0, runner.hits - hits0))
        log(f"{stage}: {n} points, {runner.runs - runs0} runs, {runner.hits - hits0} from "
            f"the run cache, {len(work)} states, {runner.loads} loads, "
            f"{time.time() - t:.1f} s wall, jobs {runner.jobs}")
        return res

    # nominal, every side state
    work = {}
    for e in entries:
        pts = [p for _, p in key_points(e.arc, e.slew, e.load, e.in_edge)]
        work.setdefault((e.cell, ()), (e.info, []))[1].extend(pts)
    res = run(work, f"sensitivity nominal {runner.cfg.name}")
    for e in entries:
        index, pts = zip(*key_points(e.arc, e.slew, e.load, e.in_edge))
        vals = [res[(e.cell, (), p)] for p in pts]
        err = _first_error(vals)
        if err:
            failed.setdefault(e.cell, []).append(f"{e.label()}: nominal run failed: {err}")
            continue
        # each table its own slowest state, as the nominal tables
        pick = {q: slowest([v[q] for v in vals]) for q in e.arc.quantities}
        e.state = {q: index[k] for q, k in pick.items()}
        e.point = {q: pts[k] for q, k in pick.items()}
        e.x0 = {q: vals[k][q] for q, k in pick.items()}
    entries = [e for e in entries if e.cell not in failed]

    # reach probe
    first_arc, top = {}, {}
    for e in entries:
        first_arc.setdefault(e.cell, e.arc.key)
        k = (e.cell, e.arc.key)
        top[k] = (max(top.get(k, (0, 0))[0], e.i_slew), max(top.get(k, (0, 0))[1], e.i_load))
    probe_entries = {}
    for e in entries:
        n_s, n_l = top[(e.cell, e.arc.key)]
        # the middle entry: index 2 of 5
        middle = ((n_s + 1) // 2, (n_l + 1) // 2)
        if e.arc.key == first_arc[e.cell] and (e.i_slew, e.i_load) == middle:
            probe_entries.setdefault(e.cell, []).append(e)
    work = {}
    for cell, es in probe_entries.items():
        for p in params:
            work[(cell, move(p, +1, 2.0))] = (es[0].info, [e.point["delay"] for e in es])
    res.update(run(work, f"reach probe {runner.cfg.name}"))
    probe, unreachable = {}, []
    for cell, es in probe_entries.items():
        probe[cell] = {}
        for p in params:
            vals = [res[(cell, move(p, +1, 2.0), e.point["delay"])] for e in es]
            err = _first_error(vals)
            if err:
                failed.setdefault(cell, []).append(f"{cell}: reach probe of {p.name} failed: {err}")
                continue
            reached, change, bound = probe_verdict(
                [(v["delay"], e.x0["delay"]) for v, e in zip(vals, es)],
                floor / FLOOR_FACTOR, floor_rel / FLOOR_FACTOR)
            probe[cell][p.name] = (change, bound)
            if not reached:
                unreachable.append(f"{p.name} moves {cell}'s probe delay by "
                                   f"{change * 1e12:.4g} ps at +2σ, not beyond the "
                                   f"run-to-run noise {bound * 1e12:.4g} ps")
    if unreachable:
        raise ReachError("λ parameter(s) not reached: " + "; ".join(unreachable))
    entries = [e for e in entries if e.cell not in failed]

    sweep(entries, params, res, run, failed, runner.cfg.name, floor, floor_rel, rel)
    entries = [e for e in entries if e.cell not in failed]
    return Result(entries=entries, failed=failed, probe=probe, runs=runner.runs,
                  hits=runner.hits, cpu=runner.cpu, wall=time.time() - t0, rounds=stages)


def sweep(entries: list, params, res: dict, run, failed: dict, name: str,
          floor: float = FLOOR_S, floor_rel: float = FLOOR_REL, rel: float = REL) -> None:
    """The step sweep's rounds on entries whose nominal points and x0 are set: each round
    runs the steps that the rule still needs, until every parameter of every entry has a
    verdict. res holds the runs so far, {(cell, λ move, Point): result}, and gains the
    new ones; run(work, stage) runs them; a failed run puts its cell in failed."""
    level = 0
    while True:
        need = {}
        for e in entries:
            if e.cell in failed:
                continue
            for p in params:
                if e.cell in failed:        # a failed run leaves its cell out whole
                    break
                for q in e.arc.quantities:
                    D, err = _measured(res, e, p, q)
                    if err:
                        failed.setdefault(e.cell, []).append(
                            f"{e.label()}: run at {p.name} failed: {err}")
                        break
                    v = judge(D, floor_at(e.x0[q], floor, floor_rel), rel)
                    e.D[(p.name, q)] = D
                    e.verdicts[(p.name, q)] = v
                    for h in v.need:
                        for sign in (+1, -1):
                            lam = move(p, sign, h)
                            if (e.cell, lam, e.point[q]) not in res:
                                need.setdefault((e.cell, lam), (e.info, set()))[1].add(e.point[q])
        need = {k: v for k, v in need.items() if k[0] not in failed}
        if not need:
            break
        level += 1
        res.update(run({k: (info, sorted(pts, key=_pkey)) for k, (info, pts) in need.items()},
                       f"sensitivity round {level} {name}"))


def _pkey(p: Point):
    return (p.pin, p.state, p.in_edge, p.slew, p.load)


def _measured(res: dict, e: Entry, p, q: str) -> tuple:
    """({h: D} at every step whose two runs are in, None), or (None, the error of a
    failed run among them)."""
    D = {}
    for h in STEPS:
        rp = res.get((e.cell, move(p, +1, h), e.point[q]))
        rm = res.get((e.cell, move(p, -1, h), e.point[q]))
        for r in (rp, rm):
            if r is not None and "error" in r:
                return None, r["error"]
        if rp is not None and rm is not None:
            D[h] = central(rp[q], rm[q], h)
    return D, None


# store
PKG = Path(__file__).resolve().parent


# the writer and the checks that read a store are left out, so editing them does not
# turn a store away.
STORE_CODE = RUN_CODE + ("params.py", "sensitivity.py", "store.py", "kit.py", "cells.py",
                         "workers.py", "config.py")


def code_version() -> str:
    """Hash of the code that a store's numbers depend on (STORE_CODE)."""
    return _sha(*(name.encode() + b"\0" + (PKG / name).read_bytes()
                  for name in STORE_CODE))[:20]


def store_config(runner: Runner, cells: dict, floor: float = FLOOR_S,
                 floor_rel: float = FLOOR_REL, rel: float = REL) -> dict:
    cfg = runner.cfg
    netlists = {name: _sha((ROOT / "cells" / f"{name}.spice").read_bytes())[:20]
                for name in sorted(cells)}
    params = [{"name": p.name, "sigma": p.sigma, "nominal": p.nominal, "unit": p.unit,
               "source": str(p.source), "line": p.line} for p in runner.params]
    models = model_text_hash(runner.models)[:20]
    version = code_version()
    fp = hashlib.sha256(json.dumps([cfg.name, models, cfg.options, cfg.corner,
                                    cfg.temperature, netlists, version, params, floor,
                                    floor_rel, rel],
                                   sort_keys=True).encode()).hexdigest()[:20]
    return {"name": cfg.name, "fingerprint": fp, "models": models, "options": cfg.options,
            "corner": cfg.corner, "temperature": cfg.temperature, "netlists": netlists,
            "code_version": version, "params": params, "floor_ps": floor * 1e12,
            "floor_rel": floor_rel, "rel": rel}


def store_rows(result: Result, params) -> tuple:
    """(entries, sensitivities) rows of the store: two table entries (delay and
    transition) an Entry, one sensitivity row a table entry and parameter."""
    rows, sens = [], []
    sigma = {p.name: p.sigma for p in params}
    for e in result.entries:
        for q, tbl in e.tables().items():
            idx = len(rows)
            # the edges the run makes (an enable group fills cell_fall on a rising pin)
            rows.append({"cell": e.cell, "arc": e.arc.key, "when": e.arc.when, "tbl": tbl,
                         "edge": e.arc.out_edge(e.in_edge), "in_edge": e.point[q].in_edge,
                         "i_slew": e.i_slew, "i_load": e.i_load, "slew": e.slew,
                         "load": e.load, "x0": e.x0[q],
                         "side_state": e.arc.states[e.state[q]].when})
            for p in params:
                v = e.verdicts[(p.name, q)]
                D = e.D[(p.name, q)]
                sens.append({"entry": idx, "parameter": p.name,
                             "s": None if v.value is None else v.value / sigma[p.name],
                             "sigma": sigma[p.name], "step": v.step, "status": v.status,
                             "d_values": {str(h): d / sigma[p.name] for h, d in sorted(D.items())}})
    return rows, sens


# report
def report(result: Result, runner: Runner, title: str, floor: float = FLOOR_S,
           floor_rel: float = FLOOR_REL, rel: float = REL) -> str:
    params = runner.params
    lines = [f"# Sensitivities: {title}", "",
             f"Configuration {runner.cfg.name} ({runner.cfg.corner}); agreement floor at an "
             f"entry min({floor * 1e12:.4g} ps, {floor_rel:.3g} |x0|) a σ, rel {rel:g}; pairs "
             f"{', '.join(f'({a:g}σ, {b:g}σ)' for a, b in PAIRS)}.", ""]
    n_entries = len(result.entries)
    total = result.runs + result.hits
    if result.runs:
        per_run = result.cpu / result.runs
        cost = (f"{per_run * 1e3:.0f} ms CPU a run in the workers, so "
                f"{n_entries / (per_run * total):.3f} entries a CPU-second without the cache")
    else:
        cost = "no run made by this command, so no CPU cost measured"
    lines += [f"Entries: {n_entries} (an entry: one arc, input edge, slew and load; its delay "
              f"and transition share the runs). Runs: {total}, {total / max(n_entries, 1):.1f} "
              f"an entry; {result.runs} run by this command, {result.hits} taken from the run "
              f"cache; {cost}; wall {result.wall:.0f} s.", ""]
    lines += ["Stages: " + "; ".join(f"{name}: {n} runs, {h} from the run cache"
                                     for name, n, h in result.rounds), ""]
    lines += ["## Reach probe (+2σ at the middle entry of each cell's first arc)", "",
              "| cell | parameter | largest delay change (ps) | noise bound there (ps) |",
              "|---|---|---|---|"]
    for cell, by in sorted(result.probe.items()):
        for name, (change, bound) in sorted(by.items()):
            lines.append(f"| {cell} | {name} | {change * 1e12:.4g} | {bound * 1e12:.3g} |")
    lines += ["", "## By parameter (delay and transition verdicts together)", "",
              "| parameter | σ | unit | pair 1 | pair 2 | pair 3 | below floor | flagged |",
              "|---|---|---|---|---|---|---|---|"]
    for p in params:
        counts = {"p0": 0, "p1": 0, "p2": 0, "below": 0, "flagged": 0}
        total = 0
        for e in result.entries:
            for q in e.arc.quantities:
                v = e.verdicts[(p.name, q)]
                total += 1
                if v.status == "flagged":
                    counts["flagged"] += 1
                elif v.status == "below_floor":
                    counts["below"] += 1
                else:
                    counts[f"p{[min(x) for x in PAIRS].index(v.step)}"] += 1
        pct = lambda k: f"{100.0 * counts[k] / max(total, 1):.1f}%"  # noqa: E731
        lines.append(f"| {p.name} | {p.sigma:.4g} | {p.unit} | {pct('p0')} | {pct('p1')} | "
                     f"{pct('p2')} | {pct('below')} | {pct('flagged')} |")
    lines += ["", "## Largest |s·σ| by arc and table", "",
              "| cell | arc | table | parameter | largest |s·σ| (ps) | at slew, load "
              "| x0 there (ps) |",
              "|---|---|---|---|---|---|---|"]
    best = {}
    for e in result.entries:
        for q, tbl in e.tables().items():
            for p in params:
                v = e.verdicts[(p.name, q)]
                if v.value is None:
                    continue
                k = (e.cell, e.arc.key, tbl)
                if k not in best or abs(v.value) > abs(best[k][1]):
                    best[k] = (p.name, v.value, e, e.x0[q])
    for (cell, arc, tbl), (pname, val, e, x0) in sorted(best.items()):
        lines.append(f"| {cell} | {arc} | {tbl} | {pname} | {abs(val) * 1e12:.4g} | "
                     f"{e.slew * 1e12:.4g} ps, {e.load * 1e15:.4g} fF | {x0 * 1e12:.4g} |")
    flagged = result.flagged()
    lines += ["", f"## Flagged ({len(flagged)})", ""]
    for e, pname, q in flagged:
        lines.append(f"- {e.label()} {e.tables()[q]} {pname}: "
                     + _dtext(e.D[(pname, q)]))
    if result.failed:
        lines += ["", "## Failed runs", ""]
        for cell, why in sorted(result.failed.items()):
            lines += [f"- {w}" for w in why]
    return "\n".join(lines) + "\n"


def _dtext(D: dict) -> str:
    return "σ·D " + ", ".join(f"{h:g}σ: {d * 1e12:.4g} ps" for h, d in sorted(D.items()))


def today_store(cfg, path: Path, kit=None, params=None):
    """The store at `path` (sifta.store.Store), refused (StoreError) when it is missing,
    truncated, garbled or of another configuration, netlist, parameter set or code than
    today's: its fingerprint is computed afresh and compared."""
    from .cells import load_cells
    from .kit import Kit
    from .params import listed_cell_files, read_params
    from .store import StoreError, read_store
    store = read_store(path, expect_name=cfg.name)
    every = load_cells()
    unknown = sorted(set(store.config["netlists"]) - set(every))
    if unknown:
        raise StoreError(f"{path}: store refused: cells {unknown} are not in cells/cells.toml")
    kit = kit or Kit(cfg.kit)
    if params is None:
        params = read_params(kit, cfg.model_section, listed_cell_files())
    runner = Runner(cfg, 1, kit, None, params=params)
    want = store_config(runner, {n: every[n] for n in store.config["netlists"]})["fingerprint"]
    if store.config["fingerprint"] != want:
        raise StoreError(f"{path}: store refused: another configuration, netlist, parameter "
                         f"set or code (fingerprint {store.config['fingerprint']}, today's "
                         f"{want}); run sifta sensitivities again")
    return store
