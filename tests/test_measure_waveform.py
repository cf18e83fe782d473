# ------------------------------------------------------------------
# test_measure_waveform.py  Tones, HD3 and oscillations on known signals
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from tatune.measure import (MeasureError, harmonics, hd3_dbc, oscillation, period_settling,
                            settled_peaks, tone_amplitude, tone_gain_db, trip_band)


def uneven_time(t_end, smallest, largest, seed=7):
    """Time points with random steps, like a simulator's."""
    steps = np.random.default_rng(seed).uniform(smallest, largest, int(2 * t_end / (smallest + largest)) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_end], t_end)


# ------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------

TONE_HZ = 200e3


def tone(t, amplitude, phase=0.0, offset=0.0, f=TONE_HZ):
    return offset + amplitude * np.sin(2 * math.pi * f * t + phase)


def test_tone_amplitude():
    t = uneven_time(40e-6, 5e-9, 40e-9)
    v = tone(t, 0.037, 1.1, offset=0.6)
    assert tone_amplitude(t, v, TONE_HZ, 10e-6) == pytest.approx(0.037, rel=1e-4)


@pytest.mark.parametrize("ratio, expected_db", [(0.5, -6.0206), (2.0, 6.0206), (1.0, 0.0)])
def test_tone_gain_sign(ratio, expected_db):
    t = uneven_time(40e-6, 5e-9, 40e-9)
    vin = tone(t, 0.1, offset=0.6)
    vout = tone(t, 0.1 * ratio, -0.4, offset=0.55)
    assert tone_gain_db(t, vin, vout, TONE_HZ, 10e-6) == pytest.approx(expected_db, abs=1e-3)


def test_tone_gain_no_input():
    t = uneven_time(40e-6, 5e-9, 40e-9)
    with pytest.raises(MeasureError, match="input"):
        tone_gain_db(t, np.full_like(t, 0.6), tone(t, 0.1), TONE_HZ, 10e-6)


@pytest.mark.parametrize("damage", ["nan", "decreasing", "length", "late start", "short", "sparse"])
def test_tone_rejects_garbage(damage):
    t = uneven_time(40e-6, 5e-9, 40e-9)
    v = tone(t, 0.1)
    t_start = 10e-6
    if damage == "nan":
        v[100] = np.nan
    elif damage == "decreasing":
        t[100], t[101] = t[101], t[100]
    elif damage == "length":
        v = v[:-1]
    elif damage == "late start":
        t_start = 50e-6
    elif damage == "short":
        t_start = 38e-6
    else:
        t = np.linspace(0, 40e-6, 40)
        v = tone(t, 0.1)
    with pytest.raises(MeasureError):
        tone_amplitude(t, v, TONE_HZ, t_start)


def test_repeated_time_point_is_dropped():
    t = uneven_time(40e-6, 5e-9, 40e-9)
    t = np.insert(t, 500, t[500])
    v = tone(t, 0.1)
    assert tone_amplitude(t, v, TONE_HZ, 10e-6) == pytest.approx(0.1, rel=1e-4)


# ------------------------------------------------------------------
# HD3
# ------------------------------------------------------------------

def distorted(t, third_dbc, second_dbc=-60.0):
    fundamental = 0.05
    return (0.6 + tone(t, fundamental, 0.2)
            + tone(t, fundamental * 10 ** (second_dbc / 20), 0.9, f=2 * TONE_HZ)
            + tone(t, fundamental * 10 ** (third_dbc / 20), -1.3, f=3 * TONE_HZ))


def test_hd3_reads_known_harmonic():
    t = uneven_time(30e-6, 5e-9, 20e-9)
    assert hd3_dbc(t, distorted(t, -50.0), TONE_HZ, 10e-6, 3) == pytest.approx(-50.0, abs=0.05)


def test_hd3_factor_of_two_shows():
    t = uneven_time(30e-6, 5e-9, 20e-9)
    small = hd3_dbc(t, distorted(t, -50.0), TONE_HZ, 10e-6, 3)
    large = hd3_dbc(t, distorted(t, -50.0 + 20 * math.log10(2)), TONE_HZ, 10e-6, 3)
    assert large - small == pytest.approx(6.02, abs=0.05)


