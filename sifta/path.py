"""The path check: affine arrivals through the chains, from stage forms measured at each
stage's own operating point, against Monte Carlo of the chains at transistor level (SIFTA
method, "Path check")."""
from __future__ import annotations

import json
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import chain as chains_mod
from .chain import ChainError, EDGES, Stage, chain_deck, chain_job, edge_run, stages
from .tables import EDGE_TABLES
from .functions import cell_arcs
from .runner import ROOT, CharacterizeError, POINT_CODE, Runner, _sha, state_point
from .sensitivity import Entry, sweep
from .ssta import Form, SstaError, clark_max, propagate, sigma

SLEW_STEP = 0.25        # relative input-slew step of the slopes' central difference
CHUNK = 25              # samples a chunk of chain runs
BALANCE_LIMIT = 1e-12   # the largest balancing load (F)
BOUND_PCT = 10.0        # path_mean and path_sigma (SIFTA specification, part 4)
PAIRED_PCT = 5.0        # path_sigma_paired (SIFTA architecture, "Path check and SSTA")
# runs a corner in the budget table (SIFTA architecture, "Budgets")
BUDGET = {"stage runs": 360, "chain runs": 2000}
CHAIN_CODE = POINT_CODE + ("chain.py", "decks/chain.sp")


class PathError(RuntimeError):
    """The path check cannot run or a chain cannot be timed: it names why."""


# nominal tables
def lookup(i1, i2, values, x: float, y: float) -> float:
    """Bilinear interpolation of a Liberty table at (index_1 x, index_2 y); a point off
    the table is refused."""
    i1, i2, v = np.asarray(i1, float), np.asarray(i2, float), np.asarray(values, float)
    if v.shape != (len(i1), len(i2)) or len(i1) < 2 or len(i2) < 2:
        raise PathError(f"table of shape {v.shape} for indices of {len(i1)} and {len(i2)}")
    if not (np.all(np.diff(i1) > 0) and np.all(np.diff(i2) > 0)):
        raise PathError("table indices do not increase")
    if not (i1[0] <= x <= i1[-1] and i2[0] <= y <= i2[-1]):
        raise PathError(f"({x:.4g}, {y:.4g}) lies off the table "
                        f"[{i1[0]:.4g}, {i1[-1]:.4g}] x [{i2[0]:.4g}, {i2[-1]:.4g}]")
    a = min(int(np.searchsorted(i1, x, side="right")) - 1, len(i1) - 2)
    b = min(int(np.searchsorted(i2, y, side="right")) - 1, len(i2) - 2)
    u = (x - i1[a]) / (i1[a + 1] - i1[a])
    w = (y - i2[b]) / (i2[b + 1] - i2[b])
    return float((1 - u) * (1 - w) * v[a, b] + u * (1 - w) * v[a + 1, b]
                 + (1 - u) * w * v[a, b + 1] + u * w * v[a + 1, b + 1])


def stage_arc(infos: dict, st: Stage):
    """(CellInfo, Arc, index of the side state) of a stage."""
    info = infos[st.cell]
    for arc in cell_arcs(info):
        if arc.related_pin != st.pin or arc.pin != st.out or arc.timing_type != "combinational":
            continue
        for k, s in enumerate(arc.states):
            if s.values == st.side:
                return info, arc, k
    raise PathError(f"{st.label()}: no timing group of {st.cell} holds this side state")


def net_load(chain, infos: dict, caps: dict, net: str, edge: str, extra: dict) -> float:
    """A net's load: the Liberty capacitance of the pins on it for its edge, plus the
    chain's fixed load and any balancing load on an output."""
    pins = chains_mod.fanout(chain, infos, net)
    try:
        c = sum(caps[(cell, pin)][edge] for cell, pin in pins)
    except KeyError as exc:
        raise PathError(f"{chain.name}: no capacitance of {exc} in the nominal library") from None
    return c + chain.loads.get(net, 0.0) + extra.get(net, 0.0)


def table_arrivals(chain, infos: dict, tables: dict, caps: dict, edge: str,
                   extra: dict) -> dict:
    """{output: nominal arrival} from the nominal tables, slews carried from stage to stage
    (a max node the later of its arcs)."""
    return _table_arrivals(chain, infos, caps, _table_stages(chain, infos, tables, edge), extra)


