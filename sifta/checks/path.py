"""Bench `path`: affine arrivals through the chains against Monte Carlo of the chains at
transistor level, read from the run cache (SIFTA method, "Path check"). Exit 2 when it
cannot run; a miss exits 0, or 1 with --strict."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def figures(figs: list) -> dict:
    """{figure name: value}: the worst mean and sigma error over the chains and edges."""
    from ..path import worst
    return {"mean_error_pct": worst(figs, key=lambda f: f.mean_error_pct).mean_error_pct,
            "sigma_error_pct": worst(figs, key=lambda f: f.sigma_error_pct).sigma_error_pct}


def misses(worst: dict) -> list:
    """The figures above the bound."""
    from ..path import BOUND_PCT
    return [n for n, v in worst.items() if v > BOUND_PCT]


def main(argv=None, out=sys.stdout) -> int:
    from ..chain import ChainError
    from ..path import BOUND_PCT, PathError, fault_margin, report_lines, run_path, setup
    from ..runner import CharacterizeError
    from ..ssta import SstaError
    from .affine import cached_runner, signoff_corner
    ap = argparse.ArgumentParser(prog="python -m sifta.checks.path")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    ap.add_argument("--library", default=None, help="default build/lib/LIBRARY.lib (nominal)")
    ap.add_argument("--cache", default=None, help="default build/cache/CONFIG.sqlite")
    ap.add_argument("--strict", action="store_true", help="exit 1 on a miss")
    args = ap.parse_args(argv)
    try:
        cfg, kit, _ = signoff_corner(args.corner)
        kit, params, infos, chains = setup(cfg, kit)
        lib = Path(args.library) if args.library else ROOT / "build" / "lib" / f"{cfg.library}.lib"
        runner = cached_runner(cfg, kit, params, args.cache, "path", "chain runs (sifta path)",
                               PathError)
        res = run_path(cfg, runner, chains, infos, lib, cfg.path_seed)
        worst = figures(res.figures)
    except (PathError, ChainError, SstaError, CharacterizeError, OSError, ValueError,
            KeyError, RuntimeError) as exc:
        # RuntimeError holds the kit's, the configuration's and the run cache's errors
        print(f"path: cannot run: {str(exc).splitlines()[0]}", file=sys.stderr)
        return 2
    p = lambda *a: print(*a, file=out)   # noqa: E731
    p(f"path at {cfg.name}: {len(chains)} chains, both edges, {cfg.path_samples} samples of λ "
      f"(PCG64, seed {cfg.path_seed}) each, read from the run cache ({runner.hits} runs)")
    for line in report_lines(res, params):
        p(line)
    for line in fault_margin(res):
        p(line)
    for name, value in worst.items():
        p(f"{name} = {value:.4f}")
    p(f"chains = {len(chains)}")
    p(f"samples = {cfg.path_samples}")
    miss = misses(worst)
    for n in miss:
        p(f"path: miss: {n} {worst[n]:.4f} is above {BOUND_PCT:g}")
    return 1 if (miss and args.strict) else 0


if __name__ == "__main__":
    sys.exit(main())
