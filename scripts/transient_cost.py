"""Per-run CPU cost of a transient, the max step's effect on delay and slew, and the
early end once settled (--stop, --hazards) against the run to the stop time.

Prints only; exits 1 when any run fails."""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import sifta.point as pt  # noqa: E402
from sifta import measure  # noqa: E402
from sifta.cells import load_cells  # noqa: E402
from sifta.config import check_config, load_config  # noqa: E402
from sifta.functions import cell_arcs  # noqa: E402
from sifta.grid import base_grid, load_grid  # noqa: E402
from sifta.ngspice import SimulationError  # noqa: E402
from sifta.point import LEAD, SETTLE_BASE, SETTLE_R, STEP_DIV, STEP_RAMP, simulate_point  # noqa: E402
from sifta.runner import Runner, arc_deck, pair_points, three_state_outputs  # noqa: E402
from sifta.workers import run_chunks  # noqa: E402

CONFIGS = ("sky130_tt", "sky130_ss")
SPINE = {"sky130_fd_sc_hd__inv_1": ("A->Y",),
         "sky130_fd_sc_hd__a22oi_1": ("A1->Y", "A2->Y")}
TAIL_CELLS = ("sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__a22oi_1")
DIVS = (25, 20, 15, 12, 10, 8, 6, 5)
# tail variants as simulate_point settings ("today" is the earlier setting); each runs
# to its stop time, as every run did before the early end
VARIANTS = {
    "today": {"settle_base": 0.5e-9, "settle_r": 120e3, "ramp_bound": True, "settle_stop": False},
    "short": {"settle_base": 0.3e-9, "settle_r": 100e3, "ramp_bound": True, "settle_stop": False},
    "short-out": {"settle_base": 0.3e-9, "settle_r": 100e3, "ramp_bound": False,
                  "settle_stop": False},
    "set": {"settle_stop": False},   # the settings of sifta/point.py
    # the early end: each run stops once its output has settled (sifta/point.py), or
    # once it is within 0.5% of VDD of its end rail
    "stop": {},
    "stop-0.5": {"stop_band": 0.005},
}
STOP_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__a22oi_1", "sky130_fd_sc_hd__einvp_1")
HAZARD_CELLS = ("sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__mux2i_1")
JOBS = 3


def base_corners(grid: dict, cell: str, arc, header) -> tuple:
    """(slews s, loads F): the smallest and largest of the arc's base grid."""
    slews, loads = base_grid(grid, cell, arc, header)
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
    th, inputs, tri = payload["th"], payload["inputs"], payload.get("tri")
    res = []
    for p in payload["points"]:
        row, waves = {}, {}
        for div, tail in payload["specs"]:
            settings = dict(VARIANTS[tail])
            if div is not None:
                settings["step_div"] = div
            c0 = time.process_time()
            try:
                x = simulate_point(session, th, inputs, p, settings=settings, waves=True,
                                      tri=tri)
            except (measure.MeasureError, SimulationError) as exc:
                row[(div, tail)] = {"error": str(exc).splitlines()[0]}
                continue
            cpu = time.process_time() - c0
            w = x.pop("waves")
            if p.kind != "arc":
                # disable runs keep their whole transient: cost and delay only
                row[(div, tail)] = {"cpu": cpu, "delay": x["delay"], "samples": len(w["time"])}
                continue
            t = w["time"]
            x["delay_lin"] = measure.delay(t, w["in"], w["out"], th, p.in_edge, p.out_edge,
                                           interp="linear")
            x["slew_lin"] = measure.slew(t, w["out"], th, p.out_edge, interp="linear")
            end = th.vdd if p.out_edge == "rise" else 0.0
            x["settle"] = settle_time(t, w["out"], end, 0.02 * th.vdd)
            x["ramp_end"] = LEAD + th.full_ramp(p.slew, p.in_edge)
            x["cpu"] = cpu
            x["samples"] = len(t)
            x["end"] = float(t[-1])
            waves[(div, tail)] = (t, w["out"], end)
            row[(div, tail)] = x
        # the run to the stop time, after the early end's last sample: how far the output
        # strays from its end rail there (a glitch that the early end would not see)
        for (div, tail), x in row.items():
            full = waves.get((div, "set"))
            if tail.startswith("stop") and full is not None and "error" not in x:
                t, v, end = full
                after = np.abs(v[t > x["end"]] - end)
                x["stray"] = float(after.max()) if len(after) else 0.0
                x["vdd"] = th.vdd
        res.append(row)
    return res


def plan(cells_arcs: dict, specs, chunk: int = 4, whole: bool = False) -> tuple:
    """Chunks for run_chunks and their (config, cell, points) index: the corners of each
    arc's base grid, or with whole the base grid itself."""
    infos = load_cells()
    grid = load_grid()
    chunks, index = [], []
    for name in CONFIGS:
        cfg = load_config(ROOT / "configs" / f"{name}.toml")
        kit, header = check_config(cfg)
        models = kit.model_include(cfg.model_section, None)
        th = measure.Thresholds(header, header.vdd)
        for cell, keys in cells_arcs.items():
            info = infos[cell]
            arcs = {a.key: a for a in cell_arcs(info)}
            deck = arc_deck(info, cfg, models, header.vdd)
            tri = {}
            if three_state_outputs(info):
                runner = Runner(cfg, 1, kit, run_root=ROOT / "build" / "run" / "transient_cost")
                tri = {o: v["capacitance"] for o, v in runner.own_caps(info).items()}
            points = []
            for key in (keys or list(arcs)):
                if whole:
                    slews, loads = base_grid(grid, cell, arcs[key], header)
                else:
                    slews, loads = base_corners(grid, cell, arcs[key], header)
                points += pair_points(arcs[key], [(s, c) for s in slews for c in loads])
            for k in range(0, len(points), chunk):
                part = points[k:k + chunk]
                chunks.append((f"{cell}@{name}", deck,
                               {"th": th, "inputs": info.inputs, "points": part,
                                "specs": specs, "tri": tri}))
                index.append((name, cell, part))
    return chunks, index


