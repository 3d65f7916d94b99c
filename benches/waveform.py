#!/usr/bin/env python3
"""Edge, frequency and amplitude measurements on ngspice wrdata tables."""

import argparse
import math
import sys

import numpy as np

# Below this swing a trace is taken as flat rather than sliced at noise level.
MIN_SWING_V = 1e-3


def read_table(path):
    """Return the columns of a wrdata table as a dict of name -> array, scale first."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text table") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header
    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path}: no header of vector names (set wr_vecnames before wrdata)")
    if len(names) < 2:
        raise ValueError(f"{path}: header names no vector besides the scale")
    folded = [name.lower() for name in names]
    if len(set(folded)) != len(folded):
        raise ValueError(f"{path}: repeated column name in header (set wr_singlescale before wrdata)")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} columns where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path}: header but no data rows")

    # values and scale
    data = np.array(rows)
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, col = bad[0]
        raise ValueError(f"{path}:{row + 2}: {names[col]} is {data[row, col]}")
    backwards = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if len(backwards):
        row = backwards[0] + 1
        raise ValueError(f"{path}:{row + 2}: {names[0]} does not increase ({data[row - 1, 0]:.9g} then {data[row, 0]:.9g})")

    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    """Look up a vector by name, case-insensitively, also as v(name)."""
    for key in (name.lower(), f"v({name.lower()})"):
        for candidate in table:
            if candidate.lower() == key:
                return table[candidate]
    raise ValueError(f"no vector {name!r} in table (have {', '.join(table)})")


def rising_edges(t, v, threshold, hysteresis=0.0):
    """Interpolated times at which v rises through threshold."""
    t, v = _trace(t, v)
    if not math.isfinite(threshold):
        raise ValueError(f"threshold is {threshold}")
    if not (math.isfinite(hysteresis) and hysteresis >= 0):
        raise ValueError(f"hysteresis must be zero or positive, got {hysteresis}")

    below = v < threshold
    crossings = np.flatnonzero(below[:-1] & ~below[1:]) + 1
    armed_at = np.flatnonzero(v < threshold - hysteresis)

    # rearm below threshold minus hysteresis
    kept = []
    last = 0
    for index in crossings:
        position = np.searchsorted(armed_at, last)
        if position < len(armed_at) and armed_at[position] < index:
            kept.append(index)
            last = index

    upper = np.array(kept, dtype=int)
    lower = upper - 1
    return t[lower] + (threshold - v[lower]) * (t[upper] - t[lower]) / (v[upper] - v[lower])


def div_ratio(lo_edges, div_edges, start, periods=16):
    """LO rising edges per DIV4 period, counted over `periods` DIV4 periods from start."""
    lo = checked_edges(lo_edges, "LO")
    div = checked_edges(div_edges, "DIV4")
    if periods < 1:
        raise ValueError(f"periods must be at least 1, got {periods}")
    if not len(lo):
        raise ValueError("no LO rising edges")

    window = div[div >= start]
    if len(window) < periods + 1:
        raise ValueError(f"{len(window)} DIV4 rising edges at or after {start:g} s, {periods + 1} needed")

    count = np.count_nonzero((lo >= window[0]) & (lo < window[periods]))
    if not count:
        raise ValueError(f"no LO rising edges between {window[0]:g} and {window[periods]:g} s")
    return count / periods


def div_ratio_lower_bound(lo_edges, div_edges, start, stop):
    """Least LO edges per DIV4 period that a window with too few DIV4 edges allows.

    n DIV4 edges in the window leave it at most n + 1 DIV4 periods, so the ratio is at least
    the LO edges in the window over n + 1.
    """
    lo = checked_edges(lo_edges, "LO")
    div = checked_edges(div_edges, "DIV4")
    if not stop > start:
        raise ValueError(f"window from {start:g} to {stop:g} s is empty")
    count = np.count_nonzero((lo >= start) & (lo <= stop))
    if not count:
        raise ValueError(f"no LO rising edges between {start:g} and {stop:g} s")
    return count / (np.count_nonzero((div >= start) & (div <= stop)) + 1)


def frequency(edges, start, stop=None):
    """Mean frequency in Hz over the whole periods between rising edges in [start, stop]."""
    edges = checked_edges(edges, "rising")
    chosen = edges[edges >= start]
    if stop is not None:
        chosen = chosen[chosen <= stop]
    if len(chosen) < 3:
        raise ValueError(f"{len(chosen)} rising edges in the window, at least 3 needed")
    return (len(chosen) - 1) / (chosen[-1] - chosen[0])


def cycle_peaks(t, v):
    """Time and peak |v| of every complete half-cycle between zero crossings."""
    t, v = _trace(t, v)
    positive = v >= 0
    crossings = np.flatnonzero(positive[:-1] != positive[1:]) + 1
    if len(crossings) < 2:
        raise ValueError(f"{len(crossings)} zero crossings, so no complete half-cycle")

    magnitude = np.abs(v)
    times = np.empty(len(crossings) - 1)
    peaks = np.empty(len(crossings) - 1)
    for half, (begin, end) in enumerate(zip(crossings[:-1], crossings[1:])):
        index = begin + int(np.argmax(magnitude[begin:end]))
        times[half], peaks[half] = t[index], magnitude[index]

        # parabola through the top three samples
        if begin < index < end - 1:
            times[half], peaks[half] = _vertex(t[index - 1:index + 2], magnitude[index - 1:index + 2])

    return times, peaks


def rise_time_to_fraction(t, v, t0, final, fraction=0.9):
    """Seconds from t0 until a cycle peak of v first reaches fraction * final."""
    times, peaks = cycle_peaks(t, v)
    if not (times > t0).any():
        raise ValueError(f"no complete half-cycle after {t0:g} s")
    return _first_reaching(times, peaks, t0, final, fraction)


def running_mean(t, v, window):
    """Mean of v over the last `window` seconds at each time from t[0] + window on.

    The trace is integrated by trapezoids on its own time steps, so unequal steps weigh right.
    """
    t, v = _trace(t, v)
    if not (math.isfinite(window) and window > 0):
        raise ValueError(f"window must be positive, got {window}")
    if t[-1] - t[0] < window:
        raise ValueError(f"the record ({t[-1] - t[0]:g} s) is shorter than the window ({window:g} s)")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    times = t[t >= t[0] + window]
    before = np.interp(times - window, t, charge)
    return times, (np.interp(times, t, charge) - before) / window


def time_to_fraction(t, v, t0, final, fraction=0.9):
    """Seconds from t0 until v first reaches fraction * final."""
    t, v = _trace(t, v)
    return _first_reaching(t, v, t0, final, fraction)


def settling_time_to_fraction(t, v, t0, final, fraction=0.9):
    """Seconds from t0 until v rises through fraction * final for the last time."""
    t, v = _trace(t, v)
    _first_reaching(t, v, t0, final, fraction)
    late = t > t0
    below = np.flatnonzero(late & (v < fraction * final))
    if not len(below):
        return t[np.argmax(late)] - t0
    if below[-1] == len(t) - 1:
        raise ValueError(f"below {fraction:g} x {final:g} at the end of the record ({v[-1]:.4g})")
    return t[below[-1] + 1] - t0


def _first_reaching(t, v, t0, final, fraction):
    if not (math.isfinite(final) and final > 0):
        raise ValueError(f"final value must be positive, got {final}")
    if not (0 < fraction <= 1):
        raise ValueError(f"fraction must lie in (0, 1], got {fraction}")
    late = t > t0
    if not late.any():
        raise ValueError(f"nothing after {t0:g} s")
    reached = late & (v >= fraction * final)
    if not reached.any():
        raise ValueError(f"never reaches {fraction:g} x {final:g} after {t0:g} s (largest {v[late].max():.4g})")
    return t[np.argmax(reached)] - t0


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value arrays differ in shape ({t.shape} and {v.shape})")
    if len(t) < 2:
        raise ValueError(f"{len(t)} samples, at least 2 needed")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("trace contains NaN or inf")
    if (np.diff(t) <= 0).any():
        raise ValueError("time does not increase")
    return t, v


def checked_edges(edges, label):
    """Edge times as an array, refused unless finite, flat and strictly increasing."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{label} edges must be a flat list of times")
    if not np.isfinite(edges).all():
        raise ValueError(f"{label} edges contain NaN or inf")
    if (np.diff(edges) <= 0).any():
        raise ValueError(f"{label} edges are not in increasing time order")
    return edges


