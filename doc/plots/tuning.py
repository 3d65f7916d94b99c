#!/usr/bin/env python3
"""Tuning curves of every band code for the datasheet, from the model runs that `make datasheet` makes.

Usage: tuning.py OUTPUT.png CORNER=TABLE [CORNER=TABLE ...]
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    """{code: ([vtune], [MHz])} from lines of code, VTUNE and frequency"""
    curves = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 3:
                raise ValueError(f"{path}:{number}: expected code, vtune and freq_mhz, got {line.strip()!r}")
            code, vtune, mhz = int(fields[0]), float(fields[1]), float(fields[2])
            curves.setdefault(code, ([], []))
            curves[code][0].append(vtune)
            curves[code][1].append(mhz)
    if sorted(curves) != list(range(16)):
        raise ValueError(f"{path}: codes {sorted(curves)}, not 0 to 15")
    return curves


def main():
    if len(sys.argv) < 3 or any("=" not in item for item in sys.argv[2:]):
        sys.exit(__doc__.strip().splitlines()[2])
    output = sys.argv[1]
    tables = [item.split("=", 1) for item in sys.argv[2:]]

    figure, axes = plt.subplots(1, len(tables), sharey=True, figsize=(3.2 * len(tables), 4.2), squeeze=False)
    for panel, (corner, path) in zip(axes[0], tables):
        for code, (vtune, mhz) in sorted(read_table(path).items()):
            panel.plot(vtune, mhz, linewidth=0.8, color=plt.cm.viridis(code / 15))
        panel.axhspan(2400, 2484, color="grey", alpha=0.2, linewidth=0)
        panel.axvspan(0.3, 1.5, color="grey", alpha=0.08, linewidth=0)
        panel.set_title(f"{corner} (model)")
        panel.set_xlabel("VTUNE (V)")
        panel.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("frequency (MHz), code 0 on top")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()
