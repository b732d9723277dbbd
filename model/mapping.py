"""Capacitor mapping of the multiplexed backward-Euler biquad, and its ideal response.

Each section is 1 / (1 + b D + c D^2) with D = 1 - z^-1 at the frame rate. Capacitors are
in units of the feedback capacitor of the amplifier whose summing node they reach.
"""

import argparse
import json
import math
import sys

import numpy as np

FRAME_RATE = 16e3
SECTIONS = 4
C_SHARED = 19.613
B_SECTIONS = (1.2280, 4.4209, 6.8646, 8.1872)


class MappingError(ValueError):
    pass


def check_coefficients(b, c):
    b = [float(value) for value in b]
    if len(b) != SECTIONS:
        raise MappingError(f"expected {SECTIONS} first-order coefficients b, got {len(b)}")
    if not all(math.isfinite(value) and value > 0 for value in b):
        raise MappingError(f"every b must be positive and finite, got {b}")
    if not (math.isfinite(c) and c > 0):
        raise MappingError(f"c must be positive and finite, got {c}")
    return b, float(c)


def map_capacitors(b=B_SECTIONS, c=C_SHARED):
    b, c = check_coefficients(b, c)
    ci4 = c / max(b)
    return {
        "cd1": b,
        "cd2": b,
        "ci4": [ci4] * SECTIONS,
        "cd4": [c / (ci4 * value) for value in b],
    }


def section_denominators(b=B_SECTIONS, c=C_SHARED):
    """Coefficients of z^0, z^-1, z^-2 of 1 + b D + c D^2."""
    b, c = check_coefficients(b, c)
    return [np.array([1 + value + c, -value - 2 * c, c]) for value in b]


def response(frequencies, b=B_SECTIONS, c=C_SHARED, frame_rate=FRAME_RATE):
    frequencies = np.asarray(frequencies, dtype=float)
    inverse_z = np.exp(-2j * np.pi * frequencies / frame_rate)
    total = np.ones_like(inverse_z)
    for a0, a1, a2 in section_denominators(b, c):
        total = total / (a0 + a1 * inverse_z + a2 * inverse_z**2)
    return total


def magnitude_db(frequencies, b=B_SECTIONS, c=C_SHARED, frame_rate=FRAME_RATE):
    return 20 * np.log10(np.abs(response(frequencies, b, c, frame_rate)))


def f3db(b=B_SECTIONS, c=C_SHARED, frame_rate=FRAME_RATE):
    """-3.0103 dB point, by bisection between DC and half the frame rate."""
    target = -10 * math.log10(2)
    low, high = 1e-3, frame_rate / 2
    if magnitude_db([high], b, c, frame_rate)[0] > target:
        raise MappingError("the response never falls by 3 dB below half the frame rate")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if magnitude_db([middle], b, c, frame_rate)[0] > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def stopband_db(start=2e3, stop=8e3, b=B_SECTIONS, c=C_SHARED, frame_rate=FRAME_RATE, points=6001):
    """Least attenuation over the band, as a positive number of dB."""
    frequencies = np.linspace(start, stop, points)
    return float(-np.max(magnitude_db(frequencies, b, c, frame_rate)))


def section_frames(signal, b, c):
    """One section's recursion (1 + b D + c D^2) p = u, frame by frame, from a zero state."""
    out = np.zeros(len(signal))
    last = before_last = 0.0
    for m, drive in enumerate(signal):
        out[m] = (drive + (b + 2 * c) * last - c * before_last) / (1 + b + c)
        before_last, last = last, out[m]
    return out


def filter_frames(signal, b=B_SECTIONS, c=C_SHARED):
    """The four sections in turn, P_0 = u and P_4 = y."""
    b, c = check_coefficients(b, c)
    stages = np.asarray(signal, dtype=float)
    for value in b:
        stages = section_frames(stages, value, c)
    return stages


def step_response(frames=48, b=B_SECTIONS, c=C_SHARED):
    """Output of frames 0 .. frames-1 for a unit step sampled first in frame 0."""
    return filter_frames(np.ones(frames), b, c)


def main(argv=None):
    parser = argparse.ArgumentParser(description="map the section denominators to capacitor ratios")
    parser.add_argument("--b", type=float, nargs="+", default=list(B_SECTIONS))
    parser.add_argument("--c", type=float, default=C_SHARED)
    arguments = parser.parse_args(argv)
    try:
        capacitors = map_capacitors(arguments.b, arguments.c)
        summary = {
            **{name: [round(value, 4) for value in values] for name, values in capacitors.items()},
            "f3db_hz": round(f3db(arguments.b, arguments.c), 2),
            "stopband_db": round(stopband_db(b=arguments.b, c=arguments.c), 2),
        }
    except MappingError as error:
        print(f"mapping: {error}", file=sys.stderr)
        return 2
    print(json.dumps(summary, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
