"""The kit's own process Monte Carlo (its section mc) at one arc entry of inv_1 and buf_4,
and the deck that shows ngspice drawing an AGAUSS .param afresh at each reference."""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sifta import measure  # noqa: E402
from sifta.cells import load_cells  # noqa: E402
from sifta.point import Point, simulate_point  # noqa: E402
from sifta.runner import arc_deck  # noqa: E402
from sifta.config import check_config, load_config  # noqa: E402
from sifta.functions import derive_arcs  # noqa: E402
from sifta.kit import INCLUDED, atomic_write, model_section_lines  # noqa: E402
from sifta.ngspice import NgSpice, SimulationError  # noqa: E402
from sifta.session import Session  # noqa: E402

CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_4")
SLEW, LOAD = 1.5e-9, 0.5e-15
SEED = 1221
WORK = Path("/tmp/kitmc")
REFERENCE = ROOT / "scripts" / "agauss_reference.sp"
REPORT = ROOT / "build" / "report" / "kit_mc.json"
CARD = ("lint", "wint", "cjs", "cgso")


def printed(session, cmd: str) -> dict:
    """The name = value lines that an ngspice print command writes."""
    rc = session.ng.command(cmd)
    lines = session.ng.take_lines()
    if rc:
        raise SimulationError(f"{cmd!r} failed: {lines[-3:]}")
    return {a.strip(): float(b) for a, b in (ln.split("=", 1) for ln in lines if "=" in ln)}


def reference(seed: int = SEED) -> list:
    """The resistances of the reference deck at its load and after one reset."""
    NgSpice.get().command(f"setseed {seed}")
    s = Session(REFERENCE.read_text(), "agauss_reference")
    names = ("rp1", "rp2", "rq1", "rq2", "rpp1", "rpp2", "rg")
    out = []
    try:
        for k in range(2):
            if k:
                s.command("reset")
            s.command("op")
            values = printed(s, "print " + " ".join(f"@{n}[resistance]" for n in names))
            out.append({n: values[f"@{n}[resistance]"] for n in names})
            s.command("destroy all")
    finally:
        s.close()
    return out


def kit_include(kit, section: str) -> Path:
    """The section's FET, global and parameter files with their statistical tails kept."""
    lines = [f"* section {section} of {kit.combined / 'sky130.lib.spice'}, tails kept"]
    for line in model_section_lines(kit.combined / "sky130.lib.spice", section):
        words = line.split()
        if words[:1] == [".param"]:
            lines.append(line)
        elif words[:1] == [".include"]:
            rel = words[1].strip("'\"")
            if os.path.basename(rel).startswith(INCLUDED):
                lines.append(f".include {kit.combined / rel}")
    path = WORK / f"models_{section}_tails.spice"
    atomic_write(path, "\n".join(lines) + "\n")
    return path


def cards(session, devices) -> dict:
    """Each device's card values that the process parameters reach, as ngspice set them."""
    out = {}
    for device, model in devices:
        inst = f"m.x1.{device.lower()}.m{model}"
        rc = session.ng.command(f"showmod {inst} : " + " ".join(CARD))
        lines = session.ng.take_lines()
        values = {w[0]: float(w[1]) for w in (ln.split() for ln in lines)
                  if len(w) == 2 and w[0] in CARD}
        if rc or len(values) != len(CARD):
            raise SimulationError(f"showmod of {device} failed: {lines[-3:]}")
        values["delvto"] = printed(session, f"print @{inst}[delvto]")[f"@{inst}[delvto]"]
        out[device] = values
    return out


def entry(session, th, info, arc) -> dict:
    """cell_rise and cell_fall at the entry, or the error of each edge that failed."""
    state = arc.states[0]
    out = {}
    for in_edge in ("rise", "fall"):
        p = Point(arc.related_pin, arc.pin, state.values, state.sense, SLEW, LOAD, in_edge)
        table = "cell_rise" if p.out_edge == "rise" else "cell_fall"
        try:
            out[table] = simulate_point(session, th, info.inputs, p)["delay"]
        except (SimulationError, measure.MeasureError) as exc:
            out[table] = {"error": str(exc).splitlines()[0]}
    return out


