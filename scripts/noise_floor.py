"""Run-to-run noise of the transient settings: each parameter swept in 0.05σ steps.

Prints only; exits non-zero with a message when a run fails."""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sifta import measure  # noqa: E402
from sifta.cells import load_cells  # noqa: E402
from sifta.config import check_config, load_config  # noqa: E402
from sifta.functions import cell_arcs, slowest  # noqa: E402
from sifta.grid import base_grid, load_grid  # noqa: E402
from sifta.ngspice import SimulationError  # noqa: E402
from sifta.params import cell_netlists, nominal_state, read_params  # noqa: E402
from sifta.point import STEP_DIV, simulate_point  # noqa: E402
from sifta.runner import arc_deck, pair_points  # noqa: E402
from sifta.workers import run_chunks  # noqa: E402

ENTRIES = {"sky130_fd_sc_hd__buf_4": "A->X", "sky130_fd_sc_hd__a22oi_1": "A1->Y"}
KS = range(-5, 6)
DU = 0.05            # offset step, in σ
PAIRS = ((1.0, 0.5), (0.5, 0.25), (2.0, 1.0))
JOBS = 3
TODAY = ({"step_div": 25, "settle_base": 0.5e-9, "settle_r": 120e3, "ramp_bound": True},
         "linear")


def floor_factor(pairs=PAIRS) -> float:
    """Largest noise gain of the step-agreement test: max over pairs of 1/h1 + 1/h2
    (h in σ), the bound on σ|D(h1) - D(h2)| when each run is off by at most 1."""
    return max(1 / a + 1 / b for a, b in pairs)


def job(session, payload) -> list:
    """payload: states [(λ dict, tag)], points; each state set once, its points run."""
    th, inputs = payload["th"], payload["inputs"]
    settings, interp = payload["settings"]
    out = []
    for state, tag in payload["states"]:
        session.set_params(state)
        for p in payload["points"]:
            try:
                r = simulate_point(session, th, inputs, p, settings=settings,
                                      interp=interp)
                out.append((tag, p, r["delay"], r["slew"]))
            except (measure.MeasureError, SimulationError) as exc:
                out.append((tag, p, "error", str(exc).splitlines()[0]))
    return out


def base_entries(grid, cell, arc, header) -> list:
    """(slew, load) of the first, middle and last entries of the arc's 5 x 5 base grid."""
    slews, loads = base_grid(grid, cell, arc, header)
    if len(slews) != 5 or len(loads) != 5:
        raise SystemExit(f"{cell} {arc.key}: base grid is {len(slews)}x{len(loads)}, not 5x5")
    return [(slews[i], loads[i]) for i in (0, 2, 4)]


