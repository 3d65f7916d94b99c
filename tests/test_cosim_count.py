import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cosim_count  # noqa: E402

VDD = 1.8


# count printed by the logic

def test_reads_the_count():
    log = "Initial Transient Solution\ntrim_count count = 305\nNo. of Data Rows : 10\n"
    assert cosim_count.read_count(log) == 305


def test_reads_the_count_behind_ngspice_progress():
    log = " Reference value :  2.45763e-06\rtrim_count count = 293\nNo. of Data Rows : 10\n"
    assert cosim_count.read_count(log) == 293


@pytest.mark.parametrize("log", ["", "trim_count count = 305\ntrim_count count = 306\n", "trim_count count = x\n",
                                 "trim_count count = 30.5\n", "trim_count count = -3\n", "trim_count count = \n"])
def test_missing_repeated_or_garbled_count_fails(log):
    with pytest.raises(ValueError):
        cosim_count.read_count(log)


# expected count

def test_expected_count_is_lo_over_8():
    assert cosim_count.expected_count(2440.0) == pytest.approx(305.0)
    assert cosim_count.expected_count(2336.0) == pytest.approx(292.0)


# window

def window(edges, stop=2.6e-6, step=1e-9, start_high=False):
    """A 0/VDD trace with 0.1 ns edges toggling at each of the given times."""
    t = np.arange(0, stop, step)
    level = np.full(len(t), start_high, dtype=float)
    for edge in edges:
        level[t >= edge] = 1 - level[t >= edge]
    return t, level * VDD


def test_window_times():
    t, v = window([0.2855e-6, 2.2855e-6])
    opened, closed = cosim_count.window_times(t, v, VDD)
    assert opened == pytest.approx(0.2855e-6, abs=1e-9)
    assert closed == pytest.approx(2.2855e-6, abs=1e-9)


@pytest.mark.parametrize("edges", [[], [0.3e-6], [0.3e-6, 1.0e-6, 1.5e-6, 2.0e-6]])
def test_missing_or_extra_window_fails(edges):
    t, v = window(edges)
    with pytest.raises(ValueError):
        cosim_count.window_times(t, v, VDD)


def test_window_that_shuts_before_it_opens_fails():
    t, v = window([0.3e-6, 2.3e-6], start_high=True)
    with pytest.raises(ValueError):
        cosim_count.window_times(t, v, VDD)
