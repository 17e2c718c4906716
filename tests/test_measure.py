"""sifta.measure on synthetic piecewise-linear waveforms (no ngspice).

Every expected number is a hand calculation written next to it. The waveforms are
sampled on a grid that does not fall on the crossings, so the crossings come from the
linear interpolation between samples (exact on a straight ramp).
"""
import numpy as np
import pytest

from sifta import measure
from sifta.measure import (MeasureError, MissingCrossing, Thresholds, Unsettled, charge, crossing,
                           delay, disable_delay, settled, slew)

VDD = 1.8
NS = 1e-9


class FakeHeader:
    """Stand-in for sifta.kit.Header: pct(name) and derate only."""

    def __init__(self, derate=1.0, **pct):
        self.attrs = {
            "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
            "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
            "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
            "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
            "slew_derate_from_library": derate,
        }
        self.attrs.update(pct)

    def pct(self, name):
        return float(self.attrs[name]) / 100.0

    @property
    def derate(self):
        return float(self.attrs["slew_derate_from_library"])


# Thresholds that differ for each edge, so that a rise/fall mix-up changes the result.
ASYM = dict(input_threshold_pct_rise=40.0, input_threshold_pct_fall=60.0,
            output_threshold_pct_rise=30.0, output_threshold_pct_fall=70.0,
            slew_lower_threshold_pct_rise=10.0, slew_upper_threshold_pct_rise=90.0,
            slew_lower_threshold_pct_fall=25.0, slew_upper_threshold_pct_fall=75.0)


def grid(*breaks):
    """47 samples over 0..6 ns (step 6/46 ns, off every crossing) plus the breakpoints."""
    return np.union1d(np.linspace(0.0, 6 * NS, 47), np.array(breaks, dtype=float))


def pwl(t, *points):
    ts, vs = zip(*points)
    return np.interp(t, np.array(ts), np.array(vs))


# Input rising 0 -> 1.8 V from 1.0 ns to 2.0 ns.
IN_RISE = ((0.0, 0.0), (1.0 * NS, 0.0), (2.0 * NS, VDD), (6 * NS, VDD))
# Output falling 1.8 -> 0 V from 2.0 ns to 4.0 ns (inverter, rising input).
OUT_FALL = ((0.0, VDD), (2.0 * NS, VDD), (4.0 * NS, 0.0), (6 * NS, 0.0))
# Output rising 0 -> 1.8 V from 2.2 ns to 3.2 ns (buffer, rising input).
OUT_RISE = ((0.0, 0.0), (2.2 * NS, 0.0), (3.2 * NS, VDD), (6 * NS, VDD))
# Input falling 1.8 -> 0 V from 1.0 ns to 1.4 ns; output rising from 1.5 ns to 3.0 ns.
IN_FALL = ((0.0, VDD), (1.0 * NS, VDD), (1.4 * NS, 0.0), (6 * NS, 0.0))
OUT_RISE_LATE = ((0.0, 0.0), (1.5 * NS, 0.0), (3.0 * NS, VDD), (6 * NS, VDD))


def waves(inp, out):
    t = grid(*[p[0] for p in inp + out])
    return t, pwl(t, *inp), pwl(t, *out)


# delay and slew at 50/20/80, derate 1
def test_falling_output_delay_and_slew():
    th = Thresholds(FakeHeader(), VDD)
    t, vin, vout = waves(IN_RISE, OUT_FALL)
    # input 50 % = 0.9 V at 1.0 + 0.5 * 1.0 = 1.5 ns
    # output 50 % = 0.9 V at 2.0 + 0.5 * 2.0 = 3.0 ns  -> delay 3.0 - 1.5 = 1.5 ns
    assert delay(t, vin, vout, th, "rise", "fall") == pytest.approx(1.5 * NS, rel=1e-9)
    # 80 % = 1.44 V at 2.0 + 0.2 * 2.0 = 2.4 ns; 20 % = 0.36 V at 2.0 + 0.8 * 2.0 = 3.6 ns
    # slew = (3.6 - 2.4) / 1.0 = 1.2 ns
    assert slew(t, vout, th, "fall") == pytest.approx(1.2 * NS, rel=1e-9)


