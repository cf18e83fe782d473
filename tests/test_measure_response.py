# ------------------------------------------------------------------
# test_measure_response.py  Edge and stopband of elliptic prototypes
# ------------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy import optimize, signal

from tatune.measure import MeasureError, edge_3db, response_at, stopband_attenuation

RIPPLE_DB  = 0.1
ZERO_RATIO = 2.137
RIPPLE_HZ  = 770.7e3
GRID       = np.geomspace(1e3, 1e8, 501)


def zero_ratio(stop_db):
    zeros, _, _ = signal.ellip(3, RIPPLE_DB, stop_db, 1.0, analog=True, output="zpk")
    return np.abs(zeros).min()


STOP_DB = optimize.brentq(lambda stop_db: zero_ratio(stop_db) - ZERO_RATIO, 10, 40, xtol=1e-12)


def prototype(ripple_hz=RIPPLE_HZ, btype="low"):
    return signal.ellip(3, RIPPLE_DB, STOP_DB, 2 * math.pi * ripple_hz, btype=btype, analog=True, output="zpk")


def evaluate(zpk, f):
    return signal.freqs_zpk(*zpk, worN=2 * math.pi * np.asarray(f))[1]


def analytic_edge(zpk):
    reference = abs(evaluate(zpk, [1.0])[0])
    return optimize.brentq(lambda f: abs(evaluate(zpk, [f])[0]) / reference - math.sqrt(0.5),
                           RIPPLE_HZ / 2, 4 * RIPPLE_HZ, xtol=1e-6)


def analytic_least_loss(zpk, f_lo, f_hi):
    reference = abs(evaluate(zpk, [1.0])[0])
    best = optimize.minimize_scalar(lambda log_f: -abs(evaluate(zpk, [math.exp(log_f)])[0]),
                                    bounds=(math.log(f_lo), math.log(f_hi)), method="bounded",
                                    options={"xatol": 1e-9})
    return -20 * math.log10(-best.fun / reference), math.exp(best.x)


def test_prototype_zero():
    assert zero_ratio(STOP_DB) == pytest.approx(ZERO_RATIO, rel=1e-9)


def test_edge_matches_analytic():
    zpk = prototype()
    edge = analytic_edge(zpk)

    # the ladder's four-digit element values give 1.2976, the exact prototype 0.1% less
    assert edge / RIPPLE_HZ == pytest.approx(1.2976, rel=2e-3)
    assert edge_3db(GRID, evaluate(zpk, GRID)) == pytest.approx(edge, rel=2e-3)


def test_edge_magnitude_only():
    zpk = prototype()
    h = evaluate(zpk, GRID)
    assert edge_3db(GRID, np.abs(h)) == pytest.approx(edge_3db(GRID, h), rel=1e-12)


def test_edge_doubles_with_gm():
    slow = edge_3db(GRID, evaluate(prototype(), GRID))
    fast = edge_3db(GRID, evaluate(prototype(2 * RIPPLE_HZ), GRID))
    assert fast / slow == pytest.approx(2.0, rel=2e-3)
    assert fast == pytest.approx(analytic_edge(prototype(2 * RIPPLE_HZ)), rel=2e-3)


def test_edge_rejects_highpass():
    with pytest.raises(MeasureError):
        edge_3db(GRID, evaluate(prototype(btype="high"), GRID))


def test_edge_rejects_rising_response():
    h = evaluate(prototype(), GRID)
    with pytest.raises(MeasureError):
        edge_3db(GRID, 1 / h)


def test_edge_rejects_bandpass():
    zpk = signal.butter(2, 2 * math.pi * np.array([100e3, 1e6]), btype="band", analog=True, output="zpk")
    with pytest.raises(MeasureError):
        edge_3db(GRID, evaluate(zpk, GRID))


def test_edge_rejects_peaking():
    omega, quality = 2 * math.pi * 1e6, 3.0
    s = 2j * math.pi * GRID
    h = omega ** 2 / (s ** 2 + s * omega / quality + omega ** 2)
    with pytest.raises(MeasureError, match="rises"):
        edge_3db(GRID, h)


def test_edge_needs_low_start():
    f = np.geomspace(400e3, 1e8, 300)
    with pytest.raises(MeasureError, match="not well below"):
        edge_3db(f, evaluate(prototype(), f))


def test_edge_rejects_no_crossing():
    f = np.geomspace(1e3, 800e3, 100)
    with pytest.raises(MeasureError, match="never falls"):
        edge_3db(f, evaluate(prototype(), f))


