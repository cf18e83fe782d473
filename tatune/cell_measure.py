# ------------------------------------------------------------------
# cell_measure.py  Transconductance, lag and current limit of a cell
# ------------------------------------------------------------------
import numpy as np

from . import measure

REFERENCE_HZ = 1e3
PHASE_HZ     = 1e6
KNEE_SHARE   = 0.1
FLAT_SHARE   = 0.2
FLAT_SPAN    = 0.1


def transconductance(frequency, current, at=REFERENCE_HZ):
    """Real part of a 1 V differential drive's output current at one frequency."""
    frequency = measure._sweep(frequency, "frequency")
    current = measure._samples(current, frequency, "current")
    if not frequency[0] <= at <= frequency[-1]:
        raise measure.MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(np.log10(at), np.log10(frequency), np.real(current)))


def excess_phase(frequency, current, at=PHASE_HZ):
    """Phase lag in degrees at one frequency against the first point of the sweep."""
    frequency = measure._sweep(frequency, "frequency")
    current = measure._samples(current, frequency, "current")
    if not frequency[0] <= at <= frequency[-1]:
        raise measure.MeasureError(f"{at:g} Hz lies outside the sweep")
    if np.any(current == 0):
        raise measure.MeasureError("current is zero somewhere in the sweep, so it has no phase")
    phase = np.degrees(np.unwrap(np.angle(current)))
    return float(phase[0] - np.interp(np.log10(at), np.log10(frequency), phase))


def current_limit(drive, current):
    """Half the span between the knees at which the slope falls to a tenth of the slope at zero drive.

    Each side of zero drive must reach its knee and stay flat for a tenth of the
    sweep beyond it, so a sweep too short to reach the limit fails instead of
    reading its end points as the limit. Farther out the inputs leave their
    range, and the current may rise again there.
    """
    drive = measure._sweep(drive, "drive", minimum=11)
    current = measure._samples(current, drive, "current")
    if not drive[0] < 0 < drive[-1]:
        raise measure.MeasureError("the drive must sweep through zero")
    slope = np.gradient(current, drive)
    centre = np.interp(0.0, drive, slope)
    if centre == 0:
        raise measure.MeasureError("no transconductance at zero drive")

    share = slope / centre
    zero = int(np.searchsorted(drive, 0.0))
    above = np.flatnonzero(share[zero:] < KNEE_SHARE)
    below = np.flatnonzero(share[:zero] < KNEE_SHARE)
    if above.size == 0 or below.size == 0:
        raise measure.MeasureError("no knee on one side of zero drive")

    # a limit shows as a flat span past each knee, whatever the ends do
    span = max(2, int(FLAT_SPAN * drive.size))
    beyond_above = share[zero + above[0]:zero + above[0] + span]
    beyond_below = share[max(below[-1] - span + 1, 0):below[-1] + 1]
    if (beyond_above.size < span or beyond_below.size < span
            or np.any(np.abs(beyond_above) > FLAT_SHARE) or np.any(np.abs(beyond_below) > FLAT_SHARE)):
        raise measure.MeasureError("the output does not stay flat past a knee within the sweep: no current limit")
    return float(abs(current[zero + above[0]] - current[below[-1]]) / 2)
