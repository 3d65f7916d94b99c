"""Phase noise from impulse sensitivities and noise densities, after Hajimiri and Lee."""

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


def sensitivity(dphi, dq):
    """Phase shift per injected charge, in rad/C, at each phase of the cycle."""
    dphi = np.asarray(dphi, dtype=float)
    if dphi.ndim != 1 or len(dphi) < 3:
        raise ValueError(f"phase shifts must be one cycle of at least 3 samples, got shape {dphi.shape}")
    if not np.isfinite(dphi).all():
        raise ValueError("phase shift contains NaN or inf")
    if not (math.isfinite(dq) and dq != 0):
        raise ValueError(f"injected charge must be finite and nonzero, got {dq}")
    return dphi / dq


def cyclostationary_share(h, white, flicker, offset):
    """Single-sideband phase noise of one source, as a power ratio per Hz at the offset.

    h is the source's own sensitivity in rad/C at equally spaced phases. white and flicker are
    its current densities in A^2/Hz at those phases (or one value for a stationary source),
    white from near the carrier and flicker the excess at the offset.
    """
    h = _cycle(h, "sensitivity")
    white = _density(white, len(h), "white density")
    flicker = _density(flicker, len(h), "flicker density")
    if not h.any():
        raise ValueError("sensitivity is zero at every phase")
    omega = _offset(offset)

    # the effective ISF h*alpha, with alpha^2 the density's own shape along the cycle
    upconverted = np.mean(h * np.sqrt(flicker)) ** 2
    return (np.mean(h**2 * white) + upconverted) / (2 * omega**2)


def baseband_share(gain, density, offset):
    """Phase noise of a slow source with a static gain in Hz per unit and a density in unit^2/Hz."""
    if not math.isfinite(gain):
        raise ValueError(f"gain must be finite, got {gain}")
    if not (math.isfinite(density) and density >= 0):
        raise ValueError(f"density must be zero or positive, got {density}")
    _offset(offset)
    return gain**2 * density / (2 * offset**2)


def total(shares):
    """Sum of the shares in dBc/Hz, and each share in dBc/Hz."""
    if not shares:
        raise ValueError("no noise sources")
    for name, share in shares.items():
        if not (math.isfinite(share) and share > 0):
            raise ValueError(f"share of {name} must be positive, got {share}")
    return dbc(sum(shares.values())), {name: dbc(share) for name, share in shares.items()}


def dbc(ratio):
    if not (math.isfinite(ratio) and ratio > 0):
        raise ValueError(f"phase noise ratio must be positive, got {ratio}")
    return 10 * math.log10(ratio)


def _cycle(values, label):
    try:
        values = np.asarray(values, dtype=float)
    except ValueError:
        raise ValueError(f"{label} samples of unequal length") from None
    if values.ndim != 1:
        raise ValueError(f"{label} must be one cycle of samples, got shape {values.shape}")
    # Three equally spaced phases are the fewest that give the exact rms of a sinusoid.
    if len(values) < 3:
        raise ValueError(f"{len(values)} {label} samples, at least 3 needed")
    if not np.isfinite(values).all():
        raise ValueError(f"{label} contains NaN or inf")
    return values


def _density(values, count, label):
    try:
        values = np.asarray(values, dtype=float)
    except ValueError:
        raise ValueError(f"{label} samples of unequal length") from None
    if values.ndim == 0:
        values = np.full(count, float(values))
    if values.shape != (count,):
        raise ValueError(f"{label} has {values.size} samples for {count} phases")
    if not np.isfinite(values).all() or (values < 0).any():
        raise ValueError(f"{label} must be finite and zero or positive")
    return values


def _offset(offset):
    if not (math.isfinite(offset) and offset > 0):
        raise ValueError(f"offset must be positive, got {offset}")
    return 2 * math.pi * offset
