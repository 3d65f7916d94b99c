#!/usr/bin/env python3
"""Every band code's frequency at VTUNE 0.3 and 1.5 V on transistors, at production test, as a table."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice_run  # noqa: E402
import tuning  # noqa: E402

CODES = range(16)
VTUNES = (0.3, 1.5)


def format_table(process, rows):
    lines = [f"# band layout at {process}, 27 C, 1.8 V, transistor transients of benches/tuning.py",
             "# written by benches/band_table.py (make band-tables)",
             "# code  MHz at VTUNE 0.3 V  MHz at VTUNE 1.5 V"]
    lines += [f"{code} {low:.2f} {high:.2f}" for code, low, high in rows]
    return "\n".join(lines) + "\n"


def main():
    folder = spice_run.work_folder()
    process = os.environ["SIGNOFF_PROCESS"]

    cases = [(code, vtune) for code in CODES for vtune in VTUNES]
    names = [f"code{code}_vtune{vtune:g}" for code, vtune in cases]
    decks = [(name, tuning.deck(name, code, vtune, tuning.TEST_TEMP, tuning.TEST_VDD))
             for name, (code, vtune) in zip(names, cases)]
    spice_run.run_all(folder, decks, workers=2)
    mhz = dict(zip(cases, (tuning.frequency_mhz(folder, name) for name in names)))

    rows = [(code, mhz[code, 0.3], mhz[code, 1.5]) for code in CODES]
    text = format_table(process, rows)
    with open(os.path.join(folder, "band.table"), "w") as handle:
        handle.write(text)
    sys.stdout.write(text)
    print(f"code15_fmax_mhz = {mhz[15, 1.5]:.2f}")
    print(f"code0_fmin_mhz = {mhz[0, 0.3]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"band_table: error: {error}", file=sys.stderr)
        sys.exit(1)
