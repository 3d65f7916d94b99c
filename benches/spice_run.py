"""Decks for the command benches: the sign-off header at a chosen condition, and checked ngspice runs."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

# ngspice prints these for a failed analysis or measurement; each voids the run
FAILURE = re.compile(r"^\s*(error|.*timestep too small|.*singular matrix|.*no convergence)", re.IGNORECASE | re.MULTILINE)


def header(temp=None, vdd=None):
    """The sign-off header (models, options, corner), with its temperature and supply replaced where given."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path:
        raise ValueError("SIGNOFF_HEADER is not set")
    with open(path) as handle:
        lines = handle.read().splitlines()
    kept = []
    for line in lines:
        # a row's well_model is a word, which ngspice cannot take as a parameter; netlist() reads
        # it from SIGNOFF_WELL_MODEL, which sign-off sets beside it
        if re.match(r"\.param\s+well_model\s*=", line, re.IGNORECASE):
            continue
        if temp is not None and line.lower().startswith(".temp"):
            line = f".temp {temp:g}"
        elif vdd is not None and re.match(r"\.param\s+vdd\s*=", line, re.IGNORECASE):
            line = f".param vdd={vdd:g}"
        kept.append(line)
    if not any(line.lower().startswith(".temp") for line in kept):
        raise ValueError(f"{path}: no .temp line")
    if not any(re.match(r"\.param\s+vdd\s*=", line, re.IGNORECASE) for line in kept):
        raise ValueError(f"{path}: no .param vdd line")
    return "\n".join(kept) + "\n"


def netlist():
    """Include lines for the cells that sign-off prepared and the project's top level."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise ValueError("SIGNOFF_NETLIST is not set")
    if not os.path.isfile(path):
        raise OSError(f"{path}: no such netlist")
    model = os.environ.get("SIGNOFF_WELL_MODEL", "rf")
    if model == "plain":
        with open(path) as handle:
            text = plain_junctions(handle.read())
        path = os.path.join(work_folder(), "cells_plain_well.spice")
        with open(path, "w") as handle:
            handle.write(text)
    elif model != "rf":
        raise ValueError(f"well_model {model!r} is neither rf nor plain")
    top = os.path.join(ROOT, "cells", "zantank.spice")
    return f".include {path}\n.include {top}\n"


# the kit's RF n-well junction on a well, and the plain junction that replaces it
RF_JUNCTION = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__model__parasitic__rf_diode_ps2nw"
                         r"\s+area=(\S+)\s+perim=(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def plain_junctions(text):
    """The netlist with every RF n-well junction swapped for the kit's plain one of the same area and edge.

    The RF model gives the perimeter branch no capacitance, the plain one about 0.58 fF/um, and the
    design must hold with both.
    """
    swapped, count = RF_JUNCTION.subn(
        r"D\1 \2 \3 sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=\4 pj=\5", text)
    if not count:
        raise ValueError("no RF n-well junction in the netlist to swap for the plain one")
    return swapped


VCO = """{header}{netlist}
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

* kick: 2 uA across the tank for the first 2 ns, so every run starts from the same state. These
* benches read the settled oscillation, which does not depend on how it began; the start-up
* bench starts from the tank's own noise. A noise seed here would hold the time step near 2 ps
* for the whole run, with its steps every 10 ps.
VKICK kick 0 PWL(0 0 0.1n 1 2n 1 2.1n 0)
GKICKP 0 outp kick 0 2u
GKICKN outn 0 kick 0 2u
.nodeset v(outp)=0.65 v(outn)=0.65
* The varactor gates sit on 1 Mohm, and an operating point that starts them far from VB
* overflowed the kit varactor's cosh at ss, -40 C, so they start at VB's typical value.
.nodeset v(xvco.xtank.gp)=1.2 v(xvco.xtank.gn)=1.2 v(xvco.xtank.vb)=1.2 v(xvco.xtank.mid)=0.9
"""


# Slow nodes of the tank: the varactor gates on 1 Mohm, and VB and MID on the bias chain. They
# are coupled to the tank's common mode, which drops by about 0.13 V as the oscillation grows,
# and they take microseconds to come back. Started from the operating point, they sat 0.13 V low
# for the whole of a 40 ns run, where in a part the enable window holds them while the
# oscillation grows. So a run starts them from its operating point less the drop that a first,
# shorter run shows (presettle), and they settle where a part leaves them.
SLOW_NODES = ("xvco.xtank.gp", "xvco.xtank.gn", "xvco.xtank.vb", "xvco.xtank.mid")
PRESETTLE_STOP = 25e-9
PRESETTLE_FROM = 17e-9
SLOW_START = "".join(f".param slow_start{index} = 0\n.ic v({node})={{slow_start{index}}}\n"
                     for index, node in enumerate(SLOW_NODES))


def presettle(step="4p", nodes=SLOW_NODES):
    """Control lines that set the slow nodes' starting values before a bench's own transient."""
    lines = ["op"]
    for index, node in enumerate(nodes):
        lines += [f"let slow_op{index} = v({node})", f"set slow_op{index} = $&slow_op{index}",
                  f"alterparam slow_start{index} = $slow_op{index}"]
    lines += ["reset", f"tran {step} {PRESETTLE_STOP:.6e} 0 {step}"]
    for index, node in enumerate(nodes):
        lines += [f"meas tran slow_mean{index} avg v({node}) from={PRESETTLE_FROM:.6e} to={PRESETTLE_STOP:.6e}",
                  f"let slow_start{index} = 2 * $slow_op{index} - slow_mean{index}",
                  f"alterparam slow_start{index} = $&slow_start{index}"]
    lines.append("reset")
    return "\n".join(lines) + "\n"


def vco(code, vtune, temp=None, vdd=None):
    """The oscillator with its bias, buffer and divider load, enabled, at a band code and VTUNE."""
    bands = "\n".join(f"VB{bit} b{bit} 0 {{vdd}}" if code >> bit & 1 else f"VB{bit} b{bit} 0 0" for bit in range(4))
    text = VCO.format(header=header(temp, vdd), netlist=netlist(), vtune=vtune, bands=bands) + SLOW_START
    # capacitance on each tank node that no model carries, for the rows that trim with it
    if os.environ.get("SIGNOFF_TANK_EXTRA"):
        text += "CEXTRAP outp 0 {tank_extra}\nCEXTRAN outn 0 {tank_extra}\n"
    return text


def run(folder, name, text):
    """Write NAME.sp in folder, run ngspice on it, and return its log; raise on any failure."""
    _spiceinit(folder)
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    failed = FAILURE.search(output)
    if result.returncode or failed:
        reason = failed.group(0).strip() if failed else f"exit status {result.returncode}"
        raise RuntimeError(f"{deck}: {reason} (see {log})")
    return output


def run_all(folder, decks, workers=2):
    """Run several (name, text) decks, a few at a time, and return their logs in order."""
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda item: run(folder, *item), decks))


def _spiceinit(folder):
    # the kit's models need HSPICE compatibility; wrdata needs 12 digits for picosecond edges late in a run
    path = os.path.join(folder, ".spiceinit")
    if not os.path.exists(path):
        with open(path, "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=12\n")


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    os.makedirs(folder, exist_ok=True)
    return folder


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
