import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402
import waveform  # noqa: E402

HEADER = """* ss
.include /models.spice
.option seed=1 num_threads=1
.temp -40
.param vdd=1.62
"""


@pytest.fixture
def header_file(tmp_path, monkeypatch):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    return path


def test_header_keeps_the_corner_by_default(header_file):
    text = spice_run.header()
    assert ".temp -40" in text and ".param vdd=1.62" in text


def test_header_moves_temperature_and_supply(header_file):
    text = spice_run.header(temp=27, vdd=1.8)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert "-40" not in text and "1.62" not in text
    assert ".include /models.spice" in text


def test_header_without_temperature_fails(header_file):
    header_file.write_text(HEADER.replace(".temp -40\n", ""))
    with pytest.raises(ValueError, match="temp"):
        spice_run.header(temp=27)


def test_header_unset_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ValueError):
        spice_run.header()


def test_run_reports_an_ngspice_error(tmp_path):
    deck = "* broken\nR1 a 0 1k\n.control\nlet x = nosuchvector*2\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="(?i)error"):
        spice_run.run(str(tmp_path), "broken", deck)


def post(script, folder, env=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8", **(env or {}))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], capture_output=True, text=True,
                          env=environment)


def write(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[n] for n in names]), fmt="% .8e", header="  ".join(names), comments=" ")


