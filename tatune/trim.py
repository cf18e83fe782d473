# ------------------------------------------------------------------
# trim.py  Bisection search of a tuning voltage
# ------------------------------------------------------------------
import math


class TrimError(RuntimeError):
    pass


def _evaluate(measure, x):
    value = measure(x)
    if not math.isfinite(value):
        raise TrimError(f"measure returned {value} at {x:.6g}")
    return value


def search(measure, lo, hi, target, rel_tol=1e-3, max_steps=40):
    """x in [lo, hi] with measure(x) == target for a monotonic measure; returns x and evaluations."""
    if not (math.isfinite(lo) and math.isfinite(hi) and lo < hi):
        raise TrimError(f"search range {lo} to {hi} is empty")
    if not math.isfinite(target):
        raise TrimError(f"target {target} is not finite")
    if not rel_tol > 0 or max_steps < 1:
        raise TrimError("tolerance and step count must be positive")

    # both bounds first, so a target out of reach fails at once
    value_lo = _evaluate(measure, lo)
    value_hi = _evaluate(measure, hi)
    evaluations = 2
    if not min(value_lo, value_hi) <= target <= max(value_lo, value_hi):
        raise TrimError(
            f"target {target:.6g} not bracketed: measure is {value_lo:.6g} at {lo:.6g} and {value_hi:.6g} at {hi:.6g}")
    rising = value_hi > value_lo

    tolerance = rel_tol * abs(target) if target != 0 else rel_tol * abs(value_hi - value_lo)
    margin = rel_tol * (hi - lo)
    low, high = lo, hi
    for _ in range(max_steps):
        x = 0.5 * (low + high)
        value = _evaluate(measure, x)
        evaluations += 1

        if abs(value - target) <= tolerance:
            if x - lo <= margin or hi - x <= margin:
                raise TrimError(f"search ends at {x:.6g}, within {rel_tol:g} of the range {lo:.6g} to {hi:.6g}")
            return x, evaluations

        if (value < target) == rising:
            low = x
        else:
            high = x

    raise TrimError(f"no convergence in {max_steps} steps; last bracket {low:.6g} to {high:.6g}")
