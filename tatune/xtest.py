# ------------------------------------------------------------------
# xtest.py  Block bench of the split test-mode transconductor
# ------------------------------------------------------------------
import sys

from . import measure, trim
from .cell_measure import current_limit, excess_phase, transconductance
from .raw import RawFileError, read_traces
from .run import BenchError, Run

SHIFT          = 25e-3
FOLLOWERS      = tuple(f"headroom_m{k}{half}{side}" for k in (1, 2) for half in "ab" for side in "pn")
AC_NAMES       = ["i(vgp)", "i(vgn)", "i(vopa)", "i(vona)", "i(vopb)", "i(vonb)"]
DC_NAMES       = ["v(sig)", "i(vopa)", "i(vona)", "i(vopb)", "i(vonb)"]


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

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
