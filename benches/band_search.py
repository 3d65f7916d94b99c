"""Band-code trim of the transistor VCO: MSB-first search for the upper band edge."""

import math

# band of the specification
BAND_LOW_MHZ = 2400.0
BAND_HIGH_MHZ = 2484.0

# trim counter resolution, DIV4/4 counted over 256 cycles of 32 MHz
RESOLUTION_MHZ = 2.0

# Worst drift of a held code from production test (27 C, 1.8 V) to any use condition over the
# crossings, on both edges: the 0.3 V edge falls by up to DRIFT_DOWN_MHZ (ss, 85 C, 1.98 V) and
# the 1.5 V edge rises by up to DRIFT_UP_MHZ (ss and tt, -40 C, 1.62 V). The guards carry it, so
# a code trimmed at test covers the band in use. The drift moves by a megahertz or two from code
# to code, so both are rounded up from the worst schematic runs in doc/crossings.md; the drawn
# core drifts less (39 and 38 MHz).
DRIFT_DOWN_MHZ = 50.0
DRIFT_UP_MHZ = 50.0

HIGH_GUARD_MHZ = BAND_HIGH_MHZ + DRIFT_DOWN_MHZ + RESOLUTION_MHZ
LOW_GUARD_MHZ = BAND_LOW_MHZ - DRIFT_UP_MHZ - RESOLUTION_MHZ


def edge_search(measure, target_mhz=HIGH_GUARD_MHZ, bits=4):
    """Highest code whose measure(code) in MHz is at least target_mhz, and the (code, MHz) pairs read."""
    if int(bits) != bits or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")
    if not (math.isfinite(target_mhz) and target_mhz > 0):
        raise ValueError(f"target must be positive, got {target_mhz}")

    code = 0
    visited = []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        mhz = _read(measure, trial, "VTUNE 0.3 V")
        visited.append((trial, mhz))
        if mhz >= target_mhz:
            code = trial

    # Code 0 is never a trial, so we read it to tell a band that ends at code 0 from one that misses the target.
    if code == 0:
        visited.append((0, _read(measure, 0, "VTUNE 0.3 V")))
    return code, visited


def trim(measure_low, measure_high, target_mhz=HIGH_GUARD_MHZ, ceiling_mhz=LOW_GUARD_MHZ, bits=4):
    """Search with measure_low (VTUNE 0.3 V), then check the code with measure_high (VTUNE 1.5 V)."""
    code, visited = edge_search(measure_low, target_mhz, bits)
    f_low = dict(visited)[code]
    f_high = _read(measure_high, code, "VTUNE 1.5 V")

    if f_low < target_mhz:
        ok, reason = False, f"code {code} reads {f_low:.1f} MHz at VTUNE 0.3 V, below {target_mhz:g} MHz"
    elif f_high > ceiling_mhz:
        ok, reason = False, f"code {code} reads {f_high:.1f} MHz at VTUNE 1.5 V, above {ceiling_mhz:g} MHz"
    else:
        ok, reason = True, f"code {code} tunes from {f_low:.1f} down to {f_high:.1f} MHz"
    return {"code": code, "f_low_mhz": f_low, "f_high_mhz": f_high, "ok": ok, "reason": reason}


def _read(measure, code, condition):
    value = measure(code)
    try:
        mhz = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"code {code} at {condition}: measurement returned {value!r}") from None
    if not (math.isfinite(mhz) and mhz > 0):
        raise ValueError(f"code {code} at {condition}: measurement returned {value!r}")
    return mhz