def test_harmonics_amplitudes():
    t = uneven_time(30e-6, 5e-9, 20e-9)
    bins = harmonics(t, distorted(t, -40.0, -30.0), TONE_HZ, 5e-6, 4, 3)
    assert abs(bins[0]) == pytest.approx(0.6, rel=1e-6)
    assert np.abs(bins[1:]) == pytest.approx([0.05, 0.05 * 10 ** -1.5, 0.05 * 10 ** -2], rel=1e-4)


@pytest.mark.parametrize("wrong_hz", [2 * TONE_HZ, TONE_HZ / 2])
def test_hd3_wrong_fundamental_raises(wrong_hz):
    t = uneven_time(30e-6, 5e-9, 20e-9)
    with pytest.raises(MeasureError):
        hd3_dbc(t, distorted(t, -50.0), wrong_hz, 10e-6, 2)


def test_hd3_window_too_long():
    t = uneven_time(30e-6, 5e-9, 20e-9)
    with pytest.raises(MeasureError, match="whole periods"):
        hd3_dbc(t, distorted(t, -50.0), TONE_HZ, 10e-6, 5)


# ------------------------------------------------------------------
# Oscillation
# ------------------------------------------------------------------

STEP_S     = 2e-6
SEED_V     = 2e-3
LIMIT_V    = 60e-3
GROWTH     = 2 * math.pi * 30e3
OSCILLATOR = 980e3
START_S    = STEP_S + math.log(0.9 * LIMIT_V / SEED_V) / GROWTH


def growing(t, f=OSCILLATOR, clip="envelope", growth=GROWTH, limit=LIMIT_V):
    after = np.clip(t - STEP_S, 0, None)
    envelope = SEED_V * np.exp(growth * after)
    carrier = np.sin(2 * math.pi * f * after)
    if clip == "envelope":
        wave = np.minimum(envelope, limit) * carrier
    else:
        wave = np.clip(envelope * carrier, -limit, limit)
    return 0.01 * (1 - np.exp(-after / 0.2e-6)) + np.where(t > STEP_S, wave, 0.0)


@pytest.mark.parametrize("clip", ["envelope", "waveform"])
def test_oscillation_known_figures(clip):
    t = uneven_time(60e-6, 2e-9, 10e-9)
    result = oscillation(t, growing(t, clip=clip), STEP_S)
    assert result.frequency == pytest.approx(OSCILLATOR, rel=1e-3)
    assert result.amplitude_pp == pytest.approx(2 * LIMIT_V, rel=1e-2)
    assert result.start_time == pytest.approx(START_S, abs=0.1 / OSCILLATOR)


def test_oscillation_frequency_doubles():
    t = uneven_time(60e-6, 2e-9, 10e-9)
    slow = oscillation(t, growing(t), STEP_S)
    fast = oscillation(t, growing(t, f=2 * OSCILLATOR), STEP_S)
    assert fast.frequency / slow.frequency == pytest.approx(2.0, rel=1e-3)


def test_oscillation_start_follows_growth():
    t = uneven_time(60e-6, 2e-9, 10e-9)
    slow = oscillation(t, growing(t, growth=GROWTH / 2), STEP_S)
    assert slow.start_time - STEP_S == pytest.approx(2 * (START_S - STEP_S), abs=0.1 / OSCILLATOR)


def test_oscillation_absent_raises():
    t = uneven_time(60e-6, 2e-9, 10e-9)
    ringing = 0.01 + 0.01 * np.exp(-t / 10e-6) * np.sin(2 * math.pi * OSCILLATOR * t)
    with pytest.raises(MeasureError, match="no sustained oscillation"):
        oscillation(t, ringing, STEP_S)
    jitter = 0.01 + 1e-12 * np.random.default_rng(3).standard_normal(t.size)
    with pytest.raises(MeasureError, match="no oscillation"):
        oscillation(t, jitter, STEP_S)
    with pytest.raises(MeasureError, match="no oscillation"):
        oscillation(t, np.full_like(t, 0.01), STEP_S)