def _vertex(x, y):
    left, right = x[0] - x[1], x[2] - x[1]
    rise_left, rise_right = y[0] - y[1], y[2] - y[1]
    determinant = left * right * (left - right)
    curvature = (rise_left * right - rise_right * left) / determinant
    slope = (left**2 * rise_right - right**2 * rise_left) / determinant
    if curvature >= 0:
        return x[1], y[1]
    offset = -slope / (2 * curvature)
    if not left <= offset <= right:
        return x[1], y[1]
    return x[1] + offset, y[1] - slope**2 / (4 * curvature)


# command line

def _window(t, v, start, name):
    keep = t >= start
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"the record ends before {start:g} s")
    v = v[keep]
    swing = v.max() - v.min()
    if swing < MIN_SWING_V:
        raise ValueError(f"{name} is flat from {start:g} s on ({swing:.3g} V swing)")
    return t[keep], v


def _edges_of(table, name, start, threshold, hysteresis):
    t, v = _window(table[next(iter(table))], column(table, name), start, name)
    swing = v.max() - v.min()
    if threshold is None:
        threshold = (v.max() + v.min()) / 2
    if hysteresis is None:
        hysteresis = min(0.1 * swing, max(threshold - v.min(), 0.0) / 2)
    return rising_edges(t, v, threshold, hysteresis)


