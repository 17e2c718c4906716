"""Playback bench `affine`: the affine model against direct ngspice runs at Δλ points that
the fit never saw (SIFTA method, "Playback: the affine model at unseen points"). Exit 2
when it cannot run; a miss exits 0, or 1 with --strict."""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from ..targets import Target, all_groups, point_of, read_classes

ROOT = Path(__file__).resolve().parents[2]
SEED = 20261220
N_POINTS = 8
BOX = 2.0              # σ
OFF_AXIS = 0.05        # σ: a point needs two coordinates at least this far from 0
REL_BOUND = 0.05
ABS_BOUND = 2e-12      # s
NFET_VTH = "sw_vth0_sky130_fd_pr__nfet_01v8_mc"
QUANTITY = {"cell_rise": "delay", "cell_fall": "delay",
            "rise_transition": "slew", "fall_transition": "slew"}


class AffineError(RuntimeError):
    """The bench cannot run: it names why."""


def bound(x: float) -> float:
    return max(REL_BOUND * abs(x), ABS_BOUND)


def ratio(direct: float, predicted: float) -> float:
    """|direct - predicted| over the bound at the direct value."""
    return abs(direct - predicted) / bound(direct)


def verdict(figs: dict) -> int:
    """1 when worst_over_bound is above 1 (a miss), else 0."""
    return 1 if figs["worst_over_bound"] > 1.0 else 0


def on_axis(u, tol: float = OFF_AXIS) -> bool:
    """A Δλ point (σ units) that lies on a fit axis: fewer than two coordinates at least
    tol from zero."""
    return sum(1 for v in u if abs(v) >= tol) < 2


def sobol_points(p: int, n: int = N_POINTS, seed: int = SEED, box: float = BOX) -> np.ndarray:
    """n x p Δλ points in σ units, inside (-box, box), none on an axis."""
    from scipy.stats import qmc
    if p < 2:
        raise AffineError(f"{p} parameter(s): every point would lie on a fit axis")
    raw = qmc.Sobol(d=p, scramble=True, seed=seed).random(n)
    u = (2.0 * raw - 1.0) * box
    for k, row in enumerate(u):
        if on_axis(row):
            raise AffineError(f"Sobol point {k} lies on a fit axis: {row.tolist()}")
    return u


def predict(x0: float, s: dict, dlam: dict) -> float:
    """x0 + sᵀΔλ, s and Δλ keyed by parameter name (the same names)."""
    if set(s) != set(dlam):
        raise AffineError(f"s of {sorted(s)} against Δλ of {sorted(dlam)}")
    return x0 + sum(s[n] * dlam[n] for n in s)


def worst(items):
    """The item (ratio, ...) with the largest ratio; the first of equals. A NaN ratio or
    no items raises."""
    best = None
    for it in items:
        if it[0] != it[0]:
            raise AffineError(f"a ratio is NaN: {it}")
        if best is None or it[0] > best[0]:
            best = it
    if best is None:
        raise AffineError("no ratio to take the worst of")
    return best


def library_cells(path: Path) -> set:
    """The cell names of a written Liberty file; a missing or unreadable one is refused."""
    from ..liberty import LibertyError, group_name, read_library
    try:
        lib = read_library(path)
    except LibertyError as exc:
        raise AffineError(str(exc)) from None
    return {group_name(g) for g in lib.get_groups("cell")}


def in_library(classes: dict, cells: set) -> tuple[dict, list]:
    """(the groups whose cell is in the library, the (cell, arc) of the others)."""
    kept = {g: c for g, c in classes.items() if g[0] in cells}
    return kept, sorted(set(classes) - set(kept))


def group_worst(results: list) -> dict:
    """{(cell, arc): worst ratio} over each group's checked entries and points."""
    out = {}
    for r in results:
        k = (r[1].cell, r[1].arc)
        out[k] = max(out.get(k, r[0]), r[0])
    return out


def write_playback(path: Path, store, results: list, unplayed: list, seed: int = SEED) -> None:
    """The per-group verdict that `sifta liberty --playback` reads: the store's name and
    fingerprint, the Sobol seed, and each group's worst ratio."""
    import json
    from ..kit import atomic_write
    data = {"kind": "sifta-playback", "config": store.config["name"],
            "fingerprint": store.config["fingerprint"], "seed": seed,
            "groups": {f"{c} {a}": w for (c, a), w in sorted(group_worst(results).items())},
            "unplayed": len(unplayed)}
    atomic_write(Path(path), json.dumps(data, indent=1, sort_keys=True) + "\n")


