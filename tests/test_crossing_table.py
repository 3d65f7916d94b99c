import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "crossings"))

import table  # noqa: E402


@pytest.mark.parametrize("text", ["2.1..3.4", "3.4..2.1"])
def test_a_range_gives_its_worse_end_for_the_figure(text):
    # the printed range runs from the smaller to the larger value whatever the run order
    low, high = sorted(float(part) for part in text.split(".."))
    assert table.value(f"{low}..{high}", "idd_ma") == high
    assert table.value(f"{low}..{high}", "gain_min") == low


def test_a_single_value_and_a_sigma_note():
    assert table.value("2.2757", "gain_min") == pytest.approx(2.2757)
    assert table.value("2.2203..2.3211(sigma 0.0231)", "gain_min") == pytest.approx(2.2203)


def test_every_figure_line_of_a_log(tmp_path):
    path = tmp_path / "stress.ss.log"
    path.write_text("stress ss stress_code=0: stress_max_v=1.90\nstress ss stress_code=15: stress_max_v=1.98\n"
                    "row device_stress, met\n")
    assert table.read(str(path)) == [("stress", "ss", ("stress_code=0",), {"stress_max_v": "1.90"}),
                                     ("stress", "ss", ("stress_code=15",), {"stress_max_v": "1.98"})]


def test_labels_keep_only_the_settings_that_vary():
    runs = [("ss", ("tank_extra=0.0", "well_model=rf"), {"fmax_mhz": "2500"}),
            ("tt", ("tank_extra=0.0", "well_model=rf"), {"fmax_mhz": "2510"})]
    assert [label for label, _ in table.labels(runs)] == ["ss", "tt"]
    runs = [("ss", ("stress_code=0",), {}), ("ss", ("stress_code=15",), {})]
    assert [label for label, _ in table.labels(runs)] == ["ss stress_code=0", "ss stress_code=15"]


@pytest.mark.parametrize("first", ["", "SIGNOFF ERROR: another run is using build/x", "startup ss no figures"])
def test_a_log_without_figures_fails(tmp_path, first):
    path = tmp_path / "startup.ss.log"
    path.write_text(first + "\n")
    with pytest.raises(ValueError):
        table.read(str(path))


def test_no_logs_fail(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "crossings" / "table.py")], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "make crossings" in result.stderr
