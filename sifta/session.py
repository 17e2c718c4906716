"""One libngspice session a worker process: a deck loaded once, moved by `alter`."""
from __future__ import annotations

import os

import numpy as np

from .ngspice import NgSpice, SimulationError

_BAD = ("error", "not found", "timestep too small", "aborted", "could not find",
        "singular matrix", "no such", "cannot", "unknown")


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
    def tran(self, step: float, stop: float, vectors) -> dict:
        rc = self.ng.command(f"tran {_num(step)} {_num(stop)}")
        lines = self.ng.take_lines()
        try:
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
            if not np.isclose(out["time"][-1], stop, rtol=1e-6):
                raise SimulationError(f"tran stopped at {out['time'][-1]:.4g} s of {stop:.4g} s "
                                      f"on deck {self.name}")
        finally:
            # destroy each plot after reading, or memory grows with every run
            self.ng.command("destroy all")
            self.ng.take_lines()
        self.runs += 1
        return out

    def close(self):
        self.ng.command("remcirc")
        self.ng.take_lines()


def _num(x) -> str:
    return f"{float(x):.12g}"


def _fmt(value) -> str:
    return value if isinstance(value, str) else _num(value)