def read_playback(path: Path, store) -> dict:
    """{(cell, arc): worst ratio} of a playback file written for this very store with the
    committed seed; a missing or garbled file, one of another store, or a review draw is
    refused."""
    import json
    path = Path(path)
    if not path.is_file():
        raise AffineError(f"{path}: playback file missing")
    try:
        data = json.loads(path.read_text())
        if data.get("kind") != "sifta-playback":
            raise ValueError("not a playback file")
        if (data["config"], data["fingerprint"]) != (store.config["name"],
                                                     store.config["fingerprint"]):
            raise AffineError(f"{path}: playback of another store ({data['config']} "
                              f"{data['fingerprint']}, the store is {store.config['name']} "
                              f"{store.config['fingerprint']})")
        if data["seed"] != SEED:
            raise AffineError(f"{path}: a review draw (Sobol seed {data['seed']}, the committed "
                              f"one is {SEED}) is a score, not a gate")
        out = {}
        for key, w in data["groups"].items():
            cell, arc = key.split(" ")
            if isinstance(w, bool) or not isinstance(w, (int, float)) or not math.isfinite(w):
                raise ValueError(f"worst ratio {w!r} of {key}")
            out[(cell, arc)] = float(w)
        return out
    except AffineError:
        raise
    except (ValueError, KeyError, TypeError, AttributeError) as exc:
        raise AffineError(f"{path}: garbled playback file: {exc}") from None


def checks_of(store, classes: dict) -> tuple[list, list]:
    """(checks, unplayed): every table entry of the sample's groups with all its s, and
    the labels of those with a flagged parameter. A sample group absent from the store,
    or not whole (100 table entries, 50 for a disable), cannot be checked."""
    params = [p["name"] for p in store.config["params"]]
    rows: dict[int, dict] = {}
    for r in store.sensitivities:
        rows.setdefault(r["entry"], {})[r["parameter"]] = r
    checks, unplayed, count = [], [], {}
    for i, e in enumerate(store.entries):
        cls = classes.get((e["cell"], e["arc"]))
        if cls is None:
            continue
        count[(e["cell"], e["arc"])] = count.get((e["cell"], e["arc"]), 0) + 1
        r = rows.get(i, {})
        if set(r) != set(params):
            raise AffineError(f"{store.path}: entry {i} has sensitivities of {sorted(r)}, "
                              f"not of {params}")
        c = Target(i, e["cell"], e["arc"], cls, e["tbl"], e["in_edge"], e["i_slew"],
                  e["i_load"], e["slew"], e["load"], e["side_state"], e["x0"],
                  {n: r[n]["s"] for n in params})
        if any(r[n]["status"] == "flagged" for n in params):
            unplayed.append(c.label() + ": flagged "
                            + ", ".join(n for n in params if r[n]["status"] == "flagged"))
        else:
            checks.append(c)
    from ..lvf import group_tables
    for g in classes:
        n, want = count.get(g, 0), len(group_tables(g[1])) * 25
        if n != want:
            raise AffineError(f"{store.path}: sample group {g[0]} {g[1]} has {n} table "
                              f"entries in the store, not {want}")
    return checks, unplayed


def margins(checks: list, u: np.ndarray, sigma: dict, param: str = NFET_VTH) -> list:
    """[(margin, check)]: the sign_flip fault's expected margin at each checked entry,
    2 |s_i σ_i| max_k |u_ki| / max(5% |x0|, 2 ps), from the store alone."""
    names = list(sigma)
    if param not in names:
        raise AffineError(f"no parameter {param} in the store")
    umax = float(np.max(np.abs(u[:, names.index(param)])))
    return [(2.0 * abs(c.s[param] * sigma[param]) * umax / bound(c.x0), c) for c in checks]


