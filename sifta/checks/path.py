"""Bench `path`: affine arrivals through the chains against Monte Carlo of the chains at
transistor level, read from the run cache, with OpenSTA's statistical path beside them;
with --sta, OpenSTA's timed paths on the nominal library against the chains' runs at
nominal λ (SIFTA method, "Path check"). Exit 2 when it cannot run; a miss exits 0, or 1
with --strict."""
from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def figures(figs: list) -> dict:
    """{figure name: value}: the worst mean, sigma and paired sigma error over the chains
    and edges with a Monte Carlo."""
    from ..path import worst
    return {"mean_error_pct": worst(figs, key=lambda f: f.mean_error_pct).mean_error_pct,
            "sigma_error_pct": worst(figs, key=lambda f: f.sigma_error_pct).sigma_error_pct,
            "paired_sigma_error_pct":
                worst(figs, key=lambda f: f.paired_sigma_pct).paired_sigma_pct}


BOUNDS = {"mean_error_pct": 10.0, "sigma_error_pct": 10.0, "paired_sigma_error_pct": 5.0,
          "sta_error_pct": 10.0}


def misses(worst: dict) -> list:
    """The figures above their bound."""
    return [n for n, v in worst.items() if v > BOUNDS[n]]


@dataclass
class StaFigure:
    chain: str
    edge: str
    sta: float           # OpenSTA's path delay (s)
    spice: float         # the chain's own deck at nominal λ (s)
    through: str
    written: float | None = None   # the written deck's path delay (s)

    @property
    def error_pct(self) -> float:
        from ..path import error_pct
        return error_pct(self.sta, self.spice)

    @property
    def written_pct(self) -> float | None:
        from ..path import error_pct
        return None if self.written is None else error_pct(self.written, self.spice)


def sta_worst(figs: list) -> "StaFigure":
    """The chain and edge of the largest OpenSTA error; the first of equals."""
    from ..path import PathError
    if not figs:
        raise PathError("no chain to compare with OpenSTA")
    best = figs[0]
    for f in figs[1:]:
        if f.error_pct > best.error_pct:
            best = f
    return best


def written_miss(figs: list) -> list:
    """The written decks further than WRITTEN_PCT from the chain's own deck."""
    from .pathsta import WRITTEN_PCT
    return [f for f in figs if f.written is not None and f.written_pct > WRITTEN_PCT]


def sta_figures(cfg, res, chains: dict, infos: dict, lib: Path, work: Path, runner) -> list:
    """[StaFigure] of every chain and edge: OpenSTA's nominal path (sta/path.tcl) on lib
    against the chain's run at nominal λ, and for a chain that asks for it the deck that
    write_path_spice writes, run by the ngspice program."""
    from ..chain import EDGES
    from .pathsta import (PATH_SCRIPT, SUBCKTS, StaError, check_edges, parse_report,
                           latest, run_sta, run_written, sdc_text, written_deck)
    out = []
    work.mkdir(parents=True, exist_ok=True)
    for name, chain in chains.items():
        for edge in EDGES:
            sdc = work / f"{name}_{edge}.sdc"
            sdc.write_text(sdc_text(chain, edge, res.loads[(name, edge)], cfg.name))
            extra = {}
            if chain.written_deck:
                prefix = work / f"{name}_{edge}"
                for old in work.glob(f"{name}_{edge}_*"):
                    old.unlink()
                extra = {"SPICE": str(prefix), "SUBCKTS": str(SUBCKTS),
                         "MODELS": str(runner.models)}
            text = run_sta(PATH_SCRIPT, lib, chain, sdc, edge, extra)
            paths = parse_report(text, chain, edge)
            check_edges(paths, chain, infos, edge)
            late = latest(paths)
            fig = StaFigure(name, edge, late.arrival, res.nominal[(name, edge)],
                            f"{' '.join(late.through)} to {late.output}")
            if chain.written_deck:
                decks = sorted(work.glob(f"{name}_{edge}_*.sp"))
                if len(decks) != 1:
                    raise StaError(f"write_path_spice wrote {len(decks)} decks for {name} "
                                   f"{edge}, not one")
                o = chain.outputs[0]
                run = res.edge_runs[(name, edge)]
                deck = decks[0].with_name(decks[0].stem + "_run.sp")
                deck.write_text(written_deck(
                    decks[0].read_text(), o, late.edge, edge, chain.input,
                    res.loads[(name, edge)][o], runner.th, cfg.temperature,
                    cfg.options or "", run.step))
                fig.written = run_written(deck)
            out.append(fig)
    return out


