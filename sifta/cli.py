"""python -m sifta SUBCOMMAND: cells, grid, characterize, liberty."""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from .cells import CellError, load_cells, main_cells
from .characterize import (ROOT, CharacterizeError, Runner, characterize, decide_grid,
                           fingerprint, grid_left_out, load_grid, write_grid)
from .config import ConfigError, load_config
from .functions import FunctionError
from .kit import Kit, KitError
from .liberty import LibertyError, read_results, write_library
from .measure import MeasureError
from .ngspice import SimulationError
from .workers import default_jobs

ERRORS = (KitError, ConfigError, CellError, CharacterizeError, LibertyError,
          SimulationError, FunctionError, MeasureError)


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


def _lib_path(cfg) -> Path:
    return ROOT / "build" / "lib" / f"{cfg.library}.lib"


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
    # The library holds only cells characterised by this command: the earlier one goes
    # before any run, so a failed run never leaves it standing.
    _lib_path(cfg).unlink(missing_ok=True)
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
    return _report_left_out(cfg, left)


def _report_left_out(cfg, left: dict) -> int:
    """Name each cell left out and each of its arcs with the reason; 1 when any."""
    for cell, why in sorted(left.items()):
        for line in why:        # each reason names its cell
            print(f"left out of {cfg.library}: {line}", file=sys.stderr)
    if left:
        print(f"{cfg.library}: {len(left)} cell(s) left out: {', '.join(sorted(left))}",
              file=sys.stderr)
    return 1 if left else 0


def write_lib(cfg, kit, header, cells, results: list) -> Path:
    note = (f"{cfg.library}: written by python -m sifta from configuration "
            f"{Path(cfg.path).name}; tables from SIFTA's own ngspice runs")
    path = write_library(_lib_path(cfg), header, cfg.library, results, cells, kit, note)
    print(f"wrote {path.relative_to(ROOT)} ({len(results)} cells)")
    return path


def cmd_liberty(args) -> int:
    """Rewrite the library from the result files, refusing any whose fingerprint is not
    today's (another netlist, grid, configuration or simulation code)."""
    cfg = load_config(args.config)
    kit = Kit(cfg.kit)
    header = kit.header(cfg.corner)
    cells = load_cells()
    grid = load_grid()
    _lib_path(cfg).unlink(missing_ok=True)
    results, left = [], {}
    found = {r["cell"]: r for r in read_results(_char_dir(cfg))}
    for name, info in cells.items():
        r = found.get(name)
        if r is None:
            left[name] = [f"{name}: no result in {_char_dir(cfg).relative_to(ROOT)}"]
        elif r.get("fingerprint") != fingerprint(cfg, info, grid):
            left[name] = [f"{name}: its result is from another netlist, grid, configuration or "
                          "code (fingerprint differs); characterise it again"]
        else:
            results.append(r)
    if results:
        write_lib(cfg, kit, header, cells, results)
    return _report_left_out(cfg, left)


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
    p = sub.add_parser("liberty", help="rewrite the library from the results")
    p.add_argument("config")
    p.set_defaults(fn=cmd_liberty)
    args = ap.parse_args(argv)
    try:
        return args.fn(args)
    except ERRORS as exc:
        print(f"sifta: error: {str(exc).splitlines()[0]}", file=sys.stderr)
        return 2
