"""Delay, slew, settling and charge measured on the saved vectors, not by ngspice's .meas."""
from __future__ import annotations

import numpy as np


class MeasureError(RuntimeError):
    """A waveform that cannot be measured (truncated, unsettled, wrong shape)."""


class MissingCrossing(MeasureError):
    """A crossing that the measurement needs does not exist."""


class Unsettled(MeasureError):
    """A waveform that has not reached its end state at the stop time."""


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


INTERP = ("cubic", "quadratic", "linear")


def crossing(t, v, level: float, direction: str, after: float = 0.0,
             before: float | None = None, net: str = "v", interp: str = "cubic") -> float:
    """First time after `after` (and before `before`) that v crosses level in direction
    'rise' or 'fall', between the two samples that straddle it, by interp (cubic,
    quadratic or linear)."""
    t, v = _arrays(t, v, net)
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction {direction!r}")
    if interp not in INTERP:
        raise ValueError(f"interp {interp!r}")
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
        if interp == "cubic":
            tc = _cubic(t, v, int(i), level, tc)
        elif interp == "quadratic":
            tc = _quadratic(t, v, int(i), level, tc)
        if tc >= after and (before is None or tc <= before):
            return float(tc)
    window = f"[{after:.4g}, {before if before is None else f'{before:.4g}'}]"
    raise MissingCrossing(f"{net} never crosses {level:.4g} V ({direction}) in {window} s")


def _cubic(t, v, i: int, level: float, t_lin: float) -> float:
    """Root in [t[i], t[i+1]] of the cubic through samples i-1..i+2 (see crossing);
    the parabola's at the waveform's ends."""
    n = len(t)
    h = t[i + 1] - t[i]
    if i - 1 < 0 or i + 2 >= n or not h > 0:
        return _quadratic(t, v, i, level, t_lin)
    y = (t[i - 1:i + 3] - t[i]) / h            # 4 times, the bracket at 0 and 1
    if not np.all(np.diff(y) > 0):
        return _quadratic(t, v, i, level, t_lin)
    s = v[i - 1:i + 3] - level
    coef = np.linalg.solve(np.vander(y, 4), s)
    roots = np.roots(coef) if np.any(coef[:3] != 0) else np.array([])
    tol = 1e-9
    inside = [float(r.real) for r in roots
              if abs(r.imag) <= tol and -tol <= r.real <= 1.0 + tol]
    if not inside:
        return t_lin
    x = min(inside, key=lambda r: abs(r - (t_lin - t[i]) / h))
    return float(t[i] + min(max(x, 0.0), 1.0) * h)


def _monotonic(v, j) -> bool:
    d1, d2 = v[j + 1] - v[j], v[j + 2] - v[j + 1]
    return (d1 > 0 and d2 > 0) or (d1 < 0 and d2 < 0)


def _quadratic(t, v, i: int, level: float, t_lin: float) -> float:
    """Root in [t[i], t[i+1]] of the parabola through a monotonic triple around the
    bracket (see crossing); t_lin, the linear crossing, where there is none."""
    n = len(t)
    firsts = [j for j in (i - 1, i) if 0 <= j and j + 2 < n]
    # the neighbour nearer in time to the linear estimate first
    firsts.sort(key=lambda j: abs((t[j] if j == i - 1 else t[j + 2]) - t_lin))
    h = t[i + 1] - t[i]
    if not h > 0:
        return t_lin
    for j in firsts:
        if not _monotonic(v, j) or not (t[j + 1] > t[j] and t[j + 2] > t[j + 1]):
            continue
        # Newton form about the bracket, p(x) = c + bl x + a x (x - h), x = time - t[i]
        t0, t1, t2 = t[j], t[j + 1], t[j + 2]
        f01 = (v[j + 1] - v[j]) / (t1 - t0)
        f12 = (v[j + 2] - v[j + 1]) / (t2 - t1)
        a = (f12 - f01) / (t2 - t0)
        bl = (v[i + 1] - v[i]) / h
        c = v[i] - level
        B = bl - a * h
        disc = B * B - 4.0 * a * c
        if disc < 0:
            continue
        q = -0.5 * (B + np.copysign(np.sqrt(disc), B))
        roots = [c / q] if q != 0 else []
        if a != 0 and q != 0:
            roots.append(q / a)
        inside = [x for x in roots if 0.0 <= x <= h]
        if inside:
            return t[i] + min(inside, key=lambda x: abs(x - (t_lin - t[i])))
    return t_lin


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
          after: float = 0.0, before: float | None = None, nets=("in", "out"),
          interp: str = "cubic") -> float:
    t_in = crossing(t, vin, th.input_level(in_edge), in_edge, after, before, nets[0], interp)
    t_out = crossing(t, vout, th.output_level(out_edge), out_edge, after, before, nets[1],
                     interp)
    return t_out - t_in


