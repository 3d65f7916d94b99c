import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCHES))

import waveform  # noqa: E402

LO_HZ = 2.44e9
STEP = 1e-12


def square(phase, high=1.8):
    """Rail-to-rail square wave with finite edges, rising through mid-rail at phase = 2*pi*k."""
    return high / 2 * (1 + np.clip(8 * np.sin(phase), -1, 1))


def lo_and_div(stop=40e-9, chirp=1e-3):
    t = np.arange(0, stop, STEP)
    phase = 2 * math.pi * LO_HZ * (t + chirp * t**2 / (2 * stop))

    # DIV4 rises an eighth of an LO period after every fourth LO edge, like a real divider
    return t, phase, square(phase), square((phase - math.pi / 4) / 4)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, fmt="% .8e", header="  ".join(names), comments=" ")


def run_cli(*args):
    return subprocess.run([sys.executable, str(BENCHES / "waveform.py"), *args], capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


# tables

def test_read_table():
    table = waveform.read_table(CASES / "good.dat")
    assert list(table) == ["time", "v(lo)", "v(div4)"]
    assert table["v(lo)"][1] == 0.9
    assert waveform.column(table, "LO") is table["v(lo)"]


@pytest.mark.parametrize("case", ["empty", "header_only", "no_header", "short_row", "garbled",
                                  "nan", "backwards", "two_scales", "blank_line"])
def test_bad_table_fails(case):
    with pytest.raises(ValueError):
        waveform.read_table(CASES / f"{case}.dat")


def test_missing_table_fails():
    with pytest.raises(OSError):
        waveform.read_table(CASES / "absent.dat")


def test_unknown_vector_fails():
    with pytest.raises(ValueError, match="no vector"):
        waveform.column(waveform.read_table(CASES / "good.dat"), "vtune")


# edges

def test_rising_edges_interpolate():
    t = np.linspace(0, 3e-9, 3001)
    edges = waveform.rising_edges(t, np.sin(2 * math.pi * 1e9 * t), 0.5)
    assert np.allclose(edges, np.array([0, 1, 2]) * 1e-9 + 1 / 12 * 1e-9, atol=1e-14)


def test_hysteresis_ignores_ringing():
    t = np.linspace(0, 4e-9, 4001)
    v = -np.cos(2 * math.pi * 1e9 * t) - 0.2 * np.cos(2 * math.pi * 11e9 * t)
    assert len(waveform.rising_edges(t, v, 0.0)) > 4
    assert len(waveform.rising_edges(t, v, 0.0, hysteresis=0.5)) == 4


def test_frequency():
    edges = np.arange(10) / LO_HZ + 1e-9
    assert waveform.frequency(edges, 0) == pytest.approx(LO_HZ, rel=1e-12)
    with pytest.raises(ValueError):
        waveform.frequency(edges[:2], 0)


# divide ratio

def edges_of(t, v):
    return waveform.rising_edges(t, v, 0.9, 0.1)


def test_chirped_four_to_one_reads_four():
    t, phase, lo, div = lo_and_div()
    assert waveform.div_ratio(edges_of(t, lo), edges_of(t, div), 5e-9) == 4.0


def test_swapped_inputs_read_a_quarter():
    t, phase, lo, div = lo_and_div()
    assert waveform.div_ratio(edges_of(t, div), edges_of(t, lo), 5e-9) == 0.25


def test_swallowed_pulse_reads_63_over_16():
    t, phase, lo, div = lo_and_div()
    lo[np.abs(phase - 2 * math.pi * 30 - math.pi / 2) < math.pi / 2 + 0.1] = 0
    assert waveform.div_ratio(edges_of(t, lo), edges_of(t, div), 5e-9) == 63 / 16


@pytest.mark.parametrize("signal", ["lo", "div"])
def test_missing_signal_fails(signal):
    t, phase, lo, div = lo_and_div()
    flat = np.full_like(t, 0.9)
    lo_edges = edges_of(t, flat if signal == "lo" else lo)
    div_edges = edges_of(t, flat if signal == "div" else div)
    with pytest.raises(ValueError):
        waveform.div_ratio(lo_edges, div_edges, 5e-9)
    with pytest.raises(ValueError):
        waveform.div_ratio([] if signal == "lo" else lo_edges, [] if signal == "div" else div_edges, 5e-9)


def test_too_few_div_periods_fail():
    t, phase, lo, div = lo_and_div()
    with pytest.raises(ValueError, match="DIV4"):
        waveform.div_ratio(edges_of(t, lo), edges_of(t, div), 20e-9)


def test_lower_bound_of_a_stopped_divider():
    lo = np.arange(100) * 0.5e-9
    # no DIV4 edge: all 60 LO edges from 20 ns on may lie in one DIV4 period
    assert waveform.div_ratio_lower_bound(lo, [], 20e-9, 49.5e-9) == 60
    # one DIV4 edge leaves at most two periods
    assert waveform.div_ratio_lower_bound(lo, [30.1e-9], 20e-9, 49.5e-9) == 30
    assert waveform.div_ratio_lower_bound(lo, [10e-9, 30.1e-9], 20e-9, 49.5e-9) == 30


def test_lower_bound_of_a_divider_by_two_fails_four():
    t, phase, lo, div = lo_and_div()
    half = square((phase - math.pi / 4) / 2)
    bound = waveform.div_ratio_lower_bound(edges_of(t, lo), edges_of(t, half), 5e-9, t[-1])
    assert 1.9 < bound < 2.0


def test_lower_bound_needs_the_lo():
    with pytest.raises(ValueError, match="LO"):
        waveform.div_ratio_lower_bound([], [], 0.0, 1e-9)
    with pytest.raises(ValueError, match="empty"):
        waveform.div_ratio_lower_bound([1e-10], [], 1e-9, 1e-9)


def test_settling_time_skips_an_early_spike():
    t = np.arange(0, 100e-9, 0.1e-9)
    rise = 1 - np.exp(-np.clip(t - 5e-9, 0, None) / 10e-9)
    spike = 2.0 * ((t > 6e-9) & (t < 8e-9))
    v = rise + spike
    assert waveform.time_to_fraction(t, v, 5e-9, 1.0) == pytest.approx(1.1e-9, abs=0.11e-9)
    assert waveform.settling_time_to_fraction(t, v, 5e-9, 1.0) == pytest.approx(10e-9 * math.log(10), abs=0.11e-9)


def test_settling_time_fails_when_it_ends_low_or_never_rises():
    t = np.arange(0, 100e-9, 0.1e-9)
    with pytest.raises(ValueError, match="end of the record"):
        waveform.settling_time_to_fraction(t, 1.0 - (t > 90e-9), 5e-9, 1.0)
    with pytest.raises(ValueError, match="never reaches"):
        waveform.settling_time_to_fraction(t, 0.5 * np.ones_like(t), 5e-9, 1.0)


# start-up

def startup_trace(final=1.2, tau=10e-9, enable=5e-9, stop=150e-9):
    t = np.arange(0, stop, 2e-12)
    envelope = final * np.clip(1 - np.exp(-(t - enable) / tau), 0, None)
    return t, envelope * np.sin(2 * math.pi * LO_HZ * t)


def test_cycle_peaks_of_steady_sine():
    t = np.arange(0, 10e-9, 7e-12)
    times, peaks = waveform.cycle_peaks(t, 0.8 * np.sin(2 * math.pi * LO_HZ * t + 0.3))
    assert np.allclose(peaks, 0.8, rtol=1e-3)
    assert len(times) == pytest.approx(2 * 10e-9 * LO_HZ, abs=2)


def test_rise_time_of_exponential_envelope():
    t, v = startup_trace()
    late = waveform.rise_time_to_fraction(t, v, 5e-9, 1.2) - 10e-9 * math.log(10)

    # the first peak at 90% comes within one half-cycle after the envelope gets there
    assert 0 <= late <= 0.5 / LO_HZ


def test_rise_time_fails_if_never_reached_or_no_final():
    t, v = startup_trace()
    with pytest.raises(ValueError, match="never reaches"):
        waveform.rise_time_to_fraction(t, v, 5e-9, 1.5)
    with pytest.raises(ValueError):
        waveform.rise_time_to_fraction(t, v, 5e-9, 0.0)


# command line

def test_divratio_cli(tmp_path):
    t, phase, lo, div = lo_and_div()
    write_table(tmp_path / "top.dat", {"time": t, "v(lo_p)": lo, "v(div4)": div})
    result = run_cli("divratio", str(tmp_path / "top.dat"), "--lo", "lo_p", "--div", "v(div4)", "--start", "5e-9")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert "div_ratio = 4.00000" in result.stdout
    assert values["lo_mhz"] == pytest.approx(4 * values["div4_mhz"], rel=1e-3)
    assert values["lo_mhz"] == pytest.approx(2442.0, abs=1.5)


def test_startup_cli(tmp_path):
    t, v = startup_trace()
    write_table(tmp_path / "start.dat", {"time": t, "v(outp)": 0.9 + v / 2, "v(outn)": 0.9 - v / 2})
    result = run_cli("startup", str(tmp_path / "start.dat"), "--pos", "outp", "--neg", "outn",
                     "--en-time", "5e-9", "--final", "1.2")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert 0 <= values["t90_ns"] - 10 * math.log(10) <= 0.5e9 / LO_HZ
    assert values["swing_pk_v"] == pytest.approx(1.2, rel=1e-3)


@pytest.mark.parametrize("case", ["garbled", "absent", "header_only"])
def test_cli_fails_loudly(case):
    result = run_cli("divratio", str(CASES / f"{case}.dat"), "--lo", "lo", "--div", "div4", "--start", "0")
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""


def test_cli_fails_on_flat_signal(tmp_path):
    t, phase, lo, div = lo_and_div()
    write_table(tmp_path / "top.dat", {"time": t, "v(lo)": lo, "v(div4)": np.full_like(t, 1.8)})
    result = run_cli("divratio", str(tmp_path / "top.dat"), "--lo", "lo", "--div", "div4", "--start", "5e-9")
    assert result.returncode == 1
    assert "flat" in result.stderr


# running mean and first crossing

def test_running_mean_of_a_ramp_on_unequal_steps():
    # v = t on steps that double half way: the mean over the last w is t - w/2
    t = np.concatenate((np.linspace(0, 1e-9, 1001), np.linspace(1.002e-9, 3e-9, 1000)))
    times, mean = waveform.running_mean(t, t, 0.5e-9)
    assert times[0] == pytest.approx(0.5e-9)
    assert mean == pytest.approx(times - 0.25e-9, abs=1e-15)


def test_running_mean_removes_a_whole_number_of_ripple_periods():
    t = np.arange(0, 10e-9, 1e-12)
    v = 3.0 + np.sin(2 * np.pi * 4e9 * t)
    times, mean = waveform.running_mean(t, v, 2e-9)
    assert mean == pytest.approx(3.0, abs=1e-3)


def test_running_mean_refuses_a_short_record():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        waveform.running_mean(t, t, 2e-9)


def test_time_to_fraction_of_a_rise_and_of_a_fall():
    t = np.arange(0, 100e-9, 0.1e-9)
    rising = np.clip((t - 10e-9) / 50e-9, 0, 1)
    # 90% of a 50 ns ramp from 10 ns, counted from 5 ns
    assert waveform.time_to_fraction(t, rising, 5e-9, 1.0) == pytest.approx(50e-9, abs=0.11e-9)
    # a fall from 0.5 never reaches 0.9
    with pytest.raises(ValueError):
        waveform.time_to_fraction(t, 0.5 * (1 - rising), 5e-9, 1.0)