def _divratio(args):
    table = read_table(args.table)
    lo = _edges_of(table, args.lo, args.start, args.threshold, args.hysteresis)
    div = _edges_of(table, args.div, args.start, args.threshold, args.hysteresis)

    ratio = div_ratio(lo, div, args.start, args.periods)
    window = div[div >= args.start]
    first, last = window[0], window[args.periods]
    lo_hz = frequency(lo, first, last)
    div_hz = frequency(div, first, last)
    print(f"div_ratio = {ratio:.5f}")
    print(f"lo_mhz = {lo_hz / 1e6:.4f}")
    print(f"div4_mhz = {div_hz / 1e6:.4f}")


def _startup(args):
    table = read_table(args.table)
    t = table[next(iter(table))]
    v = column(table, args.pos) - column(table, args.neg)

    t90 = rise_time_to_fraction(t, v, args.en_time, args.final)
    times, peaks = cycle_peaks(t, v)
    tail = peaks[times >= t[-1] - 0.1 * (t[-1] - t[0])]
    if len(tail) < 2:
        raise ValueError(f"{len(tail)} half-cycles in the last 10% of the record, at least 2 needed")
    print(f"t90_ns = {t90 * 1e9:.4f}")
    print(f"swing_pk_v = {tail.mean():.5f}")


DIVRATIO_EXAMPLE = "  waveform.py divratio top.dat --lo lo_p --div div4 --start 50e-9\n"
STARTUP_EXAMPLE = "  waveform.py startup start.dat --pos outp --neg outn --en-time 5e-9 --final 1.1\n"


def main(argv=None):
    raw = argparse.RawDescriptionHelpFormatter
    parser = argparse.ArgumentParser(
        prog="waveform.py",
        formatter_class=raw,
        description="""\
Measure a table written by ngspice after `set wr_singlescale` and
`set wr_vecnames` with `wrdata FILE v(a) v(b) ...`, and print the results
as `name = number` lines. Vector names are matched case-insensitively, and
`lo` also finds v(lo). Any problem with the table or the signals is reported
on stderr with exit status 1, and then nothing is printed on stdout.""",
        epilog="examples:\n" + DIVRATIO_EXAMPLE + STARTUP_EXAMPLE,
    )
    commands = parser.add_subparsers(dest="command", required=True)

    # divratio
    divratio = commands.add_parser(
        "divratio",
        formatter_class=raw,
        help="LO edges per DIV4 period",
        description="""\
Count LO rising edges over PERIODS DIV4 periods, starting at the first DIV4
rising edge at or after START, and print

  div_ratio = count / PERIODS
  lo_mhz    = mean LO frequency over the same DIV4 periods
  div4_mhz  = mean DIV4 frequency over the same DIV4 periods

Only the record from START on is used, also for the default thresholds.""",
        epilog="example:\n" + DIVRATIO_EXAMPLE,
    )
    divratio.add_argument("table", metavar="FILE", help="wrdata table")
    divratio.add_argument("--lo", required=True, metavar="NAME", help="LO vector")
    divratio.add_argument("--div", required=True, metavar="NAME", help="DIV4 vector")
    divratio.add_argument("--start", required=True, type=float, metavar="SECONDS", help="skip the record before this time")
    divratio.add_argument("--threshold", type=float, metavar="V",
                          help="edge threshold (default: midpoint of each signal's min and max)")
    divratio.add_argument("--hysteresis", type=float, metavar="V",
                          help="a new edge needs the signal below threshold minus this (default: 10%% of each "
                          "signal's swing, at most half the way from threshold down to its minimum)")
    divratio.add_argument("--periods", type=int, default=16, metavar="N", help="DIV4 periods counted (default: 16)")
    divratio.set_defaults(run=_divratio)

    # startup
    startup = commands.add_parser(
        "startup",
        formatter_class=raw,
        help="start-up time and settled swing",
        description="""\
Take v = v(POS) - v(NEG), find the peak |v| of every half-cycle between zero
crossings, and print

  t90_ns     = time from EN_TIME until a half-cycle peak first reaches
               0.9 x FINAL, in ns
  swing_pk_v = mean half-cycle peak over the last 10% of the record, in V

FINAL is the settled differential peak amplitude, taken from a separate
long run.""",
        epilog="example:\n" + STARTUP_EXAMPLE,
    )
    startup.add_argument("table", metavar="FILE", help="wrdata table")
    startup.add_argument("--pos", required=True, metavar="NAME", help="positive output vector")
    startup.add_argument("--neg", required=True, metavar="NAME", help="negative output vector")
    startup.add_argument("--en-time", required=True, type=float, metavar="SECONDS", help="time the enable is asserted")
    startup.add_argument("--final", required=True, type=float, metavar="VOLTS", help="settled differential peak amplitude")
    startup.set_defaults(run=_startup)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (OSError, ValueError) as error:
        print(f"waveform.py {args.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
