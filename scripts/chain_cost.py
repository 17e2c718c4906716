"""CPU a chain run of the path check at nominal, and its path delay, each chain and edge
(SIFTA method, "Path check"): python scripts/chain_cost.py tt|ss [repeats]."""
import os
import sys
import time

from sifta import measure
from sifta.cells import load_cells
from sifta.chain import EDGES, chain_deck, edge_run, read_chains, run_edge, stages
from sifta.config import check_config, load_config
from sifta.runner import ROOT
from sifta.session import Session


def main():
    os.environ["OMP_NUM_THREADS"] = "1"
    corner = sys.argv[1]
    repeats = int(sys.argv[2]) if len(sys.argv) > 2 else 3
    cfg = load_config(ROOT / "configs" / f"sky130_{corner}.toml")
    kit, header = check_config(cfg)
    models = kit.model_include(cfg.model_section, None)
    th = measure.Thresholds(header, header.vdd)
    infos = load_cells()
    for chain in read_chains(ROOT / cfg.path_chains, infos).values():
        session = Session(chain_deck(chain, infos, cfg, models, header.vdd), chain.name)
        for edge in EDGES:
            sts, moving, _ = stages(chain, infos, edge)
            # the cells' step rule at each stage's input edge; 40 ps and 3 fF inside
            ops = [(chain.slew if st.in_net == chain.input else 40e-12, 3e-15, st.in_edge)
                   for st in sts]
            run = edge_run(th, chain, edge, chain.loads, ops, moving)
            t0 = time.process_time()
            for _ in range(repeats):
                r = run_edge(session, th, chain.input, chain.outputs, run)
            cpu = (time.process_time() - t0) / repeats
            delay = max(r[f"delay_{o}"] for o in chain.outputs)
            print(f"{cfg.name} {chain.name} {edge}: step {run.step * 1e12:.3f} ps, stopped at "
                  f"{r['end'] * 1e12:.1f} ps, {cpu:.3f} s of CPU a run; path delay at "
                  f"nominal {delay * 1e12:.3f} ps (fixed loads only)")
        session.close()


if __name__ == "__main__":
    main()
