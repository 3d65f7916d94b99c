#!/usr/bin/env python3
"""Parameter file of zt_vco_model, from AC runs and one transient of the oscillator at one condition."""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice_run  # noqa: E402
import waveform  # noqa: E402

MODEL = os.path.join(spice_run.ROOT, "model", "zt_vco_model.sv")
SWEEP = os.path.join(spice_run.ROOT, "model", "zt_vco_model_sweep.sv")

# reference case of the transient, mid-band and mid-tune
REFERENCE_CODE = 8
REFERENCE_VTUNE = 0.9
STOP = 60e-9
SETTLE = 30e-9

# frequency of the AC runs that give capacitances, of the one that moves the tail node, and of
# the one that shows the gates' return to VB (time constant near 15 us)
F_AC = 2.44e9
F_TAIL = 1e6
F_GATE = 10e3

# grids
# VTUNE runs past both ends of its range by the gates' swing, so that the C-V table covers every
# gate-to-well voltage of a cycle; at -0.4 V the wells' junction to the substrate barely conducts.
VTUNE_SWEEP = (-0.4, 2.4, 0.02)
FREQUENCIES = (1.5e9, 24e9, 0.5e9)
PAIR_X_STEP = 0.05
PAIR_CM_STEP = 0.04
PAIR_CM_SPAN = 0.16
TAIL_STEP = 0.01
HARMONICS = 3

# Supply and temperature steps for the fixed part's terms: each reaches production test
# (1.8 V, 27 C) from a corner, and goes on past it from the test condition itself.
TEST_VDD = 1.8
TEST_TEMP = 27.0
VDD_STEP = 0.18
TEMP_STEP = 58.0

# the same 4 ps steps and settled slow nodes as the transistor runs that the model is compared with
TRANSIENT = """* zantank oscillator for the model's reference: swing, common mode and frequency
{circuit}
.control
set wr_singlescale
set wr_vecnames
{presettle}save v(outp) v(outn) v(xvco.xtank.gp) v(xvco.xtank.gn) v(xvco.xtank.vb)
tran 4p {stop} 0 4p
wrdata {name}.dat v(outp) v(outn) v(xvco.xtank.gp) v(xvco.xtank.gn) v(xvco.xtank.vb)
.endc
.end
"""

COMMON = """{header}{netlist}
VDD vdd 0 {{vdd}}
VDDPAIR vdd_pair 0 dc {{vdd}} ac 0
VEN en_src 0 {{vdd}}
REN en_src en 1k
IREF ibias 0 50u
RIBIAS ibias 0 1meg
CIBIAS ibias 0 500f
VTUNE vtune_src 0 {vcm}
RTUNE vtune_src vtune 2k
VB0 b0_src 0 0
VB1 b1_src 0 0
VB2 b2_src 0 0
VB3 b3_src 0 0
RB0 b0_src b0 1k
RB1 b1_src b1 1k
RB2 b2_src b2 1k
RB3 b3_src b3 1k
XVCO vdd vdd_pair vdd vdd 0 en ibias vtune b0 b1 b2 b3 ap an tp tn lo_p lo_n vbn zantank_vco
* divider held in power-down, as in the loop-gain deck, to keep the operating point search easy
XDIV vdd vdd vdd 0 0 vbn lo_p lo_n div4 zantank_div
CLOP lo_p 0 20f
CLON lo_n 0 20f
"""

TANK = """* zantank tank side for the model: varactor C-V, coupling, fixed part, bits and common mode
""" + COMMON + """
* pair parked at the tank's common mode, apart from the tank
VPAIR pair_src 0 {vcm}
RPAIRP pair_src ap 1
RPAIRN pair_src an 1

* tank common mode through 100 kohm a side, and test currents
VCM cm_src 0 {vcm}
RCMP cm_src tp 100k
RCMN cm_src tn 100k
IDIFF tn tp dc 0 ac 1
ICMP 0 tp dc 0 ac 0
ICMN 0 tn dc 0 ac 0

* the inductor alone, without the route to it
XLONE lp ln zt_inductor
ILONE ln lp dc 0 ac 1
RLONE ln 0 1meg

.nodeset v(tp)={vcm} v(tn)={vcm} v(ap)={vcm} v(an)={vcm}
{slow_nodeset}.option reltol=1e-5
.csparam vsup = {{vdd}}
.csparam route = {{route_r}}
.control
{steps}
.endc
.end
"""

