#!/usr/bin/env python3
"""zt_trim on the real-number model at production test, then the chosen code's tuning range at the corner's own supply and temperature."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import band_search  # noqa: E402
import spice_run  # noqa: E402
import trim_sim  # noqa: E402

TESTBENCH = "tb/zt_trim_tb.sv"

# production test condition: the code is chosen here and then held
TEST_TEMP = 27.0
TEST_VDD = 1.8

# ngspice runs at once for the model's parameters
WORKERS = int(os.environ.get("TRIM_WORKERS", "4"))

# The PLL's loop filter holds VTUNE before trim at the far end of the range from the first
# window's 1.5 V, so the first wait settles the longest step that VTSEL makes.
VTUNE_START = band_search.SLOW_VTUNE


def model_files(folder, temp, vdd):
    """Parameter files of the model at production test and at this corner's condition."""
    import model_params

    test = os.path.join(folder, "test.params")
    model_params.make(folder, test, TEST_TEMP, TEST_VDD, WORKERS, prefix="test")
    if (temp, vdd) == (TEST_TEMP, TEST_VDD):
        return test, test
    use = os.path.join(folder, "use.params")
    model_params.make(folder, use, temp, vdd, WORKERS, prefix="use")
    return test, use


WINDOW_LINE = re.compile(r"^window (\d+) at BAND (\d+) VTSEL (01|10): gates (-?\d+\.\d+) mV from VB, (\d+\.\d+) MHz$")


def window_readings(lines, rows):
    """(window, code, VTUNE, gates' offset in mV, MHz, MHz less the settled table's) of each window
    that a trim printed, against the band table with the gates at VB."""
    fast, slow = trim_sim.ends(rows)
    readings = []
    for line in lines:
        if not line.startswith("window "):
            continue
        found = WINDOW_LINE.match(line)
        if not found:
            raise ValueError(f"unreadable window line {line!r}")
        window, code, select, offset, mhz = found.groups()
        code, mhz = int(code), float(mhz)
        vtune, settled = ((band_search.FAST_VTUNE, fast[code]) if select == "10"
                          else (band_search.SLOW_VTUNE, slow[code]))
        readings.append((int(window), code, vtune, float(offset), mhz, mhz - settled))
    if not readings:
        raise ValueError("the trim printed no windows")
    return readings


def worst_reading(readings):
    """The reading furthest from its settled frequency."""
    return max(readings, key=lambda reading: abs(reading[5]))


# A window read low at 1.5 V or high at 0.3 V only makes the search stricter. The other way a
# reading may err by a quarter of the counter's 2 MHz step, which the guards already carry.
READING_SLACK_MHZ = 0.5


def lenient_readings(readings):
    """Readings whose error would let a code through that the settled gates would not."""
    return [reading for reading in readings
            if (reading[5] > READING_SLACK_MHZ if reading[2] == band_search.FAST_VTUNE else reading[5] < -READING_SLACK_MHZ)]


def tuning(lines):
    """(VTUNE, MHz) points of a +tuning run."""
    points = []
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "tuning":
            points.append((float(fields[2]), float(fields[3])))
    if len(points) < 2:
        raise ValueError("the tuning sweep printed no points")
    return points


def coverage(points):
    """Highest and lowest MHz over the sweep, and whether they span the band."""
    values = [mhz for _, mhz in points]
    fmax, fmin = max(values), min(values)
    return fmax, fmin, fmax >= band_search.BAND_HIGH_MHZ and fmin <= band_search.BAND_LOW_MHZ


def monotonic(rows):
    """Whether every step of code lowers the frequency at both tuning ends, as a binary search needs."""
    return all(low > next_low and high > next_high
               for (_, low, high), (_, next_low, next_high) in zip(rows, rows[1:]))


def main():
    folder = spice_run.work_folder()
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    test_params, use_params = model_files(folder, temp, vdd)
    vvp_file = trim_sim.compile_bench(folder, "trim_tb", TESTBENCH, model=True)
    at_test = [f"zt_params={test_params}", f"vdd={TEST_VDD:g}", f"temp_c={TEST_TEMP:g}"]

    # the model's band at test, for the mirror
    _, lines, _ = trim_sim.simulate(folder, vvp_file, "band", at_test + ["sweep"])
    rows = trim_sim.table_from_sweep(lines)
    code, fail = trim_sim.mirror(rows)
    print(f"band_monotonic = {int(monotonic(rows))}")

    # trim at test, VTUNE through the loop filter and the varactor gates kicked by each step of it
    figures, lines, problems = trim_sim.simulate(
        folder, vvp_file, "trim", at_test + [f"expect_code={code}", f"expect_fail={fail}", f"vtune_start={VTUNE_START:g}",
                                             "zt_gate_recovery"])
    readings = window_readings(lines, rows)
    for window, trial, vtune, offset, mhz, error in readings:
        print(f"# window {window}: code {trial} at VTUNE {vtune:g} V, gates {offset:+.2f} mV from VB, "
              f"{mhz:.2f} MHz, {error:+.2f} MHz from the settled gates")
    for line in problems:
        print(f"# {line}")
    chosen = int(figures["code"])
    print(f"trim_code = {chosen}")
    print(f"trim_fail = {figures['fail']:.0f}")
    print(f"ref_cycles = {figures['ref_cycles']:.0f}")
    print(f"gate_residual_mv = {figures['gate_residual_mv']:.2f}")
    print(f"reading_error_mhz = {worst_reading(readings)[5]:.2f}")
    lenient = lenient_readings(readings)
    for window, trial, vtune, _, _, error in lenient:
        print(f"# window {window} (code {trial}, VTUNE {vtune:g} V) read {error:+.2f} MHz the lenient way")
    print(f"logic_failures = {figures['failures']:.0f}")
    _, test_fmin, test_fmax = rows[chosen]
    print(f"test_fmax_mhz = {test_fmax:.2f}")
    print(f"test_fmin_mhz = {test_fmin:.2f}")

    # the held code at this corner's supply and temperature
    _, lines, _ = trim_sim.simulate(
        folder, vvp_file, "held", [f"zt_params={use_params}", f"vdd={vdd:g}", f"temp_c={temp:g}", f"tuning={chosen}"])
    fmax, fmin, spans = coverage(tuning(lines))
    print(f"fmax_mhz = {fmax:.2f}")
    print(f"fmin_mhz = {fmin:.2f}")
    covers = spans and figures["fail"] == 0 and figures["failures"] == 0 and not lenient
    print(f"covers = {int(covers)}")


if __name__ == "__main__":
    try:
        main()
    except (ImportError, OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        sys.exit(1)
