"""The kit's nfet drain current against sw_polycd near the corner's nominal.

Steps of 0.0625σ; prints only (SIFTA method, "Sensitivities")."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sifta.config import load_config  # noqa: E402
from sifta.kit import Kit  # noqa: E402
from sifta.params import cell_netlists, read_params  # noqa: E402
from sifta.session import Session  # noqa: E402

STEP = 0.0625   # in sigma


def sweep(cfg, bias: float) -> tuple:
    kit = Kit(cfg.kit)
    models = kit.model_include(cfg.model_section, None)
    params = {p.name: p for p in read_params(kit, cfg.model_section, cell_netlists())}
    p = params["sw_polycd"]
    deck = (f"* nfet drain current against sw_polycd\n.include {models}\n"
            f"Vd d 0 {bias}\nVg g 0 {bias}\n"
            "X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            f".temp {cfg.temperature}\n.end\n")
    s = Session(deck, "polycd")
    u = np.arange(-8, 9) * STEP
    ids = []
    try:
        for x in u:
            s.set_params({p.name: p.nominal + x * p.sigma})
            s.command("op")
            v = s.ng.vector("i(vd)")
            if v is None:
                raise SystemExit("no i(vd) after op")
            ids.append(-float(v[0]))
            s.command("destroy all")
    finally:
        s.close()
    return u, np.array(ids), p


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--config", default="tt", choices=["tt", "ss"])
    ap.add_argument("--bias", type=float, nargs="*", default=[0.9, 1.8])
    a = ap.parse_args(argv)
    cfg = load_config(ROOT / "configs" / f"sky130_{a.config}.toml")
    for bias in a.bias:
        u, ids, p = sweep(cfg, bias)
        d = np.diff(ids)
        print(f"{cfg.name}: Vgs = Vds = {bias} V, sw_polycd nominal {p.nominal:g} m, "
              f"sigma {p.sigma:g} m, step {STEP} sigma")
        for k in range(len(u)):
            step = f"{d[k] * 1e9:9.3f} nA to the next" if k < len(d) else ""
            print(f"  u = {u[k]:+.4f} sigma  Id = {ids[k] * 1e6:10.4f} uA  {step}")
        jump = np.abs(np.diff(d))
        k = int(np.argmax(jump))
        print(f"  largest change of the step-to-step change: {jump[k] * 1e9:.3f} nA between "
              f"u = {u[k]:+.4f} and {u[k + 2]:+.4f} sigma (smooth elsewhere: median "
              f"{np.median(jump) * 1e9:.3f} nA)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