def test_rising_output_delay_and_slew():
    th = Thresholds(FakeHeader(), VDD)
    t, vin, vout = waves(IN_RISE, OUT_RISE)
    # input 50 % at 1.5 ns; output 50 % at 2.2 + 0.5 * 1.0 = 2.7 ns -> delay 1.2 ns
    assert delay(t, vin, vout, th, "rise", "rise") == pytest.approx(1.2 * NS, rel=1e-9)
    # 20 % at 2.2 + 0.2 = 2.4 ns; 80 % at 2.2 + 0.8 = 3.0 ns -> slew 0.6 ns
    assert slew(t, vout, th, "rise") == pytest.approx(0.6 * NS, rel=1e-9)


def test_falling_input_rising_output():
    th = Thresholds(FakeHeader(), VDD)
    t, vin, vout = waves(IN_FALL, OUT_RISE_LATE)
    # input 50 % at 1.0 + 0.5 * 0.4 = 1.2 ns; output 50 % at 1.5 + 0.5 * 1.5 = 2.25 ns
    # delay = 2.25 - 1.2 = 1.05 ns
    assert delay(t, vin, vout, th, "fall", "rise") == pytest.approx(1.05 * NS, rel=1e-9)
    # 20 % at 1.5 + 0.2 * 1.5 = 1.8 ns; 80 % at 1.5 + 0.8 * 1.5 = 2.7 ns -> 0.9 ns
    assert slew(t, vout, th, "rise") == pytest.approx(0.9 * NS, rel=1e-9)


def test_each_edge_uses_its_own_thresholds():
    th = Thresholds(FakeHeader(**ASYM), VDD)
    t, vin, vout = waves(IN_RISE, OUT_FALL)
    # input rise 40 % = 0.72 V at 1.0 + 0.4 * 1.0 = 1.4 ns
    # output fall 70 % = 1.26 V: 30 % of the swing gone at 2.0 + 0.3 * 2.0 = 2.6 ns
    # delay = 2.6 - 1.4 = 1.2 ns
    assert delay(t, vin, vout, th, "rise", "fall") == pytest.approx(1.2 * NS, rel=1e-9)
    # fall slew 75 % -> 25 %: 2.0 + 0.25 * 2.0 = 2.5 ns to 2.0 + 0.75 * 2.0 = 3.5 ns = 1.0 ns
    assert slew(t, vout, th, "fall") == pytest.approx(1.0 * NS, rel=1e-9)

    t, vin, vout = waves(IN_FALL, OUT_RISE_LATE)
    # input fall 60 % = 1.08 V: 40 % gone at 1.0 + 0.4 * 0.4 = 1.16 ns
    # output rise 30 % = 0.54 V at 1.5 + 0.3 * 1.5 = 1.95 ns -> delay 0.79 ns
    assert delay(t, vin, vout, th, "fall", "rise") == pytest.approx(0.79 * NS, rel=1e-9)
    # rise slew 10 % -> 90 %: 1.5 + 0.15 = 1.65 ns to 1.5 + 1.35 = 2.85 ns = 1.2 ns
    assert slew(t, vout, th, "rise") == pytest.approx(1.2 * NS, rel=1e-9)


# slew derate (design review finding L6)
def test_derate_half_doubles_slew_not_delay():
    th = Thresholds(FakeHeader(derate=0.5), VDD)
    t, vin, vout = waves(IN_RISE, OUT_FALL)
    # threshold-to-threshold 1.2 ns / 0.5 = 2.4 ns; delay unchanged 1.5 ns
    assert slew(t, vout, th, "fall") == pytest.approx(2.4 * NS, rel=1e-9)
    assert delay(t, vin, vout, th, "rise", "fall") == pytest.approx(1.5 * NS, rel=1e-9)
    t, vin, vout = waves(IN_RISE, OUT_RISE)
    # 0.6 ns / 0.5 = 1.2 ns
    assert slew(t, vout, th, "rise") == pytest.approx(1.2 * NS, rel=1e-9)


