#!/usr/bin/env python3
"""Start-up time and settled swing from the two runs of benches/startup.sp."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

EN_TIME = 5e-9


def settled_peak(path):
    table = waveform.read_table(path)
    t = table["time"]
    v = waveform.column(table, "v(tp)") - waveform.column(table, "v(tn)")
    times, peaks = waveform.cycle_peaks(t, v)
    tail = peaks[times >= t[-1] - 0.1 * (t[-1] - t[0])]
    if len(tail) < 10:
        raise ValueError(f"{path}: too few cycles in the last tenth of the record")
    return float(tail.mean())


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    final = settled_peak(os.path.join(folder, "settled.dat"))
    table = waveform.read_table(os.path.join(folder, "startup.dat"))
    t = table["time"]
    v = waveform.column(table, "v(tp)") - waveform.column(table, "v(tn)")
    t90 = waveform.rise_time_to_fraction(t, v, EN_TIME, final)
    print(f"t90_ns = {t90 * 1e9:.3f}")
    print(f"swing_pk_v = {final:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"startup_post: error: {error}", file=sys.stderr)
        sys.exit(1)
