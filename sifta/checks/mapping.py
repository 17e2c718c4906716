"""Bench `mapping`: Yosys maps each design of synth/designs onto a written library and
proves the mapped netlist equal to its RTL (SIFTA method, "Mapping"). Exit 2 when it
cannot run or a Yosys run times out; a failure exits 0 with its figure, or 1 with --strict."""
from __future__ import annotations

import argparse
import json
import os
import shutil
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import external

ROOT = Path(__file__).resolve().parents[2]
DESIGNS = ROOT / "synth" / "designs"
MAP_SCRIPT = ROOT / "synth" / "map.tcl"
PROVE_SCRIPT = ROOT / "synth" / "prove.tcl"
REPORTED = ("sky130_fd_sc_hd__a22oi_1", "sky130_fd_sc_hd__maj3_1")
PROVED = "SAT proof finished - no model found: SUCCESS!"
YOSYS_TIMEOUT = 300.0   # s; a map or a proof takes under a second


class MappingError(RuntimeError):
    """The bench cannot run: it names why."""


@dataclass
class Result:
    """One design's mapping and proof."""
    design: str
    cells: dict = field(default_factory=dict)    # cell type -> count
    failure: str | None = None


def yosys_path() -> str:
    path = shutil.which("yosys")
    if path is None:
        raise MappingError("yosys is not on PATH")
    return path


def yosys(script: Path, env: dict, log: Path) -> str | None:
    """Run a Yosys Tcl script; None when it ends cleanly, else why not. A run past
    YOSYS_TIMEOUT raises external.TimedOut."""
    tmp = log.parent / "tmp"
    tmp.mkdir(parents=True, exist_ok=True)
    log.unlink(missing_ok=True)
    # TMPDIR keeps abc's scratch files and its converted library cache in the work folder
    full = {**os.environ, **env, "TMPDIR": str(tmp)}
    # set TERM=dumb and a wide COLUMNS for yosys-abc. Its readline scrolls the typed line
    # `source TMPDIR/.../abc.script` sideways once it reaches column 79, and yosys then
    # never sees the end of the abc run.
    full.update(TERM="dumb", COLUMNS="8192")
    run = external.run([yosys_path(), "-q", "-c", script, "-l", log], YOSYS_TIMEOUT,
                       what=f"yosys -c {script}", log=log, env=full, stdout=False)
    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = [line.strip() for line in (text + "\n" + run.stderr).splitlines() if "ERROR" in line]
    if run.returncode != 0:
        # abc's own error sits above yosys's bare exit status, an assertion on stderr only
        abc = [line.strip() for line in (text + "\n" + run.stderr).splitlines()
               if line.startswith("ABC: Error") or "Assertion" in line]
        return f"yosys {script.name} exited {run.returncode}: " \
               f"{'; '.join((errors or ['no ERROR line'])[:1] + abc[:1])} (log {log})"
    if errors:
        return f"yosys {script.name}: {errors[0]} (log {log})"
    if not text:
        return f"yosys {script.name} wrote no log {log}"
    return None


def mapped_cells(path: Path, top: str) -> dict:
    """{cell type: count} of the top module of a Yosys JSON netlist."""
    try:
        module = json.loads(path.read_text())["modules"][top]
        return dict(sorted(Counter(c["type"] for c in module["cells"].values()).items()))
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as exc:
        raise MappingError(f"{path}: no mapped netlist of {top}: {exc}") from None


def foreign(cells: dict, library: set) -> list:
    """The cell types of a mapped netlist that the library does not hold ($_AND_ and
    the like among them)."""
    return sorted(t for t in cells if t not in library)


def prove(design: Path, netlist: Path, lib: Path, work: Path) -> str | None:
    """None when Yosys proves the netlist equal to the design's RTL, else why not."""
    top = design.stem
    log = work / f"{top}.prove.log"
    failed = yosys(PROVE_SCRIPT, {"LIB": str(lib), "TOP": top, "DESIGN": str(design),
                                  "NETLIST": str(netlist)}, log)
    if failed:
        return f"proof failed: {failed}"
    if PROVED not in log.read_text(errors="replace"):
        return f"proof not decided: no '{PROVED}' in {log}"
    return None


