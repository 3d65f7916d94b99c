import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))

import varactors  # noqa: E402


def instances(lines, node, terminal=2):
    return [line for line in lines if line.startswith("X") and "cap_var" in line and line.split()[terminal] == node]


def test_tank_typed_out_one_line_a_device():
    source = (ROOT / "cells" / "zt_tank.spice").read_text()
    counts = {match[0]: int(match[1]) for match in re.findall(r"^XCV\w+ (\w+) VTUNE VSS .* vm=(\d+)", source, re.M)}
    assert set(counts) == {"GP", "GN"} and counts["GP"] == counts["GN"] > 1
    lines = varactors.expand(source.splitlines())
    for gate in ("GP", "GN"):
        own = instances(lines, gate, terminal=1)
        assert len(own) == counts[gate]
        assert all("vm=" not in line and line.split()[2] == "VTUNE" and line.split()[3] == "VSS" for line in own)
    names = [line.split()[0] for line in lines if line.startswith("X")]
    assert len(names) == len(set(names))


def test_everything_else_unchanged():
    source = (ROOT / "cells" / "zt_tank.spice").read_text().splitlines()
    lines = varactors.expand(source)
    kept = [line for line in lines if not line.startswith(("XCV", "* XCV", "* XWELL"))]
    assert kept == [line for line in source if not line.startswith(("XCV", "XWELL"))]


def test_well_junctions_left_out_and_said():
    source = (ROOT / "cells" / "zt_tank.spice").read_text().splitlines()
    junctions = [line for line in source if "rf_diode_ps2nw" in line and line.startswith("X")]
    assert len(junctions) == 1
    lines = varactors.expand(source)
    assert not any("rf_diode_ps2nw" in line for line in lines if line.startswith("X"))
    for line in junctions:
        assert f"* {line.split()[0]} left out: a well junction, not a drawn device" in lines


def test_counts_follow_vm():
    lines = varactors.expand(["XA G W B sky130_fd_pr__cap_var_lvt W=2 L=0.18 vm=3",
                              "XB G W2 B sky130_fd_pr__cap_var_lvt W=2 L=0.18 vm=1"])
    assert len(instances(lines, "W")) == 3
    assert len(instances(lines, "W2")) == 1


def test_stray_vm_fails():
    with pytest.raises(ValueError):
        varactors.expand(["XA G W B sky130_fd_pr__cap_var_lvt vm=3 W=2 L=0.18"])


def test_input_without_subcircuit_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* nothing\n")
    result = subprocess.run([sys.executable, str(ROOT / "cells" / "varactors.py"),
                             str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")], capture_output=True)
    assert result.returncode != 0
