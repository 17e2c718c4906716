"""Run cache: one record a measured point, in SQLite, keyed on a hash of the facts the
run depends on."""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
import sqlite3
from pathlib import Path

KIND = "sifta-run-cache"
SCHEMA_VERSION = "1"
_KEY = re.compile(r"[0-9a-f]{64}")
_TABLES = {
    "meta": [("key", "TEXT"), ("value", "TEXT")],
    "run": [("key", "TEXT"), ("value", "TEXT"), ("digest", "TEXT")],
}
_SCHEMA = (
    "CREATE TABLE meta (key TEXT PRIMARY KEY NOT NULL, value TEXT NOT NULL)",
    "CREATE TABLE run (key TEXT PRIMARY KEY NOT NULL, value TEXT NOT NULL, "
    "digest TEXT NOT NULL)",
)
_CHUNK = 500   # keys a query, under SQLite's bound-parameter limit


def _digest(key: str, text: str) -> str:
    """A record's check: SQLite keeps no checksum, so a digit changed in place in the
    file (which still decodes) would otherwise be served as a measurement."""
    return hashlib.sha256(f"{key}\n{text}".encode()).hexdigest()[:32]


class CacheError(RuntimeError):
    """A run cache that cannot be used, or a key or value that cannot be cached."""


def _check_json(x, where: str) -> None:
    """x holds only JSON values that round-trip exactly: dict with str keys, list,
    str, int, float (finite), bool, None."""
    if x is None or isinstance(x, (str, bool, int)):
        return
    if isinstance(x, float):
        if not math.isfinite(x):
            raise CacheError(f"{where}: value {x!r} is not finite")
        return
    if isinstance(x, (list, tuple)):
        for i, v in enumerate(x):
            _check_json(v, f"{where}[{i}]")
        return
    if isinstance(x, dict):
        for k, v in x.items():
            if not isinstance(k, str):
                raise CacheError(f"{where}: key {k!r} is not a string")
            _check_json(v, f"{where}.{k}")
        return
    raise CacheError(f"{where}: {type(x).__name__} value {x!r} is not a JSON value")


