"""python -m sifta SUBCOMMAND: cells, grid, characterize, liberty, params, sensitivities, mc,
path, drift."""
from __future__ import annotations

import argparse
import re
import sys
import time
from pathlib import Path

from .cells import CellError, load_cells, main_cells
from .characterize import characterize, fingerprint
from .config import ConfigError, load_config
from .functions import FunctionError
from .grid import decide_grid, grid_left_out, load_grid, write_grid
from .kit import Kit, KitError
from .liberty import LibertyError, read_results, same_cell_groups, write_library
from .measure import MeasureError
from .ngspice import SimulationError
from .runner import ROOT, CharacterizeError, Runner
from .workers import default_jobs

ERRORS = (KitError, ConfigError, CellError, CharacterizeError, LibertyError,
          SimulationError, FunctionError, MeasureError)


def _late_errors() -> tuple:
    """Errors of the modules that the later subcommands import."""
    from .cache import CacheError
    from .checks.affine import AffineError
    from .drift import DriftError
    from .lvf import LvfError
    from .montecarlo import MonteCarloError
    from .params import ParamsError
    from .path import PathError
    from .sensitivity import SensitivityError
    from .store import StoreError
    from .targets import TargetError
    return (AffineError, CacheError, DriftError, LvfError, MonteCarloError, ParamsError,
            PathError, SensitivityError, StoreError, TargetError)


def _select(cells: dict, names) -> dict:
    if not names:
        return cells
    out = {}
    for n in names:
        full = n if n.startswith("sky130_fd_sc_hd__") else f"sky130_fd_sc_hd__{n}"
        if full not in cells:
            raise CellError(f"unknown cell {n!r} (cells/cells.toml lists "
                            f"{', '.join(sorted(cells))})")
        out[full] = cells[full]
    return out


def _char_dir(cfg) -> Path:
    return ROOT / "build" / "char" / cfg.name


def _lib_name(cfg, lvf: bool = False) -> str:
    return cfg.library + ("_lvf" if lvf else "")


def _lib_path(cfg, lvf: bool = False) -> Path:
    return ROOT / "build" / "lib" / f"{_lib_name(cfg, lvf)}.lib"


def _remove_libs(cfg) -> None:
    """Both libraries of the configuration go before any run, so a failed run never
    leaves an earlier one standing."""
    for lvf in (False, True):
        _lib_path(cfg, lvf).unlink(missing_ok=True)


def cmd_cells(args) -> int:
    return main_cells(check=args.check)


def cmd_grid(args) -> int:
    cfgs = [load_config(p) for p in args.configs]
    cells = _select(load_cells(), args.cells)
    kit = Kit(cfgs[0].kit)
    runners = [Runner(c, args.jobs, kit, args.work) for c in cfgs]
    grid = decide_grid(runners, cells, kit)
    path = ROOT / "configs" / "grid.toml"
    if args.cells and path.is_file():
        old = load_grid(path)
        old.update(grid)
        grid = old
    write_grid(grid, path, "python -m sifta grid " + " ".join(args.configs),
               [c.name for c in cfgs])
    print(f"wrote {path.relative_to(ROOT)}")
    left = grid_left_out(grid)
    for cell, key, why in left:
        print(f"left out by the grid rule: {cell} {key}: {why}")
    return 1 if left else 0


def cmd_characterize(args) -> int:
    cfg = load_config(args.config)
    cells = _select(load_cells(), args.cells or cfg.cells)
    grid = load_grid()
    runner = Runner(cfg, args.jobs, None, args.work)
    for name in cells:          # every kit fact the writer needs, before any run
        runner.kit.area(name)
    _remove_libs(cfg)
    t0 = time.time()
    results, left = characterize(runner, cells, grid, _char_dir(cfg))
    print(f"characterize {cfg.name}: {runner.runs} runs, {runner.loads} loads, "
          f"{time.time() - t0:.1f} s wall")
    unnamed = sorted(set(load_cells()) - set(cells))
    if unnamed:
        print(f"{cfg.library}: not asked of this run ({'--cells' if args.cells else cfg.path}): "
              f"{', '.join(unnamed)}")
    if results:
        write_lib(cfg, runner.kit, runner.header, cells, list(results.values()))
    return _report_left_out(cfg.library, left)


