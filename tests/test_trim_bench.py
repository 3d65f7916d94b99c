import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402
import trim  # noqa: E402


def sweep(points):
    return [f"tuning 5 {vtune:.4f} {mhz:.4f}" for vtune, mhz in points] + ["finished"]


def test_tuning_points_are_read():
    assert trim.tuning(sweep([(0.3, 2540.0), (1.5, 2280.0)])) == [(0.3, 2540.0), (1.5, 2280.0)]


def test_tuning_without_points_fails():
    with pytest.raises(ValueError, match="no points"):
        trim.tuning(["table 0 2600 2300", "finished"])


def test_coverage_needs_both_band_edges():
    assert trim.coverage([(0.3, 2490.0), (0.9, 2440.0), (1.5, 2395.0)]) == (2490.0, 2395.0, True)
    assert trim.coverage([(0.3, 2480.0), (1.5, 2300.0)])[2] is False
    assert trim.coverage([(0.3, 2600.0), (1.5, 2410.0)])[2] is False


def test_coverage_takes_the_extremes_in_either_order():
    points = [(0.3, 2395.0), (0.9, 2440.0), (1.5, 2490.0)]
    assert trim.coverage(points) == (2490.0, 2395.0, True)
    assert trim.coverage(list(reversed(points))) == (2490.0, 2395.0, True)


def test_monotonic_band():
    rows = logic.placed(6, 2555.0, 2300.0)
    assert trim.monotonic(rows)


def test_band_with_short_bit_3_is_not_monotonic():
    assert not trim.monotonic(logic.placed(5, 2555.0, 2300.0, weights=(1, 2, 4, 4)))


def test_a_step_up_at_one_end_only_is_not_monotonic():
    rows = logic.placed(6, 2555.0, 2300.0)
    code, low, high = rows[9]
    rows[9] = (code, low, rows[8][2] + 1.0)
    assert not trim.monotonic(rows)