def run_cell(cfg, kit, th, vdd, name, samples, seed) -> dict:
    info = load_cells()[name]
    arc = derive_arcs(name, info.inputs, info.function)[0]
    netlist = ROOT / "cells" / f"{name}.spice"
    devices = [(w[0], w[5]) for w in map(str.split, open(netlist)) if w and w[0][0] in "Xx"]

    # nominal (section tt, MC_PR_SWITCH = 0)
    deck = arc_deck(info, cfg, kit_include(kit, cfg.model_section), vdd)
    s = Session(deck, f"{name} nominal")
    try:
        nominal = entry(s, th, info, arc)
        nominal_cards = cards(s, devices)
    finally:
        s.close()

    # section mc (MC_PR_SWITCH = 1, MC_MM_SWITCH = 0)
    NgSpice.get().command(f"setseed {seed}")
    rows = []
    s = Session(arc_deck(info, cfg, kit_include(kit, "mc"), vdd), f"{name} mc")
    try:
        for k in range(samples):
            # a reset parses the deck again, so every AGAUSS reference draws anew and every
            # alter must be sent again
            if k:
                try:
                    s.command("reset")
                except SimulationError as exc:
                    rows.append({"sample": k, "error": str(exc).splitlines()[0]})
                    continue
                s.alters.clear()
            rows.append({"sample": k, **entry(s, th, info, arc), "cards": cards(s, devices)})
    finally:
        s.close()
    return {"nominal": nominal, "nominal_cards": nominal_cards, "samples": rows,
            "devices": [d for d, _ in devices], "arc": arc.key,
            "in_edge": {("cell_rise" if arc.out_edge(e) == "rise" else "cell_fall"): e
                        for e in ("rise", "fall")}}


def summary(result: dict) -> dict:
    out = {}
    for table in ("cell_rise", "cell_fall"):
        ok = [r[table] for r in result["samples"] if isinstance(r.get(table), float)]
        failed = [{"sample": r["sample"], "error": r.get("error") or r[table]["error"]}
                  for r in result["samples"] if not isinstance(r.get(table), float)]
        out[table] = {"in_edge": result["in_edge"][table],
                      "nominal": result["nominal"][table], "n": len(ok),
                      "mean": float(np.mean(ok)), "sd": float(np.std(ok, ddof=1)),
                      "failed": failed}
    drawn = [r["cards"] for r in result["samples"] if "cards" in r]
    nominal = result["nominal_cards"]
    out["moved"] = sorted({p for c in drawn for d in c for p in c[d]
                           if c[d][p] != nominal[d][p]})
    offsets = {"polycd": lambda d, c: nominal[d]["lint"] - c[d]["lint"],
               "activecd": lambda d, c: c[d]["wint"] - nominal[d]["wint"]}
    for name, offset in offsets.items():
        x = np.array([[offset(d, c) for d in result["devices"]] for c in drawn])
        corr = np.corrcoef(x, rowvar=False)
        off = corr[~np.eye(len(corr), dtype=bool)]
        out[name] = {"sd_per_device": [float(v) for v in x.std(axis=0, ddof=1)],
                     "corr_mean": float(off.mean()), "corr_max_abs": float(np.abs(off).max())}
    return out


