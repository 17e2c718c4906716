"""sifta.kit: kit, corner, Liberty header, netlist, LEF and model include.

Modified kit files are made at run time in tmp_path from the kit on this machine;
nothing of the kit is kept in the repository.
"""
import re
from pathlib import Path

import pytest

from sifta.kit import (NOM_ATTRS, OTHER_ATTRS, THRESHOLD_ATTRS, UNIT_ATTRS,
                       Kit, KitError, read_header, read_subckt, write_model_include)

CASES = Path(__file__).parent / "cases"
INV = "sky130_fd_sc_hd__inv_1"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def tt_header(kit):
    return kit.header("tt_025C_1v80")


@pytest.fixture(scope="module")
def header_lines(kit):
    """The tt Liberty header: the lines before the first cell group."""
    out = []
    with open(kit.lib_path("tt_025C_1v80")) as fh:
        for line in fh:
            if re.match(r"\s*cell\s*\(", line):
                break
            out.append(line)
    assert 100 < len(out) < 400
    return out


def _write(tmp_path, lines, name="hdr.lib"):
    path = tmp_path / name
    path.write_text("".join(lines) + '    cell ("x") {}\n}\n')
    return path


# kit and corner
def test_unknown_kit_raises():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_kit_root_elsewhere_raises(tmp_path):
    with pytest.raises(KitError, match="sky130A"):
        Kit("sky130A", pdk_root=str(tmp_path))


def test_made_up_corner_is_refused_with_the_kits_list(kit):
    with pytest.raises(KitError, match="nocorner") as err:
        kit.header("nocorner")
    for shipped in ("tt_025C_1v80", "ss_100C_1v60", "ss_100C_1v40", "ff_n40C_1v95"):
        assert shipped in str(err.value)


def test_corners_are_the_kits_files(kit):
    corners = kit.corners()
    files = {p.name for p in (kit.ref / "lib").glob("*.lib")}
    assert {"tt_025C_1v80", "ss_100C_1v60", "ss_100C_1v40", "ff_n40C_1v95"} <= set(corners)
    assert all(f"sky130_fd_sc_hd__{c}.lib" in files for c in corners)
    # the ccsnoise files repeat a corner with noise data; they are not corners of their own
    assert not any("ccsnoise" in c for c in corners)
    assert len(corners) == len([f for f in files if "ccsnoise" not in f])


