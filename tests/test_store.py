"""The baseline store: exact round trip, and every kind of bad file or bad data refused."""
import copy
import sqlite3
import struct

import pytest

from sifta.store import StoreError, read_store, write_store

PARAMS = ["tox_n", "vth0_p"]


def sample():
    config = {
        "name": "tt_025C_1v80", "fingerprint": "f" * 64, "models": "a1b2" * 16,
        "options": ".options method=gear reltol=1e-4", "corner": "tt",
        "temperature": 25.0, "netlists": {"inv_1": "c3" * 32, "buf_4": "d4" * 32},
        "code_version": "e5" * 20,
        "params": [
            {"name": "tox_n", "sigma": 1.0000000000000002e-11, "nominal": 4.148e-09,
             "unit": "m", "source": "sky130_fd_pr/models/corners/tt.spice", "line": 12},
            {"name": "vth0_p", "sigma": 0.0123, "nominal": -0.4, "unit": "V",
             "source": "sky130_fd_pr/models/corners/tt.spice", "line": 40},
        ],
        "floor_ps": 0.05, "floor_rel": 6e-4, "rel": 0.02,
    }
    entries = []
    for tbl, edge, in_edge, x0 in (("cell_rise", "rise", "fall", 3.0000000000000004e-11),
                                   ("fall_transition", "fall", "rise", 1.1e-10)):
        for i_slew, i_load in ((0, 0), (4, 4)):
            entries.append({"cell": "inv_1", "arc": "A->Y", "when": None, "tbl": tbl,
                            "edge": edge, "in_edge": in_edge, "i_slew": i_slew,
                            "i_load": i_load, "slew": 1e-11 * (1 + i_slew),
                            "load": 5e-16 * (1 + i_load) + 1e-31, "x0": x0 + i_load * 1e-12,
                            "side_state": ""})
    entries.append({"cell": "a22oi_1", "arc": "A1->Y", "when": "A2&!B1&B2",
                    "tbl": "cell_fall", "edge": "fall", "in_edge": "rise", "i_slew": 2,
                    "i_load": 1, "slew": 7.5e-11, "load": 2e-15, "x0": -1.5e-12,
                    "side_state": "A2=1 B1=0 B2=1"})
    sens = []
    for k in range(len(entries)):
        for p in PARAMS:
            sigma = config["params"][PARAMS.index(p)]["sigma"]
            d = {1.0: 2.0000000000000004e-3 * (k + 1), 0.5: 2.0e-3 * (k + 1)}
            sens.append({"entry": k, "parameter": p, "s": d[0.5], "sigma": sigma,
                         "step": 0.5, "status": "agreed", "d_values": d})
    sens[3].update(status="below_floor")
    sens[5].update(s=None, step=None, status="flagged",
                   d_values={1.0: 1e-3, 0.5: 3e-3, 0.25: 9e-3, 2.0: 4e-4})
    return config, entries, sens


def test_round_trip_exact(tmp_path):
    c, e, s = sample()
    path = tmp_path / "store" / "tt.sqlite"
    write_store(path, c, e, s)
    st = read_store(path, expect_name="tt_025C_1v80", expect_fingerprint="f" * 64)
    assert st.config == c and st.entries == e and st.sensitivities == s
    assert st.config["params"][0]["sigma"] == 1.0000000000000002e-11
    assert st.entries[0]["x0"] == 3.0000000000000004e-11
    assert st.sensitivities[0]["d_values"][1.0] == 2.0000000000000004e-3
    fl = st.flagged()
    assert [f["entry"] for f in fl] == [2]
    assert fl[0]["flagged"] == {"vth0_p": {1.0: 1e-3, 0.5: 3e-3, 0.25: 9e-3, 2.0: 4e-4}}
    assert fl[0]["tbl"] == "fall_transition"
    assert list(tmp_path.joinpath("store").iterdir()) == [path]   # no temporary left


def test_truncated_file_refused(tmp_path):
    path = tmp_path / "tt.sqlite"
    write_store(path, *sample())
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(StoreError, match=r"tt\.sqlite.*truncated"):
        read_store(path)


def test_truncated_on_page_boundary_refused(tmp_path):
    path = tmp_path / "tt.sqlite"
    write_store(path, *sample())
    data = path.read_bytes()
    page = int.from_bytes(data[16:18], "big")
    path.write_bytes(data[:len(data) - page])   # one page short: still whole pages
    with pytest.raises(StoreError, match="tt.sqlite"):
        read_store(path)


def test_missing_complete_marker_refused(tmp_path):
    path = tmp_path / "tt.sqlite"
    write_store(path, *sample())
    with sqlite3.connect(path) as db:
        db.execute("DELETE FROM meta WHERE key = 'complete'")
    db.close()
    with pytest.raises(StoreError, match="incomplete"):
        read_store(path)


def test_count_differs_from_marker_refused(tmp_path):
    path = tmp_path / "tt.sqlite"
    write_store(path, *sample())
    with sqlite3.connect(path) as db:
        db.execute("DELETE FROM sensitivity WHERE entry_id = 4")
    db.close()
    with pytest.raises(StoreError, match="incomplete"):
        read_store(path)


