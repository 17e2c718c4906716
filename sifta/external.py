"""Runs of outside programs (yosys, sta, ngspice in batch) bounded by a time-out."""
from __future__ import annotations

import os
import signal
import subprocess
from dataclasses import dataclass
from pathlib import Path


class ExternalError(RuntimeError):
    """An outside program that could not be started or did not end within its time-out."""


class TimedOut(ExternalError):
    """An outside program still running at its time-out; its process group was ended."""


@dataclass
class Finished:
    """A run that ended by itself, whatever its exit status."""
    returncode: int
    stdout: str
    stderr: str


def run(argv: list, timeout: float, *, what: str, log: Path | str | None = None,
        env: dict | None = None, cwd: Path | str | None = None,
        stdout: bool = True) -> Finished:
    """Run argv in a session of its own and wait at most timeout seconds. what names the
    program and its script in messages; log is where the program's own log goes.
    At the time-out the whole process group is killed (yosys leaves yosys-abc behind
    otherwise) and TimedOut names the program, the script and the log."""
    if not timeout > 0:
        raise ExternalError(f"{what}: time-out {timeout} s is not positive")
    try:
        proc = subprocess.Popen([str(a) for a in argv], env=env, cwd=cwd,
                                stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE if stdout else subprocess.DEVNULL,
                                stderr=subprocess.PIPE, text=True, errors="replace",
                                start_new_session=True)
    except OSError as exc:
        raise ExternalError(f"{what}: cannot start {argv[0]}: {exc}") from None
    try:
        out, err = proc.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        _kill_group(proc)
        raise TimedOut(f"{what}: no end within its time-out of {timeout:g} s; process group "
                       f"killed (log {log if log is not None else 'none'})") from None
    except BaseException:
        _kill_group(proc)
        raise
    return Finished(proc.returncode, out or "", err or "")


def _kill_group(proc: subprocess.Popen) -> None:
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    proc.communicate()