def test_oscillation_unsettled_raises():
    t = uneven_time(60e-6, 2e-9, 10e-9)
    with pytest.raises(MeasureError, match="not settled"):
        oscillation(t, growing(t, growth=GROWTH / 3, limit=np.inf), STEP_S)


@pytest.mark.parametrize("end_cycles", [0.0, 0.35, 0.7])
def test_record_may_end_at_any_phase(end_cycles):
    # a settled swing under a slow wander of the mean, cut at any phase
    t = uneven_time(120e-6 + end_cycles / OSCILLATOR, 2e-9, 10e-9)
    envelope = 0.0257 * (1 - np.exp(-np.clip(t - STEP_S, 0, None) / 3e-6))
    v = envelope * np.sin(2 * math.pi * OSCILLATOR * t) + 0.0015 * np.sin(2 * math.pi * 30e3 * t)
    result = oscillation(t, v, STEP_S)
    assert result.amplitude_pp == pytest.approx(2 * 0.0257, rel=0.01)
    assert result.start_time - STEP_S == pytest.approx(3e-6 * math.log(10), rel=0.1)


def test_oscillation_rejects_garbage():
    t = uneven_time(60e-6, 2e-9, 10e-9)
    v = growing(t)
    with pytest.raises(MeasureError):
        oscillation(t, v, 70e-6)
    v[300] = np.nan
    with pytest.raises(MeasureError):
        oscillation(t, v, STEP_S)


# ------------------------------------------------------------------
# Period settling and amplitude
# ------------------------------------------------------------------

PERIOD_S = 1 / OSCILLATOR
DUTY     = 0.3
EDGE_S   = 20e-9
VDD      = 1.2


def slicer(periods, start=STEP_S + 0.3e-6):
    """Logic wave with rising edges a list of periods apart, high for the first 30% of each."""
    edges = start + np.concatenate(([0.0], np.cumsum(periods)))
    t = uneven_time(edges[-1] + 0.5 * PERIOD_S, 2e-9, 10e-9)
    high = np.zeros_like(t)
    for rise, length in zip(edges[:-1], periods):
        fall = rise + DUTY * length
        high = np.maximum(high, np.clip((t - rise) / EDGE_S + 0.5, 0, 1) * np.clip((fall - t) / EDGE_S + 0.5, 0, 1))
    return t, VDD * high, edges


def settled_after(count, wrong=None):
    periods = np.full(120, PERIOD_S) * (1 + 0.001 * np.sin(np.arange(120)))
    periods[:count] *= 1.03
    if wrong is not None:
        periods[wrong[0]] *= wrong[1]
    return periods


@pytest.mark.parametrize("count", [10, 20, 40])
def test_period_settling_known(count):
    t, osc, edges = slicer(settled_after(count))
    result = period_settling(t, osc, STEP_S)
    assert result.time == pytest.approx(edges[count] - STEP_S, abs=5e-9)
    assert result.period == pytest.approx(PERIOD_S, rel=2e-4)


@pytest.mark.parametrize("early, late", [(1.04, 0.99), (0.99, 1.04)])
def test_period_settling_takes_the_last_period_out_of_tolerance(early, late):
    periods = settled_after(0)
    periods[15] *= early
    periods[60] *= late
    t, osc, edges = slicer(periods)
    assert period_settling(t, osc, STEP_S).time == pytest.approx(edges[61] - STEP_S, abs=5e-9)


def test_period_settling_of_an_inverted_wave_follows_rising_edges():
    periods = settled_after(20)
    t, osc, edges = slicer(periods)
    shifted = period_settling(t, VDD - osc, STEP_S).time
    assert shifted == pytest.approx(edges[20] + DUTY * periods[20] - STEP_S, abs=5e-9)