def test_top_post_reads_both_codes_and_prints_the_worst(tmp_path):
    t = np.arange(0, 100e-9, 2e-12)
    for code, lo_hz, swallow in ((0, 2.7e9, False), (15, 2.1e9, True)):
        phase = 2 * math.pi * lo_hz * t
        lo = 0.9 * (1 + np.clip(8 * np.sin(phase), -1, 1))
        div = 0.9 * (1 + np.clip(8 * np.sin((phase - math.pi / 4) / 4), -1, 1))
        if swallow:
            # one LO pulse lost inside the counting window
            # from the middle of one low half to the middle of the next, so no edge is left
            cycles = phase / (2 * math.pi) - int(75e-9 * lo_hz)
            lo[(cycles >= -0.25) & (cycles < 0.75)] = 0.0
        write(tmp_path / f"top_code_{code}", {"time": t, "v(lo_p)": lo, "v(div4)": div})
    result = post("top_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["div_ratio_code0"]) == pytest.approx(4.0)
    assert float(lines["div_ratio_code15"]) == pytest.approx(63 / 16)
    assert float(lines["div_ratio"]) == pytest.approx(63 / 16)


def top_runs(folder, stopped, lo_hz=2.5e9):
    """Both codes with a clean 4:1 divider, except the codes in `stopped`, whose DIV4 sits low."""
    t = np.arange(0, 100e-9, 2e-12)
    phase = 2 * math.pi * lo_hz * t
    lo = 0.9 * (1 + np.clip(8 * np.sin(phase), -1, 1))
    running = 0.9 * (1 + np.clip(8 * np.sin((phase - math.pi / 4) / 4), -1, 1))
    for code in (0, 15):
        div = np.zeros_like(t) if code in stopped else running
        write(folder / f"top_code_{code}", {"time": t, "v(lo_p)": lo, "v(div4)": div})
    return int(np.count_nonzero(t >= 60e-9) * 2e-12 * lo_hz)


@pytest.mark.parametrize("stopped", [0, 15])
def test_top_post_gives_the_bound_of_a_stopped_divider(tmp_path, stopped):
    lo_edges = top_runs(tmp_path, {stopped})
    result = post("top_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    running = 15 - stopped
    assert float(lines[f"div_ratio_code{running}"]) == pytest.approx(4.0)
    assert lines[f"div4_stopped_code{running}"] == "0"
    # 40 ns of a 2.5 GHz LO with no DIV4 edge at all: 100 LO edges over one period
    assert float(lines[f"div_ratio_code{stopped}"]) == pytest.approx(lo_edges, abs=1)
    assert lines[f"div4_stopped_code{stopped}"] == "1"
    assert float(lines["div_ratio"]) == pytest.approx(lo_edges, abs=1)
    assert not 3.998 <= float(lines["div_ratio"]) <= 4.002


def test_top_post_fails_without_the_lo(tmp_path):
    top_runs(tmp_path, set())
    table = waveform.read_table(tmp_path / "top_code_15")
    write(tmp_path / "top_code_15", {"time": table["time"], "v(lo_p)": np.full(len(table["time"]), 1.8),
                                      "v(div4)": table["v(div4)"]})
    result = post("top_post.py", tmp_path)
    assert result.returncode != 0 and "div_ratio =" not in result.stdout


def test_top_post_fails_without_the_lo_column(tmp_path):
    top_runs(tmp_path, {15})
    table = waveform.read_table(tmp_path / "top_code_15")
    write(tmp_path / "top_code_15", {"time": table["time"], "v(div4)": table["v(div4)"]})
    result = post("top_post.py", tmp_path)
    assert result.returncode != 0 and "div_ratio =" not in result.stdout


def test_top_post_fails_without_a_run(tmp_path):
    result = post("top_post.py", tmp_path)
    assert result.returncode != 0 and not result.stdout


def startup_runs(folder, ripple=0.5, f0=2.4e9, inrush=0.0):
    """A settled run and an enable run: amplitude and tail current rise from EN at 5 ns."""
    t = np.arange(0, 300e-9, 5e-12)
    carrier = np.sin(2 * math.pi * f0 * t)
    # the pair's current ripples at twice the carrier, here by +-50% of its mean
    ripple_wave = 1 + ripple * np.sin(4 * math.pi * f0 * t)
    settled = 0.9 * carrier
    # amplitude grows with a 20 ns time constant, the tail current with 10 ns
    envelope = 0.9 * np.clip(1 - np.exp(-(t - 5e-9) / 20e-9), 0, None)
    tail = 4e-3 * np.clip(1 - np.exp(-(t - 5e-9) / 10e-9), 0, None)
    # the supply switch's charge at enable, 3 ns above the settled current
    tail = tail + inrush * 4e-3 * ((t > 5e-9) & (t < 8e-9))
    write(folder / "settled.dat", {"time": t, "v(tp)": settled / 2 + 0.6, "v(tn)": -settled / 2 + 0.6,
                                   "i(vpair)": 4e-3 * ripple_wave})
    write(folder / "startup.dat", {"time": t, "v(tp)": envelope * carrier / 2 + 0.6,
                                   "v(tn)": -envelope * carrier / 2 + 0.6, "i(vpair)": tail * ripple_wave})


def test_startup_post_takes_the_final_value_from_the_settled_run(tmp_path):
    startup_runs(tmp_path)
    result = post("startup_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    # 90% of a 20 ns exponential is at 46 ns, to within a half-cycle
    assert float(lines["t90_ns"]) == pytest.approx(20 * math.log(10), abs=0.3)
    assert float(lines["swing_pk_v"]) == pytest.approx(0.9, rel=1e-3)
    # the tail current's 90% point is its mean's, 23 ns, not a ripple peak's (about 14 ns),
    # late by the two 1 ns windows' lag of about 1 ns
    assert 10 * math.log(10) <= float(lines["tail_t90_ns"]) <= 10 * math.log(10) + 1.1
    assert float(lines["tail_ma"]) == pytest.approx(4.0, rel=2e-3)
    assert float(lines["fosc_mhz"]) == pytest.approx(2400, abs=1)


def dead_tank(folder):
    """Both runs hold only 20 uV of seed noise, as a tank that never starts."""
    rng = np.random.default_rng(7)
    t = np.arange(0, 300e-9, 5e-12)
    for name in ("settled.dat", "startup.dat"):
        noise = 20e-6 * rng.standard_normal(len(t))
        write(folder / name, {"time": t, "v(tp)": 0.6 + noise / 2, "v(tn)": 0.6 - noise / 2,
                              "i(vpair)": np.full(len(t), 4e-3)})


def test_startup_post_fails_on_a_dead_tank(tmp_path):
    dead_tank(tmp_path)
    result = post("startup_post.py", tmp_path)
    assert result.returncode != 0 and not result.stdout
    assert "did not start" in result.stderr


def test_startup_post_fails_when_only_the_enable_run_is_dead(tmp_path):
    startup_runs(tmp_path)
    alive = (tmp_path / "settled.dat").read_text()
    dead_tank(tmp_path)
    (tmp_path / "settled.dat").write_text(alive)
    result = post("startup_post.py", tmp_path)
    assert result.returncode != 0 and not result.stdout


@pytest.mark.parametrize("f0", [1.2e9, 3.6e9])
def test_startup_post_fails_outside_the_tuning_range(tmp_path, f0):
    startup_runs(tmp_path, f0=f0)
    result = post("startup_post.py", tmp_path)
    assert result.returncode != 0 and not result.stdout
    assert "outside" in result.stderr


def test_startup_post_tail_time_ignores_the_enable_inrush(tmp_path):
    startup_runs(tmp_path, inrush=2.0)
    result = post("startup_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert 10 * math.log(10) <= float(lines["tail_t90_ns"]) <= 10 * math.log(10) + 1.1


def test_startup_post_fails_without_the_tail_current(tmp_path):
    startup_runs(tmp_path)
    text = (tmp_path / "startup.dat").read_text().splitlines()
    # drop the current column of the enable run
    kept = [" ".join(line.split()[:3]) for line in text]
    (tmp_path / "startup.dat").write_text("\n".join(kept) + "\n")
    result = post("startup_post.py", tmp_path)
    assert result.returncode != 0 and "i(vpair)" in result.stderr


def test_startup_post_fails_without_the_settled_run(tmp_path):
    result = post("startup_post.py", tmp_path)
    assert result.returncode != 0 and not result.stdout


PRESETTLE_CIRCUIT = """* a node on 1 Mohm, coupled to a source that drops 0.1 V as an oscillation starts
VBIAS bias 0 1
RBIAS bias slow 1meg
CSLOW slow tank 10p
VTANK tank 0 pwl(0 0.6 3n 0.6 5n 0.5)
.param slow_start0 = 0
.ic v(slow)={slow_start0}
.control
"""


def slow_mean(tmp_path, name, control):
    deck = PRESETTLE_CIRCUIT + control + f"""tran 10p 40n 0 10p
meas tran level avg v(slow) from=30n to=40n
echo "level_{name} $&level"
.endc
.end
"""
    log = spice_run.run(str(tmp_path), name, deck)
    return float(log.split(f"level_{name} ")[1].split()[0])


def test_presettle_leaves_a_slow_node_at_its_operating_point(tmp_path):
    # started from its operating point, the node follows the drop and stays 0.1 V low for microseconds
    plain = slow_mean(tmp_path, "plain", "op\nlet start = v(slow)\nalterparam slow_start0 = $&start\nreset\n")
    settled = slow_mean(tmp_path, "settled", spice_run.presettle("10p", nodes=("slow",)))
    assert plain == pytest.approx(0.9, abs=2e-3)
    assert settled == pytest.approx(1.0, abs=2e-3)


def test_presettle_reads_every_slow_node():
    lines = spice_run.presettle().splitlines()
    for index, node in enumerate(spice_run.SLOW_NODES):
        assert f"meas tran slow_mean{index} avg v({node}) from=1.700000e-08 to=2.500000e-08" in lines
    assert lines[0] == "op" and lines[-1] == "reset"
    assert spice_run.SLOW_START.count(".ic v(") == len(spice_run.SLOW_NODES)
