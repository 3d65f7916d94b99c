import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import well_junctions  # noqa: E402

NETLIST = [
    ".subckt zt_tank VDD VSS TP TN VTUNE",
    "X0 VTUNE TN VSS sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=400",
    "X1 VTUNE TP VSS sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=400",
    "Cw1 TN VSS 3.4304e-13",
    "Cw2 VSS TP 3.4733e-13",
    "Cw3 TP TN 1e-15",
    ".ends zt_tank",
]


def test_counts_from_vm():
    assert well_junctions.wells_by_node(NETLIST) == {"TN": 400, "TP": 400}


def test_unmerged_varactor_fails():
    with pytest.raises(ValueError):
        well_junctions.wells_by_node(["X0 VTUNE TN VSS sky130_fd_pr__cap_var_lvt w=2 l=0.18"])


def test_magic_well_capacitance_replaced_by_junction():
    counts = well_junctions.wells_by_node(NETLIST)
    out = well_junctions.add_junctions(NETLIST, counts, 4.9075, 9.52)
    # 400 wells of 4.9075 um2 at Magic's 0.12 fF/um2 are 235.56 fF
    caps = {line.split()[0]: float(line.split()[3]) for line in out if line.startswith("Cw")}
    assert caps["Cw1"] == pytest.approx(3.4304e-13 - 235.56e-15, rel=1e-5)
    assert caps["Cw2"] == pytest.approx(3.4733e-13 - 235.56e-15, rel=1e-5)
    assert caps["Cw3"] == 1e-15
    junctions = [line.split() for line in out if line.startswith("XWELL")]
    assert sorted(j[:4] for j in junctions) == [
        ["XWELL_TN", "VSS", "TN", "sky130_fd_pr__model__parasitic__rf_diode_ps2nw"],
        ["XWELL_TP", "VSS", "TP", "sky130_fd_pr__model__parasitic__rf_diode_ps2nw"]]
    assert all(j[4:] == ["area=1963", "perim=3808"] for j in junctions)
    assert out[-1] == ".ends zt_tank" and out.index(".ends zt_tank") > max(
        out.index(" ".join(j)) for j in junctions)


def test_schematic_has_the_same_junctions():
    # cells/zt_tank.spice writes the drawn wells' junctions by hand; the extraction gets them here
    source = (ROOT / "cells" / "zt_tank.spice").read_text().splitlines()
    written = sorted(line.split() for line in source if line.startswith("XWELL"))
    out = well_junctions.add_junctions(NETLIST, {"TN": 400, "TP": 400}, 4.9075, 9.52)
    made = sorted(line.split() for line in out if line.startswith("XWELL"))
    assert written == made


def test_capacitor_smaller_than_wells_fails():
    with pytest.raises(ValueError):
        well_junctions.add_junctions(NETLIST, {"TN": 4000, "TP": 400}, 4.9075, 9.52)


def test_node_without_capacitor_fails():
    with pytest.raises(ValueError):
        well_junctions.add_junctions([line for line in NETLIST if not line.startswith("Cw1")],
                                     {"TN": 400, "TP": 400}, 4.9075, 9.52)
