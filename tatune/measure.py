# ------------------------------------------------------------------
# measure.py  Figures from simulated waveforms and responses
# ------------------------------------------------------------------
import math
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.ndimage import uniform_filter1d

HALF_POWER_DB    = 10 * math.log10(0.5)
EDGE_CLEARANCE   = 5.0
PEAKING_LIMIT_DB = 3.0
REFERENCE_SPAN   = 10.0
BAND_POINTS      = 5
SAMPLES_PER_TONE = 8
MINIMUM_CYCLES   = 8
SETTLE_LIMIT     = 0.05
AMPLITUDE_FLOOR  = 1e-3
START_FRACTION   = 0.9
MAXIMUM_GRID     = 2_000_000
SETTLED_SHARE    = 0.2
PERIOD_TOLERANCE = 0.005
RESONANCE_BAND   = 0.1
FIT_RESIDUAL     = 0.05
CYCLE_HARMONICS  = 4


class MeasureError(RuntimeError):
    pass


class Oscillation(NamedTuple):
    frequency: float
    amplitude_pp: float
    start_time: float


class PeriodSettling(NamedTuple):
    time: float
    period: float


class ResponsePoint(NamedTuple):
    gain_db: float
    phase_deg: float


# ------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------

def _sweep(values, name, minimum=2):
    x = np.asarray(values)
    if x.ndim != 1 or x.size < minimum:
        raise MeasureError(f"{name} needs at least {minimum} points in one dimension, got shape {x.shape}")
    if np.iscomplexobj(x) or not np.issubdtype(x.dtype, np.number):
        raise MeasureError(f"{name} must be real")
    x = x.astype(float)
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return x