@pytest.mark.parametrize("derate, pct, edge, expected_ns", [
    # 0.3 * 0.5 * 1.8 / (1.44 - 0.36) = 0.27 / 1.08 = 0.25 ns
    (0.5, {}, "rise", 0.25),
    (0.5, {}, "fall", 0.25),
    # 0.3 * 1.0 * 1.8 / (1.62 - 0.18) = 0.54 / 1.44 = 0.375 ns (10/90 rise)
    (1.0, ASYM, "rise", 0.375),
    # 0.3 * 0.6 * 1.8 / (1.35 - 0.45) = 0.324 / 0.9 = 0.36 ns (25/75 fall)
    (0.6, ASYM, "fall", 0.36),
])
def test_full_ramp_measures_back(derate, pct, edge, expected_ns):
    th = Thresholds(FakeHeader(derate=derate, **pct), VDD)
    s = 0.3 * NS
    ramp = th.full_ramp(s, edge)
    assert ramp == pytest.approx(expected_ns * NS, rel=1e-12)
    start = 1.0 * NS
    if edge == "rise":
        pts = ((0.0, 0.0), (start, 0.0), (start + ramp, VDD), (6 * NS, VDD))
    else:
        pts = ((0.0, VDD), (start, VDD), (start + ramp, 0.0), (6 * NS, 0.0))
    t = grid(start, start + ramp)
    # a straight ramp sampled coarsely (two samples in it): linear interpolation is
    # exact on it, and the derate is what this test holds
    assert slew(t, pwl(t, *pts), th, edge, interp="linear") == pytest.approx(s, rel=1e-9)


@pytest.mark.parametrize("derate", [0.0, -0.5, float("nan")])
def test_derate_not_positive_raises(derate):
    with pytest.raises(MeasureError, match="slew_derate_from_library"):
        Thresholds(FakeHeader(derate=derate), VDD)


def test_derate_just_positive_is_taken():
    assert Thresholds(FakeHeader(derate=1e-9), VDD).derate == 1e-9


@pytest.mark.parametrize("lower, upper", [(80.0, 80.0), (80.0, 20.0)])
def test_slew_levels_out_of_order_raise(lower, upper):
    hdr = FakeHeader(slew_lower_threshold_pct_rise=lower, slew_upper_threshold_pct_rise=upper)
    with pytest.raises(MeasureError):
        th = Thresholds(hdr, VDD)
        th.full_ramp(0.3 * NS, "rise")


# missing crossings and window limits
def test_output_that_never_crosses():
    th = Thresholds(FakeHeader(), VDD)
    t, vin, _ = waves(IN_RISE, OUT_FALL)
    flat = np.full_like(t, VDD)
    with pytest.raises(MissingCrossing, match="out"):
        delay(t, vin, flat, th, "rise", "fall")
    with pytest.raises(MissingCrossing):
        slew(t, flat, th, "fall")


def test_partial_swing_has_no_lower_slew_crossing():
    # falls from 1.8 V to 0.5 V only: 80 % (1.44 V) is crossed, 20 % (0.36 V) is not
    th = Thresholds(FakeHeader(), VDD)
    t = grid(2 * NS, 4 * NS)
    v = pwl(t, (0.0, VDD), (2 * NS, VDD), (4 * NS, 0.5), (6 * NS, 0.5))
    with pytest.raises(MissingCrossing, match="0.36"):
        slew(t, v, th, "fall")


def test_wrong_direction_is_missing():
    t, vin, _ = waves(IN_RISE, OUT_FALL)
    with pytest.raises(MissingCrossing):
        crossing(t, vin, 0.9, "fall")
    with pytest.raises(ValueError):
        crossing(t, vin, 0.9, "up")