PAIR = """* zantank pair for the model: currents and capacitances over the swing
""" + COMMON + """
* tank nodes on their common mode, apart from the pair
VCM cm_src 0 {vcm}
RCMP cm_src tp 100k
RCMN cm_src tn 100k

* each pair node on its own source, 1 ohm
VP p_src 0 dc {vcm} ac 0
RP p_src ap 1
VN n_src 0 dc {vcm} ac 0
RN n_src an 1

.nodeset v(tp)={vcm} v(tn)={vcm} v(ap)={vcm} v(an)={vcm}
{slow_nodeset}.option reltol=1e-5
.control
{steps}
.endc
.end
"""


def slow_nodeset(vdd):
    """Nodesets of the gates, VB and MID at their share of the supply.

    Started elsewhere, the extracted tank's operating point overflowed the kit varactor's cosh
    at 1.98 V, even with gmin stepping first, and ngspice reports that as an error though it
    then converges.
    """
    vdd = float(os.environ["SIGNOFF_VDD"]) if vdd is None else vdd
    bias, middle = 2 * vdd / 3, vdd / 2
    return (f".nodeset v(xvco.xtank.gp)={bias:.4f} v(xvco.xtank.gn)={bias:.4f} v(xvco.xtank.vb)={bias:.4f} "
            f"v(xvco.xtank.mid)={middle:.4f}\n")


def grid(first, last, step):
    count = int(round((last - first) / step)) + 1
    return first + step * np.arange(count)


def transient_deck(name, temp=None, vdd=None):
    circuit = spice_run.vco(REFERENCE_CODE, REFERENCE_VTUNE, temp, vdd)
    return TRANSIENT.format(circuit=circuit, presettle=spice_run.presettle(), stop=STOP, name=name)


def read_transient(folder, name):
    """Frequency, fundamental differential amplitude and mean common mode over whole periods after
    SETTLE, and the means of the gates and of VB over the same periods."""
    table = waveform.read_table(os.path.join(folder, name + ".dat"))
    t = table["time"]
    p = waveform.column(table, "outp")
    n = waveform.column(table, "outn")
    gates = (waveform.column(table, "xvco.xtank.gp") + waveform.column(table, "xvco.xtank.gn")) / 2
    bias = waveform.column(table, "xvco.xtank.vb")
    edges = waveform.rising_edges(t, p - n, 0.0, 0.05)
    edges = edges[edges >= SETTLE]
    if len(edges) < 10:
        raise ValueError(f"{name}: {len(edges)} periods after {SETTLE * 1e9:g} ns, at least 10 needed")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])

    # harmonics over whole periods
    sample = np.linspace(edges[0], edges[-1], 64 * (len(edges) - 1), endpoint=False)
    vp = np.interp(sample, t, p)
    vn = np.interp(sample, t, n)
    phase = 2 * math.pi * frequency * (sample - edges[0])
    fundamental = 2 * np.mean((vp - vn) * np.exp(-1j * phase))
    return {"frequency": frequency, "amplitude": abs(fundamental), "common_mode": float(np.mean((vp + vn) / 2)),
            "gate_mean": float(np.mean(np.interp(sample, t, gates))), "bias": float(np.mean(np.interp(sample, t, bias)))}


# tank deck

