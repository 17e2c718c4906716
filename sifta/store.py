"""The baseline store: one configuration's nominal points and sensitivities in SQLite."""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
import sqlite3
from pathlib import Path

KIND = "sifta-store"
SCHEMA_VERSION = "1"
GRID = 5   # the base grid is GRID x GRID (slew x load)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TABLE_EDGE = {"cell_rise": "rise", "rise_transition": "rise",
              "cell_fall": "fall", "fall_transition": "fall"}
EDGES = ("rise", "fall")
STATUSES = ("agreed", "below_floor", "flagged")
CONFIG_KEYS = ("name", "fingerprint", "models", "options", "corner", "temperature",
               "netlists", "code_version", "params", "floor_ps", "floor_rel", "rel")
PARAM_KEYS = ("name", "sigma", "nominal", "unit", "source", "line")
ENTRY_KEYS = ("cell", "arc", "when", "tbl", "edge", "in_edge", "i_slew", "i_load",
              "slew", "load", "x0", "side_state")
SENS_KEYS = ("entry", "parameter", "s", "sigma", "step", "status", "d_values")
MADE_BY_KEYS = ("command", "date", "runs", "from_cache", "cpu_s")

_SCHEMA = {
    "meta": "CREATE TABLE meta (key TEXT PRIMARY KEY NOT NULL, value TEXT NOT NULL)",
    "config": """CREATE TABLE config (
        name TEXT NOT NULL, fingerprint TEXT NOT NULL, models TEXT NOT NULL,
        options TEXT NOT NULL, corner TEXT NOT NULL, temperature REAL NOT NULL,
        netlists TEXT NOT NULL, code_version TEXT NOT NULL, params TEXT NOT NULL,
        floor_ps REAL NOT NULL, floor_rel REAL NOT NULL, rel REAL NOT NULL)""",
    "entry": """CREATE TABLE entry (
        id INTEGER PRIMARY KEY NOT NULL, cell TEXT NOT NULL, arc TEXT NOT NULL,
        when_ TEXT, tbl TEXT NOT NULL, edge TEXT NOT NULL, in_edge TEXT NOT NULL,
        i_slew INTEGER NOT NULL, i_load INTEGER NOT NULL, slew REAL NOT NULL,
        load REAL NOT NULL, x0 REAL NOT NULL, side_state TEXT)""",
    "sensitivity": """CREATE TABLE sensitivity (
        entry_id INTEGER NOT NULL REFERENCES entry(id), parameter TEXT NOT NULL,
        s REAL, sigma REAL NOT NULL, step REAL, status TEXT NOT NULL,
        d_values TEXT NOT NULL, PRIMARY KEY (entry_id, parameter))""",
}
# columns as PRAGMA table_info reads them
_COLUMNS = {
    "meta": ["key", "value"],
    "config": list(CONFIG_KEYS),
    "entry": ["id", "cell", "arc", "when_", "tbl", "edge", "in_edge", "i_slew", "i_load",
              "slew", "load", "x0", "side_state"],
    "sensitivity": ["entry_id", "parameter", "s", "sigma", "step", "status", "d_values"],
}
_ARC = re.compile(r"\S+->\S+")


class StoreError(RuntimeError):
    """A store that cannot be written or read, with the path and the reason."""


class _Bad(ValueError):
    pass


def _num(x, what: str, lo: float | None = None, strict: bool = False) -> float:
    """A finite int or float (not bool), at least lo (above lo when strict)."""
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise _Bad(f"{what} = {x!r} is not a number")
    if not math.isfinite(x):
        raise _Bad(f"{what} = {x!r} is not finite")
    if lo is not None and (x <= lo if strict else x < lo):
        raise _Bad(f"{what} = {x!r} is {'not above' if strict else 'below'} {lo}")
    return x


def _text(x, what: str, empty: bool = False) -> str:
    if not isinstance(x, str) or (not empty and not x):
        raise _Bad(f"{what} = {x!r} is not a{'' if empty else ' non-empty'} string")
    return x


def _keys(d, keys: tuple, what: str) -> None:
    if not isinstance(d, dict):
        raise _Bad(f"{what} is not a dict: {d!r}")
    missing = [k for k in keys if k not in d]
    extra = [k for k in d if k not in keys]
    if missing or extra:
        raise _Bad(f"{what}: missing {missing}, unknown {extra}")


