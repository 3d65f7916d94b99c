"""Band-code trim of the transistor VCO: MSB-first search for the upper band edge."""

import math

# band of the specification
BAND_LOW_MHZ = 2400.0
BAND_HIGH_MHZ = 2484.0

# The frequency rises with VTUNE, so every code is fastest at 1.5 V and slowest at 0.3 V.
FAST_VTUNE = 1.5
SLOW_VTUNE = 0.3

# trim counter resolution, DIV4/4 counted over 256 cycles of 32 MHz
RESOLUTION_MHZ = 2.0

# Worst drift of a held code from production test (27 C, 1.8 V) to any use condition over the
# crossings: the fast edge falls by up to DRIFT_DOWN_MHZ and the slow edge rises by up to
# DRIFT_UP_MHZ. The guards carry it, so a code trimmed at test covers the band in use. Both are
# rounded up from the worst schematic runs in doc/crossings.md, which were made on the earlier
# tank with the varactor gates on VTUNE, and they stand until the crossings are run again.
DRIFT_DOWN_MHZ = 50.0
DRIFT_UP_MHZ = 50.0

HIGH_GUARD_MHZ = BAND_HIGH_MHZ + DRIFT_DOWN_MHZ + RESOLUTION_MHZ
LOW_GUARD_MHZ = BAND_LOW_MHZ - DRIFT_UP_MHZ - RESOLUTION_MHZ


def edge_search(measure, target_mhz=HIGH_GUARD_MHZ, bits=4):
    """Highest code whose measure(code) in MHz at the fast end is at least target_mhz, and the (code, MHz) pairs read."""
    if int(bits) != bits or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")
    if not (math.isfinite(target_mhz) and target_mhz > 0):
        raise ValueError(f"target must be positive, got {target_mhz}")

    code = 0
    visited = []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        mhz = _read(measure, trial, FAST_VTUNE)
        visited.append((trial, mhz))
        if mhz >= target_mhz:
            code = trial

    # Code 0 is never a trial, so we read it to tell a band that ends at code 0 from one that misses the target.
    if code == 0:
        visited.append((0, _read(measure, 0, FAST_VTUNE)))
    return code, visited


def trim(measure_fast, measure_slow, target_mhz=HIGH_GUARD_MHZ, ceiling_mhz=LOW_GUARD_MHZ, bits=4):
    """Search with measure_fast (VTUNE 1.5 V), then check the code with measure_slow (VTUNE 0.3 V)."""
    code, visited = edge_search(measure_fast, target_mhz, bits)
    fmax = dict(visited)[code]
    fmin = _read(measure_slow, code, SLOW_VTUNE)

    if fmax < target_mhz:
        ok, reason = False, f"code {code} reads {fmax:.1f} MHz at VTUNE {FAST_VTUNE:g} V, below {target_mhz:g} MHz"
    elif fmin > ceiling_mhz:
        ok, reason = False, f"code {code} reads {fmin:.1f} MHz at VTUNE {SLOW_VTUNE:g} V, above {ceiling_mhz:g} MHz"
    else:
        ok, reason = True, f"code {code} tunes from {fmin:.1f} up to {fmax:.1f} MHz"
    return {"code": code, "fmax_mhz": fmax, "fmin_mhz": fmin, "ok": ok, "reason": reason}


def _read(measure, code, vtune):
    value = measure(code)
    try:
        mhz = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"code {code} at VTUNE {vtune:g} V: measurement returned {value!r}") from None
    if not (math.isfinite(mhz) and mhz > 0):
        raise ValueError(f"code {code} at VTUNE {vtune:g} V: measurement returned {value!r}")
    return mhz
