"""The worker pool: N spawned processes, one run folder and one loaded deck each."""
from __future__ import annotations

import multiprocessing as mp
import os
import sys
import time
from pathlib import Path

_state = {"key": None, "session": None, "folder": None, "loads": 0}


def _init(root: str):
    os.environ["OMP_NUM_THREADS"] = "1"
    ident = mp.current_process()._identity
    folder = Path(root) / f"w{ident[0] if ident else 0}"
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)
    _state["folder"] = folder


def _run_chunk(args):
    from .session import Session
    fn, key, deck_text, payload = args
    loads = 0
    if _state["key"] != key:
        if _state["session"] is not None:
            _state["session"].close()
            _state["session"] = None
            _state["key"] = None
        _state["session"] = Session(deck_text, name=key)
        _state["key"] = key
        loads = 1
    session = _state["session"]
    before = session.runs
    cpu0 = time.process_time()
    result = fn(session, payload)
    return result, session.runs - before, loads, time.process_time() - cpu0


def default_jobs() -> int:
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


class Progress:
    """A stage's progress by count: points done of the stage's total and the elapsed
    time, on standard error, at most once every tenth of the stage."""

    def __init__(self, stage: str, total: int, stream=None, clock=time.monotonic):
        self.stage, self.total = stage, total
        self.stream = stream
        self.clock = clock
        self.t0 = clock()
        self.done = 0
        self.next_tenth = 1

    def add(self, n: int) -> None:
        self.done += n
        if self.total <= 0:
            return
        tenth = min(10, self.done * 10 // self.total)
        if tenth >= self.next_tenth:
            self.next_tenth = tenth + 1
            print(f"{self.stage}: {self.done}/{self.total} runs, "
                  f"{self.clock() - self.t0:.0f} s", file=self.stream or sys.stderr, flush=True)


def run_chunks(fn, chunks, jobs: int, run_root: Path, progress: Progress | None = None):
    """chunks: list of (deck_key, deck_text, payload); fn(session, payload) -> result (a
    list, one item a point). Returns (results in chunk order, runs, loads, CPU seconds
    spent in the workers on the chunks)."""
    if jobs < 1:
        raise ValueError(f"--jobs must be at least 1, not {jobs}")
    run_root = Path(run_root)
    run_root.mkdir(parents=True, exist_ok=True)
    ctx = mp.get_context("spawn")
    work = [(fn, key, text, payload) for key, text, payload in chunks]
    results, runs, loads, cpu = [], 0, 0, 0.0
    with ctx.Pool(processes=jobs, initializer=_init, initargs=(str(run_root.resolve()),)) as pool:
        for res, n, l, c in pool.imap(_run_chunk, work, chunksize=1):
            results.append(res)
            if progress is not None:
                progress.add(len(res))
            runs += n
            loads += l
            cpu += c
    return results, runs, loads, cpu
