"""Monte Carlo of the λ model: fixed-seed PCG64 draws, one deck state a sample and cell, at
three base-grid entries of each timing group (SIFTA method, "Monte Carlo of the λ model")."""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .targets import Target, TargetError

ENTRIES = ((1, 1), (3, 3), (4, 0))   # (slew, load) of the base grid; (4, 0) is the hardest
HISTOGRAM_ENTRY = (4, 0)
REL_BOUND = 0.15
ABS_BOUND = 1e-12                    # s
QUANTITY = {"cell_rise": "delay", "cell_fall": "delay",
            "rise_transition": "slew", "fall_transition": "slew"}
# runs a corner in the budget table (SIFTA architecture, "Budgets")
BUDGET = {"sample": 8400, "all": 30000}


class MonteCarloError(RuntimeError):
    """Monte Carlo or the sigma bench cannot run: it names why."""


def draws(n: int, p: int, seed: int) -> np.ndarray:
    """n x p standard normals from PCG64(seed); row k is the same whatever n."""
    if n < 2 or p < 1:
        raise MonteCarloError(f"{n} samples of {p} parameters: nothing to draw")
    return np.random.Generator(np.random.PCG64(seed)).standard_normal((n, p))


def review_seed(seed: int | None, committed: int) -> tuple[int, str | None]:
    """(the seed to draw with, the line that calls it a review draw) of a --seed option;
    no seed, or the committed one, is the gate's own draw."""
    if seed is None or seed == committed:
        return committed, None
    return seed, (f"review draw: seed {seed} in place of the committed {committed}; "
                  "a score, not a gate")


def states(params: list, z: np.ndarray) -> list:
    """The λ state of each row: ((name, nominal + z σ), ...) over every parameter."""
    if z.shape[1] != len(params):
        raise MonteCarloError(f"draws of {z.shape[1]} parameters against {len(params)}")
    return [tuple((p.name, p.nominal + float(row[j]) * p.sigma) for j, p in enumerate(params))
            for row in z]


def bound(sigma_mc: float) -> float:
    return max(REL_BOUND * sigma_mc, ABS_BOUND)


