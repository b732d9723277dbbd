"""Each section's result in the first frames after reset, with the input at mid-rail.

The whole filter runs as in the step bench, and E1's, E2's and E4's outputs are read in every
phase. With no input every P_i should stay within a fraction of a millivolt of zero. The residual
of E1's charge equation, (v - v_start) + b (v - v_last) + CI4 (y4 - y4_zero) in units of C1, where y4_zero
is E4's output when CI4_i was auto-zeroed in T, is the error that
each section adds in every frame; at dc E1's output in T4 moves by P0 less the sum of the residuals
and of the kicks between phases. E3 takes its zero from E1's output while E1 is in unity gain in T,
so the output offset is that of E1 in T4 less E1's unity-gain level, which holds E1's own offset.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import mapping  # noqa: E402
import measure  # noqa: E402
import step  # noqa: E402

FRAMES = 3
NODES = ("xdut.e1_out", "xdut.e2_out", "xdut.e4_out")


def residuals(time, e1_out, e4_out, frame):
    """E1's charge-equation residual of each section in a frame, in volts at E1's output."""
    ci4 = mapping.map_capacitors()["ci4"][0]
    found = []
    for section in range(1, 5):
        start = step.frame_start(frame) + 8 * section * step.TICK
        before = step.frame_start(frame - 1) + 8 * section * step.TICK
        v_start, v_end, v_last = measure.sample(time, e1_out, [start + 2.9 * step.TICK, start + 7.9 * step.TICK, before + 7.9 * step.TICK])
        y_zero, y_end = measure.sample(time, e4_out, [step.frame_start(frame) + 3.9 * step.TICK, start + 7.9 * step.TICK])
        b = mapping.B_SECTIONS[section - 1]
        found.append((v_end - v_start) + b * (v_end - v_last) + ci4 * (y_end - y_zero))
    return found


ZERO_TICK = 2.9                      # E1 in unity gain, just before E3's reset opens


def figures(time, e1_out, e4_out, vcm, frames=FRAMES):
    """P_i of every frame, and from frame 1 on each section's residual, the kicks between phases
    and the offset estimate at the output, in mV."""
    if not (np.all(np.isfinite(e1_out)) and np.all(np.isfinite(e4_out))):
        raise measure.MeasureError("E1's or E4's output holds values that are not finite")
    result = {}
    for frame in range(frames):
        ends = [step.frame_start(frame) + (8 * phase + 7.9) * step.TICK for phase in range(5)]
        for phase, level in enumerate(measure.sample(time, e1_out, ends)):
            result[f"p{phase}_frame{frame}_mv"] = (vcm - level) * 1e3
    for frame in range(1, frames):
        found = residuals(time, e1_out, e4_out, frame)
        for section, value in enumerate(found, 1):
            result[f"residual{section}_frame{frame}_mv"] = value * 1e3

        # the charge that each phase's end leaves on C1 is passed on to the next section
        ends = [step.frame_start(frame) + (8 * phase + 7.9) * step.TICK for phase in range(4)]
        starts = [step.frame_start(frame) + (8 * phase + 10.9) * step.TICK for phase in range(4)]
        kicks = measure.sample(time, e1_out, starts) - measure.sample(time, e1_out, ends)
        for phase, value in enumerate(kicks):
            result[f"kick{phase}_frame{frame}_mv"] = value * 1e3

        p0 = vcm - measure.sample(time, e1_out, [ends[0]])[0]
        zero = vcm - measure.sample(time, e1_out, [step.frame_start(frame) + ZERO_TICK * step.TICK])[0]
        result[f"zero_frame{frame}_mv"] = zero * 1e3
        result[f"dc_offset_frame{frame}_mv"] = (p0 - zero - sum(found) - sum(kicks)) * 1e3
    return result


def main():
    header, netlist, _, vcm = bench.environment("sections")
    step.prepare(".")
    text = step.deck(header, netlist, 0.0, 2, saved=[f"v({node})" for node in NODES], output="sections.txt")
    bench.ngspice("sections.cir", text)
    try:
        time, (e1_out, _, e4_out) = measure.read_wrdata("sections.txt", len(NODES))
        result = figures(time, e1_out, e4_out, vcm)
    except measure.MeasureError as error:
        sys.exit(f"sections: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
