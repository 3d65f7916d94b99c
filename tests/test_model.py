import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import model_params  # noqa: E402

MODEL = ROOT / "model" / "zt_vco_model.sv"
SWEEP = ROOT / "model" / "zt_vco_model_sweep.sv"

# known answer: 3.0 nH with 9.0 ohm across 1.745 pF, w^2 = 1/(LC) - (R/L)^2
L, R, C = 3.0e-9, 9.0, 1.745e-12
KNOWN_MHZ = math.sqrt(1 / (L * C) - (R / L) ** 2) / (2 * math.pi) / 1e6


def tools():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH, so the model cannot be checked"


def lone_tank():
    """All of C in the fixed part, no bit on, no varactor, no loss but the inductor's, no harmonics.

    The pair is a lossless tanh limiter with no capacitance, so it only sets the swing.
    """
    params = {"vdd_ref": 1.8, "temp_ref": 27.0, "cap_per_volt": 0.0, "cap_per_kelvin": 0.0,
              "pair_extra_cond": 0.0, "pair_extra_cap": 0.0,
              "inductance": L, "inductor_resistance": R, "start_amplitude": 1.0, "start_cm": 0.5, "harmonics": 0,
              "vtune_cap": 0.0, "coupling_cap": 9.8e-12, "gate_bias_ratio": 2.0 / 3.0, "gate_resistance": 1.0e6,
              "varactor_u_first": -1.0, "varactor_u_step": 0.1, "varactor_points": 31,
              "freq_first": 1.0e9, "freq_step": 1.0e9, "freq_points": 24,
              "pair_x_first": -1.0, "pair_x_step": 0.05, "pair_x_points": 41,
              "pair_cm_first": 0.3, "pair_cm_step": 0.05, "pair_cm_points": 9,
              "tail_volt_first": 0.5, "tail_volt_step": 0.1, "tail_points": 11}
    for index in range(11):
        params[f"tail_current_{index}"] = 1e-3 + 1e-3 * (1.0 - (0.5 + 0.1 * index))
    for bit in range(4):
        params[f"cap_bit{bit}"] = 30e-15 * 2 ** bit
        params[f"res_bit{bit}"] = 0.0
        params[f"cm_cap_bit{bit}"] = 0.0
    for index in range(31):
        params[f"varactor_cap_{index}"] = 0.0
        params[f"varactor_res_{index}"] = 0.0
    for index in range(24):
        params[f"fixed_cap_{index}"] = C
        params[f"fixed_cond_{index}"] = 0.0
        params[f"cm_cap_{index}"] = 0.5e-12
        params[f"cm_cond_{index}"] = 1e-3
        params[f"pair_cm_cap_{index}"] = 0.0
        params[f"pair_cm_cond_{index}"] = 0.0
    for i in range(9):
        cm = 0.3 + 0.05 * i
        for j in range(41):
            x = -1.0 + 0.05 * j
            params[f"pair_current_{i}_{j}"] = 0.02 * (cm - 0.5) - 4e-3 * math.tanh(x / 0.1)
            params[f"pair_cap_self_{i}_{j}"] = 0.0
            params[f"pair_cap_cross_{i}_{j}"] = 0.0
            params[f"pair_tail_volt_{i}_{j}"] = 1.0
            params[f"pair_tail_gain_{i}_{j}"] = 0.0
    return params


def run_model(tmp_path, params, cases, count_ns=None, lines=None):
    tools()
    params_path = tmp_path / "model.params"
    if lines is None:
        model_params.write(params_path, params)
    else:
        params_path.write_text("\n".join(lines) + "\n")
    cases_path = tmp_path / "cases"
    cases_path.write_text("".join(f"{code} {vtune} {vdd} {temp}\n" for code, vtune, vdd, temp in cases))
    binary = tmp_path / "sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(SWEEP)], check=True)
    command = ["vvp", "-n", str(binary), f"+zt_params={params_path}", f"+zt_cases={cases_path}"]
    if count_ns:
        command.append(f"+zt_count_ns={count_ns}")
    return subprocess.run(command, capture_output=True, text=True)


