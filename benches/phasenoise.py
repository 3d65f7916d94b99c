#!/usr/bin/env python3
"""Phase noise estimate of the oscillator on transistors, one share for each physical noise source."""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import injection  # noqa: E402
import phase_noise  # noqa: E402
import spice_run  # noqa: E402
import waveform  # noqa: E402

# a code and tuning voltage near the middle of the band at typical
CODE = 5
VTUNE = 0.9
OFFSET = 1e6
# the datasheet's curve, printed beside the 1 MHz figure
CURVE_OFFSETS = (1e5, 3e5, 3e6, 1e7)
FREQUENCY_GUESS = 2.3e9

TAIL = "xvco.xpair.tail"
VBP = "xvco.vbp"
GATES = ("xvco.xtank.gp", "xvco.xtank.gn")
SAVES = ["outp", "outn", TAIL, VBP, "vdd", *GATES]
PAIR_PORTS = {"VDD": "vdd", "VSS": "0", "VBP": VBP, "AP": "outp", "AN": "outn"}
PAIR_LINE = "XVCO vdd vdd vdd vdd 0 en ibias vtune b0 b1 b2 b3 outp outn outp outn lo_p lo_n vbn zantank_vco"

# Steps, about 1% of the tail current and of the tuning range, made at STEP_TIME after the start.
# The varactor gates hang on 1 Mohm and follow the tank and VTUNE through their capacitances at
# 1 MHz, but not at DC, so a step from the operating point would read the gains too high.
TAIL_STEP = 40e-6
VTUNE_STEP = 10e-3
GATE_STEP = 1e-3
STEP_TIME = 30e-9
STEP_STOP = 150e-9
STEP_WINDOW = (95e-9, 145e-9)
# charge put on each varactor gate at STEP_TIME, a few millivolts on about 11 pF
GATE_CHARGE = 50e-15

# Small-signal checks. At 3 fC and tt the tail gains read -13.8 MHz/mA from injection and
# -14.4 MHz/mA from a DC step, and the superposition error 1.1%. An earlier run at 30 fC gave
# 7% and 16%.
GAIN_AGREEMENT = 1.1
# Gains within 1 MHz/mA of each other agree whatever their ratio, because the ISF's mean is good
# to only about 0.2 to 0.3 MHz/mA (0.19 on an ideal oscillator with no tail gain, 0.27 for the
# differential ISF here, whose mean should be zero). At -14 MHz/mA the 10% ratio is the tighter
# test, and a tail gain under 1 MHz/mA puts the vbp line more than 20 dB below today's.
GAIN_FLOOR = 1e9
SUPERPOSITION_LIMIT = 0.1

WORKERS = int(os.environ.get("PHASENOISE_WORKERS", "4"))

NETWORK_RUNS = """noise v({vbp}) VNOISEIN lin 3 {start} {stop}
let density = noise1.onoise_spectrum[1]
echo "density_vbp $&density"
destroy all
noise v(gate_mean) VNOISEIN lin 3 {start} {stop}
let density = noise1.onoise_spectrum[1]
echo "density_gate $&density"
destroy all
"""

CURVE_RUN = """noise v({vbp}) VNOISEIN lin 3 {start} {stop}
let density = noise1.onoise_spectrum[1]
echo "density_vbp_at {offset:.6e} $&density"
destroy all
noise v(gate_mean) VNOISEIN lin 3 {start} {stop}
let density = noise1.onoise_spectrum[1]
echo "density_gate_at {offset:.6e} $&density"
destroy all
"""

# the mean of the two varactor gates, whose noise moves both capacitances together
GATE_MEAN = "BGATE gate_mean 0 v=(v({0})+v({1}))/2\n".format(*GATES)


def pair_devices():
    """The MOS lines of zt_pair as (label, terminal nets, model and parameters)."""
    path = os.path.join(spice_run.ROOT, "cells", "zt_pair.spice")
    with open(path) as handle:
        lines = handle.read().splitlines()
    devices = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("XM"):
            continue
        if len(fields) < 6:
            raise ValueError(f"{path}: short device line {line!r}")
        label = fields[0][1:].lower()
        nets = [PAIR_PORTS.get(net, f"xvco.xpair.{net.lower()}") for net in fields[1:5]]
        devices.append((label, dict(zip("dgsb", nets)), " ".join(fields[5:])))
    if len(devices) != 6:
        raise ValueError(f"{path}: {len(devices)} MOS lines, the pair and its tail have 6")
    return devices


