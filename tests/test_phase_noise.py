import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import phase_noise  # noqa: E402
import phasenoise  # noqa: E402

F0 = 2.44e9
FM = 1e6
OMEGA = 2 * math.pi * FM
DENSITY = 1e-22
H = 1e12
THETA = 2 * math.pi * np.arange(64) / 64
PERIOD = 1 / F0


def share(h, white=DENSITY, flicker=0.0):
    return phase_noise.dbc(phase_noise.cyclostationary_share(h, white, flicker, FM))


# closed form and scaling

def test_sinusoidal_sensitivity_matches_closed_form():
    # Hajimiri and Lee: L = Gamma_rms^2 S / (2 qmax^2 dw^2), here with h = Gamma / qmax
    expected = 10 * math.log10(0.5 * H**2 * DENSITY / (2 * OMEGA**2))
    assert expected == pytest.approx(-121.984, abs=0.001)
    assert share(H * np.cos(THETA)) == pytest.approx(expected, abs=0.01)


def test_double_density_adds_3_db():
    assert share(H * np.cos(THETA), 2 * DENSITY) - share(H * np.cos(THETA)) == pytest.approx(3.01, abs=0.005)


def test_double_sensitivity_adds_6_db():
    assert share(2 * H * np.cos(THETA)) - share(H * np.cos(THETA)) == pytest.approx(6.02, abs=0.005)


def test_sensitivity_is_phase_over_charge():
    assert phase_noise.sensitivity([0.03, -0.06, 0.0], 30e-15) == pytest.approx([1e12, -2e12, 0.0])
    assert phase_noise.sensitivity([0.03, 0.0, 0.0], -30e-15)[0] == pytest.approx(-1e12)


# noise along the cycle

def test_noise_where_the_sensitivity_peaks_counts_more():
    h = H * np.cos(THETA)
    stationary = share(h)
    # the same mean density, once at the peaks of h and once at its zeros
    assert share(h, 2 * DENSITY * np.cos(THETA) ** 2) - stationary == pytest.approx(10 * math.log10(1.5), abs=0.01)
    assert share(h, 2 * DENSITY * np.sin(THETA) ** 2) - stationary == pytest.approx(10 * math.log10(0.5), abs=0.01)


def test_flicker_through_the_mean():
    biased = H * (0.3 + np.cos(THETA))
    rise = share(biased, DENSITY, 10 * DENSITY) - share(biased)
    assert rise == pytest.approx(10 * math.log10((0.09 * 10 + 0.59) / 0.59), abs=0.01)

    balanced = H * np.cos(THETA)
    assert share(balanced, DENSITY, 10 * DENSITY) == pytest.approx(share(balanced), abs=1e-9)


def test_modulated_flicker_upconverts_through_a_balanced_sensitivity():
    # h has no mean, but h times the noise's own shape (1 + cos) has a mean of 1/2
    h = H * np.cos(THETA)
    flicker = DENSITY * (1 + np.cos(THETA)) ** 2
    expected = (0.5 * H**2 * DENSITY + 0.25 * H**2 * DENSITY) / (2 * OMEGA**2)
    assert phase_noise.cyclostationary_share(h, DENSITY, flicker, FM) == pytest.approx(expected, rel=1e-9)
    assert share(-h, DENSITY, flicker) == pytest.approx(share(h, DENSITY, flicker), abs=1e-9)


def test_baseband_share_matches_a_constant_sensitivity():
    gain = 38e9  # Hz/A, the tail's about -38 MHz/mA
    expected = gain**2 * DENSITY / (2 * FM**2)
    assert phase_noise.baseband_share(gain, DENSITY, FM) == pytest.approx(expected, rel=1e-12)
    assert phase_noise.baseband_share(-gain, DENSITY, FM) == pytest.approx(expected, rel=1e-12)
    constant = np.full(16, 2 * math.pi * gain)
    assert phase_noise.cyclostationary_share(constant, 0.0, DENSITY, FM) == pytest.approx(expected, rel=1e-9)
    assert phase_noise.cyclostationary_share(constant, DENSITY, 0.0, FM) == pytest.approx(expected, rel=1e-9)


def test_baseband_share_falls_20_db_a_decade():
    low = phase_noise.baseband_share(1e6, 1e-18, 1e5)
    assert phase_noise.dbc(low) - phase_noise.dbc(phase_noise.baseband_share(1e6, 1e-18, 1e6)) == pytest.approx(20.0)


# sum of shares

