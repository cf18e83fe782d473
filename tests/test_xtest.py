# ------------------------------------------------------------------
# test_xtest.py  Figures of the test-mode transconductor's bench
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from tatune.cell_measure import current_limit, excess_phase, transconductance
from tatune.measure import MeasureError
from tatune.run import BenchError
from tatune.xtest import clip_point, least, main

FREQUENCY = np.logspace(3, 7, 81)
DRIVE     = np.linspace(-0.2, 0.2, 201)


def one_pole(gm, pole_hz):
    return gm / (1 + 1j * FREQUENCY / pole_hz)


def hard_limiter(gm, upper, lower, offset=0.0):
    return np.clip(gm * DRIVE, -lower, upper) + offset


# ---------------------------------------------------------------- transconductance

def test_transconductance_of_a_known_cell():
    assert transconductance(FREQUENCY, one_pole(30e-6, 20e6)) == pytest.approx(30e-6, rel=1e-3)


def test_transconductance_keeps_its_sign():
    assert transconductance(FREQUENCY, one_pole(-20e-6, 20e6)) == pytest.approx(-20e-6, rel=1e-3)


def test_transconductance_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        transconductance(FREQUENCY, one_pole(30e-6, 20e6), at=100.0)


def test_transconductance_of_garbled_traces_fails():
    with pytest.raises(MeasureError):
        transconductance(FREQUENCY, one_pole(30e-6, 20e6)[:-1])
    with pytest.raises(MeasureError):
        transconductance(FREQUENCY[::-1], one_pole(30e-6, 20e6))


# ---------------------------------------------------------------- excess phase

def test_excess_phase_of_one_pole():
    expected = math.degrees(math.atan(1e6 / 20e6)) - math.degrees(math.atan(1e3 / 20e6))
    assert excess_phase(FREQUENCY, one_pole(30e-6, 20e6)) == pytest.approx(expected, abs=0.01)


def test_excess_phase_of_a_lead_is_negative():
    lead = 30e-6 * (1 + 1j * FREQUENCY / 20e6)
    assert excess_phase(FREQUENCY, lead) == pytest.approx(-2.86, abs=0.01)


def test_excess_phase_of_either_polarity_is_the_same():
    assert excess_phase(FREQUENCY, -one_pole(30e-6, 20e6)) == pytest.approx(excess_phase(FREQUENCY, one_pole(30e-6, 20e6)))


def test_excess_phase_of_a_dead_output_fails():
    with pytest.raises(MeasureError):
        excess_phase(FREQUENCY, np.zeros(FREQUENCY.size, complex))


# ---------------------------------------------------------------- current limit

def test_limit_of_a_hard_limiter():
    assert current_limit(DRIVE, hard_limiter(30e-6, 0.45e-6, 0.45e-6)) == pytest.approx(0.45e-6, rel=0.02)


def test_limit_of_a_normal_polarity_cell():
    assert current_limit(DRIVE, -hard_limiter(20e-6, 1.5e-6, 1.5e-6)) == pytest.approx(1.5e-6, rel=0.02)


def test_limit_ignores_an_output_offset():
    assert current_limit(DRIVE, hard_limiter(30e-6, 0.45e-6, 0.45e-6, 0.2e-6)) == pytest.approx(0.45e-6, rel=0.02)


def test_limit_of_unequal_sides_is_their_mean_in_either_order():
    first = current_limit(DRIVE, hard_limiter(30e-6, 0.3e-6, 0.6e-6))
    second = current_limit(DRIVE, hard_limiter(30e-6, 0.6e-6, 0.3e-6))
    assert first == pytest.approx(0.45e-6, rel=0.02)
    assert second == pytest.approx(first, rel=1e-6)


def test_limit_of_a_tanh_cell_sits_at_its_knee():
    # the slope of I tanh(g v / I) falls to a tenth where tanh reaches sqrt(0.9)
    current = 0.45e-6 * np.tanh(30e-6 * DRIVE / 0.45e-6)
    assert current_limit(DRIVE, current) == pytest.approx(0.45e-6 * math.sqrt(0.9), rel=0.02)


def test_a_cell_still_rising_at_the_ends_fails():
    with pytest.raises(MeasureError):
        current_limit(DRIVE, 20e-6 * DRIVE)
    with pytest.raises(MeasureError):
        current_limit(DRIVE, hard_limiter(20e-6, 3.6e-6, 3.6e-6))


def test_a_sweep_that_misses_zero_fails():
    with pytest.raises(MeasureError):
        current_limit(DRIVE + 0.3, hard_limiter(30e-6, 0.45e-6, 0.45e-6))


def test_garbled_limit_traces_fail():
    broken = hard_limiter(30e-6, 0.45e-6, 0.45e-6)
    broken[50] = np.nan
    with pytest.raises(MeasureError):
        current_limit(DRIVE, broken)
    with pytest.raises(MeasureError):
        current_limit(DRIVE, broken[:-1])


# ---------------------------------------------------------------- clip point and headroom

def test_clip_point():
    assert clip_point(0.45e-6, 30e-6) == pytest.approx(15e-3)


def test_clip_point_of_the_wrong_polarity_fails():
    with pytest.raises(MeasureError):
        clip_point(0.45e-6, -30e-6)


def test_least_headroom_in_either_order():
    assert least({"a": 0.3, "b": 0.05}, ["a", "b"]) == 0.05
    assert least({"a": 0.05, "b": 0.3}, ["a", "b"]) == 0.05


def test_missing_headroom_fails():
    with pytest.raises(BenchError):
        least({"a": 0.3}, ["a", "b"])


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert main([]) == 1
