"""sifta.functions: slowest(), Liberty function parsing, arcs and side states."""
import itertools
import tomllib
from pathlib import Path

import pytest

from sifta.functions import (Function, FunctionError, derive_arcs, disable_key, group_key,
                             out_edge, slowest)

CASES = tomllib.loads((Path(__file__).parent / "cases" / "arcs_expected.toml").read_text())
CELLS = {c["name"]: c for c in CASES["cell"]}


# slowest
def test_slowest_larger_first():
    assert slowest([0.31, 0.29]) == 0


def test_slowest_larger_second():
    assert slowest([0.29, 0.31]) == 1


def test_slowest_tie_goes_to_lowest_index():
    assert slowest([0.3, 0.3]) == 0
    assert slowest([0.1, 0.3, 0.2, 0.3]) == 1


def test_slowest_single_and_negative():
    assert slowest([-1.0]) == 0
    assert slowest([-2.0, -1.0]) == 1


def test_slowest_empty_raises():
    with pytest.raises(ValueError):
        slowest([])


@pytest.mark.parametrize("values", [[float("nan"), 1.0], [1.0, float("nan"), 2.0]])
def test_slowest_nan_raises(values):
    with pytest.raises(ValueError):
        slowest(values)


# derive_arcs against tests/cases/arcs_expected.toml
def _as_plain(arcs):
    out = []
    for a in arcs:
        out.append({
            "cell": a.cell, "related_pin": a.related_pin, "pin": a.pin,
            "timing_sense": a.timing_sense, "when": a.when or "",
            "states": [{"side": dict(s.values), "order": [p for p, _ in s.values],
                        "when": s.when, "sense": s.sense} for s in a.states],
        })
    return out


def _expected(case):
    out = []
    for a in case["arc"]:
        out.append({
            "cell": case["name"], "related_pin": a["related_pin"], "pin": a["pin"],
            "timing_sense": a["timing_sense"], "when": a["when"],
            "states": [{"side": dict(s["side"]), "order": list(s["side"]),
                        "when": s["when"], "sense": s["sense"]} for s in a["states"]],
        })
    return out


@pytest.mark.parametrize("name", sorted(CELLS))
def test_arcs_as_expected(name):
    case = CELLS[name]
    arcs = derive_arcs(name, case["inputs"], case["function"])
    assert _as_plain(arcs) == _expected(case)


def test_a22oi_three_states_per_pin():
    case = CELLS["sky130_fd_sc_hd__a22oi_1"]
    arcs = derive_arcs(case["name"], case["inputs"], case["function"])
    assert [a.related_pin for a in arcs] == ["A1", "A2", "B1", "B2"]
    assert all(len(a.states) == 3 and a.when is None for a in arcs)
    a1 = arcs[0]
    assert [s.as_dict() for s in a1.states] == [
        {"A2": 1, "B1": 0, "B2": 0}, {"A2": 1, "B1": 0, "B2": 1}, {"A2": 1, "B1": 1, "B2": 0}]


def test_xor_two_when_groups_of_opposite_sense():
    case = CELLS["sky130_fd_sc_hd__xor2_1"]
    arcs = derive_arcs(case["name"], case["inputs"], case["function"])
    for pin in ("A", "B"):
        groups = [a for a in arcs if a.related_pin == pin]
        assert len(groups) == 2
        assert {a.timing_sense for a in groups} == {"positive_unate", "negative_unate"}
        assert all(a.when and len(a.states) == 1 for a in groups)
        # a rising input gives a rising output in the positive group, falling in the other
        edges = {a.timing_sense: a.out_edge("rise") for a in groups}
        assert edges == {"positive_unate": "rise", "negative_unate": "fall"}
    assert [a.key for a in arcs] == ["A->X[!B]", "A->X[B]", "B->X[!A]", "B->X[A]"]