def _report_left_out(library: str, left: dict) -> int:
    """Name each cell left out and each of its arcs with the reason; 1 when any."""
    for cell, why in sorted(left.items()):
        for line in why:        # each reason names its cell
            print(f"left out of {library}: {line}", file=sys.stderr)
    if left:
        print(f"{library}: {len(left)} cell(s) left out: {', '.join(sorted(left))}",
              file=sys.stderr)
    return 1 if left else 0


def write_lib(cfg, kit, header, cells, results: list, lvf: dict | None = None) -> Path:
    """The nominal library, or with lvf the LVF library, of the configuration."""
    name = _lib_name(cfg, lvf is not None)
    note = (f"{name}: written by python -m sifta from configuration "
            f"{Path(cfg.path).name}; tables from SIFTA's own ngspice runs")
    if lvf is not None:
        note += "; LVF sigma = sqrt(s' Sigma s) from the store of its sensitivities"
    path = write_library(_lib_path(cfg, lvf is not None), header, cfg.library, results, cells,
                         kit, note, lvf, title=name)
    print(f"wrote {_show(path)} ({len(results)} cells)")
    return path


def cmd_liberty(args) -> int:
    """The nominal library from the result files, refusing any result whose fingerprint
    is not today's; with --store, the LVF library too."""
    cfg = load_config(args.config)
    kit = Kit(cfg.kit)
    header = kit.header(cfg.corner)
    cells = _select(load_cells(), args.cells or cfg.cells)
    grid = load_grid()
    _remove_libs(cfg)
    results, left = [], {}
    found = {r["cell"]: r for r in read_results(_char_dir(cfg))}
    for name, info in cells.items():
        r = found.get(name)
        if r is None:
            left[name] = [f"{name}: no result in {_show(_char_dir(cfg))}"]
        elif r.get("fingerprint") != fingerprint(cfg, info, grid):
            left[name] = [f"{name}: its result is from another netlist, grid, configuration or "
                          "code (fingerprint differs); characterise it again"]
        else:
            results.append(r)
    nominal = write_lib(cfg, kit, header, cells, results) if results else None
    rc = _report_left_out(cfg.library, left)
    if not args.store:
        return rc
    lvf, out = store_lvf(cfg, kit, header, results,
                         read_sample_groups(args.sample) if args.sample else None,
                         args.playback, args.montecarlo)
    kept = [r for r in results if r["cell"] not in out]
    if kept:
        built = write_lib(cfg, kit, header, cells, kept, lvf)
        try:
            same_cell_groups(nominal, built)
        except LibertyError:
            built.unlink()
            raise
    for cell in sorted(left):
        print(f"left out of {_lib_name(cfg, True)}: {cell}: left out of {cfg.library}",
              file=sys.stderr)
    rc_lvf = _report_left_out(_lib_name(cfg, True), out)
    if rc_lvf and args.listed:
        rows = listed_cells(Path(args.listed), cfg, "sifta_lvf")
        excused = excused_cells(out, rows)
        for cell in sorted(excused):
            print(f"{_lib_name(cfg, True)}: {cell} left out, listed in {args.listed}",
                  file=sys.stderr)
        rc_lvf = 1 if set(out) - excused else 0
    return rc or rc_lvf


MEASURED_MISSES = ("sensitivities flagged at", "playback missed:", "sigma missed:")


def excused_cells(left: dict, rows: set) -> set:
    """Cells left out of the LVF library that do not fail --listed: listed in rows, and
    left out only for measured misses of the claim (flagged sensitivities, a playback or
    sigma miss); any other reason still fails."""
    return {c for c in set(left) & rows
            if left[c] and all(any(m in w for m in MEASURED_MISSES) for w in left[c])}


def read_sample_groups(path) -> set:
    from .sensitivity import read_sample
    return set(read_sample(Path(path)))


