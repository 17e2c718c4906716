"""Canonical forms: Clark's max against numerical integration, the max at θ = 0, refused
inputs and the slew term of a path. The forms are made up in this file."""
import math

import numpy as np
import pytest
from scipy.integrate import quad

from sifta.ssta import Form, SstaError, clark_max, propagate, sigma, variance

PS = 1e-12
VAR = np.array([0.5, 2.0, 1.3])
# orthonormal directions after whitening by sqrt(VAR)
E1 = np.array([1.0, 2.0, 2.0]) / 3.0
E2 = np.array([2.0, 1.0, -2.0]) / 3.0
SIGMA_A, SIGMA_B = 4.0 * PS, 2.5 * PS
B0 = 100.0 * PS


def pair(rho, ratio, sign):
    """Forms A, B with correlation rho and a0 - b0 = sign × ratio × θ, and θ."""
    root = np.sqrt(VAR)
    a = SIGMA_A * E1 / root
    b = SIGMA_B * (rho * E1 + math.sqrt(1 - rho * rho) * E2) / root
    theta = math.sqrt(SIGMA_A ** 2 + SIGMA_B ** 2 - 2 * rho * SIGMA_A * SIGMA_B)
    return Form(B0 + sign * ratio * theta, a), Form(B0, b), theta


def density(z):
    return math.exp(-0.5 * z * z) / math.sqrt(2 * math.pi)


def integrated(a0, b0, sa, sb, rho):
    """E[M], E[M²], E[M z1] and E[M z2] of M = max(a0 + sa z1, b0 + sb (rho z1 + r z2)),
    z1 and z2 independent unit normals, by nested quadrature split at the kink."""
    span, tol = 10.0, dict(epsabs=1e-12, epsrel=1e-12, limit=200)
    cross = sb * math.sqrt(1 - rho * rho)
    weights = (lambda m, z1, z2: m, lambda m, z1, z2: m * m,
               lambda m, z1, z2: m * z1, lambda m, z1, z2: m * z2)

    def inner(z1, weight):
        x = a0 + sa * z1
        kink = min(max((x - b0 - sb * rho * z1) / cross, -span), span)

        def y(z2):
            return b0 + sb * rho * z1 + cross * z2

        low = quad(lambda z2: weight(x, z1, z2) * density(z2), -span, kink, **tol)[0]
        high = quad(lambda z2: weight(y(z2), z1, z2) * density(z2), kink, span, **tol)[0]
        return low + high

    return [quad(lambda z1: inner(z1, w) * density(z1), -span, span, **tol)[0]
            for w in weights]


@pytest.mark.parametrize("rho", [-0.5, 0.0, 0.9])
@pytest.mark.parametrize("ratio", [0.0, 1.0, 3.0])
def test_clark_max_against_integration(rho, ratio):
    for sign in (1.0, -1.0):
        a, b, theta = pair(rho, ratio, sign)
        result, info = clark_max(a, b, VAR)
        assert info.rho == pytest.approx(rho, abs=1e-12)
        assert info.theta == pytest.approx(theta, rel=1e-12)
        assert info.larger is None

        # integrated about the larger constant, so the excess over it is checked too
        shift = max(a.c, b.c)
        first, second, along_1, along_2 = integrated(
            (a.c - shift) / PS, (b.c - shift) / PS, SIGMA_A / PS, SIGMA_B / PS, rho)
        assert (info.mean - shift) / PS == pytest.approx(first, rel=1e-6)
        assert info.mean / PS == pytest.approx(shift / PS + first, rel=1e-6)
        assert info.sigma / PS == pytest.approx(math.sqrt(second - first ** 2), rel=1e-6)
        assert result.c == info.mean
        assert variance(result, VAR) == pytest.approx(info.sigma ** 2, rel=1e-12)

        # the form points along cov(max, λ), which weighs a by T and b by 1 - T
        whitened = result.v * np.sqrt(VAR)
        direction = np.array([whitened @ E1, whitened @ E2]) / info.sigma
        assert np.hypot(*direction) == pytest.approx(1.0, rel=1e-12)
        assert direction == pytest.approx(
            np.array([along_1, along_2]) / np.hypot(along_1, along_2), abs=1e-6)


