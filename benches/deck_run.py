#!/usr/bin/env python3
"""Runs a deck bench on the sign-off netlist with the varactor wells in the kit's plain junction model.

Usage: deck_run.py DECK FIGURE...
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice_run  # noqa: E402

TOP_INCLUDE = re.compile(r"^\.include\s+cells/zantank\.spice\s*$", re.MULTILINE | re.IGNORECASE)
# ngspice keeps a failed measure's old value and says so only in its log
FAILED_MEASURE = re.compile(r"^\s*(meas\S*\s.*failed|.*out of interval).*$", re.IGNORECASE | re.MULTILINE)


def deck_text(deck):
    """The deck with its top-level include replaced by the sign-off header and the plain-junction netlist.

    A deck of one cell alone (the tank's) includes nothing, as sign-off adds its cell's netlist
    itself; the header and netlist then go in under its title.
    """
    title, _, body = deck.partition("\n")
    if not TOP_INCLUDE.search(body):
        if re.search(r"^\.include\s", body, re.MULTILINE | re.IGNORECASE):
            raise ValueError("the deck includes a netlist other than cells/zantank.spice")
        return title + "\n" + spice_run.header() + spice_run.netlist() + body
    return title + "\n" + TOP_INCLUDE.sub(lambda _: spice_run.header() + spice_run.netlist(), body, count=1)


def figures(log, names):
    """The last value echoed under each name; a missing one or a failed measure fails the run."""
    failed = FAILED_MEASURE.search(log)
    if failed:
        raise RuntimeError(f"a measure failed: {failed.group(0).strip()}")
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if not found:
            raise RuntimeError(f"the deck printed no {name}")
        values[name] = float(found[-1])
    return values


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__.strip().splitlines()[2])
    deck, names = sys.argv[1], sys.argv[2:]
    os.environ["SIGNOFF_WELL_MODEL"] = "plain"
    with open(deck) as handle:
        text = deck_text(handle.read())
    folder = spice_run.work_folder()
    name = os.path.splitext(os.path.basename(deck))[0]
    log = spice_run.run(folder, name, text)
    for key, value in figures(log, names).items():
        print(f"{key} = {value:.6g}")
    print("# varactor wells in the kit's plain n-well junction model")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"deck_run: error: {error}", file=sys.stderr)
        sys.exit(1)
