"""sifta.liberty: write a one-cell library on the kit's tt header and read it back.

The results dict is made up in this file (not from ngspice, not from a shipped
library); its numbers only need to differ from each other.
"""
import copy
import json

import numpy as np
import pytest

from sifta.cells import load_cells
from sifta.kit import NOM_ATTRS, THRESHOLD_ATTRS, UNIT_ATTRS, Kit, read_header
from sifta.liberty import (LibertyError, fmt, read_library, read_results, write_library)

CELL = "sky130_fd_sc_hd__inv_1"
NAME = "sifta_test_tt"
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# 2 slews x 3 loads; every entry of every table differs, and most need more than 7 digits
RESULT = {
    "cell": CELL, "config": "test", "corner": "tt_025C_1v80", "library": NAME,
    "arcs": [{
        "related_pin": "A", "pin": "Y", "timing_sense": "negative_unate",
        "timing_type": "combinational", "when": None,
        "index_1": [0.0123456789, 0.456789012],
        "index_2": [0.00051234567, 0.0123456789, 0.0987654321],
        "tables": {
            "cell_rise": [[0.0312345678, 0.0456789012, 0.2345678901],
                          [0.1123456789, 0.1534567891, 0.3456789012]],
            "cell_fall": [[0.0212345671, 0.0323456782, 0.1534567893],
                          [0.0812345674, 0.1223456785, 0.2534567896]],
            "rise_transition": [[0.0112345677, 0.0523456788, 0.4134567899],
                                [0.1312345671, 0.1623456782, 0.4734567893]],
            "fall_transition": [[0.0092345674, 0.0333456785, 0.2734567896],
                                [0.0912345677, 0.1123456788, 0.3134567899]],
        },
    }],
    "pins": {"A": {"rise_capacitance": 0.00234567891, "fall_capacitance": 0.00223456789,
                   "capacitance": 0.0022901234}},
}


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def header(kit):
    return kit.header("tt_025C_1v80")


@pytest.fixture(scope="module")
def infos():
    return load_cells()


@pytest.fixture
def written(tmp_path, header, infos, kit):
    path = tmp_path / f"{NAME}.lib"
    write_library(path, header, NAME, [copy.deepcopy(RESULT)], infos, kit, "test run")
    return path


def _cell(lib):
    cells = lib.get_groups("cell")
    assert len(cells) == 1
    return cells[0]


def _pin(cell, name):
    pins = [p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == name]
    assert len(pins) == 1, name
    return pins[0]


def _text(value):
    return str(value).strip('"')


# header
def test_header_equals_kit(written, header):
    back = read_header(written, "tt_025C_1v80")
    for a in UNIT_ATTRS + THRESHOLD_ATTRS + NOM_ATTRS + ("delay_model",
                                                         "default_operating_conditions"):
        assert back.attrs[a] == header.attrs[a], a
    assert back.capacitive_load_unit == header.capacitive_load_unit
    assert back.operating_conditions == header.operating_conditions
    assert back.voltage_map == header.voltage_map


def test_header_as_parsed(written, header):
    lib = read_library(written)
    assert _text(lib.args[0]) == NAME
    assert _text(lib["time_unit"]) == "1ns"
    assert float(lib["slew_derate_from_library"]) == header.derate
    assert float(lib["nom_voltage"]) == 1.8
    ocs = lib.get_groups("operating_conditions")
    assert [_text(g.args[0]) for g in ocs] == ["tt_025C_1v80"]


# cell
def test_values_read_back(written):
    arc = RESULT["arcs"][0]
    cell = _cell(read_library(written))
    timing = _pin(cell, "Y").get_groups("timing")
    assert len(timing) == 1
    t = timing[0]
    assert _text(t["related_pin"]) == "A"
    assert _text(t["timing_sense"]) == "negative_unate"
    assert _text(t["timing_type"]) == "combinational"
    assert t.get("when") is None
    for kind in KINDS:
        g = t.get_group(kind)
        i1, i2 = g.get_array("index_1").ravel(), g.get_array("index_2").ravel()
        values = g.get_array("values")
        want = np.array(arc["tables"][kind])
        assert values.shape == want.shape == (2, 3)
        # exactly the 7-significant-digit text of each number, and within 5e-7 of it
        assert values.tolist() == [[float(fmt(v)) for v in row] for row in want]
        assert np.allclose(values, want, rtol=5e-7, atol=0)
        assert i1.tolist() == [float(fmt(v)) for v in arc["index_1"]]
        assert i2.tolist() == [float(fmt(v)) for v in arc["index_2"]]