def slew(t, v, th: Thresholds, edge: str, after: float = 0.0,
         before: float | None = None, net: str = "out", interp: str = "cubic") -> float:
    t1, t2 = slew_crossings(t, v, th, edge, after, before, net, interp)
    return (t2 - t1) / th.derate


def slew_crossings(t, v, th: Thresholds, edge: str, after: float = 0.0,
                   before: float | None = None, net: str = "out",
                   interp: str = "cubic") -> tuple[float, float]:
    """The times of the slew's near and far threshold crossings."""
    lo, hi = th.slew_levels(edge)
    if edge == "rise":
        t1 = crossing(t, v, lo, "rise", after, before, net, interp)
        t2 = crossing(t, v, hi, "rise", t1, before, net, interp)
    else:
        t1 = crossing(t, v, hi, "fall", after, before, net, interp)
        t2 = crossing(t, v, lo, "fall", t1, before, net, interp)
    return t1, t2


def disable_delay(t, vin, i, th: Thresholds, in_edge: str, before: float, level: float,
                  min_drive: float, net: str = "i", interp: str = "cubic") -> float:
    """Time from the input threshold to the current i falling to `level` of its value at
    `before` (the driver current ahead of a three-state disable edge)."""
    t, i = _arrays(t, i, net)
    if not t[0] <= before <= t[-1]:
        raise MeasureError(f"{net}: no sample at {before:.4g} s")
    i0 = float(np.interp(before, t, i))
    if not abs(i0) >= min_drive:
        raise MeasureError(f"{net}: {i0:.4g} A before the edge, below {min_drive:.3g} A: "
                           "no driver current to time (an output held at its driven rail)")
    ratio = i / i0
    if abs(ratio[-1]) > level:
        raise Unsettled(f"{net}: still {ratio[-1]:.4g} of its value before the edge at "
                        f"{t[-1]:.4g} s")
    t_in = crossing(t, vin, th.input_level(in_edge), in_edge, 0.0, None, "in", interp)
    t_off = crossing(t, ratio, level, "fall", before, None, f"{net}/i0", interp)
    return t_off - t_in


def settled(t, v, level: float, at: float, tol: float, net: str = "out") -> None:
    """Raise MeasureError unless v is within tol of level at time `at`."""
    t, v = _arrays(t, v, net)
    if at < t[0] or at > t[-1]:
        raise MeasureError(f"{net}: no sample at {at:.4g} s (waveform ends at {t[-1]:.4g} s)")
    value = float(np.interp(at, t, v))
    if abs(value - level) > tol:
        raise MeasureError(f"{net} unsettled: {value:.4g} V at {at:.4g} s, expected "
                           f"{level:.4g} V within {tol:.3g} V")


def samples_after(t, at: float, n: int, net: str = "out") -> None:
    """Raise MeasureError unless at least n samples lie after time `at` (a crossing's
    cubic takes two samples past its bracket's start)."""
    t = np.asarray(t, dtype=float)
    after = int(np.count_nonzero(t > at))
    if after < n:
        raise MeasureError(f"{net}: the run ends {after} samples after the crossing at "
                           f"{at:.4g} s; its crossing needs {n}")


def charge(t, i, start: float, stop: float, net: str = "i") -> float:
    """Integral of i over [start, stop] by the trapezoid rule on the samples."""
    t, i = _arrays(t, i, net)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"{net}: window [{start:.4g}, {stop:.4g}] s outside the waveform")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    vals = np.interp(grid, t, i)
    return float(np.trapezoid(vals, grid))
