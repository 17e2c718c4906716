"""einvp_1's three-state runs at tt (SIFTA method, "Three-state output"): Z's own
capacitance against a second simulation, the load convention on one table entry, the
enable's pre-charged start and the disable's refusals. Run with -s to print the figures."""
import dataclasses

import numpy as np
import pytest

from sifta import measure
from sifta.cells import load_cells
from sifta.config import check_config, load_config
from sifta.functions import cell_arcs
from sifta.point import simulate_point
from sifta.runner import arc_deck, key_points, zcap_points
from sifta.session import Session

from conftest import ROOT

EINVP = "sky130_fd_sc_hd__einvp_1"


# libngspice holds one current circuit, so each test loads its own deck
@pytest.fixture
def tt(tmp_path):
    cfg = load_config(ROOT / "configs" / "sky130_tt.toml")
    kit, header = check_config(cfg)
    models = kit.model_include(cfg.model_section, tmp_path / "models")
    info = load_cells()[EINVP]
    th = measure.Thresholds(header, header.vdd)
    s = Session(arc_deck(info, cfg, models, header.vdd), EINVP)
    # Z's own capacitance as the characteriser measures it (zcap points)
    caps = {"rise": [], "fall": []}
    zero = {"Z": 0.0}
    for p in zcap_points(info):
        caps[p.in_edge].append(simulate_point(s, th, info.inputs, p, tri=zero)["capacitance"])
    own = {e: float(np.mean(v)) for e, v in caps.items()}
    yield cfg, header, models, info, th, s, own
    s.close()


def _arcs(info):
    return {a.key: a for a in cell_arcs(info)}


def test_own_capacitance_against_a_current_source(tt, tmp_path):
    # second route: TE low, a 10 uA source charges Z from 0 V; C = I t / V at 0.9 VDD
    cfg, header, models, info, th, einvp, own = tt
    einvp.close()
    vdd = header.vdd
    deck = (f"* einvp_1 Z charged by a current source (tests/test_tristate_cell.py)\n"
            f".include {models}\n.include {ROOT / 'cells' / (EINVP + '.spice')}\n"
            f"VPWR vpwr 0 {vdd}\nVGND vgnd 0 0\nV_A in_a 0 0\nV_TE in_te 0 0\n"
            f"I_Z 0 z pwl(0 0 10p 0 11p 10u 1 10u)\n"
            f"X1 in_a in_te vgnd vgnd vpwr vpwr z {EINVP}\n.ic v(z)=0\n"
            f".options {cfg.options}\n.temp {cfg.temperature}\n.save v(z)\n.end\n")
    s = Session(deck, "einvp_1 current source")
    try:
        w = s.tran(0.5e-12, 1e-9, ["v(z)"])
    finally:
        s.close()
    t90 = measure.crossing(w["time"], w["v(z)"], 0.9 * vdd, "rise", net="v(z)")
    # 10 uA from 10.5 ps on average (the 1 ps ramp)
    c = 10e-6 * (t90 - 10.5e-12) / (0.9 * vdd)
    print(f"Z's own capacitance at tt: {own['rise'] * 1e15:.4f} fF rising, "
          f"{own['fall'] * 1e15:.4f} fF falling (charge over swing); current source to "
          f"0.9 VDD {c * 1e15:.4f} fF")
    assert own["rise"] == pytest.approx(c, rel=0.05)
    # unequal edges in the mean that the library writes, either order
    assert min(own.values()) < 0.5 * (own["rise"] + own["fall"]) < max(own.values())


def test_load_convention_on_one_entry(tt):
    # A->Z, rising A, slew 122.5 ps, index 2.4537 fF (the grid's first load): the table's
    # run puts index - C_Z on the deck; C_Z is the mean of both edges
    cfg, header, models, info, th, s, own = tt
    c_z = 0.5 * (own["rise"] + own["fall"])
    index = 2.4537e-15
    (_, p), = key_points(_arcs(info)["A->Z"], 0.122474e-9, index, "rise")
    table = simulate_point(s, th, info.inputs, p, tri={"Z": c_z})
    # the same run with the capacitor written out: 2.4537 - 1.42 fF, about 1.03 fF
    external = index - c_z
    assert 0.9e-15 < external < 1.2e-15
    direct = simulate_point(s, th, info.inputs, dataclasses.replace(p, load=external),
                               tri={"Z": 0.0})
    # and with the index itself on the deck (the other convention)
    other = simulate_point(s, th, info.inputs, p, tri={"Z": 0.0})
    print(f"A->Z fall at 122.5 ps, index 2.4537 fF: table run {table['delay'] * 1e12:.3f} ps, "
          f"capacitor {external * 1e15:.4f} fF {direct['delay'] * 1e12:.3f} ps, capacitor "
          f"2.4537 fF {other['delay'] * 1e12:.3f} ps")
    assert table["delay"] == pytest.approx(direct["delay"], abs=1e-15)
    assert other["delay"] - table["delay"] > 2e-12
    # an index below Z's own capacitance cannot be run
    with pytest.raises(measure.MeasureError, match="below Z's own capacitance"):
        simulate_point(s, th, info.inputs, dataclasses.replace(p, load=0.5 * c_z),
                          tri={"Z": c_z})