def _table_stages(chain, infos: dict, tables: dict, edge: str) -> tuple:
    """(stages with their delay and slew tables, {net: edge}) of one edge."""
    sts, moving, _ = stages(chain, infos, edge)
    out = []
    for st in sts:
        _, arc, _ = stage_arc(infos, st)
        g = tables.get((st.cell, arc.key))
        dname, sname = EDGE_TABLES[st.out_edge]
        if g is None or dname not in g["tables"] or sname not in g["tables"]:
            raise PathError(f"{st.label()}: no {dname} and {sname} of {arc.key} in the "
                            "nominal library")
        out.append((st, g["tables"][dname], g["tables"][sname]))
    return out, moving


def _table_arrivals(chain, infos: dict, caps: dict, prepared: tuple, extra: dict) -> dict:
    sts, moving = prepared
    arrival = {chain.input: 0.0}
    slew = {chain.input: chain.slew}
    for st, dtable, stable in sts:
        load = net_load(chain, infos, caps, st.out_net, moving[st.out_net], extra)
        d = lookup(*dtable, slew[st.in_net], load)
        s = lookup(*stable, slew[st.in_net], load)
        t = arrival[st.in_net] + d
        if st.out_net not in arrival or t > arrival[st.out_net]:
            arrival[st.out_net], slew[st.out_net] = t, s
    return {o: arrival[o] for o in chain.outputs}


def balance(chain, infos: dict, tables: dict, caps: dict, edge: str,
            resolution: float = 1e-17) -> dict:
    """{output: balancing load}: the capacitance added to the earlier output that makes
    the two arrivals equal in the nominal tables, by bisection to resolution (F)."""
    if not chain.balance:
        return {}
    a, b = chain.outputs
    prepared = _table_stages(chain, infos, tables, edge)
    arr = _table_arrivals(chain, infos, caps, prepared, {})
    early, late = (a, b) if arr[a] < arr[b] else (b, a)
    lo, hi = 0.0, 1e-15
    gap = lambda c: (_table_arrivals(chain, infos, caps, prepared, {early: c})[early]  # noqa: E731
                     - arr[late])
    while gap(hi) < 0:
        if hi >= BALANCE_LIMIT:
            raise PathError(f"{chain.name} {edge}: no load under 1 pF on {early} balances it")
        lo, hi = hi, min(2 * hi, BALANCE_LIMIT)
    while hi - lo > resolution:
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if gap(mid) < 0 else (lo, mid)
    return {early: round(0.5 * (lo + hi) / resolution) * resolution}


# stage forms
@dataclass
class StageForm:
    chain: str
    edge: str
    stage: Stage
    slew: float                  # nominal input slew (s)
    load: float                  # F
    entry: object = None         # sifta.sensitivity.Entry at the operating point
    slopes: dict = field(default_factory=dict)    # quantity -> d/d(input slew)

    def form(self, q: str, params) -> Form:
        e = self.entry
        bad = [p.name for p in params if e.verdicts[(p.name, q)].value is None]
        if bad:
            raise PathError(f"{self.label()}: {q} flagged in {', '.join(bad)}")
        return Form(e.x0[q], np.array([e.verdicts[(p.name, q)].value / p.sigma
                                       for p in params]))

    def label(self) -> str:
        return (f"{self.chain} {self.edge}: {self.stage.label()} at {self.slew * 1e12:.4g} ps, "
                f"{self.load * 1e15:.4g} fF")


def _depths(sts: list, chain_input: str) -> dict:
    depth = {chain_input: 0}
    out = {}
    for st in sts:
        out[st] = depth[st.in_net] + 1
        depth[st.out_net] = max(depth.get(st.out_net, 0), out[st])
    return out


