# ------------------------------------------------------------------
# test_measure_twotone.py  Intermodulation and cycle minima on known signals
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from tatune.measure import MeasureError, intermodulation, least_over_cycles

LOW_HZ  = 900e3
HIGH_HZ = 950e3
START   = 10e-6


def uneven_time(t_end, smallest=4e-9, largest=12e-9, seed=11):
    steps = np.random.default_rng(seed).uniform(smallest, largest, int(2 * t_end / (smallest + largest)) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_end], t_end)


def wave(t, f, amplitude, phase=0.0):
    return amplitude * np.cos(2 * math.pi * f * t + phase)


def spectrum(t, tone_low, tone_high, product_low, product_high):
    return (0.01 + wave(t, LOW_HZ, tone_low, 0.3) + wave(t, HIGH_HZ, tone_high, -1.1)
            + wave(t, 2 * LOW_HZ - HIGH_HZ, product_low, 2.0) + wave(t, 2 * HIGH_HZ - LOW_HZ, product_high, 0.7))


# ---------------------------------------------------------------- intermodulation

def test_products_of_a_known_cubic():
    # y = x + k x^3 on two tones of amplitude a: each tone a + 9/4 k a^3, each product 3/4 |k| a^3
    a, k = 0.02, -50.0
    t = uneven_time(30e-6)
    x = wave(t, LOW_HZ, a) + wave(t, HIGH_HZ, a)
    result = intermodulation(t, x + k * x ** 3, LOW_HZ, HIGH_HZ, START)
    tone = a + 2.25 * k * a ** 3
    product = 0.75 * abs(k) * a ** 3
    assert result.tone_low == pytest.approx(tone, rel=1e-4)
    assert result.tone_high == pytest.approx(tone, rel=1e-4)
    assert result.product_low == pytest.approx(product, rel=1e-3)
    assert result.product_high == pytest.approx(product, rel=1e-3)
    assert result.worst_dbc == pytest.approx(20 * math.log10(product / tone), abs=0.01)


def test_each_product_is_taken_against_its_own_tone():
    t = uneven_time(30e-6)
    result = intermodulation(t, spectrum(t, 0.020, 0.015, 3e-4, 3e-4), LOW_HZ, HIGH_HZ, START)
    assert result.low_dbc == pytest.approx(20 * math.log10(3e-4 / 0.020), abs=0.01)
    assert result.high_dbc == pytest.approx(20 * math.log10(3e-4 / 0.015), abs=0.01)


@pytest.mark.parametrize("product_low, product_high, worse", [(6e-4, 3e-4, "low"), (3e-4, 6e-4, "high")])
def test_a_doubled_product_shows_on_its_own_side(product_low, product_high, worse):
    t = uneven_time(30e-6)
    result = intermodulation(t, spectrum(t, 0.02, 0.02, product_low, product_high), LOW_HZ, HIGH_HZ, START)
    difference = result.low_dbc - result.high_dbc
    assert abs(difference) == pytest.approx(20 * math.log10(2), abs=0.01)
    assert result.product_low == pytest.approx(product_low, rel=1e-3)
    assert result.product_high == pytest.approx(product_high, rel=1e-3)
    assert result.worst_dbc == (result.low_dbc if worse == "low" else result.high_dbc)


@pytest.mark.parametrize("damage", ["short", "nan", "decreasing", "off grid", "swapped tones", "no tones"])
def test_intermodulation_rejects_garbage(damage):
    t = uneven_time(30e-6)
    v = spectrum(t, 0.02, 0.02, 3e-4, 3e-4)
    low, high = LOW_HZ, HIGH_HZ
    if damage == "short":
        keep = t < 25e-6
        t, v = t[keep], v[keep]
    elif damage == "nan":
        v[1000] = np.nan
    elif damage == "decreasing":
        t[1000], t[1001] = t[1001], t[1000]
    elif damage == "off grid":
        low = 910e3
    elif damage == "swapped tones":
        low, high = high, low
    else:
        v = 0.6 + 1e-4 * np.sin(2 * math.pi * 3.3e6 * t)
    with pytest.raises(MeasureError):
        intermodulation(t, v, low, high, START)


# ---------------------------------------------------------------- least over cycles

def test_least_of_a_sine_and_its_time():
    t = uneven_time(20e-6)
    v = 0.02 + 0.05 * np.sin(2 * math.pi * LOW_HZ * t)
    least, when = least_over_cycles(t, v, LOW_HZ, START)
    assert least == pytest.approx(-0.03, abs=1e-5)
    assert math.sin(2 * math.pi * LOW_HZ * when) == pytest.approx(-1, abs=1e-3)


def test_a_dip_counts_only_after_the_start():
    t = uneven_time(20e-6)
    dip = lambda at, depth: -depth * np.exp(-0.5 * ((t - at) / 60e-9) ** 2)
    v = 0.1 + 0.01 * np.sin(2 * math.pi * LOW_HZ * t) + dip(5e-6, 0.2) + dip(15e-6, 0.05)
    least, when = least_over_cycles(t, v, LOW_HZ, START)
    assert when == pytest.approx(15e-6, abs=20e-9)
    assert least == pytest.approx(0.1 - 0.05 + 0.01 * math.sin(2 * math.pi * LOW_HZ * 15e-6), abs=1e-3)


@pytest.mark.parametrize("damage", ["short", "nan", "decreasing"])
def test_least_rejects_garbage(damage):
    t = uneven_time(20e-6)
    v = np.sin(2 * math.pi * LOW_HZ * t)
    start = START
    if damage == "short":
        start = 19.5e-6
    elif damage == "nan":
        v[700] = np.nan
    else:
        t[700], t[701] = t[701], t[700]
    with pytest.raises(MeasureError):
        least_over_cycles(t, v, LOW_HZ, start)