def lambda_mc(cfg, kit, name: str, only=None) -> dict:
    """SIFTA's own Monte Carlo at the entry (one λ draw a sample, the configuration's seed):
    every parameter drawn, or only those named in `only` with the rest at nominal."""
    from sifta import montecarlo as M
    from sifta.runner import Runner
    from sifta.params import listed_cell_files, read_params
    params = read_params(kit, cfg.model_section, listed_cell_files())
    z = M.draws(cfg.mc_samples, len(params), cfg.mc_seed)
    if only is not None:
        z = z * np.array([p.name in only for p in params], dtype=float)
    info = load_cells()[name]
    arc = derive_arcs(name, info.inputs, info.function)[0]
    tgts = [M.Target(0, name, arc.key, "", table, arc_in, 4, 0, SLEW, LOAD, arc.states[0].when,
                     0.0, {})
            for table, arc_in in (("cell_rise", next(e for e in ("rise", "fall")
                                                      if arc.out_edge(e) == "rise")),
                                  ("cell_fall", next(e for e in ("rise", "fall")
                                                      if arc.out_edge(e) == "fall")))]
    work = WORK / "lambda"
    runner = Runner(cfg, 2, kit, work, run_root=work, params=params)
    values, failed = M.run_samples(runner, tgts, M.states(params, z), f"λ {name}")
    if failed:
        raise SimulationError("; ".join(failed.values()))
    return {t.tbl: {"mean": float(np.mean(values[i])), "sd": M.sample_sigma(values[i])}
            for i, t in enumerate(tgts)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--config", default=str(ROOT / "configs" / "sky130_tt.toml"))
    ap.add_argument("--samples", type=int, default=200)
    ap.add_argument("--seed", type=int, default=SEED)
    a = ap.parse_args(argv)
    os.environ["OMP_NUM_THREADS"] = "1"
    start = time.time()

    ref = reference(a.seed)
    print(f"agauss reference deck ({REFERENCE.relative_to(ROOT)}), ngspice setseed {a.seed}")
    for k, row in enumerate(ref):
        print(f"  {'load' if k == 0 else 'reset'}: " + "  ".join(f"{n} = {v:.6g}"
                                                             for n, v in row.items()))

    cfg = load_config(a.config)
    kit, header = check_config(cfg)
    vdd = header.vdd
    th = measure.Thresholds(header, vdd)
    report = {"seed": a.seed, "samples": a.samples, "config": cfg.name, "slew": SLEW,
              "load": LOAD, "full_ramp": {e: th.full_ramp(SLEW, e) for e in ("rise", "fall")},
              "reference": ref, "cells": {}}
    for name in CELLS:
        result = run_cell(cfg, kit, th, vdd, name, a.samples, a.seed)
        report["cells"][name] = {**result, "summary": summary(result)}

    print(f"\nkit Monte Carlo, section mc, {a.samples} samples, ngspice setseed {a.seed}, "
          f"{cfg.name}, slew {SLEW * 1e9:g} ns, load {LOAD * 1e15:g} fF (ps)")
    print(f"  {'cell':24} {'table':10} {'input':6} {'nominal':>9} {'mean':>9} {'sd':>8} "
          f"{'n':>4} failed")
    for name, c in report["cells"].items():
        for table in ("cell_rise", "cell_fall"):
            f = c["summary"][table]
            nom = f["nominal"]
            nom = f"{nom * 1e12:9.3f}" if isinstance(nom, float) else f"{'failed':>9}"
            print(f"  {name:24} {table:10} {f['in_edge']:6} {nom} {f['mean'] * 1e12:9.3f} "
                  f"{f['sd'] * 1e12:8.3f} {f['n']:4d} {len(f['failed'])}")
    print("  card offsets (nm): sd per device, mean and largest |correlation| between devices")
    for name, c in report["cells"].items():
        moved = ", ".join(c["summary"]["moved"])
        print(f"  {name:24} card values moved from nominal: {moved}")
    for name, c in report["cells"].items():
        for p in ("polycd", "activecd"):
            f = c["summary"][p]
            sd = " ".join(f"{v * 1e9:.3f}" for v in f["sd_per_device"])
            print(f"  {name:24} sw_{p:9} sd {sd}  corr {f['corr_mean']:+.3f} "
                  f"max {f['corr_max_abs']:.3f}")

    print(f"\nSIFTA's λ Monte Carlo at the same entry, {cfg.mc_samples} samples, PCG64 seed "
          f"{cfg.mc_seed} (ps): every λ parameter, then only sw_polycd and sw_activecd")
    report["lambda"] = {}
    for name in CELLS:
        full = lambda_mc(cfg, kit, name)
        two = lambda_mc(cfg, kit, name, only=("sw_polycd", "sw_activecd"))
        report["lambda"][name] = {"seed": cfg.mc_seed, "all": full, "polycd_activecd": two}
        for table in ("cell_rise", "cell_fall"):
            print(f"  {name:24} {table:10} all λ: mean {full[table]['mean'] * 1e12:9.3f} sd "
                  f"{full[table]['sd'] * 1e12:8.3f}   polycd, activecd: mean "
                  f"{two[table]['mean'] * 1e12:9.3f} sd {two[table]['sd'] * 1e12:8.3f}")

    report["wall_s"] = time.time() - start
    atomic_write(REPORT, json.dumps(report, indent=1) + "\n")
    print(f"\nwall time {report['wall_s']:.1f} s; {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