def _check_config(c) -> dict:
    """Parameter name -> sigma, after checking the configuration."""
    _keys(c, CONFIG_KEYS, "config")
    for k in ("name", "fingerprint", "models", "corner", "code_version"):
        _text(c[k], f"config {k}")
    _text(c["options"], "config options", empty=True)
    _num(c["temperature"], "config temperature")
    _num(c["floor_ps"], "config floor_ps", lo=0.0)
    _num(c["floor_rel"], "config floor_rel", lo=0.0)
    _num(c["rel"], "config rel", lo=0.0, strict=True)
    nl = c["netlists"]
    if not isinstance(nl, dict):
        raise _Bad(f"config netlists is not a dict: {nl!r}")
    for k, v in nl.items():
        _text(k, "config netlists cell")
        _text(v, f"config netlists[{k}]")
    if not isinstance(c["params"], list):
        raise _Bad(f"config params is not a list: {c['params']!r}")
    sigma: dict[str, float] = {}
    for i, p in enumerate(c["params"]):
        _keys(p, PARAM_KEYS, f"config params[{i}]")
        name = _text(p["name"], f"config params[{i}] name")
        if name in sigma:
            raise _Bad(f"config params: {name} named twice")
        sigma[name] = _num(p["sigma"], f"parameter {name} sigma", lo=0.0, strict=True)
        _num(p["nominal"], f"parameter {name} nominal")
        _text(p["unit"], f"parameter {name} unit", empty=True)
        _text(p["source"], f"parameter {name} source")
        line = p["line"]
        if isinstance(line, bool) or not isinstance(line, int) or line < 1:
            raise _Bad(f"parameter {name} line = {line!r} is not a line number")
    return sigma


def _check_entry(e, i: int) -> tuple:
    what = f"entry {i}"
    _keys(e, ENTRY_KEYS, what)
    _text(e["cell"], f"{what} cell")
    if not isinstance(e["arc"], str) or not _ARC.fullmatch(e["arc"]):
        raise _Bad(f"{what} arc = {e['arc']!r} is not 'PIN->PIN'")
    if e["when"] is not None:
        _text(e["when"], f"{what} when")
    if e["tbl"] not in TABLES:
        raise _Bad(f"{what} tbl = {e['tbl']!r}, not one of {TABLES}")
    if e["edge"] != TABLE_EDGE[e["tbl"]]:
        raise _Bad(f"{what} edge = {e['edge']!r} for table {e['tbl']}")
    if e["in_edge"] not in EDGES:
        raise _Bad(f"{what} in_edge = {e['in_edge']!r}, not one of {EDGES}")
    for k in ("i_slew", "i_load"):
        v = e[k]
        if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v < GRID:
            raise _Bad(f"{what} {k} = {v!r} is not an index on the {GRID}x{GRID} grid")
    _num(e["slew"], f"{what} slew", lo=0.0, strict=True)
    _num(e["load"], f"{what} load", lo=0.0)
    _num(e["x0"], f"{what} x0")
    if e["side_state"] is not None:
        _text(e["side_state"], f"{what} side_state", empty=True)
    return (e["cell"], e["arc"], e["when"], e["tbl"], e["in_edge"], e["i_slew"], e["i_load"])


def _step(h, what: str) -> float:
    """A d_values step: a number, or a string that is a float's repr ('0.5')."""
    if isinstance(h, str):
        try:
            x = float(h)
        except ValueError:
            x = None
        if x is None or repr(x) != h:
            raise _Bad(f"{what} d_values step {h!r} is not a number")
        h = x
    return float(_num(h, f"{what} d_values step", lo=0.0, strict=True))


def _steps(d, what: str) -> dict:
    """d_values as {float step: D}, checked: two steps at least, all finite."""
    if not isinstance(d, dict) or len(d) < 2:
        raise _Bad(f"{what} d_values must hold D at two steps at least: {d!r}")
    out: dict[float, float] = {}
    for h, v in d.items():
        x = _step(h, what)
        if x in out:
            raise _Bad(f"{what} d_values names step {x!r} twice")
        out[x] = _num(v, f"{what} D at step {h!r}")
    return out


