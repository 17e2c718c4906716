"""The committed grid (configs/grid.toml): one grid for every corner, inside the
intersection of the shipped index ranges (finding L4), at most 12 added points an axis,
every final interval within half the arc bound, arcs left out standing in
signoff/pending; and the grid rule on synthetic responses (no ngspice): just inside and
just past half the bound, two levels of split, 12 and 13 added points, the worst over
tables in both orders, and bad values."""
import pytest

from conftest import ROOT
from sifta.cells import load_cells
from sifta.config import load_config
from sifta.grid import (BOUND_ABS, MAX_ADDED, GridRefiner, arc_grid, grid_left_out, interp_miss,
                        load_grid, logspace, shipped_ranges, split_points)
from sifta.runner import CharacterizeError
from sifta.functions import cell_arcs
from sifta.kit import Kit

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


def test_grid_covers_every_arc_inside_both_corners():
    grid = load_grid()
    kit = Kit()
    for name, info in load_cells().items():
        for arc in cell_arcs(info):
            g = grid[name][arc.key]
            s_lo, s_hi, l_lo, l_hi = shipped_ranges(kit, CORNERS, name, arc.related_pin)
            base_s, base_l = logspace(s_lo, s_hi), logspace(l_lo, l_hi)
            assert s_lo <= min(g["slews"]) and max(g["slews"]) <= s_hi * (1 + 1e-6)
            assert l_lo <= min(g["loads"]) and max(g["loads"]) <= l_hi * (1 + 1e-6)
            assert set(base_s) <= set(g["slews"]) and set(base_l) <= set(g["loads"])
            assert g["added_slews"] == sorted(set(g["slews"]) - set(base_s))
            assert g["added_loads"] == sorted(set(g["loads"]) - set(base_l))
            assert len(g["added_slews"]) <= MAX_ADDED and len(g["added_loads"]) <= MAX_ADDED
            assert g["slews"] == sorted(g["slews"]) and g["loads"] == sorted(g["loads"])
            if "left_out" in g:
                continue
            # every interval of the final grid was checked, and none misses
            assert len(g["worst_slew_interval_miss"]) == len(g["slews"]) - 1
            assert len(g["worst_load_interval_miss"]) == len(g["loads"]) - 1
            assert max(g["worst_slew_interval_miss"] + g["worst_load_interval_miss"]) <= 1
            # a base interval that missed in the first pass gained points
            for axis, base, added in (("slew", base_s, g["added_slews"]),
                                      ("load", base_l, g["added_loads"])):
                for k, m in enumerate(g[f"first_pass_{axis}_interval_miss"]):
                    if m > 1:
                        assert any(base[k] < x < base[k + 1] for x in added), (name, axis, k)


def test_left_out_arcs_stand_in_pending_and_no_configuration_names_their_cell():
    grid = load_grid()
    pending = (ROOT / "signoff" / "pending").read_text()
    keys = {line.split()[0] for line in pending.splitlines()
            if line.strip() and not line.startswith("#")}
    for cell, key, why in grid_left_out(grid):
        assert f"arc:{cell}/{key}" in keys
        assert f"sifta:liberty:{cell}/*/present" in keys
        for cfg in (ROOT / "configs").glob("sky130_*.toml"):
            assert cell not in load_config(cfg).cells, cfg


def test_interp_miss_limits():
    # midpoint of 10 ps and 20 ps interpolates to 15 ps; half the bound is 1 ps (2 ps floor)
    assert interp_miss(15e-12 + 0.999e-12, 10e-12, 20e-12, 0.5) < 1
    assert interp_miss(15e-12 + 1.001e-12, 10e-12, 20e-12, 0.5) > 1
    assert interp_miss(15e-12 - 1.001e-12, 10e-12, 20e-12, 0.5) > 1
    # at 100 ps, half the bound is 2.5 ps (5%)
    assert interp_miss(100e-12, 97.6e-12, 97.6e-12, 0.5) < 1
    assert interp_miss(100e-12, 97.4e-12, 97.4e-12, 0.5) > 1
    assert BOUND_ABS == pytest.approx(2e-12)