def test_crossing_window_limits():
    t, vin, _ = waves(IN_RISE, OUT_FALL)
    tc = 1.5 * NS  # 0.9 V on the 1.0 .. 2.0 ns ramp
    eps = 1e-13
    assert crossing(t, vin, 0.9, "rise", after=tc - eps) == pytest.approx(tc, rel=1e-9)
    with pytest.raises(MissingCrossing):
        crossing(t, vin, 0.9, "rise", after=tc + eps)
    assert crossing(t, vin, 0.9, "rise", before=tc + eps) == pytest.approx(tc, rel=1e-9)
    with pytest.raises(MissingCrossing):
        crossing(t, vin, 0.9, "rise", before=tc - eps)


def test_second_edge_found_after_first():
    # pulse: rises at 1.0..2.0 ns, falls at 3.0..3.5 ns, rises again at 4.0..4.4 ns
    t = grid(1 * NS, 2 * NS, 3 * NS, 3.5 * NS, 4 * NS, 4.4 * NS)
    v = pwl(t, (0, 0), (1 * NS, 0), (2 * NS, VDD), (3 * NS, VDD), (3.5 * NS, 0),
            (4 * NS, 0), (4.4 * NS, VDD), (6 * NS, VDD))
    # first rise through 0.9 V at 1.5 ns; after 2 ns the next rise is at 4.0 + 0.2 = 4.2 ns
    assert crossing(t, v, 0.9, "rise") == pytest.approx(1.5 * NS, rel=1e-9)
    assert crossing(t, v, 0.9, "rise", after=2 * NS) == pytest.approx(4.2 * NS, rel=1e-9)
    # fall through 0.9 V at 3.0 + 0.25 = 3.25 ns
    assert crossing(t, v, 0.9, "fall") == pytest.approx(3.25 * NS, rel=1e-9)


