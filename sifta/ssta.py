"""Canonical forms of statistical timing, A(Δλ) = a0 + aᵀΔλ over independent λ
parameters with Σ = diag(var) (SIFTA architecture, "Path check and SSTA")."""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

# a θ or sigma below this share of the operands' scale is rounding, so at θ = 0 the
# max is an operand
THETA_FLOOR = 1e-12


class SstaError(ValueError):
    """A form or operation that cannot be computed; the message names why."""


@dataclass(frozen=True, eq=False)
class Form:
    """A delay, slew or arrival time: c s at nominal, v s per unit of each λ."""
    c: float
    v: np.ndarray

    def __post_init__(self):
        c, v = float(self.c), np.array(self.v, dtype=float)
        if v.ndim != 1:
            raise SstaError(f"a form's vector must be 1-D, not of shape {v.shape}")
        if not math.isfinite(c) or not np.all(np.isfinite(v)):
            raise SstaError(f"a form of c = {c!r}, v = {v!r} is not finite")
        v.flags.writeable = False
        object.__setattr__(self, "c", c)
        object.__setattr__(self, "v", v)

    def __add__(self, other: Form) -> Form:
        if not isinstance(other, Form):
            return NotImplemented
        _same_length(self, other)
        return Form(self.c + other.c, self.v + other.v)

    def at(self, dlam) -> np.ndarray | float:
        """The form's value at Δλ of shape (p,), or at each row of shape (n, p)."""
        dlam = np.asarray(dlam, dtype=float)
        if dlam.ndim not in (1, 2) or dlam.shape[-1] != len(self.v):
            raise SstaError(f"Δλ of shape {dlam.shape} against {len(self.v)} parameters")
        if not np.all(np.isfinite(dlam)):
            raise SstaError("Δλ is not finite")
        value = self.c + dlam @ self.v
        return float(value) if dlam.ndim == 1 else value


def _same_length(*forms: Form) -> None:
    lengths = {len(f.v) for f in forms}
    if len(lengths) > 1:
        raise SstaError(f"forms over {sorted(lengths)} parameters cannot be combined")


def _variances(var, p: int) -> np.ndarray:
    var = np.asarray(var, dtype=float)
    if var.ndim != 1 or len(var) != p:
        raise SstaError(f"variances of shape {var.shape} against {p} parameters")
    if not np.all(np.isfinite(var)) or not np.all(var > 0):
        raise SstaError(f"variances {var!r} must be finite and above 0")
    return var


def variance(f: Form, var) -> float:
    """vᵀ diag(var) v in s²."""
    return float(f.v @ (_variances(var, len(f.v)) * f.v))


def sigma(f: Form, var) -> float:
    """sqrt(vᵀ diag(var) v) in s."""
    return math.sqrt(variance(f, var))


@dataclass(frozen=True)
class MaxInfo:
    """Clark's moments of max(A, B) and the terms that gave them."""
    mean: float
    sigma: float
    sigma_a: float
    sigma_b: float
    rho: float
    theta: float
    alpha: float
    T: float
    larger: str | None


def _cdf(x: float) -> float:
    return 0.5 * math.erfc(-x / math.sqrt(2.0))


def _pdf(x: float) -> float:
    return math.exp(-0.5 * x * x) / math.sqrt(2.0 * math.pi)


def clark_max(a: Form, b: Form, var) -> tuple[Form, MaxInfo]:
    """max(A, B) as a form whose mean and variance are Clark's."""
    _same_length(a, b)
    var = _variances(var, len(a.v))
    var_a, var_b = float(a.v @ (var * a.v)), float(b.v @ (var * b.v))
    sigma_a, sigma_b = math.sqrt(var_a), math.sqrt(var_b)
    rho = 0.0
    if sigma_a * sigma_b > 0:
        rho = min(max(float(a.v @ (var * b.v)) / (sigma_a * sigma_b), -1.0), 1.0)
    d = a.v - b.v
    theta = math.sqrt(max(float(d @ (var * d)), 0.0))
    scale = max(abs(a.c), abs(b.c), sigma_a, sigma_b)

    if theta <= THETA_FLOOR * scale:
        first = a.c >= b.c
        pick = a if first else b
        return pick, MaxInfo(pick.c, sigma_a if first else sigma_b, sigma_a, sigma_b, rho,
                             theta, math.inf if first else -math.inf, float(first),
                             "a" if first else "b")

    alpha = (a.c - b.c) / theta
    t, t_rest, density = _cdf(alpha), _cdf(-alpha), _pdf(alpha)

    # moments taken about the larger constant to avoid cancelling a0² against m²
    shift = max(a.c, b.c)
    a0, b0 = a.c - shift, b.c - shift
    mean = a0 * t + b0 * t_rest + theta * density
    second = ((a0 * a0 + var_a) * t + (b0 * b0 + var_b) * t_rest
              + (a0 + b0) * theta * density)
    clark_var = max(second - mean * mean, 0.0)

    blend = t * a.v + t_rest * b.v
    blend_var = float(blend @ (var * blend))
    if blend_var > 0:
        vector = math.sqrt(clark_var / blend_var) * blend
    elif clark_var > (THETA_FLOOR * scale) ** 2:
        raise SstaError(f"T a + (1 - T) b has no variance at T = {t:.6g} and Clark's "
                        f"sigma is {math.sqrt(clark_var):.6g} s: no form can carry it")
    else:
        vector = blend
    info = MaxInfo(shift + mean, math.sqrt(clark_var), sigma_a, sigma_b, rho, theta, alpha,
                   t, None)
    return Form(shift + mean, vector), info


def _at_slew(f: Form, slew_in: Form, slew0: float, slope: float) -> Form:
    _same_length(f, slew_in)
    return Form(f.c + slope * (slew_in.c - slew0), f.v + slope * slew_in.v)


def propagate(arrival: Form, slew_in: Form, delay: Form, slew_out: Form, slew0: float,
              dd_dslew: float, ds_dslew: float) -> tuple[Form, Form]:
    """(arrival, output slew) after one stage whose delay and slew_out were measured at
    input slew slew0 and which is fed slew_in."""
    for name, x in (("slew0", slew0), ("dd_dslew", dd_dslew), ("ds_dslew", ds_dslew)):
        if not math.isfinite(x):
            raise SstaError(f"{name} = {x!r} is not finite")
    return (arrival + _at_slew(delay, slew_in, slew0, dd_dslew),
            _at_slew(slew_out, slew_in, slew0, ds_dslew))
