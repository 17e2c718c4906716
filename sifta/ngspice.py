"""Thin ctypes binding of libngspice: init, load a circuit, send commands, read vectors.
Every line ngspice prints is kept for session.py to judge."""
from __future__ import annotations

import ctypes
import ctypes.util
import os
import threading

import numpy as np


class SimulationError(RuntimeError):
    """A deck, command or run that ngspice did not complete cleanly."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int,
                             ctypes.c_void_p)
_SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _find_library() -> str:
    for name in (os.environ.get("SIFTA_LIBNGSPICE", ""), "/usr/local/lib/libngspice.so",
                 "/usr/lib/x86_64-linux-gnu/libngspice.so.0", "/usr/lib/libngspice.so"):
        if name and os.path.exists(name):
            return name
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise SimulationError("libngspice not found (set SIFTA_LIBNGSPICE to its path)")
    return found


class NgSpice:
    """One libngspice instance in this process (the library holds global state, so a
    process has one; workers are processes)."""

    _instance: "NgSpice | None" = None
    _lock = threading.Lock()

    def __init__(self) -> None:
        os.environ["OMP_NUM_THREADS"] = "1"
        self.lib = ctypes.CDLL(_find_library())
        self.lines: list[str] = []
        self.exited: int | None = None
        self._cb = (
            _SendChar(self._on_char),
            _SendStat(lambda *_: 0),
            _ControlledExit(self._on_exit),
            _SendData(lambda *_: 0),
            _SendInitData(lambda *_: 0),
            _BGThreadRunning(lambda *_: 0),
        )
        self.lib.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit, _SendData,
                                          _SendInitData, _BGThreadRunning, ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.restype = ctypes.c_int
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngSpice_Circ.restype = ctypes.c_int
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_Init(*self._cb, None)

    @classmethod
    def get(cls) -> "NgSpice":
        with cls._lock:
            if cls._instance is None:
                cls._instance = NgSpice()
            return cls._instance

    def _on_char(self, text, _ident, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self.exited = status
        return 0

    def take_lines(self) -> list[str]:
        out, self.lines = self.lines, []
        return out

    def command(self, cmd: str) -> int:
        if self.exited is not None:
            raise SimulationError(f"ngspice has exited (status {self.exited}); command {cmd!r}")
        return self.lib.ngSpice_Command(cmd.encode())

    def circuit(self, lines: list[str]) -> int:
        arr = (ctypes.c_char_p * (len(lines) + 1))()
        arr[:-1] = [ln.encode() for ln in lines]
        arr[-1] = None
        return self.lib.ngSpice_Circ(arr)

    def current_plot(self) -> str:
        return self.lib.ngSpice_CurPlot().decode()

    def vector(self, name: str) -> np.ndarray | None:
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            return None
        v = info.contents
        if not v.v_realdata or v.v_length <= 0:
            return None
        return np.ctypeslib.as_array(v.v_realdata, shape=(v.v_length,)).copy()