def run(cells_arcs, specs, jobs, whole=False):
    chunks, index = plan(cells_arcs, specs, whole=whole)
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
    v = {"settle_base": SETTLE_BASE, "settle_r": SETTLE_R, "step_div": STEP_DIV,
         "ramp_bound": STEP_RAMP, **VARIANTS[variant]}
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


def stop_table(rows, finer: bool, variant: str = "stop") -> None:
    """The early end against the run to the stop time, on the same points."""
    old, new, fine = (None, "set"), (None, variant), (4 * STEP_DIV, variant)
    for e in errors(rows):
        print("FAILED", e)
    ok = [(cfg, cell, p, r) for cfg, cell, p, r in rows
          if all(k in r and "error" not in r[k] for k in ((old, new, fine) if finer else (old, new)))]
    band = VARIANTS[variant].get("stop_band", pt.SETTLED)
    print(f"\nearly end (stop once within {band:.1%} of VDD of the end rail, the input past "
          f"its threshold) against the run to the stop time; CPU ms a run is the mean "
          f"over the points, samples the mean count a run")
    print(f"{'config':10s} {'cell':10s} {'runs':>5s} | {'CPU before':>10s} {'CPU after':>9s} "
          f"{'ratio':>6s} | {'samples before':>14s} {'after':>6s}")
    groups = {}
    for cfg, cell, p, r in ok:
        groups.setdefault((cfg[7:], cell.split("__")[1]), []).append((p, r))
    groups["all", ""] = [(p, r) for *_, p, r in ok]
    arcs_only = [(p, r) for *_, p, r in ok if p.kind == "arc"]
    if len(arcs_only) != len(ok):
        groups["all arc runs", ""] = arcs_only
    for (cfg, cell), items in groups.items():
        a = np.mean([r[old]["cpu"] for _, r in items]) * 1e3
        b = np.mean([r[new]["cpu"] for _, r in items]) * 1e3
        na = np.mean([r[old]["samples"] for _, r in items])
        nb = np.mean([r[new]["samples"] for _, r in items])
        print(f"{cfg:10s} {cell:10s} {len(items):5d} | {a:10.1f} {b:9.1f} {b / a:6.3f} | "
              f"{na:14.0f} {nb:6.0f}")

    def worst(pairs, key):
        best = (0.0, None)
        for where, x, y in pairs:
            if key in x and key in y and abs(x[key] - y[key]) >= best[0]:
                best = (abs(x[key] - y[key]), where)
        return best

    def where(w):
        if w is None:
            return "-"
        cfg, cell, p = w
        state = ",".join(f"{k}={v}" for k, v in p.state)
        return (f"{cfg[7:]} {cell.split('__')[1]} {p.pin}->{p.out} [{state}] {p.in_edge} "
                f"{p.slew * 1e9:g} ns {p.load * 1e15:g} fF")

    same = [((cfg, cell, p), r[old], r[new]) for cfg, cell, p, r in ok]
    for key in ("delay", "slew"):
        d, w = worst(same, key)
        print(f"worst |{key} after - before|: {d * 1e12:.4f} ps ({where(w)})")
    stray = [((cfg, cell, p), r[new]["stray"] / r[new]["vdd"]) for cfg, cell, p, r in ok
             if "stray" in r[new]]
    if stray:
        w, v = max(stray, key=lambda z: z[1])
        out = sum(1 for _, x in stray if x > band)
        print(f"largest distance from the end rail after the early end's last sample, in the "
              f"run to the stop time: {v:.3%} of VDD ({where(w)}); points that leave the "
              f"band after the early end: {out}")
    if finer:
        pairs = [((cfg, cell, p), r[new], r[fine]) for cfg, cell, p, r in ok]
        for key in ("delay", "slew"):
            d, w = worst(pairs, key)
            print(f"worst |{key}| against a step four times finer, both with the early end: "
                  f"{d * 1e12:.4f} ps ({where(w)})")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--tails", action="store_true", help="the tail check instead")
    ap.add_argument("--jobs", type=int, default=JOBS)
    ap.add_argument("--divs", type=int, nargs="*", default=list(DIVS))
    ap.add_argument("--variant", nargs="*", default=["today", "short", "short-out"],
                    choices=list(VARIANTS))
    ap.add_argument("--stop", action="store_true", help="the early end against the run to "
                    "the stop time, on the base grids of inv_1, a22oi_1 and einvp_1")
    ap.add_argument("--hazards", action="store_true", help="the same on xor2_1 and mux2i_1, "
                    "without the finer step")
    a = ap.parse_args(argv)
    if a.stop or a.hazards:
        cells = STOP_CELLS if a.stop else HAZARD_CELLS
        specs = [(None, "set"), (None, "stop"), (None, "stop-0.5")]
        if a.stop:
            specs += [(4 * STEP_DIV, "stop")]
        rows = run({c: () for c in cells}, specs, a.jobs, whole=True)
        stop_table(rows, finer=a.stop, variant="stop")
        stop_table(rows, finer=False, variant="stop-0.5")
        return 1 if errors(rows) else 0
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
