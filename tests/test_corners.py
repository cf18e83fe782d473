# ------------------------------------------------------------------
# test_corners.py  Worst-corner picker
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from tatune.corners import CornerError, worst


@pytest.mark.parametrize("values", [
    {"tt": 1.2, "ss_hot": 3.4, "ff_cold": -0.5},
    {"ff_cold": -0.5, "ss_hot": 3.4, "tt": 1.2},
])
def test_max_row_takes_largest(values):
    assert worst(values, "max") == ("ss_hot", 3.4)


@pytest.mark.parametrize("values", [
    {"tt": 22.1, "ss_cold": 20.3, "ff_hot": 24.8},
    {"ff_hot": 24.8, "ss_cold": 20.3, "tt": 22.1},
])
def test_min_row_takes_smallest(values):
    assert worst(values, "min") == ("ss_cold", 20.3)


def test_two_corners_both_orders():
    assert worst({"a": 1.0, "b": 2.0}, "max") == ("b", 2.0)
    assert worst({"b": 2.0, "a": 1.0}, "max") == ("b", 2.0)
    assert worst({"a": 1.0, "b": 2.0}, "min") == ("a", 1.0)
    assert worst({"b": 2.0, "a": 1.0}, "min") == ("a", 1.0)


def test_numpy_values():
    assert worst({"tt": np.float64(1.0), "ss_hot": np.float32(2.0)}, "max")[0] == "ss_hot"


def test_empty_raises():
    with pytest.raises(CornerError, match="no corner"):
        worst({}, "max")


@pytest.mark.parametrize("bad", [math.nan, np.nan, math.inf, None, "1.0"])
def test_invalid_value_raises(bad):
    with pytest.raises(CornerError, match="ss_hot"):
        worst({"tt": 1.0, "ss_hot": bad, "ff_cold": 2.0}, "max")


def test_unknown_sense_raises():
    with pytest.raises(CornerError, match="sense"):
        worst({"tt": 1.0}, "largest")
