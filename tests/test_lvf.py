"""LVF sigma tables: sigma = sqrt(s'Σs) against a sum written out, the store's groups, the library's rule
for flagged and incomplete groups, and the written tables read back with liberty-parser.

The store and the results here are made up in this file (not from ngspice, not from a
shipped library); every value differs from the others, rise from fall.
"""
import copy
import math

import pytest

from sifta.cells import load_cells
from sifta.kit import Kit
from sifta.liberty import read_library, write_library
from sifta.lvf import LvfError, group_sigmas, library_lvf, sigma
from sifta.sensitivity import noise_at
from sifta.store import Store

CELL = "sky130_fd_sc_hd__inv_1"
NAME = "sifta_lvf_test"
PARAMS = [{"name": "vth_n", "sigma": 0.006, "nominal": 0.0, "unit": "V", "source": "x", "line": 1},
          {"name": "polycd", "sigma": 1.5e-9, "nominal": 0.0, "unit": "m", "source": "x", "line": 2}]
SLEWS = [1e-11, 3.5e-11, 1.22e-10, 4.29e-10, 1.5e-9]           # s
LOADS = [5e-16, 1.8e-15, 6.7e-15, 2.43e-14, 8.88e-14]          # F
# the refined grid of the result: the base points plus one added point an axis
I1 = sorted([s * 1e9 for s in SLEWS] + [0.9])                  # ns
I2 = sorted([c * 1e12 for c in LOADS] + [0.05])                # pF
EDGE = {"cell_rise": ("rise", "fall"), "cell_fall": ("fall", "rise"),
        "rise_transition": ("rise", "fall"), "fall_transition": ("fall", "rise")}
TBL_K = {"cell_rise": 1.0, "cell_fall": 2.0, "rise_transition": 3.0, "fall_transition": 4.0}


def x0_of(tbl, i, j):          # s: every entry and table differs
    return (20 + 7 * i + 3 * j + 0.37 * TBL_K[tbl]) * 1e-12


def s_of(tbl, i, j):           # per unit: the two terms differ in every entry
    return {"vth_n": (1 + i + 0.1 * j) * TBL_K[tbl] * 1e-10,
            "polycd": (2 + 0.5 * j + 0.2 * i) * TBL_K[tbl] * 1e-4}


def make_store(flag=None, drop=None, double=None):
    entries, sens = [], []
    for tbl, (edge, in_edge) in EDGE.items():
        for i in range(5):
            for j in range(5):
                if drop == (tbl, i, j):
                    continue
                k = len(entries)
                entries.append({"cell": CELL, "arc": "A->Y", "when": None, "tbl": tbl,
                                "edge": edge, "in_edge": in_edge, "i_slew": i, "i_load": j,
                                "slew": SLEWS[i], "load": LOADS[j], "x0": x0_of(tbl, i, j),
                                "side_state": "1"})
                for p in PARAMS:
                    s = s_of(tbl, i, j)[p["name"]]
                    row = {"entry": k, "parameter": p["name"], "s": s, "sigma": p["sigma"],
                           "step": 0.5, "status": "agreed", "d_values": {0.5: s, 1.0: s}}
                    if flag == (tbl, i, j) and p["name"] == "polycd":
                        row.update(s=None, step=None, status="flagged",
                                   d_values={0.25: 1e-4, 0.5: 3e-4, 1.0: 5e-4, 2.0: 6e-4})
                    sens.append(row)
                if double == (tbl, i, j):
                    entries.append(dict(entries[-1]))
                    for p in PARAMS:
                        sens.append(dict(sens[-2], entry=k + 1))
    config = {"name": "t", "params": PARAMS}
    return Store("mem", config, entries, sens)


def result():
    tables = {}
    for tbl in EDGE:
        rows = []
        for a in I1:
            row = []
            for b in I2:
                try:
                    i = [round(s * 1e9, 12) for s in SLEWS].index(round(a, 12))
                    j = [round(c * 1e12, 12) for c in LOADS].index(round(b, 12))
                    row.append(x0_of(tbl, i, j) * 1e9)
                except ValueError:
                    row.append(0.05 + a + b)
            rows.append(row)
        tables[tbl] = rows
    return {"cell": CELL, "config": "test", "corner": "tt_025C_1v80", "library": NAME,
            "arcs": [{"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate",
                      "timing_type": "combinational", "when": None, "index_1": I1,
                      "index_2": I2, "tables": tables}],
            "pins": {"A": {"rise_capacitance": 0.0023, "fall_capacitance": 0.0022,
                           "capacitance": 0.00225}}}