def run_config(name: str, settings, jobs: int, options: str | None = None) -> list:
    cfg = load_config(ROOT / "configs" / f"sky130_{name}.toml")
    if options is not None:
        cfg.options = options
    kit, header = check_config(cfg)
    models = kit.model_include(cfg.model_section, None)
    th = measure.Thresholds(header, header.vdd)
    params = read_params(kit, cfg.model_section, cell_netlists())
    nominal = nominal_state(params)
    infos, grid = load_cells(), load_grid()
    decks, points = {}, {}
    for cell, key in ENTRIES.items():
        info = infos[cell]
        arc = {a.key: a for a in cell_arcs(info)}[key]
        decks[cell] = (info, arc_deck(info, cfg, models, header.vdd))
        points[cell] = pair_points(arc, base_entries(grid, cell, arc, header))
    root = ROOT / "build" / "run" / "noise_floor"
    # nominal, every side state
    chunks = [(f"{c}@{name}", decks[c][1], {"th": th, "inputs": decks[c][0].inputs,
                                            "settings": settings, "points": points[c],
                                            "states": [(nominal, "nominal")]})
              for c in ENTRIES]
    res = run_chunks(job, chunks, jobs, root)[0]
    chosen = {}
    for cell, rows in zip(ENTRIES, res):
        bad = [r for r in rows if r[2] == "error"]
        if bad:
            raise SystemExit(f"{cell} at {name}: nominal run failed: {bad[0]}")
        groups = {}
        for _, p, d, s in rows:
            groups.setdefault((p.slew, p.load, p.in_edge), []).append((p, d))
        chosen[cell] = [g[slowest([d for _, d in g])][0] for g in groups.values()]
    # sweeps, a chunk a cell and parameter
    chunks, index = [], []
    for cell in ENTRIES:
        for prm in params:
            states = [({**nominal, prm.name: prm.nominal + k * DU * prm.sigma}, k) for k in KS]
            chunks.append((f"{cell}@{name}", decks[cell][1],
                           {"th": th, "inputs": decks[cell][0].inputs, "settings": settings,
                            "points": chosen[cell], "states": states}))
            index.append((cell, prm))
    t0 = time.monotonic()
    out = run_chunks(job, chunks, jobs, root)
    res, runs = out[0], out[1]
    print(f"# {name}: {runs} runs, {len(params)} parameters, {jobs} workers, "
          f"{time.monotonic() - t0:.0f} s wall, {out[3] / max(runs, 1) * 1e3:.0f} ms CPU a run, "
          f"options {cfg.options!r}", flush=True)
    rows = []
    for (cell, prm), items in zip(index, res):
        by = {}
        for k, p, d, s in items:
            if d == "error":
                raise SystemExit(f"{cell} {prm.name} k={k} {p}: {s}")
            by.setdefault(p, {})[k] = (d, s)
        for p, vals in by.items():
            u = np.array(sorted(vals)) * DU          # in σ
            for i, what in enumerate(("delay", "slew")):
                x = np.array([vals[k][i] for k in sorted(vals)]) * 1e12   # ps
                line = np.polyfit(u, x, 1)
                r1 = x - np.polyval(line, u)
                r2 = x - np.polyval(np.polyfit(u, x, 2), u)
                rows.append({"config": name, "cell": cell, "param": prm.name, "point": p,
                             "what": what, "slope": line[0], "max": np.abs(r1).max(),
                             "rms": np.sqrt(np.mean(r1 ** 2)), "max2": np.abs(r2).max(),
                             "x0": vals[0][i] * 1e12})
    return rows


def short(name: str) -> str:
    return (name.replace("sw_vth0_sky130_fd_pr__", "vth0_").replace("_01v8", "")
            .replace("sw_", ""))


def report(rows, label: str) -> None:
    print(f"\n{label}: slope x σ (ps per σ); max / RMS residual of the line (ps); max "
          f"residual of a parabola (ps)")
    print(f"{'cfg':3s} {'cell':8s} {'entry':22s} {'x':5s} {'parameter':16s} "
          f"{'x0 ps':>8s} {'s·σ':>8s} {'max':>6s} {'rms':>6s} {'max2':>6s}")
    for r in rows:
        p = r["point"]
        entry = f"{p.in_edge[0]} {p.slew * 1e9:g}ns {p.load * 1e15:g}fF"
        print(f"{r['config']:3s} {r['cell'].split('__')[1]:8s} {entry:22s} {r['what']:5s} "
              f"{short(r['param']):16s} {r['x0']:8.2f} {r['slope']:8.3f} {r['max']:6.3f} "
              f"{r['rms']:6.3f} {r['max2']:6.3f}")


