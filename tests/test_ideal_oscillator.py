import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import injection  # noqa: E402
import phase_noise  # noqa: E402
import phasenoise  # noqa: E402
import spice_run  # noqa: E402

CASES = ROOT / "tests" / "cases"
OFFSET = 1e6

def parameters(text):
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                found[name] = injection.spice_number(value)
    return found


def temperature(text):
    return float(re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE).group(1))


def describing_amplitude(current, voltage, conductance):
    """Peak differential voltage at which the tanh pair's fundamental current just feeds the loss."""
    theta = 2 * np.pi * np.arange(4096) / 4096

    def fundamental(amplitude):
        return 2 * np.mean(current * np.tanh(amplitude * np.cos(theta) / voltage) * np.cos(theta))

    low, high = 1e-4, 10.0
    for _ in range(80):
        middle = (low + high) / 2
        if fundamental(middle) > conductance * middle:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def closed_form(values, temp_c):
    """Hajimiri and Lee for a tank with a noiseless limiter: L = S / (4 C^2 A^2 dw^2).

    The noise is the inductor's series resistance, whose Norton density across the tank is
    4kT R / |R + jwL|^2 at the carrier, with w^2 = 1/(LC) - (R/L)^2, and where the case has
    them, the two loss resistors from each node to ground, 4kT / (2 R) across the tank. A
    sinusoidal ISF has Gamma_rms^2 = 1/2, and qmax = C A with A from the pair's describing
    function.
    """
    inductance, resistance, capacitance = values["ind"], values["res"], values["cap"]
    omega = math.sqrt(1 / (inductance * capacitance) - (resistance / inductance) ** 2)
    conductance = resistance / (resistance**2 + (omega * inductance) ** 2)
    if "parallel_res" in values:
        conductance += 1 / (2 * values["parallel_res"])
    density = injection.thermal(temp_c) * conductance
    amplitude = describing_amplitude(values["pair_current"], values["pair_voltage"], conductance)
    ratio = density / (4 * capacitance**2 * amplitude**2 * (2 * math.pi * OFFSET) ** 2)
    return 10 * math.log10(ratio), amplitude, omega / (2 * math.pi)


@pytest.mark.parametrize("case", ["ideal_oscillator.cir", "ideal_oscillator_cm_load.cir"])
def test_ideal_oscillator_within_1_db_of_closed_form(case, tmp_path):
    circuit = (CASES / case).read_text()
    values = parameters(circuit)
    expected, amplitude, frequency = closed_form(values, temperature(circuit))
    assert -126.0 < expected < -124.8

    # the bench's own steps: reference, injection across the inductor, lone-element admittance
    folder = str(tmp_path)
    saves = ["outp", "outn"]
    spice_run.run(folder, *injection.reference_deck(circuit, saves, 2.3e9))
    reference = injection.Reference(folder, "reference", "outp", "outn")
    assert reference.frequency == pytest.approx(frequency, rel=0.01)
    assert reference.amplitude() == pytest.approx(amplitude, rel=0.03)

    patterns = {"outp_outn": (("outp", "outn"),)}
    decks = injection.injection_decks(reference, circuit, saves, patterns, injection.record_length(2.3e9))
    lone = circuit + "XLONE lone_p 0 series_inductor\n"
    decks.append(("inductor", injection.admittance_deck("inductor", lone, [("lone_p", 0.0)], reference.frequency)))
    logs = spice_run.run_all(folder, decks)

    h = injection.read_sensitivities(folder, reference, patterns)["outp_outn"]
    # a symmetric tank's ISF has no mean; a charge too large for small-signal gives it one
    assert abs(np.mean(h)) < 0.02 * math.sqrt(np.mean(h**2))
    density = injection.thermal(temperature(circuit)) * injection.admittances(logs[-1], 1)[0].real
    estimate = phase_noise.dbc(phase_noise.cyclostationary_share(h, density, 0.0, OFFSET))
    assert estimate == pytest.approx(expected, abs=1.0)


def test_bench_estimate_with_no_tail_pushing(tmp_path):
    # The pair depends on the differential voltage alone and the loads are linear, so a current
    # into the tank's common mode, where a real tail feeds it, moves no frequency: both tail
    # gains are zero up to the noise of their runs.
    circuit = (CASES / "ideal_oscillator_parallel_loss.cir").read_text()
    values = parameters(circuit)
    temp_c = temperature(circuit)
    expected, amplitude, frequency = closed_form(values, temp_c)
    assert -121.0 < expected < -120.0

    # reference and a DC step of common-mode current
    folder = str(tmp_path)
    saves = ["outp", "outn"]
    tail = (("outp", "0"), ("outn", "0"))
    step = "\n".join(f"ISTEP{index} {out_of} {into} dc {phasenoise.TAIL_STEP:g}"
                     for index, (into, out_of) in enumerate(tail))
    spice_run.run_all(folder, [injection.reference_deck(circuit, saves, 2.3e9),
                               ("tail_step", injection.transient("tail_step", circuit, saves,
                                                                 phasenoise.STEP_STOP, step))])
    reference = injection.Reference(folder, "reference", "outp", "outn")
    assert reference.frequency == pytest.approx(frequency, rel=0.01)
    assert reference.amplitude() == pytest.approx(amplitude, rel=0.03)

    # the bench's injections, and the tank's admittance with the pair held apart
    patterns = {"outp_outn": (("outp", "outn"),), "common": tail,
                "outp_ground": (("outp", "0"),), "outn_ground": (("outn", "0"),)}
    decks = injection.injection_decks(reference, circuit, saves, patterns, injection.record_length(2.3e9))
    tank = "\n".join(line for line in circuit.splitlines() if not line.startswith("B"))
    decks.append(("network", injection.admittance_deck("network", tank, [("outp", 0.0), ("outn", 0.0)],
                                                       reference.frequency)))
    lone = circuit + "XLONE lone_p 0 series_inductor\n"
    decks.append(("inductor", injection.admittance_deck("inductor", lone, [("lone_p", 0.0)], reference.frequency)))
    logs = spice_run.run_all(folder, decks)
    h = injection.read_sensitivities(folder, reference, patterns)

    # the bench's checks and shares
    f_reference = injection.run_frequency(folder, "reference", reference, *phasenoise.STEP_WINDOW)
    f_step = injection.run_frequency(folder, "tail_step", reference, *phasenoise.STEP_WINDOW)
    gain_isf, gain_step = phasenoise.tail_gains(h["common"], f_reference, f_step, phasenoise.TAIL_STEP)
    assert abs(gain_isf) < phasenoise.GAIN_FLOOR and abs(gain_step) < phasenoise.GAIN_FLOOR
    phasenoise.superposition_error(h)
    y_pp, y_np = injection.admittances(logs[-2], 2)
    y_inductor = injection.admittances(logs[-1], 1)[0]
    shares = phasenoise.tank_shares(h, injection.thermal(temp_c), y_inductor, y_pp, y_np, OFFSET)
    estimate, _ = phase_noise.total(shares)
    assert estimate == pytest.approx(expected, abs=1.0)
