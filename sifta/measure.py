"""Measurements on the saved vectors (numpy arrays), not on ngspice's .meas.

Every crossing used must exist; none is defaulted. Thresholds and the slew derate come
from the kit's Liberty header (sifta.kit.Header):

- delay = t_out(output threshold) - t_in(input threshold);
- slew  = (t_upper - t_lower) / slew_derate_from_library;
- the driver ramp for a table slew s lasts s * derate / (upper - lower) over the full
  swing (design review, finding L6).
"""
from __future__ import annotations

import numpy as np


class MeasureError(RuntimeError):
    """A waveform that cannot be measured (truncated, unsettled, wrong shape)."""


class MissingCrossing(MeasureError):
    """A crossing that the measurement needs does not exist."""


def _arrays(t, v, net: str) -> tuple:
    """Both waveforms as float arrays, or MeasureError: missing, truncated, not finite."""
    if t is None or v is None:
        raise MeasureError(f"{net}: waveform missing")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    _check(t, v, net)
    return t, v


def _check(t: np.ndarray, v: np.ndarray, net: str) -> None:
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError(f"{net}: waveform is not one-dimensional")
    if len(t) != len(v):
        raise MeasureError(f"{net}: truncated waveform ({len(v)} values for {len(t)} times)")
    if len(t) < 2:
        raise MeasureError(f"{net}: truncated waveform ({len(t)} samples)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{net}: waveform holds a value that is not finite")
    if not np.all(np.diff(t) >= 0):
        raise MeasureError(f"{net}: time is not increasing")


def crossing(t, v, level: float, direction: str, after: float = 0.0,
             before: float | None = None, net: str = "v") -> float:
    """First time after `after` (and before `before`) that v crosses level in direction
    'rise' or 'fall', by linear interpolation between samples."""
    t, v = _arrays(t, v, net)
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction {direction!r}")
    s = v - level
    a, b = s[:-1], s[1:]
    if direction == "rise":
        hit = (a < 0) & (b >= 0)
    else:
        hit = (a > 0) & (b <= 0)
    hit &= t[1:] > after
    if before is not None:
        hit &= t[:-1] < before
    idx = np.flatnonzero(hit)
    for i in idx:
        tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        if tc >= after and (before is None or tc <= before):
            return float(tc)
    window = f"[{after:.4g}, {before if before is None else f'{before:.4g}'}]"
    raise MissingCrossing(f"{net} never crosses {level:.4g} V ({direction}) in {window} s")


class Thresholds:
    """Levels from a Liberty header for one supply voltage."""

    def __init__(self, header, vdd: float):
        self.vdd = vdd
        self.derate = header.derate
        if not self.derate > 0:
            raise MeasureError(f"slew_derate_from_library = {self.derate} is not positive")
        self.h = header
        for edge in ("rise", "fall"):
            names = [f"input_threshold_pct_{edge}", f"output_threshold_pct_{edge}",
                     f"slew_lower_threshold_pct_{edge}", f"slew_upper_threshold_pct_{edge}"]
            pcts = [header.pct(n) for n in names]
            if not all(0.0 < x < 1.0 for x in pcts):
                raise MeasureError(f"thresholds {names} = {pcts} are not inside (0, 100) %")
            if not pcts[2] < pcts[3]:
                raise MeasureError(f"slew_lower_threshold_pct_{edge} is not below "
                                   f"slew_upper_threshold_pct_{edge}")

    def input_level(self, edge: str) -> float:
        return self.h.pct(f"input_threshold_pct_{edge}") * self.vdd

    def output_level(self, edge: str) -> float:
        return self.h.pct(f"output_threshold_pct_{edge}") * self.vdd

    def slew_levels(self, edge: str) -> tuple[float, float]:
        return (self.h.pct(f"slew_lower_threshold_pct_{edge}") * self.vdd,
                self.h.pct(f"slew_upper_threshold_pct_{edge}") * self.vdd)

    def full_ramp(self, slew: float, edge: str) -> float:
        """Duration of a straight 0-100% ramp whose Liberty slew is `slew`."""
        lo, hi = self.slew_levels(edge)
        return slew * self.derate * self.vdd / (hi - lo)


def delay(t, vin, vout, th: Thresholds, in_edge: str, out_edge: str,
          after: float = 0.0, before: float | None = None, nets=("in", "out")) -> float:
    t_in = crossing(t, vin, th.input_level(in_edge), in_edge, after, before, nets[0])
    t_out = crossing(t, vout, th.output_level(out_edge), out_edge, after, before, nets[1])
    return t_out - t_in


def slew(t, v, th: Thresholds, edge: str, after: float = 0.0,
         before: float | None = None, net: str = "out") -> float:
    lo, hi = th.slew_levels(edge)
    if edge == "rise":
        t1 = crossing(t, v, lo, "rise", after, before, net)
        t2 = crossing(t, v, hi, "rise", t1, before, net)
    else:
        t1 = crossing(t, v, hi, "fall", after, before, net)
        t2 = crossing(t, v, lo, "fall", t1, before, net)
    return (t2 - t1) / th.derate


def settled(t, v, level: float, at: float, tol: float, net: str = "out") -> None:
    """Raise MeasureError unless v is within tol of level at time `at`."""
    t, v = _arrays(t, v, net)
    if at < t[0] or at > t[-1]:
        raise MeasureError(f"{net}: no sample at {at:.4g} s (waveform ends at {t[-1]:.4g} s)")
    value = float(np.interp(at, t, v))
    if abs(value - level) > tol:
        raise MeasureError(f"{net} unsettled: {value:.4g} V at {at:.4g} s, expected "
                           f"{level:.4g} V within {tol:.3g} V")


def charge(t, i, start: float, stop: float, net: str = "i") -> float:
    """Integral of i over [start, stop] by the trapezoid rule on the samples."""
    t, i = _arrays(t, i, net)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"{net}: window [{start:.4g}, {stop:.4g}] s outside the waveform")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    vals = np.interp(grid, t, i)
    return float(np.trapezoid(vals, grid))
