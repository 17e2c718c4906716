"""Outside programs (sifta.external): SIGTERM and SIGHUP to a bench end the program's
process group and the bench, the old handlers come back, a time-out keeps the output so
far in the log, a missing program is named."""
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from sifta import external

from conftest import ROOT

SLEEPERS = "echo $$ > {pidfile}; sleep 60 & sleep 60; wait"
BENCH = """\
import sys
sys.path.insert(0, {root!r})
from sifta import external
try:
    external.run(["sh", "-c", {command!r}], 30, what="sh sleepers", log={log!r})
except external.ExternalError as exc:
    print(f"bench: cannot run: {{exc}}", file=sys.stderr)
    sys.exit(2)
"""
MAPPING = """\
import sys
from pathlib import Path
sys.path.insert(0, {root!r})
from sifta.checks import mapping as M
M.MAP_SCRIPT = Path({script!r})
sys.exit(M.main(["--library", {lib!r}]))
"""
# yosys runs the script in its own session, so its pid is its group's
HANG_TCL = "set f [open $::env(PIDFILE) w]\nputs $f [pid]\nclose $f\nafter 60000\n"


def group_alive(pgid: int) -> bool:
    try:
        os.killpg(pgid, 0)
    except ProcessLookupError:
        return False
    # a zombie waits for whoever reaps orphans here; it runs no more
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        if int(fields[2]) == pgid and fields[0] != "Z":
            return True
    return False


def wait_for(test, seconds: float) -> bool:
    end = time.monotonic() + seconds
    while time.monotonic() < end:
        if test():
            return True
        time.sleep(0.05)
    return test()


def signal_bench(argv, pidfile: Path, sig, env=None):
    """(exit status, stderr, pgid) of a bench sent sig once its program has written its
    pid."""
    bench = subprocess.Popen(argv, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE,
                             text=True, env=env)
    pgid = None
    try:
        assert wait_for(lambda: pidfile.is_file() and pidfile.read_text().strip(), 20), \
            "the program wrote no pid"
        pgid = int(pidfile.read_text())
        assert group_alive(pgid)
        bench.send_signal(sig)
        _, err = bench.communicate(timeout=15)
        return bench.returncode, err, pgid
    finally:
        if bench.poll() is None:
            bench.kill()
            bench.wait(timeout=5)
        if pgid is not None and not wait_for(lambda: not group_alive(pgid), 2):
            os.killpg(pgid, signal.SIGKILL)


@pytest.mark.parametrize("sig", [signal.SIGTERM, signal.SIGHUP], ids=["term", "hup"])
def test_signal_kills_group_and_bench(tmp_path, sig):
    pidfile, log = tmp_path / "pid", tmp_path / "sleepers.log"
    script = tmp_path / "bench.py"
    script.write_text(BENCH.format(root=str(ROOT), log=str(log),
                                   command=SLEEPERS.format(pidfile=pidfile)))
    code, err, pgid = signal_bench([sys.executable, str(script)], pidfile, sig)
    assert code == 2, err
    assert f"sh sleepers: {sig.name} received; process group killed (log {log})" in err, err
    assert wait_for(lambda: not group_alive(pgid), 2), f"group {pgid} still running"
    assert f"sh sleepers: {sig.name} received" in log.read_text()


def test_sigterm_ends_mapping_bench(tmp_path):
    pidfile, hang = tmp_path / "pid", tmp_path / "hang.tcl"
    hang.write_text(HANG_TCL)
    script = tmp_path / "bench.py"
    script.write_text(MAPPING.format(root=str(ROOT), script=str(hang),
                                     lib=str(ROOT / "liberty" / "sifta_tt_025C_1v80.lib")))
    env = dict(os.environ, PIDFILE=str(pidfile), SIGNOFF_DIR=str(tmp_path / "run"))
    code, err, pgid = signal_bench([sys.executable, str(script)], pidfile, signal.SIGTERM,
                                   env)
    assert code == 2, err
    assert f"mapping: cannot run: yosys -c {hang}: SIGTERM received; process group " \
           "killed (log " in err, err
    assert wait_for(lambda: not group_alive(pgid), 2), f"yosys group {pgid} still running"


def test_old_handlers_come_back(tmp_path):
    calls = []

    def sentinel(signum, frame):
        calls.append(signum)

    old = {s: signal.signal(s, sentinel) for s in external.ENDING}
    try:
        assert external.run(["true"], 10, what="true").returncode == 0
        with pytest.raises(external.TimedOut):
            external.run(["sleep", "5"], 0.3, what="sleep", log=tmp_path / "sleep.log")
        # the program signals the test's own process: the run's handler takes it
        with pytest.raises(external.Interrupted, match=r"^kill: SIGTERM received"):
            external.run(["sh", "-c", "kill -TERM $PPID; sleep 5"], 10, what="kill",
                         log=tmp_path / "kill.log")
        with pytest.raises(external.ExternalError):
            external.run([str(tmp_path / "absent")], 10, what="absent")
        assert all(signal.getsignal(s) is sentinel for s in external.ENDING)
        assert calls == []
    finally:
        for s, handler in old.items():
            signal.signal(s, handler)


def test_ignored_signal_stays_ignored(tmp_path):
    old = signal.signal(signal.SIGHUP, signal.SIG_IGN)
    try:
        r = external.run(["sh", "-c", "kill -HUP $PPID; echo done"], 10, what="hup")
        assert r.returncode == 0 and r.stdout == "done\n"
        assert signal.getsignal(signal.SIGHUP) is signal.SIG_IGN
    finally:
        signal.signal(signal.SIGHUP, old)


def test_time_out_keeps_output_in_log(tmp_path):
    log = tmp_path / "own.log"
    # the program writes its own log, then prints on both streams and hangs
    command = (f"echo 'own line' > {log}; echo 'out line'; echo 'err line' >&2; "
               "exec sleep 30")
    start = time.monotonic()
    with pytest.raises(external.TimedOut) as info:
        external.run(["sh", "-c", command], 1, what="sh hang", log=log)
    assert time.monotonic() - start < 10
    assert str(info.value) == (f"sh hang: no end within its time-out of 1 s; process "
                               f"group killed (log {log})")
    assert log.read_text() == ("own line\n\nsifta: sh hang: no end within its time-out of "
                               "1 s; process group killed; its output so far follows\n"
                               "stdout:\nout line\nstderr:\nerr line\n")


def test_time_out_without_log_gives_output(tmp_path):
    with pytest.raises(external.TimedOut) as info:
        external.run(["sh", "-c", "echo 'err line' >&2; exec sleep 30"], 1, what="sh hang")
    assert str(info.value) == ("sh hang: no end within its time-out of 1 s; process group "
                               "killed (no log given):\n  err line")


def test_missing_program_named(tmp_path):
    absent = tmp_path / "no_such_program"
    with pytest.raises(external.ExternalError, match=rf"^absent run: cannot start "
                       rf"{absent}: .*No such file"):
        external.run([absent, "-x"], 10, what="absent run")


def test_tristate_sta_time_out_names_log(tmp_path, monkeypatch):
    from sifta.checks import tristate as T
    monkeypatch.setattr(T, "STA_TIMEOUT", 1e-3)
    log = tmp_path / "tristate_load.sta.log"
    with pytest.raises(external.TimedOut, match=rf"sta .*tristate_load\.tcl: no end .*"
                       rf"\(log {log}\)"):
        T.run_sta(ROOT / "tests" / "cases" / "tristate_lib.lib", [0.1e-9], log)
    assert "no end within its time-out" in log.read_text()
