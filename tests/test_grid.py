"""The committed grid (configs/grid.toml): one grid for every corner, inside the
intersection of the shipped index ranges (finding L4), at most 4 added points an axis;
and the refinement rule just inside and just past half the arc bound."""
import pytest

from sifta.cells import load_cells
from sifta.characterize import BOUND_ABS, interp_miss, load_grid, logspace, shipped_ranges
from sifta.functions import derive_arcs
from sifta.kit import Kit

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


def test_grid_covers_every_arc_inside_both_corners():
    grid = load_grid()
    kit = Kit()
    for name, info in load_cells().items():
        for arc in derive_arcs(name, info.inputs, info.function):
            g = grid[name][arc.key]
            s_lo, s_hi, l_lo, l_hi = shipped_ranges(kit, CORNERS, name, arc.related_pin)
            assert s_lo <= min(g["slews"]) and max(g["slews"]) <= s_hi * (1 + 1e-6)
            assert l_lo <= min(g["loads"]) and max(g["loads"]) <= l_hi * (1 + 1e-6)
            assert set(logspace(s_lo, s_hi)) <= set(g["slews"])
            assert set(logspace(l_lo, l_hi)) <= set(g["loads"])
            assert len(g["added_slews"]) <= 4 and len(g["added_loads"]) <= 4
            assert g["slews"] == sorted(g["slews"]) and g["loads"] == sorted(g["loads"])
            # an interval whose recorded miss is over 1 has its midpoint added
            for k, m in enumerate(g["worst_slew_interval_miss"]):
                lo = sorted(set(logspace(s_lo, s_hi)))
                inside = [s for s in g["added_slews"] if lo[k] < s < lo[k + 1]]
                assert (m > 1) == bool(inside)


def test_interp_miss_limits():
    # midpoint of 10 ps and 20 ps interpolates to 15 ps; half the bound is 1 ps (2 ps floor)
    assert interp_miss(15e-12 + 0.999e-12, 10e-12, 20e-12, 0.5) < 1
    assert interp_miss(15e-12 + 1.001e-12, 10e-12, 20e-12, 0.5) > 1
    assert interp_miss(15e-12 - 1.001e-12, 10e-12, 20e-12, 0.5) > 1
    # at 100 ps, half the bound is 2.5 ps (5%)
    assert interp_miss(100e-12, 97.6e-12, 97.6e-12, 0.5) < 1
    assert interp_miss(100e-12, 97.4e-12, 97.4e-12, 0.5) > 1
    assert BOUND_ABS == pytest.approx(2e-12)
