import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

TANK_STUB = """
.subckt zt_tank VDD VSS EN SETTLE_N TP TN VTUNE BAND0 BAND1 BAND2 BAND3
C1 TP TN {c}
R1 TP TN {r}
RE EN VSS 1meg
RS SETTLE_N VSS 1meg
RB0 BAND0 VSS 1meg
RB1 BAND1 VSS 1meg
RB2 BAND2 VSS 1meg
RB3 BAND3 VSS 1meg
RV VTUNE VSS 1meg
.ends
"""

PAIR_STUB = """
.subckt zt_pair VDD VSS VBP AP AN
G1 AP AN AP AN {g}
C1 AP AN {c}
RB VBP VSS 1meg
.ends
"""


def run(deck, stub, tmp_path):
    text = (BENCHES / deck).read_text().replace("{vdd}", "1.8")
    # the stub stands in for the cell; the kit's bias device is not needed by it
    text = re.sub(r"^XMB .*$", "RMB vbp vdd 10k", text, flags=re.MULTILINE)
    text = text.replace(".end\n", stub + ".end\n")
    path = tmp_path / "deck.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, flags=re.MULTILINE):
        values[name.lower()] = float(value)
    return values


def test_tank_reads_a_known_capacitance_and_q(tmp_path):
    values = run("tank_admittance.sp", TANK_STUB.format(c="1p", r="5k"), tmp_path)
    expected_q = 2 * math.pi * 2.44e9 * 5e3 * 1e-12
    for code in (0, 15):
        assert values[f"c_code{code}_ff"] == pytest.approx(1000, rel=0.01)
        # the bench takes the 200 kohm of its own bias resistors out again
        assert values[f"q_code{code}"] == pytest.approx(expected_q, rel=0.01)


def test_tank_q_follows_the_loss(tmp_path):
    low = run("tank_admittance.sp", TANK_STUB.format(c="1p", r="2.5k"), tmp_path)
    assert low["q_code0"] == pytest.approx(2 * math.pi * 2.44e9 * 2.5e3 * 1e-12, rel=0.01)


def test_pair_reads_a_known_negative_conductance(tmp_path):
    values = run("pair_conductance.sp", PAIR_STUB.format(g="-20m", c="0.5p"), tmp_path)
    assert values["gneg_ms"] == pytest.approx(20, rel=0.01)
    assert values["cpair_ff"] == pytest.approx(500, rel=0.01)


def test_pair_sign_of_a_lossy_load(tmp_path):
    values = run("pair_conductance.sp", PAIR_STUB.format(g="5m", c="0.5p"), tmp_path)
    assert values["gneg_ms"] == pytest.approx(-5, rel=0.01)


def test_tank_without_a_cell_gives_no_figure(tmp_path):
    values = run("tank_admittance.sp", "", tmp_path)
    assert "c_code0_ff" not in values and "q_code15" not in values
