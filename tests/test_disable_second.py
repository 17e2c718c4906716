"""The disable half's second simulation (sifta.checks.tristate): the bench's measure lines
on a hand-made current, the flat deck, ngspice's log read strictly, a run past its
time-out, the first and last crossings at the bound on made-up logs, the three slews,
and one run at tt on the committed library."""
import io
import re

import pytest

from sifta import external
from sifta.checks import tristate as T
from sifta.checks.affine import ratio

from conftest import ROOT

LEAD, STOP = 20e-12, 400e-12

# TE falls from 1.8 V over 20-220 ps (0.9 V at 120 ps); the current drawn from Z is
# 100 uA up to 120 ps, then falls straight to `last` uA at 220 ps
HAND = """\
* disable measure on a hand-made current
V_TE in_te 0 pwl(0 1.8 20p 1.8 220p 0 1 0)
V_ZH z 0 0.9
I_Z {plus} {minus} pwl(0 100u 120p 100u 220p {last}u {tail} 1 {last}u)
.tran 1p 400p 0 1p
{measure}
.end
"""


@pytest.fixture(autouse=True)
def work(tmp_path, monkeypatch):
    for var in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(var, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))


def hand_deck(tmp_path, last=0, sign=1, tran=None, tail=""):
    text = HAND.format(plus="z" if sign > 0 else "0", minus="0" if sign > 0 else "z",
                       last=last, tail=tail, measure=T.measure_lines(LEAD, 0.9, 0.1, STOP))
    if tran:
        text = text.replace(".tran 1p 400p 0 1p", tran)
    deck = tmp_path / "hand.sp"
    deck.write_text(text)
    return deck


@pytest.mark.parametrize("sign", [1, -1])
def test_hand_current(tmp_path, sign):
    # 10% of 100 uA is 10 uA at 120 + 0.9 x 100 ps = 210 ps; TE's 0.9 V at 120 ps.
    # A current source from z to 0 takes current out of V_ZH's + node: i(v_zh) < 0
    m = T.run_batch(hand_deck(tmp_path, sign=sign))
    assert m["i0"] == pytest.approx(-sign * 100e-6, rel=1e-6)
    assert m["t_te"] == pytest.approx(120e-12, abs=1e-16)
    assert m["t_off"] == pytest.approx(210e-12, abs=1e-16)
    assert m["t_off"] - m["t_te"] == pytest.approx(90e-12, abs=1e-16)
    assert m["t_last"] == m["t_off"]
    assert m["i_end"] == pytest.approx(0.0, abs=1e-12)


def test_deck_carries_both_crossings(tmp_path):
    text = T.measure_lines(LEAD, 0.9, 0.1, STOP)
    assert "meas tran t_off when i_ratio=0.1 cross=1 td=2e-11" in text.splitlines()
    assert "meas tran t_last when i_ratio=0.1 fall=LAST td=2e-11" in text.splitlines()
    # the current comes back to 20 uA over 240-260 ps and falls to 0 at 300 ps: 10 uA at
    # 210 ps (first), 230 ps (rising) and 280 ps (last)
    m = T.run_batch(hand_deck(tmp_path, tail="240p 20u 260p 20u 300p 0"))
    assert m["t_off"] == pytest.approx(210e-12, abs=1e-16)
    assert m["t_last"] == pytest.approx(280e-12, abs=1e-16)


def test_no_last_crossing_measure_cannot_run(tmp_path):
    deck = hand_deck(tmp_path)
    text = deck.read_text()
    deck.write_text("".join(ln for ln in text.splitlines(True) if "t_last" not in ln))
    with pytest.raises(T.TristateError, match="no result of measure t_last"):
        T.run_batch(deck)


def test_no_crossing_cannot_run(tmp_path):
    # the current stops at 50 uA, so it never falls to 10 uA
    with pytest.raises(T.TristateError, match=r"(?s)hand\.sp .*log .*hand\.log.*t_off when "
                       r"i_ratio=0\.1 .* failed"):
        T.run_batch(hand_deck(tmp_path, last=50))


