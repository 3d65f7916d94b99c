#!/usr/bin/env python3
"""Self-checking runs of zt_trim in Icarus on band tables, and its reset test."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import band_search  # noqa: E402
import trim_sim  # noqa: E402

TESTBENCH = "tb/zt_trim_tb.sv"
RESET_TESTBENCH = "tb/zt_trim_reset_tb.sv"

# band layouts of the corners, at production test on transistors (benches/band_table.py)
CORNER_TABLES = ["tt", "ss", "ff"]

# A synthetic band follows 1/sqrt(C): each unit of the bank adds UNIT of the capacitance at
# code 0, which gives steps of about 37 MHz at the top and 25 MHz at the bottom.
UNIT = 0.0285
WEIGHTS = (1, 2, 4, 8)
HIGH_GUARD = band_search.HIGH_GUARD_MHZ
LOW_GUARD = band_search.LOW_GUARD_MHZ
ONE_COUNT_MHZ = band_search.RESOLUTION_MHZ


def placed(code, fmax_mhz, fmin_mhz, weights=WEIGHTS):
    """A band in which code reads exactly fmax_mhz at VTUNE 1.5 V and fmin_mhz at 0.3 V, as table rows."""
    def units(value):
        return sum(weight for bit, weight in enumerate(weights) if value >> bit & 1)

    top = fmax_mhz * math.sqrt(1 + UNIT * units(code))
    ratio = fmin_mhz / fmax_mhz
    rows = []
    for value in range(16):
        fast = top / math.sqrt(1 + UNIT * units(value))
        rows.append((value, fast * ratio, fast))
    return rows


def uneven_spans():
    """Spans that change from code to code, so that the 0.3 V verdict is not the 1.5 V one moved."""
    spans = [300, 180, 290, 170, 280, 200, 215, 160, 260, 190, 240, 170, 250, 180, 230, 200]
    return [(code, fast - span, fast) for (code, _, fast), span in zip(placed(6, 2555, 2300), spans)]


def cases():
    """(name, rows, plusargs, dead last window) of every table run."""
    base = placed(6, 2555, 2300)
    # A reading exactly on a guard counts 1268 or 1174 at any phase of DIV4 against the window,
    # so these ties are decided as the mirror decides them.
    edges = {
        "high_guard_exact": placed(6, HIGH_GUARD, 2290),
        "low_guard_exact": placed(6, 2550, LOW_GUARD),
        "high_guard_one_count_above": placed(6, HIGH_GUARD + ONE_COUNT_MHZ, 2290),
        "high_guard_one_count_below": placed(6, HIGH_GUARD - ONE_COUNT_MHZ, 2290),
        "low_guard_one_count_below": placed(6, 2550, LOW_GUARD - ONE_COUNT_MHZ),
        "low_guard_one_count_above": placed(6, 2550, LOW_GUARD + ONE_COUNT_MHZ),
    }

    listed = []
    for corner in CORNER_TABLES:
        path = os.path.join(trim_sim.ROOT, "tests", "cases", f"band_{corner}.table")
        listed.append((f"transistors_{corner}", trim_sim.read_table(path), [], False))
    for name, rows in edges.items():
        listed.append((name, rows, [], False))
    for ppm in (100, -100):
        listed.append((f"reference_{ppm:+d}ppm", base, [f"ref_ppm={ppm}"], False))
        for name, rows in edges.items():
            listed.append((f"{name}_reference_{ppm:+d}ppm", rows, [f"ref_ppm={ppm}"], False))
    listed += [
        ("uneven_spans", uneven_spans(), [], False),
        ("code_0_below_high_guard", placed(0, 2520, 2270), [], False),
        ("code_0_chosen", placed(0, 2550, 2300), [], False),
        ("code_15_chosen", placed(15, 2560, 2300), [], False),
        ("bit_3_four_units", placed(5, 2555, 2300, weights=(1, 2, 4, 4)), [], False),
        ("div4_stops_before_last_window", base, ["die=before_last"], True),
        ("div4_stops_in_last_window", base, ["die=in_last"], True),
        ("vtune_starts_at_ground", base, ["vtune_start=0"], False),
        ("vtune_starts_at_rail", base, ["vtune_start=1.8"], False),
    ]
    return listed


def run_case(folder, vvp_file, name, rows, plusargs, dead):
    """Run one trim on a table; return (failures, text for the log)."""
    table = os.path.join(folder, name + ".table")
    trim_sim.write_table(table, rows, f"logic bench case {name}")
    code, fail = trim_sim.mirror(rows, dead)
    figures, _, problems = trim_sim.simulate(
        folder, vvp_file, name, [f"band_table={table}", f"expect_code={code}", f"expect_fail={fail}"] + plusargs)
    failures = int(figures["failures"])

    # the bench's own verdict, read back in case its checks were skipped
    if (figures["code"], figures["fail"]) != (code, fail) and failures == 0:
        failures = 1
    close = trim_sim.near_guard(rows)
    text = (f"# {name}: code {figures['code']:.0f} FAIL {figures['fail']:.0f}, mirror {code} and {fail}, "
            f"{figures['ref_cycles']:.0f} reference cycles, {failures} failures")
    if close:
        text += f" (within a count of a guard: {close})"
    return failures, "\n".join([text] + [f"#   {line}" for line in problems])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    os.makedirs(folder, exist_ok=True)
    trim_sim.tools()

    failures = 0
    vvp_file = trim_sim.compile_bench(folder, "trim_tb", TESTBENCH)
    for name, rows, plusargs, dead in cases():
        found, text = run_case(folder, vvp_file, name, rows, plusargs, dead)
        failures += found
        print(text)

    # reset test, then a whole trim twice
    rows = placed(6, 2555, 2300)
    code, fail = trim_sim.mirror(rows)
    table = os.path.join(folder, "reset.table")
    trim_sim.write_table(table, rows, "reset test")
    reset_vvp = trim_sim.compile_bench(folder, "reset_tb", RESET_TESTBENCH)
    figures, _, problems = trim_sim.simulate(
        folder, reset_vvp, "reset", [f"band_table={table}", f"expect_code={code}", f"expect_fail={fail}"])
    for line in problems:
        print(f"#   {line}")
    failures += int(figures["failures"])

    print(f"failures = {failures}")
    print(f"reset_unknowns = {figures['reset_unknowns']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"logic: error: {error}", file=sys.stderr)
        sys.exit(1)
