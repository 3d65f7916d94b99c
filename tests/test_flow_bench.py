import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import flow  # noqa: E402

LOG = """[INFO RCX-0045] Extract 283 nets
Startpoint: count[0]
                                  0.64   slack (MET)
setup_slack_ns = 0.3328
hold_slack_ns = -0.1800
"""


# timing figures

def test_reads_both_slacks_with_their_signs():
    assert flow.read_figure(LOG, "setup_slack_ns") == pytest.approx(0.3328)
    assert flow.read_figure(LOG, "hold_slack_ns") == pytest.approx(-0.18)


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        flow.read_figure(LOG.replace("hold_slack_ns = -0.1800\n", ""), "hold_slack_ns")


def test_repeated_figure_fails():
    with pytest.raises(ValueError):
        flow.read_figure(LOG + "setup_slack_ns = 0.5\n", "setup_slack_ns")


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        flow.read_figure(LOG.replace("0.3328", "0.33.28"), "setup_slack_ns")


@pytest.mark.parametrize("value", ["inf", "nan", "1e+30", "-1e+30"])
def test_untimed_slack_fails(value):
    with pytest.raises(ValueError):
        flow.read_figure(LOG.replace("0.3328", value), "setup_slack_ns")


# route violations

def write(tmp_path, metrics):
    path = tmp_path / "route.json"
    path.write_text(json.dumps(metrics))
    return str(path)


def test_reads_last_iteration_count(tmp_path):
    metrics = {"detailedroute__route__drc_errors__iter:0": 73, "detailedroute__route__drc_errors": 3}
    assert flow.route_violations(write(tmp_path, metrics)) == 3


def test_missing_route_count_fails(tmp_path):
    with pytest.raises(ValueError):
        flow.route_violations(write(tmp_path, {"detailedroute__route__drc_errors__iter:0": 0}))


@pytest.mark.parametrize("count", ["0", 0.0, -1, None, True])
def test_garbled_route_count_fails(tmp_path, count):
    with pytest.raises(ValueError):
        flow.route_violations(write(tmp_path, {"detailedroute__route__drc_errors": count}))


def test_missing_route_file_fails(tmp_path):
    with pytest.raises(OSError):
        flow.route_violations(str(tmp_path / "route.json"))
