import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stress_post  # noqa: E402

NETS = ["vdd", "outp", "outn", "vtune", "b0", "b3", "xvco.vbp", "xvco.xpair.tail", "xvco.xtank.gp",
        "xvco.xtank.gn", "xvco.xtank.mid", "xvco.xtank.low",
        "xvco.xtank.bandb0", "xvco.xtank.bandb3", "xvco.xtank.xu0_0_bp", "xvco.xtank.xu0_0_bn",
        "xvco.xtank.xu3_0_bp", "xvco.xtank.xu3_0_bn"]


def core(t, plate_bias, vtune=0.3, swing=0.5, plate_gain=0.75):
    """Node voltages of a running core: tank nodes 0.6 V +- swing, plates following them."""
    phase = 2 * math.pi * 2.5e9 * t
    outp = 0.6 + swing * np.sin(phase)
    outn = 0.6 - swing * np.sin(phase)
    nodes = {net: np.zeros_like(t) for net in NETS}
    nodes.update({"vdd": np.full_like(t, 1.98), "outp": outp, "outn": outn, "vtune": np.full_like(t, vtune),
                  "xvco.vbp": np.full_like(t, 1.5), "xvco.xpair.tail": np.full_like(t, 1.2),
                  "xvco.xtank.low": np.full_like(t, 0.165)})
    nodes["xvco.xtank.gp"] = 1.2 + 0.9 * (outp - 0.6)
    nodes["xvco.xtank.gn"] = 1.2 + 0.9 * (outn - 0.6)
    for unit in ("xu0_0", "xu3_0"):
        nodes[f"xvco.xtank.{unit}_bp"] = plate_bias + plate_gain * (outp - 0.6)
        nodes[f"xvco.xtank.{unit}_bn"] = plate_bias + plate_gain * (outn - 0.6)
    return nodes


def write(path, columns):
    names = ["time"] + [f"v({net})" for net in NETS]
    data = np.column_stack([columns["time"]] + [columns[net] for net in NETS])
    np.savetxt(path, data, fmt="% .10e", header="  ".join(names), comments=" ")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "stress_post.py")], capture_output=True,
                          text=True, env=environment)


def figures(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if not line.startswith("#"))}


def make_runs(folder, first_bias, second_bias):
    t = np.arange(0, 30e-9, 5e-12)
    for name, bias, vtune in (("stress_enable", first_bias, 0.3), ("stress_settled", second_bias, 1.5)):
        write(folder / name, dict(core(t, bias, vtune), time=t))


@pytest.mark.parametrize("biases", [(1.98, 0.99), (0.99, 1.98)])
def test_the_worse_run_sets_the_figure_in_either_order(tmp_path, biases):
    make_runs(tmp_path, *biases)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    # plate at 1.98 V plus three quarters of a 0.5 V swing, against an off gate at 0 V
    assert values["stress_switch_v"] == pytest.approx(1.98 + 0.375, abs=1e-3)
    assert values["stress_max_v"] == pytest.approx(1.98 + 0.375, abs=1e-3)
    assert "switch" in result.stdout.splitlines()[-1]


def test_mid_rail_plates_leave_the_varactor_worst(tmp_path):
    make_runs(tmp_path, 0.99, 0.99)
    result = run(tmp_path)
    values = figures(result)
    # well at 1.5 V against the substrate, above the gate's 1.65 V peak against a 0.3 V well
    assert values["stress_varactor_v"] == pytest.approx(1.5, abs=1e-3)
    assert values["stress_switch_v"] == pytest.approx(0.99 + 0.375, abs=1e-3)
    assert values["stress_pair_v"] == pytest.approx(1.1, abs=1e-3)
    assert values["stress_max_v"] == pytest.approx(1.5, abs=1e-3)
    assert "varactor" in result.stdout.splitlines()[-1]


def test_a_quiet_core_fails(tmp_path):
    t = np.arange(0, 30e-9, 5e-12)
    for name in stress_post.RUNS:
        write(tmp_path / name, dict(core(t, 1.98, swing=0.01), time=t))
    result = run(tmp_path)
    assert result.returncode != 0 and "not running" in result.stderr and not result.stdout


def test_a_missing_node_fails(tmp_path):
    make_runs(tmp_path, 0.99, 0.99)
    path = tmp_path / "stress_settled"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0 and "xu3_0_bn" in result.stderr


def test_a_missing_run_fails(tmp_path):
    make_runs(tmp_path, 0.99, 0.99)
    (tmp_path / "stress_enable").unlink()
    result = run(tmp_path)
    assert result.returncode != 0 and not result.stdout


def test_the_gate_against_a_low_well_is_read(tmp_path):
    t = np.arange(0, 30e-9, 5e-12)
    for name, vtune in (("stress_enable", 0.3), ("stress_settled", 0.3)):
        write(tmp_path / name, dict(core(t, 0.99, vtune), time=t))
    values = figures(run(tmp_path))
    # gate at 1.2 V plus 0.9 of a 0.5 V swing, against a 0.3 V well
    assert values["stress_varactor_v"] == pytest.approx(1.2 + 0.45 - 0.3, abs=1e-3)


def test_an_on_switch_is_judged_against_its_well_on_low(tmp_path):
    t = np.arange(0, 30e-9, 5e-12)
    for name in stress_post.RUNS:
        nodes = core(t, 0.165, plate_gain=0.02)
        for net in ("b0", "b3"):
            nodes[net] = np.full_like(t, 1.98)
        write(tmp_path / name, dict(nodes, time=t))
    values = figures(run(tmp_path))
    # gate at 1.98 V against plates 10 mV either side of LOW; a bulk at 0 V would read 1.98 V
    assert values["stress_switch_v"] == pytest.approx(1.98 - 0.165 + 0.01, abs=1e-3)


def test_an_enable_run_that_starts_quiet_is_judged_late(tmp_path):
    t = np.arange(0, 60e-9, 5e-12)
    for name in stress_post.RUNS:
        nodes = core(t, 0.99)
        quiet = t < 30e-9
        for net in ("outp", "outn"):
            nodes[net][quiet] = 0.6
        write(tmp_path / name, dict(nodes, time=t))
    assert run(tmp_path).returncode == 0


def test_an_oscillation_that_dies_fails(tmp_path):
    t = np.arange(0, 60e-9, 5e-12)
    for name in stress_post.RUNS:
        nodes = core(t, 0.99)
        late = t > 35e-9
        for net in ("outp", "outn"):
            nodes[net][late] = 0.6
        write(tmp_path / name, dict(nodes, time=t))
    result = run(tmp_path)
    assert result.returncode != 0 and "not running" in result.stderr