def test_theta_zero_returns_the_larger_operand():
    v = np.array([1.5, -0.7, 0.4]) * PS
    late, early = Form(60 * PS, v), Form(45 * PS, v.copy())
    result, info = clark_max(late, early, VAR)
    assert result is late and info.larger == "a"
    assert info.T == 1.0 and info.alpha == math.inf
    result, info = clark_max(early, late, VAR)
    assert result is late and info.larger == "b"
    assert info.T == 0.0 and info.alpha == -math.inf

    late, early = Form(72 * PS, np.zeros(3)), Form(38 * PS, np.zeros(3))
    assert clark_max(late, early, VAR)[0] is late
    assert clark_max(early, late, VAR)[0] is late


def test_nan_unequal_lengths_and_no_form_refused():
    v = np.array([1.0, 2.0, 3.0]) * PS
    with pytest.raises(SstaError):
        Form(math.nan, v)
    with pytest.raises(SstaError):
        Form(10 * PS, np.array([1.0, math.nan, 3.0]) * PS)
    with pytest.raises(SstaError):
        Form(10 * PS, np.ones((2, 3)) * PS)

    form = Form(10 * PS, v)
    for var in ([0.5, math.nan, 1.3], [0.5, 0.0, 1.3], [0.5, 2.0, -1.3], [0.5, 2.0]):
        with pytest.raises(SstaError):
            variance(form, var)
        with pytest.raises(SstaError):
            clark_max(form, Form(12 * PS, v[::-1]), var)

    with pytest.raises(SstaError):
        clark_max(Form(50 * PS, v), Form(50 * PS, -v), VAR)     # T a + (1 - T) b = 0

    short = Form(11 * PS, v[:2])
    with pytest.raises(SstaError):
        form + short
    with pytest.raises(SstaError):
        clark_max(form, short, VAR)


def test_slew_term_on_three_stages():
    var = np.array([0.5, 2.0])
    unit = np.array([0.6, 0.8]) / np.sqrt(var)       # sigma of 1 in one direction
    delays = [Form(c * PS, 5 * PS * unit) for c in (40.0, 55.0, 47.0)]
    slews = [Form(c * PS, 5 * PS * unit) for c in (30.0, 42.0, 36.0)]
    arrival, slew = Form(0.0, np.zeros(2)), Form(25 * PS, np.zeros(2))
    for delay, slew_out in zip(delays, slews):
        arrival, slew = propagate(arrival, slew, delay, slew_out, slew.c, 0.3, 0.2)

    path = sigma(arrival, var)
    assert 17.5 * PS < path < 18.5 * PS
    assert abs(path - 15 * PS) > 2 * PS
    # stage 2 gains 0.3 × 5, stage 3 gains 0.3 × (5 + 0.2 × 5): 5 + 6.5 + 6.8 = 18.3 ps
    assert path == pytest.approx(18.3 * PS, rel=1e-9)
    assert arrival.c == pytest.approx(142 * PS, rel=1e-12)


def test_propagate_off_nominal_slew():
    arrival = Form(120 * PS, np.array([0.4, -0.2]) * PS)
    slew_in = Form(33 * PS, np.array([1.1, 0.7]) * PS)
    delay = Form(50 * PS, np.array([2.0, 0.5]) * PS)
    slew_out = Form(28 * PS, np.array([0.9, 1.6]) * PS)
    after, slew = propagate(arrival, slew_in, delay, slew_out, 30 * PS, 0.27, 0.41)
    assert after.c == pytest.approx((120 + 50 + 0.27 * 3) * PS, rel=1e-12)
    assert slew.c == pytest.approx((28 + 0.41 * 3) * PS, rel=1e-12)
    assert after.v == pytest.approx(np.array([0.4 + 2.0 + 0.27 * 1.1,
                                              -0.2 + 0.5 + 0.27 * 0.7]) * PS, rel=1e-12)
    assert slew.v == pytest.approx(np.array([0.9 + 0.41 * 1.1,
                                             1.6 + 0.41 * 0.7]) * PS, rel=1e-12)

    for bad in ((30 * PS, math.nan, 0.41), (30 * PS, 0.27, math.inf),
                (math.nan, 0.27, 0.41)):
        with pytest.raises(SstaError):
            propagate(arrival, slew_in, delay, slew_out, *bad)