def _samples(values, sweep, name):
    y = np.asarray(values)
    if y.shape != sweep.shape:
        raise MeasureError(f"{name} has shape {y.shape}, the sweep {sweep.shape}")
    if not np.issubdtype(y.dtype, np.number):
        raise MeasureError(f"{name} is not numeric")
    if not np.all(np.isfinite(y)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return y


def _time_record(t, v):
    """Time and value arrays, with repeated time points dropped."""
    t = np.asarray(t)
    if t.dtype.kind not in "iuf":
        raise MeasureError(f"time must be real numbers, got dtype {t.dtype}")
    t = t.astype(float)
    if t.ndim != 1 or t.size < 4:
        raise MeasureError(f"time needs at least 4 points in one dimension, got shape {np.shape(t)}")
    if not np.all(np.isfinite(t)):
        raise MeasureError("time holds NaN or infinite values")
    v = _samples(v, t, "waveform")
    if np.iscomplexobj(v):
        raise MeasureError("waveform must be real")
    steps = np.diff(t)
    if np.any(steps < 0):
        raise MeasureError("time is not monotonic")

    # ngspice can write a breakpoint twice; the later value is kept
    keep = np.append(steps > 0, True)
    return t[keep], v[keep].astype(float)


def _gain_db(freq, h):
    f = _sweep(freq, "frequency")
    if f[0] <= 0:
        raise MeasureError("frequency must be positive")
    magnitude = np.abs(_samples(h, f, "response"))
    if np.any(magnitude == 0):
        raise MeasureError("response is exactly zero at some frequency")
    return f, 20 * np.log10(magnitude / magnitude[0])


def _log_interpolate(f, db, target):
    return float(np.interp(np.log(target), np.log(f), db))


# ------------------------------------------------------------------
# Frequency responses
# ------------------------------------------------------------------

def edge_3db(freq, h):
    """Half-power frequency of a lowpass relative to its first point."""
    f, db = _gain_db(freq, h)

    below = np.flatnonzero(db < HALF_POWER_DB)
    if below.size == 0:
        raise MeasureError(
            f"response never falls 3 dB below its gain at {f[0]:.4g} Hz up to {f[-1]:.4g} Hz")
    k = below[0]
    peak = db[:k].max()
    if peak > PEAKING_LIMIT_DB:
        raise MeasureError(
            f"response rises {peak:.1f} dB above its gain at {f[0]:.4g} Hz, so that point is not in a passband")

    fraction = (HALF_POWER_DB - db[k - 1]) / (db[k] - db[k - 1])
    edge = math.exp(math.log(f[k - 1]) + fraction * (math.log(f[k]) - math.log(f[k - 1])))
    if edge < EDGE_CLEARANCE * f[0]:
        raise MeasureError(
            f"sweep starts at {f[0]:.4g} Hz, not well below the edge at {edge:.4g} Hz")
    return edge


def stopband_attenuation(freq, h, f_lo=2e6, f_hi=20e6):
    """Least attenuation in dB from f_lo to f_hi relative to the first point."""
    if not 0 < f_lo < f_hi:
        raise MeasureError(f"stopband {f_lo:.4g} to {f_hi:.4g} Hz is not a band")
    f, db = _gain_db(freq, h)

    # float sweeps may stop a hair short of a round band edge
    slack = 1e-6
    if f[0] > f_lo * (1 + slack) or f[-1] < f_hi * (1 - slack):
        raise MeasureError(
            f"sweep {f[0]:.4g} to {f[-1]:.4g} Hz does not cover the band {f_lo:.4g} to {f_hi:.4g} Hz")
    if f[0] > f_lo / REFERENCE_SPAN:
        raise MeasureError(
            f"sweep starts at {f[0]:.4g} Hz, too close to the band for a low-frequency reference")
    inside = (f > f_lo) & (f < f_hi)
    if np.count_nonzero(inside) < BAND_POINTS:
        raise MeasureError(
            f"only {np.count_nonzero(inside)} sweep points inside {f_lo:.4g} to {f_hi:.4g} Hz")

    band = np.concatenate(([_log_interpolate(f, db, f_lo)], db[inside], [_log_interpolate(f, db, f_hi)]))
    return float(-band.max())


def response_at(freq, h, target):
    """Gain in dB and phase in degrees of h at target, interpolated in log frequency.

    The phase is unwrapped from the first point of the sweep, so a lowpass
    reads past -180 degrees rather than folding back.
    """
    f = _sweep(freq, "frequency")
    if f[0] <= 0:
        raise MeasureError("frequency must be positive")
    if not (np.isfinite(target) and f[0] <= target <= f[-1]):
        raise MeasureError(f"{target:.4g} Hz lies outside the sweep {f[0]:.4g} to {f[-1]:.4g} Hz")
    h = _samples(h, f, "response").astype(complex)
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise MeasureError("response is exactly zero at some frequency")
    gain = _log_interpolate(f, 20 * np.log10(magnitude), target)
    phase = _log_interpolate(f, np.degrees(np.unwrap(np.angle(h))), target)
    return ResponsePoint(gain, phase)


# ------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------

def _uniform_window(t, v, f, t_start, periods, harmonics):
    """Whole periods of f from t_start, resampled onto a uniform grid."""
    t, v = _time_record(t, v)
    if not (np.isfinite(f) and f > 0):
        raise MeasureError(f"tone frequency {f} is not positive")
    if not t[0] <= t_start < t[-1]:
        raise MeasureError(f"window start {t_start:.4g} s lies outside the record {t[0]:.4g} to {t[-1]:.4g} s")

    available = math.floor((t[-1] - t_start) * f + 1e-9)
    if periods is None:
        periods = available
    if periods < 1 or periods > available:
        raise MeasureError(
            f"record from {t_start:.4g} s holds {available} whole periods of {f:.4g} Hz, {max(periods, 1)} needed")

    end = t_start + periods / f
    inside = np.count_nonzero((t >= t_start) & (t <= end))
    if inside < SAMPLES_PER_TONE * harmonics * periods:
        raise MeasureError(
            f"{inside} samples in {periods} periods of {f:.4g} Hz are too few for harmonic {harmonics}")

    per_period = max(64, 8 * harmonics)
    grid = t_start + np.arange(periods * per_period) / (per_period * f)
    return grid, CubicSpline(t, v)(grid), periods


def tone_amplitude(t, v, f, t_start):
    """Peak amplitude of the tone at f by a least-squares sine fit."""
    grid, y, _ = _uniform_window(t, v, f, t_start, None, 1)
    phase = 2 * np.pi * f * (grid - grid[0])
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones_like(phase)))
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1]))