def frequencies(run):
    assert run.returncode == 0, run.stdout + run.stderr
    return [float(line.split()[3]) for line in run.stdout.splitlines() if " freq_hz " in line]


def gate_volts(run):
    assert run.returncode == 0, run.stdout + run.stderr
    return [float(line.split()[3]) for line in run.stdout.splitlines() if " gate_v " in line]


def lossy_mhz(cap):
    return math.sqrt(1 / (L * cap) - (R / L) ** 2) / (2 * math.pi) / 1e6


def series(first, second):
    return first * second / (first + second)


def test_lossy_inductor_resonance(tmp_path):
    (hz,) = frequencies(run_model(tmp_path, lone_tank(), [(0, 0.9, 1.8, 27.0)]))
    assert abs(hz / 1e6 - 2147.0) < 0.5
    assert abs(hz / 1e6 - KNOWN_MHZ) < 0.01


# varactors behind their coupling capacitors

CC = 9.8e-12
VARACTOR_LOW, VARACTOR_HIGH = 0.5e-12, 2.0e-12


def stepped_varactor(params):
    """A C-V that steps from its low to its high plateau between 0.3 and 0.5 V of gate-to-well
    voltage, behind 9.8 pF, with the fixed part cut so that the high plateau gives 1.745 pF.

    The cases below keep the gates' swing (about 0.45 V on the high plateau, 0.65 V on the low
    one) on a plateau.
    """
    params = dict(params)
    params["vtune_cap"] = 1e-12
    params["coupling_cap"] = CC
    for index in range(31):
        u = -1.0 + 0.1 * index
        params[f"varactor_cap_{index}"] = VARACTOR_LOW + (VARACTOR_HIGH - VARACTOR_LOW) * min(max((u - 0.3) / 0.2, 0.0), 1.0)
    for index in range(24):
        params[f"fixed_cap_{index}"] = C - series(CC, VARACTOR_HIGH) / 2
    return params


def test_constant_varactor_in_series_gives_the_lossy_resonance(tmp_path):
    # every gate-to-well voltage reads 1.0 pF, so each branch is 9.8 pF in series with 1.0 pF
    params = lone_tank()
    params["coupling_cap"] = CC
    params["vtune_cap"] = 0.3e-12
    for index in range(31):
        params[f"varactor_cap_{index}"] = 1.0e-12
    for index in range(24):
        params[f"fixed_cap_{index}"] = C - series(CC, 1.0e-12) / 2
    for hz in frequencies(run_model(tmp_path, params, [(0, vtune, 1.8, 27.0) for vtune in (0.3, 0.9, 1.5)])):
        assert abs(hz / 1e6 - 2147.0) < 1.0
        assert abs(hz / 1e6 - KNOWN_MHZ) < 0.05


def test_varactor_reads_vb_less_vtune_with_vb_from_the_supply(tmp_path):
    params = stepped_varactor(lone_tank())
    cases = [(0, 0.0, 1.8, 27.0), (0, 1.7, 1.8, 27.0), (0, 0.8, 3.0, 27.0)]
    run = run_model(tmp_path, params, cases)
    high_plateau, low_plateau, high_supply = frequencies(run)
    low_total = C - (series(CC, VARACTOR_HIGH) - series(CC, VARACTOR_LOW)) / 2

    # VB = 1.2 V: VTUNE 0 V puts the gates 1.2 V above the wells, VTUNE 1.7 V puts them 0.5 V below
    assert abs(high_plateau / 1e6 - lossy_mhz(C)) < 0.05
    assert abs(low_plateau / 1e6 - lossy_mhz(low_total)) < 0.05
    assert low_plateau > high_plateau + 100e6

    # at 3.0 V VB is 2.0 V, so VTUNE 0.8 V is on the high plateau; a VB held at 1.2 V would sit on the step
    assert abs(high_supply / 1e6 - lossy_mhz(C)) < 0.05
    assert gate_volts(run) == pytest.approx([1.2, 1.2, 2.0], abs=1e-6)


