import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import deck_run  # noqa: E402

LOG = """gain_min = 2.5
code 15 vtune 0.3 mhz 2.1e9
gain_min = 2.09
worst_code = 15
"""


def test_the_last_value_of_each_name_is_read():
    assert deck_run.figures(LOG, ["gain_min", "worst_code"]) == {"gain_min": 2.09, "worst_code": 15.0}


def test_a_missing_figure_fails():
    with pytest.raises(RuntimeError, match="printed no worst_mhz"):
        deck_run.figures(LOG, ["worst_mhz"])


def test_a_failed_measure_fails():
    log = LOG + " meas ac fzero when bt=0 failed!\n"
    with pytest.raises(RuntimeError, match="a measure failed"):
        deck_run.figures(log, ["gain_min"])


@pytest.fixture
def plain_run(tmp_path, monkeypatch):
    """A sign-off header and a netlist with one RF well junction, to be run on the plain one."""
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("XWELL VSS VTUNE sky130_fd_pr__model__parasitic__rf_diode_ps2nw area=10 perim=20\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_WELL_MODEL", "plain")


def test_the_deck_gets_the_header_and_the_plain_netlist(plain_run):
    text = deck_run.deck_text("* title\n.include cells/zantank.spice\nVDD vdd 0 {vdd}\n")
    lines = text.splitlines()
    assert lines[0] == "* title" and ".temp 27" in lines
    plain = Path(lines[lines.index(".param vdd=1.8") + 1].split()[1])
    assert "diode_ps2nw_noresistor" in plain.read_text()


def test_a_deck_of_one_cell_gets_the_header_and_netlist_under_its_title(plain_run):
    lines = deck_run.deck_text("* tank alone\nVDD vdd 0 1.8\n").splitlines()
    assert lines[0] == "* tank alone" and lines[-1] == "VDD vdd 0 1.8"
    assert ".temp 27" in lines and any("cells_plain_well.spice" in line for line in lines)


def test_a_deck_with_another_netlist_fails():
    with pytest.raises(ValueError, match="other than cells/zantank.spice"):
        deck_run.deck_text("* title\n.include cells/zt_tank.spice\nVDD vdd 0 1.8\n")


def test_a_failed_measure_in_ngspice_reads_as_failed(tmp_path):
    deck = tmp_path / "measure.sp"
    deck.write_text("* meas\nV1 a 0 pwl(0 0 1n 1)\nR1 a 0 1k\n.control\ntran 10p 1n\n"
                    "meas tran tx when v(a)=5\n.endc\n.end\n")
    log = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True).stdout
    with pytest.raises(RuntimeError, match="a measure failed"):
        deck_run.figures(log + "tx = 1\n", ["tx"])