# the rule on synthetic responses (no ngspice)
PS = 1e-12
BASE = [1.0, 2.0, 3.0, 4.0, 5.0]


def _refine(f, slews=BASE, loads=BASE, tables=("x",)):
    """Drive GridRefiner with f(slew, load) in seconds (one value a table) until done."""
    ref = GridRefiner(slews, loads)
    measured = []
    while True:
        need = ref.needed()
        measured.append(len(need))
        ref.add({p: {t: f(*p) * (k + 1) for k, t in enumerate(tables)} for p in need})
        if not ref.step():
            return ref, measured


def _kink(a_ps, at):
    """a |s - at| ps: a kink's midpoint miss falls only as the interval, not its square."""
    return lambda s, c: a_ps * PS * abs(s - at)


def _bend(a_ps, lo, hi):
    """a (s - lo)(hi - s) ps inside [lo, hi], zero elsewhere: on [lo, hi] the midpoint
    misses linear interpolation by a (hi - lo)^2 / 4 ps."""
    return lambda s, c: a_ps * PS * (s - lo) * (hi - s) if lo < s < hi else 0.0


def test_split_points_cut_into_equal_ratios():
    assert split_points(1.0, 4.0, 1.01) == [2.0]                   # n = 2
    assert split_points(1.0, 9.0, 4.0) == [3.0]                    # n = 2 at miss 4
    assert split_points(1.0, 8.0, 4.01) == [2.0, 4.0]              # n = 3 just past 4
    assert split_points(1.0, 16.0, 9.01) == [2.0, 4.0, 8.0]        # n = 4 just past 9


def test_two_levels_of_split():
    # a kink at 3.7: [3, 4] misses 1.5, is cut at 3.4641; [3.4641, 4] still misses
    # (the kink's miss halves, not quarters) and is cut again; then nothing misses
    ref, measured = _refine(_kink(5, 3.7))
    assert ref.left_out is None and ref.passes == 3 and len(measured) == 3
    assert ref.added(0) == [3.4641, 3.72242] and ref.added(1) == []
    assert ref.first_miss[0][2] == pytest.approx(1.5, rel=1e-6)
    assert max(ref.miss[0]) <= 1 and max(ref.miss[1]) <= 1
    rec = ref.record()
    assert rec["passes"] == 3 and rec["slews"] == [1.0, 2.0, 3.0, 3.4641, 3.72242, 4.0, 5.0]
    assert len(rec["worst_slew_interval_miss"]) == 6 and "left_out" not in rec
    assert rec["worst_slew_interval_at"][3] == "x at load 1"


def test_a_big_miss_is_cut_into_more_parts_at_once():
    # [3, 4] misses 10: four parts (10 / 16 < 1) in one pass
    ref, _ = _refine(_bend(40, 3, 4))
    assert ref.left_out is None and ref.passes == 2
    assert ref.added(0) == [3.22371, 3.4641, 3.72242]


def _bends(a_first):
    """A bend in each of the four slew intervals: 38 ps (miss 9.5, three points each);
    the first interval's is a_first ps."""
    return lambda s, c: _bend(a_first, 1, 2)(s, c) + sum(_bend(38, k, k + 1)(s, c)
                                                         for k in (2, 3, 4))


def test_twelve_added_points_are_allowed():
    # 4 x 3 points in the first pass, and every part then within half the bound
    ref, _ = _refine(_bends(38))
    assert MAX_ADDED == 12
    assert ref.left_out is None and len(ref.added(0)) == 12 and ref.passes == 2
    assert max(ref.miss[0]) == pytest.approx(0.962, abs=1e-3)


def test_a_thirteenth_point_leaves_the_arc_out():
    # 40 ps on [1, 2]: its last part still misses 1.01 after the twelve points
    ref, _ = _refine(_bends(40))
    assert ref.left_out and "slew axis would need more than 12 added points" in ref.left_out
    assert "after pass 2, 1 interval(s) still miss, worst 1.01" in ref.left_out
    assert "1 more points to the 12 added" in ref.left_out
    assert len(ref.added(0)) == 12 and ref.record()["left_out"] == ref.left_out
    # thirteen at once in the first pass: 3 + 3 + 3 + 4
    ref, _ = _refine(lambda s, c: _bends(38)(s, c) + _bend(30, 4, 5)(s, c))
    assert ref.left_out and "after pass 1" in ref.left_out and ref.added(0) == []


