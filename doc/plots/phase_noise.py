#!/usr/bin/env python3
"""Phase noise against offset for the datasheet, from the phase-noise bench run that `make datasheet` makes.

Usage: phase_noise.py COMMAND_LOG OUTPUT.png
"""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_curve(text):
    """(offset in Hz, dBc/Hz) pairs, the 1 MHz figure among them, in offset order"""
    points = [(float(khz) * 1e3, float(value))
              for khz, value in re.findall(r"^pn_curve_([0-9.e+]+)khz_dbc = (\S+)$", text, re.MULTILINE)]
    match = re.search(r"^pn_1mhz_dbc = (\S+)$", text, re.MULTILINE)
    if not match or len(points) < 2:
        raise ValueError("the log has no phase-noise curve")
    points.append((1e6, float(match.group(1))))
    return sorted(points)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[2])
    log, output = sys.argv[1:]
    with open(log) as handle:
        points = read_curve(handle.read())
    offsets, values = zip(*points)

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.semilogx(offsets, values, "o-")
    axes.axhline(-110, color="grey", linestyle="--", linewidth=0.8)
    axes.annotate("limit at 1 MHz", (1e6, -110), textcoords="offset points", xytext=(4, 4), fontsize=8)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise estimate, tt, code 5, VTUNE 0.9 V (extracted core)")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


if __name__ == "__main__":
    main()
