"""The drift comparer: pairing by values, the moved levels, bad stores, the histograms'
counts, a hand calculation, and the bench's refusals."""
import io
import json
import os
import sqlite3
import struct
from pathlib import Path

import pytest

from sifta.checks import drift as bench
from sifta.cli import listed_at
from sifta.drift import DriftError, arc_class, compare, histograms, report
from sifta.store import read_store, write_store

from conftest import ROOT

PDK = Path(os.environ["PDK_ROOT"])
BUF = "sky130_fd_sc_hd__buf_4"
XOR = "sky130_fd_sc_hd__xor2_1"
PARAMS = ["sw_polycd", "sw_vth0_sky130_fd_pr__nfet_01v8_mc"]
SIGMA = {"sw_polycd": 1.5e-9, "sw_vth0_sky130_fd_pr__nfet_01v8_mc": 0.006}
PS = 1e-12


def config(name="sky130_tt", kit="sky130A"):
    source = str(PDK / kit / "libs.tech" / "combined" / "continuous" / "models_global.spice")
    return {"name": name, "fingerprint": "f" * 20, "models": "a" * 20,
            "options": "reltol=1e-3", "corner": "tt_025C_1v80", "temperature": 25.0,
            "netlists": {BUF: "b" * 20, XOR: "c" * 20}, "code_version": "e" * 20,
            "params": [{"name": p, "sigma": SIGMA[p], "nominal": 0.0, "unit": "m",
                        "source": source, "line": 10 + k} for k, p in enumerate(PARAMS)],
            "floor_ps": 0.39, "floor_rel": 6.18e-4, "rel": 0.1}


def entry(cell, arc, when, tbl, i_load, x0, slew=1e-11, i_slew=0, in_edge=None):
    edge = "rise" if tbl in ("cell_rise", "rise_transition") else "fall"
    return {"cell": cell, "arc": arc, "when": when, "tbl": tbl, "edge": edge,
            "in_edge": in_edge or edge, "i_slew": i_slew, "i_load": i_load, "slew": slew,
            "load": 5e-16 * (1 + 3 * i_load), "x0": x0, "side_state": when or ""}


def rows():
    """Entries and their s·σ (seconds) of a small store: buf_4 at two loads, both when
    groups of xor2_1 A at one slew and load, 15 ps apart."""
    return [
        (entry(BUF, "A->X", None, "cell_rise", 0, 50 * PS), [1.0 * PS, -0.6 * PS]),
        (entry(BUF, "A->X", None, "cell_rise", 1, 200 * PS), [3.0 * PS, -1.5 * PS]),
        (entry(XOR, "A->X[B]", "B", "cell_fall", 0, 60 * PS, in_edge="rise"),
         [0.8 * PS, 2.0 * PS]),
        (entry(XOR, "A->X[!B]", "!B", "cell_fall", 0, 75 * PS), [0.9 * PS, 1.1 * PS]),
    ]


def make(path, data=None, name="sky130_tt", kit="sky130A", flagged=(), order=None):
    data = data or rows()
    if order is not None:
        data = [data[k] for k in order]
    entries, sens = [], []
    for k, (e, coefs) in enumerate(data):
        entries.append(e)
        for p, c in zip(PARAMS, coefs):
            if (k, p) in flagged:
                sens.append({"entry": k, "parameter": p, "s": None, "sigma": SIGMA[p],
                             "step": None, "status": "flagged",
                             "d_values": {1.0: 1.0, 0.5: 2.0}})
            else:
                s = c / SIGMA[p]
                sens.append({"entry": k, "parameter": p, "s": s, "sigma": SIGMA[p],
                             "step": 0.5, "status": "agreed", "d_values": {1.0: s, 0.5: s}})
    write_store(path, config(name, kit), entries, sens)
    return path


def moved_keys(d):
    return (sorted((m.key, round(m.delta, 18)) for m in d.moved_entries),
            sorted((m.key, m.parameter, round(m.delta, 18)) for m in d.moved_coefs))


