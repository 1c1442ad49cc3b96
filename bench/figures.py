"""Error figures of the benches. Each is a magnitude, so that a part trimmed
low, or a fall with temperature, cannot pass a row that has only a maximum."""

GM_TARGET_S = 0.5e-3


def gm_error_pct(conductance):
    """Distance of a transconductance from 0.5 mS, in percent."""
    return abs(conductance / GM_TARGET_S - 1) * 100


def drift_pct(reference, others):
    """Largest change from the reference over the other readings, in percent."""
    if not others:
        raise ValueError("no readings to compare with the reference")
    return max(abs(value / reference - 1) for value in others) * 100