def _check_sens(r, j: int, n_entries: int, sigma: dict) -> tuple:
    what = f"sensitivity {j}"
    _keys(r, SENS_KEYS, what)
    k = r["entry"]
    if isinstance(k, bool) or not isinstance(k, int) or not 0 <= k < n_entries:
        raise _Bad(f"{what} entry = {k!r} is not an index into the {n_entries} entries")
    p = r["parameter"]
    if p not in sigma:
        raise _Bad(f"{what} parameter {p!r} is not in config params")
    what = f"{what} (entry {k}, {p})"
    if _num(r["sigma"], f"{what} sigma") != sigma[p]:
        raise _Bad(f"{what} sigma {r['sigma']!r} differs from config's {sigma[p]!r}")
    d = _steps(r["d_values"], what)
    status = r["status"]
    if status not in STATUSES:
        raise _Bad(f"{what} status {status!r}, not one of {STATUSES}")
    if status == "flagged":
        if r["s"] is not None or r["step"] is not None:
            raise _Bad(f"{what} is flagged but has s = {r['s']!r}, step = {r['step']!r}")
    else:
        s = _num(r["s"], f"{what} s ({status})")
        step = _num(r["step"], f"{what} step ({status})", lo=0.0, strict=True)
        if step not in d:
            raise _Bad(f"{what} step {step!r} is not among its d_values steps {list(d)}")
        if d[step] != s:
            raise _Bad(f"{what} s = {s!r} is not D at its step {step!r} ({d[step]!r})")
    return (k, p)


def _check_made_by(m) -> dict:
    _keys(m, MADE_BY_KEYS, "made_by")
    _text(m["command"], "made_by command")
    _text(m["date"], "made_by date")
    for k in ("runs", "from_cache"):
        if isinstance(m[k], bool) or not isinstance(m[k], int) or m[k] < 0:
            raise _Bad(f"made_by {k} = {m[k]!r} is not a count")
    _num(m["cpu_s"], "made_by cpu_s", lo=0.0)
    return m


def _validate(config, entries, sensitivities) -> None:
    sigma = _check_config(config)
    if not isinstance(entries, list) or not entries:
        raise _Bad("no entries")
    if not isinstance(sensitivities, list):
        raise _Bad("sensitivities is not a list")
    seen: dict[tuple, int] = {}
    for i, e in enumerate(entries):
        key = _check_entry(e, i)
        if key in seen:
            raise _Bad(f"entry {i} repeats entry {seen[key]}: {key}")
        seen[key] = i
    rows: set[tuple] = set()
    for j, r in enumerate(sensitivities):
        key = _check_sens(r, j, len(entries), sigma)
        if key in rows:
            raise _Bad(f"sensitivity {j}: a second row for entry {key[0]}, {key[1]}")
        rows.add(key)
    if len(rows) != len(entries) * len(sigma):
        for i in range(len(entries)):
            miss = [p for p in sigma if (i, p) not in rows]
            if miss:
                raise _Bad(f"entry {i} has no sensitivity row for {miss}")


def _f(x):
    """A REAL column's value: float, with -0.0 as 0.0 (SQLite reads -0.0 back as 0.0)."""
    return None if x is None else float(x) + 0.0


