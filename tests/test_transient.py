"""The transient settings' measured effect on delay and slew (docs/method.md, section
"Transient settings"): the max step at STEP_DIV = 25 against a step four times finer,
at the four corners of inv_1's grid at tt. Run with -s to print the figures."""
import pytest

import sifta.characterize as ch
from sifta import measure
from sifta.cells import load_cells
from sifta.config import check_config, load_config
from sifta.functions import derive_arcs
from sifta.session import Session

from conftest import ROOT

INV = "sky130_fd_sc_hd__inv_1"


def test_step_effect(tmp_path, monkeypatch):
    cfg = load_config(ROOT / "configs" / "sky130_tt.toml")
    kit, header = check_config(cfg)
    models = kit.model_include(cfg.model_section, tmp_path)
    info = load_cells()[INV]
    th = measure.Thresholds(header, header.vdd)
    st = derive_arcs(INV, info.inputs, info.function)[0].states[0]
    s = Session(ch.arc_deck(info, cfg, models, header.vdd), "inv")
    worst = {"delay": 0.0, "slew": 0.0}
    try:
        for slew in (0.01e-9, 1.5e-9):
            for load in (0.5e-15, 181.284e-15):
                for edge in ("rise", "fall"):
                    p = ch.Point("A", "Y", st.values, st.sense, slew, load, edge)
                    monkeypatch.setattr(ch, "STEP_DIV", 25)
                    a = ch.simulate_point(s, th, info.inputs, p)
                    monkeypatch.setattr(ch, "STEP_DIV", 100)
                    b = ch.simulate_point(s, th, info.inputs, p)
                    for k in worst:
                        d = abs(a[k] - b[k])
                        worst[k] = max(worst[k], d)
                        print(f"slew {slew*1e12:7.1f} ps load {load*1e15:7.2f} fF {edge:4s} "
                              f"{k:5s} {a[k]*1e12:9.4f} ps, finer step {b[k]*1e12:9.4f} ps, "
                              f"diff {d*1e12:.4f} ps")
    finally:
        s.close()
    print(f"worst difference: delay {worst['delay']*1e12:.4f} ps, slew {worst['slew']*1e12:.4f} ps")
    # a tenth of the 2 ps floor of the arc bound
    assert worst["delay"] < 0.2e-12
    assert worst["slew"] < 0.2e-12
