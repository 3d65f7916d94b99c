#!/usr/bin/env python3
"""Largest terminal-to-terminal voltage of the pair, tail, varactors and two bank switches, from both
runs of benches/stress.sp. No other device is read."""
import itertools
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

RUNS = ("stress_enable", "stress_settled")

# the oscillation is judged over the last part of each record
RUNNING_WINDOW = 20e-9

# terminals of each device, by net; "0" is ground
DEVICES = {
    "pair": {
        "nmos_p": ("outp", "outn", "0"),
        "nmos_n": ("outn", "outp", "0"),
        "pmos_p": ("outp", "outn", "xvco.xpair.tail"),
        "pmos_n": ("outn", "outp", "xvco.xpair.tail"),
    },
    "tail": {
        "tail": ("xvco.xpair.tail", "xvco.vbp", "vdd"),
    },
    "varactor": {
        "varactor_p": ("xvco.xtank.gp", "vtune"),
        "varactor_n": ("xvco.xtank.gn", "vtune"),
        "varactor_well": ("vtune", "0"),
    },
    # the switches' bulk is their isolated p-well, on LOW
    "switch": {
        "switch_bit0": ("xvco.xtank.xu0_0_bp", "b0", "xvco.xtank.xu0_0_bn", "xvco.xtank.low"),
        "switch_bit3": ("xvco.xtank.xu3_0_bp", "b3", "xvco.xtank.xu3_0_bn", "xvco.xtank.low"),
    },
}


def largest(table, nets):
    """Largest |v(a) - v(b)| over the record, for every pair of the device's terminals."""
    length = len(table["time"])
    traces = [np.zeros(length) if net == "0" else waveform.column(table, net) for net in nets]
    return max(float(np.max(np.abs(a - b))) for a, b in itertools.combinations(traces, 2))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    tables = [waveform.read_table(os.path.join(folder, run)) for run in RUNS]

    # the oscillator must run, or the figure is that of a quiet core
    for run, table in zip(RUNS, tables):
        late = table["time"] >= table["time"][-1] - RUNNING_WINDOW
        swing = np.ptp((waveform.column(table, "outp") - waveform.column(table, "outn"))[late]) / 2
        if swing < 0.2:
            raise ValueError(f"{run}: differential peak {swing:.3f} V, the oscillator is not running")

    worst, worst_device = 0.0, ""
    for group, devices in DEVICES.items():
        group_worst = 0.0
        for name, nets in devices.items():
            value = max(largest(table, nets) for table in tables)
            if value > group_worst:
                group_worst = value
            if value > worst:
                worst, worst_device = value, name
        print(f"stress_{group}_v = {group_worst:.4f}")
    print(f"stress_max_v = {worst:.4f}")
    print(f"# largest on {worst_device}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"stress_post: error: {error}", file=sys.stderr)
        sys.exit(1)
