"""Per-run CPU cost of a transient, and the max step's effect on delay and slew.

Prints only; exits 1 when any run fails."""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import sifta.characterize as ch  # noqa: E402
from sifta import measure  # noqa: E402
from sifta.cells import load_cells  # noqa: E402
from sifta.config import check_config, load_config  # noqa: E402
from sifta.functions import cell_arcs  # noqa: E402
from sifta.workers import run_chunks  # noqa: E402

CONFIGS = ("sky130_tt", "sky130_ss")
SPINE = {"sky130_fd_sc_hd__inv_1": ("A->Y",),
         "sky130_fd_sc_hd__a22oi_1": ("A1->Y", "A2->Y")}
TAIL_CELLS = ("sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__a22oi_1")
DIVS = (25, 20, 15, 12, 10, 8, 6, 5)
# tail variants as tran_settings keywords ("today" is the earlier setting)
VARIANTS = {
    "today": {"settle_base": 0.5e-9, "settle_r": 120e3, "ramp_bound": True},
    "short": {"settle_base": 0.3e-9, "settle_r": 100e3, "ramp_bound": True},
    "short-out": {"settle_base": 0.3e-9, "settle_r": 100e3, "ramp_bound": False},
    "set": {},   # the settings of sifta/point.py
}
JOBS = 3


def base_corners(grid: dict, cell: str, arc, header) -> tuple:
    """(slews s, loads F): the smallest and largest of the arc's base grid."""
    slews, loads = ch.base_grid(grid, cell, arc, header)
    return [min(slews), max(slews)], [min(loads), max(loads)]


def settle_time(t, v, level: float, tol: float) -> float:
    """First time after which v stays within tol of level."""
    out = np.flatnonzero(np.abs(v - level) > tol)
    if len(out) == 0:
        return float(t[0])
    if out[-1] + 1 >= len(t):
        return float("inf")
    return float(t[out[-1] + 1])


def job(session, payload) -> list:
    """Each point under each run spec (step_div, tail name): figures, or the error."""
    th, inputs = payload["th"], payload["inputs"]
    res = []
    for p in payload["points"]:
        row = {}
        for div, tail in payload["specs"]:
            settings = dict(VARIANTS[tail])
            if div is not None:
                settings["step_div"] = div
            c0 = time.process_time()
            try:
                x = ch.simulate_point(session, th, inputs, p, settings=settings, waves=True)
            except (measure.MeasureError, ch.SimulationError) as exc:
                row[(div, tail)] = {"error": str(exc).splitlines()[0]}
                continue
            cpu = time.process_time() - c0
            w = x.pop("waves")
            t = w["time"]
            x["delay_lin"] = measure.delay(t, w["in"], w["out"], th, p.in_edge, p.out_edge,
                                           interp="linear")
            x["slew_lin"] = measure.slew(t, w["out"], th, p.out_edge, interp="linear")
            end = th.vdd if p.out_edge == "rise" else 0.0
            x["settle"] = settle_time(t, w["out"], end, 0.02 * th.vdd)
            x["ramp_end"] = ch.LEAD + th.full_ramp(p.slew, p.in_edge)
            x["cpu"] = cpu
            x["samples"] = len(t)
            row[(div, tail)] = x
        res.append(row)
    return res


def plan(cells_arcs: dict, specs, chunk: int = 4) -> tuple:
    """Chunks for run_chunks and their (config, cell, points) index."""
    infos = load_cells()
    grid = ch.load_grid()
    chunks, index = [], []
    for name in CONFIGS:
        cfg = load_config(ROOT / "configs" / f"{name}.toml")
        kit, header = check_config(cfg)
        models = kit.model_include(cfg.model_section, None)
        th = measure.Thresholds(header, header.vdd)
        for cell, keys in cells_arcs.items():
            info = infos[cell]
            arcs = {a.key: a for a in cell_arcs(info)}
            deck = ch.arc_deck(info, cfg, models, header.vdd)
            points = []
            for key in (keys or list(arcs)):
                slews, loads = base_corners(grid, cell, arcs[key], header)
                points += ch.pair_points(arcs[key], [(s, c) for s in slews for c in loads])
            for k in range(0, len(points), chunk):
                part = points[k:k + chunk]
                chunks.append((f"{cell}@{name}", deck,
                               {"th": th, "inputs": info.inputs, "points": part,
                                "specs": specs}))
                index.append((name, cell, part))
    return chunks, index


