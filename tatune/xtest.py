# ------------------------------------------------------------------
# xtest.py  Block bench of the split test-mode transconductor
# ------------------------------------------------------------------
import sys

import numpy as np

from . import measure, trim
from .bench import BenchError, Run
from .raw import RawFileError, read_traces

REFERENCE_HZ   = 1e3
PHASE_HZ       = 1e6
KNEE_SHARE     = 0.1
FLAT_SHARE     = 0.2
FLAT_SPAN      = 0.1
SHIFT          = 25e-3
FOLLOWERS      = tuple(f"headroom_m{k}{half}{side}" for k in (1, 2) for half in "ab" for side in "pn")
AC_NAMES       = ["i(vgp)", "i(vgn)", "i(vopa)", "i(vona)", "i(vopb)", "i(vonb)"]
DC_NAMES       = ["v(sig)", "i(vopa)", "i(vona)", "i(vopb)", "i(vonb)"]


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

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


def clip_point(limit, transconductance):
    """Input at which a hard limiter of this transconductance reaches the limit."""
    if not transconductance > 0:
        raise measure.MeasureError(f"transconductance {transconductance:.3g} S: the clipped half lost its polarity")
    return limit / transconductance


def least(figures, names):
    """Smallest of the named figures; every one must be present."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)}")
    return min(figures[name] for name in names)


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

def differential(data, positive, negative):
    return (data[positive] - data[negative]) / 2


def halves(run, raw):
    """Frequency, G and the differential output current of each half."""
    data = run.traces(raw, AC_NAMES)
    unit = differential(data, "i(vgp)", "i(vgn)")
    clipped = differential(data, "i(vopa)", "i(vona)")
    linear = differential(data, "i(vopb)", "i(vonb)")
    return data["frequency"], unit, clipped, linear


def xtest(run):
    vtune = run.tune()

    # shifted common modes first, since both runs write the same raw files
    run.simulate("xtest", {"vtune": vtune, "shift": SHIFT}, tag="xtest_shifted")
    (run.folder / "xtest_ac.raw").replace(run.folder / "xtest_shifted_ac.raw")
    frequency, unit, clipped, linear = halves(run, "xtest_shifted_ac.raw")
    shifted = transconductance(frequency, clipped + linear) / transconductance(frequency, unit)

    figures = run.simulate("xtest", {"vtune": vtune, "shift": 0})
    headroom = least(figures, FOLLOWERS)
    frequency, unit, clipped, linear = halves(run, "xtest_ac.raw")
    total = clipped + linear
    g = transconductance(frequency, unit)
    if g <= 0:
        raise BenchError(f"gm_cell reads {g * 1e6:.3g} uS: no G to compare with")
    gm_clip = transconductance(frequency, clipped)
    gm_linear = -transconductance(frequency, linear)
    gm_sum = transconductance(frequency, total)

    sweep = read_traces(run.folder / "xtest_dc.raw", DC_NAMES, sweep=False)
    drive = sweep["v(sig)"]
    limit_clip = current_limit(drive, differential(sweep, "i(vopa)", "i(vona)"))
    limit_linear = current_limit(drive, differential(sweep, "i(vopb)", "i(vonb)"))

    print(f"g_us = {g * 1e6:.3f}")
    print(f"gm_clip_us = {gm_clip * 1e6:.3f}")
    print(f"gm_clip_g = {gm_clip / g:.4f}")
    print(f"gm_linear_us = {gm_linear * 1e6:.3f}")
    print(f"gm_linear_g = {gm_linear / g:.4f}")
    print(f"gm_sum_us = {gm_sum * 1e6:.3f}")
    print(f"gm_sum_g = {gm_sum / g:.4f}")
    print(f"gm_sum_shifted_g = {shifted:.4f}")
    print(f"limit_clip_ua = {limit_clip * 1e6:.4f}")
    print(f"limit_linear_ua = {limit_linear * 1e6:.4f}")
    print(f"limit_ratio = {limit_linear / limit_clip:.3f}")
    print(f"clip_mv = {clip_point(limit_clip, gm_clip) * 1e3:.2f}")
    print(f"excess_deg = {excess_phase(frequency, total):.3f}")
    print(f"follower_headroom_mv = {headroom * 1e3:.1f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m tatune.xtest", file=sys.stderr)
        return 2
    try:
        xtest(Run())
    except (BenchError, measure.MeasureError, trim.TrimError, RawFileError, RuntimeError) as error:
        print(f"xtest: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
