import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import well_junctions  # noqa: E402

# the Python with klayout.db, as the Makefile picks it
LAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or "python3"

NETLIST = [
    ".subckt zt_tank VDD VSS EN SETTLE_N TP TN VTUNE",
    "X3 gp VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=520",
    "X12 gn VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=520",
    "Cw226 VSS VTUNE 4.5007e-13",
    "Cw132 TN VTUNE 7.08373e-14",
    ".ends zt_tank",
]
# the well as layout/core.py draws it: area, perimeter and the 1040 varactor gates of 0.36 um2
DRAWN = (4018.81, 297.94, 374.4)


def test_well_node_from_the_varactors():
    assert well_junctions.well_nodes(NETLIST) == {"VTUNE"}


def test_unmerged_varactor_fails():
    with pytest.raises(ValueError):
        well_junctions.well_nodes(["X0 gp VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.18"])


def test_magic_well_capacitance_replaced_by_junction():
    area, perimeter, gates = DRAWN
    out = well_junctions.add_junction(NETLIST, "VTUNE", area, perimeter, area - gates)
    # 3644.41 um2 of well outside the gates at Magic's 0.12 fF/um2 is 437.329 fF
    caps = {line.split()[0]: float(line.split()[3]) for line in out if line.startswith("Cw")}
    assert caps["Cw226"] == pytest.approx(4.5007e-13 - 437.329e-15, rel=1e-4)
    assert caps["Cw132"] == 7.08373e-14
    junctions = [line for line in out if line.startswith("XWELL")]
    assert junctions == ["XWELL VSS VTUNE sky130_fd_pr__model__parasitic__rf_diode_ps2nw area=4018.81 perim=297.94"]
    assert out[-1] == ".ends zt_tank" and out.index(".ends zt_tank") > out.index(junctions[0])


def test_schematic_has_the_same_junction():
    # cells/zt_tank.spice writes the drawn well's junction by hand; the extraction gets it here
    source = (ROOT / "cells" / "zt_tank.spice").read_text().splitlines()
    written = [line for line in source if line.startswith("XWELL")]
    area, perimeter, gates = DRAWN
    out = well_junctions.add_junction(NETLIST, "VTUNE", area, perimeter, area - gates)
    assert written == [line for line in out if line.startswith("XWELL")]


def test_capacitor_smaller_than_wells_fails():
    with pytest.raises(ValueError):
        well_junctions.add_junction(NETLIST, "VTUNE", 40000, 800, 40000)


def test_node_without_capacitor_fails():
    with pytest.raises(ValueError):
        well_junctions.add_junction([line for line in NETLIST if not line.startswith("Cw226")],
                                    "VTUNE", *DRAWN[:2], DRAWN[0] - DRAWN[2])


def test_two_capacitors_on_the_node_fail():
    with pytest.raises(ValueError):
        well_junctions.add_junction(NETLIST[:4] + ["Cw227 VTUNE VSS 1e-15"] + NETLIST[4:],
                                    "VTUNE", *DRAWN[:2], DRAWN[0] - DRAWN[2])


def write_gds(path):
    """a 10 by 20 um well with one varactor gate (0.18 by 2 um) and a PMOS well beside it"""
    script = f"""
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("top")
def box(layer, *corners):
    cell.shapes(layout.layer(*layer)).insert(db.Box(*corners))
box((64, 20), 0, 0, 10000, 20000)
box((65, 44), 2000, 2000, 4000, 4000)
box((93, 44), 1875, 1875, 4125, 4125)
box((66, 20), 2910, 1500, 3090, 4500)
box((64, 20), 20000, 0, 25000, 5000)
box((65, 20), 21000, 1000, 23000, 3000)
box((66, 20), 21900, 500, 22100, 3500)
layout.write({str(path)!r})
"""
    subprocess.run([LAYOUT_PYTHON, "-c", script], check=True)


def test_drawn_wells_from_gds(tmp_path):
    write_gds(tmp_path / "wells.gds")
    script = ("import sys; sys.path.insert(0, sys.argv[1]); import well_junctions; "
              "print(*well_junctions.drawn_wells(sys.argv[2]))")
    result = subprocess.run([LAYOUT_PYTHON, "-c", script, str(ROOT / "layout"), str(tmp_path / "wells.gds")],
                            capture_output=True, text=True, check=True)
    area, perimeter, gates = map(float, result.stdout.split())
    assert (area, perimeter) == (200.0, 60.0)
    assert gates == pytest.approx(0.36)


def run(*arguments):
    return subprocess.run([LAYOUT_PYTHON, str(ROOT / "layout" / "well_junctions.py"), *arguments],
                          capture_output=True, text=True)


def test_whole_run_writes_the_junction(tmp_path):
    write_gds(tmp_path / "wells.gds")
    (tmp_path / "merged.spice").write_text("\n".join(NETLIST) + "\n")
    result = run(str(tmp_path / "wells.gds"), str(tmp_path / "merged.spice"), str(tmp_path / "out.spice"))
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert "XWELL VSS VTUNE sky130_fd_pr__model__parasitic__rf_diode_ps2nw area=200 perim=60" in lines
    assert "Cw226 VSS VTUNE 4.26113e-13" in lines


def test_missing_netlist_fails(tmp_path):
    write_gds(tmp_path / "wells.gds")
    result = run(str(tmp_path / "wells.gds"), str(tmp_path / "absent.spice"), str(tmp_path / "out.spice"))
    assert result.returncode != 0 and not (tmp_path / "out.spice").exists()


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "wells.gds").write_bytes(b"not a layout")
    (tmp_path / "merged.spice").write_text("\n".join(NETLIST) + "\n")
    result = run(str(tmp_path / "wells.gds"), str(tmp_path / "merged.spice"), str(tmp_path / "out.spice"))
    assert result.returncode != 0 and not (tmp_path / "out.spice").exists()


def test_wells_on_two_nodes_fail(tmp_path):
    write_gds(tmp_path / "wells.gds")
    lines = [line.replace("gn VTUNE", "gn TN") for line in NETLIST]
    (tmp_path / "merged.spice").write_text("\n".join(lines) + "\n")
    result = run(str(tmp_path / "wells.gds"), str(tmp_path / "merged.spice"), str(tmp_path / "out.spice"))
    assert result.returncode != 0 and "not on one node" in result.stderr
