"""Long stages say how far they are: runs done of the stage's total and the elapsed
time, on standard error, at most once every tenth of the stage; and the `sifta` console
script."""
import io
import subprocess
import sys
from pathlib import Path

from sifta.workers import Progress


def _lines(total, steps):
    out = io.StringIO()
    now = [0.0]
    p = Progress("nominal x", total, stream=out, clock=lambda: now[0])
    for n in steps:
        now[0] += 1.5
        p.add(n)
    return out.getvalue().splitlines()


def test_at_most_every_tenth_and_the_end():
    lines = _lines(95, [1] * 95)
    assert len(lines) == 10
    assert lines[0] == "nominal x: 10/95 runs, 15 s"      # 10 runs: the first tenth passed
    assert lines[-1] == "nominal x: 95/95 runs, 142 s"


def test_big_chunks_print_once_each():
    lines = _lines(100, [40, 40, 20])
    assert lines == ["nominal x: 40/100 runs, 2 s", "nominal x: 80/100 runs, 3 s",
                     "nominal x: 100/100 runs, 4 s"]


def test_just_short_of_a_tenth_prints_nothing():
    assert _lines(100, [9]) == []
    assert _lines(100, [10]) == ["nominal x: 10/100 runs, 2 s"]


def test_empty_stage_prints_nothing():
    assert _lines(0, []) == []


def test_console_script():
    text = (Path(__file__).resolve().parent.parent / "pyproject.toml").read_text()
    assert 'sifta = "sifta.cli:main"' in text
    exe = Path(sys.executable).parent / "sifta"
    r = subprocess.run([str(exe), "--help"], capture_output=True, text=True, timeout=600)
    assert r.returncode == 0 and "characterize" in r.stdout