def _disable_only(capsys) -> tuple:
    """(exit code, standard error) of the bench's disable half at tt on the committed sample."""
    code = T.main(["--corner", "tt", "--library", str(ROOT / "liberty" /
                                                      "sifta_tt_025C_1v80.lib"),
                   "--only", "disable"])
    return code, capsys.readouterr().err


def test_bench_no_crossing_cannot_run(monkeypatch, capsys):
    # the runs stop at 125 ps: the 10 ps slew's pass, and at 122.5 ps the run ends after
    # TE's threshold (122 ps) and before the current falls
    import sifta.point as P
    monkeypatch.setattr(P, "tran_settings", lambda full, load: (1e-12, 125e-12))
    code, err = _disable_only(capsys)
    assert code == 2
    assert re.search(r"tristate: cannot run: ngspice -b \S+/second_cell_rise_122\.5ps\.sp \(log "
                     r"\S+\):\n  Error: measure  t_off  when\(WHEN\) : out of interval\n"
                     r"  meas tran t_off when i_ratio=0\.1 .* failed!$", err, re.M), err


def test_time_out_names_ngspice_deck_and_log(tmp_path):
    deck = hand_deck(tmp_path, tran=".tran 1f 1m 0 1f")
    with pytest.raises(external.TimedOut) as info:
        T.run_batch(deck, timeout=1.0)
    text = str(info.value)
    assert f"ngspice -b {deck}" in text and "time-out of 1 s" in text
    assert f"log {tmp_path / 'hand.log'}" in text


def test_bench_time_out_cannot_run(monkeypatch, capsys):
    monkeypatch.setattr(T, "NGSPICE_TIMEOUT", 1e-3)
    code, err = _disable_only(capsys)
    assert code == 2
    assert re.search(r"tristate: cannot run: ngspice -b \S+/second_cell_rise_10ps\.sp: no "
                     r"end within its time-out .*log \S+/second_cell_rise_10ps\.log", err), err


def test_failed_deck_cannot_run(tmp_path):
    deck = hand_deck(tmp_path)
    deck.write_text(deck.read_text().replace("V_ZH z 0 0.9", "Q_ZH z 0 0.9"))
    with pytest.raises(T.TristateError, match=r"hand\.sp exited 1"):
        T.run_batch(deck)


GOOD = """\
No. of Data Rows : 2279
i0                  =  -1.592245e-04
t_te                =  1.220617e-10
t_off               =  1.315990e-10
t_last              =  1.315990e-10
i_end               =  2.050341e-08
Note: Simulation executed from .control section
"""


@pytest.mark.parametrize("old, new, message", [
    ("t_off               =  1.315990e-10\n", "", "no result of measure t_off"),
    ("t_last              =  1.315990e-10\n", "", "no result of measure t_last"),
    ("t_last              =  1.315990e-10\n",
     " meas tran t_last when i_ratio=0.1 fall=LAST td=2e-11 failed!\n", "failed!"),
    ("t_off               =  1.315990e-10\n",
     " meas tran t_off when i_ratio=0.1 cross=1 td=2e-11 failed!\n", "failed!"),
    ("i_end               =  2.050341e-08", "i_end               =  nan", "cannot be read"),
    ("t_te                =  1.220617e-10", "t_te = 1.22e-10 s", "cannot be read"),
    ("i0                  =  -1.592245e-04\n",
     "i0                  =  -1.592245e-04\ni0 = -1.5e-04\n", "i0 given twice"),
    ("No. of Data Rows", "Warning: singular matrix\nNo. of Data Rows", "singular matrix"),
])
def test_log_read_strictly(old, new, message):
    assert T.read_measures(GOOD, "log")["t_off"] == 1.315990e-10
    assert GOOD.count(old) == 1
    with pytest.raises(T.TristateError, match=message):
        T.read_measures(GOOD.replace(old, new), "log")