STEP_BENCH = """`timescale 1ps/1fs
module step;
  real vtune, vdd, temp_c, freq_hz;
  logic [3:0] band;
  logic en, div4;
  zt_vco_model dut (.vtune(vtune), .band(band), .vdd(vdd), .temp_c(temp_c), .en(en), .freq_hz(freq_hz), .div4(div4));
  initial begin
    vtune = 0.3; vdd = 1.8; temp_c = 27.0; band = 0; en = 1;
    #1200000;
    vtune = 1.5;
    #1;
    $display("kick %.9e %.9e", dut.gate_time, dut.gate_offset);
    repeat (3) begin
      #10800000;
      $display("later %.9e %.9e", dut.gate_time, dut.gate_offset);
    end
    en = 0;
    #1000;
    en = 1;
    #1;
    $display("enabled %.9e %.9e", dut.gate_time, dut.gate_offset);
    $finish;
  end
endmodule
"""


def gate_steps(tmp_path, params, plusargs):
    """The gates' offset from VB just after VTUNE steps from 0.3 to 1.5 V at 1.2 us, three times
    10.8 us later, and after a new enable, each with the time of the solve it comes from."""
    tools()
    model_params.write(tmp_path / "model.params", params)
    (tmp_path / "step.sv").write_text(STEP_BENCH)
    binary = tmp_path / "step.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(tmp_path / "step.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+zt_params={tmp_path / 'model.params'}"] + plusargs,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return [(float(fields[1]), float(fields[2])) for fields in map(str.split, run.stdout.splitlines())
            if fields and fields[0] in ("kick", "later", "enabled")]


def test_gates_recover_with_their_time_constant(tmp_path):
    # A constant 1.0 pF varactor behind 9.8 pF takes 1.2 / 10.8 of the VTUNE step onto the gates,
    # which then return to VB with 1 Mohm times 10.8 pF.
    params = lone_tank()
    params["vtune_cap"] = 0.3e-12
    for index in range(31):
        params[f"varactor_cap_{index}"] = 1.0e-12
    steps = gate_steps(tmp_path, params, ["+zt_gate_recovery"])
    kick = 1.2 * 1.0 / 10.8
    (start, first), *later, (_, enabled) = steps
    assert start == pytest.approx(1.2e-6, abs=1e-12)
    assert first == pytest.approx(kick, rel=1e-4)
    for time, offset in later:
        assert offset == pytest.approx(kick * math.exp(-(time - start) / 10.8e-6), rel=2e-3)
    assert later[-1][0] - start > 3 * 10.8e-6 - 0.6e-6
    assert abs(enabled) < 1e-9


def test_gates_stay_at_vb_without_recovery(tmp_path):
    params = lone_tank()
    for index in range(31):
        params[f"varactor_cap_{index}"] = 1.0e-12
    assert all(abs(offset) < 1e-9 for _, offset in gate_steps(tmp_path, params, []))


def test_varactor_loss_lowers_the_swing(tmp_path):
    params = stepped_varactor(lone_tank())
    swings = []
    for res in (0.0, 5.0):
        for index in range(31):
            params[f"varactor_res_{index}"] = res
        run = run_model(tmp_path, params, [(0, 0.0, 1.8, 27.0)])
        assert run.returncode == 0, run.stdout + run.stderr
        swings += [float(line.split()[3]) for line in run.stdout.splitlines() if " swing_v " in line]
    # the branch's loss is 2 w^2 (S/2)^2 R differentially, next to the inductor's
    branch = series(CC, VARACTOR_HIGH)
    w = 2 * math.pi * KNOWN_MHZ * 1e6
    inductor = R / (R * R + (w * L) ** 2)
    assert swings[1] / swings[0] == pytest.approx(inductor / (inductor + w * w * branch * branch * 5.0 / 2), rel=0.03)