def sta_lines(cfg, figs: list) -> list:
    from .pathsta import WRITTEN_PCT
    out = []
    for f in figs:
        out.append(f"path_sta {cfg.name}: {f.chain} {f.edge}: OpenSTA {f.sta * 1e12:.3f} ps "
                   f"(through {f.through}), ngspice at nominal λ {f.spice * 1e12:.3f} ps, "
                   f"error {f.error_pct:.3f}% (bound {BOUNDS['sta_error_pct']:g}%)")
        if f.written is not None:
            out.append(f"path_sta {cfg.name}: {f.chain} {f.edge}: the deck of "
                       f"write_path_spice in ngspice {f.written * 1e12:.3f} ps, "
                       f"{f.written_pct:.3f}% from the chain's own deck (at most "
                       f"{WRITTEN_PCT:g}%)")
    return out


def pocv_lines(cfg, res, chains: dict, infos: dict, lvf: Path, work: Path, params) -> list:
    """OpenSTA's statistical path sigma (sta/ssta.tcl) of each chain and edge on an LVF
    library beside SSTA's and the Monte Carlo's, or the arcs that carry no sigma there."""
    import numpy as np

    from ..chain import EDGES, stages
    from ..liberty import sigma_groups
    from ..path import independent_sigma
    from .pathsta import SSTA_SCRIPT, lacking_sigma, parse_pocv, run_sta, sdc_text
    from ..path import PathError
    if not lvf.is_file():
        raise PathError(f"{lvf} is missing, so OpenSTA's statistical path cannot be shown")
    out = []
    sigma = sigma_groups(lvf, f"{cfg.library}_lvf")
    mc = {(f.chain, f.edge): f for f in res.figures}
    work.mkdir(parents=True, exist_ok=True)
    var = np.array([q.sigma ** 2 for q in params])
    for name, chain in chains.items():
        for edge in EDGES:
            arr = res.arrivals[(name, edge)]
            indep = independent_sigma(arr, params, var)
            out.append(f"pocv {cfg.name}: {name} {edge}: SSTA σ {arr.sigma * 1e12:.3f} ps; its "
                       f"stages' delay σ as independent {indep * 1e12:.3f} ps (ratio "
                       f"{indep / arr.sigma:.4f})")
            lack = lacking_sigma(chain, infos, edge, sigma)
            if lack:
                out.append(f"pocv {cfg.name}: {name} {edge}: not run: {len(lack)} arc(s) "
                           f"without ocv_sigma in {lvf.name}: {'; '.join(lack)}")
                continue
            sdc = work / f"{name}_{edge}.sdc"
            sdc.write_text(sdc_text(chain, edge, res.loads[(name, edge)], cfg.name))
            got = parse_pocv(run_sta(SSTA_SCRIPT, lvf, chain, sdc, edge), chain)
            _, moving, _ = stages(chain, infos, edge)
            o = max(chain.outputs, key=lambda x: got[x][moving[x]][0])
            mean, sd = got[o][moving[o]]
            f = mc.get((name, edge))
            line = (f"pocv {cfg.name}: {name} {edge}: OpenSTA (independent arcs) mean "
                    f"{mean * 1e12:.3f} ps, σ {sd * 1e12:.3f} ps at {o}; SSTA σ "
                    f"{arr.sigma * 1e12:.3f} ps (OpenSTA/SSTA {sd / arr.sigma:.4f})")
            line += (f"; Monte Carlo σ {f.mc_sigma * 1e12:.3f} ps (OpenSTA/MC "
                     f"{sd / f.mc_sigma:.4f})" if f else "; no Monte Carlo of this chain")
            out.append(line)
    return out


