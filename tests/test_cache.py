"""The run cache: exact keys and values, failed runs never cached, foreign files refused."""
import math
import sqlite3
import subprocess
import sys

import pytest

from conftest import ROOT
from sifta.cache import CacheError, RunCache, cache_key

FACTS = {"models": "9f" * 32, "temperature": 25.0, "slew": 1.0000000000000002e-11,
         "load": 5e-16, "lambda": [0.0, -0.5, 1.0], "state": "A2=1 B1=0"}
VALUE = {"delay": 1.0000000000000002e-11, "slew": 3.0000000000000004e-11,
         "charge": -1.2345678901234568e-15, "step": 1e-13, "stop": 4e-09}


def test_hit_returns_identical_numbers(tmp_path):
    k = cache_key(FACTS)
    with RunCache(tmp_path / "runs.sqlite") as c:
        c.put_many({k: VALUE})
        got = c.get_many([k, cache_key(dict(FACTS, load=6e-16))])
    assert list(got) == [k]
    assert got[k] == VALUE
    assert all(type(got[k][n]) is float for n in VALUE)
    assert got[k]["delay"] == 1.0000000000000002e-11 != 1e-11


def test_changed_fact_is_another_key():
    k = cache_key(FACTS)
    assert cache_key(dict(FACTS)) == k
    assert cache_key(dict(reversed(list(FACTS.items())))) == k   # order of keys is no fact
    assert cache_key(dict(FACTS, slew=math.nextafter(FACTS["slew"], 1.0))) != k
    assert cache_key(dict(FACTS, lambda_=[0.0, -0.5, math.nextafter(1.0, 2.0)])) != k
    assert cache_key(dict(FACTS, lambda_=[0.0, -0.5, 1.0])) != k   # a fact added
    assert cache_key(dict(FACTS, state="A2=1 B1=1")) != k
    assert cache_key(dict(FACTS, temperature=25)) != k               # int is not float


def test_key_refuses_non_finite_and_non_json():
    for bad in (dict(FACTS, slew=float("nan")), dict(FACTS, load=float("inf")),
                dict(FACTS, obj=object()), {1: "int key"}, {}, "not a dict"):
        with pytest.raises(CacheError):
            cache_key(bad)


def test_error_and_non_finite_values_refused(tmp_path):
    k = cache_key(FACTS)
    with RunCache(tmp_path / "runs.sqlite") as c:
        with pytest.raises(CacheError, match="error"):
            c.put_many({k: {"error": "no crossing of 0.9 V", "detail": "..."}})
        with pytest.raises(CacheError, match="finite"):
            c.put_many({k: dict(VALUE, slew=float("nan"))})
        with pytest.raises(CacheError, match="not a float"):
            c.put_many({k: dict(VALUE, slew=None)})
        with pytest.raises(CacheError, match="digest"):
            c.put_many({"short": VALUE})
        # one bad value refuses the whole put: nothing of it is written
        with pytest.raises(CacheError):
            c.put_many({k: VALUE, cache_key(dict(FACTS, load=1.0)): {"error": "x"}})
        assert len(c) == 0


def test_put_survives_reopening(tmp_path):
    path = tmp_path / "sub" / "runs.sqlite"
    keys = [cache_key(dict(FACTS, load=i * 1e-15)) for i in range(1200)]
    with RunCache(path) as c:
        c.put_many({k: dict(VALUE, load=i * 1e-15) for i, k in enumerate(keys)})
    with RunCache(path) as c:
        assert len(c) == 1200
        got = c.get_many(keys)       # more keys than one query holds
        assert got == {k: dict(VALUE, load=i * 1e-15) for i, k in enumerate(keys)}


def test_foreign_files_refused(tmp_path):
    other = tmp_path / "other.sqlite"
    db = sqlite3.connect(other)
    db.execute("CREATE TABLE run (key TEXT PRIMARY KEY, value TEXT)")
    db.commit()
    db.close()
    with pytest.raises(CacheError, match=r"other\.sqlite.*not a SIFTA run cache"):
        RunCache(other)

    kind = tmp_path / "kind.sqlite"
    RunCache(kind).close()
    db = sqlite3.connect(kind)
    db.execute("UPDATE meta SET value = 'sifta-store' WHERE key = 'kind'")
    db.commit()
    db.close()
    with pytest.raises(CacheError, match=r"kind\.sqlite.*kind"):
        RunCache(kind)

    text = tmp_path / "text.sqlite"
    text.write_text("not a database\n" * 100)
    with pytest.raises(CacheError, match=r"text\.sqlite"):
        RunCache(text)

    empty = tmp_path / "empty.sqlite"
    empty.write_bytes(b"")
    with pytest.raises(CacheError, match=r"empty\.sqlite"):
        RunCache(empty)


def test_truncated_cache_refused(tmp_path):
    path = tmp_path / "runs.sqlite"
    with RunCache(path) as c:
        c.put_many({cache_key(dict(FACTS, load=i * 1e-15)): VALUE for i in range(2000)})
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(CacheError, match=r"runs\.sqlite"):
        RunCache(path)


def test_value_changed_in_place_refused(tmp_path):
    """A digit changed in the file's bytes, the JSON still valid, is refused on read."""
    path = tmp_path / "runs.sqlite"
    k = cache_key(FACTS)
    with RunCache(path) as c:
        c.put_many({k: VALUE})
    data = path.read_bytes()
    old = b'"charge":-1.2345678901234568e-15'
    assert data.count(old) == 1
    path.write_bytes(data.replace(old, old.replace(b"-1.2", b"-1.3")))
    with RunCache(path) as c:
        with pytest.raises(CacheError, match="garbled"):
            c.get_many([k])


def test_crash_in_a_put_keeps_earlier_records(tmp_path):
    """A process that dies inside its put's transaction leaves the earlier records."""
    path = tmp_path / "runs.sqlite"
    k = cache_key(FACTS)
    with RunCache(path) as c:
        c.put_many({k: VALUE})
    script = (
        "import os, sys\n"
        "from sifta.cache import RunCache, cache_key\n"
        f"c = RunCache({str(path)!r})\n"
        "c._db.execute('BEGIN IMMEDIATE')\n"
        "c._db.executemany('INSERT INTO run VALUES (?, ?, ?)',\n"
        "    [(cache_key({'i': i}), '{\"x\":1.0}', 'x') for i in range(5000)])\n"
        "os._exit(3)\n")
    r = subprocess.run([sys.executable, "-c", script], cwd=ROOT)
    assert r.returncode == 3
    with RunCache(path) as c:
        assert len(c) == 1 and c.get_many([k]) == {k: VALUE}
