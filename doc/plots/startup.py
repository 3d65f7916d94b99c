#!/usr/bin/env python3
"""Start-up waveform for the datasheet, from the start-up bench run that `make datasheet` makes.

Usage: startup.py RUN_FOLDER OUTPUT.png
"""

import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import waveform  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[2])
    folder, output = sys.argv[1:]
    table = waveform.read_table(os.path.join(folder, "startup.dat"))
    time_ns = table["time"] * 1e9
    tank = waveform.column(table, "v(tp)") - waveform.column(table, "v(tn)")
    current = waveform.column(table, "i(vpair)")
    if len(time_ns) < 100 or abs(tank).max() < 0.1:
        sys.exit(f"{folder}/startup.dat: no oscillation to plot")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))
    top.plot(time_ns, tank, linewidth=0.3)
    top.set_ylabel("TP - TN (V)")
    # the pair's supply averaged over 2 ns, about five carrier periods
    grid = np.arange(time_ns[0], time_ns[-1], 0.005)
    mean = np.convolve(np.interp(grid, time_ns, abs(current)), np.ones(400) / 400, mode="valid")
    bottom.plot(grid[200:200 + len(mean)], mean * 1e3, linewidth=0.8)
    bottom.set_ylabel("pair supply, mean (mA)")
    bottom.set_xlabel("time after the run starts (ns), EN rises at 5 ns")
    top.set_title("zantank start-up at tt, 27 C, 1.8 V (extracted core)")
    figure.tight_layout()
    figure.savefig(output, dpi=110)


if __name__ == "__main__":
    main()