def test_bits_add_their_capacitance(tmp_path):
    low, high = frequencies(run_model(tmp_path, lone_tank(), [(0, 0.9, 1.8, 27.0), (15, 0.9, 1.8, 27.0)]))
    total = C + 15 * 30e-15
    assert abs(high - math.sqrt(1 / (L * total) - (R / L) ** 2) / (2 * math.pi)) < 1e4
    assert high < low


def test_supply_and_temperature_terms(tmp_path):
    params = lone_tank()
    params["cap_per_volt"] = 100e-15
    params["cap_per_kelvin"] = -1e-15
    hot, high_supply = frequencies(run_model(tmp_path, params, [(0, 0.9, 1.8, 127.0), (0, 0.9, 2.8, 27.0)]))
    for hz, cap in ((hot, C - 100e-15), (high_supply, C + 100e-15)):
        assert abs(hz - math.sqrt(1 / (L * cap) - (R / L) ** 2) / (2 * math.pi)) < 1e4


def test_div4_counts_a_quarter_of_the_frequency(tmp_path):
    run = run_model(tmp_path, lone_tank(), [(0, 0.9, 1.8, 27.0), (15, 0.9, 1.8, 27.0)], count_ns=2000)
    edges = [int(line.split()[3]) for line in run.stdout.splitlines() if " div4_edges " in line]
    for hz, count in zip(frequencies(run), edges):
        assert abs(count - hz / 4 * 2e-6) <= 1


def test_div4_keeps_its_phase_when_the_frequency_moves(tmp_path):
    tools()
    model_params.write(tmp_path / "model.params", lone_tank())
    bench = tmp_path / "step.sv"
    bench.write_text("""`timescale 1ps/1fs
module step;
  real vtune, vdd, temp_c, freq_hz, first;
  logic [3:0] band;
  logic en, div4;
  integer edges;
  zt_vco_model dut (.vtune(vtune), .band(band), .vdd(vdd), .temp_c(temp_c), .en(en), .freq_hz(freq_hz), .div4(div4));
  always @(posedge div4) edges = edges + 1;
  initial begin
    vtune = 0.9; vdd = 1.8; temp_c = 27.0; band = 0; en = 1; edges = 0;
    #1;
    first = freq_hz;
    #(1000000 - 1);
    band = 15;
    #1000000;
    $display("edges %0d first %.6e second %.6e", edges, first, freq_hz);
    en = 0;
    #10000;
    $display("stopped %0d %b %.1f", edges, div4, freq_hz);
    $finish;
  end
endmodule
""")
    binary = tmp_path / "step.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(bench)], check=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+zt_params={tmp_path / 'model.params'}"],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    fields = run.stdout.split()
    edges, first, second = int(fields[1]), float(fields[3]), float(fields[5])
    assert first > second
    assert abs(edges - (first + second) / 4 * 1e-6) <= 1
    stopped = run.stdout.splitlines()[1].split()
    assert stopped[1] == str(edges) and stopped[2] == "0" and float(stopped[3]) == 0.0


def test_swapped_inductance_and_resistance_fail(tmp_path):
    params = lone_tank()
    params["inductance"], params["inductor_resistance"] = params["inductor_resistance"], params["inductance"]
    run = run_model(tmp_path, params, [(0, 0.9, 1.8, 27.0)])
    if run.returncode == 0:
        (hz,) = frequencies(run)
        assert abs(hz / 1e6 - KNOWN_MHZ) > 100
    else:
        assert "zt_vco_model" in run.stdout + run.stderr


def test_swapped_inductance_and_capacitance_fail(tmp_path):
    params = lone_tank()
    params["inductance"] = C
    for index in range(24):
        params[f"fixed_cap_{index}"] = L
    run = run_model(tmp_path, params, [(0, 0.9, 1.8, 27.0)])
    if run.returncode == 0:
        (hz,) = frequencies(run)
        assert abs(hz / 1e6 - KNOWN_MHZ) > 100
    else:
        assert "zt_vco_model" in run.stdout + run.stderr


