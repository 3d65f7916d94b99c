import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402


def devices(lines):
    found = {}
    for line in lines:
        for piece in line.split("\n"):
            words = piece.split()
            if words and words[0].startswith("X"):
                found[words[0]] = (words[1:5], merge_fingers.parse_parameters(w for w in words[5:] if "=" in w))
    return found


def merged_case():
    return devices(merge_fingers.merge((CASES / "extracted_fingers.spice").read_text().splitlines()))


def test_fingers_sum_into_one_device_each():
    found = merged_case()
    first = found["X0"]
    assert first[0] == ["A", "G", "VSS", "VSS"]
    assert float(first[1]["w"]) == 10 and first[1]["nf"] == "2"
    # the turned finger adds its source area to the drain side of the first
    assert float(first[1]["ad"]) == pytest.approx(1.0)
    assert float(first[1]["as"]) == pytest.approx(1.6)
    second = found["X2"]
    assert second[0] == ["B", "A", "VSS", "VSS"]
    assert float(second[1]["ad"]) == pytest.approx(1.0)


def test_dummies_dropped_and_varactors_counted():
    found = merged_case()
    assert "X4" not in found and "X8" not in found
    assert found["X5"][1]["vm"] == "2"
    assert found["X7"][1]["vm"] == "1"
    assert found["X5"][0][:3] == ["VT", "A", "VSS"]


def test_other_lines_kept():
    lines = merge_fingers.merge((CASES / "extracted_fingers.spice").read_text().splitlines())
    assert "C0 A B 1.5e-15" in lines
    assert lines[-1] == ".ends"


def test_wide_group_split_below_the_widest_bin():
    lines = [f"X{index} D G S B sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.5"
             for index in range(320)]
    found = devices(merge_fingers.merge(lines))
    assert sorted(found) == ["X0_0", "X0_1"]
    assert all(float(value[1]["w"]) == 800 and value[1]["nf"] == "160" for value in found.values())
    assert sum(float(value[1]["ad"]) for value in found.values()) == pytest.approx(0.7 * 320)


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), *arguments],
                          capture_output=True, text=True)


def test_garbled_input_fails(tmp_path):
    result = run(str(CASES / "extracted_garbled.spice"), str(tmp_path / "out.spice"))
    assert result.returncode != 0


def test_missing_input_fails(tmp_path):
    result = run(str(tmp_path / "absent.spice"), str(tmp_path / "out.spice"))
    assert result.returncode != 0 and not (tmp_path / "out.spice").exists()


def test_input_without_subcircuit_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* nothing here\n")
    result = run(str(tmp_path / "empty.spice"), str(tmp_path / "out.spice"))
    assert result.returncode != 0