A22OI_FORMS = [
    "(!A2&!B2) | (!A1&!B2) | (!A2&!B1) | (!A1&!B1)",   # terms in another order
    "(!B1&!A1) | (!B2&!A1) | (!B1&!A2) | (!B2&!A2)",   # literals in another order
    "(!A1|!A2)&(!B1|!B2)",                             # factored
    "!((A1&A2)|(B1&B2))",
    "(A1*A2+B1*B2)'",                                  # * + and postfix '
    "!(A1 A2 | B1 B2)",                                # juxtaposition for and
]


@pytest.mark.parametrize("text", A22OI_FORMS)
def test_a22oi_other_forms_same_arcs(text):
    case = CELLS["sky130_fd_sc_hd__a22oi_1"]
    ref = derive_arcs(case["name"], case["inputs"], case["function"])
    assert derive_arcs(case["name"], case["inputs"], {"Y": text}) == ref


def test_function_truth_table_matches_a22oi():
    f = Function(CELLS["sky130_fd_sc_hd__a22oi_1"]["function"]["Y"], ["A1", "A2", "B1", "B2"])
    for a1, a2, b1, b2 in itertools.product((0, 1), repeat=4):
        want = not ((a1 and a2) or (b1 and b2))
        assert f({"A1": a1, "A2": a2, "B1": b1, "B2": b2}) == want


def test_xor_binds_before_and():
    f = Function("A&B^C", ["A", "B", "C"])
    # Liberty: A & (B ^ C). With A=0, B=0, C=1: 0 & (0 ^ 1) = 0, while (0 & 0) ^ 1 = 1.
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert f({"A": a, "B": b, "C": c}) == bool(a and (b != c)), (a, b, c)


def test_or_binds_after_and():
    f = Function("A|B&C", ["A", "B", "C"])
    # A | (B & C) with A=1, B=0, C=0 gives 1, while (A | B) & C would give 0
    assert f({"A": 1, "B": 0, "C": 0}) is True
    # A=0, B=1, C=1 gives 1 either way; A=0, B=1, C=0 gives 0
    assert f({"A": 0, "B": 1, "C": 1}) is True
    assert f({"A": 0, "B": 1, "C": 0}) is False


# errors
@pytest.mark.parametrize("text", ["(!C)", "(!a)", "(A&B)"])
def test_unknown_pin_raises(text):
    with pytest.raises(FunctionError, match="unknown pin"):
        derive_arcs("sky130_fd_sc_hd__inv_1", ["A"], {"Y": text})


@pytest.mark.parametrize("text", ["(!A", "!A)", "A &", "A $ B", "", "   ", "A | | B", "()",
                                  "A 2", "!"])
def test_garbled_function_raises(text):
    with pytest.raises(FunctionError):
        derive_arcs("sky130_fd_sc_hd__nand2_1", ["A", "B"], {"Y": text})


def test_maj3_slowest_state_picked_in_both_orders():
    # each table takes its own slowest state: near 3 fF at 122 ps (tt) B&!C has the
    # larger delay and !B&C the larger slew
    from sifta.tables import entry
    from sifta.point import Point
    case = CELLS["sky130_fd_sc_hd__maj3_1"]
    arc = derive_arcs(case["name"], case["inputs"], case["function"])[0]
    assert [s.when for s in arc.states] == ["!B&C", "B&!C"]
    slew, load = 1.22474e-10, 3.00669e-15

    def results(first, second):
        out = {}
        for st, (d, s) in zip(arc.states, (first, second)):
            p = Point(arc.related_pin, arc.pin, st.values, st.sense, slew, load, "rise")
            out[(case["name"], p)] = {"delay": d, "slew": s}
        return out
    a, b = (130.83e-12, 44.80e-12), (130.84e-12, 42.87e-12)
    assert entry(arc, slew, load, "rise", results(a, b), case["name"]) == \
        (130.84e-12, 44.80e-12, 1, 0)
    assert entry(arc, slew, load, "rise", results(b, a), case["name"]) == \
        (130.84e-12, 44.80e-12, 0, 1)


