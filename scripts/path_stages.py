"""Each chain of the path check rerun at nominal λ with its inner nets saved, against the
stage model of `sifta path`: each stage's input slew and delay both ways, and the path totals.
Run: build/venv/bin/python scripts/path_stages.py [CONFIG ...] (default sky130_tt, sky130_ss)."""
from __future__ import annotations

import math
import os
import sys
import tempfile
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


class StagesError(RuntimeError):
    """A stage or path that cannot be compared: it names why."""


def number(x, what: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise StagesError(f"{what}: {x!r} is not a number")
    return float(x)


def chain_stages(sts: list, arrival: dict, slew: dict) -> dict:
    """{stage: (input slew, delay)} in the chain, from each net's arrival and slew. An arc
    into a max whose input is not the later one has no delay of its own (None)."""
    later = {}
    for st in sts:
        t = arrival[st.in_net]
        if st.out_net not in later or t > arrival[later[st.out_net].in_net]:
            later[st.out_net] = st
    return {st: (slew[st.in_net], arrival[st.out_net] - arrival[st.in_net]
                 if later[st.out_net] is st else None) for st in sts}


def differences(trail: list, chain: dict, model: dict, chain_total: float,
                model_total: float) -> list:
    """chain - model of each stage of a path, checked to add up to the path's own."""
    out = []
    for st in trail:
        if st not in model:
            raise StagesError(f"{st.label()}: no stage entry")
        if chain.get(st, (None, None))[1] is None:
            raise StagesError(f"{st.label()}: not timed in the chain")
        out.append(number(chain[st][1], st.label()) - number(model[st][1], st.label()))
    if abs(sum(out) - (chain_total - model_total)) > 1e-15:
        raise StagesError(f"stage differences add to {sum(out) * 1e12:.4f} ps, the path's "
                          f"to {(chain_total - model_total) * 1e12:.4f} ps")
    return out


def rerun(session, th, chain, run, moving: dict) -> tuple:
    """({net: arrival}, {net: slew}) of every switching net in one edge's transient."""
    from sifta.chain import run_edge
    nets = tuple(n for n in moving if n != chain.input)
    r = run_edge(session, th, chain.input, nets,
                 replace(run, out_edges=tuple((n, moving[n]) for n in nets)))
    arrival = {chain.input: 0.0, **{n: number(r[f"delay_{n}"], f"{n} delay") for n in nets}}
    slew = {chain.input: chain.slew, **{n: number(r[f"slew_{n}"], f"{n} slew") for n in nets}}
    return arrival, slew


def corner(config: str, work: Path) -> list:
    from sifta.cache import RunCache
    from sifta.chain import EDGES, _node, chain_deck, edge_run, stages
    from sifta.config import load_config
    from sifta.liberty import nominal_groups, pin_capacitances
    from sifta.measure import MeasureError
    from sifta.ngspice import SimulationError
    from sifta.path import arrival as path_arrival
    from sifta.path import chain_facts, chain_key, measure_stages, nominal_state, plan_edges, setup
    from sifta.runner import Runner
    from sifta.session import Session

    cfg = load_config(config)
    kit, params, infos, chains = setup(cfg)
    cache = ROOT / "build" / "cache" / f"{cfg.name}.sqlite"
    library = ROOT / "build" / "lib" / f"{cfg.library}.lib"
    for f in (cache, library):
        if not f.is_file():
            raise StagesError(f"{f} not found (make sample writes it)")
    runner = Runner(cfg, 1, kit, work, run_root=work, params=params, cache=RunCache(cache))
    runner.cache_only = True
    th = runner.th
    for e in EDGES:
        if th.input_level(e) != th.output_level(e):
            raise StagesError(f"{e} input and output thresholds differ, so a net's arrival "
                              "cannot serve both as a stage's output and the next's input")

    # stage model at the balancing loads
    tables = nominal_groups(library, cfg.library)
    caps = pin_capacitances(library, cfg.library)
    plan, loads = plan_edges(chains, infos, tables, caps)
    forms = measure_stages(runner, plan, infos, caps)
    var = np.array([p.sigma ** 2 for p in params])
    runs, moves = {}, {}
    for (name, edge), sfs in forms.items():
        _, moves[(name, edge)], _ = stages(chains[name], infos, edge)
        runs[(name, edge)] = edge_run(th, chains[name], edge, loads[(name, edge)],
                                      [(sf.slew, sf.load, sf.stage.in_edge) for sf in sfs],
                                      moves[(name, edge)])

    out, cpu = [], 0.0
    for name, chain in chains.items():
        deck = chain_deck(chain, infos, cfg, runner.models, runner.vdd)
        facts = chain_facts(runner, deck)
        saves = " ".join(f"v({_node(n)})" for n in (chain.input, *chain.outputs))
        inner = [n for n in sorted(set().union(*(moves[(name, e)] for e in EDGES)))
                 if n != chain.input and n not in chain.outputs]
        if f".save {saves}\n" not in deck:
            raise StagesError(f"{name}: no line '.save {saves}' in the chain deck")
        deck = deck.replace(f".save {saves}\n",
                            f".save {saves} {' '.join(f'v({_node(n)})' for n in inner)}\n")
        session = Session(deck, f"{name} with inner nets")
        session.set_params(dict(nominal_state(params)))
        for edge in EDGES:
            sfs = forms[(name, edge)]
            t0 = time.process_time()
            try:
                arr_at, slew_at = rerun(session, th, chain, runs[(name, edge)], moves[(name, edge)])
            except (SimulationError, MeasureError) as exc:
                raise StagesError(f"{cfg.name} {name} {edge}: chain run failed: {exc}") from None
            cpu += time.process_time() - t0
            rows = chain_stages([sf.stage for sf in sfs], arr_at, slew_at)
            model = {sf.stage: (number(sf.slew, sf.label()),
                                number(sf.entry.x0["delay"], sf.label())) for sf in sfs}
            loads_text = ", ".join(f"{o} {c * 1e15:.3f} fF" for o, c in loads[(name, edge)].items())
            out += [f"{cfg.name} {name} {edge} (output loads {loads_text}; ps)",
                    f"  {'stage':<46} {'slew chain':>10} {'slew model':>10} "
                    f"{'delay chain':>11} {'delay model':>11} {'chain-model':>11}"]
            for sf in sfs:
                (s, d), (ms, md) = rows[sf.stage], model[sf.stage]
                timed = (f"{d * 1e12:11.3f} {md * 1e12:11.3f} {(d - md) * 1e12:+11.3f}"
                         if d is not None else f"{'-':>11} {md * 1e12:11.3f} {'-':>11}")
                out.append(f"  {sf.stage.label():<46} {s * 1e12:10.3f} {ms * 1e12:10.3f} {timed}")
            arr = path_arrival(chain, sfs, params, var)
            for o, trail, f in arr.paths:
                via = " ".join(sf.stage.inst for sf in trail)
                if any(rows[sf.stage][1] is None for sf in trail):
                    out.append(f"  path to {o} via {via}: model {f.c * 1e12:.3f} ps, the "
                               "earlier input of a max in the chain")
                    continue
                diff = differences([sf.stage for sf in trail], rows, model, arr_at[o], f.c)
                out.append(f"  path to {o} via {via}: chain {arr_at[o] * 1e12:.3f} ps, model "
                           f"{f.c * 1e12:.3f} ps, chain-model {sum(diff) * 1e12:+.3f} ps "
                           f"({100 * sum(diff) / arr_at[o]:+.2f}%)")
            # the rerun must reproduce sifta path's own nominal run of the deck as committed
            key = chain_key(facts, runs[(name, edge)], dict(nominal_state(params)))
            held = runner.cache.get_many([key]).get(key)
            if held is None:
                raise StagesError(f"{cfg.name} {name} {edge}: no nominal chain run in {cache}")
            for o in chain.outputs:
                was = number(held[f"delay_{o}"], f"cached delay of {o}")
                if abs(arr_at[o] - was) > 1e-15:
                    raise StagesError(f"{cfg.name} {name} {edge}: {o} at {arr_at[o] * 1e12:.4f} "
                                      f"ps, sifta path's nominal run {was * 1e12:.4f} ps")
            end = max(arr_at[o] for o in chain.outputs)
            out.append(f"  endpoint: chain {end * 1e12:.3f} ps (as sifta path's nominal run), "
                       f"later path in the model {max(f.c for _, _, f in arr.paths) * 1e12:.3f} "
                       f"ps, SSTA mean {arr.mean * 1e12:.3f} ps")
        session.close()
    out.append(f"{cfg.name}: {cpu:.1f} s of CPU in the chain runs")
    return out


def main(argv=None) -> int:
    os.environ["OMP_NUM_THREADS"] = "1"
    configs = (argv if argv is not None else sys.argv[1:]) or [
        str(ROOT / "configs" / "sky130_tt.toml"), str(ROOT / "configs" / "sky130_ss.toml")]
    t0 = time.time()
    for config in configs:
        try:
            with tempfile.TemporaryDirectory(prefix="path_stages_") as work:
                lines = corner(config, Path(work))
        except (RuntimeError, ValueError, KeyError) as exc:
            why = f"no value {exc}" if isinstance(exc, KeyError) else str(exc)
            print(f"path_stages: {config}: {why}", file=sys.stderr)
            return 1
        print("\n".join(lines), flush=True)
    print(f"{time.time() - t0:.1f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
