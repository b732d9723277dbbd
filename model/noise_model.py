"""Noise gains of the multiplexed biquad: the frame recursion with a noise source at each place
where a capacitor or an amplifier leaves a sampled error.

Voltages are in units of E1's output (v = -P). Each phase of section i solves, with k = c / (CI4 b):

    E2:  w  = -b (v - d2) + e2
    E4:  y4 = -k (w - d4) + e4
    E1:  (v - v_prev) + b (v - d1) + CI4 (y4 + ci4) = 0,   then v += e1

and the memories take d1 = v + cd1, d2 = v + cd2, d4 = w + cd4.
"""

import numpy as np

import mapping

SECTION_SOURCES = ("cd1", "cd2", "cd4", "ci4", "e1", "e2", "e4")
FRAME_SOURCES = ("input", "output")


def run(frames, sources, b=mapping.B_SECTIONS, c=mapping.C_SHARED):
    """Output of a frame sequence. sources maps (name, section) or name to a per-frame array."""
    b, c = mapping.check_coefficients(b, c)
    ci4 = mapping.map_capacitors(b, c)["ci4"][0]
    zero = np.zeros(frames)

    def source(name, section=None):
        return np.asarray(sources.get((name, section) if section else name, zero), dtype=float)

    memories = {section: {"d1": 0.0, "d2": 0.0, "d4": 0.0} for section in range(1, 5)}
    taken = {(name, section): source(name, section) for name in SECTION_SOURCES for section in range(1, 5)}
    given, noise_out = source("input"), source("output")
    out = np.zeros(frames)
    for m in range(frames):
        v = -given[m]
        for section in range(1, 5):
            s, bi = memories[section], b[section - 1]
            k = c / (ci4 * bi)
            e2, e4, n_ci4 = taken[("e2", section)][m], taken[("e4", section)][m], taken[("ci4", section)][m]
            # y4 = k b (v - d2) - k e2 + k d4 + e4 after substituting w
            v_new = (v + bi * s["d1"] + c * s["d2"] - ci4 * k * s["d4"] + ci4 * k * e2 - ci4 * e4 - ci4 * n_ci4) / (1 + bi + c)
            w = -bi * (v_new - s["d2"]) + e2
            v_new += taken[("e1", section)][m]
            s["d1"] = v_new + taken[("cd1", section)][m]
            s["d2"] = v_new + taken[("cd2", section)][m]
            s["d4"] = w + taken[("cd4", section)][m]
            v = v_new
        out[m] = -v + noise_out[m]
    return out


def power_gain(name, section=None, low=10.0, high=500.0, frames=4096, frame_rate=mapping.FRAME_RATE):
    """In-band output power for a white sampled source of unit variance per frame (V^2 per V^2)."""
    impulse = np.zeros(frames)
    impulse[0] = 1.0
    response = run(frames, {(name, section) if section else name: impulse})
    spectrum = np.abs(np.fft.rfft(response)) ** 2
    frequency = np.fft.rfftfreq(frames, 1 / frame_rate)
    band = (frequency >= low) & (frequency <= high)
    # a unit variance per frame spreads 2 / frame_rate V^2/Hz over 0 .. frame_rate / 2
    return float(np.sum(spectrum[band]) * 2 / frame_rate * (frequency[1] - frequency[0]))


def offset_gain(name, frames=2000):
    """Output for a constant unit error of one kind in every section and frame, once settled."""
    ones = np.ones(frames)
    sources = {(name, section): ones for section in range(1, 5)} if name in SECTION_SOURCES else {name: ones}
    return float(run(frames, sources)[-1])