@pytest.mark.parametrize("damage", ["reversed", "nan", "length", "zero"])
def test_edge_rejects_garbage(damage):
    f, h = GRID.copy(), evaluate(prototype(), GRID)
    if damage == "reversed":
        f = f[::-1]
    elif damage == "nan":
        h[40] = np.nan
    elif damage == "length":
        h = h[:-1]
    else:
        h[40] = 0
    with pytest.raises(MeasureError):
        edge_3db(f, h)


def test_stopband_matches_known_minimum():
    zpk = prototype()
    edge = analytic_edge(zpk)
    f_lo, f_hi = 2 * edge, 20 * edge
    least, where = analytic_least_loss(zpk, f_lo, f_hi)
    assert least == pytest.approx(22.2, abs=0.05)
    assert where / RIPPLE_HZ == pytest.approx(3.55, rel=2e-3)
    assert stopband_attenuation(GRID, evaluate(zpk, GRID), f_lo, f_hi) == pytest.approx(least, abs=0.02)


def test_stopband_default_band_moves_with_gm():
    slow = stopband_attenuation(GRID, evaluate(prototype(), GRID))
    fast = stopband_attenuation(GRID, evaluate(prototype(2 * RIPPLE_HZ), GRID))
    assert slow > 20
    assert fast < slow - 3


def test_stopband_needs_cover():
    f = np.geomspace(1e3, 10e6, 300)
    with pytest.raises(MeasureError, match="does not cover"):
        stopband_attenuation(f, evaluate(prototype(), f))
    f = np.geomspace(3e6, 1e8, 300)
    with pytest.raises(MeasureError):
        stopband_attenuation(f, evaluate(prototype(), f))


def test_stopband_needs_points():
    f = np.array([1e3, 1e4, 1e5, 1e6, 5e6, 1e7, 3e7])
    with pytest.raises(MeasureError, match="points inside"):
        stopband_attenuation(f, evaluate(prototype(), f))


# ---------------------------------------------------------------- gain and phase at one frequency

AC_GRID = np.geomspace(1e3, 30e6, 40 * 5 + 1)
CORNER_HZ = 1e6


def lowpass(f, order=1, gain=1.0):
    return gain / (1 + 1j * np.asarray(f) / CORNER_HZ) ** order


@pytest.mark.parametrize("target", [CORNER_HZ, 0.5e6, 0.9e6])
def test_response_at_a_known_lowpass(target):
    point = response_at(AC_GRID, lowpass(AC_GRID), target)
    ratio = target / CORNER_HZ
    assert point.gain_db == pytest.approx(-10 * math.log10(1 + ratio ** 2), abs=0.005)
    assert point.phase_deg == pytest.approx(-math.degrees(math.atan(ratio)), abs=0.05)


def test_response_at_shows_a_factor_of_two():
    single = response_at(AC_GRID, lowpass(AC_GRID), 0.9e6)
    double = response_at(AC_GRID, lowpass(AC_GRID, gain=2.0), 0.9e6)
    assert double.gain_db - single.gain_db == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert double.phase_deg == pytest.approx(single.phase_deg, abs=1e-9)


def test_response_at_unwraps_past_minus_180():
    point = response_at(AC_GRID, lowpass(AC_GRID, order=3), 3e6)
    assert point.phase_deg == pytest.approx(-3 * math.degrees(math.atan(3)), abs=0.2)


def test_response_at_keeps_the_sign_of_the_output():
    normal = response_at(AC_GRID, lowpass(AC_GRID), 0.5e6)
    inverted = response_at(AC_GRID, -lowpass(AC_GRID), 0.5e6)
    assert abs(inverted.phase_deg - normal.phase_deg) == pytest.approx(180, abs=1e-9)


def test_response_at_rejects_garbage():
    h = lowpass(AC_GRID)
    with pytest.raises(MeasureError, match="outside the sweep"):
        response_at(AC_GRID, h, 50e6)
    with pytest.raises(MeasureError, match="outside the sweep"):
        response_at(AC_GRID, h, 500.0)
    with pytest.raises(MeasureError):
        response_at(AC_GRID, h[:-1], 0.5e6)
    broken = h.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        response_at(AC_GRID, broken, 0.5e6)
    with pytest.raises(MeasureError):
        response_at(AC_GRID[::-1], h, 0.5e6)