def test_period_settling_rejects_garbage():
    t, osc, _ = slicer(settled_after(20))
    with pytest.raises(MeasureError, match="not settled"):
        period_settling(*slicer(settled_after(20, (110, 1.01)))[:2], STEP_S)
    with pytest.raises(MeasureError, match="no edges"):
        period_settling(t, np.full_like(t, VDD), STEP_S)
    with pytest.raises(MeasureError, match="no oscillation"):
        period_settling(*slicer(settled_after(0)[:6])[:2], STEP_S)
    with pytest.raises(MeasureError):
        period_settling(t, osc, t[-1] + 1e-6)
    osc[500] = np.nan
    with pytest.raises(MeasureError):
        period_settling(t, osc, STEP_S)


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_amplitude_of_a_difference(scale):
    t = uneven_time(60e-6, 2e-9, 10e-9)
    ring = scale * growing(t)
    common = 0.5 + 0.01 * (t > STEP_S)
    result = oscillation(t, (common + ring / 2) - (common - ring / 2), STEP_S)
    assert result.amplitude_pp == pytest.approx(scale * 2 * LIMIT_V, rel=1e-2)


# ------------------------------------------------------------------
# Trip band of a comparator
# ------------------------------------------------------------------

def hysteretic(t, v, low, high, delay=0.0):
    """Output of an ideal comparator that rises above high and falls below low, after a delay."""
    state, out = False, np.empty_like(v)
    for k, level in enumerate(v):
        if not state and level > high:
            state = True
        elif state and level < low:
            state = False
        out[k] = VDD if state else 0.0
    return np.interp(t - delay, t, out, left=0.0)


@pytest.mark.parametrize("low, high", [(-2e-3, 2e-3), (-1e-3, 4e-3), (0.0, 0.0)])
def test_trip_band_of_known_thresholds(low, high):
    t = uneven_time(60e-6, 0.5e-9, 2e-9)
    v = 0.025 * np.sin(2 * math.pi * 1e6 * t)
    result = trip_band(t, v, hysteretic(t, v, low, high), 2e-6)
    assert result.rising == pytest.approx(high, abs=0.2e-3)
    assert result.falling == pytest.approx(low, abs=0.2e-3)
    assert result.band == pytest.approx(high - low, abs=0.3e-3)


def test_trip_band_takes_the_delay_in():
    t = uneven_time(60e-6, 0.5e-9, 2e-9)
    amplitude, delay = 0.025, 20e-9
    v = amplitude * np.sin(2 * math.pi * 1e6 * t)
    slew_offset = amplitude * math.sin(2 * math.pi * 1e6 * delay)
    result = trip_band(t, v, hysteretic(t, v, -2e-3, 2e-3, delay), 2e-6)
    assert result.band == pytest.approx(4e-3 + 2 * slew_offset, abs=0.4e-3)


def test_trip_band_rejects_a_silent_output():
    t = uneven_time(60e-6, 0.5e-9, 2e-9)
    v = 0.025 * np.sin(2 * math.pi * 1e6 * t)
    with pytest.raises(MeasureError, match="no edges"):
        trip_band(t, v, np.zeros_like(t), 2e-6)
    with pytest.raises(MeasureError, match="needed"):
        slow = 0.025 * np.sin(2 * math.pi * 200e3 * t)
        trip_band(t, slow, hysteretic(t, slow, -2e-3, 2e-3), 2e-6)
    with pytest.raises(MeasureError):
        trip_band(t, v, hysteretic(t, v, -2e-3, 2e-3), t[-1] + 1e-6)


# ------------------------------------------------------------------
# Settled peaks
# ------------------------------------------------------------------

def test_settled_peaks_of_an_offset_sine():
    t = uneven_time(60e-6, 0.5e-9, 2e-9)
    v = 3e-3 + 0.025 * np.sin(2 * math.pi * 1e6 * t) * (1 - np.exp(-t / 5e-6))
    result = settled_peaks(t, v, 2e-6)
    assert result.high == pytest.approx(28e-3, abs=0.1e-3)
    assert result.low == pytest.approx(-22e-3, abs=0.1e-3)


def test_settled_peaks_need_cycles():
    t = uneven_time(60e-6, 0.5e-9, 2e-9)
    with pytest.raises(MeasureError, match="needed"):
        settled_peaks(t, 0.025 * np.sin(2 * math.pi * 200e3 * t), 2e-6)
