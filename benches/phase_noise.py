"""Phase noise estimate from the impulse sensitivity function (Hajimiri and Lee)."""

import math

import numpy as np

from waveform import checked_edges


def phase_shift(ref_edges, inj_edges, period, after, until=None):
    """Excess phase in radians of the injected run, positive for a phase advance.

    With `until`, only the reference edges between after and until are averaged, each paired
    with its nearest injected edge anywhere in the run.
    """
    ref = checked_edges(ref_edges, "reference")
    inj = checked_edges(inj_edges, "injected")
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, got {period}")
    if not math.isfinite(after):
        raise ValueError(f"start of the averaging window is {after}")

    ref_late = ref[ref > after]
    inj_late = inj[inj > after]
    if until is not None:
        ref_late = ref_late[ref_late < until]
        inj_late = inj
    if not len(ref_late) or not len(inj_late):
        raise ValueError(f"no rising edges after {after:g} s ({len(ref_late)} reference, {len(inj_late)} injected)")
    if until is None and abs(len(ref_late) - len(inj_late)) > 1:
        raise ValueError(f"{len(ref_late)} reference and {len(inj_late)} injected edges after {after:g} s")

    # nearest injected edge to each reference edge
    above = np.clip(np.searchsorted(inj, ref_late), 0, len(inj) - 1)
    below = np.clip(above - 1, 0, len(inj) - 1)
    closer_below = np.abs(inj[below] - ref_late) < np.abs(inj[above] - ref_late)
    nearest = np.where(closer_below, below, above)
    shift = ref_late - inj[nearest]

    # A delayed run can end before the partner of the last reference edge, so that edge is dropped.
    far = np.abs(shift) > period / 4
    if far[-1] and ref_late[-1] > inj[-1]:
        far, shift, nearest = far[:-1], shift[:-1], nearest[:-1]
    if far.any():
        first = np.argmax(far)
        raise ValueError(f"edge near {ref_late[first]:.6g} s moved by {shift[first] / period:+.3f} period, more than a quarter")
    if len(np.unique(nearest)) != len(nearest) or not len(shift):
        raise ValueError("reference and injected edges do not pair one to one")

    return 2 * math.pi * shift.mean() / period


def isf(dphi, dq, qmax):
    """Impulse sensitivity Gamma = dphi * qmax / dq."""
    dphi = np.asarray(dphi, dtype=float)
    dq = np.asarray(dq, dtype=float)
    if not (np.isfinite(dphi).all() and np.isfinite(dq).all()):
        raise ValueError("phase shift or injected charge contains NaN or inf")
    if (dq == 0).any():
        raise ValueError("injected charge is zero")
    if not (math.isfinite(qmax) and qmax > 0):
        raise ValueError(f"qmax must be positive, got {qmax}")
    return dphi * qmax / dq


def estimate(nodes, f0, fm):
    """Total phase noise at offset fm in dBc/Hz, and a dict of each node's own share."""
    if not nodes:
        raise ValueError("no noise nodes")
    if not (math.isfinite(f0) and f0 > 0):
        raise ValueError(f"carrier frequency must be positive, got {f0}")
    if not (math.isfinite(fm) and 0 < fm < f0 / 2):
        raise ValueError(f"offset must lie between 0 and f0/2, got {fm}")

    densities = {}
    for node in nodes:
        name, density = _node_density(node, 2 * math.pi * fm)
        if name in densities:
            raise ValueError(f"node {name} appears twice")
        densities[name] = density

    total = _dbc(sum(densities.values()))
    return total, {name: _dbc(density) for name, density in densities.items()}


def _node_density(node, omega):
    try:
        name = node["name"]
        values = node["gamma"]
        numbers = {key: float(node[key]) for key in ("qmax", "s_white", "s_low")}
    except KeyError as key:
        raise ValueError(f"node {node.get('name', '?')} lacks {key}") from None
    except (TypeError, ValueError):
        raise ValueError(f"node {node.get('name', '?')} has a non-numeric qmax or density") from None

    for key, value in numbers.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"node {name}: {key} must be positive, got {value}")
    try:
        gamma = np.asarray(values, dtype=float)
    except ValueError:
        raise ValueError(f"node {name}: gamma samples of unequal length") from None
    if gamma.ndim != 1:
        raise ValueError(f"node {name}: gamma must be one cycle of samples, got shape {gamma.shape}")

    # Three equally spaced phases are the fewest that give the exact rms of a sinusoidal gamma.
    if len(gamma) < 3:
        raise ValueError(f"node {name}: {len(gamma)} gamma samples, at least 3 needed")
    if not np.isfinite(gamma).all():
        raise ValueError(f"node {name}: gamma contains NaN or inf")
    if not gamma.any():
        raise ValueError(f"node {name}: gamma is zero at every phase")

    dc_squared = gamma.mean() ** 2
    ac_squared = max(np.mean(gamma**2) - dc_squared, 0.0)
    charge = numbers["qmax"] * omega
    return name, (numbers["s_low"] * dc_squared + numbers["s_white"] * ac_squared) / charge**2


def _dbc(density):
    return 10 * math.log10(density / 2)
