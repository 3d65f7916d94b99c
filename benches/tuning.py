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

SETTLE = 70e-9
STOP = 100e-9

DECK = """* zantank oscillation frequency at one band code and tuning voltage
{header}{netlist}
VDD vdd 0 {{vdd}}
VEN en_src 0 {{vdd}}
REN en_src en 1k
IREF ibias 0 50u
RIBIAS ibias 0 1meg
CIBIAS ibias 0 500f
VTUNE vtune_src 0 {vtune}
RTUNE vtune_src vtune 2k
{bands}
XVCO vdd vdd vdd vdd 0 en ibias vtune b0 b1 b2 b3 outp outn outp outn lo_p lo_n vbn zantank_vco
XDIV vdd vdd vdd 0 en vbn lo_p lo_n div4 zantank_div
CLOP lo_p 0 20f
CLON lo_n 0 20f
CDIV4 div4 0 15f

* seed, a few uA of 10 ps gaussian steps with a fixed seed (the tank's thermal noise from .noise in the start-up bench)
VSEED seed 0 trrandom(2 10p 3p 1 0)
GSEEDP 0 outp seed 0 2u
GSEEDN outn 0 seed 0 2u
.nodeset v(outp)=0.65 v(outn)=0.65

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 5p {stop} 0 5p
wrdata {name}.dat v(outp) v(outn)
.endc
.end
"""


def deck(name, code, vtune, temp, vdd):
    bands = "\n".join(f"VB{bit} b{bit} 0 {vdd if code >> bit & 1 else 0:g}" for bit in range(4))
    return DECK.format(header=spice_run.header(temp, vdd), netlist=spice_run.netlist(), vtune=vtune,
                       bands=bands, stop=STOP, name=name)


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

    # search at production test
    result = band_search.trim(lambda code: measure(folder, code, 0.3, TEST_TEMP, TEST_VDD),
                              lambda code: measure(folder, code, 1.5, TEST_TEMP, TEST_VDD))
    code = result["code"]
    print(f"trim_code = {code}")
    print(f"trim_ok = {int(result['ok'])}")
    print(f"test_fmax_mhz = {result['f_low_mhz']:.2f}")
    print(f"test_fmin_mhz = {result['f_high_mhz']:.2f}")
    print(f"# {result['reason']}")

    # the held code at this corner's supply and temperature
    names = [f"held_vtune{vtune:g}" for vtune in (0.3, 1.5)]
    spice_run.run_all(folder, [(name, deck(name, code, vtune, temp, vdd)) for name, vtune in zip(names, (0.3, 1.5))])
    fmax, fmin = (frequency_mhz(folder, name) for name in names)
    print(f"fmax_mhz = {fmax:.2f}")
    print(f"fmin_mhz = {fmin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"tuning: error: {error}", file=sys.stderr)
        sys.exit(1)