def test_pins_and_area(written, kit, infos):
    cell = _cell(read_library(written))
    assert _text(cell.args[0]) == CELL
    assert float(cell["area"]) == pytest.approx(kit.area(CELL), rel=1e-7)
    a = _pin(cell, "A")
    caps = RESULT["pins"]["A"]
    for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert float(a[k]) == float(fmt(caps[k])), k
    # max_transition = the largest slew of the pin's arcs, max_capacitance the largest load
    assert float(a["max_transition"]) == float(fmt(0.456789012))
    y = _pin(cell, "Y")
    assert float(y["max_capacitance"]) == float(fmt(0.0987654321))
    assert _text(y["function"]) == infos[CELL].function["Y"]
    assert {_text(g.args[0]) for g in cell.get_groups("pg_pin")} == {
        "VGND", "VNB", "VPB", "VPWR"}


# errors
def test_garbled_result_file_raises(tmp_path):
    (tmp_path / "a.json").write_text(json.dumps(RESULT))
    (tmp_path / "b.json").write_text(json.dumps(RESULT)[:-20])
    with pytest.raises(LibertyError, match="b.json"):
        read_results(tmp_path)


def test_result_files_read(tmp_path):
    (tmp_path / "a.json").write_text(json.dumps(RESULT))
    assert read_results(tmp_path) == [json.loads(json.dumps(RESULT))]


def test_library_name_mismatch_raises(tmp_path, header, infos, kit):
    with pytest.raises(LibertyError, match=NAME):
        write_library(tmp_path / "x.lib", header, "sifta_other", [copy.deepcopy(RESULT)],
                      infos, kit, "test run")
    assert not (tmp_path / "x.lib").exists()


def test_read_missing_library_raises(tmp_path):
    with pytest.raises(LibertyError, match="missing"):
        read_library(tmp_path / "none.lib")


def test_read_garbled_library_raises(tmp_path, written):
    text = written.read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace('cell ("sky130_fd_sc_hd__inv_1") {',
                                    'cell ("sky130_fd_sc_hd__inv_1" {', 1))
    assert garbled.read_text() != text
    with pytest.raises(LibertyError, match="garbled.lib"):
        read_library(garbled)


def _set(path, value):
    def change(data):
        target = data
        for key in path[:-1]:
            target = target[key]
        target[path[-1]] = value
    return change


TABLES = ("arcs", 0, "tables")
GARBLED_RESULTS = [
    pytest.param(_set(TABLES + ("cell_rise",), RESULT["arcs"][0]["tables"]["cell_rise"][:1]),
                 id="rows"),
    pytest.param(_set(TABLES + ("cell_fall", 0), [0.02, 0.03]), id="columns"),
    pytest.param(_set(TABLES + ("rise_transition", 1, 1), float("nan")), id="nan"),
    pytest.param(lambda d: d["arcs"][0]["tables"].pop("fall_transition"), id="missing-kind"),
    pytest.param(_set(("arcs", 0, "index_2"), [0.0123456789, 0.00051234567, 0.0987654321]),
                 id="index-order"),
    pytest.param(_set(("corner",), "ss_100C_1v60"), id="corner"),
]


@pytest.mark.parametrize("change", GARBLED_RESULTS)
def test_garbled_result_is_not_written(tmp_path, header, infos, kit, change):
    data = copy.deepcopy(RESULT)
    change(data)
    with pytest.raises(LibertyError):
        write_library(tmp_path / "x.lib", header, NAME, [data], infos, kit, "test run")


def test_duplicate_cell_is_not_written(tmp_path, header, infos, kit):
    with pytest.raises(LibertyError):
        write_library(tmp_path / "x.lib", header, NAME,
                      [copy.deepcopy(RESULT), copy.deepcopy(RESULT)], infos, kit, "test run")


# a three-state output: three_state, its own capacitance, enable and disable groups
EINVP = "sky130_fd_sc_hd__einvp_1"
I1, I2 = [0.0123456789, 0.456789012], [0.00251234567, 0.0123456789, 0.0987654321]


def _tables(base):
    return {k: [[base + 0.01 * i + 0.001 * j + 0.0001 * n for j in range(3)] for i in range(2)]
            for n, k in enumerate(KINDS)}


EINVP_RESULT = {
    "cell": EINVP, "config": "test", "corner": "tt_025C_1v80", "library": NAME,
    "arcs": [
        {"related_pin": "A", "pin": "Z", "timing_sense": "negative_unate",
         "timing_type": "combinational", "when": None, "index_1": I1, "index_2": I2,
         "tables": _tables(0.02)},
        {"related_pin": "TE", "pin": "Z", "timing_sense": "positive_unate",
         "timing_type": "three_state_enable", "when": None, "index_1": I1, "index_2": I2,
         "tables": _tables(0.05)},
        {"related_pin": "TE", "pin": "Z", "timing_sense": "negative_unate",
         "timing_type": "three_state_disable", "when": None, "index_1": I1, "index_2": I2,
         "tables": {"cell_rise": [[0.0108, 0.0108, 0.0108], [0.0377, 0.0377, 0.0377]],
                    "cell_fall": [[0.0695, 0.0695, 0.0695], [0.3899, 0.3899, 0.3899]]}},
    ],
    "pins": {"A": {"rise_capacitance": 0.00205, "fall_capacitance": 0.00206,
                   "capacitance": 0.002055},
             "TE": {"rise_capacitance": 0.00191, "fall_capacitance": 0.00187,
                    "capacitance": 0.00189},
             "Z": {"rise_capacitance": 0.00143, "fall_capacitance": 0.00141,
                   "capacitance": 0.00142}},
}