def run_design(design: Path, lib: Path, library: set, work: Path) -> Result:
    """Map one design (top module named as its file) onto lib, check its cells, and
    prove it."""
    top = design.stem
    result = Result(top)
    work.mkdir(parents=True, exist_ok=True)
    netlist, netjson = work / f"{top}.mapped.v", work / f"{top}.mapped.json"
    for path in (netlist, netjson):
        path.unlink(missing_ok=True)
    failed = yosys(MAP_SCRIPT, {"LIB": str(lib), "TOP": top, "DESIGN": str(design),
                                "NETLIST": str(netlist), "JSON": str(netjson)},
                   work / f"{top}.map.log")
    if failed:
        result.failure = f"mapping failed: {failed}"
        return result
    try:
        result.cells = mapped_cells(netjson, top)
    except MappingError as exc:
        result.failure = f"mapping failed: {exc}"
        return result
    if not result.cells:
        result.failure = "mapping failed: the mapped netlist has no cell"
        return result
    other = foreign(result.cells, library)
    if other:
        result.failure = "cells not in the library: " + ", ".join(other)
        return result
    result.failure = prove(design, netlist, lib, work)
    return result


def figures(results: list) -> dict:
    out = {"failures": sum(1 for r in results if r.failure), "designs": len(results)}
    for cell in REPORTED:
        short = cell.removeprefix("sky130_fd_sc_hd__")
        out[f"uses_{short}"] = int(any(cell in r.cells for r in results))
    return out


def main(argv=None, out=sys.stdout) -> int:
    from .affine import AffineError, corner_config, library_cells
    ap = argparse.ArgumentParser(prog="python -m sifta.checks.mapping")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    ap.add_argument("--lvf", action="store_true", help="the corner's LVF library")
    ap.add_argument("--library", default=None,
                    help="default build/lib/LIBRARY.lib (LIBRARY_lvf.lib with --lvf)")
    ap.add_argument("--designs", default=str(DESIGNS))
    ap.add_argument("--strict", action="store_true", help="exit 1 on a failure")
    args = ap.parse_args(argv)
    try:
        from ..config import load_config
        if args.library:
            lib = Path(args.library)
            corner = args.corner or lib.stem
        else:
            cfg = load_config(corner_config(args.corner))
            lib = ROOT / "build" / "lib" / f"{cfg.library}{'_lvf' if args.lvf else ''}.lib"
            corner = args.corner
        library = library_cells(lib)
        if not library:
            raise MappingError(f"{lib} holds no cell")
        designs = sorted(Path(args.designs).glob("*.v"))
        if not designs:
            raise MappingError(f"no design (*.v) in {args.designs}")
        for script in (MAP_SCRIPT, PROVE_SCRIPT):
            if not script.is_file():
                raise MappingError(f"{script} is missing")
        work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "mapping"
                    / (corner + ("_lvf" if args.lvf else "")))
        work.mkdir(parents=True, exist_ok=True)
        (work / "version.log").unlink(missing_ok=True)
        run = external.run([yosys_path(), "-V"], YOSYS_TIMEOUT, what="yosys -V",
                           log=work / "version.log")
        version = run.stdout.strip()
        if run.returncode != 0 or not version:
            raise MappingError(f"yosys -V exited {run.returncode} with no version")
        shutil.rmtree(work / "tmp", ignore_errors=True)
        results = [run_design(d.resolve(), lib.resolve(), library, work.resolve()) for d in designs]
    except (MappingError, AffineError, external.ExternalError, OSError, ValueError) as exc:
        print(f"mapping: cannot run: {exc}", file=sys.stderr)
        return 2
    figs = figures(results)
    p = lambda *a: print(*a, file=out)   # noqa: E731
    p(f"mapping at {corner}: {lib.name} ({len(library)} cells), {len(designs)} designs of "
      f"{args.designs}, {version}, work in {work}")
    for r in results:
        used = ", ".join(f"{t} {n}" for t, n in r.cells.items()) or "no cell"
        p(f"design {r.design}: {used}; " + (r.failure or "proved equal to the RTL"))
    for key, value in figs.items():
        p(f"{key} = {value}")
    if figs["failures"]:
        p(f"mapping: {figs['failures']} of {figs['designs']} designs failed")
    return 1 if args.strict and figs["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
