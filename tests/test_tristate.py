"""The tristate bench (sifta.checks.tristate). Load half: OpenSTA's report on
tests/cases/tristate_lib.lib read line by line, the figure at its bound, a bench that
cannot run, and one run at tt with einvp_1 from its template. Disable half: the
library's disable tables read, and its figure at the bound with the second simulation's
delays given."""
import io
import re
import shutil

import pytest

from sifta.cells import generate
from sifta.checks import tristate as T
from sifta.kit import Kit

from conftest import ROOT

LIB = ROOT / "tests" / "cases" / "tristate_lib.lib"
# rise_capacitance and fall_capacitance of inv_1's A and einvp_1's Z in tristate_lib
C_IN = {"rise": 0.002056391, "fall": 0.002056343}
C_Z = {"rise": 0.001435173, "fall": 0.001422966}


@pytest.fixture(autouse=True)
def work(tmp_path, monkeypatch):
    for var in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(var, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))


@pytest.fixture(scope="module")
def report():
    return T.run_sta(LIB, sorted({c.slew for c in T.load_cases()}))


@pytest.fixture
def cells(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    (folder / f"{T.CELL}.spice").write_text(generate(T.CELL, Kit()))
    shutil.copy(ROOT / "cells" / f"{T.LOAD_CELL}.spice", folder)
    return folder


def read(text):
    return T.sta_delays(text, T.load_cases(), 1.8, 25.0)


def cut(text, mark):
    """text without the section that opens with the line `mark`."""
    lines = text.splitlines()
    start = lines.index(mark)
    end = next(k for k in range(start + 1, len(lines)) if lines[k].startswith("tristate_load "))
    return "\n".join(lines[:start] + lines[end:])


def bench(*args):
    out = io.StringIO()
    code = T.main(list(args), out=out)
    return code, out.getvalue()


# OpenSTA's report
def test_report_read(report):
    sta, net = read(report)
    assert len(sta) == 8
    for case, (delay, load) in sta.items():
        assert 10e-12 < delay < 300e-12, case
        # OpenSTA's load on z holds einvp_1's own Z capacitance besides inv_1's A
        assert load == pytest.approx(C_IN[case.edge] + C_Z[case.edge], abs=1e-6), case
    assert net["drivers"] == {"u1/Z": (T.CELL, "0.001423-0.001435")}
    assert net["loads"] == {"u2/A": (T.LOAD_CELL, "0.002056-0.002056")}
    assert net["total"] == "0.003479-0.003492"


# a three_state_disable group as report_dcalc prints it, with a constant slew table and a
# slew table of one index; the numbers are made up
DISABLE = """\
Library: tristate_lib
Cell: sky130_fd_sc_hd__einvp_1
Arc sense: negative_unate
Arc type: tristate disable
TE v -> Z 0Z
P = 1.000000 V = 1.800000 T = 25.000000
------- input_net_transition = 0.100000
|       total_output_net_capacitance = 0.003479
|        0.002000     0.004000
v      --------------------
0.050000 | 0.010000     0.011000
0.200000 | 0.012000     0.013000
Table value = 0.011240
PVT scale factor = 1.000000
Delay = 0.011240

Table value constant = 0.000000
PVT scale factor = 1.000000
Slew = 0.000000
Driver waveform slew = 0.000000

.............................................

TE v -> Z 1Z
P = 1.000000 V = 1.800000 T = 25.000000
------- input_net_transition = 0.100000
|       total_output_net_capacitance = 0.003492
|        0.002000     0.004000
v      --------------------
0.050000 | 0.090000     0.100000
0.200000 | 0.110000     0.120000
Table value = 0.104127
PVT scale factor = 1.000000
Delay = 0.104127

Table is indexed by
  total_output_net_capacitance = 0.003492
Table value = 0.000000
PVT scale factor = 1.000000
Slew = 0.000000
Driver waveform slew = 0.000000

.............................................
"""


def test_disable_arcs_read_beside_the_enable_arcs(report):
    mark = "tristate_load arcs TE slew_ns 0.1\n"
    assert report.count(mark) == 1
    text = report.replace(mark, mark + DISABLE)
    arcs = T.parse_sta(text)["arcs"]
    assert arcs[("TE v -> Z 0Z", 0.1)]["type"] == "tristate disable"
    assert arcs[("TE v -> Z 1Z", 0.1)]["delay"] == pytest.approx(0.104127)
    assert read(text) == read(report)


@pytest.mark.parametrize("mark, message", [
    ("tristate_load arcs TE slew_ns 0.1", "TE->Z rise, slew 0.1 ns .* section missing"),
    ("tristate_load arcs A slew_ns 0.4", "A->Z rise, slew 0.4 ns .* section missing"),
    ("tristate_load net z", "no report_net"),
])
def test_a_missing_section_fails(report, mark, message):
    with pytest.raises(T.TristateError, match=message):
        read(cut(report, mark))


def test_an_arc_without_its_delay_fails(report):
    text = report.replace("Delay = ", "Table value = ", 1)
    with pytest.raises(T.TristateError, match="has no Delay line"):
        read(text)


@pytest.mark.parametrize("line", ["Warning: tristate_lib.lib line 12, unknown attribute",
                                  "Delay = 0.05x", "Table value = "])
def test_an_unread_line_fails(report, line):
    lines = report.splitlines()
    at = lines.index("A v -> Z ^") + 1
    with pytest.raises(T.TristateError, match="cannot be read"):
        read("\n".join(lines[:at] + [line] + lines[at:]))


def test_a_line_before_any_section_fails(report):
    with pytest.raises(T.TristateError, match="before any section"):
        read("Warning: a line of its own\n" + report)


def test_cut_short_fails(report):
    assert report.splitlines()[-1] == "tristate_load end"
    with pytest.raises(T.TristateError, match="no end line"):
        read("\n".join(report.splitlines()[:-1]))
    with pytest.raises(T.TristateError, match="no end line"):
        read("")


def test_an_arc_given_twice_fails(report):
    lines = report.splitlines()
    start = lines.index("tristate_load arcs A slew_ns 0.02")
    end = lines.index("tristate_load arcs TE slew_ns 0.02")
    with pytest.raises(T.TristateError, match="given twice"):
        read("\n".join(lines[:end] + lines[start + 1:end] + lines[end:]))


def test_another_corner_or_slew_fails(report):
    with pytest.raises(T.TristateError, match="not the corner's 1.6 V and 100.0 C"):
        T.sta_delays(report, T.load_cases(), 1.6, 100.0)
    with pytest.raises(T.TristateError, match="A->Z rise, slew 0.05 ns .* section missing"):
        T.sta_delays(report, [T.Case("A", "rise", 0.05e-9)], 1.8, 25.0)


# figure
def test_just_past_and_just_inside():
    spice = 100e-12                                       # bound 5 ps
    assert T.worst_ratio([(spice + 5.01e-12, spice)]) > 1
    assert T.worst_ratio([(spice - 5.01e-12, spice)]) > 1
    assert T.worst_ratio([(spice + 4.99e-12, spice)]) < 1
    small = 20e-12                                        # bound 2 ps
    assert T.worst_ratio([(small - 2.01e-12, small)]) > 1
    assert T.worst_ratio([(small + 1.99e-12, small)]) < 1


def test_worst_in_both_orders():
    inside, past = (104e-12, 100e-12), (22.5e-12, 20e-12)   # 0.8 and 1.25
    assert T.worst_ratio([inside, past]) == pytest.approx(1.25)
    assert T.worst_ratio([past, inside]) == pytest.approx(1.25)
    with pytest.raises(T.TristateError):
        T.worst_ratio([])
    with pytest.raises(T.TristateError):
        T.worst_ratio([(float("nan"), 20e-12), inside])


# the bench
def test_bench_at_tt(cells):
    code, out = bench("--corner", "tt", "--library", str(LIB), "--cells", str(cells),
                      "--only", "load")
    assert code == 0, out
    cases = re.findall(r"^  (A|TE)->Z (rise|fall), slew ([0-9.]+) ns: ([0-9.]+), ([0-9.]+), "
                       r"([0-9.]+); ([0-9.]+)$", out, re.M)
    assert len(cases) == 8, out
    figure = re.findall(r"^load_over_bound = ([0-9.]+)$", out, re.M)
    assert len(figure) == 1, out
    worst = max(float(c[6]) for c in cases)
    assert float(figure[0]) == pytest.approx(worst, abs=1e-4)
    assert ("tristate: miss: load_over_bound" in out) == (worst > 1)
    assert "disable_over_bound" not in out


@pytest.mark.parametrize("k, code, strict_code", [(0.999, 0, 0), (1.001, 0, 1)])
def test_bench_bound_and_strict(report, cells, monkeypatch, k, code, strict_code):
    # every case at OpenSTA's delay except A->Z rise at 0.1 ns, whose d_SPICE is k
    # bounds (5%) below it
    sta, _ = read(report)
    spice = {c: d for c, (d, _) in sta.items()}
    one = T.Case("A", "rise", 0.1e-9)
    spice[one] = sta[one][0] / (1 + 0.05 * k)
    monkeypatch.setattr(T, "spice_delays", lambda *a: spice)
    args = ("--corner", "tt", "--library", str(LIB), "--cells", str(cells), "--only", "load")
    got, out = bench(*args)
    assert got == code
    assert re.search(rf"^load_over_bound = {k:.4f}$", out, re.M), out
    assert ("miss" in out) == (k > 1)
    assert bench(*args, "--strict")[0] == strict_code


def ports_swapped(cells):
    path = cells / f"{T.CELL}.spice"
    text = path.read_text()
    assert text.count(" A TE VGND") == 1
    path.write_text(text.replace(" A TE VGND", " TE A VGND"))
    return "ports TE A VGND"


def no_einvp(cells):
    (cells / f"{T.CELL}.spice").unlink()
    return "cell netlist .* missing"


@pytest.mark.parametrize("args, message", [
    (("--corner", "tt", "--library", str(ROOT / "tests" / "cases" / "tristate_none.lib")),
     "tristate_none.lib is missing"),
    (("--corner", "nokit", "--library", str(LIB)), "no configuration for corner 'nokit'"),
    (("--corner", "tt", "--library", "renamed"), "does not link"),
    (("--corner", "ss", "--library", str(LIB)), "not the corner's 1.6 V and 100.0 C"),
    (("--corner", "tt", "--library", str(LIB)), ports_swapped),
    (("--corner", "tt", "--library", str(LIB)), no_einvp),
])
def test_cannot_run(capsys, cells, tmp_path, args, message):
    if callable(message):
        message = message(cells)
    if "renamed" in args:
        # a library without einvp_1
        lib = tmp_path / "renamed.lib"
        lib.write_text(LIB.read_text().replace(f'cell ("{T.CELL}")', 'cell ("sky130_fd_sc_hd__x_1")'))
        args = tuple(str(lib) if a == "renamed" else a for a in args)
    code = T.main([*args, "--cells", str(cells)])
    captured = capsys.readouterr()
    assert code == 2
    assert captured.out == ""
    assert re.search(rf"^tristate: cannot run: .*{message}", captured.err, re.S), captured.err


def test_no_sta_cannot_run(capsys, cells, monkeypatch):
    monkeypatch.setenv("PATH", "")
    code = T.main(["--corner", "tt", "--library", str(LIB), "--cells", str(cells)])
    assert code == 2
    assert "tristate: cannot run: sta (OpenSTA) is not on PATH" in capsys.readouterr().err


# the disable half
def disable_lib(tmp_path, rise=(0.0108, 0.0095, 0.0378), fall=(0.0695, 0.1184, 0.3899),
                slews="0.01, 0.1, 1.5"):
    """tristate_lib.lib with a three_state_disable group on einvp_1's Z (values in ns,
    one a slew, flat over two loads)."""
    rows = lambda vals: ", ".join(f'"{v}, {v}"' for v in vals)   # noqa: E731
    group = (f'timing () {{ related_pin : "TE"; timing_sense : negative_unate; '
             f'timing_type : three_state_disable; '
             f'cell_rise (sifta_delay_3x2) {{ index_1 ("{slews}"); index_2 ("0.0025, 0.08"); '
             f'values ({rows(rise)}); }} '
             f'cell_fall (sifta_delay_3x2) {{ index_1 ("{slews}"); index_2 ("0.0025, 0.08"); '
             f'values ({rows(fall)}); }} '
             f'rise_transition (scalar) {{ values ("0"); }} '
             f'fall_transition (scalar) {{ values ("0"); }} }}\n')
    text = LIB.read_text()
    mark = 'three_state : "(!TE)";\n'
    assert text.count(mark) == 1
    path = tmp_path / "disable.lib"
    # under the name of the corner's library, as the bench reads it
    text = text.replace("library (tristate_lib)", "library (sifta_tt_025C_1v80)", 1)
    path.write_text(text.replace(mark, mark + group))
    return path


def test_disable_tables_read(tmp_path):
    slews, tables = T.disable_tables(disable_lib(tmp_path), "sifta_tt_025C_1v80")
    assert slews == pytest.approx([0.01e-9, 0.1e-9, 1.5e-9])
    assert tables["cell_rise"] == pytest.approx([10.8e-12, 9.5e-12, 37.8e-12])
    assert tables["cell_fall"] == pytest.approx([69.5e-12, 118.4e-12, 389.9e-12])


def test_disable_tables_refused(tmp_path):
    with pytest.raises(T.TristateError, match="0 three_state_disable groups"):
        T.disable_tables(LIB, "tristate_lib")
    with pytest.raises(T.TristateError, match="not sifta_ss"):
        T.disable_tables(disable_lib(tmp_path), "sifta_ss_100C_1v60")
    with pytest.raises(T.TristateError, match="do not fit|unreadable"):
        T.disable_tables(disable_lib(tmp_path, rise=(0.01, 0.02)), "sifta_tt_025C_1v80")
    with pytest.raises(T.TristateError, match="is missing"):
        T.disable_tables(tmp_path / "none.lib", "sifta_tt_025C_1v80")


def _second(monkeypatch, delays, error=None):
    """The second simulation's delays at the middle slew given ({table: s}), disable_lib's
    own at its other slews, the last crossing at the first, and the study's runs."""
    own = {"cell_rise": (10.8e-12, 37.8e-12), "cell_fall": (69.5e-12, 389.9e-12)}

    def second(cfg, kit, header, folder, cells, table, slew):
        if error:
            raise T.TristateError(error)
        d = delays[table] if slew == pytest.approx(0.1e-9) else \
            own[table][slew > 0.1e-9]
        return {"delay": d, "last": d, "i0": -1e-4 if table == "cell_rise" else 5e-5,
                "step": 0.25e-12, "deck": folder / f"second_{table}.sp"}
    study = {(t, h, r): 1e-12 for t in T.DISABLE_A for h in T.STUDY_HOLDS
             for r in ("source", "supply")}
    monkeypatch.setattr(T, "second_delay", second)
    monkeypatch.setattr(T, "disable_study", lambda *a: study)


def disable_bench(tmp_path):
    code, out = bench("--corner", "tt", "--library", str(disable_lib(tmp_path)), "--only",
                      "disable")
    assert code == 0, out
    return float(re.search(r"^disable_over_bound = ([0-9.]+)$", out, re.M).group(1)), out


# disable_lib's values at its middle slew (0.1 ns)
TABLE = {"cell_rise": 9.5e-12, "cell_fall": 118.4e-12}


@pytest.mark.parametrize("offset, past", [(1.999e-12, False), (2.001e-12, True),
                                          (-1.999e-12, False), (-2.001e-12, True)])
def test_disable_just_inside_and_just_past(tmp_path, monkeypatch, offset, past):
    # cell_rise 9.5 ps: the bound is 2 ps; cell_fall exact
    _second(monkeypatch, {**TABLE, "cell_rise": TABLE["cell_rise"] + offset})
    figure, out = disable_bench(tmp_path)
    assert (figure > 1) == past and figure == pytest.approx(abs(offset) / 2e-12, abs=1e-4)
    assert ("tristate: miss: disable_over_bound" in out) == past


def test_disable_worst_in_both_orders(tmp_path, monkeypatch):
    # cell_fall: 5% of (118.4 + x) is the bound, so 3.0359 ps is 0.5 and 4.9333 ps 0.8;
    # cell_rise: 1 ps is 0.5 and 1.6 ps 0.8 of 2 ps
    for rise, fall in ((1.6e-12, 3.0359e-12), (1.0e-12, 4.9333e-12)):
        _second(monkeypatch, {"cell_rise": TABLE["cell_rise"] + rise,
                              "cell_fall": TABLE["cell_fall"] + fall})
        figure, out = disable_bench(tmp_path)
        assert figure == pytest.approx(0.8, abs=1e-4), out


def test_disable_swapped_edges_miss(tmp_path, monkeypatch):
    # each table against the other table's second simulation (the tt run's 9.537 and
    # 118.453 ps)
    _second(monkeypatch, {"cell_rise": 118.453e-12, "cell_fall": 9.537e-12})
    figure, out = disable_bench(tmp_path)
    ratios = re.findall(r"^  cell_(?:rise|fall) \(.*\), 100 ps, first: .*; ([0-9.]+)$", out,
                        re.M)
    assert len(ratios) == 2 and all(float(x) > 1 for x in ratios), out
    assert "tristate: miss: disable_over_bound" in out


def test_disable_failed_run_cannot_run(tmp_path, monkeypatch, capsys):
    _second(monkeypatch, {}, error="ngspice -b second_cell_rise.sp: no result of measure t_off")
    code = T.main(["--corner", "tt", "--library", str(disable_lib(tmp_path)), "--only",
                   "disable"])
    assert code == 2
    assert "tristate: cannot run: ngspice -b" in capsys.readouterr().err


def test_sta_time_out(monkeypatch):
    monkeypatch.setattr(T, "STA_TIMEOUT", 1e-3)
    with pytest.raises(RuntimeError, match=r"sta .*tristate_load\.tcl: no end within its "
                       r"time-out"):
        T.run_sta(LIB, [0.1e-9])