@pytest.mark.parametrize("name", ["inductance", "harmonics", "cap_bit2", "fixed_cap_23", "pair_current_4_20",
                                  "coupling_cap", "gate_bias_ratio", "gate_resistance"])
def test_missing_parameter_fails(tmp_path, name):
    params = lone_tank()
    del params[name]
    run = run_model(tmp_path, params, [(0, 0.9, 1.8, 27.0)])
    assert run.returncode != 0
    assert name in run.stdout + run.stderr


@pytest.mark.parametrize("line", ["inductance_extra 1e-9", "fixed_cap_24 1e-12", "varactor_res_31 0", "cap_bit4 1e-15"])
def test_unknown_parameter_fails(tmp_path, line):
    lines = [f"{name} {value!r}" for name, value in lone_tank().items()] + [line]
    run = run_model(tmp_path, None, [(0, 0.9, 1.8, 27.0)], lines=lines)
    assert run.returncode != 0
    assert line.split()[0] in run.stdout + run.stderr


@pytest.mark.parametrize("name, value", [("inductance", 0.0), ("fixed_cap_3", -1e-12), ("cap_bit1", 0.0),
                                         ("pair_x_step", -0.05), ("inductor_resistance", -1.0), ("coupling_cap", 0.0),
                                         ("gate_bias_ratio", -0.5), ("gate_resistance", 0.0)])
def test_non_positive_parameter_fails(tmp_path, name, value):
    params = lone_tank()
    params[name] = value
    run = run_model(tmp_path, params, [(0, 0.9, 1.8, 27.0)])
    assert run.returncode != 0
    assert name in run.stdout + run.stderr


def test_garbled_line_fails(tmp_path):
    lines = [f"{name} {value!r}" for name, value in lone_tank().items()] + ["inductance three"]
    run = run_model(tmp_path, None, [(0, 0.9, 1.8, 27.0)], lines=lines)
    assert run.returncode != 0


# reference transient

def sine_table(path, mhz=2400.0, amplitude=1.0, common=0.5, cycles=150, third=0.0, gate=1.1, bias=1.2,
               columns="time v(outp) v(outn) v(xvco.xtank.gp) v(xvco.xtank.gn) v(xvco.xtank.vb)"):
    """The tank's nodes, the gates and VB, which ripples a little at the carrier."""
    t = np.arange(0, cycles / (mhz * 1e6), 2e-12)
    phase = 2 * math.pi * mhz * 1e6 * t
    vd = amplitude * np.sin(phase) + third * np.sin(3 * phase)
    p, n = common + vd / 2, common - vd / 2
    vb = bias + 0.01 * np.sin(2 * phase)
    table = np.column_stack([t, p, n, gate + 0.45 * vd, gate - 0.45 * vd, vb])[:, :len(columns.split())]
    np.savetxt(path, table, fmt="% .12e", header=columns, comments=" ")


def test_reference_transient_reads_frequency_swing_and_common_mode(tmp_path):
    sine_table(tmp_path / "ref.dat", mhz=2400.0, amplitude=0.9, common=0.52, third=0.05, gate=1.07, bias=1.2)
    result = model_params.read_transient(str(tmp_path), "ref")
    assert abs(result["frequency"] / 2.4e9 - 1) < 1e-4
    assert abs(result["amplitude"] - 0.9) < 2e-3
    assert abs(result["common_mode"] - 0.52) < 1e-3
    assert result["gate_mean"] == pytest.approx(1.07, abs=1e-3)
    assert result["bias"] == pytest.approx(1.2, abs=1e-4)


def test_reference_transient_without_its_gates_fails(tmp_path):
    sine_table(tmp_path / "ref.dat", columns="time v(outp) v(outn)")
    with pytest.raises(ValueError, match="xvco.xtank.gp"):
        model_params.read_transient(str(tmp_path), "ref")