def test_flat_devices(tmp_path):
    nets = {"A": "in_a", "TE": "in_te", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr",
            "VPWR": "vpwr", "Z": "z"}
    path = ROOT / "cells" / f"{T.CELL}.spice"
    lines = T.flat_devices(path, T.CELL, nets).splitlines()
    assert len(lines) == 6
    assert "Xna z in_a x1_n_pd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in lines
    assert "Xpe x1_n_pu x1_te_b vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15" in lines
    other = tmp_path / "other.spice"
    text = path.read_text()
    other.write_text(text.replace(".ends", "R1 Z A 1k\n.ends"))
    with pytest.raises(T.TristateError, match="cannot be written flat"):
        T.flat_devices(other, T.CELL, nets)
    other.write_text(text.replace(".ends", ""))
    with pytest.raises(T.TristateError, match="ended by .ends"):
        T.flat_devices(other, T.CELL, nets)
    with pytest.raises(T.TristateError, match="port.* TE have no net"):
        T.flat_devices(path, T.CELL, {k: v for k, v in nets.items() if k != "TE"})


def test_at_tt():
    out = io.StringIO()
    lib = ROOT / "liberty" / "sifta_tt_025C_1v80.lib"
    code = T.main(["--corner", "tt", "--library", str(lib), "--only", "disable"], out=out)
    text = out.getvalue()
    assert code == 0, text
    cases = {(m[0], float(m[1]), m[2]): [float(x) for x in m[3:]] for m in re.findall(
        r"^  (cell_rise|cell_fall) \(.*\), ([0-9.]+) ps, (first|last): ([-0-9.]+), ([-0-9.]+), "
        r"([-0-9.]+); ([0-9.]+)$", text, re.M)}
    slews, _ = T.disable_tables(lib, "sifta_tt_025C_1v80")
    ps = sorted({s for _, s, _ in cases})
    assert ps == pytest.approx([slews[0] * 1e12, slews[5] * 1e12, slews[-1] * 1e12], abs=0.05)
    assert len(cases) == 12, text
    figure = float(re.search(r"^disable_over_bound = ([0-9.]+)$", text, re.M).group(1))
    assert figure <= 1 and figure == pytest.approx(max(c[3] for c in cases.values()), abs=1e-4)
    assert all(c[2] < 0 for (t, _, _), c in cases.items() if t == "cell_rise")
    assert all(c[2] > 0 for (t, _, _), c in cases.items() if t == "cell_fall")
    # the last line's reference is the first line's second simulation
    for (t, s, x), c in cases.items():
        if x == "last":
            assert c[0] == cases[(t, s, "first")][1]
    # the study is printed apart from the figure
    assert len(re.findall(r"^  study cell_(rise|fall), hold ", text, re.M)) == 6
    # swapped edges miss on the same run's numbers
    for s in ps:
        table = {t: cases[(t, s, "first")][0] * 1e-12 for t in T.DISABLE_A}
        second = {t: cases[(t, s, "first")][1] * 1e-12 for t in T.DISABLE_A}
        assert ratio(second["cell_fall"], table["cell_rise"]) > 1
        assert ratio(second["cell_rise"], table["cell_fall"]) > 1