def cache_key(facts: dict) -> str:
    """SHA-256 (hex) of the facts as JSON, keys sorted, floats written by repr."""
    if not isinstance(facts, dict) or not facts:
        raise CacheError(f"facts must be a non-empty dict, not {facts!r}")
    _check_json(facts, "facts")
    text = json.dumps(facts, sort_keys=True, allow_nan=False, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


def _check_value(key, value) -> None:
    if not isinstance(key, str) or not _KEY.fullmatch(key):
        raise CacheError(f"cache key {key!r} is not a cache_key() digest")
    if not isinstance(value, dict) or not value:
        raise CacheError(f"record {key}: value must be a non-empty dict, not {value!r}")
    if "error" in value:
        raise CacheError(f"record {key}: a failed run ('error' in value) is never cached")
    for k, v in value.items():
        if not isinstance(k, str):
            raise CacheError(f"record {key}: name {k!r} is not a string")
        if isinstance(v, float):
            if not math.isfinite(v):
                raise CacheError(f"record {key}: {k} = {v!r} is not finite")
        elif not isinstance(v, (str, int)):   # bool is an int
            raise CacheError(f"record {key}: {k} = {v!r} is not a float, int or string")


class RunCache:
    """The run cache file at `path`: created with its schema when absent."""

    def __init__(self, path: Path):
        self.path = Path(path)
        if not self.path.exists():
            self._create()
        elif not self.path.is_file():
            raise CacheError(f"{self.path}: not a file")
        try:
            self._db = sqlite3.connect(self.path, isolation_level=None)
        except sqlite3.Error as exc:
            raise CacheError(f"{self.path}: cannot open: {exc}") from exc
        try:
            self._check()
        except BaseException:
            self._db.close()
            raise

    def _create(self) -> None:
        """Schema into a temporary file, then renamed: a file at `path` always has it."""
        self.path.parent.mkdir(parents=True, exist_ok=True)
        tmp = self.path.with_name(f"{self.path.name}.tmp{os.getpid()}")
        tmp.unlink(missing_ok=True)
        try:
            db = sqlite3.connect(tmp, isolation_level=None)
            try:
                db.execute("BEGIN")
                for stmt in _SCHEMA:
                    db.execute(stmt)
                db.executemany("INSERT INTO meta VALUES (?, ?)",
                               [("kind", KIND), ("schema_version", SCHEMA_VERSION),
                                ("created_by", "sifta.cache")])
                db.execute("COMMIT")
            finally:
                db.close()
            os.replace(tmp, self.path)
        finally:
            tmp.unlink(missing_ok=True)

    def _fail(self, why: str) -> CacheError:
        return CacheError(f"{self.path}: not a SIFTA run cache: {why}")

    def _check(self) -> None:
        try:
            ok = self._db.execute("PRAGMA quick_check").fetchall()
            if ok != [("ok",)]:
                raise self._fail("damaged: " + "; ".join(r[0] for r in ok[:3]))
            names = {r[0] for r in self._db.execute(
                "SELECT name FROM sqlite_master WHERE type = 'table' "
                "AND name NOT LIKE 'sqlite_%'")}
            if names != set(_TABLES):
                raise self._fail(f"tables {sorted(names)}, expected {sorted(_TABLES)}")
            for table, cols in _TABLES.items():
                got = [(r[1], r[2].upper()) for r in
                       self._db.execute(f"PRAGMA table_info({table})")]
                if got != cols:
                    raise self._fail(f"table {table} has columns {got}")
            meta = dict(self._db.execute("SELECT key, value FROM meta"))
        except (sqlite3.Error, ValueError) as exc:   # ValueError: text not UTF-8
            raise self._fail(f"{exc}") from exc
        if meta.get("kind") != KIND:
            raise self._fail(f"kind {meta.get('kind')!r}, expected {KIND!r}")
        if meta.get("schema_version") != SCHEMA_VERSION:
            raise self._fail(f"schema version {meta.get('schema_version')!r}, "
                             f"expected {SCHEMA_VERSION!r}")

    def get_many(self, keys: list[str]) -> dict[str, dict]:
        """The records found among `keys` (misses are left out), values as put."""
        keys = list(keys)
        for k in keys:
            if not isinstance(k, str) or not _KEY.fullmatch(k):
                raise CacheError(f"cache key {k!r} is not a cache_key() digest")
        keys = list(dict.fromkeys(keys))
        out: dict[str, dict] = {}
        try:
            for i in range(0, len(keys), _CHUNK):
                part = keys[i:i + _CHUNK]
                q = ("SELECT key, value, digest FROM run WHERE key IN (%s)"
                     % ",".join("?" * len(part)))
                for k, text, digest in self._db.execute(q, part):
                    try:
                        if not isinstance(text, str) or _digest(k, text) != digest:
                            raise CacheError("its digest does not match")
                        value = json.loads(text)
                        _check_value(k, value)
                    except (ValueError, TypeError, CacheError) as exc:
                        raise CacheError(f"{self.path}: record {k} is garbled: {exc}") from exc
                    out[k] = value
        except (sqlite3.Error, ValueError) as exc:
            raise CacheError(f"{self.path}: cannot read: {exc}") from exc
        return out

    def put_many(self, items: dict[str, dict]) -> None:
        """Adds (or replaces) the records, all in one transaction. Only the parent process
        writes."""
        rows = []
        for k, v in items.items():
            _check_value(k, v)
            text = json.dumps(v, allow_nan=False, separators=(",", ":"))
            rows.append((k, text, _digest(k, text)))
        if not rows:
            return
        try:
            self._db.execute("BEGIN IMMEDIATE")
            try:
                self._db.executemany("INSERT OR REPLACE INTO run VALUES (?, ?, ?)", rows)
                self._db.execute("COMMIT")
            except BaseException:
                if self._db.in_transaction:
                    self._db.execute("ROLLBACK")
                raise
        except sqlite3.Error as exc:
            raise CacheError(f"{self.path}: cannot write: {exc}") from exc

    def __len__(self) -> int:
        try:
            return self._db.execute("SELECT count(*) FROM run").fetchone()[0]
        except sqlite3.Error as exc:
            raise CacheError(f"{self.path}: cannot read: {exc}") from exc

    def close(self) -> None:
        self._db.close()

    def __enter__(self) -> "RunCache":
        return self

    def __exit__(self, *exc) -> None:
        self.close()