def tank_deck(vcm, temp=None, vdd=None):
    vtunes = grid(*VTUNE_SWEEP)
    frequencies = grid(*FREQUENCIES)
    tank = "v(tp)-v(tn)"
    gate = "v(xvco.xtank.gp)-v(xvco.xtank.gn)"
    steps = []

    def ac_at(frequency):
        return f"ac lin 1 {frequency:.6g} {frequency:.6g}"

    def show(label, expression):
        steps.append(f"let z = {expression}\nlet zr = real(z)\nlet zi = imag(z)\necho {label} $&zr $&zi")

    # each analysis leaves a plot, dropped once read
    def ac_then(frequency, *shown):
        steps.append(ac_at(frequency))
        for label, expression in shown:
            show(label, expression)
        steps.append("destroy")

    # supply, the route's resistance from the header, and VB where the gates rest
    steps.append("op\nlet vb = v(xvco.xtank.gp)\necho supply $&vsup\necho route_r $&route\necho gate_bias $&vb\ndestroy")

    # differential C-V of the whole tank at code 0, with the gates' share of the swing
    steps.append("alter RTUNE = 0.001")
    for vtune in vtunes:
        steps.append(f"alter VTUNE dc = {vtune:.4f}")
        ac_then(F_AC, (f"cv {vtune:.4f}", tank), (f"gate {vtune:.4f}", gate))

    # the inductor alone, and the tank over frequency with the varactors at their low end
    steps.append(f"alter VTUNE dc = {vtunes[-1]:.4f}")
    ac_then(F_AC, ("inductor", "v(lp)-v(ln)"))
    for frequency in frequencies:
        ac_then(frequency, (f"low {frequency:.6g}", tank), (f"gate_at {frequency:.6g}", gate),
                (f"inductor_at {frequency:.6g}", "v(lp)-v(ln)"))

    # bits one at a time, differential at F_AC and common mode over frequency with VTUNE held
    for bit in [None, 0, 1, 2, 3]:
        if bit is not None:
            steps.append(f"alter VB{bit} dc = vsup")
        label = "code0" if bit is None else f"bit{bit}"
        steps.append("alter IDIFF acmag = 1\nalter ICMP acmag = 0\nalter ICMN acmag = 0")
        ac_then(F_AC, (f"{label} diff", tank), (f"{label} inductor", "v(lp)-v(ln)"))
        steps.append("alter IDIFF acmag = 0\nalter ICMP acmag = 0.5\nalter ICMN acmag = 0.5")
        for frequency in frequencies:
            shown = [(f"{label} cm {frequency:.6g}", "(v(tp)+v(tn))/2")]
            if bit is None:
                shown.append((f"{label} cm gate {frequency:.6g}", "(v(xvco.xtank.gp)+v(xvco.xtank.gn))/2"))
            ac_then(frequency, *shown)
        if bit is not None:
            steps.append(f"alter VB{bit} dc = 0")

    # VTUNE's own capacitance to ground at twice the carrier, where its ripple is, with the tank
    # nodes held and the gates read to take the varactors' share away
    steps.append("alter ICMP acmag = 0\nalter ICMN acmag = 0\nalter ILONE acmag = 0\nalter RCMP = 0.01\nalter RCMN = 0.01")
    steps.append(f"alter RTUNE = 2000\nalter VTUNE dc = {REFERENCE_VTUNE:.4f}\nalter VTUNE acmag = 1")
    ac_then(2 * F_AC, ("vtune", "(v(vtune_src)-v(vtune))/2000/v(vtune)"), ("vtune gate", "v(xvco.xtank.gp)/v(vtune)"))

    # the gates following VTUNE slowly, with both moving as they do on a step of VTUNE
    ac_then(F_GATE, ("gate recovery", "(v(xvco.xtank.gp)+v(xvco.xtank.gn))/2/v(vtune)"))

    return TANK.format(header=spice_run.header(temp, vdd), netlist=spice_run.netlist(), vcm=f"{vcm:.4f}",
                       slow_nodeset=slow_nodeset(vdd), steps="\n".join(steps))


def _values(log, label):
    pattern = re.compile(r"^" + re.escape(label) + r"\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(log)
    if len(found) != 1:
        raise ValueError(f"tank run: {len(found)} lines of {label!r}, 1 expected")
    real, imaginary = (float(text) for text in found[0])
    value = complex(real, imaginary)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)) or value == 0:
        raise ValueError(f"tank run: {label!r} reads {value}")
    return value