def run(cells_arcs, specs, jobs):
    chunks, index = plan(cells_arcs, specs)
    t0 = time.monotonic()
    out = run_chunks(job, chunks, jobs, ROOT / "build" / "run" / "transient_cost")
    results, runs, loads = out[:3]
    rows = []
    for (cfg, cell, part), res in zip(index, results):
        for p, r in zip(part, res):
            rows.append((cfg, cell, p, r))
    print(f"# {runs} runs, {loads} model loads, {jobs} workers, "
          f"{time.monotonic() - t0:.0f} s wall", flush=True)
    return rows


def errors(rows) -> list:
    return [(cfg, cell, p, spec, x["error"]) for cfg, cell, p, r in rows
            for spec, x in r.items() if "error" in x]


def cost_table(rows, divs, tails) -> None:
    bad = errors(rows)
    for e in bad:
        print("FAILED", e)
    print("\nmax step = fastest expected edge / d, against d' = 4d, same tail; CPU ms a run "
          "is the mean over the points (both configurations); worst |delta| in ps")
    print(f"{'tail':6s} {'d':>4s} {'CPU ms':>7s} {'samples':>8s} | {'lin delay':>9s} "
          f"{'lin slew':>9s} | {'cubic delay':>10s} {'cubic slew':>10s} | worst at (cubic)")
    for tail in tails:
        for d in divs:
            a = [(cfg, cell, p, r[(d, tail)], r[(4 * d, tail)]) for cfg, cell, p, r in rows
                 if "error" not in r[(d, tail)] and "error" not in r[(4 * d, tail)]]
            if not a:
                continue
            cpu = np.mean([x["cpu"] for *_, x, _ in a]) * 1e3
            n = np.mean([x["samples"] for *_, x, _ in a])
            w = {}
            for key in ("delay_lin", "slew_lin", "delay", "slew"):
                diffs = [abs(x[key] - y[key]) for *_, x, y in a]
                k = int(np.argmax(diffs))
                w[key] = (diffs[k], a[k])
            cfg, cell, p = w["delay"][1][:3] if w["delay"][0] >= w["slew"][0] else w["slew"][1][:3]
            where = (f"{cfg[7:]} {cell.split('__')[1]} {p.pin} {p.in_edge} "
                     f"{p.slew * 1e9:g} ns {p.load * 1e15:g} fF")
            print(f"{tail:6s} {d:4d} {cpu:7.1f} {n:8.0f} | {w['delay_lin'][0] * 1e12:9.3f} "
                  f"{w['slew_lin'][0] * 1e12:9.3f} | {w['delay'][0] * 1e12:10.3f} "
                  f"{w['slew'][0] * 1e12:10.3f} | {where}")
    # against d = 100, today's tail
    if all((100, "today") in r for *_, r in rows):
        print("\nagainst d = 100 (today's tail), worst |delta| in ps, linear / cubic:")
        for d in divs:
            a = [(r[(d, "today")], r[(100, "today")]) for *_, r in rows
                 if (d, "today") in r and "error" not in r[(d, "today")]]
            if not a:
                continue
            f = lambda k: max(abs(x[k] - y[k]) for x, y in a) * 1e12  # noqa: E731
            print(f"  d {d:3d}: delay {f('delay_lin'):.3f} / {f('delay'):.3f}, "
                  f"slew {f('slew_lin'):.3f} / {f('slew'):.3f}")
    # same step, each tail
    same = [t for t in ("today", "short") if t in tails]
    if len(same) > 1:
        worst = 0.0
        for *_, r in rows:
            for d in {s[0] for s in r}:
                xs = [r[(d, t)] for t in same if (d, t) in r and "error" not in r[(d, t)]]
                for x in xs[1:]:
                    worst = max(worst, abs(x["delay"] - xs[0]["delay"]),
                                abs(x["slew"] - xs[0]["slew"]))
        print(f"\nlargest change of delay or slew between tails at the same step: "
              f"{worst * 1e12:.4f} ps")