def playback(runner, checks: list, u: np.ndarray, params: list) -> list:
    """[(ratio, check, k, direct, predicted)] for every check and point k."""
    from ..cells import load_cells
    every = load_cells()
    infos, points = {}, {}
    for c in checks:
        info, p = point_of(c, every)
        infos[c.cell] = info
        points[c.index] = p
    states = []
    for k, row in enumerate(u):
        lam = tuple((p.name, p.nominal + float(row[j]) * p.sigma) for j, p in enumerate(params))
        states.append(lam)
    work = {}
    for lam in states:
        for c in checks:
            work.setdefault((c.cell, lam), (infos[c.cell], []))[1].append(points[c.index])
    res = runner.run_states(work, stage=f"affine playback {runner.cfg.name}")
    out = []
    for k, lam in enumerate(states):
        dlam = {p.name: float(u[k, j]) * p.sigma for j, p in enumerate(params)}
        for c in checks:
            r = res[(c.cell, lam, points[c.index])]
            if "error" in r:
                raise AffineError(f"{c.label()} at point {k}: the run failed: {r['error']}")
            direct = r[QUANTITY[c.tbl]]
            pred = predict(c.x0, c.s, dlam)
            out.append((ratio(direct, pred), c, k, direct, pred))
    return out


def slug(text: str) -> str:
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_")


def figures(results: list, margin: list) -> dict:
    """{figure name: value} of the bench's results."""
    w = worst(results)
    out = {"worst_over_bound": w[0]}
    for cls in sorted({r[1].cls for r in results}):
        out[f"worst_over_bound_{slug(cls)}"] = worst([r for r in results if r[1].cls == cls])[0]
    out["sign_flip_margin_max"] = worst(margin)[0]
    return out


def corner_config(corner: str) -> Path:
    path = ROOT / "configs" / f"sky130_{corner}.toml"
    if not re.fullmatch(r"[a-z]+", corner or "") or not path.is_file():
        raise AffineError(f"no configuration for corner {corner!r} (configs/sky130_CORNER.toml)")
    return path


def signoff_corner(corner: str) -> tuple:
    """(cfg, kit, header) of a signoff corner: its configuration, held to SIGNOFF_VDD and
    SIGNOFF_TEMP where they are set."""
    from ..config import load_config
    from ..kit import Kit
    cfg = load_config(corner_config(corner))
    kit = Kit(cfg.kit)
    header = kit.header(cfg.corner)
    for var, have in (("SIGNOFF_VDD", header.vdd), ("SIGNOFF_TEMP", cfg.temperature)):
        want = os.environ.get(var)
        if want is not None and abs(float(want) - have) > 1e-9:
            raise AffineError(f"{var} = {want}, configuration {cfg.name} has {have}")
    return cfg, kit, header


def cached_runner(cfg, kit, params, cache_arg: str | None, bench: str, made_by: str, error):
    """The Runner of a bench that reads the run cache only (build/cache/CONFIG.sqlite by
    default), in the bench's own run folder; error(why) when there is no cache."""
    from ..cache import RunCache
    from ..runner import Runner
    cache = Path(cache_arg) if cache_arg else ROOT / "build" / "cache" / f"{cfg.name}.sqlite"
    if not cache.is_file():
        raise error(f"{cache}: no run cache, so no {made_by}")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run") / bench / cfg.name
    runner = Runner(cfg, 1, kit, work, run_root=work, params=params, cache=RunCache(cache))
    runner.cache_only = True
    return runner


def corner_setup(corner: str, store_arg: str | None) -> tuple:
    """(cfg, kit, params, store path, store) of a bench run at a signoff corner: the
    corner's configuration (signoff_corner) and today's store with today's parameters."""
    from ..params import listed_cell_files, read_params
    from ..sensitivity import today_store
    cfg, kit, _ = signoff_corner(corner)
    params = read_params(kit, cfg.model_section, listed_cell_files())
    store_path = Path(store_arg) if store_arg else ROOT / "build" / "store" / f"{cfg.name}.sqlite"
    store = today_store(cfg, store_path, kit, params)
    names = [p["name"] for p in store.config["params"]]
    if names != [p.name for p in params]:
        raise AffineError(f"the store's parameters {names} are not today's")
    return cfg, kit, params, store_path, store


