"""Icarus runs of zt_trim: band tables, compiling, running a testbench and reading what it printed."""

import math
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import band_search  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ["rtl/zt_trim.sv"]
LOOP_FILTER = "tb/zt_loop_filter.sv"
BAND_TABLE = "tb/zt_band_table.sv"
MODEL = "model/zt_vco_model.sv"

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)\s*$", re.MULTILINE)


def tools():
    """Paths of iverilog and vvp; a missing one is an error."""
    found = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in found.items() if not path]
    if missing:
        raise OSError(f"{' and '.join(missing)} not found on PATH")
    return found["iverilog"], found["vvp"]


def read_table(path):
    """Rows (code, MHz at VTUNE 0.3 V, MHz at 1.5 V) of a band table, every code once."""
    rows = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            fields = line.split()
            try:
                code, low, high = int(fields[0]), float(fields[1]), float(fields[2])
            except (IndexError, ValueError):
                raise ValueError(f"{path}:{number}: not a code and two frequencies: {line!r}") from None
            if len(fields) != 3 or not 0 <= code <= 15 or code in rows:
                raise ValueError(f"{path}:{number}: bad or repeated row: {line!r}")
            if not (math.isfinite(low) and math.isfinite(high) and low > 0 and high > 0):
                raise ValueError(f"{path}:{number}: frequencies must be positive: {line!r}")
            rows[code] = (low, high)
    if sorted(rows) != list(range(16)):
        raise ValueError(f"{path}: codes {sorted(set(range(16)) - set(rows))} missing")
    return [(code, *rows[code]) for code in range(16)]


def write_table(path, rows, title):
    with open(path, "w") as handle:
        handle.write(f"# {title}\n")
        for code, low, high in rows:
            handle.write(f"{code} {low:.4f} {high:.4f}\n")


def ends(rows):
    """MHz of each code at the fast end (VTUNE 1.5 V) and at the slow end (0.3 V) of a table."""
    fast = {code: mhz for code, _, mhz in rows}
    slow = {code: mhz for code, mhz, _ in rows}
    return fast, slow


def mirror(rows, dead_last_window=False):
    """Code and FAIL that benches/band_search.py gives on a table; a dead last window always fails."""
    fast, slow = ends(rows)
    if dead_last_window:
        code, _ = band_search.edge_search(fast.__getitem__)
        return code, 1
    result = band_search.trim(fast.__getitem__, slow.__getitem__)
    return result["code"], int(not result["ok"])


def near_guard(rows):
    """Readings of the trim that lie within the count resolution of their guard, as (code, VTUNE, MHz)."""
    fast, slow = ends(rows)
    code, visited = band_search.edge_search(fast.__getitem__)
    readings = [(trial, band_search.FAST_VTUNE, mhz, band_search.HIGH_GUARD_MHZ) for trial, mhz in visited]
    readings.append((code, band_search.SLOW_VTUNE, slow[code], band_search.LOW_GUARD_MHZ))
    return [(trial, vtune, round(mhz, 2)) for trial, vtune, mhz, guard in readings
            if abs(mhz - guard) < band_search.RESOLUTION_MHZ]


def compile_bench(folder, name, top_file, model=False, window=None):
    """Compile a testbench with zt_trim, the loop filter and the model or a band table into folder/name.vvp."""
    iverilog, _ = tools()
    output = os.path.join(folder, name + ".vvp")
    sources = [top_file, LOOP_FILTER, MODEL if model else BAND_TABLE] + RTL
    command = [iverilog, "-g2012", "-o", output]
    if model:
        command.append("-DZT_MODEL")
    if window is not None:
        top = os.path.splitext(os.path.basename(top_file))[0]
        command.append(f"-P{top}.WINDOW={window}")
    command += [os.path.join(ROOT, source) for source in sources]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise RuntimeError(f"iverilog failed on {name}:\n{result.stdout}{result.stderr}")
    return output


def simulate(folder, vvp_file, name, plusargs):
    """Run a compiled bench; return its figures, lines and failure messages. A run that does not
    print 'finished' is an error."""
    _, vvp = tools()
    log = os.path.join(folder, name + ".log")
    command = [vvp, "-n", vvp_file] + [f"+{arg}" for arg in plusargs]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    lines = result.stdout.splitlines()
    if result.returncode or "finished" not in lines:
        raise RuntimeError(f"{name}: simulation did not finish (exit {result.returncode}, see {log})")
    figures = {key: float(value) for key, value in FIGURE.findall(result.stdout)}
    problems = [line for line in lines if line.startswith(("FAILED", "UNKNOWN"))]
    return figures, lines, problems


def table_from_sweep(lines):
    """Rows of a band table from the 'table' lines of a +sweep run."""
    rows = []
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "table":
            rows.append((int(fields[1]), float(fields[2]), float(fields[3])))
    if [code for code, _, _ in rows] != list(range(16)):
        raise ValueError("the sweep did not print every code once")
    return rows