# garbled waveforms
GARBLED = {
    "length": (np.linspace(0, 1e-9, 10), np.linspace(0, VDD, 9)),
    "one sample": (np.array([0.0]), np.array([0.0])),
    "time backwards": (np.array([0.0, 2e-9, 1e-9]), np.array([0.0, 1.0, VDD])),
    "empty": (np.array([]), np.array([])),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_waveform_raises(case):
    t, v = GARBLED[case]
    th = Thresholds(FakeHeader(), VDD)
    with pytest.raises(MeasureError):
        crossing(t, v, 0.9, "rise")
    with pytest.raises(MeasureError):
        slew(t, v, th, "rise")
    with pytest.raises(MeasureError):
        settled(t, v, VDD, 0.5e-9, 0.05)
    with pytest.raises(MeasureError):
        charge(t, v, 0.0, 0.5e-9)


@pytest.mark.parametrize("which", ["t", "v"])
def test_missing_waveform_raises_measure_error(which):
    t, v = np.linspace(0, 1e-9, 5), np.linspace(0, VDD, 5)
    t, v = (None, v) if which == "t" else (t, None)
    for call in (lambda: crossing(t, v, 0.9, "rise"),
                 lambda: settled(t, v, VDD, 0.5e-9, 0.05),
                 lambda: charge(t, v, 0.0, 0.5e-9)):
        with pytest.raises(MeasureError, match="missing"):
            call()


def test_truncated_input_fails_delay():
    th = Thresholds(FakeHeader(), VDD)
    t, vin, vout = waves(IN_RISE, OUT_FALL)
    with pytest.raises(MeasureError, match="truncated"):
        delay(t, vin[:-1], vout, th, "rise", "fall")
    with pytest.raises(MeasureError, match="truncated"):
        delay(t, vin, vout[:-3], th, "rise", "fall")


# settled
@pytest.mark.parametrize("value, ok", [
    (VDD - 0.0499, True), (VDD - 0.0501, False),   # below the level
    (VDD + 0.0499, True), (VDD + 0.0501, False),   # above the level
])
def test_settled_tolerance(value, ok):
    t = np.linspace(0, 5 * NS, 11)
    v = np.full_like(t, value)
    if ok:
        settled(t, v, VDD, 4.9 * NS, 0.05)
    else:
        with pytest.raises(MeasureError, match="unsettled"):
            settled(t, v, VDD, 4.9 * NS, 0.05)


def test_settled_time_limits():
    t = np.linspace(0, 5 * NS, 11)
    v = np.full_like(t, VDD)
    settled(t, v, VDD, 5 * NS, 0.05)   # last sample
    settled(t, v, VDD, 0.0, 0.05)      # first sample
    with pytest.raises(MeasureError, match="no sample"):
        settled(t, v, VDD, 5 * NS * (1 + 1e-9), 0.05)
    with pytest.raises(MeasureError, match="no sample"):
        settled(t, v, VDD, -1e-18, 0.05)


def test_settled_between_samples_interpolates():
    # 0 V at 0 ns, 1.8 V at 1 ns: at 0.97 ns the line gives 1.746 V (0.054 V off 1.8 V)
    t = np.array([0.0, 1 * NS, 2 * NS])
    v = np.array([0.0, VDD, VDD])
    with pytest.raises(MeasureError, match="unsettled"):
        settled(t, v, VDD, 0.97 * NS, 0.05)
    # at 0.98 ns: 1.764 V, 0.036 V off
    settled(t, v, VDD, 0.98 * NS, 0.05)


def test_settled_nan_raises():
    t = np.linspace(0, 5 * NS, 11)
    v = np.full_like(t, np.nan)
    with pytest.raises(MeasureError):
        settled(t, v, VDD, 4.9 * NS, 0.05)


# charge
def test_charge_constant_current():
    t = grid()
    i = np.full_like(t, 1.5e-4)
    # 1.5e-4 A * (3.0 - 1.0) ns = 1.5e-4 * 2e-9 = 3.0e-13 C
    assert charge(t, i, 1.0 * NS, 3.0 * NS) == pytest.approx(3.0e-13, rel=1e-12)


def test_charge_linear_current_window_off_samples():
    t = grid()
    k = 2e5  # A/s: i = k t, 1 mA at 5 ns
    i = k * t
    # integral k t dt from 1.1 to 3.7 ns = k/2 (3.7^2 - 1.1^2) e-18
    #   = 1e5 * (13.69 - 1.21) e-18 = 1e5 * 12.48e-18 = 1.248e-12 C
    assert charge(t, i, 1.1 * NS, 3.7 * NS) == pytest.approx(1.248e-12, rel=1e-9)


def test_charge_window_limits():
    t = grid()
    i = np.full_like(t, 1e-4)
    end = t[-1]
    # whole waveform: 1e-4 A * 6 ns = 6e-13 C
    assert charge(t, i, 0.0, end) == pytest.approx(6e-13, rel=1e-12)
    for start, stop in ((-1e-15, end), (0.0, end + 1e-15), (1 * NS, 1 * NS),
                        (2 * NS, 1 * NS), (7 * NS, 8 * NS)):
        with pytest.raises(MeasureError, match="outside the waveform"):
            charge(t, i, start, stop)


def test_charge_nan_raises():
    t = grid()
    i = np.full_like(t, 1e-4)
    i[10] = np.nan
    with pytest.raises(MeasureError):
        charge(t, i, 0.0, t[-1])


# quadratic crossing
def test_quadratic_crossing_exact_on_a_parabola():
    # v = 1.8 V (t / 1 ns)^2 sampled every 0.2 ns: 0.9 V is crossed at sqrt(0.5) ns
    # = 0.70710678 ns. The samples around it: 0.648 V at 0.6 ns, 1.152 V at 0.8 ns; the
    # line between them gives 0.6 + 0.2 * (0.9 - 0.648) / (1.152 - 0.648) = 0.7 ns, 7.1 ps
    # early; the parabola through three samples is the waveform itself.
    t = np.linspace(0.0, 1.0 * NS, 6)
    v = VDD * (t / NS) ** 2
    assert crossing(t, v, 0.9, "rise") == pytest.approx(np.sqrt(0.5) * NS, rel=1e-12)
    assert crossing(t, v, 0.9, "rise", interp="linear") == pytest.approx(0.7 * NS, rel=1e-12)
    # a falling parabola the same way: v = 1.8 V (1 - (t / 1 ns)^2), 0.9 V at sqrt(0.5) ns
    assert crossing(t, VDD - v, 0.9, "fall") == pytest.approx(np.sqrt(0.5) * NS, rel=1e-12)


def test_quadratic_crossing_takes_the_monotonic_triple():
    # samples at 0, 1, 2, 3 ns; the rise through 0.9 V lies between 1 and 2 ns. The triple
    # (0, 1, 2) ns is not monotonic (1.0, 0.0, 1.8 V); (1, 2, 3) ns lies on
    # p = 0.45 x^2 + 1.35 x, x = t - 1 ns (0, 1.8, 4.5 V). p = 0.9: x^2 + 3x - 2 = 0,
    # x = (sqrt(17) - 3) / 2 = 0.5615528 ns. The line gives 1.5 ns.
    t = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    v = np.array([1.0, 0.0, 1.8, 4.5])
    assert crossing(t, v, 0.9, "rise", interp="quadratic") == pytest.approx(
        (1 + (17 ** 0.5 - 3) / 2) * NS, rel=1e-12)


def test_non_monotonic_triples_fall_back_to_linear():
    # both triples around the 1..2 ns bracket turn (1.0, 0.0, 1.8 and 0.0, 1.8, 1.0 V):
    # the crossing is the line's, 1 + 0.9 / 1.8 = 1.5 ns
    t = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    v = np.array([1.0, 0.0, 1.8, 1.0])
    assert crossing(t, v, 0.9, "rise", interp="quadratic") == pytest.approx(1.5 * NS, rel=1e-12)
    # two samples only: no triple, the line's crossing
    assert crossing(t[1:3], v[1:3], 0.9, "rise") == pytest.approx(1.5 * NS, rel=1e-12)


def test_quadratic_crossing_stays_in_its_bracket():
    # v = 1.8 - 0.9 (x - 2)^2 V, x = t / 1 ns, sampled at 0, 1, 2 ns (-1.8, 0.9, 1.8 V):
    # it crosses 0.0 V rising at x = 2 - sqrt(2) = 0.5857864, inside the bracket [0, 1];
    # the parabola's other root, 2 + sqrt(2) = 3.414, is not taken
    t = np.array([0.0, 1.0, 2.0]) * NS
    v = 1.8 - 0.9 * (t / NS - 2) ** 2
    assert crossing(t, v, 0.0, "rise") == pytest.approx((2 - 2 ** 0.5) * NS, rel=1e-12)


def test_unknown_interpolation_raises():
    t, vin, _ = waves(IN_RISE, OUT_FALL)
    with pytest.raises(ValueError):
        crossing(t, vin, 0.9, "rise", interp="spline")


def test_cubic_crossing_exact_on_a_cubic():
    # v = 1.8 V (x^3 + x) / 2, x = t / 1 ns, sampled every 0.25 ns from -1 to 1 ns:
    # 0.45 V is crossed where x^3 + x = 0.5, x = 0.4238537990 (root of the cubic)
    t = np.linspace(-1.0, 1.0, 9) * NS
    x = t / NS
    v = VDD * (x ** 3 + x) / 2
    root = np.roots([1, 0, 1, -0.5])
    x0 = float(root[np.abs(root.imag) < 1e-12].real[0])
    assert crossing(t, v, 0.45, "rise") == pytest.approx(x0 * NS, rel=1e-12)
    assert abs(crossing(t, v, 0.45, "rise", interp="quadratic") - x0 * NS) > 1e-4 * NS


def test_cubic_crossing_moves_continuously_where_the_parabola_jumps():
    """A smooth edge shifted in time in small steps across a sample interval: the cubic
    crossing follows the shift with an error that changes smoothly; the parabola's
    error jumps mid-interval, where its third sample changes side."""
    t = np.arange(0.0, 200.0, 10.0) * 1e-12           # 10 ps samples
    tau = 8e-12
    errs = {"cubic": [], "quadratic": []}
    for shift in np.linspace(0.0, 10e-12, 41):
        t0 = 100e-12 + shift
        v = VDD / (1.0 + np.exp(-(t - t0) / tau))
        for k in errs:
            errs[k].append(crossing(t, v, 0.6 * VDD, "rise", interp=k) - (t0 + tau * np.log(1.5)))
    jump = {k: np.max(np.abs(np.diff(e))) for k, e in errs.items()}
    # per 0.25 ps of shift: the cubic's error drifts by at most 0.016 ps (seen), the
    # parabola's jumps by 0.64 ps
    assert jump["cubic"] < 0.03e-12
    assert jump["quadratic"] > 10 * jump["cubic"]


# three-state disable: the driver current falling to 10% of its value before the edge
# TE falling 1.8 -> 0 V from 1.0 ns to 1.4 ns: its 60% threshold (ASYM's fall input)
# at 1.0 + 0.4 * 0.4 = 1.16 ns
TE_FALL = IN_FALL
UA = 1e-6


def _disable(current, **kw):
    th = Thresholds(FakeHeader(**ASYM), VDD)
    t = grid(*[p[0] for p in TE_FALL + current])
    return disable_delay(t, pwl(t, *TE_FALL), pwl(t, *current), th, "fall", 1.0 * NS,
                         0.1, UA, net="i(v_zh_z)", interp="linear", **kw)


def test_disable_delay_hand_calculation():
    # -150 uA (a low-driving output sinks it) until 1.2 ns, to -6 uA at 2.2 ns: 10% is
    # -15 uA, reached at 1.2 + (135 / 144) ns = 2.1375 ns; less TE's 1.16 ns: 0.9775 ns
    cur = ((0.0, -150 * UA), (1.2 * NS, -150 * UA), (2.2 * NS, -6 * UA), (6 * NS, -6 * UA))
    assert _disable(cur) == pytest.approx(0.9775 * NS, rel=1e-9)
    # the same current of the other sign: the same time
    flipped = tuple((a, -b) for a, b in cur)
    assert _disable(flipped) == pytest.approx(0.9775 * NS, rel=1e-9)


def test_disable_delay_before_threshold_is_negative():
    # the current has fallen to 10% at 1.1 ns, before TE's 1.16 ns threshold
    cur = ((0.0, 100 * UA), (1.0 * NS, 100 * UA), (1.1 * NS, 10 * UA), (1.3 * NS, 0.0),
           (6 * NS, 0.0))
    assert _disable(cur) == pytest.approx(-0.06 * NS, rel=1e-9)


def test_disable_current_that_never_falls_raises():
    cur = ((0.0, 80 * UA), (1.0 * NS, 80 * UA), (2.0 * NS, 60 * UA), (6 * NS, 60 * UA))
    with pytest.raises(Unsettled, match="still 0.75"):
        _disable(cur)


def test_disable_current_just_above_level_at_the_end_raises():
    cur = ((0.0, 100 * UA), (1.0 * NS, 100 * UA), (2.0 * NS, 10.01 * UA), (6 * NS, 10.01 * UA))
    with pytest.raises(Unsettled):
        _disable(cur)
    ok = ((0.0, 100 * UA), (1.0 * NS, 100 * UA), (2.0 * NS, 9.99 * UA), (6 * NS, 9.99 * UA))
    assert _disable(ok) > 0


def test_disable_zero_current_before_the_edge_raises():
    # Z held at its driven rail: pA of leakage, nothing to time (second review, case 5)
    cur = ((0.0, 3e-12), (1.2 * NS, 3e-12), (2.0 * NS, 0.0), (6 * NS, 0.0))
    with pytest.raises(MeasureError, match="no driver current"):
        _disable(cur)
    # just below and just above the 1 uA floor
    with pytest.raises(MeasureError, match="no driver current"):
        _disable(((0.0, 0.999 * UA), (1.0 * NS, 0.999 * UA), (2.0 * NS, 0.0), (6 * NS, 0.0)))
    assert _disable(((0.0, 1.001 * UA), (1.0 * NS, 1.001 * UA), (2.0 * NS, 0.0),
                     (6 * NS, 0.0))) > 0


def test_disable_garbled_waveform_raises():
    th = Thresholds(FakeHeader(), VDD)
    t = grid()
    with pytest.raises(MeasureError, match="truncated"):
        disable_delay(t, pwl(t, *TE_FALL), np.ones(5), th, "fall", 1.0 * NS, 0.1, UA)
    with pytest.raises(MeasureError, match="missing"):
        disable_delay(t, pwl(t, *TE_FALL), None, th, "fall", 1.0 * NS, 0.1, UA)


# pin capacitance: the charge to the input's threshold over the swing to it
def _pin(edge, extra=0.0, at=4.5 * NS, **pct):
    from sifta.point import pin_charge
    th = Thresholds(FakeHeader(**pct), VDD)
    inp = IN_RISE if edge == "rise" else IN_FALL
    t = grid(*[p[0] for p in inp], at, at + 0.1 * NS, at + 0.2 * NS)
    vin = pwl(t, *inp)
    # an ideal 2 fF capacitor, i = -C dv/dt through the source (ngspice's sign), and a
    # pulse of `extra` coulombs over 0.2 ns from `at`
    (t0, v0), (t1, v1) = inp[1], inp[2]
    i = -2e-15 * np.where((t >= t0) & (t < t1), (v1 - v0) / (t1 - t0), 0.0)
    pulse = pwl(t, (0.0, 0.0), (at, 0.0), (at + 0.1 * NS, 1.0), (at + 0.2 * NS, 0.0), (6 * NS, 0.0))
    i = i + (-1 if edge == "rise" else 1) * extra * pulse / (0.1 * NS)
    return pin_charge(t, vin, i, th, edge, "linear")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_charge_of_ideal_capacitor(edge):
    # 2 fF to ASYM's thresholds: rise to 40% of 1.8 V, fall from 1.8 V to 60%; both
    # 0.72 V of swing, 1.44e-15 C
    r = _pin(edge, **ASYM)
    assert r["charge"] == pytest.approx(1.44e-15, rel=2e-3)
    assert r["pin_cap"] == pytest.approx(2e-15, rel=2e-3)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_charge_counts_only_what_comes_before_the_threshold(edge):
    # 0.9e-15 C after the threshold (a Miller charge of the switching output): not
    # counted; the same before the ramp: counted over the 0.9 V swing to 50%, +1 fF
    assert _pin(edge, extra=0.9e-15)["pin_cap"] == pytest.approx(2e-15, rel=2e-3)
    assert _pin(edge, extra=0.9e-15, at=0.5 * NS)["pin_cap"] == pytest.approx(3e-15, rel=2e-3)


def test_samples_after_a_crossing():
    t = [0.0, 1.0, 2.0, 3.0]
    measure.samples_after(t, 1.5, 2)
    measure.samples_after(t, 2.5, 1)
    with pytest.raises(measure.MeasureError, match="1 samples after"):
        measure.samples_after(t, 2.5, 2)
    with pytest.raises(measure.MeasureError, match="0 samples after"):
        measure.samples_after(t, 3.0, 1)
