"""ngspice runs behind the phase noise estimate: charge injection, admittances and lone-device noise."""

import math
import os
import re

import numpy as np

import phase_noise
import spice_run
import waveform

BOLTZMANN = 1.380649e-23

PHASES = 32
SETTLE = 70e-9
SLOT_CYCLES = 8
SKIP_CYCLES = 4
# Kept small-signal on a single tank node, whose capacitance to ground is small. At 30 fC the
# ideal tank's ISF showed a false mean of a tenth of its rms.
DQ = 3e-15
PULSE = 20e-12

TRANSIENT = """* {title}
{circuit}
{injection}
.option reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
{presettle}save {saves}
tran 1p {stop} 0 2p
wrdata {name}.dat {saves}
.endc
.end
"""

ADMITTANCE = """* {title}
{circuit}
{ports}
.control
ac lin 1 {frequency} {frequency}
{readout}.endc
.end
"""

DEVICE_NOISE = """* {title}
{circuit}
{devices}
{noise_input}
.control
op
{currents}{runs}.endc
.end
"""

# .noise needs an input source with an AC value, and this one drives nothing
NOISE_INPUT = "VNOISEIN noise_in 0 dc 0 ac 1\nRNOISEIN noise_in 0 1k"

NOISE_RUN = """noise v({output}) VNOISEIN lin 3 {start} {stop}
let density = noise1.onoise_spectrum[1]
echo "density {label} {frequency} $&density"
destroy all
"""


def record_length(frequency_guess):
    """Transient length for the 32 injection slots, with the guess taken low to keep a margin."""
    return SETTLE + (PHASES + 1) * SLOT_CYCLES / frequency_guess + 10e-9


def transient(name, circuit, saves, stop, injection=""):
    # an oscillator deck with slow tank nodes settles them first (spice_run.presettle)
    presettle = spice_run.presettle("2p") if "slow_start0" in circuit else ""
    return TRANSIENT.format(title=name, name=name, circuit=circuit, injection=injection, presettle=presettle,
                            saves=" ".join(f"v({net})" for net in saves), stop=f"{stop:.6e}")


def read_run(folder, name, positive, negative):
    """The run's table and the rising edges of its differential output."""
    table = waveform.read_table(os.path.join(folder, name + ".dat"))
    v = waveform.column(table, positive) - waveform.column(table, negative)
    return table, waveform.rising_edges(table["time"], v, 0.0, 0.05)


def injection_times(edges, period):
    """Start of each injection: one slot of SLOT_CYCLES cycles for each phase, after SETTLE."""
    late = np.flatnonzero(edges > SETTLE)
    if len(late) < PHASES * SLOT_CYCLES + 1:
        raise ValueError(f"{len(late)} rising edges after {SETTLE:g} s, {PHASES * SLOT_CYCLES + 1} needed")
    first = late[0]
    return [edges[first + slot * SLOT_CYCLES] + period * slot / PHASES for slot in range(PHASES)]


def pwl(times, charge=DQ):
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + PULSE / 2:.6e} {2 * charge / PULSE:.6e}", f"{start + PULSE:.6e} 0"]
    return " ".join(points)


def injection(pattern, times, charge=DQ):
    """Current sources for one pattern, each pushing the charge into its first net and out of its second."""
    if not pattern:
        raise ValueError("an injection pattern needs at least one pair of nets")
    wave = pwl(times, charge)
    return "\n".join(f"IINJ{index} {out_of} {into} pwl({wave})" for index, (into, out_of) in enumerate(pattern))


def sensitivities(ref_edges, inj_edges, period, times, charge=DQ):
    """Phase shift per injected charge (rad/C) at each slot's phase."""
    cumulative = []
    for start in times:
        after = start + SKIP_CYCLES * period
        until = start + (SLOT_CYCLES - 1) * period
        cumulative.append(phase_noise.phase_shift(ref_edges, inj_edges, period, after, until))
    return phase_noise.sensitivity(np.diff([0.0] + cumulative), charge)


def bias_at(table, times, nets):
    """Each net's voltage at the middle of each injection pulse."""
    moments = np.asarray(times) + PULSE / 2
    return {net: np.interp(moments, table["time"], waveform.column(table, net)) for net in nets}


def thermal(temp_c):
    return 4 * BOLTZMANN * (temp_c + 273.15)


def admittance_deck(name, circuit, ports, frequency):
    """AC run with every port net held at its DC voltage and the first port driven."""
    lines = []
    readout = []
    for index, (net, dc) in enumerate(ports):
        lines.append(f"VPORT{index} {net} 0 dc {dc:.6g} ac {1 if index == 0 else 0}")
        readout.append(f"let current = -i(vport{index})\n"
                       f"let real_part = real(current)\nlet imaginary_part = imag(current)\n"
                       f'echo "admittance {index} $&real_part $&imaginary_part"\n')
    return ADMITTANCE.format(title=name, circuit=circuit, ports="\n".join(lines), frequency=f"{frequency:.9e}",
                             readout="".join(readout))


def admittances(log, count):
    """The column of admittances (S) from a log of admittance_deck."""
    found = {}
    for index, real_part, imaginary_part in re.findall(r"^admittance (\d+) (\S+) (\S+)$", log, re.MULTILINE):
        value = complex(float(real_part), float(imaginary_part))
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise ValueError(f"admittance {index} is {value}")
        found[int(index)] = value
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise ValueError(f"no admittance for port {missing[0]} in the AC log")
    return [found[index] for index in range(count)]


