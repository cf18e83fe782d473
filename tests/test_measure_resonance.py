# ------------------------------------------------------------------
# test_measure_resonance.py  Growth of a linearised oscillator
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from tatune.measure import MeasureError, resonance_growth

FREQUENCY = np.linspace(0.6e6, 1.4e6, 801)
RESONANCE = 0.96e6


def response(growth, f0=RESONANCE, freq=FREQUENCY):
    """A pole pair at growth +- j 2 pi f0 with a zero, plus a far real pole of the in-phase mode."""
    s = 2j * np.pi * freq
    w0 = 2 * math.pi * f0
    pair = 3e5 * (s + 1e6) / ((s - growth - 1j * w0) * (s - growth + 1j * w0))
    far = 0.02 / (1 + s / (2 * math.pi * 0.5e6))
    return pair + far


@pytest.mark.parametrize("growth", [2.5e5, 1.25e5, -1.25e5])
def test_known_growth_and_its_sign(growth):
    result = resonance_growth(FREQUENCY, response(growth), 0.5e6, 2e6)
    assert result.growth == pytest.approx(growth, rel=0.05)
    assert result.frequency == pytest.approx(math.sqrt(RESONANCE ** 2 + (growth / (2 * math.pi)) ** 2), rel=2e-3)


def test_half_the_growth_shows():
    fast = resonance_growth(FREQUENCY, response(2.4e5), 0.5e6, 2e6).growth
    slow = resonance_growth(FREQUENCY, response(1.2e5), 0.5e6, 2e6).growth
    assert fast / slow == pytest.approx(2, rel=0.05)


def test_no_peak_in_the_band_fails():
    with pytest.raises(MeasureError, match="no peak"):
        resonance_growth(FREQUENCY, response(2e5, f0=1.5e6), 0.7e6, 1.3e6)


def test_two_real_poles_fail():
    s = 2j * np.pi * FREQUENCY
    corner = 2 * math.pi * 1e6
    band_pass = (s / corner) / (1 + s / corner) ** 2
    with pytest.raises(MeasureError, match="real poles"):
        resonance_growth(FREQUENCY, band_pass, 0.5e6, 2e6, band=0.3)


def test_garbled_input_fails():
    h = response(2e5)
    h[100] = np.nan
    with pytest.raises(MeasureError):
        resonance_growth(FREQUENCY, h, 0.5e6, 2e6)
    with pytest.raises(MeasureError):
        resonance_growth(FREQUENCY[::-1], response(2e5), 0.5e6, 2e6)
    with pytest.raises(MeasureError):
        resonance_growth(FREQUENCY, response(2e5)[:-1], 0.5e6, 2e6)
    with pytest.raises(MeasureError):
        resonance_growth(FREQUENCY, response(2e5), 2e6, 0.5e6)