def test_added_rows_are_checked_too():
    # a bend in slew that exists only between base loads 2 and 3 (a tent peaking at
    # 2.5): the load axis gains points first, and the slew bend is found on a new row
    def f(s, c):
        tent = max(0.0, 1 - abs(c - 2.5) / 0.5)
        return tent * (_bend(20, 3, 4)(s, c) + 3 * PS)
    ref, _ = _refine(f)
    assert ref.first_miss[0] == [0, 0, 0, 0]       # no slew miss on the base rows
    assert ref.added(1) and ref.added(0)
    assert all(2 < c < 3 for c in ref.added(1)) and all(3 < s < 4 for s in ref.added(0))
    assert max(ref.miss[0]) <= 1 and max(ref.miss[1]) <= 1


@pytest.mark.parametrize("order", [("x", "y"), ("y", "x")])
def test_worst_over_tables_in_both_orders(order):
    # table y is twice x: the worst miss is y's, whichever table comes first
    ref = GridRefiner(BASE, BASE)
    f = _bend(2, 3, 4)     # x misses 0.5 on [3, 4]; y, 2.02 times x, misses 1.01
    vals = {p: {order[0]: f(*p) * (1 if order[0] == "x" else 2.02),
                order[1]: f(*p) * (1 if order[1] == "x" else 2.02)} for p in ref.needed()}
    ref.add(vals)
    assert ref.step() is True                   # y's 1.01 is past the limit
    assert ref.first_miss[0][2] == pytest.approx(1.01, rel=1e-6)
    assert ref.added(0) == [3.4641]


def test_just_inside_the_limit_adds_nothing():
    ref, measured = _refine(_bend(3.96, 3, 4))   # 0.99 times half the bound
    assert ref.passes == 1 and ref.added(0) == [] and len(measured) == 1
    assert ref.miss[0][2] == pytest.approx(0.99, rel=1e-6)


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_a_value_that_is_not_finite_is_refused(bad):
    ref = GridRefiner(BASE, BASE)
    vals = {p: {"x": 1e-12} for p in ref.needed()}
    vals[(3.0, 3.0)] = {"x": bad}
    with pytest.raises(CharacterizeError, match="finite"):
        ref.add(vals)


def test_a_missing_point_is_refused():
    ref = GridRefiner(BASE, BASE)
    need = ref.needed()
    ref.add({p: {"x": 1e-12} for p in need[1:]})
    with pytest.raises(CharacterizeError, match="not measured"):
        ref.step()


def test_points_with_different_tables_are_refused():
    ref = GridRefiner(BASE, BASE)
    need = ref.needed()
    vals = {p: {"x": 1e-12} for p in need}
    vals[need[0]] = {"y": 1e-12}
    ref.add(vals)
    with pytest.raises(CharacterizeError, match="different tables"):
        ref.step()


def test_left_out_arc_is_refused_by_characterize():
    from sifta.functions import Arc
    arc = Arc("c", "A", "Y", "negative_unate", ())
    grid = {"c": {"A->Y": {"slews": [1, 2], "loads": [1, 2], "left_out": "its slew axis ..."}}}
    with pytest.raises(CharacterizeError, match="left out by the grid rule"):
        arc_grid(grid, "c", arc, None)
    assert grid_left_out(grid) == [("c", "A->Y", "its slew axis ...")]


def test_cap_slew_is_the_point_nearest_the_geometric_middle():
    from sifta.characterize import cap_slew
    # the base grid's middle point
    assert cap_slew([0.01, 0.0349964, 0.0654687, 0.122474, 0.428616, 1.5]) == 0.122474
    # the middle is 3: the nearer by ratio wins, on either side
    assert cap_slew([1.0, 2.9, 3.2, 9.0]) == 2.9
    assert cap_slew([1.0, 2.8, 3.1, 9.0]) == 3.1