def test_arc_classes_as_the_sample_names_them():
    from sifta.drift import cell_classes
    from sifta.targets import read_classes
    sample = read_classes(ROOT / "configs" / "ci_sample.toml")
    found = cell_classes({c for c, _ in sample})
    assert {k: found[k] for k in sample} == sample


def test_store_against_itself_moves_nothing(tmp_path):
    a = make(tmp_path / "a.sqlite")
    d = compare(a, a)
    assert len(d.paired) == 4 and not d.only_a and not d.only_b
    assert d.moved == 0 and not d.flagged and not d.sign_flips
    assert len(d.coefs) == 8
    assert d.ranks == {p: (4, 4) for p in PARAMS}


def test_order_of_entries_does_not_matter(tmp_path):
    data = rows()
    data[1][1][0] += 5 * PS        # one coefficient moved
    data[3][0]["x0"] += 2 * PS     # one entry moved
    a = make(tmp_path / "a.sqlite")
    b1 = make(tmp_path / "b1" / "b.sqlite", data)
    b2 = make(tmp_path / "b2" / "b.sqlite", data, order=[3, 1, 0, 2])
    d1, d2 = compare(a, b1), compare(a, b2)
    assert moved_keys(d1) == moved_keys(d2)
    assert len(d1.moved_entries) == 1 and len(d1.moved_coefs) == 1
    r1 = report(d1, tmp_path / "r1").read_text().replace(str(b1), "B")
    r2 = report(d2, tmp_path / "r2").read_text().replace(str(b2), "B")
    assert r1 == r2


def test_a_load_on_one_side_only_is_unpaired(tmp_path):
    # the store against itself with one point removed: that point unpaired, nothing moved
    a = make(tmp_path / "a.sqlite")
    b = make(tmp_path / "b.sqlite", rows()[:1] + rows()[2:])
    d = compare(a, b)
    assert [k[5] for k in d.only_a] == [pytest.approx(2e-15)] and not d.only_b
    assert d.moved == 0 and len(d.paired) == 3
    text = report(d, tmp_path / "r").read_text()
    assert "Of A (sky130_tt) only: 1." in text
    assert f"| {BUF} | A->X | cell_rise | 10 | 2 |" in text
    # and the other way round
    d = compare(b, a)
    assert len(d.only_b) == 1 and not d.only_a


def test_when_groups_pair_each_with_its_own(tmp_path):
    # xor2_1's A arcs under B and !B share cell, table, slew and load; 15 ps apart
    a = make(tmp_path / "a.sqlite")
    d = compare(a, a)
    assert d.moved == 0
    xor = [m for m in d.x0 if m.key[0] == XOR]
    assert sorted(m.key[2] for m in xor) == ["!B", "B"]
    assert all(m.a == m.b for m in xor)
    assert {m.cls for m in xor} == {"when group"}


def test_repeated_key_fails(tmp_path):
    data = rows()
    twin = dict(data[0][0], i_slew=1)             # another index, the same values
    data.append((twin, [1.0 * PS, -0.6 * PS]))
    a = make(tmp_path / "a.sqlite", data)
    with pytest.raises(DriftError, match="share the key"):
        compare(a, make(tmp_path / "b.sqlite"))


def test_input_edge_that_differs_fails(tmp_path):
    data = rows()
    data[0][0]["in_edge"] = "fall"
    with pytest.raises(DriftError, match="input edge"):
        compare(make(tmp_path / "a.sqlite"), make(tmp_path / "b.sqlite", data))


@pytest.mark.parametrize("x0, level", [(200 * PS, 2 * PS), (20 * PS, 0.5 * PS),
                                       (-200 * PS, 2 * PS)])
@pytest.mark.parametrize("sign", [1, -1])
def test_entry_level_both_sides_both_directions(tmp_path, x0, level, sign):
    out = {}
    for name, factor in (("inside", 0.99), ("past", 1.01)):
        a_rows, b_rows = rows(), rows()
        a_rows[1][0]["x0"] = x0
        b_rows[1][0]["x0"] = x0 + sign * factor * level
        d = compare(make(tmp_path / f"a{name}.sqlite", a_rows),
                    make(tmp_path / f"b{name}.sqlite", b_rows))
        out[name] = [m.key[5] for m in d.moved_entries]
        assert not d.moved_coefs
    assert out == {"inside": [], "past": [pytest.approx(2e-15)]}