# sigma written out
def test_sigma_two_parameters_written_out():
    # s_a σ_a = 2e-10 s/V x 0.006 V = 1.2 ps; s_b σ_b = 3e-4 s/m x 1.5e-9 m = 0.45 ps
    # sigma = sqrt(1.44 + 0.2025) ps = sqrt(1.6425) ps = 1.281601 ps
    got = sigma({"a": 2e-10, "b": 3e-4}, {"a": 0.006, "b": 1.5e-9})
    assert got == pytest.approx(1.2816005617e-12, rel=1e-9)
    # what the test catches: s'Σs written as sigma (1.6425e-24), σ swapped between the
    # parameters (sqrt((2e-10 x 1.5e-9)² + (3e-4 x 0.006)²) = 1.8e-6), a missing square
    # (1.2 + 0.45 = 1.65 ps)
    for wrong in (1.6425e-24, 1.8e-6, 1.65e-12):
        assert abs(got - wrong) > 0.2 * got


def test_sigma_refuses_bad_input():
    with pytest.raises(LvfError):
        sigma({"a": 1e-10}, {"a": 0.006, "b": 1.5e-9})
    with pytest.raises(LvfError):
        sigma({"a": None}, {"a": 0.006})
    with pytest.raises(LvfError):
        sigma({"a": float("nan")}, {"a": 0.006})


# groups of a store
def test_group_whole():
    g = group_sigmas(make_store())[(CELL, "A->Y")]
    assert g.ok and g.slews == SLEWS and g.loads == LOADS
    s = s_of("cell_fall", 4, 0)
    assert g.tables["cell_fall"][4][0] == pytest.approx(
        math.hypot(s["vth_n"] * 0.006, s["polycd"] * 1.5e-9), rel=1e-12)
    assert g.tables["cell_rise"][4][0] != g.tables["cell_fall"][4][0]


def test_group_flagged_named_with_d_values():
    g = group_sigmas(make_store(flag=("cell_fall", 4, 0)))[(CELL, "A->Y")]
    assert not g.ok and len(g.flagged) == 1
    assert "cell_fall" in g.flagged[0] and "slew[4]" in g.flagged[0] and "polycd" in g.flagged[0]
    assert "0.15 ps" in g.flagged[0]          # 1e-4 x 1.5e-9 m at 0.25σ = 0.15 ps


def test_group_missing_or_twice():
    g = group_sigmas(make_store(drop=("rise_transition", 2, 3)))[(CELL, "A->Y")]
    assert not g.ok and "lacks 1 of its 100" in g.missing
    g = group_sigmas(make_store(double=("cell_rise", 0, 0)))[(CELL, "A->Y")]
    assert not g.ok and "twice" in g.missing


def test_group_missing_parameter():
    st = make_store()
    st.sensitivities = [r for r in st.sensitivities if not (r["entry"] == 7 and r["parameter"] == "vth_n")]
    assert "sensitivities of ['polycd']" in group_sigmas(st)[(CELL, "A->Y")].missing


# the library's rule
def test_flagged_group_leaves_its_cell_out():
    lvf, left = library_lvf([result()], group_sigmas(make_store(flag=("cell_fall", 3, 1))),
                            1e-9, 1e-12, noise_at)
    assert CELL in left and "flagged at 1 table entries" in left[CELL][0]
    assert not [k for k in lvf if k[0] == CELL]


def test_group_outside_sample_gets_a_comment():
    lvf, left = library_lvf([result()], {}, 1e-9, 1e-12, noise_at, wanted=set())
    assert not left and lvf[(CELL, "A->Y")][0] == "comment"


def test_group_in_sample_without_store_is_left_out():
    lvf, left = library_lvf([result()], {}, 1e-9, 1e-12, noise_at, wanted={(CELL, "A->Y")})
    assert "no sensitivities in the store" in left[CELL][0]


def test_store_of_another_run_refused():
    r = result()
    r["arcs"][0]["tables"]["rise_transition"][0][0] += 1e-3    # 1 ps off at [0][0]
    lvf, left = library_lvf([r], group_sigmas(make_store()), 1e-9, 1e-12, noise_at)
    assert "another run" in left[CELL][0] and "rise_transition [0][0]" in left[CELL][0]
    # the bound is the run-to-run noise at x0: just past it refused, just inside taken
    x0 = x0_of("rise_transition", 0, 0)
    for k, refused in ((1.05, True), (0.95, False)):
        r = result()
        r["arcs"][0]["tables"]["rise_transition"][0][0] += k * noise_at(x0) * 1e9
        lvf, left = library_lvf([r], group_sigmas(make_store()), 1e-9, 1e-12, noise_at)
        assert bool(left) == refused, k


# written and read back
@pytest.fixture(scope="module")
def kit():
    return Kit()


