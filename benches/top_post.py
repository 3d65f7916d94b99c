#!/usr/bin/env python3
"""Divide ratio of both runs of benches/top.sp; prints the one farthest from 4."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

START = 60e-9
PERIODS = 16
CASES = (0, 15)


def measure(path):
    table = waveform.read_table(path)
    t = table["time"]
    lo = waveform.rising_edges(t, waveform.column(table, "lo_p"), 0.5 * VDD, 0.1 * VDD)
    div = waveform.rising_edges(t, waveform.column(table, "div4"), 0.5 * VDD, 0.1 * VDD)
    mhz = waveform.frequency(lo, START) / 1e6

    # A stopped or slow divider gives too few DIV4 edges for the count. Its lower bound
    # still fails the row, where no figure at all would read as a bench error.
    if np.count_nonzero(div >= START) < PERIODS + 1:
        return waveform.div_ratio_lower_bound(lo, div, START, t[-1]), mhz, True
    return waveform.div_ratio(lo, div, START, PERIODS), mhz, False


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    results = {}
    for code in CASES:
        ratio, mhz, bound = measure(os.path.join(folder, f"top_code_{code}"))
        results[code] = ratio
        print(f"fvco_code{code}_mhz = {mhz:.2f}")
        print(f"div_ratio_code{code} = {ratio:.5f}")
        print(f"div4_stopped_code{code} = {int(bound)}")
    worst = max(results.values(), key=lambda ratio: abs(ratio - 4.0))
    print(f"div_ratio = {worst:.5f}")


VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))

if __name__ == "__main__":
    try:
        if VDD != VDD:
            raise ValueError("SIGNOFF_VDD is not set")
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"top_post: error: {error}", file=sys.stderr)
        sys.exit(1)