def tail_table(rows, variant) -> None:
    v = {"settle_base": ch.SETTLE_BASE, "settle_r": ch.SETTLE_R, "step_div": ch.STEP_DIV,
         "ramp_bound": ch.STEP_RAMP, **VARIANTS[variant]}
    print(f"\ntail check, variant {variant}: tail {v['settle_base'] * 1e9:g} ns + "
          f"{v['settle_r'] / 1e3:g} kOhm x load after the input ramp, step_div "
          f"{v['step_div']:g}, ramp_bound {v['ramp_bound']}; share = (settled - ramp end) / "
          f"(stop - ramp end), settled = within 2% of VDD of the end rail from then on")
    print(f"{'config':10s} {'cell':10s} {'runs':>5s} {'failed':>6s} {'worst share':>11s}  "
          f"worst at; largest settle after ramp end at the smallest / largest load")
    groups = {}
    for cfg, cell, p, r in rows:
        groups.setdefault((cfg, cell), []).append((p, r[(None, variant)]))
    for (cfg, cell), items in groups.items():
        failed = [(p, x) for p, x in items if "error" in x]
        ok = [(p, x) for p, x in items if "error" not in x]
        share = [((x["settle"] - x["ramp_end"]) / (x["stop"] - x["ramp_end"]), p) for p, x in ok]
        s, p = max(share, key=lambda z: z[0])
        lo = min(p.load for p, _ in ok)
        hi = max(p.load for p, _ in ok)
        after = {c: max(x["settle"] - x["ramp_end"] for p, x in ok if p.load == c)
                 for c in (lo, hi)}
        print(f"{cfg[7:]:10s} {cell.split('__')[1]:10s} {len(items):5d} {len(failed):6d} "
              f"{s:11.3f}  {p.pin}->{p.out} {p.in_edge} {p.slew * 1e9:g} ns "
              f"{p.load * 1e15:g} fF; {after[lo] * 1e12:.0f} ps at {lo * 1e15:g} fF, "
              f"{after[hi] * 1e12:.0f} ps at {hi * 1e15:g} fF")
        for p, x in failed:
            print(f"   FAILED {p}: {x['error']}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--tails", action="store_true", help="the tail check instead")
    ap.add_argument("--jobs", type=int, default=JOBS)
    ap.add_argument("--divs", type=int, nargs="*", default=list(DIVS))
    ap.add_argument("--variant", nargs="*", default=["today", "short", "short-out"],
                    choices=list(VARIANTS))
    a = ap.parse_args(argv)
    if a.tails:
        variant = a.variant[0] if len(a.variant) == 1 else "set"
        rows = run({c: () for c in TAIL_CELLS}, [(None, variant)], a.jobs)
        tail_table(rows, variant)
        return 1 if errors(rows) else 0
    specs = sorted({(d, t) for d in a.divs for t in a.variant} |
                   {(4 * d, t) for d in a.divs for t in a.variant}, key=str)
    if 25 in a.divs and "today" in a.variant and (100, "today") not in specs:
        specs.append((100, "today"))
    rows = run(SPINE, specs, a.jobs)
    cost_table(rows, a.divs, a.variant)
    return 1 if errors(rows) else 0


if __name__ == "__main__":
    sys.exit(main())
