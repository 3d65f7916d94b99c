import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))

import varactors  # noqa: E402


def instances(text):
    return [line for line in text.splitlines() if line.startswith("XCV")]


def test_netlist_holds_the_typed_block():
    lines = instances((ROOT / "cells" / "zt_tank.spice").read_text())
    assert lines == [line for line in varactors.block() if line.startswith("XCV")]


def test_one_line_a_device_on_each_node():
    lines = [line for line in varactors.block() if line.startswith("XCV")]
    assert len(lines) == 2 * varactors.COUNT
    for node in ("TP", "TN"):
        own = [line for line in lines if line.split()[2] == node]
        assert len(own) == varactors.COUNT
        assert all(line.split()[1] == "VTUNE" and line.split()[3] == "VSS" for line in own)
    assert len({line.split()[0] for line in lines}) == len(lines)
    assert not any(re.search(r"\bvm=", line) for line in lines)


def test_rewrite_is_stable(tmp_path, monkeypatch):
    copy = tmp_path / "zt_tank.spice"
    copy.write_text((ROOT / "cells" / "zt_tank.spice").read_text())
    monkeypatch.setattr(varactors.os.path, "abspath", lambda _: str(tmp_path / "varactors.py"))
    before = copy.read_text()
    varactors.main()
    assert copy.read_text() == before


def test_netlist_without_markers_fails(tmp_path, monkeypatch):
    copy = tmp_path / "zt_tank.spice"
    copy.write_text(".subckt zt_tank TP TN\n.ends\n")
    monkeypatch.setattr(varactors.os.path, "abspath", lambda _: str(tmp_path / "varactors.py"))
    with pytest.raises(SystemExit):
        varactors.main()
    assert copy.read_text() == ".subckt zt_tank TP TN\n.ends\n"