def test_reference_transient_without_vb_fails(tmp_path):
    sine_table(tmp_path / "ref.dat", columns="time v(outp) v(outn) v(xvco.xtank.gp) v(xvco.xtank.gn)")
    with pytest.raises(ValueError, match="xvco.xtank.vb"):
        model_params.read_transient(str(tmp_path), "ref")


def test_reference_transient_without_oscillation_fails(tmp_path):
    sine_table(tmp_path / "ref.dat", amplitude=0.0)
    with pytest.raises(ValueError):
        model_params.read_transient(str(tmp_path), "ref")


def test_reference_transient_garbled_fails(tmp_path):
    (tmp_path / "ref.dat").write_text(" time v(outp) v(outn)\n 0 0.5 0.5\n 1e-12 nan 0.5\n")
    with pytest.raises(ValueError):
        model_params.read_transient(str(tmp_path), "ref")


# the bench's worst case

def test_worst_case_in_both_orders():
    cases = [(0, 0.3), (15, 1.5)]
    error, case, model_mhz, transistor_mhz = model.worst_case(cases, [2500.0, 2210.0], [2490.0, 2200.0])
    assert case == (15, 1.5) and abs(error - 100 * 10 / 2200) < 1e-9
    error, case, _, _ = model.worst_case(cases[::-1], [2210.0, 2500.0], [2200.0, 2490.0])
    assert case == (15, 1.5)
    error, case, _, _ = model.worst_case(cases, [2480.0, 2200.0], [2490.0, 2200.0])
    assert case == (0, 0.3) and abs(error - 100 * 10 / 2490) < 1e-9


def test_worst_case_refuses_mismatched_lists():
    with pytest.raises(ValueError):
        model.worst_case([(0, 0.3)], [2500.0, 2400.0], [2490.0])
    with pytest.raises(ValueError):
        model.worst_case([], [], [])


def test_frequency_outside_the_band_fails():
    with pytest.raises(ValueError):
        model.checked_mhz(0.0, "dead")
    with pytest.raises(ValueError):
        model.checked_mhz(float("nan"), "missing")
    assert model.checked_mhz(2440.0, "fine") == 2440.0


@pytest.mark.parametrize("line", ["inductance 3e-9", "fixed_cap_2 1e-12", "pair_cap_self_1_1 0", "cap_bit0 1e-15"])
def test_parameter_given_twice_fails(tmp_path, line):
    lines = [f"{name} {value!r}" for name, value in lone_tank().items()] + [line]
    run = run_model(tmp_path, None, [(0, 0.9, 1.8, 27.0)], lines=lines)
    assert run.returncode != 0
    assert "twice" in run.stdout + run.stderr


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_value_that_is_no_finite_number_fails(tmp_path, text):
    lines = [f"{name} {value!r}" for name, value in lone_tank().items() if name != "fixed_cond_5"]
    run = run_model(tmp_path, None, [(0, 0.9, 1.8, 27.0)], lines=lines + [f"fixed_cond_5 {text}"])
    assert run.returncode != 0


# tuning table

def test_tuning_table_lines(tmp_path):
    assert model.CURVE_VTUNES[0] == 0.0 and model.CURVE_VTUNES[-1] == 1.8 and len(model.CURVE_VTUNES) == 19
    path = tmp_path / "tuning.dat"
    model.write_tuning(path, [(0, 0.0), (15, 1.8)], [2701.25, 2190.5])
    assert path.read_text().splitlines() == ["0 0.0 2701.250", "15 1.8 2190.500"]


def test_tuning_table_refuses_mismatched_lists(tmp_path):
    with pytest.raises(ValueError):
        model.write_tuning(tmp_path / "tuning.dat", [(0, 0.0), (0, 0.1)], [2701.25])
    with pytest.raises(ValueError):
        model.write_tuning(tmp_path / "tuning.dat", [], [])