def store_lvf(cfg, kit, header, results: list, wanted, playback=None,
              montecarlo=None) -> tuple[dict, dict]:
    """LVF of the results' timing groups from build/store/CONFIG.sqlite, refusing a store
    of another configuration, netlist, parameter set or code (its fingerprint); with a
    playback file (python -m sifta.checks.affine --out) or a Monte Carlo result (sifta mc)
    of that store, a group that missed there leaves its cell out."""
    from .checks.affine import read_playback
    from .lvf import group_sigmas, library_lvf
    from .montecarlo import read_result
    from .sensitivity import noise_at, today_store
    store = today_store(cfg, _store_path(cfg), kit)
    played = read_playback(Path(playback), store) if playback else None
    sampled = read_result(Path(montecarlo), store, cfg.mc_seed, cfg.mc_samples) \
        if montecarlo else None
    return library_lvf(results, group_sigmas(store), header.time_unit_s, header.cap_unit_f,
                       noise_at, wanted, played, sampled)


def listed_cells(pending: Path, cfg, config: str) -> set:
    """Cells whose absence from one of this configuration's libraries signoff/pending
    lists with a measured reason: key CONFIG:liberty:CELL/CORNER/present (CONFIG sifta for
    the nominal library, sifta_lvf for the LVF one; CORNER the configuration's process,
    tt or ss, or *), reason not 'not built yet'."""
    from .checks.pending import read_rows
    corner = cfg.corner.split("_")[0]
    out = set()
    for key, reason in read_rows(pending):
        parts = key.split(":")
        if len(parts) != 3 or parts[:2] != [config, "liberty"] or \
                reason.startswith("not built yet"):
            continue
        cell, _, rest = parts[2].partition("/")
        if rest in (f"{corner}/present", "*/present"):
            out.add(cell)
    return out


def cmd_mc(args) -> int:
    from .montecarlo import main_mc
    return main_mc(args)


def cmd_path(args) -> int:
    from .path import main_path
    return main_path(args)


def cmd_drift(args) -> int:
    from .drift import main_drift
    return main_drift(args)


def cmd_params(args) -> int:
    from .params import main_params
    return main_params(args.config)


def _store_path(cfg) -> Path:
    return ROOT / "build" / "store" / f"{cfg.name}.sqlite"


def cmd_sensitivities(args) -> int:
    """x0 and s of every entry of the cells' arcs (or of the sample's whole timing
    groups), into build/store/CONFIG.sqlite, with a short report."""
    from .cache import RunCache
    from .params import listed_cell_files, read_params
    from .sensitivity import read_sample, sensitivities
    cfg = load_config(args.config)
    every = load_cells()
    groups = read_sample(args.sample) if args.sample else None
    names = args.cells or ([c for c, _ in groups] if groups else cfg.cells)
    cells = _select(every, list(dict.fromkeys(names)))
    grid = load_grid()
    kit = Kit(cfg.kit)
    params = read_params(kit, cfg.model_section, listed_cell_files())
    store = _store_path(cfg)
    store.unlink(missing_ok=True)       # a failed command never leaves an earlier store
    cache = RunCache(ROOT / "build" / "cache" / f"{cfg.name}.sqlite")
    runner = Runner(cfg, args.jobs, kit, args.work, params=params, cache=cache)
    runner.cache_only = args.cached
    t0 = time.time()
    result = sensitivities(runner, cells, grid, groups)
    what = (f"sample {args.sample}" if groups else "cells " + ", ".join(sorted(cells)))
    print(f"sensitivities {cfg.name}: {result.runs} runs, {result.hits} from the run cache, "
          f"{runner.loads} loads, {time.time() - t0:.1f} s wall, {result.cpu:.0f} CPU-s, "
          f"{len(result.entries)} entries ({what})")
    listed = listed_flags(Path(args.listed)) if args.listed else None
    made_by = {"command": " ".join(["sifta"] + args.argv),
               "date": time.strftime("%Y-%m-%d %H:%M:%S UTC", time.gmtime()),
               "runs": result.runs, "from_cache": result.hits, "cpu_s": round(result.cpu, 1)}
    return finish_sensitivities(cfg, runner, cells, result, what, store,
                                ROOT / "build" / "report" / cfg.name / "sensitivities.md",
                                listed=listed, made_by=made_by)