def measure_stages(runner: Runner, plan: dict, infos: dict, caps: dict) -> dict:
    """{(chain, edge): [StageForm]} at each stage's own operating point: nominal runs level
    by level (each stage's input slew is its driver's measured output slew), the slopes by
    central differences in input slew, then the sensitivity stage's step sweep. A failed
    run or a flagged parameter fails, naming the stage."""
    forms, depth, out_slew = {}, {}, {}
    for (name, edge), (chain, extra) in plan.items():
        sts, moving, _ = stages(chain, infos, edge)
        drivers = {}
        for st in sts:
            drivers.setdefault(st.out_net, []).append(st)
        for st in sts:
            if st.in_net in drivers and len(drivers[st.in_net]) > 1:
                raise PathError(f"{name} {edge}: {st.label()} is driven by a max of "
                                f"{len(drivers[st.in_net])} arcs; only an output may be one")
        lv = _depths(sts, chain.input)
        forms[(name, edge)] = [StageForm(name, edge, st, 0.0, net_load(
            chain, infos, caps, st.out_net, moving[st.out_net], extra)) for st in sts]
        for sf in forms[(name, edge)]:
            depth[id(sf)] = lv[sf.stage]
        out_slew[(name, edge, chain.input)] = chain.slew
    res = {}
    for level in range(1, 1 + max(depth.values())):
        work, todo = {}, []
        for (name, edge), sfs in forms.items():
            for sf in sfs:
                if depth[id(sf)] != level:
                    continue
                sf.slew = out_slew[(name, edge, sf.stage.in_net)]
                info, arc, k = stage_arc(infos, sf.stage)
                st = arc.states[k]
                pts = [state_point(arc, st, sf.slew * f, sf.load, sf.stage.in_edge)
                       for f in (1.0, 1.0 - SLEW_STEP, 1.0 + SLEW_STEP)]
                work.setdefault((sf.stage.cell, ()), (info, []))[1].extend(pts)
                todo.append((sf, info, arc, k, pts))
        got = runner.run_states(work, stage=f"path stages, level {level}, {runner.cfg.name}")
        for sf, info, arc, k, pts in todo:
            r = [got[(sf.stage.cell, (), p)] for p in pts]
            bad = [x["error"] for x in r if "error" in x]
            if bad:
                raise PathError(f"{sf.label()}: nominal run failed: {bad[0]}")
            h = 2 * SLEW_STEP * sf.slew
            sf.slopes = {q: (r[2][q] - r[1][q]) / h for q in arc.quantities}
            sf.entry = Entry(info, arc, sf.stage.in_edge, 0, 0, sf.slew, sf.load,
                             state={q: k for q in arc.quantities},
                             point={q: pts[0] for q in arc.quantities},
                             x0={q: r[0][q] for q in arc.quantities}, title=sf.label())
            res[(sf.stage.cell, (), pts[0])] = r[0]
            out_slew[(sf.chain, sf.edge, sf.stage.out_net)] = r[0]["slew"]
    entries = [sf.entry for sfs in forms.values() for sf in sfs]
    failed: dict = {}

    def run(work, stage):
        return runner.run_states(work, stage=stage)

    sweep(entries, runner.params, res, run, failed, f"path stages {runner.cfg.name}")
    if failed:
        raise PathError("; ".join(w for why in failed.values() for w in why))
    flagged = [f"{sf.label()}: {q} in {p.name} ({_dtext(sf.entry.D[(p.name, q)])})"
               for sfs in forms.values() for sf in sfs for p in runner.params
               for q in sf.entry.arc.quantities
               if sf.entry.verdicts[(p.name, q)].status == "flagged"]
    if flagged:
        raise PathError("flagged operating point(s): " + "; ".join(flagged))
    return forms


def _dtext(D: dict) -> str:
    return "σ·D " + ", ".join(f"{h:g}σ: {d * 1e12:.4g} ps" for h, d in sorted(D.items()))


# arrivals
def trails(chain, sfs: list) -> list:
    """[(output, [StageForm])] of every path from the input to an output."""
    out = []

    def walk(net, trail):
        if net in chain.outputs:
            out.append((net, trail))
        for sf in sfs:
            if sf.stage.in_net == net:
                walk(sf.stage.out_net, trail + [sf])

    walk(chain.input, [])
    if not out:
        raise PathError(f"{chain.name}: no path from {chain.input} to an output")
    return out


def path_forms(chain, sfs: list, params) -> list:
    """[(output, [StageForm], Form)] of every path from the input to an output: the stage
    forms summed along it, each stage's input slew the previous stage's slew form."""
    return _summed(chain, sfs, params, lambda slew: slew)


def slew_flipped_forms(chain, sfs: list, params) -> list:
    """[(output, [StageForm], Form)] as path_forms, with the slew term's sign flipped at
    every stage: each stage is fed its input slew's vector negated, which gives the
    stage's delay vector s_D - (dD/dslew) s_S and its output slew's vector
    s_Sout - (dS/dslew) s_S, as fault slew_flipped's forms are built."""
    return _summed(chain, sfs, params, lambda slew: Form(slew.c, -slew.v))


def _summed(chain, sfs: list, params, fed) -> list:
    """The path forms, each stage fed fed(its input slew's form)."""
    p = len(params)
    result = []
    for o, trail in trails(chain, sfs):
        arrival, slew = Form(0.0, np.zeros(p)), Form(chain.slew, np.zeros(p))
        for sf in trail:
            arrival, slew = propagate(arrival, fed(slew), sf.form("delay", params),
                                      sf.form("slew", params), sf.slew,
                                      sf.slopes["delay"], sf.slopes["slew"])
        result.append((o, trail, arrival))
    return result


@dataclass
class Arrival:
    form: Form
    mean: float
    sigma: float
    maxes: list          # MaxInfo of each max taken, in order
    paths: list          # [(output, [StageForm], Form)]


