#!/usr/bin/env python3
"""The real-number VCO model against transistor transients of the whole oscillator at every code and three tuning voltages."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_params  # noqa: E402
import spice_run  # noqa: E402
import tuning  # noqa: E402
import waveform  # noqa: E402

CODES = range(16)
VTUNES = (0.3, 0.9, 1.5)

# tuning curves of the model alone, over the whole supply range of VTUNE
CURVE_VTUNES = tuple(round(0.1 * step, 1) for step in range(19))

# the tuning bench's run length and reading
STOP = tuning.STOP
SETTLE = tuning.SETTLE

# ngspice runs at once
WORKERS = int(os.environ.get("MODEL_WORKERS", "3"))

# The model bench takes the most CPU of sign-off and nothing waits on it, so it runs at a lower
# priority, and the one-core runs beside it (the mixed-signal count) keep their core.
NICENESS = 5

# any LO outside this is no oscillation of this tank
FREQUENCY_RANGE_MHZ = (1500.0, 3500.0)


def frequency_mhz(folder, name):
    table = waveform.read_table(os.path.join(folder, name + ".dat"))
    v = waveform.column(table, "outp") - waveform.column(table, "outn")
    edges = waveform.rising_edges(table["time"], v, 0.0, 0.05)
    return checked_mhz(waveform.frequency(edges, SETTLE) / 1e6, name)


def checked_mhz(mhz, label):
    low, high = FREQUENCY_RANGE_MHZ
    if not (math.isfinite(mhz) and low <= mhz <= high):
        raise ValueError(f"{label}: {mhz:g} MHz is outside {low:g} to {high:g} MHz")
    return mhz


def worst_case(cases, model_mhz, transistor_mhz):
    """Largest absolute error in percent, and its (code, vtune), model and transistor frequencies."""
    if not (len(cases) == len(model_mhz) == len(transistor_mhz)) or not cases:
        raise ValueError(f"{len(cases)} cases, {len(model_mhz)} model and {len(transistor_mhz)} transistor frequencies")
    errors = [abs(100.0 * (model / transistor - 1.0)) for model, transistor in zip(model_mhz, transistor_mhz)]
    index = max(range(len(errors)), key=errors.__getitem__)
    return errors[index], cases[index], model_mhz[index], transistor_mhz[index]


def write_tuning(path, cases, model_mhz):
    """One line per case: code, VTUNE in V and the model's frequency in MHz."""
    if len(cases) != len(model_mhz) or not cases:
        raise ValueError(f"{len(cases)} cases and {len(model_mhz)} model frequencies for the tuning table")
    with open(path, "w") as handle:
        for (code, vtune), mhz in zip(cases, model_mhz):
            handle.write(f"{code} {vtune:.1f} {mhz:.3f}\n")


def main():
    os.nice(NICENESS)
    folder = spice_run.work_folder()
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cases = [(code, vtune) for vtune in VTUNES for code in CODES]
    names = [f"code{code}_vtune{vtune:g}" for code, vtune in cases]
    transistor_decks = [(name, tuning.deck(name, code, vtune, temp, vdd)) for name, (code, vtune) in zip(names, cases)]

    # the model's one transient goes first, beside two of the comparison runs
    reference_name = "model_reference"
    spice_run.run_all(folder, [(reference_name, model_params.transient_deck(reference_name, temp, vdd))]
                      + transistor_decks[:WORKERS - 1], workers=WORKERS)
    reference = model_params.read_transient(folder, reference_name)

    # AC runs of the pair and tank, and the rest of the comparison runs
    ac_decks = model_params.decks("model", temp, vdd, reference)
    logs = spice_run.run_all(folder, ac_decks + transistor_decks[WORKERS - 1:], workers=WORKERS)
    ac_logs = dict(zip((name for name, _ in ac_decks), logs))

    # parameter file and the model in Icarus
    sets = model_params.assemble(ac_logs, "model", temp, vdd, reference)
    extra_cond, extra_cap = model_params.calibrate(folder, sets, temp, vdd, reference)
    params = model_params.add_terms(folder, sets, temp, vdd)
    path = os.path.join(folder, "model.params")
    model_params.write(path, params)
    results = model_params.evaluate(folder, path, [(code, vtune, vdd, temp) for code, vtune in cases])
    model_mhz = [checked_mhz(hz / 1e6, f"model at code {code}, VTUNE {vtune:g} V") for (hz, _, _), (code, vtune) in
                 zip(results, cases)]
    reference_case = [(model_params.REFERENCE_CODE, model_params.REFERENCE_VTUNE, vdd, temp)]
    ((_, _, model_gate),) = model_params.evaluate(folder, path, reference_case, "reference")
    transistor_mhz = [frequency_mhz(folder, name) for name in names]

    for (code, vtune), model, transistor in zip(cases, model_mhz, transistor_mhz):
        print(f"# code {code:2d}, VTUNE {vtune:.1f} V: model {model:8.2f} MHz, transistors {transistor:8.2f} MHz, "
              f"{100.0 * (model / transistor - 1.0):+.3f}%")
    error, (code, vtune), model, transistor = worst_case(cases, model_mhz, transistor_mhz)
    print(f"reference_mhz = {reference['frequency'] / 1e6:.3f}")
    print(f"reference_gate_v = {reference['gate_mean']:.4f}")
    print(f"reference_vb_v = {reference['bias']:.4f}")
    print(f"model_gate_v = {model_gate:.4f}")
    print(f"coupling_cap_pf = {params['coupling_cap'] * 1e12:.4f}")
    print(f"inductor_resistance_ohm = {params['inductor_resistance']:.4f}")
    print(f"pair_extra_cond_ms = {extra_cond * 1e3:.4f}")
    print(f"pair_extra_cap_ff = {extra_cap * 1e15:.3f}")
    print(f"freq_err_pct = {error:.4f}")
    print(f"worst_code = {code}")
    print(f"worst_vtune_v = {vtune:g}")
    print(f"worst_model_mhz = {model:.3f}")
    print(f"worst_transistor_mhz = {transistor:.3f}")

    # tuning curves at the corner, model only
    curve_cases = [(code, vtune) for code in CODES for vtune in CURVE_VTUNES]
    curve = model_params.evaluate(folder, path, [(code, vtune, vdd, temp) for code, vtune in curve_cases], "tuning")
    curve_mhz = [checked_mhz(hz / 1e6, f"model at code {code}, VTUNE {vtune:g} V") for (hz, _, _), (code, vtune) in
                 zip(curve, curve_cases)]
    write_tuning(os.path.join(folder, "tuning.dat"), curve_cases, curve_mhz)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
