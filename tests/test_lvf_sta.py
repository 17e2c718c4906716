"""OpenSTA reads our LVF (sta/ssta.tcl, sta_pocv_mode normal) on the committed ss LVF
sample: each stage's sigma against a bilinear interpolation, written out here, of the
ocv_sigma table, the path's sigma against the root sum of squares and its mean against
the sum; a cell the library lacks fails at link; the path check's chains on the nominal
and the LVF libraries."""
import math
import os
import re
import shutil

import pytest

from sifta import external
from sifta.checks import pathsta as S
from sifta.cells import load_cells
from sifta.chain import read_chains
from sifta.liberty import read_library, sigma_groups

from conftest import ROOT

LIB = ROOT / "liberty" / "sifta_ss_100C_1v60_lvf.lib"
TOL = 3e-6          # ns: the script prints 6 decimals
SCRIPT = ROOT / "sta" / "ssta.tcl"
SDC = ROOT / "tests" / "cases" / "lvf_chain2.sdc"
STA_TIMEOUT = 300   # s; a run takes under a tenth of a second


def _run(env):
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    return external.run(["sta", "-no_init", "-no_splash", "-exit", SCRIPT], STA_TIMEOUT,
                        what=f"sta {SCRIPT}", env=env, cwd=ROOT)


def _sta(verilog, top, edge):
    return _run(dict(os.environ, LIB=str(LIB), VERILOG=str(verilog), TOP=top, SDC=str(SDC),
                     FROM="a", EDGE=edge))


def _stages(text):
    """[(edge, pin, cell, cap, slew, delay, sigma)] from report_checks' variation field."""
    out, sigma, edge = [], None, None
    for line in text.splitlines():
        m = re.match(r"\s+(-?[0-9.]+)\s+sigma$", line)
        if m:
            sigma = float(m.group(1))
            continue
        m = re.match(r"\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+([v^])\s+(\S+)\s+\((\S+)\)$",
                     line)
        if m and m.group(7) != "in":
            cap, slew, delay, _ = (float(m.group(k)) for k in range(1, 5))
            out.append(("rise" if m.group(5) == "^" else "fall", m.group(6), m.group(7),
                        cap, slew, delay, sigma))
            sigma = None
    return out


def _table(lib, cell, related, kind):
    c = [g for g in lib.get_groups("cell") if str(g.args[0]).strip('"') == cell][0]
    for pin in c.get_groups("pin"):
        for t in pin.get_groups("timing"):
            if str(t["related_pin"]).strip('"') == related and t.get_groups(kind):
                g = t.get_groups(kind)[0]
                return (list(g.get_array("index_1")[0]), list(g.get_array("index_2")[0]),
                        g.get_array("values"))
    raise AssertionError(f"no {kind} of {cell} {related}")


def _bilinear(i1, i2, v, x, y):
    def seg(axis, q):
        k = max(0, min(len(axis) - 2, sum(1 for a in axis if a <= q) - 1))
        return k, (q - axis[k]) / (axis[k + 1] - axis[k])
    i, fx = seg(i1, x)
    j, fy = seg(i2, y)
    return ((1 - fx) * (1 - fy) * v[i][j] + fx * (1 - fy) * v[i + 1][j]
            + (1 - fx) * fy * v[i][j + 1] + fx * fy * v[i + 1][j + 1])


def test_stage_and_path_sigma_written_out():
    runs = [_sta(ROOT / "tests" / "cases" / "lvf_chain2.v", "lvf_chain2", e)
            for e in ("rise", "fall")]
    for r in runs:
        assert r.returncode == 0, r.stderr
    text = "\n".join(r.stdout for r in runs)
    lib = read_library(LIB)
    stages = _stages(text)
    assert len(stages) == 4, text          # two stages, two input edges
    related = {"sky130_fd_sc_hd__a22oi_1": "A1", "sky130_fd_sc_hd__buf_4": "A"}
    paths = {}
    for k in range(0, 4, 2):
        first, second = stages[k], stages[k + 1]
        prev_slew = 0.1
        sig2 = 0.0
        for edge, pin, cell, cap, slew, delay, sigma in (first, second):
            kind = f"ocv_sigma_cell_{edge}"
            other = f"ocv_sigma_cell_{'fall' if edge == 'rise' else 'rise'}"
            hand = _bilinear(*_table(lib, cell, related[cell], kind), prev_slew, cap)
            swapped = _bilinear(*_table(lib, cell, related[cell], other), prev_slew, cap)
            assert sigma == pytest.approx(hand, abs=TOL), (cell, edge)
            assert abs(swapped - hand) > 20 * TOL, (cell, edge)
            sig2 += sigma ** 2
            prev_slew = slew
        paths[second[0]] = (first[5] + second[5], math.sqrt(sig2))
    # report_arrival gives both edges of y in either run
    lines = {ln for ln in text.splitlines() if ln.startswith("ssta y")}
    assert len(lines) == 1, text
    m = re.fullmatch(r"ssta y rise (\S+) (\S+) fall (\S+) (\S+)", lines.pop())
    assert m, text
    for k, edge in enumerate(("rise", "fall")):
        assert float(m.group(1 + 2 * k)) == pytest.approx(paths[edge][0], abs=2 * TOL)
        assert float(m.group(2 + 2 * k)) == pytest.approx(paths[edge][1], abs=2 * TOL)


def test_a_cell_the_library_lacks_fails_at_link():
    r = _sta(ROOT / "tests" / "cases" / "lvf_unknown_cell.v", "lvf_unknown_cell", "rise")
    assert r.returncode != 0
    assert "does not link" in r.stdout + r.stderr
    assert "ssta y" not in r.stdout


@pytest.fixture(scope="module")
def chains():
    infos = load_cells()
    return infos, read_chains(ROOT / "configs" / "chains.toml", infos)


def _chain(lib, chain, edge, folder):
    sdc = folder / f"{chain.name}_{edge}.sdc"
    sdc.write_text(S.sdc_text(chain, edge, chain.loads, "sample"))
    return S.parse_pocv(S.run_sta(SCRIPT, ROOT / "liberty" / lib, chain, sdc, edge), chain)


@pytest.mark.parametrize("lib", ["sifta_tt_025C_1v80.lib", "sifta_ss_100C_1v60.lib"])
def test_chains_time_on_the_nominal_library_with_zero_sigma(lib, chains, tmp_path):
    # no ocv_sigma tables: the mean alone, and a sigma of 0 with no warning, so a figure
    # needs every arc's sigma first (SIFTA method, "OpenSTA's timed paths")
    _, cs = chains
    for chain in cs.values():
        for o, edges in _chain(lib, chain, "rise", tmp_path).items():
            for edge, (mean, sd) in edges.items():
                assert mean > 0 and sd == 0, (chain.name, o, edge)


@pytest.mark.xfail(strict=True, reason="miss:lvf_chain (signoff/pending): CI's sample LVF "
                   "libraries carry sigma on the sample's four groups only")
@pytest.mark.parametrize("lib", ["sifta_tt_025C_1v80_lvf.lib", "sifta_ss_100C_1v60_lvf.lib"])
def test_every_chain_arc_carries_sigma_in_the_samples(lib, chains):
    # OpenSTA's statistical path of a chain is a figure only where every arc has sigma
    infos, cs = chains
    sigma = sigma_groups(ROOT / "liberty" / lib, lib[:-4])
    for chain in cs.values():
        for edge in ("rise", "fall"):
            assert not S.lacking_sigma(chain, infos, edge, sigma), (chain.name, edge)
