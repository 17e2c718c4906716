"""One libngspice session a worker process: a deck loaded once, moved by `alter`."""
from __future__ import annotations

import os
import re
from dataclasses import dataclass

import numpy as np

from .ngspice import NgSpice, SimulationError

_BAD = ("error", "not found", "timestep too small", "aborted", "could not find",
        "singular matrix", "no such", "cannot", "unknown")
_STOP = re.compile(r"\s*(\d+)\s+stop\s+when\b")


@dataclass(frozen=True)
class StopWhen:
    """A transient's early end: once every condition (vector, level, above) holds, the
    vector above its level, or below it where above is False."""
    conditions: tuple

    def command(self) -> str:
        return "stop " + " ".join(f"when {v} {'>' if above else '<'} {_num(level)}"
                                  for v, level, above in self.conditions)

    def met(self, last: dict) -> bool:
        return all(last[v] > level if above else last[v] < level
                   for v, level, above in self.conditions)


class Session:
    _initialised = False

    def __init__(self, deck_text: str, name: str = "deck"):
        os.environ["OMP_NUM_THREADS"] = "1"
        self.ng = NgSpice.get()
        self.name = name
        if not Session._initialised:
            for cmd in ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"):
                self.ng.command(cmd)
            Session._initialised = True
        self.ng.take_lines()
        self.alters: dict = {}   # (device, param) -> value text, in the order first set
        self.params: dict = {}   # name -> value set by alterparam
        self.runs = 0
        self.resets = 0
        lines = deck_text.splitlines()
        rc = self.ng.circuit(lines)
        self._check(self.ng.take_lines(), "load", rc)

    # errors
    def _check(self, lines, what, rc=0):
        bad = [ln for ln in lines if any(b in ln.lower() for b in _BAD)]
        if rc or bad or self.ng.exited is not None:
            tail = "\n  ".join((bad or lines)[-8:])
            raise SimulationError(f"ngspice {what} failed on deck {self.name} "
                                  f"(params {self.params or 'nominal'}):\n  {tail}")

    def command(self, cmd: str):
        rc = self.ng.command(cmd)
        self._check(self.ng.take_lines(), repr(cmd), rc)

    # moves
    def alter(self, device: str, value, param: str | None = None):
        text = _fmt(value)
        key = (device.lower(), param)
        if self.alters.get(key) == text:
            return
        self._send_alter(key, text)
        self.alters[key] = text

    def _send_alter(self, key, text):
        device, param = key
        if param:
            self.command(f"alter @{device}[{param}] = {text}")
        else:
            self.command(f"alter {device} = {text}")

    def pwl(self, source: str, points):
        """Set a PWL source's points [(t, v), ...]."""
        flat = " ".join(f"{_num(t)} {_num(v)}" for t, v in points)
        self.alter(source, f"[ {flat} ]", "pwl")

    def set_params(self, params: dict):
        """Move the deck to a λ state: alterparam each changed name, then one reset, after
        which every alter in force is sent again (ngspice re-loads the circuit on reset).
        The deck's own parameters (sifta_*, such as a three-state output's initial
        level) may be left out of a state; they keep their values."""
        changed = {k: v for k, v in params.items() if self.params.get(k) != v}
        for k in set(self.params) - set(params):
            # the deck's own parameters (sifta_*) stay as last set
            if not k.startswith("sifta_"):
                raise SimulationError(f"parameter {k} cannot be dropped from a state; set it")
        if not changed:
            return
        for k, v in sorted(changed.items()):
            self.command(f"alterparam {k}={_num(v)}")
            self.params[k] = v
        self.command("reset")
        self.resets += 1
        for key, text in self.alters.items():
            self._send_alter(key, text)

    # run
    def tran(self, step: float, stop: float, vectors, until: StopWhen | None = None) -> dict:
        """The transient's saved vectors. With until, ngspice's `stop when` ends the run
        early; an early end is accepted only where that condition holds at its last
        sample, and the condition is deleted after the run."""
        number = self._set_stop(until) if until is not None else None
        try:
            rc = self.ng.command(f"tran {_num(step)} {_num(stop)}")
            lines = self.ng.take_lines()
            self._check(lines, f"tran {step:.4g} {stop:.4g}", rc)
            out = {}
            for name in ["time", *vectors]:
                v = self.ng.vector(name)
                if v is None:
                    raise SimulationError(f"vector {name} missing after tran on deck {self.name}")
                out[name] = v
            n = len(out["time"])
            if any(len(v) != n for v in out.values()):
                raise SimulationError(f"vectors of unequal length on deck {self.name}")
            end = out["time"][-1]
            # atol=0: the default 1e-8 s would pass a run that ends 10 ns short
            if not np.isclose(end, stop, rtol=1e-6, atol=0.0):
                met = (until is not None
                       and all(v in out for v, _, _ in until.conditions)
                       and any("condition met" in ln for ln in lines)
                       and until.met({k: v[-1] for k, v in out.items()}))
                if not met:
                    raise SimulationError(f"tran stopped at {end:.4g} s of {stop:.4g} s on "
                                          f"deck {self.name}" + (f" ({until.command()} not "
                                          "met)" if until is not None else ""))
        finally:
            # destroy each plot after reading, or memory grows with every run
            self.ng.command("destroy all")
            self.ng.take_lines()
            if number is not None:
                self.command(f"delete {number}")
        self.runs += 1
        return out

    def _set_stop(self, until: StopWhen) -> int:
        """Set the condition and return its debug number. `delete all` would delete the
        deck's .save lines too, so the condition is deleted by its number."""
        self.command(until.command())
        rc = self.ng.command("status")
        lines = self.ng.take_lines()
        self._check(lines, "status", rc)
        numbers = [int(m.group(1)) for m in map(_STOP.match, lines) if m]
        if len(numbers) != 1:
            for k in numbers:
                self.ng.command(f"delete {k}")
            self.ng.take_lines()
            raise SimulationError(f"deck {self.name}: {len(numbers)} stop conditions set, "
                                  f"not 1: {[ln.strip() for ln in lines]}")
        return numbers[0]

    def close(self):
        self.ng.command("remcirc")
        self.ng.take_lines()


def _num(x) -> str:
    return f"{float(x):.12g}"


def _fmt(value) -> str:
    return value if isinstance(value, str) else _num(value)