@pytest.mark.parametrize("key", ["rise", "fall"])
def test_enable_starts_at_the_other_rail(tt, key):
    cfg, header, models, info, th, s, own = tt
    (_, p), = key_points(_arcs(info)["TE->Z(enable)"], 0.122474e-9, 5.84188e-15, key)
    r = simulate_point(s, th, info.inputs, p, tri={"Z": own["rise"]}, waves=True)
    z = r["waves"]["out"]
    start = 0.0 if p.out_edge == "rise" else header.vdd
    assert p.in_edge == "rise" and abs(z[0] - start) < 1e-3
    assert abs(z[-1] - (header.vdd - start)) < 0.02 * header.vdd
    assert r["delay"] > 0


def test_disable_refuses_the_driven_rail_and_a_bad_hold(tt):
    cfg, header, models, info, th, s, own = tt
    (_, p), = key_points(_arcs(info)["TE->Z(disable)"], 0.122474e-9, 0.0, "fall")
    tri = {"Z": own["rise"]}
    r = simulate_point(s, th, info.inputs, p, tri=tri)
    assert r["delay"] > 0 and abs(r["i0"]) > 10e-6
    # A high drives Z low: held at 0 V (a hold of 0) there is no driver current
    with pytest.raises(measure.MeasureError, match="not inside"):
        simulate_point(s, th, info.inputs, dataclasses.replace(p, hold=0.0), tri=tri)
    with pytest.raises(measure.MeasureError, match="no driver current"):
        simulate_point(s, th, info.inputs, dataclasses.replace(p, hold=1e-7), tri=tri)
    with pytest.raises(measure.MeasureError, match="route"):
        simulate_point(s, th, info.inputs, dataclasses.replace(p, route="pin"), tri=tri)
    with pytest.raises(measure.MeasureError, match="not a three-state output"):
        simulate_point(s, th, info.inputs, p, tri={})


def test_own_capacitance_at_tight_reltol(tt, tmp_path):
    # the reltol pair's configuration: every zcap run ends (a linear ramp's end failed
    # three of four with "timestep too small"), and the charge is the same
    cfg, header, models, info, th, s, own = tt
    s.close()
    tight = load_config(ROOT / "configs" / "sky130_tt_reltol.toml")
    assert tight.options == "reltol=1e-4" and cfg.options == "reltol=1e-3"
    s = Session(arc_deck(info, tight, models, header.vdd), EINVP + " reltol")
    caps = {"rise": [], "fall": []}
    try:
        for p in zcap_points(info):
            r = simulate_point(s, th, info.inputs, p, tri={"Z": 0.0})
            caps[p.in_edge].append(r["capacitance"])
    finally:
        s.close()
    for edge, values in caps.items():
        assert len(values) == 2
        assert float(np.mean(values)) == pytest.approx(own[edge], rel=5e-4)


def test_eased_ramp():
    from sifta.point import eased_ramp
    pts = eased_ramp(1.8, 0.0, 20e-12, 160e-12, segments=4)
    assert pts[0] == (0.0, 1.8) and pts[-1] == (1.0, 0.0)
    assert pts[1] == (20e-12, 1.8) and pts[-2][0] == pytest.approx(180e-12)
    assert pts[-2][1] == pytest.approx(0.0, abs=1e-15)
    # the middle point at half the swing, and the steps fall monotonically
    assert pts[3] == (pytest.approx(100e-12), pytest.approx(0.9))
    assert all(b[1] <= a[1] and b[0] > a[0] for a, b in zip(pts, pts[1:]))
