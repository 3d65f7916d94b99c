import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_params  # noqa: E402

# a tank whose every part is known: lumped inductor and route, coupling capacitors, varactors with
# a tanh C-V and a series loss, fixed part, bits and VTUNE's own capacitance
L, INDUCTOR_R, ROUTE_R = 2.33e-9, 7.0, 0.3
CC, VDD, VB = 9.8e-12, 1.8, 1.2
FIXED_C, FIXED_G = 80e-15, 0.1e-3
VARACTOR_R = 2.0
BITS = [(31e-15 * 2 ** bit, 4.0 / 2 ** bit) for bit in range(4)]
CM_C, CM_G = 0.2e-12, 0.05e-3
CM_BITS = [6e-15 * 2 ** bit for bit in range(4)]
VTUNE_C = 75e-15
GATE_R = 1.27e6


def varactor(u):
    return 0.8e-12 + 1.2e-12 * (1 + math.tanh((u - 0.3) / 0.1)) / 2


def inductor(frequency):
    return INDUCTOR_R + 2j * math.pi * frequency * L


def gate_ratio(w, u, coupling=CC):
    gate = 1 / (VARACTOR_R + 1 / (1j * w * varactor(u)))
    return 1j * w * coupling / (1j * w * coupling + gate)


def branch(w, u):
    return 1j * w * CC * (1 - gate_ratio(w, u))


def differential(frequency, u, extra=0.0, route=ROUTE_R):
    w = 2 * math.pi * frequency
    y = FIXED_G + 1j * w * FIXED_C + branch(w, u) / 2 + 1 / (inductor(frequency) + route) + 1 / 200e3 + extra
    return 1 / y


def tank_log(route=ROUTE_R, coupling=CC, gate_r=GATE_R):
    """What tank_deck's control section echoes for this tank."""
    lines = [f"supply {VDD!r}", f"route_r {route!r}", f"gate_bias {VB!r}"]

    def echo(label, value):
        lines.append(f"{label} {value.real!r} {value.imag!r}")

    w0 = 2 * math.pi * model_params.F_AC
    vtunes = model_params.grid(*model_params.VTUNE_SWEEP)
    for vtune in vtunes:
        z = differential(model_params.F_AC, VB - vtune, route=route)
        echo(f"cv {vtune:.4f}", z)
        echo(f"gate {vtune:.4f}", gate_ratio(w0, VB - vtune, coupling) * z)

    low = VB - vtunes[-1]
    echo("inductor", inductor(model_params.F_AC))
    for frequency in model_params.grid(*model_params.FREQUENCIES):
        w = 2 * math.pi * frequency
        z = differential(frequency, low, route=route)
        echo(f"low {frequency:.6g}", z)
        echo(f"gate_at {frequency:.6g}", gate_ratio(w, low) * z)
        echo(f"inductor_at {frequency:.6g}", inductor(frequency))

    for bit in [None, 0, 1, 2, 3]:
        label = "code0" if bit is None else f"bit{bit}"
        added = 0.0 if bit is None else 1 / (BITS[bit][1] + 1 / (1j * w0 * BITS[bit][0]))
        echo(f"{label} diff", differential(model_params.F_AC, low, added, route=route))
        echo(f"{label} inductor", inductor(model_params.F_AC))
        for frequency in model_params.grid(*model_params.FREQUENCIES):
            w = 2 * math.pi * frequency
            cm_added = 0.0 if bit is None else 1j * w * CM_BITS[bit]
            node = 1 / (2 * (CM_G + 1j * w * CM_C) + 2 * branch(w, low) + 2 / 100e3 + cm_added)
            echo(f"{label} cm {frequency:.6g}", node)
            if bit is None:
                echo(f"{label} cm gate {frequency:.6g}", gate_ratio(w, low) * node)

    w2 = 2 * w0
    gate = 1 / (VARACTOR_R + 1 / (1j * w2 * varactor(VB - model_params.REFERENCE_VTUNE)))
    from_vtune = gate / (gate + 1j * w2 * CC)
    echo("vtune", 1j * w2 * VTUNE_C + 2 * 1j * w2 * CC * from_vtune)
    echo("vtune gate", from_vtune)

    w = 2 * math.pi * model_params.F_GATE
    cv = varactor(VB - model_params.REFERENCE_VTUNE)
    echo("gate recovery", 1j * w * cv / (1j * w * (cv + CC) + 1 / gate_r))
    return "\n".join(lines) + "\n"


def test_tank_parameters_come_back():
    params = model_params.read_tank(tank_log())
    assert params["inductance"] == pytest.approx(L, rel=1e-9, abs=0)
    assert params["inductor_resistance"] == pytest.approx(INDUCTOR_R + ROUTE_R, rel=1e-9, abs=0)
    assert params["coupling_cap"] == pytest.approx(CC, rel=1e-6, abs=0)
    assert params["gate_bias_ratio"] == pytest.approx(VB / VDD, rel=1e-12, abs=0)
    assert params["vtune_cap"] == pytest.approx(VTUNE_C, rel=1e-6, abs=0)
    assert params["gate_resistance"] == pytest.approx(GATE_R, rel=1e-6, abs=0)

    # the C-V runs up the gate-to-well voltage, VB less VTUNE, from the top of the sweep
    assert params["varactor_u_first"] == pytest.approx(VB - model_params.VTUNE_SWEEP[1])
    assert params["varactor_u_step"] == pytest.approx(model_params.VTUNE_SWEEP[2])
    for index in range(params["varactor_points"]):
        u = params["varactor_u_first"] + index * params["varactor_u_step"]
        assert params[f"varactor_cap_{index}"] == pytest.approx(varactor(u), rel=1e-6, abs=0)
        assert params[f"varactor_res_{index}"] == pytest.approx(VARACTOR_R, rel=1e-6, abs=0)

    for index in range(len(model_params.grid(*model_params.FREQUENCIES))):
        assert params[f"fixed_cap_{index}"] == pytest.approx(FIXED_C, rel=1e-6, abs=0)
        assert params[f"fixed_cond_{index}"] == pytest.approx(FIXED_G, rel=1e-6, abs=0)
        assert params[f"cm_cap_{index}"] == pytest.approx(2 * CM_C, rel=1e-6, abs=0)
        assert params[f"cm_cond_{index}"] == pytest.approx(2 * CM_G, rel=1e-6, abs=0)
    for bit, (cap, res) in enumerate(BITS):
        assert params[f"cap_bit{bit}"] == pytest.approx(cap, rel=1e-6, abs=0)
        assert params[f"res_bit{bit}"] == pytest.approx(res, rel=1e-6, abs=0)
        assert params[f"cm_cap_bit{bit}"] == pytest.approx(CM_BITS[bit], rel=1e-6, abs=0)


