# ------------------------------------------------------------------
# trim.py  Bracketed search of a tuning voltage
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

    # Illinois false position: the bracket is kept as in bisection, and the
    # end that stays put has its value halved, so a smooth edge converges in
    # a few filter runs rather than a dozen.
    tolerance = rel_tol * abs(target) if target != 0 else rel_tol * abs(value_hi - value_lo)
    margin = rel_tol * (hi - lo)
    low, high = lo, hi
    error_low, error_high = value_lo - target, value_hi - target
    kept = 0
    for _ in range(max_steps):
        x = low if error_low == error_high else (low * error_high - high * error_low) / (error_high - error_low)
        value = _evaluate(measure, x)
        evaluations += 1
        error = value - target

        if abs(error) <= tolerance:
            if x - lo <= margin or hi - x <= margin:
                raise TrimError(f"search ends at {x:.6g}, within {rel_tol:g} of the range {lo:.6g} to {hi:.6g}")
            return x, evaluations

        if (error < 0) == (error_low < 0):
            low, error_low = x, error
            if kept == -1:
                error_high /= 2
            kept = -1
        else:
            high, error_high = x, error
            if kept == 1:
                error_low /= 2
            kept = 1

    raise TrimError(f"no convergence in {max_steps} steps; last bracket {low:.6g} to {high:.6g}")
