"""The disable half's second simulation (sifta.checks.tristate): the bench's measure lines
on a hand-made current, the flat deck, ngspice's log read strictly, a run past its
time-out, and one run at tt on the committed library."""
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
I_Z {plus} {minus} pwl(0 100u 120p 100u 220p {last}u 1 {last}u)
.tran 1p 400p 0 1p
{measure}
.end
"""


@pytest.fixture(autouse=True)
def work(tmp_path, monkeypatch):
    for var in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(var, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))


def hand_deck(tmp_path, last=0, sign=1, tran=None):
    text = HAND.format(plus="z" if sign > 0 else "0", minus="0" if sign > 0 else "z",
                       last=last, measure=T.measure_lines(LEAD, 0.9, 0.1, STOP))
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
    assert m["i_end"] == pytest.approx(0.0, abs=1e-12)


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
    # the run stops at 125 ps, after TE's threshold (122 ps) and before the current falls
    import sifta.point as P
    monkeypatch.setattr(P, "tran_settings", lambda full, load: (1e-12, 125e-12))
    code, err = _disable_only(capsys)
    assert code == 2
    assert re.search(r"tristate: cannot run: ngspice -b \S+/second_cell_rise\.sp \(log "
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
    assert re.search(r"tristate: cannot run: ngspice -b \S+/second_cell_rise\.sp: no end "
                     r"within its time-out .*log \S+/second_cell_rise\.log", err), err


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
i_end               =  2.050341e-08
Note: Simulation executed from .control section
"""


@pytest.mark.parametrize("old, new, message", [
    ("t_off               =  1.315990e-10\n", "", "no result of measure t_off"),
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
    code = T.main(["--corner", "tt", "--library", str(ROOT / "liberty" /
                                                      "sifta_tt_025C_1v80.lib"),
                   "--only", "disable"], out=out)
    text = out.getvalue()
    assert code == 0, text
    cases = dict((m[0], m[1:]) for m in re.findall(
        r"^  (cell_rise|cell_fall) \(.*\): ([-0-9.]+), ([-0-9.]+), ([-0-9.]+); ([0-9.]+)$",
        text, re.M))
    assert sorted(cases) == ["cell_fall", "cell_rise"], text
    figure = float(re.search(r"^disable_over_bound = ([0-9.]+)$", text, re.M).group(1))
    assert figure <= 1 and figure == pytest.approx(max(float(c[3]) for c in cases.values()),
                                                   abs=1e-4)
    assert float(cases["cell_rise"][2]) < 0 < float(cases["cell_fall"][2])
    # the study is printed apart from the figure
    assert len(re.findall(r"^  study cell_(rise|fall), hold ", text, re.M)) == 6
    # swapped edges miss on the same run's numbers
    table = {k: float(v[0]) * 1e-12 for k, v in cases.items()}
    second = {k: float(v[1]) * 1e-12 for k, v in cases.items()}
    assert ratio(second["cell_fall"], table["cell_rise"]) > 1
    assert ratio(second["cell_rise"], table["cell_fall"]) > 1


@pytest.mark.parametrize("table, i0, i_end, message", [
    ("cell_rise", -1.001e-6, -0.0999e-6, None),
    ("cell_rise", -0.999e-6, 0.0, "before the edge, not below -1e-06 A"),
    ("cell_rise", 1e-4, 0.0, "before the edge, not below -1e-06 A"),
    ("cell_fall", 1.001e-6, 0.0999e-6, None),
    ("cell_fall", 0.999e-6, 0.0, "before the edge, not above 1e-06 A"),
    ("cell_fall", 1e-4, 0.1001e-4, "still 0.1001 of its value"),
    ("cell_rise", -1e-4, -0.1001e-4, "still 0.1001 of its value"),
])
def test_current_limits(tmp_path, monkeypatch, table, i0, i_end, message):
    # the driver current before the edge (1 uA, of the state's sign) and at the stop time
    # (10% of it), with ngspice's results given
    from sifta.checks.affine import signoff_corner
    cfg, kit, header = signoff_corner("tt")
    m = {"i0": i0, "t_te": 122e-12, "t_off": 131e-12, "i_end": i_end}
    monkeypatch.setattr(T, "run_batch", lambda deck: m)
    folder = tmp_path / "disable"
    folder.mkdir()
    args = (cfg, kit, header, folder, ROOT / "cells", table, 122.474e-12)
    if message is None:
        assert T.second_delay(*args)["delay"] == pytest.approx(9e-12)
    else:
        with pytest.raises(T.TristateError, match=message):
            T.second_delay(*args)
