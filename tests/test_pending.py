"""The CI rule on signoff/pending (sifta.checks.pending)."""
import pytest

from sifta.checks.pending import PendingError, main, problems, read_rows

SPECS = {"affine_unseen": "affine", "header_match": "header", "path_mean": "path"}


def test_not_built_accuracy_row_passes():
    assert problems([("sifta:spec:affine_unseen", "not built yet: playback")], SPECS, set()) == []


def test_accuracy_row_with_other_reason_fails():
    out = problems([("sifta:spec:affine_unseen", "tool: the bench crashes")], SPECS, set())
    assert len(out) == 1 and "accuracy" in out[0]
    out = problems([("sifta:arcs:sky130_fd_sc_hd__inv_1/*", "12% over")], SPECS, set())
    assert len(out) == 1


@pytest.mark.parametrize("row", ["tristate_load", "tristate_disable"])
def test_tristate_rows_are_accuracy_rows(row):
    # a measured miss of either tristate row may not stand on the list
    assert problems([(f"sifta:spec:{row}", "measured miss: 6.90 at tt")], SPECS, set())
    assert problems([(f"sifta:spec:{row}", "not built yet: bench")], SPECS, set()) == []
    assert problems([(f"sifta:spec:{row}x", "measured miss")], SPECS, set()) == []


def test_tool_row_only_for_signoffs_arcs_items():
    # signoff's arcs check may be wrong (a 'tool:' row, the project's bench standing in)
    tool = "tool: signoff loads the index as the external capacitor"
    assert problems([("sifta:arcs:sky130_fd_sc_hd__einvp_1/*", tool)], SPECS, set()) == []
    assert problems([("sifta_lvf:arcs:x/*", tool)], SPECS, set(), "sifta_lvf") == []
    # not the project's own accuracy benches, nor the kit median, nor another reason
    assert problems([("sifta:reference", tool)], SPECS, set())
    assert problems([("sifta:spec:path_sta", tool)], SPECS, set())
    assert problems([("sifta:arcs:x/*", "toolish: 12% over")], SPECS, set())
    # under its own configuration's name only
    assert problems([("sifta_lvf:arcs:x/*", tool)], SPECS, set(), "sifta") == []
    assert problems([("sifta:arcs:x/*", "12% over")], SPECS, set(), "sifta")


def test_not_built_row_of_defined_bench_fails():
    rows = [("sifta:spec:header_match", "not built yet: header bench")]
    assert problems(rows, SPECS, set()) == []
    assert len(problems(rows, SPECS, {"header"})) == 1


def test_other_rows_pass():
    rows = [("part:store", "not built yet: the store"), ("release:sg13g2", "next release"),
            ("sifta:liberty:sky130_fd_sc_hd__xor2_1/*/present", "not built yet: XOR2")]
    assert problems(rows, SPECS, {"header"}) == []


def test_garbled_and_missing(tmp_path):
    p = tmp_path / "pending"
    p.write_text("# comment\npart:store\n")
    with pytest.raises(PendingError, match="no reason"):
        read_rows(p)
    with pytest.raises(PendingError, match="missing"):
        read_rows(tmp_path / "nothing")


def test_main_on_files(tmp_path, capsys):
    (tmp_path / "limits.toml").write_text(
        '[[spec]]\nname = "header_match"\nfigure = "header.mismatches"\nmax = 0\n')
    cfg = tmp_path / "sifta.toml"     # the file's name is the key's NAME, as in signoff
    cfg.write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    p = tmp_path / "pending"
    p.write_text("sifta:spec:header_match   not built yet: header\n")
    assert main([str(p), str(cfg)]) == 0
    cfg.write_text(f'include = "{tmp_path / "limits.toml"}"\n[[bench]]\nname = "header"\n')
    assert main([str(p), str(cfg)]) == 1
    (tmp_path / "limits.toml").write_text("[[spec]\n")
    assert main([str(p), str(cfg)]) == 1


def test_rows_are_judged_under_their_own_configuration():
    rows = [("sifta_lvf:spec:affine_unseen", "tool: the bench crashes"),
            ("sifta_lvf:spec:header_match", "not built yet: header bench")]
    assert problems(rows, SPECS, {"header"}, "sifta") == []
    out = problems(rows, SPECS, {"header"}, "sifta_lvf")
    assert len(out) == 2 and "accuracy" in out[0] and "bench header" in out[1]
    assert problems([("sifta_lvf:arcs:x", "5% over")], SPECS, set(), "sifta_lvf")
    assert problems([("sifta_lvf:reference", "30%")], SPECS, set(), "sifta_lvf")


def test_main_on_two_configurations(tmp_path):
    (tmp_path / "limits.toml").write_text(
        '[[spec]]\nname = "affine_unseen"\nfigure = "affine.worst_over_bound"\nmax = 1\n')
    for name in ("sifta", "sifta_lvf"):
        (tmp_path / f"{name}.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    p = tmp_path / "pending"
    p.write_text("sifta_lvf:spec:affine_unseen   not built yet: playback\n")
    args = [str(p), str(tmp_path / "sifta.toml"), str(tmp_path / "sifta_lvf.toml")]
    assert main(args) == 0
    (tmp_path / "sifta_lvf.toml").write_text(
        f'include = "{tmp_path / "limits.toml"}"\n[[bench]]\nname = "affine"\n')
    assert main(args) == 1
    assert main(args[:2]) == 0
    assert main([str(p)]) == 2
