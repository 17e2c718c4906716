"""Bench `sigma`: the LVF library's sigma against the Monte Carlo of the λ model, per arc
class (SIFTA method, "Monte Carlo of the λ model"). Exit 2 when it cannot run; a miss
exits 0, or 1 with --strict."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def main(argv=None, out=sys.stdout) -> int:
    from ..liberty import LibertyError, sigma_groups
    from ..montecarlo import (MonteCarloError, class_figures, compare, draws, group_worst,
                              review_seed, worst)
    from ..store import StoreError
    from .affine import AffineError, cached_runner, corner_setup
    ap = argparse.ArgumentParser(prog="python -m sifta.checks.sigma")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    ap.add_argument("--library", default=None, help="default build/lib/LIBRARY_lvf.lib")
    ap.add_argument("--store", default=None, help="default build/store/CONFIG.sqlite")
    ap.add_argument("--cache", default=None, help="default build/cache/CONFIG.sqlite")
    ap.add_argument("--strict", action="store_true", help="exit 1 on a miss")
    ap.add_argument("--seed", type=int, default=None,
                    help="another PCG64 seed for a review draw, its runs made first by sifta mc "
                         "--seed (a score, not a gate)")
    args = ap.parse_args(argv)
    try:
        cfg, kit, params, _, store = corner_setup(args.corner, args.store)
        if cfg.mc_seed is None or cfg.mc_samples is None:
            raise MonteCarloError(f"configuration {cfg.path} states no [montecarlo] seed and samples")
        lib = Path(args.library) if args.library else \
            ROOT / "build" / "lib" / f"{cfg.library}_lvf.lib"
        try:
            lvf = sigma_groups(lib, f"{cfg.library}_lvf")
        except LibertyError as exc:
            raise MonteCarloError(str(exc)) from None
        seed, review = review_seed(args.seed, cfg.mc_seed)
        z = draws(cfg.mc_samples, len(params), seed)
        runner = cached_runner(cfg, kit, params, args.cache, "sigma",
                               "Monte Carlo result (sifta mc)", MonteCarloError)
        figs = compare(store, lvf, params, z, runner, f"sigma {cfg.name}")
        figs_by_class = class_figures(figs)
    except (MonteCarloError, AffineError, StoreError, OSError, ValueError, KeyError, RuntimeError) as exc:
        # RuntimeError holds the kit's, the configuration's and the runner's errors
        print(f"sigma: cannot run: {exc}", file=sys.stderr)
        return 2
    p = lambda *a: print(*a, file=out)   # noqa: E731
    p(f"sigma at {cfg.name}: {lib.name} against {cfg.mc_samples} samples of λ (PCG64, seed "
      f"{seed}), {len(figs)} entries of {len(group_worst(figs))} groups, read from the "
      f"run cache ({runner.hits} runs)")
    if review:
        p(review)
    p("entry: σ_LVF, σ_MC, σ of x0 + s'Δλ on the same draws, mean of the runs less x0 (ps); ratio")
    for f in sorted(figs, key=lambda f: (f.target.cell, f.target.arc, f.target.tbl,
                                         f.target.i_slew, f.target.i_load)):
        p(f"  {f.target.label()} [{f.cls}]: {f.sigma_lvf * 1e12:.4f}, {f.sigma_mc * 1e12:.4f}, "
          f"{f.sigma_affine * 1e12:.4f}, {f.shift * 1e12:+.4f}; {f.ratio:.4f}")
    w = worst(figs, key=lambda f: f.ratio)
    p(f"worst: {w.target.label()}: σ_LVF {w.sigma_lvf * 1e12:.4f} ps, σ_MC "
      f"{w.sigma_mc * 1e12:.4f} ps, bound {max(0.15 * w.sigma_mc, 1e-12) * 1e12:.4f} ps")
    for (cell, arc), g in sorted(group_worst(figs).items()):
        p(f"group {cell} {arc}: worst {g:.4f}" + ("  MISS" if g > 1.0 else ""))
    for name, value in figs_by_class.items():
        p(f"{name} = {value:.4f}")
    p(f"entries = {len(figs)}")
    p(f"samples = {cfg.mc_samples}")
    miss = figs_by_class["worst_over_bound"] > 1.0
    if miss:
        p(f"sigma: miss: worst_over_bound {figs_by_class['worst_over_bound']:.4f} is above 1")
    return 1 if (miss and args.strict and not review) else 0


if __name__ == "__main__":
    sys.exit(main())