def test_route_resistance_comes_from_the_run_and_joins_the_inductor():
    without = model_params.read_tank(tank_log(route=0.0))
    doubled = model_params.read_tank(tank_log(route=0.6))
    assert without["inductor_resistance"] == pytest.approx(INDUCTOR_R, rel=1e-9, abs=0)
    assert doubled["inductor_resistance"] == pytest.approx(INDUCTOR_R + 0.6, rel=1e-9, abs=0)
    assert doubled["fixed_cap_3"] == pytest.approx(FIXED_C, rel=1e-6, abs=0)


@pytest.mark.parametrize("line", [None, "route_r", "route_r 0.3 ohm", "route_r nan", "route_r -0.3"])
def test_missing_or_garbled_route_fails(line):
    lines = [text for text in tank_log().splitlines() if not text.startswith("route_r ")]
    if line is not None:
        lines.insert(1, line)
    with pytest.raises(ValueError, match="route_r"):
        model_params.read_tank("\n".join(lines) + "\n")


def test_route_given_twice_fails():
    with pytest.raises(ValueError, match="route_r"):
        model_params.read_tank(tank_log() + "route_r 0.3\n")


@pytest.mark.parametrize("gate_r", [2.0e6, 0.5e6])
def test_gate_resistance_comes_from_its_own_run(gate_r):
    assert model_params.read_tank(tank_log(gate_r=gate_r))["gate_resistance"] == pytest.approx(gate_r, rel=1e-6, abs=0)


@pytest.mark.parametrize("line", [None, "gate recovery 1.5 0.01", "gate recovery 0.1 -0.01", "gate recovery 0.1"])
def test_gates_that_do_not_follow_vtune_as_a_divider_fail(line):
    lines = [text for text in tank_log().splitlines() if not text.startswith("gate recovery ")]
    if line is not None:
        lines.append(line)
    with pytest.raises(ValueError, match="gate"):
        model_params.read_tank("\n".join(lines) + "\n")


def test_gates_at_the_supply_fail():
    text = tank_log().replace(f"gate_bias {VB!r}", f"gate_bias {VDD!r}")
    with pytest.raises(ValueError, match="gates rest"):
        model_params.read_tank(text)


# the coupling fit

def test_coupling_fit_on_known_branches():
    w = 2 * math.pi * 2.44e9
    us = np.linspace(-1.0, 1.5, 40)
    ratio = np.array([gate_ratio(w, u) for u in us])
    tank = np.array([FIXED_C + (branch(w, u) / 2).imag / w for u in us])
    cc, fixed = model_params.coupling(tank, ratio)
    assert cc == pytest.approx(CC, rel=1e-5, abs=0)
    assert fixed == pytest.approx(FIXED_C, abs=0.02e-15)


def test_coupling_fit_in_either_sweep_order():
    w = 2 * math.pi * 2.44e9
    us = np.linspace(-1.0, 1.5, 40)
    ratio = np.array([gate_ratio(w, u) for u in us])
    tank = np.array([FIXED_C + (branch(w, u) / 2).imag / w for u in us])
    assert model_params.coupling(tank[::-1], ratio[::-1]) == pytest.approx(model_params.coupling(tank, ratio), rel=1e-9, abs=0)


def test_gates_read_behind_another_coupling_fail():
    # the gates swing as if behind 4.9 pF while the tank moves as behind 9.8 pF
    with pytest.raises(ValueError, match="no coupling capacitor"):
        model_params.read_tank(tank_log(coupling=CC / 2))


def test_branch_that_is_no_series_capacitor_fails():
    w = 2 * math.pi * 2.44e9
    us = np.linspace(-1.0, 1.5, 40)
    ratio = np.array([gate_ratio(w, u) for u in us])
    # a tank that moves twice as much at one end as the gates say
    tank = np.array([FIXED_C + (branch(w, u) / 2).imag / w * (1 + 0.5 * (u > 0.3)) for u in us])
    with pytest.raises(ValueError, match="no coupling capacitor"):
        model_params.coupling(tank, ratio)


def test_gates_that_do_not_move_fail():
    with pytest.raises(ValueError, match="does not move"):
        model_params.coupling(np.full(10, 1e-12), np.full(10, 0.9 + 0j))


def test_slow_nodes_start_at_their_share_of_the_supply():
    assert model_params.slow_nodeset(1.8) == (".nodeset v(xvco.xtank.gp)=1.2000 v(xvco.xtank.gn)=1.2000 "
                                              "v(xvco.xtank.vb)=1.2000 v(xvco.xtank.mid)=0.9000\n")