@pytest.mark.parametrize("x0, level", [(200 * PS, 2 * PS), (10 * PS, 0.25 * PS)])
@pytest.mark.parametrize("sign", [1, -1])
def test_coefficient_level_both_sides_both_directions(tmp_path, x0, level, sign):
    out = {}
    for name, factor in (("inside", 0.99), ("past", 1.01)):
        a_rows, b_rows = rows(), rows()
        a_rows[1][0]["x0"] = b_rows[1][0]["x0"] = x0
        b_rows[1][1][1] += sign * factor * level
        d = compare(make(tmp_path / f"a{name}.sqlite", a_rows),
                    make(tmp_path / f"b{name}.sqlite", b_rows))
        out[name] = [m.parameter for m in d.moved_coefs]
        assert not d.moved_entries
    assert out == {"inside": [], "past": [PARAMS[1]]}


def test_level_is_the_reference_side_x0(tmp_path):
    # A's x0 sets the level: 100 -> 160 ps moves by 60 ps either way, but a 1.8 ps
    # coefficient change is inside 1% of 200 ps and past 1% of 100 ps
    lo, hi = rows(), rows()
    lo[1][0]["x0"], hi[1][0]["x0"] = 100 * PS, 200 * PS
    hi[1][1][0] += 1.8 * PS
    a, b = make(tmp_path / "lo.sqlite", lo), make(tmp_path / "hi.sqlite", hi)
    assert [m.parameter for m in compare(a, b).moved_coefs] == [PARAMS[0]]
    assert compare(b, a).moved_coefs == []


def test_flagged_on_one_side_is_flagged_not_moved(tmp_path):
    data = rows()
    data[2][1][1] += 10 * PS
    a = make(tmp_path / "a.sqlite")
    b = make(tmp_path / "b.sqlite", data, flagged={(2, PARAMS[1])})
    d = compare(a, b)
    assert d.moved == 0
    assert [(k[1], p, s) for k, p, s in d.flagged] == [("A->X[B]", PARAMS[1], "B")]
    d = compare(b, a)
    assert [s for _, _, s in d.flagged] == ["A"] and d.moved == 0
    both = make(tmp_path / "c.sqlite", flagged={(2, PARAMS[1])})
    assert [s for _, _, s in compare(b, both).flagged] == ["AB"]
    text = report(d, tmp_path / "r").read_text()
    assert f"| {XOR} | A->X[B] | cell_fall | 10 | 0.5 | {PARAMS[1]} | A |" in text


def test_sign_flips_and_ranks_both_orders(tmp_path):
    data = rows()
    data[0][1][:] = [-0.4 * PS, -0.6 * PS]    # polycd flips and drops below vth0
    a, b = make(tmp_path / "a.sqlite"), make(tmp_path / "b.sqlite", data)
    for d in (compare(a, b), compare(b, a)):
        assert [(m.key[5], m.parameter) for m in d.sign_flips] == [
            (pytest.approx(5e-16), PARAMS[0])]
        assert d.ranks == {p: (3, 4) for p in PARAMS}
        assert d.strong_flips == []           # 0.4 ps is inside the 0.5 ps level
    # both sides past the level (0.5 ps at x0 50 ps), either order
    data[0][1][0] = -0.51 * PS
    c = make(tmp_path / "c.sqlite", data)
    for d in (compare(a, c), compare(c, a)):
        assert [m.parameter for m in d.strong_flips] == [PARAMS[0]]
    data[0][1][0] = -0.49 * PS
    c = make(tmp_path / "d.sqlite", data)
    assert compare(a, c).strong_flips == [] and len(compare(a, c).sign_flips) == 1


def test_relative_moves_use_each_side_x0(tmp_path):
    data = rows()
    data[1][0]["x0"] = 400 * PS                      # 200 -> 400 ps, s·σ unchanged
    d = compare(make(tmp_path / "a.sqlite"), make(tmp_path / "b.sqlite", data))
    moves = d.relative_moves(PARAMS[0])
    # 3 ps over 200 ps is 1.5%, over 400 ps 0.75%: a move of 0.75 points
    assert max(moves) == pytest.approx(0.0075)


