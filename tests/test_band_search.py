import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import band_search  # noqa: E402
import tuning  # noqa: E402


def table(top_mhz, step_mhz=33.0):
    """Band falling by step_mhz per code from top_mhz at code 0."""
    return lambda code: top_mhz - step_mhz * code


# guards of these cases, apart from the product's own
TARGET = 2494.0
CEILING = 2390.0


def counted(measure):
    calls = []

    def wrapped(code):
        calls.append(code)
        return measure(code)

    return wrapped, calls


# search

def test_linear_table_gives_code_6():
    measure, calls = counted(table(2700.0))
    code, visited = band_search.edge_search(measure, TARGET)
    assert code == 6
    assert [trial for trial, _ in visited] == calls == [8, 4, 6, 7]


def test_whole_band_above_target_gives_code_15():
    code, visited = band_search.edge_search(table(3000.0, 20.0), TARGET)
    assert code == 15
    assert [trial for trial, _ in visited] == [8, 12, 14, 15]


def test_only_code_0_above_target():
    measure, calls = counted(table(2500.0))
    code, visited = band_search.edge_search(measure, TARGET)
    assert code == 0
    assert calls == [8, 4, 2, 1, 0]
    assert visited[-1] == (0, 2500.0)


# trim rule

def test_trim_passes():
    result = band_search.trim(table(2700.0), table(2580.0), TARGET, CEILING)
    assert (result["code"], result["fmax_mhz"], result["fmin_mhz"], result["ok"]) == (6, 2502.0, 2382.0, True)
    assert "2382.0 up to 2502.0" in result["reason"]


def test_code_0_below_target_fails():
    result = band_search.trim(table(2480.0), table(2360.0), TARGET, CEILING)
    assert result["code"] == 0
    assert not result["ok"]
    assert "at VTUNE 1.5 V, below 2494" in result["reason"]


def test_slow_end_above_ceiling_fails():
    result = band_search.trim(table(2700.0), table(2600.0), TARGET, CEILING)
    assert result["code"] == 6
    assert result["fmin_mhz"] == 2402.0
    assert not result["ok"]
    assert "at VTUNE 0.3 V, above 2390" in result["reason"]


def test_tables_in_both_orders():
    fast, slow = table(2700.0), table(2580.0)
    assert band_search.trim(fast, slow, TARGET, CEILING)["ok"]

    # swapped, the search runs on the 0.3 V table and picks code 2, whose 1.5 V reading is far too high
    swapped = band_search.trim(slow, fast, TARGET, CEILING)
    assert (swapped["code"], swapped["fmin_mhz"], swapped["ok"]) == (2, 2634.0, False)


def test_search_reads_only_the_fast_end_and_closes_at_the_slow_end():
    fast, fast_calls = counted(table(2700.0))
    slow, slow_calls = counted(table(2580.0))
    band_search.trim(fast, slow, TARGET, CEILING)
    assert fast_calls == [8, 4, 6, 7]
    assert slow_calls == [6]


# bad readings

@pytest.mark.parametrize("reading", [math.nan, None, 0.0, -2500.0, math.inf, "2500 MHz"])
def test_bad_reading_fails(reading):
    with pytest.raises(ValueError):
        band_search.edge_search(lambda code: reading if code == 4 else 2700.0 - 33.0 * code, TARGET)
    with pytest.raises(ValueError):
        band_search.trim(table(2700.0), lambda code: reading, TARGET, CEILING)


# guards

def test_guards_carry_drift_and_resolution():
    assert band_search.HIGH_GUARD_MHZ == pytest.approx(
        2484.0 + band_search.DRIFT_DOWN_MHZ + band_search.RESOLUTION_MHZ)
    assert band_search.LOW_GUARD_MHZ == pytest.approx(
        2400.0 - band_search.DRIFT_UP_MHZ - band_search.RESOLUTION_MHZ)
    assert band_search.DRIFT_DOWN_MHZ > 0 and band_search.DRIFT_UP_MHZ > 0


def test_search_defaults_to_the_guards():
    high = band_search.HIGH_GUARD_MHZ
    # code 5 sits exactly on the high guard, code 6 one count below it
    code, _ = band_search.edge_search(lambda code: high + 2.0 * (5 - code) if code >= 5 else high + 40.0 * (5 - code))
    assert code == 5
    result = band_search.trim(lambda code: high if code <= 5 else high - 2.0,
                              lambda code: band_search.LOW_GUARD_MHZ + 2.0)
    assert result["code"] == 5 and not result["ok"]


# the guard case that the tuning bench prints

def test_guard_case_moves_each_guard_by_its_own_edge_drift():
    # at test the code spans 2300 to 2540 MHz; in use the top falls 30 MHz and the bottom rises 20 MHz
    case = tuning.guard_case({"fmax_mhz": 2540.0, "fmin_mhz": 2300.0}, 2510.0, 2320.0)
    assert case["drift_fmax_mhz"] == pytest.approx(-30.0)
    assert case["drift_fmin_mhz"] == pytest.approx(20.0)
    assert case["guard_fmax_mhz"] == pytest.approx(band_search.HIGH_GUARD_MHZ - 30.0)
    assert case["guard_fmin_mhz"] == pytest.approx(band_search.LOW_GUARD_MHZ + 20.0)


def test_guard_case_with_the_edges_swapped_reads_other_drifts():
    case = tuning.guard_case({"fmax_mhz": 2300.0, "fmin_mhz": 2540.0}, 2510.0, 2320.0)
    assert case["drift_fmax_mhz"] == pytest.approx(210.0)
    assert case["drift_fmin_mhz"] == pytest.approx(-220.0)


def test_guard_case_without_a_test_reading_fails():
    with pytest.raises(KeyError):
        tuning.guard_case({"fmax_mhz": 2540.0}, 2510.0, 2320.0)
