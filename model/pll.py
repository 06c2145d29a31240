"""Linear loop of the charge-pump PLL: third-order filter, pump, ring and the detector's sampling delay."""

import numpy as np

F_REF = 50e6


def filter_impedance(s, r, c1, c2, r3, c3):
    """Pump current to the ring's vtune, with C3 loading C2."""
    admittance = s * c2 + 1 / (r + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    return 1 / admittance / (1 + s * r3 * c3)


def open_loop(f, loop):
    """L(j 2 pi f) = Icp Kvco Z e^(-s T/2) / (N s), Kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = filter_impedance(s, loop["r"], loop["c1"], loop["c2"], loop["r3"], loop["c3"])
    delay = np.exp(-s * 0.5 / loop.get("f_ref", F_REF))
    return loop["icp"] * loop["kvco"] * z * delay / (loop["n"] * s)


def closed_loop(f, loop):
    """Reference phase to output phase, over N."""
    gain = open_loop(f, loop)
    return gain / (1 + gain)


def _grid(low=1e3, high=50e6, points=4000):
    return np.logspace(np.log10(low), np.log10(high), points)


def bandwidth(loop):
    """-3 dB frequency of the closed loop, above any peaking."""
    f = _grid()
    magnitude = np.abs(closed_loop(f, loop))
    above = np.nonzero(magnitude >= 1 / np.sqrt(2))[0]
    if len(above) == 0 or above[-1] + 1 >= len(f):
        raise ValueError("closed loop has no -3 dB point between 1 kHz and 50 MHz")
    index = above[-1]
    # interpolate in log frequency between the last point above and the first below
    m0, m1 = magnitude[index], magnitude[index + 1]
    share = (m0 - 1 / np.sqrt(2)) / (m0 - m1)
    return float(10 ** (np.log10(f[index]) + share * (np.log10(f[index + 1]) - np.log10(f[index]))))


def crossover(loop):
    f = _grid()
    magnitude = np.abs(open_loop(f, loop))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("open loop does not cross unity between 1 kHz and 50 MHz")
    index = below[0] - 1
    m0, m1 = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
    share = m0 / (m0 - m1)
    return float(10 ** (np.log10(f[index]) + share * (np.log10(f[index + 1]) - np.log10(f[index]))))


def phase_margin(loop):
    """Degrees, at the unity-gain crossover, with the sampling delay."""
    f = crossover(loop)
    # unwrap from low frequency, where the two integrators give -180
    grid = _grid(high=f)
    grid[-1] = f
    angle = np.unwrap(np.angle(open_loop(grid, loop)))
    return float(180 + np.degrees(angle[-1]))
