"""einvp_1's disable timed on the current of a source holding Z, at the driven rail and
at VDD/2 (SIFTA method, "Three-state disable: the driver current before the edge"); run
with -s to print the figures."""
import numpy as np

from sifta import measure
from sifta.cells import generate
from sifta.kit import Kit, work_dir
from sifta.session import Session

CELL = "sky130_fd_sc_hd__einvp_1"
CORNER, SECTION = "tt_025C_1v80", "tt"
LEAD, RAMP = 50e-12, 100e-12       # TE holds VDD for LEAD, then falls to 0 in RAMP
STEP, STOP = 1e-12, 1e-9           # max step, stop time of each transient

DECK = """\
* einvp_1 disable: Z held by an ideal source, TE falling (tests/test_disable_current.py)
.include {models}
.include {cell_file}
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
V_A in_a 0 0
V_TE in_te 0 pwl(0 {vdd} {t0} {vdd} {t1} 0 1 0)
V_Z out_z 0 {vdd}
X1 in_a in_te vgnd vgnd vpwr vpwr out_z {cell}
.options reltol=1e-3
.temp {temp}
.save v(in_te) i(v_z) i(vpwr) i(vgnd)
.end
"""


def _run(session, a, z, step=STEP):
    """One transient with A and Z's hold at the given levels: the saved vectors."""
    session.alter("v_a", a)
    session.alter("v_z", z)
    return session.tran(step, STOP, ["v(in_te)", "i(v_z)", "i(vpwr)", "i(vgnd)"])


def _ten_percent(w, te_level):
    """(TE's threshold time, the time i(v_z) falls to 10% of its value before the
    edge); a MissingCrossing is not caught, so it fails the test."""
    t, i = w["time"], w["i(v_z)"]
    i0 = float(np.interp(LEAD, t, i))
    t_te = measure.crossing(t, w["v(in_te)"], te_level, "fall", net="v(in_te)")
    t10 = measure.crossing(t, i / i0, 0.1, "fall", after=t_te, net="i(v_z)/i0")
    return t_te, t10


def test_disable_current(tmp_path):
    kit = Kit()
    header = kit.header(CORNER)
    vdd, temp = header.vdd, header.temperature
    th = measure.Thresholds(header, vdd)
    te_level = th.input_level("fall")
    cell_file = tmp_path / f"{CELL}.spice"
    cell_file.write_text(generate(CELL, kit))
    models = kit.model_include(SECTION, work_dir(tmp_path / "work"))
    deck = DECK.format(models=models, cell_file=cell_file, vdd=vdd, t0=LEAD,
                       t1=LEAD + RAMP, cell=CELL, temp=temp)
    s = Session(deck, "einvp_1 disable")
    try:
        # edge name, A, the rail Z is driven to, sign of i(v_z) at VDD/2 (ngspice's
        # source current flows from + through the source: the cell pushing current
        # into Z is a positive current)
        for edge, a, rail, sign in (("Z driven high", 0.0, vdd, 1.0),
                                    ("Z driven low", vdd, 0.0, -1.0)):
            before = {}
            for hold in (rail, vdd / 2):
                w = _run(s, a, hold)
                t, i = w["time"], w["i(v_z)"]
                i0 = float(np.interp(LEAD, t, i))
                # the current before the edge is the DC operating point: flat up to LEAD
                assert np.isclose(i[0], i0, rtol=1e-2, atol=0.0), (edge, hold, i[0], i0)
                before[hold] = i0
                line = (f"{edge}, Z held at {hold:.2f} V: i(v_z) before TE's edge "
                        f"{i0:.4e} A")
                if hold == vdd / 2:
                    t_te, t10 = _ten_percent(w, te_level)
                    after = np.abs(i[t > t10] / i0)
                    line += (f"; TE {te_level:.2f} V at {t_te * 1e12:.2f} ps, 10% at "
                             f"{t10 * 1e12:.2f} ps: {(t10 - t_te) * 1e12:.2f} ps; "
                             f"i(v_z) at {STOP * 1e9:g} ns {i[-1]:.4e} A")
                    assert t10 > t_te
                    # falls and stays below 10% to the end of the run
                    assert after.max() < 0.1, (edge, after.max())
                    # a second route to the same current: the supply that drives Z
                    # (VPWR when Z is driven high, VGND when low) carries it, with the
                    # opposite sign; within 1% (catches a factor 2 or a swapped rail)
                    supply = "i(vpwr)" if rail == vdd else "i(vgnd)"
                    i_supply = -float(np.interp(LEAD, t, w[supply]))
                    assert abs(i_supply - i0) <= 0.01 * abs(i0), (edge, i_supply, i0)
                    # a second simulation of the delay: a step four times finer moves
                    # it by at most 0.2 ps (SIFTA method, "Transient settings")
                    t_te4, t10_4 = _ten_percent(_run(s, a, hold, STEP / 4), te_level)
                    d, d4 = t10 - t_te, t10_4 - t_te4
                    assert abs(d - d4) <= 0.2e-12, (edge, d, d4)
                    line += (f"; {supply} {-i_supply:.4e} A; at a 4x finer step "
                             f"{d4 * 1e12:.2f} ps")
                print(line)
            i_half, i_rail = before[vdd / 2], before[rail]
            # at VDD/2 a real driver current of the expected sign
            assert sign * i_half > 10e-6, (edge, i_half)
            # at the driven rail: leakage, below 1e-3 of the VDD/2 current
            assert abs(i_rail) < 1e-3 * abs(i_half), (edge, i_rail, i_half)
            print(f"{edge}: |i at rail| / |i at VDD/2| = {abs(i_rail) / abs(i_half):.3g}")
    finally:
        s.close()
