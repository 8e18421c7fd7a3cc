import numpy as np


def design(inductance, ro_prime, c_drain, load, omega):
    """Cs and Cp that show ro_prime at the drain and tune the inductor with c_drain.

    Returns NaN wherever no pi network exists, which happens when the
    drain capacitance alone exceeds the tank capacitance or when the
    remaining capacitance is too small to step the load up to ro_prime.
    """
    inductance, ro_prime, c_drain = np.broadcast_arrays(*(np.asarray(x, dtype=float)
                                                          for x in (inductance, ro_prime, c_drain)))
    c_parallel = 1.0 / (omega ** 2 * inductance) - c_drain
    q_series = omega * c_parallel * ro_prime
    r_series = ro_prime / (1 + q_series ** 2)

    with np.errstate(divide="ignore", invalid="ignore"):
        q_load = np.sqrt(load / r_series - 1)
        cp = q_load / (omega * load)
        cs = 1.0 / (omega * r_series * (q_series - q_load))
    feasible = (c_parallel > 0) & (r_series < load) & (q_series > q_load)
    return np.where(feasible, cs, np.nan), np.where(feasible, cp, np.nan)


def transfer(harmonic, omega, inductance, rp, c_drain, cs, cp, load):
    """Drain impedance and drain-current to load-voltage transimpedance at harmonic * omega."""
    w = harmonic * omega
    z_shunt = load / (1 + 1j * w * cp * load)
    z_branch = 1.0 / (1j * w * cs) + z_shunt
    y_drain = 1.0 / rp + 1.0 / (1j * w * inductance) + 1j * w * c_drain + 1.0 / z_branch
    z_drain = 1.0 / y_drain
    return z_drain, z_drain * z_shunt / z_branch
