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


def trim_lines(first_error, last_error):
    """Windows of a trim on a known band: code 8 and code 6 at 1.5 V, then code 6 at 0.3 V."""
    rows = logic.placed(6, 2555.0, 2300.0)
    return rows, [
        "window 1 at BAND 8 VTSEL 10: gates 20.50 mV from VB, "
        f"{rows[8][2] + first_error:.3f} MHz",
        f"window 2 at BAND 6 VTSEL 10: gates 14.00 mV from VB, {rows[6][2] - 0.5:.3f} MHz",
        "FAILED at reference cycle 1: an unrelated line",
        f"window 3 at BAND 6 VTSEL 01: gates -22.00 mV from VB, {rows[6][1] + last_error:.3f} MHz",
        "finished",
    ]


def test_window_readings_against_the_settled_band():
    rows, lines = trim_lines(-1.8, 1.2)
    readings = trim.window_readings(lines, rows)
    assert [(window, code, vtune) for window, code, vtune, *_ in readings] == [(1, 8, 1.5), (2, 6, 1.5), (3, 6, 0.3)]
    assert [offset for _, _, _, offset, _, _ in readings] == [20.5, 14.0, -22.0]
    assert [error for *_, error in readings] == pytest.approx([-1.8, -0.5, 1.2], abs=1e-3)


def test_worst_reading_in_either_order():
    rows, lines = trim_lines(-1.8, 1.2)
    assert trim.worst_reading(trim.window_readings(lines, rows))[5] == pytest.approx(-1.8, abs=1e-3)
    rows, lines = trim_lines(-1.2, 1.8)
    assert trim.worst_reading(trim.window_readings(lines, rows))[5] == pytest.approx(1.8, abs=1e-3)
    rows, lines = trim_lines(-1.8, 1.2)
    assert trim.worst_reading(trim.window_readings(lines[::-1], rows))[5] == pytest.approx(-1.8, abs=1e-3)


def test_trim_without_windows_fails():
    rows, _ = trim_lines(0.0, 0.0)
    with pytest.raises(ValueError, match="no windows"):
        trim.window_readings(["code = 6", "finished"], rows)


def test_garbled_window_line_fails():
    rows, lines = trim_lines(0.0, 0.0)
    lines[0] = "window 1 at BAND 8 VTSEL 10: gates twenty mV from VB, 2600.000 MHz"
    with pytest.raises(ValueError, match="unreadable window"):
        trim.window_readings(lines, rows)


def test_readings_the_strict_way_pass_and_the_lenient_way_fail():
    rows, lines = trim_lines(-1.8, 1.2)
    assert trim.lenient_readings(trim.window_readings(lines, rows)) == []
    rows, lines = trim_lines(0.4, -0.9)
    lenient = trim.lenient_readings(trim.window_readings(lines, rows))
    assert [(window, error) for window, _, _, _, _, error in lenient] == [(3, pytest.approx(-0.9, abs=1e-3))]
    rows, lines = trim_lines(0.6, -0.3)
    assert [window for window, *_ in trim.lenient_readings(trim.window_readings(lines, rows))] == [1]