def test_corners_come_from_the_kit_not_a_list(tmp_path):
    lib = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    lib.mkdir(parents=True)
    (lib / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text("library (x) {}\n")
    fake = Kit("sky130A", pdk_root=str(tmp_path))
    assert fake.corners() == ["tt_025C_1v80"]
    with pytest.raises(KitError, match=r"ss_100C_1v60.*ships: tt_025C_1v80\)$"):
        fake.lib_path("ss_100C_1v60")


def test_corner_no_configuration_names_reads_its_header(kit):
    root = Path(__file__).resolve().parent.parent
    configs = " ".join(p.read_text() for p in (root / "configs").glob("*.toml"))
    assert "ss_100C_1v40" not in configs
    h = kit.header("ss_100C_1v40")
    assert h.vdd == pytest.approx(1.40) and h.temperature == pytest.approx(100.0)
    assert h.attrs["default_operating_conditions"] == "ss_100C_1v40"


def test_shipped_corner_headers_agree_with_their_names(kit):
    for corner in kit.corners():
        h = kit.header(corner)
        # e.g. ss_100C_1v60: 1.60 V, 100 C
        m = re.fullmatch(r"\w\w_(n?)(\d+)C_(\d)v(\d+)", corner)
        volts = float(f"{m.group(3)}.{m.group(4)}")
        temp = float(m.group(2)) * (-1 if m.group(1) else 1)
        assert h.vdd == pytest.approx(volts), corner
        assert h.temperature == pytest.approx(temp), corner
        assert h.attrs["default_operating_conditions"] == corner
        oc = h.operating_conditions[corner]
        assert (oc["voltage"], oc["temperature"]) == (pytest.approx(volts), pytest.approx(temp))


# tt header facts
def test_tt_header_values(tt_header):
    h = tt_header
    assert [h.attrs[f"input_threshold_pct_{e}"] for e in ("rise", "fall")] == [50.0, 50.0]
    assert [h.attrs[f"output_threshold_pct_{e}"] for e in ("rise", "fall")] == [50.0, 50.0]
    assert [h.attrs[f"slew_lower_threshold_pct_{e}"] for e in ("rise", "fall")] == [20.0, 20.0]
    assert [h.attrs[f"slew_upper_threshold_pct_{e}"] for e in ("rise", "fall")] == [80.0, 80.0]
    assert h.derate == 1.0
    assert h.attrs["nom_voltage"] == 1.8 and h.vdd == 1.8
    assert h.attrs["default_operating_conditions"] == "tt_025C_1v80"
    assert h.pct("slew_upper_threshold_pct_rise") == 0.8
    assert h.capacitive_load_unit == (1.0, "pf")
    assert h.time_unit_s == 1e-9 and h.cap_unit_f == 1e-12
    assert h.voltage_map["VPWR"] == 1.8 and h.voltage_map["VGND"] == 0.0


# garbled and incomplete headers
def _replace_once(lines, old, new):
    hits = [k for k, line in enumerate(lines) if old in line]
    assert len(hits) == 1, old
    out = list(lines)
    out[hits[0]] = out[hits[0]].replace(old, new)
    return out


@pytest.mark.parametrize("old, new", [
    ('time_unit : "1ns";', 'time_unit : "1ns;'),                       # broken quote
    ('operating_conditions ("tt_025C_1v80") {',
     'operating_conditions ("tt_025C_1v80") '),                        # lost brace
    ('tree_type : "balanced_tree";', 'tree_type : "balanced_tree"; }'),  # extra brace
])
def test_garbled_header_raises(tmp_path, header_lines, old, new):
    path = _write(tmp_path, _replace_once(header_lines, old, new))
    with pytest.raises(KitError, match="garbled"):
        read_header(path, "tt_025C_1v80")


def test_untouched_copy_reads(tmp_path, header_lines, tt_header):
    h = read_header(_write(tmp_path, header_lines), "tt_025C_1v80")
    assert h.attrs == tt_header.attrs
    assert h.operating_conditions == tt_header.operating_conditions


REQUIRED = UNIT_ATTRS + THRESHOLD_ATTRS + NOM_ATTRS + OTHER_ATTRS + (
    "capacitive_load_unit", "voltage_map")


@pytest.mark.parametrize("name", REQUIRED)
def test_missing_attribute_raises(tmp_path, header_lines, name):
    pat = re.compile(r"\s*" + name + r"\s*[:(]")
    lines = [line for line in header_lines if not pat.match(line)]
    assert len(lines) < len(header_lines)
    with pytest.raises(KitError, match=name):
        read_header(_write(tmp_path, lines), "tt_025C_1v80")


def test_threshold_not_a_number_raises(tmp_path, header_lines):
    lines = _replace_once(header_lines, "slew_derate_from_library : 1.0000000000;",
                          "slew_derate_from_library : fast;")
    with pytest.raises(KitError, match="slew_derate_from_library"):
        read_header(_write(tmp_path, lines), "tt_025C_1v80")


def test_default_operating_conditions_missing_raises(tmp_path, header_lines):
    lines = _replace_once(header_lines, 'default_operating_conditions : "tt_025C_1v80";',
                          'default_operating_conditions : "tt_999C_9v99";')
    with pytest.raises(KitError, match="tt_999C_9v99"):
        read_header(_write(tmp_path, lines), "tt_025C_1v80")


def test_operating_conditions_without_voltage_raises(tmp_path, header_lines):
    lines = [line for line in header_lines if not re.match(r"\s*voltage\s*:", line)]
    with pytest.raises(KitError, match="voltage"):
        read_header(_write(tmp_path, lines), "tt_025C_1v80")


def test_header_without_cells_raises(tmp_path, header_lines):
    path = tmp_path / "truncated.lib"
    path.write_text("".join(header_lines))
    with pytest.raises(KitError, match="truncated"):
        read_header(path, "tt_025C_1v80")


def test_missing_liberty_file_raises(tmp_path):
    with pytest.raises(KitError, match="missing"):
        read_header(tmp_path / "none.lib")


# netlist and layout
def test_inv_1_sizes(kit):
    sub = kit.subckt(INV)
    assert sub.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    by_model = {d.model: d for d in sub.devices}
    assert len(by_model) == 2
    n = by_model["sky130_fd_pr__nfet_01v8"]
    p = by_model["sky130_fd_pr__pfet_01v8_hvt"]
    # w=650000u -> 0.65, w=1e+06u -> 1.0, l=150000u -> 0.15 (um under .option scale=1.0u)
    assert (n.w, n.l) == (0.65, 0.15)
    assert (p.w, p.l) == (1.0, 0.15)
    assert (n.g, p.g) == ("A", "A")


def test_unknown_cell_raises(kit):
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nocell_1"):
        kit.subckt("sky130_fd_sc_hd__nocell_1")
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nocell_1"):
        kit.area("sky130_fd_sc_hd__nocell_1")


def test_inv_1_area(kit):
    # LEF: SIZE 1.380 BY 2.720 -> 1.38 * 2.72 = 3.7536 um^2
    assert kit.area(INV) == pytest.approx(3.7536, abs=1e-9)


def test_subckt_with_continued_device_line():
    sub = read_subckt(CASES / "subckts.spice", "t_inv")
    assert [(d.name, d.model, d.w, d.l) for d in sub.devices] == [
        ("X0", "sky130_fd_pr__nfet_01v8", 0.42, 0.15),
        ("X1", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)]


def test_subckt_with_continued_port_list():
    sub = read_subckt(CASES / "subckts.spice", "t_long_ports")
    assert sub.ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(sub.devices) == 2


@pytest.mark.parametrize("cell, match", [
    ("t_no_l", "lacks w or l"),
    ("t_not_device", "not a device"),
    ("t_bad_w", "not understood"),
    ("t_absent", "t_absent"),
])
def test_garbled_subckt_raises(cell, match):
    with pytest.raises(KitError, match=match):
        read_subckt(CASES / "subckts.spice", cell)


def test_subckt_bad_number_raises_kit_error():
    with pytest.raises(KitError):
        read_subckt(CASES / "subckts.spice", "t_bad_w2")


# model include
def test_missing_model_section_raises(kit, tmp_path):
    with pytest.raises(KitError, match="nosection"):
        write_model_include(kit.combined, "nosection", tmp_path)


@pytest.mark.parametrize("section", ["tt", "ss", "ff"])
def test_model_include_strips_tails(kit, tmp_path, section):
    top = write_model_include(kit.combined, section, tmp_path)
    includes = [line.split()[1] for line in top.read_text().splitlines()
                if line.startswith(".include")]
    restated = [Path(p) for p in includes if Path(p).parent == tmp_path]
    direct = [Path(p) for p in includes if Path(p).parent != tmp_path]
    assert restated, "no parameter file restated"
    assert [p.name for p in direct] == ["models_global.spice", "models_fet.spice"]
    for path in restated:
        assert path.name.startswith(f"{section}__parameters_")
        text = path.read_text()
        for line in text.splitlines():
            assert "AGAUSS" not in line and "GAUSS(" not in line, line
        # restated line for line: as many lines as the kit's file
        src = kit.combined / "continuous" / path.name.split("__", 1)[1]
        assert len(text.splitlines()) == len(src.read_text().splitlines())
    fet = [p for p in restated if "parameters_fet_" in p.name]
    assert len(fet) == 1
    polycd = [ln for ln in fet[0].read_text().splitlines() if ln.startswith(".param sw_polycd ")]
    assert len(polycd) == 1 and re.fullmatch(r"\.param sw_polycd = \{[^}]*\}", polycd[0])
    if section == "tt":
        assert polycd[0] == ".param sw_polycd = {0.0+corner_factor*0.0}"


def _fake_combined(tmp_path, section_body):
    combined = tmp_path / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(
        f"* made-up model library\n.lib fake\n{section_body}\n.endl fake\n")
    (combined / "continuous" / "models_fet.spice").write_text("* fets\n")
    (combined / "continuous" / "models_global.spice").write_text("* global\n")
    return combined


def test_fake_section_tail_and_nominal(tmp_path):
    combined = _fake_combined(tmp_path, ".param MC_PR_SWITCH=0\n"
                              ".include continuous/parameters_x.spice\n"
                              ".include continuous/models_global.spice\n"
                              ".include continuous/models_fet.spice\n"
                              ".include continuous/models_bjt.spice")
    (combined / "continuous" / "parameters_x.spice").write_text(
        ".param a = {1.5+corner_factor*0.25} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1,1)\n"
        ".param b = 2.0\n")
    work = tmp_path / "work"
    top = write_model_include(combined, "fake", work)
    assert (work / "fake__parameters_x.spice").read_text() == \
        ".param a = {1.5+corner_factor*0.25}\n.param b = 2.0\n"
    text = top.read_text()
    assert ".param MC_PR_SWITCH=0" in text
    assert "models_bjt" not in text


def test_fake_section_missing_file_raises(tmp_path):
    combined = _fake_combined(tmp_path, ".include continuous/parameters_gone.spice\n"
                              ".include continuous/models_fet.spice")
    with pytest.raises(KitError, match="parameters_gone.spice"):
        write_model_include(combined, "fake", tmp_path / "work")


def test_fake_section_without_fet_models_raises(tmp_path):
    combined = _fake_combined(tmp_path, ".include continuous/models_global.spice")
    with pytest.raises(KitError, match="models_fet"):
        write_model_include(combined, "fake", tmp_path / "work")


def test_section_without_end_raises(tmp_path):
    combined = tmp_path / "combined"
    combined.mkdir()
    (combined / "sky130.lib.spice").write_text(".lib fake\n.include x.spice\n")
    with pytest.raises(KitError, match="fake"):
        write_model_include(combined, "fake", tmp_path / "work")
