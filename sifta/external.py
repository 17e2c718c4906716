"""Runs of outside programs (yosys, sta, ngspice in batch) bounded by a time-out."""
from __future__ import annotations

import os
import signal
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

# the signals that end a bench while its outside program runs
ENDING = (signal.SIGTERM, signal.SIGHUP)


class ExternalError(RuntimeError):
    """An outside program that could not be started or did not end within its time-out."""


class TimedOut(ExternalError):
    """An outside program still running at its time-out; its process group was ended."""


class Interrupted(ExternalError):
    """An outside program whose bench received SIGTERM or SIGHUP; its process group was
    ended."""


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

    At the time-out, or on SIGTERM or SIGHUP to the bench, the whole process group is
    killed (yosys leaves yosys-abc behind otherwise) and TimedOut or Interrupted names the
    program, the cause and the log. The output captured so far is appended to the log
    under a header of its own, so the program's own log (yosys -l, ngspice -o) is kept and
    one file holds the whole run. Without a log the message carries its last lines.

    The two signals raise only while the program runs, and the old handlers come back
    after. Handlers can be set from the main thread only: called from another thread, run
    leaves them alone and a signal takes its old action. An ignored signal stays ignored."""
    if not timeout > 0:
        raise ExternalError(f"{what}: time-out {timeout} s is not positive")
    timed_out, killed = False, False
    with _Signals(what) as signals:
        try:
            proc = subprocess.Popen([str(a) for a in argv], env=env, cwd=cwd,
                                    stdin=subprocess.DEVNULL,
                                    stdout=subprocess.PIPE if stdout else subprocess.DEVNULL,
                                    stderr=subprocess.PIPE, text=True, errors="replace",
                                    start_new_session=True)
        except OSError as exc:
            raise ExternalError(f"{what}: cannot start {argv[0]}: {exc}") from None
        out = err = None
        try:
            signals.arm()
            out, err = proc.communicate(timeout=timeout)
        except subprocess.TimeoutExpired:
            timed_out = True
        except Interrupted:
            pass
        finally:
            signals.disarm()
            if proc.returncode is None:
                out, err = _kill_group(proc)
                killed = True

    # a signal after the program's end still ends the bench
    if signals.received is not None:
        cause, error = f"{signals.received.name} received", Interrupted
    elif timed_out:
        cause, error = f"no end within its time-out of {timeout:g} s", TimedOut
    else:
        return Finished(proc.returncode, out or "", err or "")
    cause += "; process group killed" if killed else ""
    where, tail = _keep(log, f"{what}: {cause}", out, err)
    raise error(f"{what}: {cause} ({where})" + (":\n  " + tail if tail else ""))


class _Signals:
    """SIGTERM and SIGHUP handlers that raise Interrupted while armed and note the signal
    otherwise; the old handlers come back on exit."""

    def __init__(self, what: str):
        self.what = what
        self.old = {}
        self.armed = False
        self.received = None

    def __enter__(self):
        if threading.current_thread() is not threading.main_thread():
            return self
        for s in ENDING:
            old = signal.getsignal(s)
            # a handler set outside Python (None) cannot be put back
            if old is signal.SIG_IGN or old is None:
                continue
            self.old[s] = old
            signal.signal(s, self._handle)
        return self

    def __exit__(self, *exc):
        self.armed = False
        for s, old in self.old.items():
            signal.signal(s, old)
        return False

    def _handle(self, signum, frame):
        if self.received is None:
            self.received = signal.Signals(signum)
        if self.armed:
            self.armed = False
            raise Interrupted(f"{self.what}: {self.received.name} received")

    def arm(self):
        # a signal during Popen is held until the child's pid is known
        self.armed = True
        if self.received is not None:
            self.armed = False
            raise Interrupted(f"{self.what}: {self.received.name} received")

    def disarm(self):
        self.armed = False


def _kill_group(proc: subprocess.Popen) -> tuple:
    """(stdout, stderr) captured before and after the group's SIGKILL."""
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    return proc.communicate()


def _keep(log, header: str, out: str | None, err: str | None) -> tuple[str, str]:
    """(where the output so far is, its last lines when no log holds it) after the output
    captured so far is appended to log."""
    streams = [(name, text) for name, text in (("stdout", out), ("stderr", err))
               if text is not None]
    tail = "\n  ".join(line for _, text in streams for line in text.strip().splitlines()[-8:])
    if log is None:
        return "no log given", tail
    path = Path(log)
    body = f"sifta: {header}; its output so far follows\n"
    for name, text in streams:
        if not text:
            body += f"{name}: none\n"
        elif text.endswith("\n"):
            body += f"{name}:\n{text}"
        else:
            body += f"{name}:\n{text}\n"
    try:
        if path.is_file() and path.stat().st_size:
            body = "\n" + body
        with path.open("a", encoding="utf-8", errors="replace") as f:
            f.write(body)
    except OSError as exc:
        return f"log {log} not written: {exc.strerror or exc}", tail
    return f"log {log}", ""
