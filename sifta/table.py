"""Two-dimensional tables (index_1 = input slew, index_2 = load) and bilinear lookup."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


class OutOfGrid(ValueError):
    """A lookup point outside the table's index ranges."""


@dataclass
class Table:
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray  # shape (len(index_1), len(index_2))

    def __post_init__(self):
        self.index_1 = np.asarray(self.index_1, dtype=float)
        self.index_2 = np.asarray(self.index_2, dtype=float)
        self.values = np.asarray(self.values, dtype=float)
        if self.values.shape != (len(self.index_1), len(self.index_2)):
            raise ValueError(f"values {self.values.shape} do not fit indices "
                             f"{len(self.index_1)}x{len(self.index_2)}")
        if not np.all(np.isfinite(self.values)):
            raise ValueError("table values hold a value that is not finite")
        for name, idx in (("index_1", self.index_1), ("index_2", self.index_2)):
            if len(idx) < 2 or not np.all(np.diff(idx) > 0):
                raise ValueError(f"{name} must have two or more increasing values")

    @staticmethod
    def _interval(index: np.ndarray, x: float, axis: str) -> tuple[int, float]:
        lo, hi = index[0], index[-1]
        tol = 1e-12 * max(abs(lo), abs(hi))
        if not (lo - tol <= x <= hi + tol):
            raise OutOfGrid(f"{axis} = {x:.6g} outside [{lo:.6g}, {hi:.6g}]")
        k = int(np.clip(np.searchsorted(index, x, side="right") - 1, 0, len(index) - 2))
        f = (x - index[k]) / (index[k + 1] - index[k])
        return k, float(f)

    def lookup(self, x1: float, x2: float) -> float:
        i, fi = self._interval(self.index_1, x1, "index_1")
        j, fj = self._interval(self.index_2, x2, "index_2")
        v = self.values
        return float((1 - fi) * (1 - fj) * v[i, j] + fi * (1 - fj) * v[i + 1, j]
                     + (1 - fi) * fj * v[i, j + 1] + fi * fj * v[i + 1, j + 1])
