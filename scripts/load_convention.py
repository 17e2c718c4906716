"""The three-state load convention measured both ways (SIFTA method, "Three-state
output (einvp_1)"): einvp_1 with its deck's external capacitor at index - C_Z and at
the index, each in a library with inv_1, under signoff's arcs check and the tristate
bench's load half. Output in build/convention/.

    build/venv/bin/python scripts/load_convention.py [--jobs N] [--corners tt ss]
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sifta import external  # noqa: E402
from sifta.cells import load_cells  # noqa: E402
from sifta.characterize import characterize  # noqa: E402
from sifta.grid import load_grid  # noqa: E402
from sifta.runner import Runner  # noqa: E402
from sifta.config import load_config  # noqa: E402
from sifta.liberty import write_library  # noqa: E402

CELLS = ("sky130_fd_sc_hd__einvp_1", "sky130_fd_sc_hd__inv_1")
OUT = ROOT / "build" / "convention"
TIMEOUT = 600   # s; signoff's arcs check and the bench's load half each take seconds


class IndexRunner(Runner):
    """The other convention: the deck's external capacitor is the table's index."""

    def tri(self, info, points) -> dict:
        return {o: 0.0 for o in super().tri(info, points)}


def build(convention: str, corner: str, jobs: int) -> Path:
    cfg = load_config(ROOT / "configs" / f"sky130_{corner}.toml")
    cells = {k: v for k, v in load_cells().items() if k in CELLS}
    runner_class = IndexRunner if convention == "index" else Runner
    runner = runner_class(cfg, jobs, None, OUT / "work", run_root=OUT / "run" / cfg.name)
    folder = OUT / convention
    results, left = characterize(runner, cells, load_grid(), folder / "char" / cfg.name)
    if left:
        raise SystemExit(f"{convention} {corner}: left out: {left}")
    note = (f"{cfg.library}: einvp_1 with the deck's external load at "
            f"{'the index' if convention == 'index' else 'index - C_Z'} "
            f"(scripts/load_convention.py), and inv_1")
    return write_library(folder / f"{cfg.library}.lib", runner.header, cfg.library,
                         list(results.values()), cells, runner.kit, note, title=cfg.library)


def signoff_arcs(convention: str, libs: dict) -> dict:
    name = f"convention_{convention}"
    conf = OUT / convention / f"{name}.toml"
    lines = ['include = "signoff/sifta.limits.toml"']
    for corner, lib in libs.items():
        lines += ["[[corner]]", f'name = "{corner}"', f'lib = ["{lib.relative_to(ROOT)}"]']
    lines += ["[library]", f"cells = {json.dumps(list(CELLS))}", 'netlist = "cells/{cell}.spice"']
    conf.write_text("\n".join(lines) + "\n")
    logs = ROOT / "build" / "signoff" / name
    path = logs / "report.json"
    path.unlink(missing_ok=True)
    argv = ["signoff", "run", str(conf.relative_to(ROOT)), "--only", "arcs"]
    r = external.run(argv, TIMEOUT, what=" ".join(argv), log=logs, cwd=ROOT)
    if not path.is_file():
        raise SystemExit(f"{' '.join(argv)} exited {r.returncode} with no {path}: "
                         f"{(r.stderr.strip() or r.stdout.strip()).splitlines()[-1:]}")
    report = json.loads(path.read_text())
    return {i["name"]: (i["status"], i["text"]) for i in report["checks"]["arcs"]["items"]}


def load_bench(corner: str, lib: Path) -> str:
    argv = [sys.executable, "-m", "sifta.checks.tristate", "--corner", corner,
            "--library", str(lib), "--only", "load"]
    log = lib.parent / f"tristate_{corner}.txt"
    r = external.run(argv, TIMEOUT, what=f"tristate bench ({' '.join(argv[1:])})", cwd=ROOT)
    log.write_text(r.stdout + r.stderr)
    figure = [ln for ln in r.stdout.splitlines() if ln.startswith("load_over_bound = ")]
    if r.returncode not in (0, 1) or not figure:
        return f"bench failed (exit {r.returncode}): {r.stderr.strip().splitlines()[-1:]}"
    return figure[0]


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--corners", nargs="+", default=["tt", "ss"])
    args = ap.parse_args()
    try:
        measure(args)
    except external.ExternalError as exc:
        raise SystemExit(f"load_convention: {exc}") from None
    return 0


def measure(args) -> None:
    for convention in ("less_own", "index"):
        libs = {k: build(convention, k, args.jobs) for k in args.corners}
        items = signoff_arcs(convention, libs)
        einvp = {k: v for k, v in items.items() if k.startswith(CELLS[0]) and "/capacitance/" not in k}
        fails = {k: v for k, v in einvp.items() if v[0] != "pass"}
        print(f"{convention}: signoff arcs on einvp_1 delay and slew items: "
              f"{len(einvp) - len(fails)} of {len(einvp)} pass")
        for k, (_, text) in sorted(fails.items()):
            print(f"  fail {k}: {text}")
        for corner, lib in libs.items():
            print(f"{convention} {corner}: tristate bench {load_bench(corner, lib)}")


if __name__ == "__main__":
    sys.exit(main())