def test_other_schema_refused(tmp_path):
    path = tmp_path / "other.sqlite"
    db = sqlite3.connect(path)
    db.execute("CREATE TABLE results (cell TEXT, delay REAL)")
    db.execute("INSERT INTO results VALUES ('inv_1', 1e-11)")
    db.commit()
    db.close()
    with pytest.raises(StoreError, match=r"other\.sqlite.*another schema"):
        read_store(path)


def test_other_kind_refused(tmp_path):
    path = tmp_path / "tt.sqlite"
    write_store(path, *sample())
    with sqlite3.connect(path) as db:
        db.execute("UPDATE meta SET value = 'sifta-run-cache' WHERE key = 'kind'")
    db.close()
    with pytest.raises(StoreError, match="kind"):
        read_store(path)


def test_not_sqlite_refused(tmp_path):
    path = tmp_path / "tt.sqlite"
    path.write_text("library (x) { }\n" * 200)
    with pytest.raises(StoreError, match=r"tt\.sqlite.*not an SQLite file"):
        read_store(path)
    with pytest.raises(StoreError, match="missing"):
        read_store(tmp_path / "absent.sqlite")


def test_other_configuration_refused(tmp_path):
    path = tmp_path / "tt.sqlite"
    write_store(path, *sample())
    with pytest.raises(StoreError, match="fingerprint"):
        read_store(path, expect_fingerprint="f" * 63 + "0")
    with pytest.raises(StoreError, match="name"):
        read_store(path, expect_name="ss_100C_1v60")


def test_flagged_with_s_refused(tmp_path):
    c, e, s = sample()
    s[5]["s"] = 3e-3
    with pytest.raises(StoreError, match="flagged but has s"):
        write_store(tmp_path / "tt.sqlite", c, e, s)
    assert not (tmp_path / "tt.sqlite").exists()


def test_agreed_without_s_refused(tmp_path):
    c, e, s = sample()
    s[0]["s"] = None
    with pytest.raises(StoreError, match="is not a number"):
        write_store(tmp_path / "tt.sqlite", c, e, s)


def test_missing_parameter_row_refused(tmp_path):
    c, e, s = sample()
    del s[7]    # entry 3, vth0_p
    with pytest.raises(StoreError, match=r"entry 3 has no sensitivity row for \['vth0_p'\]"):
        write_store(tmp_path / "tt.sqlite", c, e, s)


def test_bad_names_and_values_refused(tmp_path):
    bad = [
        lambda c, e, s: e[0].update(tbl="cell_rise_lvf"),
        lambda c, e, s: e[0].update(edge="fall"),           # cell_rise is a rising output
        lambda c, e, s: e[0].update(i_load=5),              # just past the 5x5 grid
        lambda c, e, s: e[0].update(x0=float("nan")),
        lambda c, e, s: s[0]["d_values"].update({0.25: float("inf")}),
        lambda c, e, s: s[0].update(status="agree"),
        lambda c, e, s: s[0].update(sigma=0.0124),          # not the config's sigma
        lambda c, e, s: s[0].update(s=2.1e-3),              # not D at its step
        lambda c, e, s: s.append(dict(s[0])),               # a second row, same parameter
        lambda c, e, s: e.append(dict(e[0])),               # the same entry twice
    ]
    for i, spoil in enumerate(bad):
        c, e, s = sample()
        spoil(c, e, s)
        with pytest.raises(StoreError):
            write_store(tmp_path / f"bad{i}.sqlite", c, e, s)


def test_previous_file_survives_failed_write(tmp_path):
    path = tmp_path / "tt.sqlite"
    c, e, s = sample()
    write_store(path, c, e, s)
    before = path.read_bytes()
    c2, e2, s2 = copy.deepcopy((c, e, s))
    e2[0]["x0"] = 1.0
    del s2[-1]
    with pytest.raises(StoreError):
        write_store(path, c2, e2, s2)
    assert path.read_bytes() == before
    assert read_store(path).entries == e
    assert [p.name for p in tmp_path.iterdir()] == ["tt.sqlite"]


def test_value_changed_in_place_refused(tmp_path):
    """A number changed in the file's bytes, the file still valid SQLite, is refused."""
    path = tmp_path / "tt.sqlite"
    write_store(path, *sample())
    data = path.read_bytes()
    old = struct.pack(">d", 3.0000000000000004e-11)    # entry 0's x0, as SQLite keeps it
    assert data.count(old) == 1
    path.write_bytes(data.replace(old, struct.pack(">d", 3e-11)))
    with pytest.raises(StoreError, match="garbled"):
        read_store(path)


def test_steps_given_as_text(tmp_path):
    """d_values steps may come as a float's repr ('0.5'); they are read back as floats.
    Any other text ('0.50', 'half') is refused."""
    c, e, s = sample()
    for r in s:
        r["d_values"] = {str(h): d for h, d in r["d_values"].items()}
    write_store(tmp_path / "tt.sqlite", c, e, s)
    assert read_store(tmp_path / "tt.sqlite").sensitivities == sample()[2]
    for bad in ("0.50", "half"):
        c, e, s = sample()
        s[0]["d_values"] = {"1.0": 2.0000000000000004e-3, bad: 2.0e-3}
        with pytest.raises(StoreError, match="is not a number"):
            write_store(tmp_path / "bad.sqlite", c, e, s)
    c, e, s = sample()
    s[0]["d_values"]["0.5"] = 2.0e-3    # the step 0.5 twice
    with pytest.raises(StoreError, match="twice"):
        write_store(tmp_path / "bad.sqlite", c, e, s)
