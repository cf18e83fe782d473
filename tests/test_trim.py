# ------------------------------------------------------------------
# test_trim.py  Bracketed search of the tuning voltage
# ------------------------------------------------------------------
import math

import pytest

from tatune.trim import TrimError, search

TARGET_HZ = 770.7e3


def replica_edge(vtune):
    """Edge of a replica section, rising with the tuning voltage."""
    return 1.5e6 * (vtune - 0.3) ** 1.2


ROOT_V = 0.3 + (TARGET_HZ / 1.5e6) ** (1 / 1.2)


def test_rising_measure_converges():
    x, evaluations = search(replica_edge, 0.55, 1.15, TARGET_HZ)
    assert replica_edge(x) == pytest.approx(TARGET_HZ, rel=1e-3)
    assert x == pytest.approx(ROOT_V, rel=2e-3)
    assert evaluations <= 8


def test_falling_measure_converges():
    x, _ = search(lambda v: 2.0e6 - replica_edge(v), 0.55, 1.15, 2.0e6 - TARGET_HZ)
    assert x == pytest.approx(ROOT_V, rel=2e-3)


def test_evaluations_counted():
    calls = []

    def counted(v):
        calls.append(v)
        return replica_edge(v)

    _, evaluations = search(counted, 0.55, 1.15, TARGET_HZ)
    assert evaluations == len(calls)
    assert calls[:2] == [0.55, 1.15]


@pytest.mark.parametrize("target", [5e6, 1e3])
def test_target_out_of_range_raises(target):
    with pytest.raises(TrimError, match="not bracketed"):
        search(replica_edge, 0.55, 1.15, target)


def test_result_at_bound_raises():
    with pytest.raises(TrimError, match="within"):
        search(replica_edge, 0.55, 1.15, replica_edge(1.15) * (1 - 1e-4), rel_tol=1e-3)


def test_step_limit_raises():
    def step(v):
        return 1.0 if v > 0.8 else 0.0

    with pytest.raises(TrimError, match="no convergence in 12 steps"):
        search(step, 0.55, 1.15, 0.5, max_steps=12)


def test_nan_measure_raises():
    with pytest.raises(TrimError, match="nan"):
        search(lambda v: math.nan, 0.55, 1.15, TARGET_HZ)


def test_empty_range_raises():
    with pytest.raises(TrimError, match="empty"):
        search(replica_edge, 1.15, 0.55, TARGET_HZ)
