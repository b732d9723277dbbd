"""Noise gains of the multiplexed biquad: the frame recursion with a source at every plate
difference that a switch freezes, and at every reset.

Voltages are in units of E1's output (v = -P), with k = c / (CI4 b). In phase Ti:

    E2:  w  = -b (v - d2) + e2
    E4:  y4 = -k (w - d4) + e4
    E1:  (v - v_prev) + b (v - d1) + CI4 (y4 - r) = 0

d1, d2 and d4 are the plate differences that CD1_i (O1 - S1), CD2_i (O1 - S2) and CD4_i
(O2 - S4) froze at the end of the last frame's Ti, and r is the one (S1 - O4) that CI4_i froze at
the end of tick 3 of T, when it was auto-zeroed on E1's summing node with E4 at its reset level.
Offsets of E1 cancel in r and in every difference. e2 and e4 are the reset errors of E2 and E4
taken in Ti itself.

The injection points:

    c1         C1 at the end of Ti
    cd1        CD1_i, cd2 CD2_i, cd4 CD4_i
    e2, e4     reset errors of Ti
    ci4        CI4_i's own reference
    input      C1 at the end of T
    reference  the sample of T that every CI4_i shares
    output     the held output
"""

import numpy as np

import mapping

SECTION_POINTS = ("c1", "cd1", "cd2", "cd4", "e2", "e4", "ci4")
FRAME_POINTS = ("input", "reference", "output")
FRAMES = 4096


def points():
    return [(name, section) for name in SECTION_POINTS for section in range(1, 5)] + list(FRAME_POINTS)


def check_point(point):
    if isinstance(point, tuple):
        name, section = point
        if name not in SECTION_POINTS or section not in (1, 2, 3, 4):
            raise KeyError(f"no injection point {point!r}")
    elif point not in FRAME_POINTS:
        raise KeyError(f"no injection point {point!r}")
    return point


def run(frames, sources, b=mapping.B_SECTIONS, c=mapping.C_SHARED):
    """Output of a frame sequence. sources maps a point, or "signal" for the input u, to a per-frame array."""
    b, c = mapping.check_coefficients(b, c)
    ci4 = mapping.map_capacitors(b, c)["ci4"][0]
    zero = np.zeros(frames)
    for point in sources:
        if point != "signal":
            check_point(point)

    def source(point):
        return np.asarray(sources.get(point, zero), dtype=float)

    taken = {point: source(point) for point in points()}
    signal = source("signal")
    memories = {section: {"d1": 0.0, "d2": 0.0, "d4": 0.0} for section in range(1, 5)}
    out = np.zeros(frames)
    for m in range(frames):
        v = -signal[m] + taken["input"][m]
        for section in range(1, 5):
            s, bi = memories[section], b[section - 1]
            k = c / (ci4 * bi)
            e2, e4 = taken[("e2", section)][m], taken[("e4", section)][m]
            r = taken["reference"][m] + taken[("ci4", section)][m]

            # y4 = k b (v - d2) - k e2 + k d4 + e4 after substituting w
            v_new = (v + bi * s["d1"] + c * s["d2"] - ci4 * k * s["d4"] + ci4 * k * e2 - ci4 * e4 + ci4 * r) / (1 + bi + c)
            w = -bi * (v_new - s["d2"]) + e2

            s["d1"] = v_new + taken[("cd1", section)][m]
            s["d2"] = v_new + taken[("cd2", section)][m]
            s["d4"] = w + taken[("cd4", section)][m]
            v = v_new + taken[("c1", section)][m]
        out[m] = -v + taken["output"][m]
    return out


def responses(frames=FRAMES):
    """Spectrum of the output for a unit sample at each point in frame 0."""
    found = {}
    for point in points():
        impulse = np.zeros(frames)
        impulse[0] = 1.0
        found[point] = np.fft.rfft(run(frames, {point: impulse}))
    return found


def cross_power(spectra, low=10.0, high=500.0, frame_rate=mapping.FRAME_RATE):
    """In-band output cross-power of every pair of points, for white sampled sources (V^2 per V^2)."""
    names = list(spectra)
    frames = 2 * (len(spectra[names[0]]) - 1)
    frequency = np.fft.rfftfreq(frames, 1 / frame_rate)
    band = (frequency >= low) & (frequency <= high)
    # a unit variance per frame spreads 2 / frame_rate V^2/Hz over 0 .. frame_rate / 2
    scale = 2 / frame_rate * (frequency[1] - frequency[0])
    table = np.array([spectra[name][band] for name in names])
    return names, np.real(table @ table.conj().T) * scale


class Gains:
    """Quadratic forms of the in-band output power over the injection points."""

    def __init__(self, frames=FRAMES):
        self.names, self.matrix = cross_power(responses(frames))
        self.index = {name: k for k, name in enumerate(self.names)}

    def power(self, covariance, where):
        """In-band output power of sources with this covariance (V^2) at these points."""
        covariance = np.atleast_2d(np.asarray(covariance, dtype=float))
        rows = [self.index[check_point(point)] for point in where]
        if covariance.shape != (len(rows), len(rows)):
            raise ValueError(f"covariance of shape {covariance.shape} for {len(rows)} points")
        return float(np.sum(self.matrix[np.ix_(rows, rows)] * covariance))


def power_gain(point, frames=FRAMES, low=10.0, high=500.0):
    """In-band output power for a white sampled source of unit variance at one point, or at several points at once."""
    where = point if isinstance(point, list) else [point]
    impulse = np.zeros(frames)
    impulse[0] = 1.0
    response = np.fft.rfft(run(frames, {check_point(name): impulse for name in where}))
    _, matrix = cross_power({"all": response}, low, high)
    return float(matrix[0, 0])


def offset_gain(point, frames=2000):
    """Output for a constant unit error at a point, or at one kind of point in every section, once settled."""
    ones = np.ones(frames)
    if point in SECTION_POINTS:
        sources = {(point, section): ones for section in range(1, 5)}
    else:
        sources = {check_point(point): ones}
    return float(run(frames, sources)[-1])