def test_three_state_cell_written(tmp_path, header, infos, kit):
    path = tmp_path / f"{NAME}.lib"
    write_library(path, header, NAME, [copy.deepcopy(EINVP_RESULT)], infos, kit, "test run")
    z = _pin(_cell(read_library(path)), "Z")
    attrs = {a.name: _text(a.value) for a in z.attributes}
    assert attrs["three_state"] == "!TE" and attrs["function"] == "(!A)"
    assert float(attrs["capacitance"]) == pytest.approx(0.00142)
    groups = {(_text(t["related_pin"]), _text(t["timing_type"])): t for t in z.get_groups("timing")}
    assert set(groups) == {("A", "combinational"), ("TE", "three_state_enable"),
                           ("TE", "three_state_disable")}
    assert _text(groups[("TE", "three_state_enable")]["timing_sense"]) == "positive_unate"
    disable = groups[("TE", "three_state_disable")]
    assert _text(disable["timing_sense"]) == "negative_unate"
    # the transitions of a disable as the kit writes them: scalar, zero
    for kind in ("rise_transition", "fall_transition"):
        (tab,) = disable.get_groups(kind)
        assert _text(tab.args[0]) == "scalar"
        assert float(_text(tab["values"][0] if isinstance(tab["values"], list)
                           else tab["values"])) == 0.0
    assert disable.get_groups("cell_rise")[0].get_array("values")[1][2] == pytest.approx(0.0377)
    assert disable.get_groups("cell_fall")[0].get_array("values")[0][0] == pytest.approx(0.0695)


def test_three_state_result_garbled_is_not_written(tmp_path, header, infos, kit):
    data = copy.deepcopy(EINVP_RESULT)
    data["arcs"][2]["tables"]["rise_transition"] = _tables(0.1)["rise_transition"]
    with pytest.raises(LibertyError, match="a disable group with a rise_transition table"):
        write_library(tmp_path / "x.lib", header, NAME, [data], infos, kit, "test run")
    data = copy.deepcopy(EINVP_RESULT)
    del data["pins"]["Z"]
    with pytest.raises(LibertyError, match="lacks 'Z'"):
        write_library(tmp_path / "x.lib", header, NAME, [data], infos, kit, "test run")
    data = copy.deepcopy(EINVP_RESULT)
    data["pins"]["Z"]["capacitance"] = float("nan")
    with pytest.raises(LibertyError, match="pin Z: capacitance is not finite"):
        write_library(tmp_path / "x.lib", header, NAME, [data], infos, kit, "test run")
    data = copy.deepcopy(EINVP_RESULT)
    del data["arcs"][1]["tables"]["fall_transition"]
    with pytest.raises(LibertyError, match="table fall_transition missing"):
        write_library(tmp_path / "x.lib", header, NAME, [data], infos, kit, "test run")


def test_disable_group_with_its_two_sigma_tables(tmp_path, header, infos, kit):
    sig = lambda k: (I1, I2, [[0.001 * k + 0.0001 * i for _ in I2] for i in range(2)])  # noqa: E731
    lvf = {(EINVP, "A->Z"): ("comment", "no LVF: test"),
           (EINVP, "TE->Z(enable)"): ("comment", "no LVF: test"),
           (EINVP, "TE->Z(disable)"): ("tables", {"ocv_sigma_cell_rise": sig(1),
                                                  "ocv_sigma_cell_fall": sig(2)})}
    path = tmp_path / f"{NAME}.lib"
    write_library(path, header, NAME, [copy.deepcopy(EINVP_RESULT)], infos, kit, "test run",
                  lvf=lvf)
    z = _pin(_cell(read_library(path)), "Z")
    (disable,) = [t for t in z.get_groups("timing")
                  if _text(t["timing_type"]) == "three_state_disable"]
    names = sorted(g.group_name for g in disable.groups if g.group_name.startswith("ocv_sigma"))
    assert names == ["ocv_sigma_cell_fall", "ocv_sigma_cell_rise"]
    assert disable.get_groups("ocv_sigma_cell_fall")[0].get_array("values")[1][0] == \
        pytest.approx(0.0021)
