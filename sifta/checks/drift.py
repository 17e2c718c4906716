"""Bench `drift`: the drift comparer on its two pairs, reltol tenfold tighter against tt and
tt against ss (SIFTA method, "Drift comparer"). Exit 2 when a pair cannot be compared."""
from __future__ import annotations

import argparse
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
STORES = ROOT / "build" / "store"
PAIRS = (("reltol", "sky130_tt", "sky130_tt_reltol"), ("corner", "sky130_tt", "sky130_ss"))


def summary(d, p) -> None:
    """The pair's counts by arc class and its parameters' signs, ranks and moves."""
    from ..drift import counts
    by_e = counts(d.x0, lambda m: m.cls)
    by_c = counts(d.coefs, lambda m: m.cls)
    for cls in sorted(by_e):
        e, c = by_e[cls], by_c.get(cls, [0, 0])
        p(f"  {cls}: {e[1]} of {e[0]} entries moved, {c[1]} of {c[0]} coefficients moved")
    flips = counts(d.sign_flips, lambda m: m.parameter)
    strong = counts(d.strong_flips, lambda m: m.parameter)
    for name in d.params:
        rel = d.relative_moves(name)
        kept, ranked = d.ranks[name]
        median = f"{100 * statistics.median(rel):.3g}%" if rel else "none compared"
        p(f"  {name}: sign flips {flips.get(name, [0])[0]} ({strong.get(name, [0])[0]} beyond "
          f"the level on both sides), rank kept {kept} of {ranked}, "
          f"median |Δ(s·σ/x0)| {median}")
    w = d.largest_entry
    p(f"  largest entry move: {_label(w)} x0 {w.a * 1e12:.4f} to {w.b * 1e12:.4f} ps, "
      f"{abs(w.delta) / w.level:.4g} of its level")
    if d.coefs:
        w = d.largest_coef
        p(f"  largest coefficient move: {_label(w)} {w.parameter} s·σ {w.a * 1e12:.4f} to "
          f"{w.b * 1e12:.4f} ps, {abs(w.delta) / w.level:.4g} of its level")


def _label(m) -> str:
    from ..drift import show_key
    return f"{show_key(m.key)} [{m.cls}]"


def main(argv=None, out=sys.stdout) -> int:
    from ..drift import DriftError, compare, report
    ap = argparse.ArgumentParser(prog="python -m sifta.checks.drift")
    ap.add_argument("--stores", default=str(STORES), help="default build/store")
    ap.add_argument("--out", default=str(ROOT / "build" / "report" / "drift"))
    args = ap.parse_args(argv)
    p = lambda *a: print(*a, file=out)   # noqa: E731
    figures = {}
    for name, a, b in PAIRS:
        try:
            d = compare(Path(args.stores) / f"{a}.sqlite", Path(args.stores) / f"{b}.sqlite")
            path = report(d, Path(args.out))
        except (DriftError, OSError, ValueError) as exc:
            print(f"drift: cannot run the {name} pair: {exc}", file=sys.stderr)
            return 2
        p(f"{name} pair, {a} to {b}: {len(d.paired)} paired entries ({len(d.only_a)} of "
          f"{a} only, {len(d.only_b)} of {b} only), {len(d.coefs)} coefficients compared, "
          f"{len(d.flagged)} flagged on a side, {len(d.side_states)} side states changed; "
          f"report {path}")
        summary(d, p)
        p(f"{name}_moved_entries = {len(d.moved_entries)}")
        p(f"{name}_moved_coefficients = {len(d.moved_coefs)}")
        p(f"{name}_sign_flips = {len(d.sign_flips)}")
        p(f"{name}_sign_flips_beyond_level = {len(d.strong_flips)}")
        figures[f"{name}_moved"] = d.moved
    for key, value in figures.items():
        p(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
