import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import phase_noise  # noqa: E402

F0 = 2.44e9
FM = 1e6
DENSITY = 1e-22
QMAX = 1e-12
THETA = 2 * math.pi * np.arange(64) / 64
PERIOD = 1 / F0


def node(gamma, name="tank", s_white=DENSITY, s_low=None, qmax=QMAX):
    return {"name": name, "gamma": gamma, "qmax": qmax, "s_white": s_white,
            "s_low": s_white if s_low is None else s_low}


def noise(*nodes):
    return phase_noise.estimate(list(nodes), F0, FM)[0]


# closed form and scaling

def test_sinusoidal_gamma_matches_closed_form():
    expected = 10 * math.log10(0.5 * DENSITY / (2 * QMAX**2 * (2 * math.pi * FM) ** 2))
    assert expected == pytest.approx(-121.984, abs=0.001)
    assert noise(node(np.cos(THETA))) == pytest.approx(expected, abs=0.01)


def test_double_density_adds_3_db():
    step = noise(node(np.cos(THETA), s_white=2 * DENSITY)) - noise(node(np.cos(THETA)))
    assert step == pytest.approx(3.01, abs=0.005)


def test_double_qmax_subtracts_6_db():
    step = noise(node(np.cos(THETA), qmax=2 * QMAX)) - noise(node(np.cos(THETA)))
    assert step == pytest.approx(-6.02, abs=0.005)


def test_dc_term_picks_up_flicker():
    biased = 0.3 + np.cos(THETA)
    rise = noise(node(biased, s_low=10 * DENSITY)) - noise(node(biased))
    assert rise == pytest.approx(10 * math.log10((10 * 0.09 + 0.5) / (0.09 + 0.5)), abs=0.01)

    balanced = np.cos(THETA)
    assert noise(node(balanced, s_low=10 * DENSITY)) == pytest.approx(noise(node(balanced)), abs=1e-9)


# sign

def test_sign_of_gamma():
    assert noise(node(-np.cos(THETA))) == pytest.approx(noise(node(np.cos(THETA))), abs=1e-9)

    reference = np.arange(40) * PERIOD
    advanced = reference - 3e-12
    forward = phase_noise.phase_shift(reference, advanced, PERIOD, 5 * PERIOD)
    assert forward == pytest.approx(2 * math.pi * 3e-12 / PERIOD, rel=1e-9)
    assert phase_noise.phase_shift(advanced, reference, PERIOD, 5 * PERIOD) == pytest.approx(-forward, rel=1e-9)
    assert phase_noise.isf(-0.05, -1e-15, QMAX) == phase_noise.isf(0.05, 1e-15, QMAX)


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


# two nodes

def test_two_nodes_in_either_order():
    tank = node(np.cos(THETA), name="tank")
    tail = node(0.2 + 0.3 * np.sin(THETA), name="tail", s_white=0.5 * DENSITY, s_low=3 * DENSITY)
    total, shares = phase_noise.estimate([tank, tail], F0, FM)
    swapped, swapped_shares = phase_noise.estimate([tail, tank], F0, FM)

    assert total == pytest.approx(swapped, abs=1e-9)
    assert shares == pytest.approx(swapped_shares)
    assert max(shares, key=shares.get) == "tank"
    assert total == pytest.approx(10 * math.log10(sum(10 ** (share / 10) for share in shares.values())))


# failures

@pytest.mark.parametrize("change", [
    {"qmax": 0.0}, {"qmax": -QMAX}, {"s_white": 0.0}, {"s_low": -DENSITY}, {"s_low": math.nan},
    {"gamma": [0.1, math.nan, 0.2, 0.3]}, {"gamma": [[0.1, 0.2, 0.3], [0.1, 0.2]]}, {"gamma": [0.0] * 8},
])
def test_bad_node_fails(change):
    with pytest.raises(ValueError):
        phase_noise.estimate([{**node(np.cos(THETA)), **change}], F0, FM)


def test_bad_input_fails():
    with pytest.raises(ValueError):
        phase_noise.estimate([], F0, FM)
    with pytest.raises(ValueError):
        phase_noise.estimate([node(np.cos(THETA))], F0, 0.0)
    with pytest.raises(ValueError):
        phase_noise.estimate([{"name": "tank", "gamma": np.cos(THETA)}], F0, FM)


def test_unpaired_edges_fail():
    reference = np.arange(40) * PERIOD
    with pytest.raises(ValueError, match="quarter"):
        phase_noise.phase_shift(reference, reference + 0.3 * PERIOD, PERIOD, 5 * PERIOD)
    with pytest.raises(ValueError, match="edges after"):
        phase_noise.phase_shift(reference, reference[:-3], PERIOD, 5 * PERIOD)