def test_total_in_either_order():
    large = phase_noise.cyclostationary_share(H * np.cos(THETA), DENSITY, 0.0, FM)
    small = phase_noise.cyclostationary_share(H * 0.3 * np.sin(THETA), 0.5 * DENSITY, 3 * DENSITY, FM)
    total, shares = phase_noise.total({"tank": large, "tail": small})
    swapped, swapped_shares = phase_noise.total({"tail": small, "tank": large})

    assert total == pytest.approx(swapped, abs=1e-12)
    assert shares == pytest.approx(swapped_shares)
    assert max(shares, key=shares.get) == "tank"
    assert total == pytest.approx(10 * math.log10(large + small))
    assert total == pytest.approx(10 * math.log10(sum(10 ** (value / 10) for value in shares.values())))


# tail gains of the bench

def tail_gains(injected, stepped):
    """The bench's check on gains given in MHz/mA, as a flat ISF and a step of the bench's size."""
    h = np.full(32, 2 * math.pi * injected * 1e9)
    return phasenoise.tail_gains(h, F0, F0 + stepped * 1e9 * phasenoise.TAIL_STEP, phasenoise.TAIL_STEP)


@pytest.mark.parametrize("injected, stepped", [
    (-13.828, -14.401),  # the tail at tt
    (0.195, -0.001),  # the ideal oscillator with no tail gain
    (-0.6, 0.3),
])
def test_tail_gains_that_agree(injected, stepped):
    gain_isf, gain_step = tail_gains(injected, stepped)
    assert gain_isf == pytest.approx(injected * 1e9, rel=1e-9)
    assert gain_step == pytest.approx(stepped * 1e9, rel=1e-6)


@pytest.mark.parametrize("injected, stepped", [
    (-7.0, -14.4),
    (-14.4, -12.8),
    (0.0, -14.4),
    (-14.4, 0.0),
    (14.4, -14.4),
    (0.6, -0.6),
])
def test_tail_gains_that_disagree_fail(injected, stepped):
    with pytest.raises(ValueError, match="tail gain"):
        tail_gains(injected, stepped)


def test_tail_gain_that_is_not_a_number_fails():
    with pytest.raises(ValueError, match="tail gain"):
        tail_gains(math.nan, -14.4)


# edges

def test_sign_of_phase_shift():
    reference = np.arange(40) * PERIOD
    advanced = reference - 3e-12
    forward = phase_noise.phase_shift(reference, advanced, PERIOD, 5 * PERIOD)
    assert forward == pytest.approx(2 * math.pi * 3e-12 / PERIOD, rel=1e-9)
    assert phase_noise.phase_shift(advanced, reference, PERIOD, 5 * PERIOD) == pytest.approx(-forward, rel=1e-9)


def test_delayed_run_may_lose_its_last_edge():
    reference = np.arange(40) * PERIOD
    delayed = (reference + 5e-12)[:-1]
    assert phase_noise.phase_shift(reference, delayed, PERIOD, 5 * PERIOD) == pytest.approx(-2 * math.pi * 5e-12 / PERIOD)


def test_windows_read_each_injection_apart():
    # two injections: +2 ps after edge 10, a further -5 ps after edge 25
    reference = np.arange(40) * PERIOD
    injected = reference.copy()
    injected[10:] -= 2e-12
    injected[25:] += 5e-12
    first = phase_noise.phase_shift(reference, injected, PERIOD, 12 * PERIOD, 24 * PERIOD)
    second = phase_noise.phase_shift(reference, injected, PERIOD, 27 * PERIOD, 39.5 * PERIOD)
    assert first == pytest.approx(2 * math.pi * 2e-12 / PERIOD, rel=1e-6)
    assert second - first == pytest.approx(-2 * math.pi * 5e-12 / PERIOD, rel=1e-6)


def test_window_edge_pairs_with_its_partner_outside():
    # the injected partner of the first windowed edge lies just before the window
    reference = np.arange(40) * PERIOD
    injected = reference - 0.02 * PERIOD
    after = 10 * PERIOD - 0.01 * PERIOD
    shift = phase_noise.phase_shift(reference, injected, PERIOD, after, 20 * PERIOD)
    assert shift == pytest.approx(2 * math.pi * 0.02, rel=1e-6)


# failures

@pytest.mark.parametrize("h, white, flicker", [
    ([1e12, math.nan, 2e12, 3e12], DENSITY, 0.0),
    ([[1e12, 2e12, 3e12], [1e12, 2e12]], DENSITY, 0.0),
    ([0.0] * 8, DENSITY, 0.0),
    ([1e12, 2e12], DENSITY, 0.0),
    ([1e12, 2e12, 3e12], -DENSITY, 0.0),
    ([1e12, 2e12, 3e12], DENSITY, math.nan),
    ([1e12, 2e12, 3e12], [DENSITY, DENSITY], 0.0),
    ([1e12, 2e12, 3e12], DENSITY, [0.0, -DENSITY, 0.0]),
])
def test_bad_share_input_fails(h, white, flicker):
    with pytest.raises(ValueError):
        phase_noise.cyclostationary_share(h, white, flicker, FM)