def test_lvf_read_back_equals_store(tmp_path, kit):
    header = kit.header("tt_025C_1v80")
    groups = group_sigmas(make_store())
    lvf, left = library_lvf([result()], groups, header.time_unit_s, header.cap_unit_f, noise_at)
    assert not left
    path = tmp_path / f"{NAME}.lib"
    write_library(path, header, NAME, [copy.deepcopy(result())], load_cells(), kit, "t", lvf)
    lib = read_library(path)
    timing = lib.get_groups("cell")[0].get_groups("pin")[1].get_groups("timing")[0]
    g = groups[(CELL, "A->Y")]
    for kind, tbl in (("ocv_sigma_cell_rise", "cell_rise"), ("ocv_sigma_cell_fall", "cell_fall"),
                      ("ocv_sigma_rise_transition", "rise_transition"),
                      ("ocv_sigma_fall_transition", "fall_transition")):
        t = timing.get_groups(kind)
        assert len(t) == 1, kind
        t = t[0]
        assert str(t.args[0]) == "sifta_sigma_5x5"
        assert str(t["sigma_type"]).strip('"') == "early_and_late"
        values = t.get_array("values")
        assert values.shape == (5, 5)
        for i in range(5):
            for j in range(5):
                assert values[i][j] == pytest.approx(g.tables[tbl][i][j] / 1e-9, rel=1e-6), (kind, i, j)
        assert list(t.get_array("index_1")[0]) == pytest.approx([s / 1e-9 for s in SLEWS], rel=1e-6)
        assert list(t.get_array("index_2")[0]) == pytest.approx([c / 1e-12 for c in LOADS], rel=1e-6)
    templates = [str(t.args[0]) for t in lib.get_groups("lu_table_template")]
    assert "sifta_sigma_5x5" in templates and "sifta_delay_6x6" in templates


def test_comment_written_on_group_without_lvf(tmp_path, kit):
    header = kit.header("tt_025C_1v80")
    lvf, _ = library_lvf([result()], {}, header.time_unit_s, header.cap_unit_f, noise_at, set())
    path = tmp_path / f"{NAME}.lib"
    write_library(path, header, NAME, [result()], load_cells(), kit, "t", lvf)
    text = path.read_text()
    assert "/* no LVF: this timing group is not in CI's sample" in text
    assert "ocv_sigma" not in text
    read_library(path)          # the comment does not break the reader


def test_playback_miss_leaves_its_cell_out():
    groups = group_sigmas(make_store())
    for worst, out in ((1.0001, True), (1.0, False)):
        lvf, left = library_lvf([result()], groups, 1e-9, 1e-12, noise_at,
                                playback={(CELL, "A->Y"): worst})
        assert bool(left) == out, worst
        if out:
            assert "playback missed: worst_over_bound 1.0001" in left[CELL][0]
            assert not [k for k in lvf if k[0] == CELL]
    lvf, left = library_lvf([result()], groups, 1e-9, 1e-12, noise_at,
                            playback={(CELL, "B->Y"): 0.1})
    assert "not played back" in left[CELL][0]


# a three_state_disable group: delay tables only, flat in load
DISABLE = "TE->Z(disable)"


def disable_store(tables=("cell_rise", "cell_fall")):
    entries, sens = [], []
    for tbl in tables:
        for i in range(5):
            for j in range(5):
                k = len(entries)
                entries.append({"cell": "sky130_fd_sc_hd__einvp_1", "arc": DISABLE, "when": None,
                                "tbl": tbl, "edge": EDGE[tbl][0], "in_edge": "fall",
                                "i_slew": i, "i_load": j, "slew": SLEWS[i], "load": LOADS[j],
                                "x0": x0_of(tbl, i, 0), "side_state": "A"})
                for p in PARAMS:
                    s = s_of(tbl, i, 0)[p["name"]]
                    sens.append({"entry": k, "parameter": p["name"], "s": s, "sigma": p["sigma"],
                                 "step": 0.5, "status": "agreed", "d_values": {0.5: s, 1.0: s}})
    return Store("mem", {"name": "t", "params": PARAMS}, entries, sens)


def test_disable_group_whole_with_its_two_delay_tables():
    g = group_sigmas(disable_store())[("sky130_fd_sc_hd__einvp_1", DISABLE)]
    assert g.ok and sorted(g.tables) == ["cell_fall", "cell_rise"]
    # flat in load as the store is: σ at (2, 0) and (2, 4) equal, and written out
    want = sigma(s_of("cell_fall", 2, 0), {p["name"]: p["sigma"] for p in PARAMS})
    assert g.tables["cell_fall"][2][0] == g.tables["cell_fall"][2][4] == pytest.approx(want)


def test_disable_group_missing_a_table_or_with_a_transition():
    g = group_sigmas(disable_store(("cell_rise",)))[("sky130_fd_sc_hd__einvp_1", DISABLE)]
    assert not g.ok and "lacks 25 of its 50" in g.missing
    g = group_sigmas(disable_store(("cell_rise", "cell_fall", "rise_transition")))
    assert not g[("sky130_fd_sc_hd__einvp_1", DISABLE)].ok
