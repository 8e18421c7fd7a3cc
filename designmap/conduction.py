import numpy as np

SAMPLES = 360
CAP_SAMPLES = 72  # the capacitance grid is coarse, so a few samples give its mean
CONDUCTION_THRESHOLD = 0.01  # share of the peak current counted as conducting


def phase(samples=SAMPLES):
    return 2 * np.pi * (np.arange(samples) + 0.5) / samples


def waveforms(vgb, vga, vrf, vdd, samples=SAMPLES):
    """Gate and drain voltage over one period, phase on the last axis."""
    vgb, vga, vrf, vdd = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (vgb, vga, vrf, vdd)))
    sine = np.sin(phase(samples))
    gate = vgb[..., None] + vga[..., None] * sine
    drain = vdd[..., None] - vrf[..., None] * sine
    return gate, drain


def drain_terms(table, vgb, vga, vrf, vdd, samples=SAMPLES):
    """DC and signed harmonic terms of the drain current per W/L.

    Harmonic n is the coefficient of cos(n (theta - pi/2)), so the
    fundamental is in phase with the gate sine and a negative a2 or a3
    means that harmonic is inverted at the current peak.
    """
    gate, drain = waveforms(vgb, vga, vrf, vdd, samples)
    current = table.lookup("id_per_wl", gate, drain)
    theta = phase(samples)

    peak = current.max(axis=-1)
    terms = {"i0": current.mean(axis=-1), "peak": peak}
    for n in (1, 2, 3):
        terms[f"a{n}"] = 2.0 / samples * (current * np.cos(n * (theta - np.pi / 2))).sum(axis=-1)

    conducting = current > CONDUCTION_THRESHOLD * peak[..., None]
    angle = 360.0 * conducting.mean(axis=-1)
    terms["conduction"] = np.where(peak > 0, angle, 0.0)
    return terms


def cycle_mean(table, names, vgb, vga, vrf, vdd, samples=CAP_SAMPLES):
    gate, drain = waveforms(vgb, vga, vrf, vdd, samples)
    return [values.mean(axis=-1) for values in table.lookup(tuple(names), gate, drain)]


def capacitances(caps, vgb, vga, vrf, vdd):
    """Cycle-mean gate capacitance and effective drain capacitance per um of width.

    The gate swings against the drain, so the drain sees its own Cdd plus
    the gate coupling Cdg scaled by VGA / vRF (Miller).
    """
    cgg, cdd, cdg = cycle_mean(caps, ("cgg_per_um", "cdd_per_um", "cdg_per_um"), vgb, vga, vrf, vdd)
    return cgg, cdd + cdg * np.asarray(vga) / np.asarray(vrf)


def efficiency(terms, vrf, vdd):
    with np.errstate(divide="ignore", invalid="ignore"):
        return terms["a1"] * vrf / (2 * terms["i0"] * vdd)


def network_power(terms, vrf):
    return terms["a1"] * vrf / 2


# The 1% conduction threshold never returns exactly 180 or 360 degrees, so
# each class gets a band around its textbook angle.
def operating_class(conduction):
    if conduction >= 350:
        return "A"
    if conduction > 190:
        return "AB"
    if conduction >= 170:
        return "B"
    return "C"