@pytest.mark.parametrize("table, i0, i_end, last, message", [
    ("cell_rise", -1.001e-6, -0.0999e-6, 131e-12, None),
    ("cell_rise", -0.999e-6, 0.0, 131e-12, "before the edge, not below -1e-06 A"),
    ("cell_rise", 1e-4, 0.0, 131e-12, "before the edge, not below -1e-06 A"),
    ("cell_fall", 1.001e-6, 0.0999e-6, 131e-12, None),
    ("cell_fall", 0.999e-6, 0.0, 131e-12, "before the edge, not above 1e-06 A"),
    ("cell_fall", 1e-4, 0.1001e-4, 131e-12, "still 0.1001 of its value"),
    ("cell_rise", -1e-4, -0.1001e-4, 131e-12, "still 0.1001 of its value"),
    ("cell_rise", -1e-4, 0.0, 130.9e-12, "last 10% crossing 1.309e-10 s before the first"),
])
def test_current_limits(tmp_path, monkeypatch, table, i0, i_end, last, message):
    # the driver current before the edge (1 uA, of the state's sign) and at the stop time
    # (10% of it), and the last crossing not before the first, with ngspice's results given
    from sifta.checks.affine import signoff_corner
    cfg, kit, header = signoff_corner("tt")
    m = {"i0": i0, "t_te": 122e-12, "t_off": 131e-12, "t_last": last, "i_end": i_end}
    monkeypatch.setattr(T, "run_batch", lambda deck: m)
    folder = tmp_path / "disable"
    folder.mkdir()
    args = (cfg, kit, header, folder, ROOT / "cells", table, 122.474e-12)
    if message is None:
        assert T.second_delay(*args)["delay"] == pytest.approx(9e-12)
    else:
        with pytest.raises(T.TristateError, match=message):
            T.second_delay(*args)


# a made-up log of the second simulation: TE's threshold at 100 ps
LOG = """\
No. of Data Rows : 2279
i0                  =  {i0:.6e}
t_te                =  1.000000e-10
t_off               =  {t_off:.9e}
t_last              =  {t_last:.9e}
i_end               =  0.000000e+00
Note: Simulation executed from .control section
"""


def _library(corner):
    """(path, slews, tables) of the corner's committed library."""
    name = {"tt": "sifta_tt_025C_1v80", "ss": "sifta_ss_100C_1v60"}[corner]
    lib = ROOT / "liberty" / f"{name}.lib"
    return (lib, *T.disable_tables(lib, name))


def _made_up(monkeypatch, capsys, corner, late, drop=()):
    """The bench's disable half on the committed library of the corner, each run's log
    made up: the first crossing at the table's value, the last `late` {(table, slew
    index): s} after it; the measures in drop left out. (exit code, output, error)."""
    lib, slews, tables = _library(corner)
    by_name = {f"second_{t}_{s * 1e12:.4g}ps.sp": (t, k)
               for k, s in enumerate(slews) for t in T.DISABLE_A}

    def run_batch(deck):
        t, k = by_name[deck.name]
        d = tables[t][k]
        text = LOG.format(i0=-1e-4 if t == "cell_rise" else 5e-5, t_off=1e-10 + d,
                          t_last=1e-10 + d + late.get((t, k), 0.0))
        text = "".join(ln for ln in text.splitlines(True) if ln.split()[0] not in drop)
        return T.read_measures(text, f"ngspice -b {deck}")

    monkeypatch.setattr(T, "run_batch", run_batch)
    monkeypatch.setattr(T, "disable_study", lambda *a: {
        (t, h, r): 1e-12 for t in T.DISABLE_A for h in T.STUDY_HOLDS
        for r in ("source", "supply")})
    out = io.StringIO()
    code = T.main(["--corner", corner, "--library", str(lib), "--only", "disable"], out=out)
    return code, out.getvalue(), capsys.readouterr().err


def _figure(out):
    return float(re.search(r"^disable_over_bound = ([0-9.]+)$", out, re.M).group(1))


@pytest.mark.parametrize("corner, table, k", [("tt", "cell_rise", 0), ("tt", "cell_fall", -1),
                                              ("ss", "cell_rise", -1)])