def main(argv=None, out=sys.stdout) -> int:
    from ..chain import ChainError
    from ..path import PathError, fault_margin, report_lines, run_path, setup
    from .pathsta import StaError
    from ..runner import CharacterizeError
    from ..ssta import SstaError
    from .affine import cached_runner, signoff_corner
    ap = argparse.ArgumentParser(prog="python -m sifta.checks.path")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    ap.add_argument("--library", default=None, help="default build/lib/LIBRARY.lib (nominal)")
    ap.add_argument("--lvf", default=None, help="the LVF library of OpenSTA's statistical "
                    "path, default build/lib/LIBRARY_lvf.lib")
    ap.add_argument("--cache", default=None, help="default build/cache/CONFIG.sqlite")
    ap.add_argument("--sta", action="store_true", help="OpenSTA's timed paths on the "
                    "nominal library (spec row path_sta) in place of the Monte Carlo figures")
    ap.add_argument("--strict", action="store_true", help="exit 1 on a miss")
    args = ap.parse_args(argv)
    try:
        cfg, kit, _ = signoff_corner(args.corner)
        kit, params, infos, chains = setup(cfg, kit)
        lib = Path(args.library) if args.library else ROOT / "build" / "lib" / f"{cfg.library}.lib"
        runner = cached_runner(cfg, kit, params, args.cache, "path", "chain runs (sifta path)",
                               PathError)
        res = run_path(cfg, runner, chains, infos, lib, cfg.path_seed)
        work = runner.run_root / ("sta" if args.sta else "pocv")
        if args.sta:
            sfigs = sta_figures(cfg, res, chains, infos, lib, work, runner)
            worst = {"sta_error_pct": sta_worst(sfigs).error_pct}
            lines = sta_lines(cfg, sfigs)
        else:
            worst = figures(res.figures)
            lvf = Path(args.lvf) if args.lvf else ROOT / "build" / "lib" / f"{cfg.library}_lvf.lib"
            lines = report_lines(res, params) + fault_margin(res, chains, params) + pocv_lines(
                cfg, res, chains, infos, lvf, work, params)
    except (PathError, ChainError, SstaError, CharacterizeError, StaError, OSError, ValueError,
            KeyError, RuntimeError) as exc:
        # RuntimeError holds the kit's, the configuration's and the run cache's errors
        print(f"path: cannot run: {str(exc).splitlines()[0]}", file=sys.stderr)
        return 2
    p = lambda *a: print(*a, file=out)   # noqa: E731
    p(f"path at {cfg.name}: {len(chains)} chains, both edges, "
      + ("OpenSTA on " + str(lib) + " against the chains at nominal λ" if args.sta else
         f"{cfg.path_samples} samples of λ (PCG64, seed {cfg.path_seed}) each")
      + f", read from the run cache ({runner.hits} runs)")
    for line in lines:
        p(line)
    if args.sta:
        bad = written_miss(sfigs)
        if bad:
            for f in bad:
                print(f"path: the written deck of {f.chain} {f.edge} is {f.written_pct:.3f}% "
                      "from the chain's own deck, above 2%", file=sys.stderr)
            return 2
    for name, value in worst.items():
        p(f"{name} = {value:.4f}")
    if args.sta:
        p(f"chains = {len(chains)}")
    else:
        p(f"chains = {sum(c.montecarlo for c in chains.values())}")
        p(f"samples = {cfg.path_samples}")
    miss = misses(worst)
    for n in miss:
        p(f"path: miss: {n} {worst[n]:.4f} is above {BOUNDS[n]:g}")
    return 1 if (miss and args.strict) else 0


if __name__ == "__main__":
    sys.exit(main())