def main(argv=None, out=sys.stdout) -> int:
    from ..cache import RunCache
    from ..montecarlo import review_seed
    from ..runner import Runner
    from ..store import StoreError
    from ..workers import default_jobs
    ap = argparse.ArgumentParser(prog="python -m sifta.checks.affine")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    ap.add_argument("--store", default=None, help="default build/store/CONFIG.sqlite")
    ap.add_argument("--sample", default=str(ROOT / "configs" / "ci_sample.toml"))
    ap.add_argument("--jobs", type=int, default=default_jobs())
    ap.add_argument("--strict", action="store_true", help="exit 1 on a miss")
    ap.add_argument("--groups", choices=("sample", "all"), default="sample",
                    help="the sample's groups (signoff's run) or every group in the store")
    ap.add_argument("--out", default=None,
                    help="write each group's worst ratio here (sifta liberty --playback)")
    ap.add_argument("--library", default=None,
                    help="judge the groups of this LVF library's cells (default "
                         "build/lib/LIBRARY_lvf.lib of the configuration)")
    ap.add_argument("--seed", type=int, default=SEED,
                    help="another Sobol seed for a review draw (a score, not a gate)")
    ap.add_argument("--no-library", action="store_true",
                    help="judge every asked group: the build's run, before the library exists")
    args = ap.parse_args(argv)
    _, review = review_seed(args.seed, SEED)
    try:
        cfg, kit, params, store_path, store = corner_setup(args.corner, args.store)
        classes = read_classes(args.sample)
        if args.groups == "all":
            classes = all_groups(store, classes)
        outside = []
        if not args.no_library:
            lib = Path(args.library) if args.library else \
                ROOT / "build" / "lib" / f"{cfg.library}_lvf.lib"
            classes, outside = in_library(classes, library_cells(lib))
            if not classes:
                raise AffineError(f"no group asked for has its cell in {lib}")
        checks, unplayed = checks_of(store, classes)
        if not checks:
            raise AffineError("no table entry to check")
        u = sobol_points(len(params), seed=args.seed)
        sigma = {p.name: p.sigma for p in params}
        margin = margins(checks, u, sigma)
        work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run")
        runner = Runner(cfg, args.jobs, kit, work / "affine" / cfg.name,
                        run_root=work / "affine" / cfg.name, params=params,
                        cache=RunCache(ROOT / "build" / "cache" / f"{cfg.name}.sqlite"))
        results = playback(runner, checks, u, params)
        figs = figures(results, margin)
        if args.out:
            write_playback(Path(args.out), store, results, unplayed, args.seed)
    except (AffineError, StoreError, OSError, ValueError, KeyError, RuntimeError) as exc:
        # RuntimeError holds the kit's, the configuration's and the runner's errors
        print(f"affine: cannot run: {exc}", file=sys.stderr)
        return 2
    p = lambda *a: print(*a, file=out)   # noqa: E731
    p(f"affine playback at {cfg.name}: store {store_path.name}, {len(checks)} table entries "
      f"of {len({(c.cell, c.arc) for c in checks})} groups, {len(u)} Δλ points "
      f"(Sobol, seed {args.seed}, ±{BOX:g}σ), {runner.runs} runs, {runner.hits} from the run cache")
    if review:
        p(review)
    for cell, arc in outside:
        p(f"not judged: {cell} {arc}: its cell is not in the LVF library")
    for line in unplayed:
        p(f"not played back (no s): {line}")
    w = worst(results)
    c = w[1]
    p(f"worst: {c.label()} point {w[2]}: direct {w[3] * 1e12:.4f} ps, x0 + s'dλ "
      f"{w[4] * 1e12:.4f} ps, error {(w[3] - w[4]) * 1e12:+.4f} ps, bound "
      f"{bound(w[3]) * 1e12:.4f} ps")
    # one entry spelled out, for a hand sum: the first check at point 0
    c0 = checks[0]
    d0 = {n: float(u[0, j]) * sigma[n] for j, n in enumerate(sigma)}
    r0 = next(r for r in results if r[1] is c0 and r[2] == 0)
    p(f"hand check: {c0.label()} point 0: x0 {c0.x0 * 1e12:.6f} ps; "
      + "; ".join(f"{n} s {c0.s[n]:.6e} dλ {d0[n]:.6e}" for n in sigma)
      + f"; x0 + s'dλ {r0[4] * 1e12:.6f} ps; direct {r0[3] * 1e12:.6f} ps")
    for m, ch in sorted(margin, key=lambda t: -t[0]):
        p(f"sign_flip margin {m:.3f} at {ch.label()}")
    for name, value in figs.items():
        p(f"{name} = {value:.4f}")
    p(f"entries = {len(checks)}")
    p(f"points = {len(u)}")
    p(f"runs = {runner.runs}")
    for (cell, arc), w in sorted(group_worst(results).items()):
        p(f"group {cell} {arc}: worst {w:.4f}" + ("  MISS" if w > 1.0 else ""))
    if verdict(figs):
        p(f"affine: miss: worst_over_bound {figs['worst_over_bound']:.4f} is above 1")
    return verdict(figs) if (args.strict and not review) else 0


if __name__ == "__main__":
    sys.exit(main())
