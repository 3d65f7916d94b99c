#!/usr/bin/env python3
"""Start-up time and settled swing from the two runs of benches/startup.sp."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

EN_TIME = 5e-9
# The pair's supply current ripples at twice the carrier. Two running means of 1 ns (about
# five ripple periods each) leave well under 1% of it, and lag the mean by about 1 ns.
CURRENT_WINDOW = 1e-9

# A tank that never started still shows the seed noise (tens of uV), and t90 read against it
# means nothing, so the settled run must oscillate clearly and inside the tuning range.
SWING_FLOOR_V = 0.1
FREQUENCY_RANGE_HZ = (1.8e9, 3.0e9)


def settled_peak(table):
    t = table["time"]
    v = waveform.column(table, "v(tp)") - waveform.column(table, "v(tn)")
    times, peaks = waveform.cycle_peaks(t, v)
    tail = peaks[times >= t[-1] - 0.1 * (t[-1] - t[0])]
    if len(tail) < 10:
        raise ValueError("settled run: too few cycles in the last tenth of the record")
    peak = float(tail.mean())
    if peak < SWING_FLOOR_V:
        raise ValueError(f"settled run: {peak * 1e3:.3g} mV peak, below the {SWING_FLOOR_V * 1e3:.0f} mV floor, "
                         "so the oscillator did not start")
    return peak


def settled_frequency(table):
    """Oscillation frequency over the last tenth of the settled run, in Hz."""
    t = table["time"]
    v = waveform.column(table, "v(tp)") - waveform.column(table, "v(tn)")
    late = t >= t[-1] - 0.1 * (t[-1] - t[0])
    edges = waveform.rising_edges(t[late], v[late], 0.0, SWING_FLOOR_V / 2)
    hertz = waveform.frequency(edges, t[late][0])
    low, high = FREQUENCY_RANGE_HZ
    if not low <= hertz <= high:
        raise ValueError(f"settled run: oscillates at {hertz / 1e6:.1f} MHz, outside {low / 1e6:.0f} to "
                         f"{high / 1e6:.0f} MHz")
    return hertz


def settled_current(table):
    """Mean tail current over the last tenth of the settled run, in A."""
    t = table["time"]
    i = waveform.column(table, "i(vpair)")
    late = t >= t[-1] - 0.1 * (t[-1] - t[0])
    times, mean = waveform.running_mean(t[late], i[late], t[late][-1] - t[late][0])
    return float(mean[-1])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    settled = waveform.read_table(os.path.join(folder, "settled.dat"))
    final = settled_peak(settled)
    hertz = settled_frequency(settled)
    tail_final = settled_current(settled)
    table = waveform.read_table(os.path.join(folder, "startup.dat"))
    t = table["time"]
    v = waveform.column(table, "v(tp)") - waveform.column(table, "v(tn)")
    t90 = waveform.rise_time_to_fraction(t, v, EN_TIME, final)
    times, tail = waveform.running_mean(t, waveform.column(table, "i(vpair)"), CURRENT_WINDOW)
    times, tail = waveform.running_mean(times, tail, CURRENT_WINDOW)
    # The pair's supply switch charges the pair and tank at enable, so the supply current
    # spikes well before the tail has settled. The time counts from its last rise through 90%.
    tail_t90 = waveform.settling_time_to_fraction(times, tail, EN_TIME, tail_final)
    print(f"t90_ns = {t90 * 1e9:.3f}")
    print(f"swing_pk_v = {final:.4f}")
    print(f"tail_t90_ns = {tail_t90 * 1e9:.3f}")
    print(f"tail_ma = {tail_final * 1e3:.4f}")
    print(f"fosc_mhz = {hertz / 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"startup_post: error: {error}", file=sys.stderr)
        sys.exit(1)
