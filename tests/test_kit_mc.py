"""The reference deck of scripts/kit_mc.py: ngspice draws an AGAUSS .param at each reference."""
import importlib.util

from conftest import ROOT


def _script():
    spec = importlib.util.spec_from_file_location("kit_mc", ROOT / "scripts" / "kit_mc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_agauss_drawn_at_each_reference():
    kit_mc = _script()
    load, after_reset = kit_mc.reference(1221)
    for row in (load, after_reset):
        assert row["rp1"] != row["rp2"]
        assert row["rq1"] == row["rq2"] == 1000.0
        assert row["rpp1"] == row["rpp2"]
        assert row["rg"] == 1000.0
    assert after_reset["rp1"] != load["rp1"]
    assert kit_mc.reference(1221) == [load, after_reset]