def tone_gain_db(t, vin, vout, f, t_start):
    """Gain in dB of the tone at f from vin to vout."""
    amplitude_in = tone_amplitude(t, vin, f, t_start)
    if amplitude_in <= 1e-9 * np.max(np.abs(vin)):
        raise MeasureError(f"no tone at {f:.4g} Hz on the input")
    amplitude_out = tone_amplitude(t, vout, f, t_start)
    if amplitude_out == 0:
        raise MeasureError(f"no tone at {f:.4g} Hz on the output")
    return 20 * math.log10(amplitude_out / amplitude_in)


def _spectrum(t, v, f0, t_start, periods, count):
    if int(count) != count or count < 1:
        raise MeasureError(f"harmonic count {count} is not a positive integer")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"period count {periods} is not a positive integer")
    count, periods = int(count), int(periods)

    # the window holds whole periods, so every harmonic falls on a bin
    grid, y, _ = _uniform_window(t, v, f0, t_start, periods, count)
    spectrum = np.fft.rfft(y) / grid.size
    bins = spectrum[np.arange(count + 1) * periods].copy()
    bins[1:] *= 2
    return bins, y


def harmonics(t, v, f0, t_start, periods, count):
    """Complex peak amplitudes of harmonics 0 to count of f0."""
    return _spectrum(t, v, f0, t_start, periods, count)[0]


def hd3_dbc(t, v, f0, t_start, periods):
    """Third harmonic in dBc of the tone at f0."""
    bins, y = _spectrum(t, v, f0, t_start, periods, 3)
    alternating = np.mean((y - y.mean()) ** 2)
    fundamental = abs(bins[1])
    if fundamental == 0 or fundamental ** 2 / 2 < 0.5 * alternating:
        raise MeasureError(f"no dominant tone at {f0:.4g} Hz in the window")
    if bins[3] == 0:
        raise MeasureError(f"third harmonic of {f0:.4g} Hz is exactly zero")
    return 20 * math.log10(abs(bins[3]) / fundamental)


class Intermodulation(NamedTuple):
    tone_low: float
    tone_high: float
    product_low: float
    product_high: float
    low_dbc: float
    high_dbc: float
    worst_dbc: float


def intermodulation(t, v, f_low, f_high, t_start):
    """Third-order products 2 f_low - f_high and 2 f_high - f_low against their nearer tone.

    Amplitudes are peak values from one period of the tone spacing, whose
    harmonics hold both tones and both products.
    """
    if not (np.isfinite(f_low) and np.isfinite(f_high) and 0 < f_low < f_high):
        raise MeasureError(f"tones at {f_low:.4g} and {f_high:.4g} Hz are not two positive frequencies in order")
    spacing = f_high - f_low
    low_index = round(f_low / spacing)
    if low_index < 2 or abs(low_index * spacing - f_low) > 1e-6 * f_low:
        raise MeasureError(
            f"{f_low:.4g} Hz is not a multiple of the spacing {spacing:.4g} Hz above it, "
            "so no window holds whole periods of both tones and both products")

    # every third-order product of the tones lies below the third harmonic of the upper tone
    count = 3 * (low_index + 1)
    bins, y = _spectrum(t, v, spacing, t_start, 1, count)
    tone_low, tone_high = abs(bins[low_index]), abs(bins[low_index + 1])
    product_low, product_high = abs(bins[low_index - 1]), abs(bins[low_index + 2])

    alternating = np.mean((y - y.mean()) ** 2)
    if min(tone_low, tone_high) == 0 or (tone_low ** 2 + tone_high ** 2) / 2 < 0.5 * alternating:
        raise MeasureError(f"no two dominant tones at {f_low:.4g} and {f_high:.4g} Hz in the window")
    if product_low == 0 or product_high == 0:
        raise MeasureError("a third-order product is exactly zero")
    low_dbc = 20 * math.log10(product_low / tone_low)
    high_dbc = 20 * math.log10(product_high / tone_high)
    return Intermodulation(float(tone_low), float(tone_high), float(product_low), float(product_high),
                           low_dbc, high_dbc, max(low_dbc, high_dbc))


