"""The per-stage comparison of scripts/path_stages.py on a made-up chain with a max."""
import importlib.util

import pytest

from conftest import ROOT
from sifta.chain import Stage


def _script():
    path = ROOT / "scripts" / "path_stages.py"
    spec = importlib.util.spec_from_file_location("path_stages", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _stage(inst, pin, in_net, out_net):
    return Stage(inst, f"sky130_fd_sc_hd__{inst}", pin, "X", in_net, out_net, (), "positive_unate",
                 "rise")


# IN -> buf -> n1 -> xor -> n2 -> maj A -> X, and n1 -> maj B -> X
BUF, XOR = _stage("buf", "A", "IN", "n1"), _stage("xor", "A", "n1", "n2")
MAJ_A, MAJ_B = _stage("maj", "A", "n2", "X"), _stage("maj", "B", "n1", "X")
ARRIVAL = {"IN": 0.0, "n1": 75e-12, "n2": 160e-12, "X": 270e-12}
SLEW = {"IN": 30e-12, "n1": 25e-12, "n2": 65e-12, "X": 40e-12}
MODEL = {BUF: (30e-12, 76e-12), XOR: (25e-12, 82e-12), MAJ_A: (62e-12, 105e-12),
         MAJ_B: (25e-12, 95e-12)}


def test_stage_differences_add_to_the_path():
    ps = _script()
    rows = ps.chain_stages([BUF, XOR, MAJ_A, MAJ_B], ARRIVAL, SLEW)
    assert rows[MAJ_A] == (65e-12, pytest.approx(110e-12))
    assert rows[MAJ_B] == (25e-12, None)
    diff = ps.differences([BUF, XOR, MAJ_A], rows, MODEL, 270e-12, 263e-12)
    assert diff == pytest.approx([-1e-12, 3e-12, 5e-12])
    with pytest.raises(ps.StagesError, match="add to"):
        ps.differences([BUF, XOR, MAJ_A], rows, MODEL, 270e-12, 265e-12)
    with pytest.raises(ps.StagesError, match="not timed in the chain"):
        ps.differences([BUF, MAJ_B], rows, MODEL, 270e-12, 171e-12)


def test_missing_or_unparsed_entry_fails():
    ps = _script()
    rows = ps.chain_stages([BUF, XOR, MAJ_A, MAJ_B], ARRIVAL, SLEW)
    model = {k: v for k, v in MODEL.items() if k != XOR}
    with pytest.raises(ps.StagesError, match="no stage entry"):
        ps.differences([BUF, XOR, MAJ_A], rows, model, 270e-12, 263e-12)
    model = {**MODEL, XOR: (25e-12, float("nan"))}
    with pytest.raises(ps.StagesError, match="not a number"):
        ps.differences([BUF, XOR, MAJ_A], rows, model, 270e-12, 263e-12)