def listed_flags(pending: Path) -> dict:
    """{(cell, arc key): reason} of the rows of signoff/pending that list an arc's
    flagged sensitivities: key 'arc:CELL/ARC', reason holding 'sensitivities flagged at
    CONFIG'."""
    from .checks.pending import read_rows
    out = {}
    for key, reason in read_rows(pending):
        if key.startswith("arc:") and "sensitivities flagged at " in reason:
            cell, _, arc = key[len("arc:"):].partition("/")
            out[(cell, arc)] = reason
    return out


def listed_at(listed: dict, name: str) -> dict:
    """The rows of listed_flags that name configuration `name` whole (a row flagged at
    sky130_tt_reltol is not one of sky130_tt)."""
    at = re.compile(rf"flagged at {re.escape(name)}(?!\w)")
    return {k: r for k, r in listed.items() if at.search(r)}


def finish_sensitivities(cfg, runner, cells: dict, result, what: str, store: Path,
                         report_path: Path, err=None, listed: dict | None = None,
                         made_by: dict | None = None) -> int:
    """Write the store and the report of a sensitivities run; 1 when a cell was left
    out (a failed run) or an entry flagged, each named on standard error (a flagged one
    with its D values). With `listed` (listed_flags of signoff/pending), a flagged entry
    of an arc whose row names this configuration is reported as listed and does not
    fail; such a row under which nothing is flagged any more fails, as no longer true."""
    from .sensitivity import report, store_config, store_rows
    from .store import write_store
    err = err or sys.stderr
    done = {c: i for c, i in cells.items() if c not in result.failed}
    entries, sens = store_rows(result, runner.params)
    if entries:
        write_store(store, store_config(runner, done), entries, sens, made_by)
        print(f"wrote {_show(store)} ({len(entries)} table entries)")
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(report(result, runner, what))
    print(f"wrote {_show(report_path)}")
    rc = 0
    for cell, why in sorted(result.failed.items()):
        for line in why:
            print(f"sensitivities {cfg.name}: left out: {line}", file=err)
        rc = 1
    listed = listed_at(listed or {}, cfg.name)
    flagged_arcs = set()
    for e, pname, q in result.flagged():
        D = e.D[(pname, q)]
        known = (e.cell, e.arc.key) in listed
        flagged_arcs.add((e.cell, e.arc.key))
        note = " (listed in signoff/pending)" if known else ""
        print(f"sensitivities {cfg.name}: flagged{note}: "
              f"{e.label()} {e.tables()[q]} {pname}: σ·D "
              + ", ".join(f"{h:g}σ: {d * 1e12:.4g} ps" for h, d in sorted(D.items())),
              file=err)
        if not known:
            rc = 1
    ran = {(e.cell, e.arc.key) for e in result.entries}
    for arc in sorted(set(listed) & ran - flagged_arcs):
        print(f"sensitivities {cfg.name}: signoff/pending lists flagged sensitivities of "
              f"{arc[0]} {arc[1]} at {cfg.name}, and none is flagged: the row is no longer "
              f"true", file=err)
        rc = 1
    if not entries:
        print(f"sensitivities {cfg.name}: no entry to store", file=err)
        rc = 1
    return rc