def arrival(chain, sfs: list, params, var) -> Arrival:
    """The endpoint's arrival: the two-moment max of the path forms, in path order."""
    paths = path_forms(chain, sfs, params)
    form, maxes = paths[0][2], []
    for _, _, f in paths[1:]:
        form, info = clark_max(form, f, var)
        maxes.append(info)
    if maxes:
        return Arrival(form, maxes[-1].mean, maxes[-1].sigma, maxes, paths)
    return Arrival(form, form.c, sigma(form, var), maxes, paths)


def independent_sigma(arr: Arrival, params, var) -> float:
    """The later path's stage delay sigmas added as independent, as OpenSTA's statistical
    mode adds them (no slew term, no correlation)."""
    _, trail, _ = max(arr.paths, key=lambda x: x[2].c)
    return float(np.sqrt(sum(sigma(sf.form("delay", params), var) ** 2 for sf in trail)))


def assert_close(name: str, edge: str, corner: str, arr: Arrival) -> None:
    """The close chain's paths must lie within θ of each other, so the max is exercised."""
    info = arr.maxes[-1] if arr.maxes else None
    if info is None or info.larger is not None or not abs(info.alpha) < 1.0:
        gap = abs(arr.paths[0][2].c - arr.paths[1][2].c) if len(arr.paths) > 1 else float("nan")
        theta = info.theta if info else float("nan")
        raise PathError(f"{name} at {corner}, {edge} edge: its paths are {gap * 1e12:.3f} ps apart "
                        f"against θ {theta * 1e12:.3f} ps; |a0 - b0| < θ does not hold")


# chain runs
def chain_facts(runner: Runner, deck: str) -> dict:
    """The facts that every run of a chain deck depends on: the configuration's, the chain
    code's, the deck as written (less its two paths) and the cells' netlists."""
    deck = deck.replace(str(runner.models), "MODELS").replace(str(ROOT / "cells"), "CELLS")
    nets = sorted({line.split()[1] for line in deck.splitlines() if line.startswith(".include CELLS")})
    return {**runner.key_base(CHAIN_CODE), "deck": _sha(deck),
            "netlists": [_sha((ROOT / "cells" / Path(n).name).read_bytes()) for n in nets]}


def chain_key(facts: dict, run, state: dict) -> str:
    """The run cache's key of one edge of one sample."""
    from .cache import cache_key
    return cache_key({**facts, "edge": run.facts(), "lam": state})


def chain_runs(runner: Runner, chains: dict, runs: dict, infos: dict, lams: list,
               stage: str) -> dict:
    """{(chain, edge): {output: delay of each sample}}, from the run cache or run: each
    sample one λ state (one reset) and each edge its own transient in it. A failed run
    fails with its sample number."""
    out, chunks, index = {}, [], []
    for name, chain in chains.items():
        deck = chain_deck(chain, infos, runner.cfg, runner.models, runner.vdd)
        edges = [runs[(name, e)] for e in EDGES]
        facts = chain_facts(runner, deck)
        keys = [[chain_key(facts, r, dict(lam)) for r in edges] for lam in lams]
        held = {}
        if runner.cache is not None:
            held = runner.cache.get_many([k for row in keys for k in row])
        res = [[held.get(k) for k in row] for row in keys]
        runner.hits += sum(v is not None for row in res for v in row)
        out[name] = res
        todo = [k for k, row in enumerate(res) if any(v is None for v in row)]
        for i in range(0, len(todo), CHUNK):
            part = todo[i:i + CHUNK]
            chunks.append((f"{name}@{runner.cfg.name}", deck,
                           {"th": runner.th, "input": chain.input, "outputs": chain.outputs,
                            "edges": edges, "states": [dict(lams[k]) for k in part]}))
            index.append((name, part, keys))
    if chunks and runner.cache_only:
        n = sum(len(part) for _, part, _ in index)
        raise PathError(f"{stage}: {n} chain samples are not in the run cache, and this run "
                        "may only read it")
    if chunks:
        results = runner._pool(chunks, sum(len(p) * 2 for _, p, _ in index), stage,
                               job=chain_job)
        fresh = {}
        for (name, part, keys), res in zip(index, results):
            for j, k in enumerate(part):
                for e in range(len(EDGES)):
                    r = res[j * len(EDGES) + e]
                    out[name][k][e] = r
                    if runner.cache is not None and "error" not in r:
                        fresh[keys[k][e]] = r
        if fresh:
            runner.cache.put_many(fresh)
    table = {}
    for name, chain in chains.items():
        for e, edge in enumerate(EDGES):
            vals = {o: [] for o in chain.outputs}
            for k, row in enumerate(out[name]):
                r = row[e]
                if r is None or "error" in r:
                    why = "not run" if r is None else r["error"]
                    raise PathError(f"{name} {edge} at {runner.cfg.name}: sample {k} failed: {why}")
                for o in chain.outputs:
                    vals[o].append(r[f"delay_{o}"])
            table[(name, edge)] = {o: np.array(v) for o, v in vals.items()}
    return table


