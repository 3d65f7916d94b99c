import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402

PARASITICS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/ngspice/parasitics"
TANK = """.subckt zt_tank VSS VTUNE
XCVP GP VTUNE VSS sky130_fd_pr__cap_var_lvt W=2 L=0.18 vm=520
XWELL VSS VTUNE sky130_fd_pr__model__parasitic__rf_diode_ps2nw area=1963 perim=3808
XWELL2 VSS VTUNE2 sky130_fd_pr__model__parasitic__rf_diode_ps2nw area=10 perim=20
.ends zt_tank
"""


def test_every_rf_junction_is_swapped_with_its_area_and_edge():
    text = spice_run.plain_junctions(TANK)
    assert "rf_diode" not in text
    assert "DWELL VSS VTUNE sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=1963 pj=3808" in text
    assert "DWELL2 VSS VTUNE2 sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=10 pj=20" in text
    assert "XCVP GP VTUNE VSS" in text


def test_a_netlist_without_a_junction_fails():
    with pytest.raises(ValueError, match="no RF n-well junction"):
        spice_run.plain_junctions(TANK.replace("rf_diode_ps2nw", "other_diode"))


def test_netlist_writes_the_plain_copy(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(TANK)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_WELL_MODEL", "plain")
    include = spice_run.netlist().splitlines()[0].split()[1]
    assert include != str(cells)
    assert "diode_ps2nw_noresistor" in Path(include).read_text()
    monkeypatch.setenv("SIGNOFF_WELL_MODEL", "rf")
    assert spice_run.netlist().splitlines()[0].split()[1] == str(cells)


def test_the_header_drops_the_rows_well_model_word(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* ss well_model=plain\n.temp 85\n.param vdd=1.62\n.param well_model=plain\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = spice_run.header()
    assert ".param well_model=plain" not in text.splitlines()
    assert ".param vdd=1.62" in text.splitlines() and text.startswith("* ss well_model=plain")


def test_an_unknown_well_model_fails(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(TANK)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_WELL_MODEL", "nokit")
    with pytest.raises(ValueError, match="neither rf nor plain"):
        spice_run.netlist()


def junction_capacitance(tmp_path, line):
    deck = f"""* one well junction at 0.6 V reverse bias
.include {PARASITICS}/sky130_fd_pr__model__parasitic__rf_diode_ps2nw.model.spice
.include {PARASITICS}/sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor.model.spice
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=0.98286
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult=0.98954
{line}
VW well 0 dc 0.6 ac 1
.control
ac lin 1 2.44e9 2.44e9
let c = imag(-i(vw))/(2*pi*2.44e9)
echo "c_ff $&c"
.endc
.end
"""
    path = tmp_path / "junction.sp"
    path.write_text(deck)
    output = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True).stdout
    values = [line.split()[1] for line in output.splitlines() if line.startswith("c_ff")]
    assert values, output
    return float(values[0]) * 1e15


def test_the_plain_junction_carries_the_edge(tmp_path):
    # a varactor node of the first drawn tank: 1963 um2 of well with 3808 um of edge
    rf_line = "XWELL 0 well sky130_fd_pr__model__parasitic__rf_diode_ps2nw area=1963 perim=3808"
    rf = junction_capacitance(tmp_path, rf_line)
    plain = junction_capacitance(tmp_path, spice_run.plain_junctions(rf_line))
    assert rf == pytest.approx(81.6, rel=0.03)
    assert plain == pytest.approx(1953, rel=0.03)