def tank_device(name, nets):
    """Model and parameters of one of zt_tank's devices, after its nets."""
    path = os.path.join(spice_run.ROOT, "cells", "zt_tank.spice")
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].upper() == name:
                if len(fields) <= nets + 1:
                    raise ValueError(f"{path}: short {name} line")
                return " ".join(fields[nets + 1:])
    raise ValueError(f"{path}: no {name} line")


def varactor():
    """Model and parameters of the varactor on GP."""
    return tank_device("XCVP", 3)


def coupling():
    """Model and parameters of the capacitor from TP to GP."""
    return tank_device("XCCP", 2)


def gate_level(table, window):
    """Mean of the two varactor gates over a window of a run."""
    inside = (table["time"] >= window[0]) & (table["time"] <= window[1])
    if not inside.any():
        raise ValueError("no samples in the step window")
    return float(np.mean(sum(waveform.column(table, net)[inside] for net in GATES)) / 2)


def vtune_stepped(text):
    """The oscillator deck with VTUNE stepped by VTUNE_STEP at STEP_TIME."""
    pattern = re.compile(r"^VTUNE vtune_src 0 (\S+)$", re.MULTILINE)
    match = pattern.search(text)
    if not match:
        raise ValueError("no VTUNE source in the oscillator deck")
    value = injection.spice_number(match.group(1))
    wave = f"pwl(0 {value:.6g} {STEP_TIME:.6e} {value:.6g} {STEP_TIME + 0.1e-9:.6e} {value + VTUNE_STEP:.6g})"
    return pattern.sub(f"VTUNE vtune_src 0 {wave}", text, count=1)


def net_key(net):
    return {"0": "ground", TAIL: "tail", VBP: "vbp"}.get(net, net)


def pattern_of(drain, source):
    return f"{net_key(drain)}_{net_key(source)}", ((drain, source),)