def _digest(crow: tuple, erows: list, srows: list) -> str:
    """SHA-256 of the rows as stored (floats by repr): SQLite has no checksum of its
    own, so a value changed in place (a flipped byte that still decodes) is caught."""
    text = json.dumps([list(crow), [list(r) for r in erows], [list(r) for r in srows]],
                      allow_nan=False, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


def _d_json(d: dict) -> str:
    return json.dumps({repr(h): v for h, v in _steps(d, "d_values").items()},
                      allow_nan=False)


def write_store(path: Path, config: dict, entries: list[dict],
                sensitivities: list[dict], made_by: dict | None = None) -> None:
    """Writes the store at `path`, replacing any earlier one only when all went well.
    An entry is a dict of ENTRY_KEYS, a sensitivity one of SENS_KEYS whose 'entry' is the
    index of its entry; s and d_values are in x per parameter unit, steps in σ. made_by
    (MADE_BY_KEYS) records the command and the runs that made it."""
    path = Path(path)
    try:
        _validate(config, entries, sensitivities)
        if made_by is not None:
            _check_made_by(made_by)
    except _Bad as exc:
        raise StoreError(f"{path}: not written: {exc}") from None
    c = config
    crow = (c["name"], c["fingerprint"], c["models"], c["options"], c["corner"],
            _f(c["temperature"]), json.dumps(c["netlists"], sort_keys=True),
            c["code_version"], json.dumps(c["params"], allow_nan=False),
            _f(c["floor_ps"]), _f(c["floor_rel"]), _f(c["rel"]))
    erows = [(i, e["cell"], e["arc"], e["when"], e["tbl"], e["edge"], e["in_edge"],
              e["i_slew"], e["i_load"], _f(e["slew"]), _f(e["load"]), _f(e["x0"]),
              e["side_state"]) for i, e in enumerate(entries)]
    srows = [(r["entry"], r["parameter"], _f(r["s"]), _f(r["sigma"]), _f(r["step"]),
              r["status"], _d_json(r["d_values"])) for r in sensitivities]
    tmp = path.with_name(f"{path.name}.tmp{os.getpid()}")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp.unlink(missing_ok=True)
        db = sqlite3.connect(tmp, isolation_level=None)
        try:
            db.execute("BEGIN")
            for stmt in _SCHEMA.values():
                db.execute(stmt)
            db.executemany("INSERT INTO meta VALUES (?, ?)", [
                ("kind", KIND), ("schema_version", SCHEMA_VERSION),
                ("created_by", "sifta.store")])
            if made_by is not None:
                db.execute("INSERT INTO meta VALUES ('made_by', ?)",
                           (json.dumps(made_by, allow_nan=False),))
            db.execute("INSERT INTO config VALUES (?,?,?,?,?,?,?,?,?,?,?,?)", crow)
            db.executemany("INSERT INTO entry VALUES (?,?,?,?,?,?,?,?,?,?,?,?,?)", erows)
            db.executemany("INSERT INTO sensitivity VALUES (?,?,?,?,?,?,?)", srows)
            db.execute("INSERT INTO meta VALUES ('complete', ?)", (json.dumps(
                {"entries": len(erows), "sensitivities": len(srows),
                 "sha256": _digest(crow, erows, srows)}),))
            db.execute("COMMIT")
        finally:
            db.close()
        try:
            read_store(tmp, expect_name=config["name"],
                       expect_fingerprint=config["fingerprint"])
        except StoreError as exc:
            raise StoreError(f"{path}: not written: the written file reads back "
                             f"wrong: {exc}") from None
        os.replace(tmp, path)
    except (sqlite3.Error, OSError) as exc:
        raise StoreError(f"{path}: not written: {exc}") from exc
    finally:
        tmp.unlink(missing_ok=True)
    try:
        fd = os.open(path.parent, os.O_RDONLY)
        try:
            os.fsync(fd)
        finally:
            os.close(fd)
    except OSError:
        pass   # a folder that cannot be synced (some file systems): the rename stands


class Store:
    """Read-only view of one store (from read_store)."""

    def __init__(self, path: Path, config: dict, entries: list[dict],
                 sensitivities: list[dict], made_by: dict | None = None):
        self.path = path
        self.config = config
        self.entries = entries
        self.sensitivities = sensitivities
        self.made_by = made_by

    def flagged(self) -> list[dict]:
        """Entries with any flagged parameter: each entry's fields, its index as 'entry'
        and 'flagged' = {parameter: d_values}, in entry order."""
        by: dict[int, dict] = {}
        for r in self.sensitivities:
            if r["status"] == "flagged":
                by.setdefault(r["entry"], {})[r["parameter"]] = dict(r["d_values"])
        return [dict(self.entries[i], entry=i, flagged=by[i]) for i in sorted(by)]


def _header_check(path: Path) -> None:
    """The file is SQLite and as long as its header says (a truncated file is not)."""
    size = path.stat().st_size
    with open(path, "rb") as f:
        head = f.read(100)
    if len(head) < 100 or head[:16] != b"SQLite format 3\x00":
        raise _Bad("not an SQLite file")
    page = int.from_bytes(head[16:18], "big")
    page = 65536 if page == 1 else page
    pages = int.from_bytes(head[28:32], "big")
    if page < 512 or page & (page - 1):
        raise _Bad(f"garbled header (page size {page})")
    if size % page:
        raise _Bad(f"truncated or garbled: {size} bytes is not a whole number of "
                   f"{page}-byte pages")
    if head[24:28] == head[92:96] and size < page * pages:
        raise _Bad(f"truncated: {size} bytes, the header counts {pages} pages "
                   f"of {page} bytes")


def _read(path: Path) -> tuple[dict, list, list, dict | None]:
    _header_check(path)
    db = sqlite3.connect(path.resolve().as_uri() + "?mode=ro", uri=True)
    try:
        ok = db.execute("PRAGMA quick_check").fetchall()
        if ok != [("ok",)]:
            raise _Bad("damaged: " + "; ".join(str(r[0]) for r in ok[:3]))
        names = {r[0] for r in db.execute(
            "SELECT name FROM sqlite_master WHERE type = 'table' "
            "AND name NOT LIKE 'sqlite_%'")}
        if names != set(_COLUMNS):
            raise _Bad(f"another schema: tables {sorted(names)}, "
                       f"expected {sorted(_COLUMNS)}")
        for table, cols in _COLUMNS.items():
            got = [r[1] for r in db.execute(f"PRAGMA table_info({table})")]
            if got != cols:
                raise _Bad(f"another schema: table {table} has columns {got}, "
                           f"expected {cols}")
        meta = dict(db.execute("SELECT key, value FROM meta"))
        if meta.get("kind") != KIND:
            raise _Bad(f"another kind of file: kind {meta.get('kind')!r}, "
                       f"expected {KIND!r}")
        if meta.get("schema_version") != SCHEMA_VERSION:
            raise _Bad(f"another schema version {meta.get('schema_version')!r}, "
                       f"expected {SCHEMA_VERSION!r}")
        if "complete" not in meta:
            raise _Bad("incomplete: no 'complete' marker")
        made_by = None
        if "made_by" in meta:
            try:
                made_by = _check_made_by(json.loads(meta["made_by"]))
            except ValueError as exc:
                raise _Bad(f"garbled 'made_by' record: {exc}") from None
        try:
            done = json.loads(meta["complete"])
            n_e, n_s, digest = done["entries"], done["sensitivities"], done["sha256"]
        except (ValueError, TypeError, KeyError) as exc:
            raise _Bad(f"garbled 'complete' marker {meta['complete']!r}") from exc
        rows = db.execute("SELECT * FROM config").fetchall()
        if len(rows) != 1:
            raise _Bad(f"{len(rows)} config rows, expected 1")
        erows = db.execute("SELECT * FROM entry ORDER BY id").fetchall()
        srows = db.execute("SELECT entry_id, parameter, s, sigma, step, status, d_values "
                           "FROM sensitivity ORDER BY rowid").fetchall()
        if (len(erows), len(srows)) != (n_e, n_s):
            raise _Bad(f"incomplete: {len(erows)} entries and {len(srows)} sensitivity "
                       f"rows, the 'complete' marker says {n_e} and {n_s}")
        try:
            same = _digest(rows[0], erows, srows) == digest
        except (ValueError, TypeError):   # a non-finite REAL written by another program
            same = False
        if not same:
            raise _Bad("garbled: the rows differ from the checksum in the 'complete' marker")
        c = dict(zip(CONFIG_KEYS, rows[0]))
        try:
            c["netlists"] = json.loads(c["netlists"])
            c["params"] = json.loads(c["params"])
        except (ValueError, TypeError) as exc:
            raise _Bad(f"garbled config JSON: {exc}") from exc
        entries = []
        for n, row in enumerate(erows):
            if row[0] != n:
                raise _Bad(f"entry ids are not 0..n-1 (id {row[0]} at {n})")
            entries.append(dict(zip(ENTRY_KEYS, row[1:])))
        sens = []
        for row in srows:
            r = dict(zip(SENS_KEYS, row))
            try:
                r["d_values"] = {float(h): v for h, v in json.loads(r["d_values"]).items()}
            except (ValueError, TypeError, AttributeError) as exc:
                raise _Bad(f"garbled d_values {r['d_values']!r}: {exc}") from exc
            sens.append(r)
    finally:
        db.close()
    _validate(c, entries, sens)
    return c, entries, sens, made_by


def read_store(path: Path, expect_name: str | None = None,
               expect_fingerprint: str | None = None) -> Store:
    """The store at `path`, or StoreError naming the path and why it is refused."""
    path = Path(path)
    if not path.is_file():
        raise StoreError(f"{path}: store refused: missing")
    try:
        c, entries, sens, made_by = _read(path)
    except _Bad as exc:
        raise StoreError(f"{path}: store refused: {exc}") from None
    except sqlite3.Error as exc:
        raise StoreError(f"{path}: store refused: not a readable SIFTA store "
                         f"({exc})") from exc
    except ValueError as exc:   # text that is not UTF-8, among others
        raise StoreError(f"{path}: store refused: garbled ({exc})") from exc
    except OSError as exc:
        raise StoreError(f"{path}: store refused: cannot read ({exc})") from exc
    if expect_name is not None and c["name"] != expect_name:
        raise StoreError(f"{path}: store refused: another configuration: name "
                         f"{c['name']!r}, expected {expect_name!r}")
    if expect_fingerprint is not None and c["fingerprint"] != expect_fingerprint:
        raise StoreError(f"{path}: store refused: another configuration: fingerprint "
                         f"{c['fingerprint']!r}, expected {expect_fingerprint!r}")
    return Store(path, c, entries, sens, made_by)