def device_noise_deck(name, circuit, devices, frequencies, stepped=(), gate_step=1e-3):
    """Each device alone at each phase, its terminals held at that phase's voltages.

    devices maps a label to (model and parameters, {terminal: array of voltages}) with the
    terminals d, g, s and b. The drain current is read through a 0 V source and a unity
    transresistance, so the output density is the device's own current density in A/rtHz.
    Each label in stepped gets a twin with its gate raised by gate_step, for the transconductance.
    """
    lines = []
    runs = []
    currents = []
    for label, (model, voltages) in devices.items():
        count = len(voltages["d"])
        twins = [("", 0.0)] + ([("step_", gate_step)] if label in stepped else [])
        for prefix, step in twins:
            for phase in range(count):
                tag = f"{prefix}{label}_{phase}"
                nets = {terminal: f"{terminal}_{tag}" for terminal in "dgsb"}
                for terminal in "dgsb":
                    value = voltages[terminal][phase] + (step if terminal == "g" else 0.0)
                    lines.append(f"V{terminal}_{tag} {nets[terminal]} 0 dc {value:.9g}")
                lines.append(f"Vsense_{tag} {nets['d']} drain_{tag} 0")
                lines.append(f"X{tag} drain_{tag} {nets['g']} {nets['s']} {nets['b']} {model}")
                currents.append(f'let current = i(vsense_{tag})\necho "current {tag} $&current"\n')
                if prefix:
                    continue
                lines.append(f"Hsense_{tag} out_{tag} 0 Vsense_{tag} 1")
                for frequency in frequencies:
                    runs.append(NOISE_RUN.format(output=f"out_{tag}", label=tag,
                                                 frequency=f"{frequency:.6e}", start=f"{0.99 * frequency:.6e}",
                                                 stop=f"{1.01 * frequency:.6e}"))
    return DEVICE_NOISE.format(title=name, circuit=circuit, devices="\n".join(lines), noise_input=NOISE_INPUT,
                               currents="".join(currents),
                               runs="".join(runs))


def device_noise(log, devices, frequencies):
    """Densities in A^2/Hz as {label: {frequency: array over phases}} and drain currents by tag."""
    found = {}
    for tag, frequency, value in re.findall(r"^density (\S+) (\S+) (\S+)$", log, re.MULTILINE):
        density = float(value)
        if not (math.isfinite(density) and density > 0):
            raise ValueError(f".noise gave {value} A/rtHz for {tag} at {frequency} Hz")
        found[(tag, float(frequency))] = density**2
    currents = {}
    for tag, value in re.findall(r"^current (\S+) (\S+)$", log, re.MULTILINE):
        current = float(value)
        if not math.isfinite(current):
            raise ValueError(f"drain current of {tag} is {value}")
        currents[tag] = current

    densities = {}
    for label, (_, voltages) in devices.items():
        densities[label] = {}
        for frequency in frequencies:
            key = float(f"{frequency:.6e}")
            values = []
            for phase in range(len(voltages["d"])):
                if (f"{label}_{phase}", key) not in found:
                    raise ValueError(f"no noise density for {label} at phase {phase} and {frequency:g} Hz")
                values.append(found[(f"{label}_{phase}", key)])
            densities[label][frequency] = np.array(values)
    return densities, currents


def spice_number(text):
    """A SPICE value such as 2k, 1.366p or 3n as a float."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12}[match.group(2)]
    return float(match.group(1)) * scale


class Reference:
    """The unperturbed run: its table, edges, period and the injection times."""

    def __init__(self, folder, name, positive, negative):
        self.table, self.edges = read_run(folder, name, positive, negative)
        self.period = 1 / waveform.frequency(self.edges, SETTLE)
        self.times = injection_times(self.edges, self.period)
        if self.times[-1] + SLOT_CYCLES * self.period > self.edges[-1]:
            raise ValueError("the reference run ends before the last injection slot")
        self.positive, self.negative = positive, negative

    @property
    def frequency(self):
        return 1 / self.period

    def amplitude(self):
        """Peak of the differential output over the slots, in V."""
        late = self.table["time"] > SETTLE
        v = waveform.column(self.table, self.positive) - waveform.column(self.table, self.negative)
        return 0.5 * float(np.ptp(v[late]))


def reference_deck(circuit, saves, frequency_guess, name="reference"):
    return name, transient(name, circuit, saves, record_length(frequency_guess))


def injection_decks(reference, circuit, saves, patterns, stop, charges=None):
    """One run for each injection pattern, all 32 phases in it, with DQ unless charges names another."""
    charges = charges or {}
    return [(f"inject_{key}", transient(f"inject_{key}", circuit, saves, stop,
                                        injection(pattern, reference.times, charges.get(key, DQ))))
            for key, pattern in patterns.items()]


def read_sensitivities(folder, reference, patterns, charges=None):
    """Sensitivity in rad/C at each phase for each pattern whose run has finished."""
    charges = charges or {}
    found = {}
    for key in patterns:
        _, edges = read_run(folder, f"inject_{key}", reference.positive, reference.negative)
        found[key] = sensitivities(reference.edges, edges, reference.period, reference.times, charges.get(key, DQ))
    return found


def run_frequency(folder, name, reference, start, stop):
    """Mean frequency of a run between start and stop, from its differential edges."""
    _, edges = read_run(folder, name, reference.positive, reference.negative)
    return waveform.frequency(edges, start, stop)