def summary(rows, label: str) -> None:
    f = floor_factor()
    print(f"\n{label}: per configuration and parameter, over the entries (both edges, "
          f"delay and slew): the largest max and RMS residual, the median and smallest "
          f"|s·σ| (ps)")
    for cfg in sorted({r["config"] for r in rows}, reverse=True):
        rs = [r for r in rows if r["config"] == cfg]
        for prm in sorted({r["param"] for r in rs}):
            q = [r for r in rs if r["param"] == prm]
            print(f"  {cfg} {short(prm):16s} max {max(r['max'] for r in q):.4f} "
                  f"rms {max(r['rms'] for r in q):.4f}  |s·σ| median "
                  f"{np.median([abs(r['slope']) for r in q]):.3f} smallest "
                  f"{min(abs(r['slope']) for r in q):.4f}")
        n = max(r["max"] for r in rs)
        med = np.median([abs(r["slope"]) for r in rs])
        worst = max(rs, key=lambda r: r["max"])
        print(f"  {cfg}: n = {n:.4f} ps (largest max residual, {short(worst['param'])} "
              f"{worst['cell'].split('__')[1]} {worst['what']} {worst['point'].in_edge} "
              f"{worst['point'].slew * 1e9:g} ns {worst['point'].load * 1e15:g} fF); "
              f"floor_ps = {f:g} n = {f * n:.4f} ps; median |s·σ| = {med:.3f} ps; "
              f"floor / median = {f * n / med:.3f}, n / median = {n / med:.4f}")
    med = np.median([abs(r["slope"]) for r in rows])
    # relative noise, the parabola's residual over x0
    w = max(rows, key=lambda r: r["max2"] / abs(r["x0"]))
    n_rel = w["max2"] / abs(w["x0"])
    floors = [f * n_rel * abs(r["x0"]) for r in rows]
    below = sum(abs(r["slope"]) <= fl for r, fl in zip(rows, floors))
    print(f"  all, relative to x0 (parabola residual / |x0|): n_rel = {n_rel:.3e} ({w['config']} "
          f"{short(w['param'])} {w['cell'].split('__')[1]} {w['what']} {w['point'].in_edge} "
          f"{w['point'].slew * 1e9:g} ns {w['point'].load * 1e15:g} fF, residual "
          f"{w['max2']:.5f} ps, x0 {w['x0']:.2f} ps); floor at an entry = {f:g} n_rel |x0|: "
          f"median {np.median(floors):.4f} ps, largest {max(floors):.4f} ps; median |s·σ| "
          f"{med:.3f} ps; median floor / median |s·σ| {np.median(floors) / med:.3f}, "
          f"median noise / median |s·σ| {np.median(floors) / f / med:.4f}; {below} of "
          f"{len(rows)} |s·σ| at or below their entry's floor")
    for key, what in (("max", "line"), ("max2", "parabola")):
        n = max(r[key] for r in rows)
        w = max(rows, key=lambda r: r[key])
        rel = max(r[key] / abs(r["x0"]) for r in rows)
        below = sum(abs(r["slope"]) < f * n for r in rows)
        print(f"  all, residual of the {what}: n = {n:.4f} ps ({w['config']} "
              f"{short(w['param'])} {w['cell'].split('__')[1]} {w['what']} "
              f"{w['point'].in_edge} {w['point'].slew * 1e9:g} ns "
              f"{w['point'].load * 1e15:g} fF, x0 {w['x0']:.1f} ps); largest n / x0 "
              f"{rel:.1e}; floor_ps = {f:g} n = {f * n:.4f} ps; median |s·σ| {med:.3f} ps; "
              f"floor / median {f * n / med:.3f} (criterion: at most 0.1); "
              f"{below} of {len(rows)} |s·σ| below the floor")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--config", nargs="*", default=["tt", "ss"], choices=["tt", "ss"])
    ap.add_argument("--today", action="store_true", help="the settings before issue 9")
    ap.add_argument("--jobs", type=int, default=JOBS)
    ap.add_argument("--quiet", action="store_true", help="the summary only")
    ap.add_argument("--options", default=None,
                    help="ngspice .options in place of the configuration's")
    a = ap.parse_args(argv)
    settings = TODAY if a.today else ({}, "cubic")
    label = ("settings before issue 9 (step_div 25, linear)" if a.today else
             f"settings of sifta/point.py (step_div {STEP_DIV:g}, cubic)")
    rows = []
    for name in a.config:
        rows += run_config(name, settings, a.jobs, a.options)
    if not a.quiet:
        report(rows, label)
    summary(rows, label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
