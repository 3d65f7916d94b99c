import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import injection  # noqa: E402


def test_injection_times_step_through_the_cycle():
    period = 1 / 2.44e9
    edges = np.arange(0, 400e-9, period)
    times = injection.injection_times(edges, period)
    assert len(times) == injection.PHASES
    phases = [((t - injection.SETTLE) / period) % 1 for t in times]
    offsets = np.diff(phases) % 1
    assert np.allclose(offsets, 1 / injection.PHASES, atol=1e-6)
    assert times[0] > injection.SETTLE


def test_short_record_has_no_injection_times():
    period = 1 / 2.44e9
    with pytest.raises(ValueError, match="rising edges"):
        injection.injection_times(np.arange(0, 150e-9, period), period)


def test_injection_pulse_carries_the_charge():
    times = [10e-9, 20e-9]
    points = np.array(injection.pwl(times).split(), dtype=float).reshape(-1, 2)
    charge = np.sum(np.diff(points[:, 0]) * (points[1:, 1] + points[:-1, 1]) / 2)
    assert charge == pytest.approx(2 * injection.DQ, rel=1e-6)


def test_injection_pushes_into_the_first_net():
    # an ngspice current source drives its value from its first node, through itself, into its second
    lines = injection.injection((("outp", "outn"), ("tail", "0")), [10e-9]).splitlines()
    assert [line.split()[:3] for line in lines] == [["IINJ0", "outn", "outp"], ["IINJ1", "0", "tail"]]
    with pytest.raises(ValueError):
        injection.injection((), [10e-9])


def test_spice_numbers():
    assert injection.spice_number("2k") == pytest.approx(2e3)
    assert injection.spice_number("1.366p") == pytest.approx(1.366e-12)
    assert injection.spice_number("1meg") == pytest.approx(1e6)
    assert injection.spice_number("3nH") == pytest.approx(3e-9)
    assert injection.spice_number("9.0") == pytest.approx(9.0)
    with pytest.raises(ValueError):
        injection.spice_number("{res}")


def test_thermal_density_at_27_c():
    assert injection.thermal(27.0) == pytest.approx(4 * 1.380649e-23 * 300.15)


def test_admittances_are_read_in_port_order():
    log = "noise\nadmittance 1 -4.9e-03 1.08e-02\nadmittance 0 5.56e-03 -7.0e-03\n"
    assert injection.admittances(log, 2) == [complex(5.56e-3, -7.0e-3), complex(-4.9e-3, 1.08e-2)]


@pytest.mark.parametrize("log", ["", "admittance 0 5.56e-03 -7.0e-03\n", "admittance 0 nan 1e-3\nadmittance 1 0 0\n"])
def test_missing_or_garbled_admittance_fails(log):
    with pytest.raises(ValueError):
        injection.admittances(log, 2)


def lone():
    voltages = {terminal: np.array([0.1, 0.2, 0.3]) for terminal in "dgsb"}
    return {"mn1": ("nfet W=1 L=0.15", voltages)}


def noise_log(skip=None, value="2.0E-11"):
    lines = ["current mn1_0 1e-3", "current mn1_1 2e-3", "current mn1_2 3e-3"]
    for phase in range(3):
        for frequency in ("2.440000e+09", "1.000000e+06"):
            if (phase, frequency) != skip:
                lines.append(f"density mn1_{phase} {frequency} {value if phase == 1 else '1.0E-11'}")
    return "\n".join(lines) + "\n"


def test_device_noise_is_squared_and_sorted_by_phase():
    densities, currents = injection.device_noise(noise_log(), lone(), (2.44e9, 1e6))
    assert densities["mn1"][2.44e9] == pytest.approx([1e-22, 4e-22, 1e-22])
    assert densities["mn1"][1e6] == pytest.approx([1e-22, 4e-22, 1e-22])
    assert currents["mn1_2"] == pytest.approx(3e-3)


@pytest.mark.parametrize("log", [noise_log(skip=(2, "1.000000e+06")), noise_log(value="nan"), noise_log(value="0")])
def test_missing_or_bad_device_noise_fails(log):
    with pytest.raises(ValueError):
        injection.device_noise(log, lone(), (2.44e9, 1e6))


def test_device_deck_holds_every_terminal():
    deck = injection.device_noise_deck("lone", "* models", lone(), (2.44e9,), stepped=("mn1",), gate_step=1e-3)
    assert "Vg_mn1_1 g_mn1_1 0 dc 0.2\n" in deck
    assert "Vg_step_mn1_1 g_step_mn1_1 0 dc 0.201\n" in deck
    assert "Xmn1_2 drain_mn1_2 g_mn1_2 s_mn1_2 b_mn1_2 nfet W=1 L=0.15" in deck
    assert deck.count("noise v(out_mn1_") == 3