def _scalar(log, label, run="tank run"):
    found = re.findall(r"^" + re.escape(label) + r"\s+(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{run}: {len(found)} lines of {label!r}, 1 expected")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{run}: {label!r} reads {found[0]!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{run}: {label!r} reads {value}")
    return value


# The coupling capacitor is found from the C-V sweep by a straight-line fit, so a branch that is
# not a capacitor in series with the gate shows up as a bad fit.
COUPLING_FIT_LIMIT = 1e-15


def coupling(c_tank, gate_ratio):
    """Coupling capacitance and the fixed differential capacitance, from the tank's capacitance and
    the gates' share of the swing over the C-V sweep.

    Each branch admits jwCc(1 - r) at a node, where r is the gate's swing over the node's, so the
    tank reads C_fixed + Cc Re(1 - r) / 2 differentially.
    """
    x = np.real(1 - np.asarray(gate_ratio)) / 2
    c_tank = np.asarray(c_tank)
    if np.ptp(x) < 1e-3:
        raise ValueError("tank run: the gates' share of the swing does not move with VTUNE")
    design = np.column_stack([np.ones_like(x), x])
    (fixed, cc), *_ = np.linalg.lstsq(design, c_tank, rcond=None)
    worst = float(np.max(np.abs(design @ np.array([fixed, cc]) - c_tank)))
    if not cc > 0 or worst > COUPLING_FIT_LIMIT:
        raise ValueError(f"tank run: the varactor branches are no coupling capacitor in series with the gates "
                         f"(fit {cc * 1e12:.3f} pF, off by up to {worst * 1e15:.3f} fF)")
    return float(cc), float(fixed)


def read_tank(log):
    """Model parameters of the tank side from the log of tank_deck."""
    vtunes = grid(*VTUNE_SWEEP)
    frequencies = grid(*FREQUENCIES)
    w0 = 2 * math.pi * F_AC
    bias = 1 / 200e3    # the two 100 kohm common-mode resistors, differentially
    params = {}

    # The route to the inductor is in series with it inside zantank_vco, and its resistance is the
    # header's route_r, so it joins the inductor's loss.
    route_r = _scalar(log, "route_r")
    if route_r < 0:
        raise ValueError(f"tank run: route_r is {route_r:g} ohm")
    vdd = _scalar(log, "supply")
    gate_bias = _scalar(log, "gate_bias")
    if not 0 < gate_bias < vdd:
        raise ValueError(f"tank run: the gates rest at {gate_bias:g} V on a {vdd:g} V supply")

    z_inductor = _values(log, "inductor") + route_r
    params["inductance"] = z_inductor.imag / w0
    params["inductor_resistance"] = z_inductor.real

    def lump(label, z_label):
        """Differential admittance of the tank without its inductor, route and bias resistors."""
        return 1 / _values(log, label) - 1 / (_values(log, z_label) + route_r) - bias

    # coupling capacitor, then each gate's admittance to the wells, jwCc(1 - r) / r, as a series C and R
    y_cv = np.array([1 / _values(log, f"cv {v:.4f}") - 1 / z_inductor - bias for v in vtunes])
    ratio = np.array([_values(log, f"gate {v:.4f}") / _values(log, f"cv {v:.4f}") for v in vtunes])
    cc, _ = coupling(y_cv.imag / w0, ratio)
    params["coupling_cap"] = cc
    params["gate_bias_ratio"] = gate_bias / vdd
    y_gate = 1j * w0 * cc * (1 - ratio) / ratio

    # the table runs up the gate-to-well voltage, so down VTUNE
    order = np.argsort(gate_bias - vtunes)
    u = (gate_bias - vtunes)[order]
    params["varactor_u_first"] = float(u[0])
    params["varactor_u_step"] = VTUNE_SWEEP[2]
    params["varactor_points"] = len(u)
    for index, y in enumerate(y_gate[order]):
        params[f"varactor_cap_{index}"] = -1 / (w0 * (1 / y).imag)
        params[f"varactor_res_{index}"] = max((1 / y).real, 0.0)

    # fixed part over frequency: the tank at the varactors' low end, less both branches
    for index, frequency in enumerate(frequencies):
        w = 2 * math.pi * frequency
        low = _values(log, f"low {frequency:.6g}")
        branch = 1j * w * cc * (1 - _values(log, f"gate_at {frequency:.6g}") / low)
        y_low = 1 / low - 1 / (_values(log, f"inductor_at {frequency:.6g}") + route_r) - bias - branch / 2
        params[f"fixed_cap_{index}"] = y_low.imag / w
        params[f"fixed_cond_{index}"] = y_low.real

    # bits, as series C and R of what each adds, and their common-mode capacitance
    y_code0 = lump("code0 diff", "code0 inductor")
    cm_code0 = {f: 1 / _values(log, f"code0 cm {f:.6g}") - 2 / 100e3 for f in frequencies}
    for bit in range(4):
        added = lump(f"bit{bit} diff", f"bit{bit} inductor") - y_code0
        z = 1 / added
        params[f"cap_bit{bit}"] = -1 / (w0 * z.imag)
        params[f"res_bit{bit}"] = z.real
        # held over the band of the common-mode harmonics, twice to six times the carrier
        cm_added = [(1 / _values(log, f"bit{bit} cm {f:.6g}") - 2 / 100e3 - cm_code0[f]).imag / (2 * math.pi * f)
                    for f in frequencies if 4e9 <= f <= 20e9]
        params[f"cm_cap_bit{bit}"] = float(np.mean(cm_added))

    # common mode of the tank without its varactor branches, which the model takes apart
    for index, frequency in enumerate(frequencies):
        w = 2 * math.pi * frequency
        node = _values(log, f"code0 cm {frequency:.6g}")
        branch = 1j * w * cc * (1 - _values(log, f"code0 cm gate {frequency:.6g}") / node)
        y = cm_code0[frequency] - 2 * branch
        params[f"cm_cap_{index}"] = y.imag / w
        params[f"cm_cond_{index}"] = y.real

    # VTUNE's own capacitance: what VTUNE admits, less the two branches to the held tank
    w2 = 2 * w0
    y_vtune = _values(log, "vtune") - 2j * w2 * cc * _values(log, "vtune gate")
    params["vtune_cap"] = y_vtune.imag / w2

    # The gates follow VTUNE through their varactor against the coupling capacitor to the held
    # tank and the bias resistance to VB, so 1/r = 1 + Cc/Cv + 1/(jw Cv R).
    inverse = 1 / _values(log, "gate recovery")
    if not (inverse.real > 1 and inverse.imag < 0):
        raise ValueError(f"tank run: the gates follow VTUNE by {1 / inverse:.4g} at {F_GATE:g} Hz, "
                         "which no varactor against a coupling capacitor and a resistance gives")
    varactor_at_rest = cc / (inverse.real - 1)
    params["gate_resistance"] = -1 / (2 * math.pi * F_GATE * varactor_at_rest * inverse.imag)
    return params


# pair deck

def pair_points(vcm, amplitude):
    x_max = PAIR_X_STEP * math.ceil(0.75 * amplitude / PAIR_X_STEP)
    xs = grid(-x_max, x_max, PAIR_X_STEP)
    cms = grid(vcm - PAIR_CM_SPAN, vcm + PAIR_CM_SPAN, PAIR_CM_STEP)
    return xs, cms


def pair_deck(vcm, amplitude, temp=None, vdd=None):
    xs, cms = pair_points(vcm, amplitude)
    steps = []
    for i, cm in enumerate(cms):
        for j, x in enumerate(xs):
            steps.append(f"alter VP dc = {cm + x:.4f}\nalter VN dc = {cm - x:.4f}\nalter VP acmag = 0\nalter VN acmag = 0\nop")
            steps.append("let ip = v(p_src)-v(ap)\nlet in = v(n_src)-v(an)\nlet vt = v(xvco.xpair.tail)\nlet it = -i(VDDPAIR)")
            steps.append(f"echo dc {i} {j} $&ip $&in $&vt $&it\ndestroy")

            # the tail node moved from the pair's supply, slowly, with both pair nodes held
            steps.append(f"alter VDDPAIR acmag = 1\nac lin 1 {F_TAIL:.6g} {F_TAIL:.6g}\nalter VDDPAIR acmag = 0")
            steps.append("let a = real(v(p_src)-v(ap))\nlet b = real(v(n_src)-v(an))\nlet c = real(v(xvco.xpair.tail))")
            steps.append(f"echo tail {i} {j} $&a $&b $&c\ndestroy")
            for side, (on_p, on_n) in (("p", (1, 0)), ("n", (0, 1))):
                steps.append(f"alter VP acmag = {on_p}\nalter VN acmag = {on_n}\nac lin 1 {F_AC:.6g} {F_AC:.6g}")
                steps.append("let ip = v(p_src)-v(ap)\nlet in = v(n_src)-v(an)\nlet vp = v(ap)\nlet vn = v(an)")
                names = []
                for k, vector in enumerate(("ip", "in", "vp", "vn")):
                    steps.append(f"let r{k} = real({vector})\nlet i{k} = imag({vector})")
                    names += [f"$&r{k}", f"$&i{k}"]
                steps.append(f"echo ac {i} {j} {side} {' '.join(names)}\ndestroy")

    # common mode at rest over frequency, where the tail node no longer follows
    steps.append(f"alter VP dc = {vcm:.4f}\nalter VN dc = {vcm:.4f}\nalter VP acmag = 1\nalter VN acmag = 1")
    for frequency in grid(*FREQUENCIES):
        steps.append(f"ac lin 1 {frequency:.6g} {frequency:.6g}")
        steps.append("let y = (v(p_src)-v(ap)+v(n_src)-v(an))/((v(ap)+v(an))/2)\nlet yr = real(y)\nlet yi = imag(y)")
        steps.append(f"echo cm {frequency:.6g} $&yr $&yi\ndestroy")
    return PAIR.format(header=spice_run.header(temp, vdd), netlist=spice_run.netlist(), vcm=f"{vcm:.4f}",
                       slow_nodeset=slow_nodeset(vdd), steps="\n".join(steps))


def read_pair(log, vcm, amplitude):
    """Pair tables from the log of pair_deck: node p's current and capacitances, symmetrised."""
    xs, cms = pair_points(vcm, amplitude)
    w0 = 2 * math.pi * F_AC
    shape = (len(cms), len(xs))
    current = np.full(shape + (2,), np.nan)
    admittance = np.full(shape + (2, 2), np.nan, dtype=complex)
    columns = {}

    tail_volt = np.full(shape, np.nan)
    tail_current = np.full(shape, np.nan)
    tail_gain = np.full(shape + (2,), np.nan)
    common = {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("dc", "ac", "cm", "tail"):
            continue
        try:
            if fields[0] == "cm" and len(fields) == 4:
                common[float(fields[1])] = complex(float(fields[2]), float(fields[3]))
                continue
            if fields[0] == "dc" and len(fields) == 7:
                i, j = int(fields[1]), int(fields[2])
                current[i, j] = float(fields[3]), float(fields[4])
                tail_volt[i, j], tail_current[i, j] = float(fields[5]), float(fields[6])
                continue
            if fields[0] == "tail" and len(fields) == 6:
                i, j = int(fields[1]), int(fields[2])
                moved = float(fields[5])
                if moved == 0:
                    raise ValueError
                tail_gain[i, j] = float(fields[3]) / moved, float(fields[4]) / moved
                continue
            if fields[0] == "ac" and len(fields) == 12:
                i, j, side = int(fields[1]), int(fields[2]), fields[3]
                values = [float(text) for text in fields[4:]]
                columns[(i, j, side)] = [complex(values[k], values[k + 1]) for k in range(0, 8, 2)]
                continue
        except ValueError:
            pass
        raise ValueError(f"pair run: unreadable line {line!r}")

    for i in range(len(cms)):
        for j in range(len(xs)):
            if (i, j, "p") not in columns or (i, j, "n") not in columns:
                raise ValueError(f"pair run: no AC result at cm {cms[i]:.3f} V, x {xs[j]:.3f} V")
            # two excitations give the 2x2 admittance matrix: Y = I V^-1
            first, second = columns[(i, j, "p")], columns[(i, j, "n")]
            currents = np.array([[first[0], second[0]], [first[1], second[1]]])
            voltages = np.array([[first[2], second[2]], [first[3], second[3]]])
            admittance[i, j] = currents @ np.linalg.inv(voltages)
    if np.isnan(current).any() or np.isnan(tail_volt).any() or np.isnan(tail_gain).any():
        raise ValueError("pair run: an operating point or a tail run is missing")
    if not np.isfinite(admittance).all():
        raise ValueError("pair run: an admittance is not finite")

    # node n at x is node p at -x
    capacitance = admittance.imag / w0
    flipped = slice(None, None, -1)
    params = {"pair_x_first": xs[0], "pair_x_step": PAIR_X_STEP, "pair_x_points": len(xs),
              "pair_cm_first": cms[0], "pair_cm_step": PAIR_CM_STEP, "pair_cm_points": len(cms)}
    self_current = (current[:, :, 0] + current[:, flipped, 1]) / 2
    self_cap = (capacitance[:, :, 0, 0] + capacitance[:, flipped, 1, 1]) / 2
    cross_cap = (capacitance[:, :, 0, 1] + capacitance[:, flipped, 1, 0]) / 2
    # The DC runs let the tail node settle at each point, while in the oscillator its
    # capacitance holds it through the cycle. The model holds it at its mean, and moves node
    # p's current by tail_gain times the difference.
    self_tail_volt = (tail_volt + tail_volt[:, flipped]) / 2
    self_tail_gain = (tail_gain[:, :, 0] + tail_gain[:, flipped, 1]) / 2

    # the tail device's current against the tail node, from every point of the grid
    order = np.argsort(tail_volt.ravel())
    volts, amps = tail_volt.ravel()[order], tail_current.ravel()[order]
    if volts[-1] - volts[0] < 2 * TAIL_STEP:
        raise ValueError(f"pair run: the tail node moves only {volts[-1] - volts[0]:.4f} V over the grid")
    tail_grid = grid(volts[0], volts[-1], TAIL_STEP)
    params["tail_volt_first"] = tail_grid[0]
    params["tail_volt_step"] = TAIL_STEP
    params["tail_points"] = len(tail_grid)
    for index, value in enumerate(np.interp(tail_grid, volts, amps)):
        params[f"tail_current_{index}"] = value

    # Above a few GHz even the common mode at rest sees the tail node held, and the pair's
    # common-mode admittance there is more than its tables give. What the AC run adds over
    # frequency is kept as a linear term.
    middle = len(cms) // 2
    centre = int(np.argmin(np.abs(xs)))
    if abs(xs[centre]) > 1e-9 or abs(cms[middle] - vcm) > 1e-9:
        raise ValueError("pair grid has no point at rest")
    settled = self_current[middle + 1, centre] - self_current[middle - 1, centre]
    moved = self_tail_volt[middle + 1, centre] - self_tail_volt[middle - 1, centre]
    slope = 2 * (settled - self_tail_gain[middle, centre] * moved) / (2 * PAIR_CM_STEP)
    quasi_static_cap = 2 * (self_cap[middle, centre] + cross_cap[middle, centre])
    for index, frequency in enumerate(grid(*FREQUENCIES)):
        key = min(common, key=lambda f: abs(f - frequency), default=None)
        if key is None or abs(key - frequency) > 1.0:
            raise ValueError(f"pair run: no common-mode admittance at {frequency:g} Hz")
        value = common[key]
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise ValueError(f"pair run: common-mode admittance at {frequency:g} Hz reads {value}")
        params[f"pair_cm_cond_{index}"] = value.real - slope
        params[f"pair_cm_cap_{index}"] = value.imag / (2 * math.pi * frequency) - quasi_static_cap
    for i in range(len(cms)):
        for j in range(len(xs)):
            params[f"pair_current_{i}_{j}"] = self_current[i, j]
            params[f"pair_cap_self_{i}_{j}"] = self_cap[i, j]
            params[f"pair_cap_cross_{i}_{j}"] = cross_cap[i, j]
            params[f"pair_tail_volt_{i}_{j}"] = self_tail_volt[i, j]
            params[f"pair_tail_gain_{i}_{j}"] = self_tail_gain[i, j]
    return params


# the whole file

def header_params(temp, vdd, reference):
    f = FREQUENCIES
    return {"vdd_ref": vdd, "temp_ref": temp,
            "start_amplitude": reference["amplitude"], "start_cm": reference["common_mode"],
            "harmonics": HARMONICS, "pair_extra_cond": 0.0, "pair_extra_cap": 0.0,
            "freq_first": f[0], "freq_step": f[2], "freq_points": len(grid(*f))}


def condition(temp, vdd):
    temp = float(os.environ["SIGNOFF_TEMP"]) if temp is None else temp
    vdd = float(os.environ["SIGNOFF_VDD"]) if vdd is None else vdd
    return temp, vdd


def steps_to_test(temp, vdd):
    """Supply and temperature steps towards production test, or on past it from there."""
    vdd_step = math.copysign(VDD_STEP, TEST_VDD - vdd) if abs(TEST_VDD - vdd) > 1e-6 else VDD_STEP
    temp_step = math.copysign(TEMP_STEP, TEST_TEMP - temp) if abs(TEST_TEMP - temp) > 1e-6 else TEMP_STEP
    return vdd_step, temp_step


def decks(prefix, temp, vdd, reference):
    """(name, text) of the AC decks at the condition and at its supply and temperature steps."""
    vcm, amplitude = reference["common_mode"], reference["amplitude"]
    vdd_step, temp_step = steps_to_test(temp, vdd)
    result = []
    for label, (t, v) in (("base", (temp, vdd)), ("vdd", (temp, vdd + vdd_step)), ("temp", (temp + temp_step, vdd))):
        result.append((f"{prefix}_tank_{label}", tank_deck(vcm, t, v)))
        result.append((f"{prefix}_pair_{label}", pair_deck(vcm, amplitude, t, v)))
    return result


def assemble(logs, prefix, temp, vdd, reference):
    """Parameter sets at the condition and at its two steps, from the logs of decks()."""
    vdd_step, temp_step = steps_to_test(temp, vdd)
    sets = {}
    for label, (t, v) in (("base", (temp, vdd)), ("vdd", (temp, vdd + vdd_step)), ("temp", (temp + temp_step, vdd))):
        params = header_params(t, v, reference)
        params["cap_per_volt"] = 0.0
        params["cap_per_kelvin"] = 0.0
        params.update(read_tank(logs[f"{prefix}_tank_{label}"]))
        params.update(read_pair(logs[f"{prefix}_pair_{label}"], reference["common_mode"], reference["amplitude"]))
        sets[label] = params
    return sets


def calibrate(folder, sets, temp, vdd, reference):
    """The pair's fundamental admittance beyond its tables, fitted so that the model gives the transient's frequency and swing.

    One conductance and one capacitance across the tank are solved for at the reference case,
    and the same two go into every set. Over the corners they come to 0.02 to 0.18 mS and
    -10 to -15 fF.
    """
    base = sets["base"]
    case = [(REFERENCE_CODE, REFERENCE_VTUNE, vdd, temp)]
    target = np.array([reference["frequency"], reference["amplitude"]])
    steps = np.array([1e-4, 1e-15])
    limits = np.array([2e-3, 50e-15])

    def mismatch(values, tag):
        trial = dict(base)
        trial["pair_extra_cond"], trial["pair_extra_cap"] = float(values[0]), float(values[1])
        path = os.path.join(folder, f"model_fit_{tag}.params")
        write(path, trial)
        ((hz, swing, _),) = evaluate(folder, path, case, f"fit_{tag}")
        return np.array([hz, swing]) / target - 1

    values = np.zeros(2)
    for iteration in range(10):
        error = mismatch(values, f"{iteration}")
        if np.max(np.abs(error)) < 2e-5:
            break
        jacobian = np.column_stack([(mismatch(values + steps * unit, f"{iteration}_{k}") - error) / steps[k]
                                    for k, unit in enumerate(np.eye(2))])
        values = values + np.clip(np.linalg.solve(jacobian, -error), -limits, limits)
    else:
        raise RuntimeError(f"the model does not reach the transient's frequency and swing (left {error})")
    for params in sets.values():
        params["pair_extra_cond"], params["pair_extra_cap"] = float(values[0]), float(values[1])
    return values


def add_terms(folder, sets, temp, vdd):
    """Supply and temperature terms of the fixed part, from the model at the reference case on each set.

    At each step the model's frequency on the step's own set and on the base set is turned into
    the total capacitance that the lossy inductor resonates with, and the difference is put on
    the fixed part. The base set already moves VB with the supply, so that part is not counted twice.
    """
    vdd_step, temp_step = steps_to_test(temp, vdd)
    base = sets["base"]
    paths = {}
    for label, params in sets.items():
        paths[label] = os.path.join(folder, f"model_{label}.params")
        write(paths[label], params)

    def total(label, t, v):
        ((hz, _, _),) = evaluate(folder, paths[label], [(REFERENCE_CODE, REFERENCE_VTUNE, v, t)], f"terms_{label}_{t:g}_{v:g}")
        w = 2 * math.pi * hz
        inductance, resistance = sets[label]["inductance"], sets[label]["inductor_resistance"]
        return 1 / (inductance * (w * w + (resistance / inductance) ** 2))

    base["cap_per_volt"] = (total("vdd", temp, vdd + vdd_step) - total("base", temp, vdd + vdd_step)) / vdd_step
    base["cap_per_kelvin"] = (total("temp", temp + temp_step, vdd) - total("base", temp + temp_step, vdd)) / temp_step
    return base


def write(path, params):
    with open(path, "w") as handle:
        handle.write("# zt_vco_model parameters, written by benches/model_params.py\n")
        for name, value in params.items():
            if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
                handle.write(f"{name} {int(value)}\n")
            else:
                if not math.isfinite(float(value)):
                    raise ValueError(f"parameter {name} is {value}")
                handle.write(f"{name} {float(value):.9g}\n")


# the model in Icarus

def evaluate(folder, params_path, cases, name="model"):
    """Model frequency in Hz, fundamental swing in V and mean gate voltage in V at each (code, vtune, vdd, temp) case."""
    cases_path = os.path.join(folder, name + ".cases")
    with open(cases_path, "w") as handle:
        for code, vtune, vdd, temp in cases:
            handle.write(f"{int(code)} {vtune:.6f} {vdd:.6f} {temp:.6f}\n")
    binary = os.path.join(folder, "zt_vco_model_sweep.vvp")
    if not os.path.exists(binary):
        log = os.path.join(folder, "zt_vco_model_sweep.iverilog.log")
        with open(log, "w") as handle:
            compiled = subprocess.run(["iverilog", "-g2012", "-o", binary, MODEL, SWEEP], stdout=handle,
                                      stderr=subprocess.STDOUT)
        if compiled.returncode:
            raise RuntimeError(f"iverilog failed on the model (see {log})")
    run = subprocess.run(["vvp", "-n", binary, f"+zt_params={params_path}", f"+zt_cases={cases_path}"],
                         capture_output=True, text=True)
    with open(os.path.join(folder, name + ".vvp.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode:
        raise RuntimeError(f"the model stopped on {params_path}: {(run.stdout + run.stderr).strip()[-400:]}")
    results = []
    for index in range(len(cases)):
        values = []
        for quantity in ("freq_hz", "swing_v", "gate_v"):
            found = re.findall(rf"^case {index} {quantity} (\S+)$", run.stdout, re.MULTILINE)
            if len(found) != 1:
                raise RuntimeError(f"the model printed {len(found)} {quantity} for case {index}")
            values.append(float(found[0]))
        results.append(tuple(values))
    return results


def make(folder, path, temp=None, vdd=None, workers=4, prefix="model"):
    """Run every simulation that the file needs at (temp, vdd), default the corner's own, and write it."""
    temp, vdd = condition(temp, vdd)
    name = f"{prefix}_reference"
    spice_run.run(folder, name, transient_deck(name, temp, vdd))
    reference = read_transient(folder, name)
    names_texts = decks(prefix, temp, vdd, reference)
    logs = dict(zip((n for n, _ in names_texts), spice_run.run_all(folder, names_texts, workers)))
    sets = assemble(logs, prefix, temp, vdd, reference)
    calibrate(folder, sets, temp, vdd, reference)
    params = add_terms(folder, sets, temp, vdd)
    write(path, params)
    return params, reference


def main():
    parser = argparse.ArgumentParser(description="Write a zt_vco_model parameter file at the sign-off corner "
                                     "($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR).")
    parser.add_argument("output", help="parameter file to write")
    parser.add_argument("--temp", type=float, help="temperature in C (default: the corner's)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: the corner's)")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once (default: 2)")
    args = parser.parse_args()
    try:
        _, reference = make(spice_run.work_folder(), args.output, args.temp, args.vdd, args.workers)
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"model_params: error: {error}", file=sys.stderr)
        return 1
    print(f"reference_mhz = {reference['frequency'] / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
