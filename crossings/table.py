#!/usr/bin/env python3
"""Markdown tables of the crossing runs in build/crossings, for doc/crossings.md."""

import glob
import os
import re
import sys

FOLDER = "build/crossings"

# bench: (title, [(figure, heading, format)])
TABLES = {
    "startup": ("Start-up", [("t90_ns", "t90 (ns)", "{:.1f}"), ("swing_pk_v", "Swing (V peak)", "{:.3f}"),
                             ("tail_t90_ns", "Tail t90 (ns)", "{:.1f}"), ("tail_ma", "Tail current (mA)", "{:.2f}"),
                             ("fosc_mhz", "Frequency (MHz)", "{:.1f}")]),
    "loopgain": ("Loop gain", [("gain_min", "Loop gain", "{:.2f}"), ("worst_code", "Worst code", "{:.0f}"),
                               ("worst_vtune_v", "VTUNE (V)", "{:.1f}"), ("worst_mhz", "Frequency (MHz)", "{:.0f}")]),
    "top": ("Whole circuit", [("div_ratio", "Divide ratio", "{:.3f}"), ("fvco_code0_mhz", "Code 0 (MHz)", "{:.1f}"),
                              ("fvco_code15_mhz", "Code 15 (MHz)", "{:.1f}"), ("idd_ma", "Supply current (mA)", "{:.2f}")]),
    "powerdown": ("Power-down", [("idd_ua", "Supply current (uA)", "{:.2f}")]),
    "headroom": ("Headroom", [("nmos_vgs_v", "NMOS Vgs (V)", "{:.3f}"), ("pmos_vsg_v", "PMOS Vsg (V)", "{:.3f}"),
                              ("tail_vsd_v", "Tail Vsd (V)", "{:.3f}"), ("tail_vdsat_v", "Tail Vdsat (V)", "{:.3f}"),
                              ("tail_ma", "Tail current (mA)", "{:.2f}"),
                              ("headroom_sum_margin_v", "Margin (V)", "{:+.3f}")]),
    "tuning": ("Tuning and drift", [("trim_code", "Code", "{:.0f}"), ("test_fmax_mhz", "Test 1.5 V (MHz)", "{:.1f}"),
                                    ("test_fmin_mhz", "Test 0.3 V (MHz)", "{:.1f}"), ("fmax_mhz", "fmax (MHz)", "{:.1f}"),
                                    ("fmin_mhz", "fmin (MHz)", "{:.1f}"), ("drift_fmax_mhz", "Drift 1.5 V (MHz)", "{:+.1f}"),
                                    ("drift_fmin_mhz", "Drift 0.3 V (MHz)", "{:+.1f}")]),
    "stress": ("Device stress", [("stress_max_v", "Largest (V)", "{:.3f}"), ("stress_switch_v", "Bank switch (V)", "{:.3f}"),
                                 ("stress_tail_v", "Tail (V)", "{:.3f}"),
                                 ("stress_varactor_v", "Varactor (V)", "{:.3f}"), ("stress_pair_v", "Pair (V)", "{:.3f}")]),
}

# the larger end of a range printed over several runs
WORST_HIGH = {"idd_ma", "idd_ua", "stress_max_v", "stress_switch_v", "stress_tail_v", "stress_varactor_v", "stress_pair_v", "t90_ns",
              "tail_t90_ns"}


def value(text, figure):
    if ".." in text:
        low, high = (float(part.split("(")[0]) for part in text.split(".."))
        return high if figure in WORST_HIGH else low
    return float(text.split("(")[0])


FIGURE_LINE = re.compile(r"^(\w+) (\S+)((?: [^:=\s]+=\S+)*): (.*)$")


def read(path):
    """(bench, crossing, settings, figures) of every figure line of a case's log."""
    with open(path) as handle:
        lines = [line.strip() for line in handle]
    runs = []
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) == "row":
            continue
        figures = {}
        for item in match.group(4).split(", "):
            name, equals, text = item.partition("=")
            if not equals or not text.strip():
                raise ValueError(f"{path}: {item[:40]!r} is no figure")
            figures[name.strip()] = text.strip()
        runs.append((match.group(1), match.group(2), tuple(match.group(3).split()), figures))
    if not runs:
        raise ValueError(f"{path}: no figures ({lines[0][:80] if lines else 'empty'!r})")
    return runs


def labels(runs):
    """The crossing, with the settings that differ between the bench's runs."""
    varying = set()
    for settings in {settings for _, settings, _ in runs}:
        for other in {settings for _, settings, _ in runs}:
            varying |= set(settings) ^ set(other)
    return [(" ".join([crossing] + [item for item in settings if item in varying]), figures)
            for crossing, settings, figures in runs]


def main():
    logs = sorted(glob.glob(os.path.join(FOLDER, "*.log")))
    if not logs:
        raise ValueError(f"no logs in {FOLDER}; run make crossings first")
    cases = {}
    failed = []
    for path in logs:
        try:
            runs = read(path)
        except ValueError as error:
            failed.append(str(error))
            continue
        for bench, crossing, settings, figures in runs:
            cases.setdefault(bench, []).append((crossing, settings, figures))
    for bench, (title, columns) in TABLES.items():
        if bench not in cases:
            continue
        cases[bench] = labels(cases[bench])
        print(f"### {title}\n")
        print("| Crossing | " + " | ".join(heading for _, heading, _ in columns) + " |")
        print("| --- " * (len(columns) + 1) + "|")
        for crossing, figures in sorted(cases[bench]):
            cells = []
            for figure, _, form in columns:
                cells.append(form.format(value(figures[figure], figure)) if figure in figures else "none")
            print(f"| {crossing} | " + " | ".join(cells) + " |")
        print()
    for line in failed:
        print(f"no figures: {line}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"table: error: {error}", file=sys.stderr)
        sys.exit(1)