def _show(path: Path) -> str:
    try:
        return str(Path(path).relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="sifta")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("cells", help="write cells/CELL.spice from the kit's widths")
    p.add_argument("--check", action="store_true", help="regenerate and fail on any difference")
    p.set_defaults(fn=cmd_cells)
    for name, fn, many in (("grid", cmd_grid, True), ("characterize", cmd_characterize, False)):
        p = sub.add_parser(name)
        if many:
            p.add_argument("configs", nargs="+")
        else:
            p.add_argument("config")
        p.add_argument("--jobs", type=int, default=default_jobs())
        p.add_argument("--cells", nargs="*", default=None)
        p.add_argument("--work", default=None, help="work folder outside the repository")
        p.set_defaults(fn=fn)
    p = sub.add_parser("liberty", help="the nominal library, and with --store the LVF one, "
                                       "from the results")
    p.add_argument("config")
    p.add_argument("--cells", nargs="*", default=None,
                   help="the cells to write (default: the configuration's)")
    p.add_argument("--store", action="store_true",
                   help="also the LVF library, sigma tables from build/store/CONFIG.sqlite")
    p.add_argument("--sample", default=None,
                   help="only the sample's groups need sigma (configs/ci_sample.toml)")
    p.add_argument("--listed", default=None,
                   help="signoff/pending: cells left out of the LVF library for a measured "
                        "miss and listed there do not fail the command")
    p.add_argument("--playback", default=None,
                   help="the affine bench's per-group verdict (--out) for this store: a "
                        "group whose playback missed leaves its cell out")
    p.add_argument("--montecarlo", default=None,
                   help="sifta mc's result for this store: a group whose sigma missed, or "
                        "whose runs failed, leaves its cell out")
    p.set_defaults(fn=cmd_liberty)
    p = sub.add_parser("mc", help="Monte Carlo of the λ model on the LVF library's groups")
    p.add_argument("config")
    p.add_argument("--groups", choices=("sample", "all"), default="sample",
                   help="the sample's groups (CI) or every group of the store (make lib), "
                        "each only where the LVF library gives it sigma tables")
    p.add_argument("--sample", default=str(ROOT / "configs" / "ci_sample.toml"))
    p.add_argument("--library", default=None, help="default build/lib/LIBRARY_lvf.lib")
    p.add_argument("--out", default=None, help="default build/report/CONFIG/montecarlo.json")
    p.add_argument("--seed", type=int, default=None,
                   help="another PCG64 seed for a review draw (a score, not a gate; default "
                        "the configuration's)")
    p.add_argument("--jobs", type=int, default=default_jobs())
    p.add_argument("--work", default=None, help="work folder outside the repository")
    p.set_defaults(fn=cmd_mc)
    p = sub.add_parser("path", help="the path check: affine arrivals through the chains "
                       "against Monte Carlo of the chains at transistor level")
    p.add_argument("config")
    p.add_argument("--library", default=None, help="default build/lib/LIBRARY.lib (nominal)")
    p.add_argument("--out", default=None, help="default build/report/CONFIG/path.json")
    p.add_argument("--cached", action="store_true",
                   help="from the run cache only: a run not held there is an error")
    p.add_argument("--jobs", type=int, default=default_jobs())
    p.add_argument("--work", default=None, help="work folder outside the repository")
    p.set_defaults(fn=cmd_path)
    p = sub.add_parser("drift", help="what moved between two stores: entries paired by "
                                     "values, a report with histograms")
    p.add_argument("a", help="the reference store (build/store/CONFIG.sqlite)")
    p.add_argument("b", help="the store compared with it")
    p.add_argument("--out", default=str(ROOT / "build" / "report" / "drift"),
                   help="the report's folder (default build/report/drift)")
    p.set_defaults(fn=cmd_drift)
    p = sub.add_parser("params", help="print λ as the kit states it")
    p.add_argument("config")
    p.set_defaults(fn=cmd_params)
    p = sub.add_parser("sensitivities", help="x0 and s on the base grid, into the store")
    p.add_argument("config")
    p.add_argument("--jobs", type=int, default=default_jobs())
    p.add_argument("--cells", nargs="*", default=None)
    p.add_argument("--sample", default=None, help="whole timing groups (configs/ci_sample.toml)")
    p.add_argument("--listed", default=None,
                   help="signoff/pending: flagged arcs listed there at this configuration "
                        "do not fail the command")
    p.add_argument("--cached", action="store_true",
                   help="re-fit from the run cache only: a point not held there is an error")
    p.add_argument("--work", default=None, help="work folder outside the repository")
    p.set_defaults(fn=cmd_sensitivities)
    args = ap.parse_args(argv)
    args.argv = list(sys.argv[1:] if argv is None else argv)
    try:
        return args.fn(args)
    except ERRORS + _late_errors() as exc:
        print(f"sifta: error: {str(exc).splitlines()[0]}", file=sys.stderr)
        return 2