def ratio(sigma_lvf: float, sigma_mc: float) -> float:
    """|σ_LVF - σ_MC| over max(15% σ_MC, 1 ps); a value that is not a number raises."""
    for what, v in (("σ_LVF", sigma_lvf), ("σ_MC", sigma_mc)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
            raise MonteCarloError(f"{what} = {v!r} is not a spread")
    return abs(sigma_lvf - sigma_mc) / bound(sigma_mc)


def sample_sigma(values) -> float:
    """The sample standard deviation (ddof 1); fewer than two values or a NaN raise."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or len(v) < 2:
        raise MonteCarloError(f"{v.size} value(s): no sample standard deviation")
    if not np.all(np.isfinite(v)):
        raise MonteCarloError(f"a run value is not a number ({int(np.sum(~np.isfinite(v)))} "
                              f"of {len(v)})")
    return float(np.std(v, ddof=1))


def worst(items, key=lambda it: it):
    """The item with the largest key; the first of equals. A NaN key or no items raise."""
    best = None
    for it in items:
        k = key(it)
        if k != k:
            raise MonteCarloError(f"a ratio is NaN: {it}")
        if best is None or k > key(best):
            best = it
    if best is None:
        raise MonteCarloError("no ratio to take the worst of")
    return best


def targets(store, groups) -> list:
    """The store's entries at ENTRIES of each (cell, arc) group, every table, with their
    s (a Target, whose class stays empty: the library's timing type gives it). A
    group with an entry missing or without s at one of them is refused."""
    params = [p["name"] for p in store.config["params"]]
    rows: dict[int, dict] = {}
    for r in store.sensitivities:
        rows.setdefault(r["entry"], {})[r["parameter"]] = r
    want = set(groups)
    out, seen = [], {}
    for i, e in enumerate(store.entries):
        g = (e["cell"], e["arc"])
        if g not in want or (e["i_slew"], e["i_load"]) not in ENTRIES:
            continue
        r = rows.get(i, {})
        if set(r) != set(params) or any(r[n]["s"] is None for n in params):
            bad = sorted(n for n in params if n not in r or r[n]["s"] is None)
            raise MonteCarloError(f"{g[0]} {g[1]} {e['tbl']} [{e['i_slew']}][{e['i_load']}]: "
                                  f"no s of {', '.join(bad)} in {store.path}")
        out.append(Target(i, e["cell"], e["arc"], "", e["tbl"], e["in_edge"], e["i_slew"],
                          e["i_load"], e["slew"], e["load"], e["side_state"], e["x0"],
                          {n: r[n]["s"] for n in params}))
        seen[g] = seen.get(g, 0) + 1
    from .lvf import group_tables
    for g in sorted(want):
        n = len(group_tables(g[1])) * len(ENTRIES)
        if seen.get(g, 0) != n:
            raise MonteCarloError(f"{g[0]} {g[1]}: {seen.get(g, 0)} of its {n} "
                                  f"measured entries are in {store.path}")
    return out


def run_samples(runner, tgts: list, lams: list, stage: str) -> tuple[dict, dict]:
    """({target index: values over the samples}, {(cell, arc): why it failed}). Every
    sample of a cell is one chunk of run_states: one reset, then every point by alter. A
    failed run stops its group with the reason."""
    from .cells import load_cells
    from .targets import point_of
    every = load_cells()
    infos, points = {}, {}
    for i, t in enumerate(tgts):
        try:
            infos[t.cell], points[i] = point_of(t, every)
        except TargetError as exc:
            raise MonteCarloError(str(exc)) from None
    work = {}
    for lam in lams:
        for i, t in enumerate(tgts):
            work.setdefault((t.cell, lam), (infos[t.cell], []))[1].append(points[i])
    res = runner.run_states(work, stage=stage)
    values, failed = {}, {}
    for i, t in enumerate(tgts):
        g = (t.cell, t.arc)
        out = []
        for k, lam in enumerate(lams):
            r = res.get((t.cell, lam, points[i]))
            if r is None or "error" in r:
                why = "no result" if r is None else r["error"]
                failed.setdefault(g, f"{t.label()} sample {k}: the run failed: {why}")
                break
            out.append(r[QUANTITY[t.tbl]])
        else:
            values[i] = np.array(out, dtype=float)
    for i, t in enumerate(tgts):
        if (t.cell, t.arc) in failed:
            values.pop(i, None)
    return values, failed


@dataclass
class Figure:
    """One entry's figures over the samples (seconds)."""
    target: Target
    cls: str
    sigma_mc: float
    mean: float
    sigma_affine: float
    sigma_lvf: float
    ratio: float
    values: np.ndarray
    affine: np.ndarray

    @property
    def shift(self) -> float:
        return self.mean - self.target.x0


def lvf_at(lvf: dict, t: Target, rel: float = 1e-5) -> tuple[float, str]:
    """(σ at the target's exact entry, its timing_type) from sifta.liberty.sigma_groups;
    an entry off the table's indices, or a group or table the library lacks, raises."""
    g = lvf.get((t.cell, t.arc))
    if g is None or t.tbl not in g["tables"]:
        raise MonteCarloError(f"{t.label()}: no ocv_sigma_{t.tbl} table in the library")
    i1, i2, values = g["tables"][t.tbl]
    near = lambda axis, x: [k for k, v in enumerate(axis)  # noqa: E731
                            if abs(v - x) <= rel * abs(x)]
    a, b = near(i1, t.slew), near(i2, t.load)
    if len(a) != 1 or len(b) != 1:
        raise MonteCarloError(f"{t.label()}: not an index point of the library's "
                              f"ocv_sigma_{t.tbl} table")
    return float(values[a[0]][b[0]]), g["timing_type"]


def figures(tgts: list, values: dict, z: np.ndarray, params: list, lvf: dict) -> list:
    """A Figure for every target with values; the affine model x0 + sᵀΔλ on the same
    draws beside the runs."""
    out = []
    for i, t in enumerate(tgts):
        if i not in values:
            continue
        v = values[i]
        if len(v) != len(z):
            raise MonteCarloError(f"{t.label()}: {len(v)} runs for {len(z)} samples")
        s = np.array([t.s[p.name] * p.sigma for p in params])
        aff = t.x0 + z @ s
        sig_lvf, ttype = lvf_at(lvf, t)
        sig_mc = sample_sigma(v)
        out.append(Figure(t, f"{ttype} {t.tbl}", sig_mc, float(np.mean(v)), sample_sigma(aff),
                          sig_lvf, ratio(sig_lvf, sig_mc), v, aff))
    return out


def compare(store, lvf: dict, params: list, z: np.ndarray, runner, stage: str) -> list:
    """The Figures of every entry of every group that carries sigma tables in lvf, from
    the runs that `runner` gives (the sigma bench's runner reads the run cache only). A
    library with no such group, a group the store lacks, a missing or failed run raise."""
    from .runner import CharacterizeError
    if not lvf:
        raise MonteCarloError("no timing group carries sigma tables, nothing to compare at "
                              "this corner")
    tgts = targets(store, sorted(lvf))
    try:
        values, failed = run_samples(runner, tgts, states(params, z), stage)
    except CharacterizeError as exc:
        raise MonteCarloError(f"no Monte Carlo result: {str(exc).splitlines()[0]}") from None
    if failed:
        raise MonteCarloError("; ".join(f"{c} {a}: {why}" for (c, a), why in sorted(failed.items())))
    return figures(tgts, values, z, params, lvf)


def slug(text: str) -> str:
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_")


def class_figures(figs: list) -> dict:
    """{figure name: value}: the worst ratio over all and over each arc class."""
    out = {"worst_over_bound": worst(figs, key=lambda f: f.ratio).ratio}
    for cls in sorted({f.cls for f in figs}):
        out[f"worst_over_bound_{slug(cls)}"] = worst([f for f in figs if f.cls == cls],
                                                     key=lambda f: f.ratio).ratio
    return out


def group_worst(figs: list) -> dict:
    out = {}
    for f in figs:
        k = (f.target.cell, f.target.arc)
        out[k] = max(out.get(k, f.ratio), f.ratio)
    return out


def write_result(path: Path, store, seed: int, n: int, figs: list, failed: dict) -> None:
    """Each group's worst ratio (read by `sifta liberty --montecarlo`) and every entry's
    figures, tied to the store's fingerprint and the draw."""
    from .kit import atomic_write
    data = {"kind": "sifta-montecarlo", "config": store.config["name"],
            "fingerprint": store.config["fingerprint"], "seed": seed, "samples": n,
            "groups": {f"{c} {a}": w for (c, a), w in sorted(group_worst(figs).items())},
            "failed": {f"{c} {a}": why for (c, a), why in sorted(failed.items())},
            "entries": [{"cell": f.target.cell, "arc": f.target.arc, "tbl": f.target.tbl,
                         "class": f.cls, "i_slew": f.target.i_slew, "i_load": f.target.i_load,
                         "x0": f.target.x0, "sigma_mc": f.sigma_mc, "mean": f.mean,
                         "sigma_affine": f.sigma_affine, "sigma_lvf": f.sigma_lvf,
                         "ratio": f.ratio} for f in figs]}
    atomic_write(Path(path), json.dumps(data, indent=1, sort_keys=True) + "\n")


def read_result(path: Path, store, seed: int, n: int) -> tuple[dict, dict]:
    """({(cell, arc): worst ratio}, {(cell, arc): why it failed}) of a result written for
    this very store and draw; a missing or garbled file, or one of another, is refused."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path}: Monte Carlo result missing (sifta mc)")
    try:
        data = json.loads(path.read_text())
        if data.get("kind") != "sifta-montecarlo":
            raise ValueError("not a Monte Carlo result")
        have = (data["config"], data["fingerprint"], data["seed"], data["samples"])
        want = (store.config["name"], store.config["fingerprint"], seed, n)
        if have != want:
            raise MonteCarloError(f"{path}: Monte Carlo of another store or draw ({have}, "
                                  f"today's {want})")
        groups, failed = {}, {}
        for key, w in data["groups"].items():
            cell, arc = key.split(" ")
            if isinstance(w, bool) or not isinstance(w, (int, float)) or not math.isfinite(w):
                raise ValueError(f"worst ratio {w!r} of {key}")
            groups[(cell, arc)] = float(w)
        for key, why in data["failed"].items():
            cell, arc = key.split(" ")
            failed[(cell, arc)] = str(why)
        return groups, failed
    except MonteCarloError:
        raise
    except (ValueError, KeyError, TypeError, AttributeError) as exc:
        raise MonteCarloError(f"{path}: garbled Monte Carlo result: {exc}") from None


def histogram(path: Path, group: list, title: str) -> None:
    """The direct runs beside the affine model on the same draws, one panel a table."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(2, 2, figsize=(9, 6.5))
    for ax, f in zip(axes.ravel(), group):
        lo = min(f.values.min(), f.affine.min()) * 1e12
        hi = max(f.values.max(), f.affine.max()) * 1e12
        bins = np.linspace(lo, hi, 25)
        ax.hist(f.values * 1e12, bins=bins, alpha=0.6, label="ngspice runs")
        ax.hist(f.affine * 1e12, bins=bins, histtype="step", linewidth=1.5,
                label="x0 + s'Δλ")
        ax.axvline(f.target.x0 * 1e12, color="k", linewidth=0.8)
        ax.set_title(f"{f.target.tbl}: σ_MC {f.sigma_mc * 1e12:.3f} ps, "
                     f"σ_LVF {f.sigma_lvf * 1e12:.3f} ps", fontsize=9)
        ax.set_xlabel("ps")
        ax.legend(fontsize=7)
    fig.suptitle(title, fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def write_report(folder: Path, cfg, seed: int, n: int, figs: list, failed: dict,
                 runs: int) -> Path:
    """build/report/CONFIG/monte_carlo.md and one histogram a group at HISTOGRAM_ENTRY."""
    from .kit import atomic_write
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"# Monte Carlo at {cfg.name}", "",
             f"Written by `sifta mc`: {n} samples of λ (PCG64, seed {seed}), {runs} ngspice "
             "runs. σ_MC is the sample standard deviation (ddof 1) of the direct runs, σ_aff "
             "that of x0 + sᵀΔλ on the same draws, σ_LVF the written library's sigma, shift "
             "the runs' mean less x0, ratio |σ_LVF − σ_MC| / max(15% σ_MC, 1 ps).", ""]
    for (cell, arc), why in sorted(failed.items()):
        lines += [f"{cell} {arc}: failed, {why}", ""]
    groups = {}
    for f in figs:
        groups.setdefault((f.target.cell, f.target.arc), []).append(f)
    for (cell, arc), group in sorted(groups.items()):
        lines += [f"## {cell} {arc}", "",
                  "| table | entry | slew (ps) | load (fF) | x0 (ps) | σ_LVF (ps) | σ_MC (ps) "
                  "| σ_aff (ps) | shift (ps) | ratio |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for f in sorted(group, key=lambda f: (f.target.tbl, f.target.i_slew, f.target.i_load)):
            t = f.target
            lines.append(f"| {t.tbl} | ({t.i_slew},{t.i_load}) | {t.slew * 1e12:.4g} | "
                         f"{t.load * 1e15:.4g} | {t.x0 * 1e12:.3f} | {f.sigma_lvf * 1e12:.4f} | "
                         f"{f.sigma_mc * 1e12:.4f} | {f.sigma_affine * 1e12:.4f} | "
                         f"{f.shift * 1e12:+.4f} | {f.ratio:.3f} |")
        at = [f for f in group if (f.target.i_slew, f.target.i_load) == HISTOGRAM_ENTRY]
        if at:
            png = f"{slug(cell + ' ' + arc)}.png"
            histogram(folder / png, sorted(at, key=lambda f: f.target.tbl),
                      f"{cell} {arc} at entry {HISTOGRAM_ENTRY}, {cfg.name}, {n} samples, "
                      f"seed {seed}")
            lines += ["", f"![{cell} {arc} at entry {HISTOGRAM_ENTRY}]({png})"]
        lines.append("")
    path = folder / "monte_carlo.md"
    atomic_write(path, "\n".join(lines))
    return path


def main_mc(args) -> int:
    """`sifta mc CONFIG`: the runs into the run cache, each group's figures, the report."""
    import time
    from .cache import RunCache
    from .config import load_config
    from .kit import Kit
    from .liberty import LibertyError, sigma_groups
    from .params import listed_cell_files, read_params
    from .runner import ROOT, Runner
    from .sensitivity import today_store
    from .targets import all_groups, read_classes
    t0 = time.time()
    cfg = load_config(args.config)
    if cfg.mc_seed is None or cfg.mc_samples is None:
        raise MonteCarloError(f"configuration {cfg.path} states no [montecarlo] seed and samples")
    kit = Kit(cfg.kit)
    params = read_params(kit, cfg.model_section, listed_cell_files())
    store = today_store(cfg, ROOT / "build" / "store" / f"{cfg.name}.sqlite", kit, params)
    lib = Path(args.library) if args.library else ROOT / "build" / "lib" / f"{cfg.library}_lvf.lib"
    try:
        lvf = sigma_groups(lib, f"{cfg.library}_lvf")
    except LibertyError as exc:
        raise MonteCarloError(str(exc)) from None
    classes = read_classes(Path(args.sample))
    if args.groups == "all":
        classes = all_groups(store, classes)
    groups = sorted(g for g in classes if g in lvf)
    for g in sorted(set(classes) - set(groups)):
        print(f"mc {cfg.name}: not run: {g[0]} {g[1]}: no sigma tables in {lib.name}")
    if not groups:
        raise MonteCarloError(f"no group asked for carries sigma tables in {lib}")
    seed, review = review_seed(args.seed, cfg.mc_seed)
    if review:
        print(f"mc {cfg.name}: {review}")
    tgts = targets(store, groups)
    z = draws(cfg.mc_samples, len(params), seed)
    lams = states(params, z)
    work = Path(args.work) if args.work else ROOT / "build" / "run" / "montecarlo" / cfg.name
    runner = Runner(cfg, args.jobs, kit, work, run_root=work, params=params,
                    cache=RunCache(ROOT / "build" / "cache" / f"{cfg.name}.sqlite"))
    values, failed = run_samples(runner, tgts, lams, stage=f"monte carlo {cfg.name}")
    figs = figures(tgts, values, z, params, lvf)
    # a review draw writes beside the gate's result, never over it
    folder = ROOT / "build" / "report" / cfg.name
    if review:
        folder = folder / f"review_seed{seed}"
    out = Path(args.out) if args.out else folder / "montecarlo.json"
    write_result(out, store, seed, cfg.mc_samples, figs, failed)
    report = write_report(folder, cfg, seed, cfg.mc_samples, figs, failed, runner.runs)
    print(f"mc {cfg.name}: {len(groups)} groups, {len(tgts)} entries, {cfg.mc_samples} samples "
          f"(seed {seed}), {runner.runs} runs, {runner.hits} from the run cache, "
          f"{runner.loads} loads, {time.time() - t0:.1f} s wall; budget {BUDGET[args.groups]} "
          f"runs ({'CI sample' if args.groups == 'sample' else 'make lib'})")
    for (cell, arc), w in sorted(group_worst(figs).items()):
        print(f"mc {cfg.name}: {cell} {arc}: worst ratio {w:.4f}" + ("  MISS" if w > 1 else ""))
    for (cell, arc), why in sorted(failed.items()):
        print(f"mc {cfg.name}: {cell} {arc}: failed: {why}")
    print(f"wrote {out} and {report}")
    return 1 if failed else 0
