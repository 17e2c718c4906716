"""The chains' netlists, logic and stages (sifta.chain), on netlists of tests/cases/chains/."""
from pathlib import Path

import pytest

from sifta.cells import load_cells
from sifta.chain import ChainError, read_chains, read_verilog, stages
from sifta.runner import ROOT

CASES = Path(__file__).parent / "cases" / "chains"


@pytest.fixture(scope="module")
def infos():
    return load_cells()


def _chains(tmp_path, text: str, infos):
    f = tmp_path / "chains.toml"
    f.write_text(text)
    return read_chains(f, infos)


DISTINCT = """
[distinct]
verilog = "sta/path_distinct.v"
input = "IN"
slew = 30e-12
loads = {X = 2e-15}
rise = {C = 0}
fall = {C = 1}
"""


def test_committed_chains_read(infos):
    chains = read_chains(ROOT / "configs" / "chains.toml", infos)
    assert sorted(chains) == ["close", "distinct", "tied"]
    assert chains["close"].balance and not chains["distinct"].balance
    assert chains["tied"].written_deck and not chains["tied"].montecarlo
    assert chains["distinct"].montecarlo and not chains["distinct"].written_deck
    # six cells of six kinds, each side input tied in the netlist
    cells = [i.cell for i in chains["tied"].order]
    assert len(cells) == 6 and len(set(cells)) == 6
    assert chains["tied"].case == {"rise": {}, "fall": {}}


def test_distinct_stages_take_a_max_on_both_edges(infos, tmp_path):
    chain = _chains(tmp_path, DISTINCT, infos)["distinct"]
    for edge, side_a, side_b in (("rise", (("B", 1), ("C", 0)), (("A", 1), ("C", 0))),
                                 ("fall", (("B", 0), ("C", 1)), (("A", 0), ("C", 1)))):
        sts, moving, _ = stages(chain, infos, edge)
        assert [s.inst for s in sts] == ["u1", "u2", "u3", "u3"]
        # the input that switches first is timed with the other at its final level
        u3 = {s.pin: s.side for s in sts if s.inst == "u3"}
        assert u3 == {"A": side_a, "B": side_b}
        assert moving["X"] == edge


def test_a_min_is_refused(infos, tmp_path):
    # with C low the falling X follows the earlier input (SIFTA design review, L3)
    chain = _chains(tmp_path, DISTINCT.replace("fall = {C = 1}", "fall = {C = 0}"),
                    infos)["distinct"]
    with pytest.raises(ChainError, match="a min, not a max"):
        stages(chain, infos, "fall")


def test_close_outputs_switch_opposite_ways(infos):
    chain = read_chains(ROOT / "configs" / "chains.toml", infos)["close"]
    for edge in ("rise", "fall"):
        _, moving, _ = stages(chain, infos, edge)
        assert moving["Y1"] != moving["Y2"]
        assert moving["Y1"] != edge


@pytest.mark.parametrize("case, match", [
    ("no_endmodule.v", "endmodule"),
    ("undeclared_net.v", "not declared"),
    ("bad_connection.v", "unreadable connection"),
    ("assign.v", "unreadable statement"),
])
def test_garbled_netlist_fails(case, match):
    with pytest.raises(ChainError, match=match):
        read_verilog(CASES / case)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ChainError, match="not found"):
        read_verilog(tmp_path / "none.v")


@pytest.mark.parametrize("case, match", [
    ("two_drivers.v", "more than one driver"),
    ("loop.v", "loop"),
])
def test_bad_structure_fails(case, match, infos, tmp_path):
    text = f'[c]\nverilog = "{(CASES / case).relative_to(ROOT)}"\ninput = "IN"\n' \
           'slew = 30e-12\nloads = {Y = 2e-15}\n'
    with pytest.raises(ChainError, match=match):
        _chains(tmp_path, text, infos)


@pytest.mark.parametrize("edit, match", [
    (("loads = {X = 2e-15}", "loads = {}"), "name each output"),
    (("rise = {C = 0}", "rise = {}"), "each side input"),
    (("slew = 30e-12", "slew = 3e-9"), "between 0 and 1 ns"),
    (("input = \"IN\"", "input = \"C\"\nstep = 1"), "unknown key"),
    (("slew = 30e-12", "slew = 30e-12\nmontecarlo = 0"), "true or false"),
    (("slew = 30e-12", "slew = 30e-12\nwrite_path_spice = \"yes\""), "true or false"),
    # side input C held by the edges, not tied in the netlist
    (("slew = 30e-12", "slew = 30e-12\nwrite_path_spice = true"), "no side input"),
])
def test_bad_chain_entry_fails(edit, match, infos, tmp_path):
    with pytest.raises(ChainError, match=match):
        _chains(tmp_path, DISTINCT.replace(*edit), infos)


def test_missing_chain_file_fails(infos, tmp_path):
    with pytest.raises(ChainError, match="not found"):
        read_chains(tmp_path / "none.toml", infos)