def test_parameter_on_one_side_only_is_listed(tmp_path):
    a = make(tmp_path / "a.sqlite")
    b = tmp_path / "b.sqlite"
    c = config()
    c["params"] = c["params"][:1]
    entries = [e for e, _ in rows()]
    sens = [{"entry": k, "parameter": PARAMS[0], "s": coefs[0] / SIGMA[PARAMS[0]],
             "sigma": SIGMA[PARAMS[0]], "step": 0.5, "status": "agreed",
             "d_values": {1.0: coefs[0] / SIGMA[PARAMS[0]], 0.5: coefs[0] / SIGMA[PARAMS[0]]}}
            for k, (_, coefs) in enumerate(rows())]
    write_store(b, c, entries, sens)
    d = compare(a, b)
    assert d.params == [PARAMS[0]] and d.params_only == {PARAMS[1]: "A"}
    assert "on A only, not compared" in report(d, tmp_path / "r").read_text()


def test_garbled_store_fails(tmp_path):
    a = make(tmp_path / "a.sqlite")
    bad = tmp_path / "bad.sqlite"
    raw = bytearray(a.read_bytes())
    at = raw.find(struct.pack(">d", 200 * PS))     # an x0 as SQLite holds it
    assert at > 0
    raw[at + 7] ^= 0x01
    bad.write_bytes(bytes(raw))
    with pytest.raises(DriftError, match="store refused"):
        compare(a, bad)
    text = tmp_path / "text.sqlite"
    text.write_text("cell,arc\n")
    with pytest.raises(DriftError, match="store refused"):
        compare(text, a)
    half = tmp_path / "half.sqlite"
    half.write_bytes(a.read_bytes()[:len(raw) // 2])
    with pytest.raises(DriftError, match="store refused"):
        compare(a, half)


def test_empty_and_missing_stores_fail(tmp_path):
    a = make(tmp_path / "a.sqlite")
    empty = tmp_path / "empty.sqlite"
    sqlite3.connect(empty).close()
    empty.write_bytes(b"")
    with pytest.raises(DriftError, match="store refused"):
        compare(a, empty)
    with pytest.raises(DriftError, match="missing"):
        compare(a, tmp_path / "none.sqlite")


def test_store_of_a_kit_not_on_this_machine_fails(tmp_path):
    a = make(tmp_path / "a.sqlite")
    b = make(tmp_path / "b.sqlite", kit="nokit")
    with pytest.raises(DriftError, match="nokit"):
        compare(a, b)
    with pytest.raises(DriftError, match="nokit"):
        compare(b, a)


def test_stores_sharing_nothing_fail(tmp_path):
    a = make(tmp_path / "a.sqlite", rows()[:2])
    b = make(tmp_path / "b.sqlite", rows()[2:])
    with pytest.raises(DriftError, match="nothing to compare"):
        compare(a, b)


def test_histogram_counts_equal_the_report(tmp_path):
    data = rows()
    data[0][0]["x0"] += 3 * PS
    data[2][0]["x0"] -= 0.2 * PS
    data[1][1][1] -= 3 * PS      # past 2 ps
    data[3][1][0] += 0.8 * PS    # past 0.75 ps
    d = compare(make(tmp_path / "a.sqlite"), make(tmp_path / "b.sqlite", data))
    folder = tmp_path / "h"
    folder.mkdir()
    drawn = histograms(d, folder, "x")
    assert drawn["x0"] == (len(d.moved_entries), len(d.x0) - len(d.moved_entries)) == (1, 3)
    for p in PARAMS:
        moved = [m for m in d.moved_coefs if m.parameter == p]
        assert drawn[p] == (len(moved), 4 - len(moved))
    assert sum(v[0] for k, v in drawn.items() if k != "x0") == len(d.moved_coefs) == 2
    assert (folder / "x_x0.png").stat().st_size > 1000
    assert (folder / "x_coefficients.png").stat().st_size > 1000


def test_moved_coefficient_by_hand(tmp_path):
    # from the rows as SQLite holds them, not through the store reader
    data = rows()
    data[1][1][0] = 5.5 * PS
    a, b = make(tmp_path / "a.sqlite"), make(tmp_path / "b.sqlite", data)
    sql = ("SELECT e.x0, s.s, s.sigma FROM entry e JOIN sensitivity s ON s.entry_id = e.id "
           "WHERE e.cell = ? AND e.load = ? AND s.parameter = ?")
    got = {}
    for side, path in (("a", a), ("b", b)):
        with sqlite3.connect(path) as db:
            got[side] = db.execute(sql, (BUF, 2e-15, PARAMS[0])).fetchone()
    x0 = got["a"][0]
    delta = got["b"][1] * got["b"][2] - got["a"][1] * got["a"][2]
    assert delta == pytest.approx(2.5e-12) and max(0.01 * abs(x0), 0.25e-12) == 2e-12
    d = compare(a, b)
    [m] = d.moved_coefs
    assert (m.delta, m.level) == (pytest.approx(delta), pytest.approx(2e-12))
    text = report(d, tmp_path / "r").read_text()
    assert f"| {BUF} | A->X | cell_rise | 10 | 2 | {PARAMS[0]} | 3.0000 | 5.5000 | 2.5000 | " \
           "2.0000 |" in text


def test_report_names_the_stores_and_their_runs(tmp_path):
    a = make(tmp_path / "a.sqlite")
    c = config("sky130_tt_reltol")
    c["options"] = "reltol=1e-4"
    entries = [e for e, _ in rows()]
    st = read_store(a)
    write_store(tmp_path / "b.sqlite", c, entries, st.sensitivities,
                {"command": "sifta sensitivities configs/sky130_tt_reltol.toml",
                 "date": "2026-12-22 02:00:00 UTC", "runs": 1480, "from_cache": 0,
                 "cpu_s": 64.0})
    d = compare(a, tmp_path / "b.sqlite")
    path = report(d, tmp_path / "r")
    assert path.name == "sky130_tt_vs_sky130_tt_reltol.md"
    text = path.read_text()
    assert "| ngspice options | `reltol=1e-3` | `reltol=1e-4` |" in text
    assert "written by `sifta sensitivities configs/sky130_tt_reltol.toml` on 2026-12-22 " \
           "02:00:00 UTC: 1480 runs, 0 of them from the run cache, 64 CPU-s" in text
    assert "the store does not record the command that wrote it" in text


def test_made_by_garbled_is_refused(tmp_path):
    a = make(tmp_path / "a.sqlite")
    with sqlite3.connect(a) as db:
        db.execute("INSERT INTO meta VALUES ('made_by', ?)", (json.dumps({"runs": -1}),))
    with pytest.raises(DriftError, match="made_by"):
        compare(a, a)


def test_listed_rows_name_the_configuration_whole():
    rows_ = {("c", "x"): "sensitivities flagged at sky130_tt: 3 of 50",
             ("c", "y"): "sensitivities flagged at sky130_tt_reltol (the reltol pair): 2",
             ("c", "z"): "sensitivities flagged at sky130_tt: 1; flagged at sky130_tt_reltol: 1"}
    assert sorted(listed_at(rows_, "sky130_tt")) == [("c", "x"), ("c", "z")]
    assert sorted(listed_at(rows_, "sky130_tt_reltol")) == [("c", "y"), ("c", "z")]
    assert listed_at(rows_, "sky130_ss") == {}


def test_arc_class_of_each_kind():
    from sifta.cells import load_cells
    from sifta.functions import cell_arcs
    infos = load_cells()
    got = {(c, a.key): arc_class(a) for c in ("sky130_fd_sc_hd__einvp_1",
                                              "sky130_fd_sc_hd__nand2_1")
           for a in cell_arcs(infos[c])}
    assert got[("sky130_fd_sc_hd__einvp_1", "TE->Z(disable)")] == "three-state disable"
    assert got[("sky130_fd_sc_hd__einvp_1", "A->Z")] == "plain drive"
    assert got[("sky130_fd_sc_hd__nand2_1", "A->Y")] == "plain drive"


def test_bench_fails_on_a_missing_store(tmp_path, capsys):
    make(tmp_path / "sky130_tt.sqlite")
    make(tmp_path / "sky130_ss.sqlite", name="sky130_ss")
    assert bench.main(["--stores", str(tmp_path), "--out", str(tmp_path / "r")],
                      io.StringIO()) == 2
    assert "reltol pair" in capsys.readouterr().err


def test_bench_fails_on_a_pair_with_nothing_to_compare(tmp_path, capsys):
    make(tmp_path / "sky130_tt.sqlite", rows()[:2])
    make(tmp_path / "sky130_tt_reltol.sqlite", rows()[:2], name="sky130_tt_reltol")
    make(tmp_path / "sky130_ss.sqlite", rows()[2:], name="sky130_ss")
    assert bench.main(["--stores", str(tmp_path), "--out", str(tmp_path / "r")],
                      io.StringIO()) == 2
    assert "corner pair" in capsys.readouterr().err


def test_bench_prints_both_figures(tmp_path):
    data = rows()
    data[0][0]["x0"] += 3 * PS
    data[1][1][0] = -data[1][1][0]
    make(tmp_path / "sky130_tt.sqlite")
    make(tmp_path / "sky130_tt_reltol.sqlite", name="sky130_tt_reltol")
    make(tmp_path / "sky130_ss.sqlite", data, name="sky130_ss")
    out = io.StringIO()
    assert bench.main(["--stores", str(tmp_path), "--out", str(tmp_path / "r")], out) == 0
    lines = out.getvalue().splitlines()
    assert "reltol_moved = 0" in lines and "corner_moved = 2" in lines
    assert "corner_sign_flips = 1" in lines
    assert (tmp_path / "r" / "sky130_tt_vs_sky130_ss.md").is_file()


def test_reltol_configuration_differs_from_tt_in_reltol_only():
    import tomllib
    tt = tomllib.loads((ROOT / "configs" / "sky130_tt.toml").read_text())
    tight = tomllib.loads((ROOT / "configs" / "sky130_tt_reltol.toml").read_text())
    assert (tt.pop("name"), tight.pop("name")) == ("sky130_tt", "sky130_tt_reltol")
    assert (tt.pop("ngspice"), tight.pop("ngspice")) == ({"options": "reltol=1e-3"},
                                                         {"options": "reltol=1e-4"})
    assert tt == tight
    from sifta.targets import read_classes
    groups = read_classes(ROOT / "configs" / "reltol_sample.toml")
    sample = read_classes(ROOT / "configs" / "ci_sample.toml")
    assert len(groups) == 3 and all(sample[g] == c for g, c in groups.items())


@pytest.mark.parametrize("order", [None, [3, 2, 1, 0]])
def test_largest_move_named_in_either_order(tmp_path, order):
    # two moved entries and two moved coefficients, unequal against their levels
    data = rows()
    data[0][0]["x0"] += 1.0 * PS      # 2 times its 0.5 ps level
    data[1][0]["x0"] += 6.0 * PS      # 3 times its 2 ps level
    data[2][1][0] += 1.2 * PS         # 2 times its 0.6 ps level
    data[3][1][1] -= 1.2 * PS         # 1.6 times its 0.75 ps level
    d = compare(make(tmp_path / "a.sqlite"), make(tmp_path / "b.sqlite", data, order=order))
    out = io.StringIO()
    bench.summary(d, lambda *a: print(*a, file=out))
    text = out.getvalue()
    assert "largest entry move: " + f"{BUF} A->X cell_rise 10 ps 2 fF" in text
    assert f"largest coefficient move: {XOR} A->X[B] cell_fall 10 ps 0.5 fF [when group] " \
           f"{PARAMS[0]}" in text
    md = report(d, tmp_path / "r").read_text()
    assert f"Largest move of an entry: {BUF} A->X cell_rise 10 ps 2 fF, x0 200.0000 to " \
           "206.0000 ps (3 times its level)." in md
