# ------------------------------------------------------------------
# corners.py  Worst corner of a figure
# ------------------------------------------------------------------
import math
import numbers

SENSES = ("max", "min")


class CornerError(RuntimeError):
    pass


def worst(values, sense):
    """Corner and value nearest the limit: largest for a max row, smallest for a min row."""
    if sense not in SENSES:
        raise CornerError(f"sense must be 'max' or 'min', got {sense!r}")
    if not values:
        raise CornerError("no corner values given")
    for corner, value in values.items():
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
            raise CornerError(f"corner {corner} has no valid figure ({value!r})")

    pick = max if sense == "max" else min
    corner = pick(values, key=values.get)
    return corner, values[corner]