def test_bad_offset_or_gain_fails():
    with pytest.raises(ValueError):
        phase_noise.cyclostationary_share(H * np.cos(THETA), DENSITY, 0.0, 0.0)
    with pytest.raises(ValueError):
        phase_noise.baseband_share(math.inf, DENSITY, FM)
    with pytest.raises(ValueError):
        phase_noise.baseband_share(1e9, -DENSITY, FM)
    with pytest.raises(ValueError):
        phase_noise.baseband_share(1e9, DENSITY, -FM)


def test_bad_total_fails():
    with pytest.raises(ValueError):
        phase_noise.total({})
    with pytest.raises(ValueError):
        phase_noise.total({"tank": 1e-12, "tail": 0.0})
    with pytest.raises(ValueError):
        phase_noise.total({"tank": math.nan})


def test_bad_sensitivity_input_fails():
    with pytest.raises(ValueError):
        phase_noise.sensitivity([0.1, 0.2, 0.3], 0.0)
    with pytest.raises(ValueError):
        phase_noise.sensitivity([0.1, math.inf, 0.3], 30e-15)
    with pytest.raises(ValueError):
        phase_noise.sensitivity([0.1, 0.2], 30e-15)


def test_unpaired_edges_fail():
    reference = np.arange(40) * PERIOD
    with pytest.raises(ValueError, match="quarter"):
        phase_noise.phase_shift(reference, reference + 0.3 * PERIOD, PERIOD, 5 * PERIOD)
    with pytest.raises(ValueError, match="edges after"):
        phase_noise.phase_shift(reference, reference[:-3], PERIOD, 5 * PERIOD)


def test_vtune_step_rewrites_the_tuning_source():
    text = "RTUNE vtune_src vtune 2k\nVTUNE vtune_src 0 0.9\nVB0 b0 0 0\n"
    stepped = phasenoise.vtune_stepped(text)
    line = [row for row in stepped.splitlines() if row.startswith("VTUNE")][0]
    # 0.9 V until the step time, 30 ns, after the slow nodes' first run, then 10 mV higher
    assert line == "VTUNE vtune_src 0 pwl(0 0.9 3.000000e-08 0.9 3.010000e-08 0.91)"
    assert "RTUNE vtune_src vtune 2k" in stepped


def test_vtune_step_without_the_source_fails():
    with pytest.raises(ValueError, match="no VTUNE source"):
        phasenoise.vtune_stepped("VTUNX vtune_src 0 0.9\n")


def gate_table(time, positive, negative):
    return {"time": time, f"v({phasenoise.GATES[0]})": positive, f"v({phasenoise.GATES[1]})": negative}


def test_gate_level_is_the_mean_of_both_gates_in_the_window():
    t = np.linspace(0, 200e-9, 20001)
    swing = 0.4 * np.sin(2 * math.pi * 2.4e9 * t)
    positive = np.where(t < 100e-9, 1.0, 1.3) + swing
    negative = np.where(t < 100e-9, 1.2, 1.1) - swing
    assert phasenoise.gate_level(gate_table(t, positive, negative), (110e-9, 190e-9)) == pytest.approx(1.2, abs=1e-3)
    assert phasenoise.gate_level(gate_table(t, positive, negative), (10e-9, 90e-9)) == pytest.approx(1.1, abs=1e-3)


def test_gate_level_of_an_empty_window_fails():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError, match="no samples"):
        phasenoise.gate_level(gate_table(t, t * 0 + 1, t * 0 + 1), (200e-9, 300e-9))


def test_density_is_squared_and_a_missing_or_bad_one_fails():
    log = "density_gate 2.0e-09\ndensity_gate_at 1.000000e+05 nan\n"
    assert phasenoise.density(log, "density_gate") == pytest.approx(4e-18)
    with pytest.raises(ValueError, match="no density_vbp"):
        phasenoise.density(log, "density_vbp")
    with pytest.raises(ValueError, match="is nan"):
        phasenoise.density(log, "density_gate_at 1.000000e+05")


def test_tank_devices_read_after_their_nets():
    assert phasenoise.varactor().startswith("sky130_fd_pr__cap_var_lvt ")
    assert phasenoise.coupling().startswith("sky130_fd_pr__cap_mim_m3_1 ")
    with pytest.raises(ValueError, match="no XNOTHERE line"):
        phasenoise.tank_device("XNOTHERE", 2)
