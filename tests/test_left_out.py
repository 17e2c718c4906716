"""A cell whose runs fail never reaches a library, not even from an earlier run's files
(review of the spine, repair 1; second review of the plan, case 4).

Each test runs `python -m sifta` in a copy of the package, cells and configurations in a
temporary folder, on a 2 x 2 grid written there, so the broken netlists it makes are
written only into the copy, never into cells/.
"""
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

INV = "sky130_fd_sc_hd__inv_1"
AOI = "sky130_fd_sc_hd__a22oi_1"
LIB = "build/lib/sifta_tt_025C_1v80.lib"
ARCS = {INV: ["A->Y"], AOI: ["A1->Y", "A2->Y", "B1->Y", "B2->Y"]}


def _grid(left_out=None) -> str:
    lines = ["# written by tests/test_left_out.py: a 2 x 2 grid for short runs", ""]
    for cell, keys in ARCS.items():
        for key in keys:
            lines += [f'[{cell}."{key}"]', "slews = [0.01, 0.1]", "loads = [0.0005, 0.005]"]
            if left_out == (cell, key):
                lines.append('left_out = "made up by the test: its slew axis would need more"')
            lines.append("")
    return "\n".join(lines)


@pytest.fixture
def copy(tmp_path):
    root = tmp_path / "sifta_copy"
    for part in ("sifta", "cells", "configs"):
        shutil.copytree(ROOT / part, root / part,
                        ignore=shutil.ignore_patterns("__pycache__"))
    (root / "configs" / "grid.toml").write_text(_grid())
    return root


def _run(root, *args):
    env = dict(os.environ, PYTHONPATH=str(root), OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "sifta", *args], cwd=root, env=env,
                          capture_output=True, text=True, timeout=600)


def _characterize(root, *cells):
    return _run(root, "characterize", "configs/sky130_tt.toml", "--jobs", "2",
                "--work", str(root.parent / "work"), "--cells", *cells)


def _break(root, cell, device, net="n_cut"):
    """Move a device's drain off its net, in the copy only."""
    path = root / "cells" / f"{cell}.spice"
    lines = path.read_text().splitlines()
    for k, line in enumerate(lines):
        words = line.split()
        if words and words[0] == device:
            words[1] = net
            lines[k] = " ".join(words)
            break
    else:
        raise AssertionError(f"{device} not in {path}")
    path.write_text("\n".join(lines) + "\n")


def test_copy_runs_its_own_package(copy):
    r = subprocess.run([sys.executable, "-c", "import sifta, sys; print(sifta.__file__)"],
                       cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)),
                       capture_output=True, text=True)
    assert r.stdout.strip() == str(copy / "sifta" / "__init__.py")


def test_failed_cell_is_not_written_from_an_earlier_run(copy):
    first = _characterize(copy, INV)
    assert first.returncode == 0, first.stderr
    lib = copy / LIB
    assert f'cell ("{INV}")' in lib.read_text()
    assert (copy / "build" / "char" / "sky130_tt" / f"{INV}.json").is_file()

    _break(copy, INV, "Xn")                 # the pull-down's drain off Y
    second = _characterize(copy, INV)
    assert second.returncode == 1, second.stdout + second.stderr
    assert f"left out of sifta_tt_025C_1v80: {INV} A->Y: 8 of 8 points failed" in second.stderr
    assert not lib.exists() or INV not in lib.read_text()
    assert not (copy / "build" / "char" / "sky130_tt" / f"{INV}.json").exists()


def test_liberty_refuses_a_result_of_another_netlist(copy):
    assert _characterize(copy, INV).returncode == 0
    _break(copy, INV, "Xn")
    r = _run(copy, "liberty", "configs/sky130_tt.toml", "--cells", INV)
    assert r.returncode == 1
    assert f"left out of sifta_tt_025C_1v80: {INV}: its result is from another netlist" in r.stderr
    lib = copy / LIB
    assert not lib.exists() or INV not in lib.read_text()


def test_one_arc_failing_leaves_its_cell_out_whole(copy):
    # A1's pull-down drain off Y: the A1 and A2 arcs fail, the B arcs run well
    _break(copy, AOI, "Xna1")
    r = _characterize(copy, AOI, INV)
    assert r.returncode == 1, r.stderr
    named = [ln for ln in r.stderr.splitlines() if ln.startswith("left out of")]
    assert any(f"{AOI} A1->Y:" in ln for ln in named)
    assert any(f"{AOI} A2->Y:" in ln for ln in named)
    assert not any("B1->Y" in ln or "B2->Y" in ln for ln in named)
    text = (copy / LIB).read_text()
    assert INV in text and AOI not in text


def test_grid_left_out_arc_leaves_its_cell_out_before_any_run(copy):
    (copy / "configs" / "grid.toml").write_text(_grid(left_out=(AOI, "B2->Y")))
    r = _characterize(copy, AOI, INV)
    assert r.returncode == 1
    assert f"{AOI} B2->Y is left out by the grid rule: made up by the test" in r.stderr
    assert f"1 cell(s) left out: {AOI}" in r.stderr
    text = (copy / LIB).read_text()
    assert INV in text and AOI not in text
