#!/usr/bin/env python3
"""zt_trim's prescaler and counter, in Icarus under ngspice's d_cosim, count the transistor DIV4 for one 64-cycle window."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice_run  # noqa: E402
import waveform  # noqa: E402

CODE = 8
VTUNE = 0.9

REF_PERIOD = 31.25e-9
WINDOW_CYCLES = 64

# The window opens about 0.29 us in, after reset, start and a 4-cycle wait, and zt_trim takes
# its count about 0.16 us after it shuts.
STOP = 2.5e-6

# The count and the LO frequency come from the same run, so the frequency error of 10 ps steps
# (about 40 a cycle; at tt the LO reads 0.09% below the tuning bench's 4 ps run of the same code)
# is in both and cancels; the divider's edges still take the shorter steps that the error
# control asks for.
DECK = """* zantank: zt_trim counting the transistor DIV4 over one short window
{circuit}
* 32 MHz reference with 0.5 ns edges through 200 ohm into the logic's clock pin
VREF ref_src 0 PULSE(0 {vdd} 20n 0.5n 0.5n {high} {period})
RREF ref_src clk_ref 200
CREF clk_ref 0 5f

* zt_trim in Icarus, fed at mid-supply thresholds
ATHRESHOLD [clk_ref div4] [clk_ref_d div4_d] threshold
.model threshold adc_bridge(in_low={half} in_high={half} rise_delay=1e-12 fall_delay=1e-12)
ATRIM [clk_ref_d div4_d] [window_d] trim
.model trim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12
AWINDOW [window_d] [window] level
.model level dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
RWINDOW window 0 1meg

.control
set wr_singlescale
set wr_vecnames
save v(lo_p) v(window)
tran 10p {stop} 0 10p
wrdata count.dat v(lo_p) v(window)
.endc
.end
"""


def compile_logic(folder):
    """Icarus build of the wrapper and zt_trim, for d_cosim."""
    vvp = os.path.join(folder, "trim_count.vvp")
    sources = [os.path.join(spice_run.ROOT, "benches", "trim_count.sv"), os.path.join(spice_run.ROOT, "rtl", "zt_trim.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", vvp, *sources], check=True)
    return vvp


def read_count(log):
    """The count that the wrapper printed; raise unless there is exactly one."""
    found = re.findall(r"trim_count count = (\S*)", log)
    if len(found) != 1:
        raise ValueError(f"expected one count from the logic, found {len(found)}")
    if not found[0].isdigit():
        raise ValueError(f"count {found[0]!r} is not a number")
    return int(found[0])


def window_times(t, window, vdd):
    """Opening and closing time of the single window."""
    opened = waveform.rising_edges(t, window, vdd / 2)
    closed = waveform.rising_edges(t, -window, -vdd / 2)
    if len(opened) != 1 or len(closed) != 1 or closed[0] <= opened[0]:
        raise ValueError(f"expected one window, found {len(opened)} openings and {len(closed)} closings")
    return opened[0], closed[0]


def expected_count(lo_mhz):
    """Counts of DIV4/4 in the window: the LO in MHz over 8 at 64 cycles of 32 MHz."""
    return lo_mhz * 1e6 / 16 * WINDOW_CYCLES * REF_PERIOD


def main():
    folder = spice_run.work_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vvp = compile_logic(folder)

    deck = DECK.format(circuit=spice_run.vco(CODE, VTUNE), vdd=vdd, half=vdd / 2, period=REF_PERIOD,
                       high=REF_PERIOD / 2 - 0.5e-9, vvp=vvp, stop=STOP)
    log = spice_run.run(folder, "count", deck)
    count = read_count(log)

    table = waveform.read_table(os.path.join(folder, "count.dat"))
    t = table["time"]
    opened, closed = window_times(t, waveform.column(table, "window"), vdd)
    window_s = closed - opened
    if abs(window_s - WINDOW_CYCLES * REF_PERIOD) > 0.1 * REF_PERIOD:
        raise ValueError(f"window of {window_s * 1e9:.2f} ns, not {WINDOW_CYCLES} reference cycles")
    lo_mhz = waveform.frequency(waveform.rising_edges(t, waveform.column(table, "lo_p"), vdd / 2), opened, closed) / 1e6

    expected = expected_count(lo_mhz)
    print(f"lo_mhz = {lo_mhz:.2f}")
    print(f"count = {count}")
    print(f"count_expected = {expected:.2f}")
    print(f"count_error = {count - expected:.2f}")


if __name__ == "__main__":
    main()