def least_over_cycles(t, v, f, t_start):
    """Least value and its time over every whole period of f from t_start, on 64 points a period."""
    grid, y, _ = _uniform_window(t, v, f, t_start, None, CYCLE_HARMONICS)
    return float(y.min()), float(grid[y.argmin()])


# ------------------------------------------------------------------
# Oscillation
# ------------------------------------------------------------------

def _rising_crossings(grid, x):
    k = np.flatnonzero((x[:-1] < 0) & (x[1:] >= 0))
    return grid[k] - x[k] * (grid[k + 1] - grid[k]) / (x[k + 1] - x[k])


def _after(t, v, t_from, name):
    """Record from t_from on, resampled onto a uniform grid."""
    t, v = _time_record(t, v)
    if not t[0] <= t_from < t[-1]:
        raise MeasureError(f"{name} {t_from:.4g} s lies outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    step = float(np.median(np.diff(t[t >= t_from]))) if np.count_nonzero(t >= t_from) > 1 else 0.0
    step = max(step, (t[-1] - t_from) / MAXIMUM_GRID)
    grid = np.arange(t_from, t[-1], step)
    return t, grid, np.interp(grid, t, v), step


def _detrended(grid, y, period, step):
    """A running mean over one period removes drift and the step's level."""
    width = max(int(round(period / step)), 1)
    return y - uniform_filter1d(y, width, mode="nearest")


def _cycles(grid, x):
    """Rising crossings, and the time and peak-to-peak swing of each whole cycle between them."""
    crossings = _rising_crossings(grid, x)
    stamps, swings = [], []
    bounds = np.searchsorted(grid, crossings)
    for begin, end in zip(bounds[:-1], bounds[1:]):
        if end - begin < 2:
            stamps.append(np.nan)
            swings.append(np.nan)
            continue
        segment, times = x[begin:end], grid[begin:end]
        swings.append(segment.max() - segment.min())
        stamps.append(0.5 * (times[segment.argmax()] + times[segment.argmin()]))
    return crossings, np.array(stamps), np.array(swings)


def oscillation(t, v, t_step):
    """Frequency, peak-to-peak amplitude and 90% start time of an oscillation."""
    t, grid, y, step = _after(t, v, t_step, "step time")

    record = t[-1] - t[0]
    tail = grid >= t[-1] - 0.4 * record
    crude = _rising_crossings(grid[tail], y[tail] - y[tail].mean())
    if crude.size < MINIMUM_CYCLES + 1:
        raise MeasureError(
            f"{max(crude.size - 1, 0)} cycles in the last 40% of the record, {MINIMUM_CYCLES} needed: no oscillation")
    period = (crude[-1] - crude[0]) / (crude.size - 1)
    x = _detrended(grid, y, period, step)

    crossings, stamps, swings = _cycles(grid, x)
    late = crossings[crossings >= t[-1] - 0.4 * record]
    if late.size < MINIMUM_CYCLES + 1:
        raise MeasureError(
            f"{max(late.size - 1, 0)} cycles in the last 40% of the record, {MINIMUM_CYCLES} needed: no oscillation")
    frequency = (late.size - 1) / (late[-1] - late[0])

    # the running mean is lopsided within half a period of either end of the grid
    clear = (crossings[:-1] >= grid[0] + period / 2) & (crossings[1:] <= grid[-1] - period / 2)
    whole = np.isfinite(swings) & clear
    stamps, swings = stamps[whole], swings[whole]

    final = stamps >= t[-1] - SETTLED_SHARE * record
    if np.count_nonzero(final) < 2:
        raise MeasureError("fewer than 2 whole cycles in the last 20% of the record")
    amplitude = float(swings[final].mean())
    if amplitude < AMPLITUDE_FLOOR * np.max(np.abs(y)):
        raise MeasureError(f"final swing of {amplitude:.3g} is negligible against the signal level: no oscillation")
    slope = np.polyfit(stamps[final], swings[final], 1)[0]
    growth = slope * SETTLED_SHARE * record / amplitude
    if growth > SETTLE_LIMIT:
        raise MeasureError(
            f"envelope still grows {100 * growth:.1f}% over the last 20% of the record: not settled")
    if growth < -SETTLE_LIMIT:
        raise MeasureError(
            f"envelope decays {-100 * growth:.1f}% over the last 20% of the record: no sustained oscillation")

    threshold = START_FRACTION * amplitude
    low = np.flatnonzero(swings < threshold)
    if low.size == 0:
        return Oscillation(float(frequency), amplitude, float(stamps[0]))
    k = low[-1]
    if k == swings.size - 1:
        raise MeasureError("envelope ends below 90% of its final amplitude")
    fraction = (threshold - swings[k]) / (swings[k + 1] - swings[k])
    start = stamps[k] + fraction * (stamps[k + 1] - stamps[k])
    return Oscillation(float(frequency), amplitude, float(start))


def period_settling(t, v, t_step, tolerance=PERIOD_TOLERANCE):
    """Time from t_step after which every period of a logic signal lies within tolerance of its settled period."""
    t, v = _time_record(t, v)
    if not t[0] <= t_step < t[-1]:
        raise MeasureError(f"step time {t_step:.4g} s lies outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    after = t >= t_step
    low, high = v[after].min(), v[after].max()
    if high <= low:
        raise MeasureError("signal is constant after the step: no edges to time")
    edges = _rising_crossings(t[after], v[after] - 0.5 * (low + high))
    periods = np.diff(edges)

    record = t[-1] - t[0]
    final = edges[:-1] >= t[-1] - SETTLED_SHARE * record
    if np.count_nonzero(final) < MINIMUM_CYCLES:
        raise MeasureError(
            f"{np.count_nonzero(final)} periods in the last 20% of the record, {MINIMUM_CYCLES} needed: no oscillation")
    settled = float(periods[final].mean())
    off = np.abs(periods / settled - 1) > tolerance
    if np.any(off[final]):
        raise MeasureError(
            f"periods in the last 20% of the record run from {periods[final].min():.5g} to "
            f"{periods[final].max():.5g} s, beyond {100 * tolerance:g}% of their mean: not settled")
    outside = np.flatnonzero(off)
    settle = edges[outside[-1] + 1] if outside.size else edges[0]
    return PeriodSettling(float(settle - t_step), settled)


class TripBand(NamedTuple):
    rising: float
    falling: float
    band: float


def trip_band(t, v_in, v_logic, t_step, share=SETTLED_SHARE, minimum=MINIMUM_CYCLES):
    """Input levels at which a comparator's output rises and falls, over the last share of the record.

    The band (rising level minus falling level) is the hysteresis together with
    the comparator's delay at the input's slew; a negative band means the
    output switches before the input turns, which no hysteresis gives.
    """
    _, v_logic = _time_record(t, v_logic)
    t, v_in = _time_record(t, v_in)
    if not t[0] <= t_step < t[-1]:
        raise MeasureError(f"step time {t_step:.4g} s lies outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    record = t[-1] - t[0]
    final = t >= t[-1] - share * record
    low, high = v_logic[final].min(), v_logic[final].max()
    if high <= low:
        raise MeasureError(f"logic signal is constant in the last {100 * share:g}% of the record: no edges")
    mid = v_logic[final] - 0.5 * (low + high)
    up = _rising_crossings(t[final], mid)
    down = _rising_crossings(t[final], -mid)
    if min(up.size, down.size) < minimum:
        raise MeasureError(
            f"{up.size} rising and {down.size} falling edges in the last {100 * share:g}% of the record, "
            f"{minimum} of each needed")
    rising = float(np.interp(up, t, v_in).mean())
    falling = float(np.interp(down, t, v_in).mean())
    return TripBand(rising, falling, rising - falling)


class Peaks(NamedTuple):
    high: float
    low: float


def settled_peaks(t, v, t_step, share=SETTLED_SHARE, minimum=MINIMUM_CYCLES):
    """Mean of the cycle maxima and of the cycle minima over the last share of the record."""
    t, grid, y, _ = _after(t, v, t_step, "step time")
    final = grid >= t[-1] - share * (t[-1] - t[0])
    grid, y = grid[final], y[final]
    bounds = np.searchsorted(grid, _rising_crossings(grid, y - y.mean()))
    if bounds.size < minimum + 1:
        raise MeasureError(
            f"{max(bounds.size - 1, 0)} cycles in the last {100 * share:g}% of the record, {minimum} needed")
    highs = [y[begin:end].max() for begin, end in zip(bounds[:-1], bounds[1:])]
    lows = [y[begin:end].min() for begin, end in zip(bounds[:-1], bounds[1:])]
    return Peaks(float(np.mean(highs)), float(np.mean(lows)))


# ------------------------------------------------------------------
# Resonance of a linearised oscillator
# ------------------------------------------------------------------

class Resonance(NamedTuple):
    growth: float
    frequency: float


def resonance_growth(freq, h, f_lo, f_hi, band=RESONANCE_BAND):
    """Real part (1/s) and frequency of the complex pole pair behind the largest peak of h in f_lo to f_hi.

    A second-order section (b1 s + b0) / (s^2 + a1 s + a0) is fitted to h within
    BAND of the peak by Levy's linear least squares. A positive real part is a
    pole pair in the right half-plane, whose envelope grows at that rate.
    """
    f = _sweep(freq, "frequency", minimum=8)
    h = _samples(h, f, "response").astype(complex)
    if not 0 < f_lo < f_hi:
        raise MeasureError(f"search band {f_lo:.4g} to {f_hi:.4g} Hz is not a band")
    inside = (f >= f_lo) & (f <= f_hi)
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"only {np.count_nonzero(inside)} sweep points inside {f_lo:.4g} to {f_hi:.4g} Hz")
    peak = f[inside][np.argmax(np.abs(h[inside]))]
    if peak in (f[inside][0], f[inside][-1]):
        raise MeasureError(f"response has no peak inside {f_lo:.4g} to {f_hi:.4g} Hz")

    near = (f >= peak * (1 - band)) & (f <= peak * (1 + band))
    if np.count_nonzero(near) < 8:
        raise MeasureError(f"only {np.count_nonzero(near)} sweep points within {band:.0%} of the peak at {peak:.4g} Hz")

    # frequencies in units of the peak keep the fit well conditioned
    scale = 2 * np.pi * peak
    s = 1j * 2 * np.pi * f[near] / scale
    x = h[near]
    columns = np.column_stack((-x * s, -x, s, np.ones_like(s)))
    matrix = np.vstack((columns.real, columns.imag))
    right = np.concatenate(((x * s * s).real, (x * s * s).imag))
    (a1, a0, b1, b0), *_ = np.linalg.lstsq(matrix, right, rcond=None)

    fitted = (b1 * s + b0) / (s * s + a1 * s + a0)
    residual = np.linalg.norm(fitted - x) / np.linalg.norm(x)
    if not residual < FIT_RESIDUAL:
        raise MeasureError(f"second-order fit leaves {residual:.1%} of the response near {peak:.4g} Hz: no single resonance")
    poles = np.roots([1.0, a1, a0])
    if np.all(np.abs(poles.imag) < 1e-9):
        raise MeasureError(f"the fit near {peak:.4g} Hz has two real poles: no resonance")
    pole = poles[np.argmax(poles.imag)] * scale
    return Resonance(float(pole.real), float(pole.imag / (2 * np.pi)))