def later(outputs: dict) -> np.ndarray:
    """The endpoint's arrival a sample: the later of the outputs' delays."""
    if not isinstance(outputs, dict) or not outputs:
        raise PathError(f"no output to take the later of: {type(outputs).__name__}")
    return np.max(np.stack(list(outputs.values())), axis=0)


# figures
@dataclass
class Figure:
    chain: str
    edge: str
    ssta_mean: float
    ssta_sigma: float
    mc_mean: float
    mc_sigma: float
    paired_mean: float
    paired_sigma: float
    alpha: float | None
    T: float | None
    n: int
    excess: dict | None = None     # the max's excess over the larger path mean, two outputs

    @property
    def mean_error_pct(self) -> float:
        return error_pct(self.ssta_mean, self.mc_mean)

    @property
    def sigma_error_pct(self) -> float:
        return error_pct(self.ssta_sigma, self.mc_sigma)

    @property
    def paired_mean_pct(self) -> float:
        return error_pct(self.paired_mean, self.mc_mean)

    @property
    def paired_sigma_pct(self) -> float:
        return error_pct(self.paired_sigma, self.mc_sigma)


def error_pct(model: float, reference: float) -> float:
    """|model - reference| / reference in percent; a reference that is not a positive
    number, or a model that is not a number, is refused."""
    for what, v in (("model", model), ("reference", reference)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise PathError(f"{what} value {v!r} is not a number")
    if not reference > 0:
        raise PathError(f"reference value {reference!r} is not positive")
    return 100.0 * abs(model - reference) / reference


def worst(figs: list, key) -> "Figure":
    """The figure with the largest key; the first of equals. None refused."""
    if not figs:
        raise PathError("no chain to compare")
    best = figs[0]
    for f in figs[1:]:
        if key(f) > key(best):
            best = f
    return best


def figure(name: str, edge: str, arr: Arrival, outputs: dict, z: np.ndarray,
           params) -> Figure:
    """The figures of one chain and edge: outputs holds each output's delay a sample."""
    values = later(outputs)
    if len(values) < 2 or len(values) != len(z):
        raise PathError(f"{name} {edge}: {len(values)} runs for {len(z)} samples")
    dl = z * np.array([p.sigma for p in params])
    exact = np.max(np.stack([f.at(dl) for _, _, f in arr.paths]), axis=0)
    info = arr.maxes[-1] if arr.maxes else None
    ex = None
    if len(outputs) == 2 and sorted(o for o, _, _ in arr.paths) == sorted(outputs):
        # one path to each of two outputs: the max is taken at the endpoints
        at = {o: f.at(dl) for o, _, f in arr.paths}
        mc, se = excess(outputs)
        ex = {"clark": arr.mean - max(f.c for _, _, f in arr.paths),
              "paired": excess(at)[0], "mc": mc, "mc_se": se}
    return Figure(name, edge, arr.mean, arr.sigma, float(np.mean(values)),
                  float(np.std(values, ddof=1)), float(np.mean(exact)),
                  float(np.std(exact, ddof=1)), info.alpha if info else None,
                  info.T if info else None, len(values), ex)


def excess(outputs: dict) -> tuple:
    """(E[max] - max of the outputs' means, its standard error) from samples of each
    output: the error is that of the mean of max(Y) - Y_k, k the output of larger mean."""
    ys = list(outputs.values())
    n = len(ys[0]) if ys else 0
    if len(ys) < 2 or n < 2 or any(len(y) != n for y in ys):
        raise PathError(f"the max's excess needs two or more outputs of equal samples, "
                        f"not {[len(y) for y in ys]}")
    top = max(ys, key=lambda y: float(np.mean(y)))
    d = np.max(np.stack(ys), axis=0) - top
    return float(np.mean(d)), float(np.std(d, ddof=1) / math.sqrt(n))


# the command
@dataclass
class PathResult:
    cfg: object
    figures: list
    forms: dict
    arrivals: dict
    loads: dict
    runs: dict
    seed: int
    nominal: dict = field(default_factory=dict)   # (chain, edge) -> path delay at nominal λ
    edge_runs: dict = field(default_factory=dict)  # (chain, edge) -> chain.EdgeRun
    wall: float = 0.0
    z: np.ndarray | None = None                    # the Monte Carlo's draws, per σ


def setup(cfg, kit=None, params=None):
    from .cells import load_cells
    from .kit import Kit
    from .params import listed_cell_files, read_params
    if cfg.path_chains is None or cfg.path_seed is None or cfg.path_samples is None:
        raise PathError(f"configuration {cfg.path} states no [path] chains, seed and samples")
    kit = kit or Kit(cfg.kit)
    if params is None:
        params = read_params(kit, cfg.model_section, listed_cell_files())
    infos = load_cells()
    chains = chains_mod.read_chains(ROOT / cfg.path_chains, infos)
    return kit, params, infos, chains


def plan_edges(chains: dict, infos: dict, tables: dict, caps: dict) -> tuple:
    """({(chain, edge): (chain, balancing load)}, {(chain, edge): {output: load}}) of
    every chain and edge, each balanced on the nominal tables."""
    plan, loads = {}, {}
    for name, chain in chains.items():
        for edge in EDGES:
            extra = balance(chain, infos, tables, caps, edge)
            loads[(name, edge)] = {o: chain.loads[o] + extra.get(o, 0.0) for o in chain.outputs}
            plan[(name, edge)] = (chain, extra)
    return plan, loads


def run_path(cfg, runner: Runner, chains: dict, infos: dict, library: Path,
             seed: int) -> PathResult:
    """Stage forms, arrivals and the chains' Monte Carlo of one configuration."""
    from .liberty import LibertyError, nominal_groups, pin_capacitances
    from .montecarlo import draws, states
    t0 = time.time()
    params = runner.params
    try:
        tables = nominal_groups(library, cfg.library)
        caps = pin_capacitances(library, cfg.library)
    except LibertyError as exc:
        raise PathError(str(exc)) from None
    var = np.array([p.sigma ** 2 for p in params])
    plan, loads = plan_edges(chains, infos, tables, caps)
    runs0, hits0 = runner.runs, runner.hits
    forms = measure_stages(runner, plan, infos, caps)
    stage_runs = (runner.runs - runs0, runner.hits - hits0)
    arrivals, runs = {}, {}
    for (name, edge), sfs in forms.items():
        chain = chains[name]
        arrivals[(name, edge)] = arr = arrival(chain, sfs, params, var)
        if chain.balance:
            assert_close(name, edge, cfg.name, arr)
        _, moving, _ = stages(chain, infos, edge)
        runs[(name, edge)] = edge_run(runner.th, chain, edge, loads[(name, edge)],
                                      [(sf.slew, sf.load, sf.stage.in_edge) for sf in sfs],
                                      moving)
    z = draws(cfg.path_samples, len(params), seed)
    sampled = {n: c for n, c in chains.items() if c.montecarlo}
    runs1, hits1 = runner.runs, runner.hits
    values = chain_runs(runner, sampled, runs, infos, states(params, z),
                        f"path Monte Carlo {cfg.name}") if sampled else {}
    chain_count = (runner.runs - runs1, runner.hits - hits1)
    runs2, hits2 = runner.runs, runner.hits
    nominal = {k: float(later(v)[0]) for k, v in chain_runs(
        runner, chains, runs, infos, [nominal_state(params)], f"path nominal {cfg.name}").items()}
    nominal_count = (runner.runs - runs2, runner.hits - hits2)
    figs = [figure(name, edge, arrivals[(name, edge)], values[(name, edge)], z, params)
            for name in sampled for edge in EDGES]
    return PathResult(cfg, figs, forms, arrivals, loads,
                      {"stage": stage_runs, "chain": chain_count, "nominal": nominal_count},
                      seed, nominal, runs, time.time() - t0, z)


def nominal_state(params) -> tuple:
    """The λ state at Δλ = 0: every parameter at its nominal."""
    return tuple((p.name, p.nominal) for p in params)


def report_lines(res: PathResult, params) -> list:
    """The path stage's printed lines: stages, arrivals, figures."""
    var = np.array([p.sigma ** 2 for p in params])
    name = res.cfg.name
    out = []
    for (chain, edge), sfs in res.forms.items():
        loads = ", ".join(f"{o} {c * 1e15:.3f} fF" for o, c in res.loads[(chain, edge)].items())
        out.append(f"path {name}: {chain} {edge}: output loads {loads}")
        for sf in sfs:
            d, s = sf.form("delay", params), sf.form("slew", params)
            out.append(f"  stage {sf.stage.label()}: input slew {sf.slew * 1e12:.3f} ps, load "
                       f"{sf.load * 1e15:.3f} fF; delay {d.c * 1e12:.3f} ps (σ "
                       f"{sigma(d, var) * 1e12:.3f}), slew {s.c * 1e12:.3f} ps (σ "
                       f"{sigma(s, var) * 1e12:.3f}); dD/dslew {sf.slopes['delay']:.4f}, "
                       f"dS/dslew {sf.slopes['slew']:.4f}")
        arr = res.arrivals[(chain, edge)]
        for o, trail, f in arr.paths:
            out.append(f"  path to {o} via {' '.join(sf.stage.inst for sf in trail)}: "
                       f"{f.c * 1e12:.3f} ps, σ {sigma(f, var) * 1e12:.3f} ps")
        for m in arr.maxes:
            out.append(f"  max: σa {m.sigma_a * 1e12:.3f} ps, σb {m.sigma_b * 1e12:.3f} ps, "
                       f"ρ {m.rho:.4f}, θ {m.theta * 1e12:.3f} ps, α {m.alpha:.4f}, T {m.T:.4f}")
    for f in res.figures:
        out.append(f"path {name}: {f.chain} {f.edge}: SSTA mean {f.ssta_mean * 1e12:.3f} ps, "
                   f"σ {f.ssta_sigma * 1e12:.3f} ps; Monte Carlo ({f.n} samples, seed "
                   f"{res.seed}) mean {f.mc_mean * 1e12:.3f} ps, σ {f.mc_sigma * 1e12:.3f} ps; "
                   f"error mean {f.mean_error_pct:.3f}%, σ {f.sigma_error_pct:.3f}%; paired "
                   f"(affine paths, exact max, same draws) mean {f.paired_mean * 1e12:.3f} ps "
                   f"({f.paired_mean_pct:.3f}%), σ {f.paired_sigma * 1e12:.3f} ps "
                   f"({f.paired_sigma_pct:.3f}%)"
                   + (f"; α {f.alpha:.4f}, T {f.T:.4f}" if f.alpha is not None else ""))
        if f.excess:
            e = f.excess
            out.append(f"path {name}: {f.chain} {f.edge}: the max's excess over the larger "
                       f"path mean: Clark {e['clark'] * 1e12:.3f} ps, paired (exact max, same "
                       f"draws) {e['paired'] * 1e12:.3f} ps, Monte Carlo {e['mc'] * 1e12:.3f} "
                       f"± {e['mc_se'] * 1e12:.3f} ps (standard error), "
                       f"{100 * e['clark'] / f.ssta_mean:.2f}% of the mean; no bound")
    for (chain, edge), d in res.nominal.items():
        arr = res.arrivals[(chain, edge)]
        out.append(f"path {name}: {chain} {edge}: chain run at nominal λ {d * 1e12:.3f} ps; "
                   f"SSTA mean {arr.mean * 1e12:.3f} ps ({error_pct(arr.mean, d):.3f}%), σ "
                   f"{arr.sigma * 1e12:.3f} ps")
    return out


def paired_sigma(paths: list, z: np.ndarray, params) -> float:
    """The sigma of the exact max of the path forms on the Monte Carlo's own draws."""
    dl = z * np.array([p.sigma for p in params])
    exact = np.max(np.stack([f.at(dl) for _, _, f in paths]), axis=0)
    return float(np.std(exact, ddof=1))


def slew_flipped_margin(res: PathResult, chains: dict, params) -> list:
    """The fault slew_flipped's expected catch: the paired sigma of the path forms with
    the slew term's sign flipped, on the same draws, against the Monte Carlo's sigma and
    the row path_sigma_paired's bound, on each chain and edge; the worst last."""
    if res.z is None:
        raise PathError("the path result holds no draws")
    out, worst = [], None
    for f in res.figures:
        sfs = res.forms[(f.chain, f.edge)]
        flipped = paired_sigma(slew_flipped_forms(chains[f.chain], sfs, params), res.z, params)
        pct = error_pct(flipped, f.mc_sigma)
        if worst is None or pct > worst[0]:
            worst = (pct, f"{f.chain} {f.edge}")
        out.append(f"fault slew_flipped: {f.chain} {f.edge}: paired σ {flipped * 1e12:.3f} ps "
                   f"with the slew term flipped against {f.paired_sigma * 1e12:.3f} ps as "
                   f"built and the Monte Carlo's {f.mc_sigma * 1e12:.3f} ps: error "
                   f"{pct:.2f}% against {f.paired_sigma_pct:.2f}% as built, bound "
                   f"{PAIRED_PCT:g}%")
    if worst is not None:
        # in a copy that carries the fault, this flips the term back to the product's sign
        out.append(f"fault slew_flipped: this build's slew term flipped: worst {worst[1]}, "
                   f"{worst[0]:.2f}% against a bound of {PAIRED_PCT:g}%: "
                   + ("it breaches" if worst[0] > PAIRED_PCT else "it does not breach"))
    return out


def fault_margin(res: PathResult, chains: dict, params) -> list:
    """The faults' expected catch: max_smaller's on each chain and edge with a max (the
    smaller path in place of the max, against the bound), then slew_flipped's."""
    return _smaller_margin(res) + slew_flipped_margin(res, chains, params)


def _smaller_margin(res: PathResult) -> list:
    out = []
    for f in res.figures:
        arr = res.arrivals[(f.chain, f.edge)]
        if len(arr.paths) < 2:
            continue
        small = min(p[2].c for p in arr.paths)
        lead = max(p[2].c for p in arr.paths) - small
        xor = [sf.entry.x0["delay"] for _, trail, _ in arr.paths for sf in trail
               if sf.stage.cell.endswith("__xor2_1")]
        out.append(f"fault max_smaller: {f.chain} {f.edge}: the smaller path is "
                   f"{lead * 1e12:.3f} ps short of the larger"
                   + (f" (the xor2_1 stage's delay {xor[0] * 1e12:.3f} ps)" if xor else "")
                   + f" against 10% of the Monte Carlo mean, {0.1 * f.mc_mean * 1e12:.3f} ps: "
                   f"mean error about {error_pct(small, f.mc_mean):.2f}%, bound {BOUND_PCT:g}%")
    return out


def write_result(path: Path, res: PathResult) -> None:
    from .kit import atomic_write
    data = {"kind": "sifta-path", "config": res.cfg.name, "seed": res.seed,
            "loads": {f"{c} {e}": v for (c, e), v in res.loads.items()},
            "figures": [{**{k: getattr(f, k) for k in (
                "chain", "edge", "ssta_mean", "ssta_sigma", "mc_mean", "mc_sigma",
                "paired_mean", "paired_sigma", "alpha", "T", "n", "excess")},
                "mean_error_pct": f.mean_error_pct, "sigma_error_pct": f.sigma_error_pct,
                "paired_sigma_error_pct": f.paired_sigma_pct}
                for f in res.figures],
            "nominal": {f"{c} {e}": v for (c, e), v in res.nominal.items()},
            "runs": {k: {"runs": r, "cache_hits": h} for k, (r, h) in res.runs.items()}}
    atomic_write(Path(path), json.dumps(data, indent=1, sort_keys=True,
                                        default=lambda x: None) + "\n")


def main_path(args) -> int:
    """`sifta path CONFIG`: the stage forms and the chains' Monte Carlo into the run cache,
    the figures printed and written to build/report/CONFIG/path.json."""
    from .cache import RunCache
    from .config import load_config
    t0 = time.time()
    cfg = load_config(args.config)
    kit, params, infos, chains = setup(cfg)
    library = Path(args.library) if args.library else ROOT / "build" / "lib" / f"{cfg.library}.lib"
    work = Path(args.work) if args.work else ROOT / "build" / "run" / "path" / cfg.name
    runner = Runner(cfg, args.jobs, kit, work, run_root=work, params=params,
                    cache=RunCache(ROOT / "build" / "cache" / f"{cfg.name}.sqlite"))
    runner.cache_only = bool(args.cached)
    try:
        res = run_path(cfg, runner, chains, infos, library, cfg.path_seed)
    except (ChainError, SstaError, CharacterizeError) as exc:
        raise PathError(str(exc)) from None
    for line in report_lines(res, params) + fault_margin(res, chains, params):
        print(line)
    n_stage = sum(len(v) for v in res.forms.values())
    (sr, sh), (cr, ch), (nr, nh) = res.runs["stage"], res.runs["chain"], res.runs["nominal"]
    sampled = sum(c.montecarlo for c in chains.values())
    print(f"path {cfg.name}: {n_stage} stage entries, {sr} runs and {sh} from the run cache "
          f"(budget {BUDGET['stage runs']}); {sampled} chains x {len(EDGES)} edges x "
          f"{cfg.path_samples} samples, {cr} chain runs and {ch} from the run cache (budget "
          f"{BUDGET['chain runs']}); {len(chains)} chains x {len(EDGES)} edges at nominal λ, "
          f"{nr} runs and {nh} from the run cache; {runner.cpu:.1f} s of CPU in the workers; "
          f"{time.time() - t0:.1f} s wall, jobs {runner.jobs}")
    out = Path(args.out) if args.out else ROOT / "build" / "report" / cfg.name / "path.json"
    write_result(out, res)
    print(f"wrote {out}")
    return 0
