#!/usr/bin/env python3
"""Band-edge trim of the transistor VCO at production test, then its tuning range at the corner's own supply and temperature."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import band_search  # noqa: E402
import spice_run  # noqa: E402
import waveform  # noqa: E402

# production test condition: the code is chosen here and then held
TEST_TEMP = 27.0
TEST_VDD = 1.8

# A 40 ns run read from 25 ns on gives the frequency of a 100 ns run read from 70 ns on within
# 0.003% at VTUNE 0.3 and 1.5 V and reads at most 0.05% high at 0.9 V, where the VTUNE node is
# still settling through its 2 kohm source (codes 0, 8 and 15 at tt, code 8 at ss, code 15 at
# ss_hot_rc_low, codes 2 and 8 at ff, the last two the worst)
SETTLE = 25e-9
STOP = 40e-9

# 4 ps steps, about 100 a cycle: the trapezoidal rule then reads the frequency about 0.03% low
# (0.02% at 3 ps and 0.06% at 5 ps against 2 ps, from runs of one deck; 4 ps read 0.013% below
# 3 ps at tt, code 8, VTUNE 0.9 V)
DECK = """* zantank oscillation frequency at one band code and tuning voltage
{circuit}
.control
set wr_singlescale
set wr_vecnames
{presettle}save v(outp) v(outn)
tran 4p {stop} 0 4p
wrdata {name}.dat v(outp) v(outn)
.endc
.end
"""


def deck(name, code, vtune, temp, vdd):
    return DECK.format(circuit=spice_run.vco(code, vtune, temp, vdd), presettle=spice_run.presettle(), stop=STOP,
                       name=name)


def frequency_mhz(folder, name):
    table = waveform.read_table(os.path.join(folder, name + ".dat"))
    v = waveform.column(table, "outp") - waveform.column(table, "outn")
    edges = waveform.rising_edges(table["time"], v, 0.0, 0.05)
    return waveform.frequency(edges, SETTLE) / 1e6


def measure(folder, code, vtune, temp, vdd):
    name = f"code{code}_vtune{vtune:g}_{temp:g}C_{vdd:g}V"
    spice_run.run(folder, name, deck(name, code, vtune, temp, vdd))
    return frequency_mhz(folder, name)


def main():
    folder = spice_run.work_folder()
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # search at production test, at the fast end first
    fast, slow = band_search.FAST_VTUNE, band_search.SLOW_VTUNE
    result = band_search.trim(lambda code: measure(folder, code, fast, TEST_TEMP, TEST_VDD),
                              lambda code: measure(folder, code, slow, TEST_TEMP, TEST_VDD))
    code = result["code"]
    print(f"trim_code = {code}")
    print(f"trim_ok = {int(result['ok'])}")
    print(f"test_fmax_mhz = {result['fmax_mhz']:.2f}")
    print(f"test_fmin_mhz = {result['fmin_mhz']:.2f}")
    print(f"# {result['reason']}")

    # the held code at this corner's supply and temperature
    names = [f"held_vtune{vtune:g}" for vtune in (fast, slow)]
    spice_run.run_all(folder, [(name, deck(name, code, vtune, temp, vdd)) for name, vtune in zip(names, (fast, slow))])
    fmax, fmin = (frequency_mhz(folder, name) for name in names)
    print(f"fmax_mhz = {fmax:.2f}")
    print(f"fmin_mhz = {fmin:.2f}")

    for name, value in guard_case(result, fmax, fmin).items():
        print(f"{name} = {value:.2f}")


def guard_case(result, fmax, fmin):
    """Drift of the held code from test to use, and the worst code that the guards let through."""
    drift_high = fmax - result["fmax_mhz"]
    drift_low = fmin - result["fmin_mhz"]
    return {"drift_fmax_mhz": drift_high, "drift_fmin_mhz": drift_low,
            "guard_fmax_mhz": band_search.HIGH_GUARD_MHZ + drift_high,
            "guard_fmin_mhz": band_search.LOW_GUARD_MHZ + drift_low}


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"tuning: error: {error}", file=sys.stderr)
        sys.exit(1)