# three-state groups
def _by_key(arcs):
    return {a.key: a for a in arcs}


def test_einvp_groups():
    arcs = _by_key(derive_arcs("sky130_fd_sc_hd__einvp_1", ["A", "TE"], {"Z": "(!A)"},
                               {"Z": "!TE"}))
    assert list(arcs) == ["A->Z", "TE->Z(enable)", "TE->Z(disable)"]
    comb, enable, disable = arcs["A->Z"], arcs["TE->Z(enable)"], arcs["TE->Z(disable)"]
    # A moves Z only while TE drives it
    assert [s.when for s in comb.states] == ["TE"] and comb.timing_type == "combinational"
    # as the kit's Liberty writes them
    assert (enable.timing_type, enable.timing_sense) == ("three_state_enable", "positive_unate")
    assert (disable.timing_type, disable.timing_sense) == ("three_state_disable", "negative_unate")
    # (table, side state, TE's edge): enable rises from !A, falls from A, TE rising both;
    # disable: cell_rise is the low-driving output (A), cell_fall the high-driving (!A)
    def filled(arc):
        return sorted((arc.out_edge(k), st.when, e) for k in ("rise", "fall")
                      for _, st, e in arc.drives(k))
    assert filled(enable) == [("fall", "A", "rise"), ("rise", "!A", "rise")]
    assert filled(disable) == [("fall", "!A", "fall"), ("rise", "A", "fall")]
    # each state's own sense gives its run's output edge from its one TE edge
    for arc in (enable, disable):
        for k in ("rise", "fall"):
            for _, st, e in arc.drives(k):
                assert out_edge(st.sense, e) == arc.out_edge(k)


def test_three_state_other_polarity():
    # enabled by a low EN (three_state "EN"): the enabling edge falls
    arcs = _by_key(derive_arcs("x", ["A", "EN"], {"Z": "A"}, {"Z": "EN"}))
    enable, disable = arcs["EN->Z(enable)"], arcs["EN->Z(disable)"]
    assert enable.timing_sense == "negative_unate" and disable.timing_sense == "positive_unate"
    assert {e for k in ("rise", "fall") for _, _, e in enable.drives(k)} == {"fall"}
    assert {e for k in ("rise", "fall") for _, _, e in disable.drives(k)} == {"rise"}
    # Z = A: the enable's cell_rise comes from A high
    assert [st.when for _, st, _ in enable.drives("fall" if enable.out_edge("fall") == "rise"
                                                  else "rise")] == ["A"]


def test_three_state_of_unknown_output_or_pin():
    with pytest.raises(FunctionError, match="not an output"):
        derive_arcs("x", ["A", "TE"], {"Z": "(!A)"}, {"Y": "!TE"})
    with pytest.raises(FunctionError, match="unknown pin"):
        derive_arcs("x", ["A", "TE"], {"Z": "(!A)"}, {"Z": "!OE"})


def test_group_key():
    assert group_key("A", "Y") == "A->Y"
    assert group_key("S", "Y", "A0&!A1") == "S->Y[A0&!A1]"
    assert group_key("TE", "Z", None, "three_state_disable") == "TE->Z(disable)"
    with pytest.raises(FunctionError, match="timing_type"):
        group_key("A", "Y", None, "setup_rising")


def test_quantities_and_disable_key():
    arcs = _by_key(derive_arcs("e", ["A", "TE"], {"Z": "(!A)"}, {"Z": "!TE"}))
    assert arcs["TE->Z(disable)"].quantities == ("delay",)
    assert arcs["TE->Z(enable)"].quantities == arcs["A->Z"].quantities == ("delay", "slew")
    assert disable_key("TE->Z(disable)") and not disable_key("TE->Z(enable)")
    assert not disable_key("A->Z")