@pytest.mark.parametrize("share", [0.999, 1.001])
def test_last_crossing_at_the_bound(monkeypatch, capsys, corner, table, k, share):
    # the bound is 2 ps at tt's cell_rise (10.8 ps at 10 ps), 5% of 389.9 ps at tt's
    # cell_fall and 5% of |-44.1 ps| at ss's cell_rise (1500 ps), all on the first crossing
    _, slews, tables = _library(corner)
    d = tables[table][k]
    k = k % len(slews)
    late = share * max(0.05 * abs(d), 2e-12)
    code, out, err = _made_up(monkeypatch, capsys, corner, {(table, k): late})
    assert code == 0, err
    assert _figure(out) == pytest.approx(share, abs=1e-4)
    past = share > 1
    miss = (f"  miss of the definition: {table} at {slews[k] * 1e12:.4g} ps, the current "
            f"crosses 10% first at {d * 1e12:.3f} ps and last at {(d + late) * 1e12:.3f} ps")
    assert (miss in out.splitlines()) == past, out
    assert ("tristate: miss: disable_over_bound" in out) == past


def test_last_crossing_worst_in_both_orders(monkeypatch, capsys):
    # tt's cell_rise is below 40 ps at 10 and 1500 ps: 1 ps is 0.5 and 1.6 ps 0.8 of 2 ps
    for first, last in ((1.6e-12, 1.0e-12), (1.0e-12, 1.6e-12)):
        code, out, err = _made_up(monkeypatch, capsys, "tt", {("cell_rise", 0): first,
                                                              ("cell_rise", 9): last})
        assert code == 0, err
        assert _figure(out) == pytest.approx(0.8, abs=1e-4), out


def test_no_last_crossing_in_the_log_cannot_run(monkeypatch, capsys):
    code, out, err = _made_up(monkeypatch, capsys, "tt", {}, drop=("t_last",))
    assert code == 2 and not out
    assert re.search(r"tristate: cannot run: ngspice -b \S+/second_cell_rise_10ps\.sp: no "
                     r"result of measure t_last", err), err


def test_three_slews():
    lib = ROOT / "liberty" / "sifta_tt_025C_1v80.lib"
    slews, _ = T.disable_tables(lib, "sifta_tt_025C_1v80")
    assert len(slews) == 10
    got = T.disable_slews(slews)
    assert got == [slews[0], slews[5], slews[-1]]
    assert got == pytest.approx([10e-12, 122.474e-12, 1500e-12], abs=1e-15)
    assert slews[1] not in got and slews[-2] not in got and slews[4] not in got
    assert T.disable_slews([1e-12, 2e-12, 4e-12]) == [1e-12, 2e-12, 4e-12]
    for few in ([1e-12], [1e-12, 4e-12]):
        with pytest.raises(T.TristateError, match="not three to compare"):
            T.disable_slews(few)


# one OpenMP thread a batch run: `-D num_threads=1` alone let the BSIM4 code ask for two,
# and two runs on two CPUs then spun in libgomp past the 60 s time-out (CI at 9d021ad)
def _threads_of_children() -> list:
    """Thread counts of this process's ngspice children now."""
    import os
    from pathlib import Path
    out = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
            comm = (stat.parent / "comm").read_text().strip()
        except (OSError, IndexError):
            continue
        if comm == "ngspice" and int(fields[1]) == os.getpid():
            out.append(len(list((stat.parent / "task").iterdir())))
    return out


def test_a_batch_run_has_one_thread(tmp_path):
    import threading
    import time
    from sifta.checks.affine import signoff_corner
    cfg, kit, header = signoff_corner("tt")
    folder = tmp_path / "disable"
    folder.mkdir()
    got, seen = {}, []
    run = threading.Thread(target=lambda: got.update(T.second_delay(
        cfg, kit, header, folder, ROOT / "cells", "cell_rise", 1500e-12)))
    run.start()
    end = time.monotonic() + 60
    while run.is_alive() and time.monotonic() < end:
        seen += _threads_of_children()
        time.sleep(0.005)
    run.join(timeout=60)
    assert "delay" in got, "the run gave no delay"
    assert seen, "no ngspice child seen while it ran"
    assert max(seen) == 1, f"ngspice ran with {max(seen)} threads"