def temperature(header):
    match = re.search(r"^\.temp\s+(\S+)", header, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError("no .temp line in the sign-off header")
    return float(match.group(1))


def tune_resistance(text):
    match = re.search(r"^RTUNE\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise ValueError("no RTUNE line in the oscillator deck")
    return injection.spice_number(match.group(1))


def tail_gains(h_tail, f_reference, f_step, step):
    """Tail gain in Hz/A from the tail ISF's mean and from a DC step of tail current, which must agree."""
    gain_isf = float(np.mean(h_tail)) / (2 * math.pi)
    gain_step = (f_step - f_reference) / step
    if not (math.isfinite(gain_isf) and math.isfinite(gain_step)):
        raise ValueError(f"tail gain {gain_isf} Hz/A from injection and {gain_step} Hz/A from a DC step")
    within_floor = abs(gain_isf - gain_step) <= GAIN_FLOOR
    within_ratio = gain_step != 0 and 1 / GAIN_AGREEMENT < gain_isf / gain_step < GAIN_AGREEMENT
    if not (within_floor or within_ratio):
        raise ValueError(f"tail gain {gain_isf * 1e-9:.2f} MHz/mA from injection but "
                         f"{gain_step * 1e-9:.2f} MHz/mA from a DC step")
    return gain_isf, gain_step


def tank_shares(h, four_kt, y_inductor, y_pp, y_np, offset):
    """Shares of the inductor's loss and of the rest of the tank's loss, differential and common.

    y_pp and y_np are the tank network's admittances at the carrier with the pair held apart,
    y_inductor the inductor's alone.
    """
    y_pp, y_np = y_pp - y_inductor, y_np + y_inductor
    own, mutual = four_kt * y_pp.real, four_kt * y_np.real
    if own - mutual <= 0 or own + mutual < 0:
        raise ValueError(f"tank network has no loss (Re Y = {y_pp.real:.3g} and {y_np.real:.3g} S)")
    return {"inductor": phase_noise.cyclostationary_share(h["outp_outn"], four_kt * y_inductor.real, 0.0, offset),
            "tank_differential": phase_noise.cyclostationary_share(h["outp_outn"], (own - mutual) / 2, 0.0, offset),
            "tank_common": phase_noise.cyclostationary_share(h["common"], (own + mutual) / 2, 0.0, offset)}


def superposition_error(h):
    """Difference of the tank's differential ISF from its two single-node ISFs, relative to its rms."""
    separate = h["outp_ground"] - h["outn_ground"]
    error = math.sqrt(np.mean((h["outp_outn"] - separate) ** 2) / np.mean(h["outp_outn"] ** 2))
    if error > SUPERPOSITION_LIMIT:
        raise ValueError(f"the tank's differential ISF differs from its two single-node ISFs by {error:.0%}")
    return error


def density(log, label):
    """A noise density (V^2/Hz) that the network run echoed under label."""
    match = re.search(rf"^{re.escape(label)} (\S+)$", log, re.MULTILINE)
    if not match:
        raise ValueError(f"no {label} in the network log")
    value = float(match.group(1)) ** 2
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{label} is {match.group(1)}")
    return value


def held_pair(text, common_mode):
    """The oscillator deck with the pair's drains and gates held at the tank's DC level."""
    if PAIR_LINE not in text:
        raise ValueError("the oscillator deck no longer joins the pair to the tank as expected")
    held = text.replace(PAIR_LINE, PAIR_LINE.replace("outp outn outp outn", "pair_p pair_n outp outn"))
    held = re.sub(r"^\.nodeset v\(outp\).*$", "", held, flags=re.MULTILINE)
    return (held + f"VHOLDP pair_p 0 dc {common_mode:.6g}\nVHOLDN pair_n 0 dc {common_mode:.6g}\n"
            + injection.NOISE_INPUT + "\n")


def main():
    folder = spice_run.work_folder()
    text = spice_run.vco(CODE, VTUNE)
    header = spice_run.header()
    four_kt = injection.thermal(temperature(header))
    devices = pair_devices()

    # reference and static steps
    spice_run.run_all(folder, [
        injection.reference_deck(text, SAVES, FREQUENCY_GUESS),
        ("tail_step", injection.transient("tail_step", text, SAVES[:2], STEP_STOP,
                                          f"ISTEP 0 {TAIL} pwl(0 0 {STEP_TIME:.6e} 0 "
                                          f"{STEP_TIME + 0.1e-9:.6e} {TAIL_STEP:g})")),
        ("vtune_step", injection.transient("vtune_step", vtune_stepped(text), SAVES[:2], STEP_STOP)),
        ("gate_step", injection.transient("gate_step", text, SAVES[:2] + list(GATES), STEP_STOP,
                                          "\n".join(f"IGATE{index} 0 {net} pwl(0 0 {STEP_TIME:.6e} 0 "
                                                     f"{STEP_TIME + 0.5e-9:.6e} {2 * GATE_CHARGE / 1e-9:.6g} "
                                                     f"{STEP_TIME + 1e-9:.6e} 0)"
                                                     for index, net in enumerate(GATES)))),
    ], workers=WORKERS)
    reference = injection.Reference(folder, "reference", "outp", "outn")
    f0 = reference.frequency
    table = reference.table
    late = table["time"] > injection.SETTLE
    common_mode = float(np.mean((table["v(outp)"] + table["v(outn)"])[late]) / 2)

    # injection patterns, one for each pair of terminals
    patterns = {"outp_outn": (("outp", "outn"),), "common": (("outp", "0"), ("outn", "0"))}
    channel = {}
    for label, nets, _ in devices:
        key, pattern = pattern_of(nets["d"], nets["s"])
        patterns[key] = pattern
        channel[label] = key

    # lone devices at each phase's bias
    bias = injection.bias_at(table, reference.times, sorted({net for _, nets, _ in devices for net in nets.values()
                                                             if net != "0"}))
    lone = {label: (model, {terminal: np.zeros(injection.PHASES) if net == "0" else bias[net]
                            for terminal, net in nets.items()})
            for label, nets, model in devices}
    tail_devices = [label for label, nets, _ in devices if nets["d"] == TAIL]
    frequencies = (f0, OFFSET) + CURVE_OFFSETS
    device_deck = injection.device_noise_deck("lone devices", header + spice_run.netlist(), lone, frequencies,
                                              stepped=tail_devices, gate_step=GATE_STEP)

    # tank network at its DC level, and the vbp line's noise
    network = injection.admittance_deck("tank network", held_pair(text, common_mode) + GATE_MEAN,
                                        [("outp", common_mode), ("outn", common_mode)], f0)
    curve_runs = "".join(CURVE_RUN.format(vbp=VBP, start=0.99 * offset, stop=1.01 * offset, offset=offset)
                         for offset in CURVE_OFFSETS)
    network = network.replace(".endc", NETWORK_RUNS.format(vbp=VBP, start=0.99 * OFFSET, stop=1.01 * OFFSET)
                              + curve_runs + ".endc", 1)
    inductor = header + spice_run.netlist() + "XLONE lone_p 0 zt_inductor\n"
    inductor_deck = injection.admittance_deck("inductor", inductor, [("lone_p", 0.0)], f0)
    gate_dc = gate_level(table, (injection.SETTLE, table["time"][-1]))
    lone_varactor = (header + spice_run.netlist() + f"VHOLDTUNE lone_tune 0 dc {VTUNE}\n"
                     f"VHOLDGATE lone_bias 0 dc {gate_dc:.6g}\nRHOLDGATE lone_bias lone_g 1e9\n"
                     f"XLONEC lone_g lone_v {coupling()}\nXLONE lone_g lone_tune 0 {varactor()}\n")
    varactor_deck = injection.admittance_deck("varactor", lone_varactor, [("lone_v", common_mode)], f0)

    decks = injection.injection_decks(reference, text, SAVES[:2], patterns, injection.record_length(FREQUENCY_GUESS))
    logs = spice_run.run_all(folder, [("devices", device_deck), ("network", network), ("inductor", inductor_deck),
                                      ("varactor", varactor_deck)] + decks, workers=WORKERS)
    device_log, network_log, inductor_log, varactor_log = logs[:4]
    h = injection.read_sensitivities(folder, reference, patterns)
    densities, currents = injection.device_noise(device_log, lone, frequencies)

    # inductor loss, and the tank, bank, varactor and buffer losses as 4kT Re(Y)
    y_inductor = injection.admittances(inductor_log, 1)[0]
    y_pp, y_np = injection.admittances(network_log, 2)
    shares = tank_shares(h, four_kt, y_inductor, y_pp, y_np, OFFSET)
    tank_loss = (y_pp - y_inductor).real - (y_np + y_inductor).real

    # The kit's varactor resistance is noiseless in .noise, so its part of the tank loss is shown.
    y_varactor = injection.admittances(varactor_log, 1)[0]
    varactor_part = y_varactor.real / tank_loss

    # channel noise along the cycle, flicker through the ISF's mean
    for label, key in channel.items():
        white = densities[label][f0]
        flicker = np.clip(densities[label][OFFSET] - white, 0.0, None)
        shares[label] = phase_noise.cyclostationary_share(h[key], white, flicker, OFFSET)

    # tail gain, from the short injections and from a step
    f_reference = injection.run_frequency(folder, "reference", reference, *STEP_WINDOW)
    f_step = injection.run_frequency(folder, "tail_step", reference, *STEP_WINDOW)
    gain_isf, gain_step = tail_gains(h[channel[tail_devices[0]]], f_reference, f_step, TAIL_STEP)

    # vbp line, a baseband tail current through the step's gain
    gm = 0.0
    for label in tail_devices:
        steps = [(currents[f"step_{label}_{phase}"] - currents[f"{label}_{phase}"]) / GATE_STEP
                 for phase in range(injection.PHASES)]
        gm += abs(float(np.mean(steps)))
    match = re.search(r"^density_vbp (\S+)$", network_log, re.MULTILINE)
    if not match:
        raise ValueError("no vbp noise density in the network log")
    vbp_density = float(match.group(1)) ** 2
    if not (math.isfinite(vbp_density) and vbp_density > 0):
        raise ValueError(f"vbp noise density is {vbp_density}")
    shares["vbp"] = phase_noise.baseband_share(gain_step, gm**2 * vbp_density, OFFSET)

    # varactor gates, their bias resistors' and VB's noise through the gates' gain
    reference_gates = gate_level(table, STEP_WINDOW)
    gate_table = waveform.read_table(os.path.join(folder, "gate_step.dat"))
    gate_move = gate_level(gate_table, STEP_WINDOW) - reference_gates
    if not abs(gate_move) > 0.5e-3:
        raise ValueError(f"the gate step moved the varactor gates by {gate_move * 1e3:.3f} mV")
    gate_gain = (injection.run_frequency(folder, "gate_step", reference, *STEP_WINDOW) - f_reference) / gate_move
    gate_density = density(network_log, "density_gate")
    shares["varactor_gates"] = phase_noise.baseband_share(gate_gain, gate_density, OFFSET)

    # VTUNE line, through the tuning gain, kept out of the total
    tuning_gain = (injection.run_frequency(folder, "vtune_step", reference, *STEP_WINDOW) - f_reference) / VTUNE_STEP
    vtune_share = phase_noise.baseband_share(tuning_gain, four_kt * tune_resistance(text), OFFSET)

    # superposition check, since the tank's injections also run alone at each node
    superposition = superposition_error(h)

    total, in_dbc = phase_noise.total(shares)

    # the same sources at other offsets, for the curve
    curve = {}
    for offset in CURVE_OFFSETS:
        match = re.search(rf"^density_vbp_at {re.escape(f'{offset:.6e}')} (\S+)$", network_log, re.MULTILINE)
        if not match:
            raise ValueError(f"no vbp noise density at {offset:g} Hz in the network log")
        at = tank_shares(h, four_kt, y_inductor, y_pp, y_np, offset)
        at["vbp"] = phase_noise.baseband_share(gain_step, gm**2 * float(match.group(1)) ** 2, offset)
        at["varactor_gates"] = phase_noise.baseband_share(
            gate_gain, density(network_log, f"density_gate_at {offset:.6e}"), offset)
        for label, key in channel.items():
            white = densities[label][f0]
            flicker = np.clip(densities[label][offset] - white, 0.0, None)
            at[label] = phase_noise.cyclostationary_share(h[key], white, flicker, offset)
        curve[offset] = phase_noise.total(at)[0]
    print(f"f0_mhz = {f0 / 1e6:.2f}")
    print(f"amplitude_v = {reference.amplitude():.4f}")
    for key, values in sorted(h.items()):
        print(f"sensitivity_rms_{key}_per_pc = {math.sqrt(np.mean(values**2)) * 1e-12:.4f}")
        print(f"sensitivity_mean_{key}_per_pc = {np.mean(values) * 1e-12:.4f}")
    print(f"superposition_error = {superposition:.3f}")
    print(f"tank_loss_kohm = {2 / tank_loss * 1e-3:.3f}")
    print(f"varactor_part_of_tank_loss = {varactor_part:.3f}")
    print(f"tail_gain_injection_mhz_per_ma = {gain_isf * 1e-9:.3f}")
    print(f"tail_gain_step_mhz_per_ma = {gain_step * 1e-9:.3f}")
    print(f"tail_gm_ms = {gm * 1e3:.2f}")
    print(f"vbp_noise_nv_per_rthz = {math.sqrt(vbp_density) * 1e9:.2f}")
    print(f"tuning_gain_mhz_per_v = {tuning_gain * 1e-6:.1f}")
    print(f"gate_gain_mhz_per_v = {gate_gain * 1e-6:.1f}")
    print(f"gate_noise_nv_per_rthz = {math.sqrt(gate_density) * 1e9:.3f}")
    for key, share in sorted(in_dbc.items(), key=lambda item: -item[1]):
        print(f"pn_share_{key}_dbc = {share:.2f}")
    print(f"pn_1mhz_dbc = {total:.2f}")
    for offset, value in sorted(curve.items()):
        print(f"pn_curve_{offset / 1e3:g}khz_dbc = {value:.2f}")
    print(f"pn_vtune_line_dbc = {phase_noise.dbc(vtune_share):.2f}")
    print("# an estimate: each source's own density on its own ISF from charge injection, at 1 MHz offset")
    print("# the VTUNE line (2 kohm source) is not in pn_1mhz_dbc, since in use the PLL loop filter sets it")
    print("# tank losses (varactors, bank, buffer input) are 4kT Re(Y) at the tank's DC level")
    print("# the varactor gates' share is their mean's noise, the two sides' difference cancels to first order")
    print("# left out: the buffer's device noise beyond its input loss, and the varactor loss along the cycle")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError, IndexError) as error:
        print(f"phasenoise: error: {error}", file=sys.stderr)
        sys.exit(1)
