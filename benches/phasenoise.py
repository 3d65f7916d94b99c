#!/usr/bin/env python3
"""Phase noise estimate from the impulse sensitivity function on transistors, with .noise densities at the operating point."""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import phase_noise  # noqa: E402
import spice_run  # noqa: E402
import waveform  # noqa: E402

# a code and tuning voltage near the middle of the band at typical
CODE = 5
VTUNE = 0.9
OFFSET = 1e6

# White densities are read between the flicker corner and the tank's resonance. Near the
# carrier the operating point's negative resistance distorts the input-referred density.
WHITE_LO = 150e6
WHITE_HI = 250e6

PHASES = 32
SETTLE = 100e-9
SLOT_CYCLES = 12
SKIP_CYCLES = 6
DQ = 30e-15
PULSE = 20e-12

# injection nodes: tank nodes and the tail node inside the pair
NODES = {"tp": "outp", "tn": "outn", "tail": "xvco.xpair.tail"}

NOISE = """* zantank noise densities at the operating point
{circuit}
ITP 0 outp dc 0 ac 0
ITN 0 outn dc 0 ac 0
ITAIL 0 xvco.xpair.tail dc 0 ac 0
.control
{runs}.endc
.end
"""

NOISE_RUN = """noise v({net}) {source} lin 3 {start} {stop}
let s = noise1.inoise_spectrum[1]
echo "density_{kind} {net} $&s"
destroy all
"""
SOURCES = {"outp": "ITP", "outn": "ITN", "xvco.xpair.tail": "ITAIL"}

TRANSIENT = """* zantank ISF run: {name}
{circuit}
{injection}
.option reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xvco.xpair.tail)
tran 1p {stop} 0 2p
wrdata {name}.dat v(outp) v(outn) v(xvco.xpair.tail)
.endc
.end
"""


def noise_runs():
    """A .noise run for each node, around the offset and around the carrier."""
    runs = []
    for net, source in SOURCES.items():
        runs.append(NOISE_RUN.format(net=net, source=source, kind="low", start=0.9 * OFFSET, stop=1.1 * OFFSET))
        runs.append(NOISE_RUN.format(net=net, source=source, kind="white", start=WHITE_LO, stop=WHITE_HI))
    return "".join(runs)


def densities(log):
    found = {}
    for kind, node, value in re.findall(r"^density_(low|white) (\S+) (\S+)$", log, re.MULTILINE):
        density = float(value)
        if not (math.isfinite(density) and density > 0):
            raise ValueError(f".noise gave {value} A/rtHz at {node}")
        found[(kind, node)] = density ** 2
    for node in NODES.values():
        for kind in ("low", "white"):
            if (kind, node) not in found:
                raise ValueError(f"no {kind} noise density for {node} in the .noise log")
    return found


def edges_of(folder, name):
    table = waveform.read_table(os.path.join(folder, name + ".dat"))
    v = waveform.column(table, "outp") - waveform.column(table, "outn")
    return table, waveform.rising_edges(table["time"], v, 0.0, 0.05)


def injection_times(edges, period):
    """Time of each injection: one slot of SLOT_CYCLES cycles for each phase, after SETTLE."""
    first = np.flatnonzero(edges > SETTLE)[0]
    return [edges[first + slot * SLOT_CYCLES] + period * slot / PHASES for slot in range(PHASES)]


def pwl(times):
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + PULSE / 2:.6e} {2 * DQ / PULSE:.6e}", f"{start + PULSE:.6e} 0"]
    return " ".join(points)


def main():
    folder = spice_run.work_folder()
    text = spice_run.vco(CODE, VTUNE)

    # reference run, and the noise densities beside it
    stop = SETTLE + (PHASES + 1) * SLOT_CYCLES / 2.3e9 + 10e-9
    reference, noise_log = spice_run.run_all(folder, [
        ("reference", TRANSIENT.format(name="reference", circuit=text, injection="", stop=stop)),
        ("noise", NOISE.format(circuit=text, runs=noise_runs())),
    ])
    table, ref_edges = edges_of(folder, "reference")
    period = 1 / waveform.frequency(ref_edges, SETTLE)
    f0 = 1 / period
    times = injection_times(ref_edges, period)
    if times[-1] + SLOT_CYCLES * period > ref_edges[-1]:
        raise ValueError("the reference run ends before the last injection slot")

    # amplitude of each node for qmax, from the reference run
    late = table["time"] > SETTLE
    amplitude = {key: 0.5 * float(np.ptp(waveform.column(table, net)[late])) for key, net in NODES.items()}

    # one run for each node, all 32 phases in it
    runs = [(f"inject_{key}", TRANSIENT.format(name=f"inject_{key}", circuit=text, stop=stop,
                                             injection=f"IINJ 0 {net} pwl({pwl(times)})"))
            for key, net in NODES.items()]
    spice_run.run_all(folder, runs, workers=3)
    noise = densities(noise_log)

    nodes = []
    for key, net in NODES.items():
        _, inj_edges = edges_of(folder, f"inject_{key}")
        cumulative = []
        for slot, start in enumerate(times):
            after = start + SKIP_CYCLES * period
            until = start + (SLOT_CYCLES - 1) * period
            cumulative.append(phase_noise.phase_shift(ref_edges, inj_edges, period, after, until))
        dphi = np.diff([0.0] + cumulative)
        # qmax from the node's own swing and capacitance cancels in the estimate; it only scales Gamma
        qmax = 2.7e-12 * max(amplitude[key], 1e-3)
        gamma = phase_noise.isf(dphi, DQ, qmax)
        nodes.append({"name": key, "gamma": gamma, "qmax": qmax,
                      "s_white": noise[("white", net)], "s_low": noise[("low", net)]})
        print(f"gamma_rms_{key} = {math.sqrt(np.mean(gamma ** 2)):.4f}")
        print(f"gamma_dc_{key} = {np.mean(gamma):.4f}")

    total, shares = phase_noise.estimate(nodes, f0, OFFSET)
    print(f"f0_mhz = {f0 / 1e6:.2f}")
    for key, share in shares.items():
        print(f"pn_share_{key}_dbc = {share:.2f}")
    print(f"pn_1mhz_dbc = {total:.2f}")
    print("# an estimate: ISF by charge injection, white and 1 MHz densities from .noise at the operating point")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError, IndexError) as error:
        print(f"phasenoise: error: {error}", file=sys.stderr)
        sys.exit(1)
