"""E1's settling to 0.1% of a 300 mV output step in each phase configuration.

Reset clears every memory, phase T integrates an input u, and the next phase is the section
under test, so E1's output moves from -u to -u / (1 + b + c). u is chosen so that this is 300 mV.
In T itself the step is the integration of u = 300 mV.

The phase under test is held in the configuration of its last tick for EXTRA_TICKS more ticks,
and the band is centred on the output's final value, a line through the end of that hold, so a
tail still moving at the end of the phase counts against the settling time.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import mapping  # noqa: E402
import measure  # noqa: E402
import phases  # noqa: E402

STEP = 0.3
BAND = 1e-3
RESET_TICKS = 16                     # the supply ramps up inside reset, and the bias starts within 2 us
RAMP = 5e-6                          # power-up from zero, as in the step bench, so no operating point is needed
EXTRA_TICKS = 8
QUIET_TICKS = 4
CONFIGURATIONS = ("T", "T1", "T2", "T3", "T4")


def input_level(phase):
    if phase == "T":
        return STEP
    b = mapping.B_SECTIONS[phases.PHASES.index(phase) - 1]
    return STEP * (1 + b + mapping.C_SHARED) / (b + mapping.C_SHARED)


def schedule(phase, without_e3=False):
    """(start, controls) for reset, phase T and, unless phase is T, the phase under test, and the end
    of the run, EXTRA_TICKS after the end of the last phase."""
    steps = [(0.0, phases.RESET)]
    start = RESET_TICKS * phases.TICK
    for current in ("T",) if phase == "T" else ("T", phase):
        for tick in range(phases.TICKS):
            on = phases.controls(current, tick)
            if without_e3 and current == "T4":
                on = on - {"c3a", "hold"}
            steps.append((start + tick * phases.TICK, on))
        start += phases.TICKS * phases.TICK
    return steps, start + EXTRA_TICKS * phases.TICK


def deck(header, netlist, phase, without_e3):
    steps, stop = schedule(phase, without_e3)
    return "\n".join([
        "E1 settling",
        f'.include "{header}"',
        *phases.includes(netlist),
        f"vsupply vdd 0 pwl(0 0 {RAMP} {{vdd}})",
        f"vvcm vcm_source 0 pwl(0 0 {RAMP} {{vcm}})",
        "rvcm vcm_source vcm 1k",
        f"vin_source in_source 0 pwl(0 0 {RAMP} {{vcm + {input_level(phase):.6f}}})",
        "rin in_source vin 10k",
        *phases.sequence_controls(steps),
        phases.biquad_instance(out="e1_out", amp_out="e1_out"),
        "xload vout 0 cap_cmim w=57.6u l=57.6u",
        ".control",
        "save v(e1_out)",
        f"tran 10n {stop:.9g} uic",
        "wrdata settle.txt v(e1_out)",
        ".endc",
        ".end",
    ]), stop


def final_line(time, out, first, last):
    """Least-squares line through the output from first to last, and the change of its slope across
    that window, in volts."""
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < 8:
        raise measure.MeasureError(f"only {np.count_nonzero(inside)} points from {first:.6g} s to {last:.6g} s")
    middle = (first + last) / 2
    slope, level = np.polyfit(time[inside] - middle, out[inside], 1)
    halves = [(time >= first) & (time <= middle), (time >= middle) & (time <= last)]
    slopes = [np.polyfit(time[half], out[half], 1)[0] for half in halves]
    return (lambda at: level + slope * (np.asarray(at) - middle)), slope, (slopes[1] - slopes[0]) * (last - first)


def settling(time, out, stop, phase):
    """Settling time against the final value, step, tail after the phase, drift rate, settling time
    against the output at the end of the held phase, and against the end of the phase, for E1's
    output in the last phase of a run that ends at stop.

    The final value is a line through the last QUIET_TICKS of the held phase, so that the constant
    ramp of the summing node's leakage is not read as settling. A line that still bends over that
    window would hide a slow tail, and fails.
    """
    if time[-1] < stop - 10e-9:
        raise measure.MeasureError(f"phase {phase}: the run ends at {time[-1]:.6g} s, before {stop:.6g} s")
    end = stop - EXTRA_TICKS * phases.TICK
    start = end - (phases.TICKS - (6 if phase == "T" else 3)) * phases.TICK
    final, slope, bend = final_line(time, out, stop - QUIET_TICKS * phases.TICK, stop)
    before, ended = measure.sample(time, out, [start - 5e-9, end - 5e-9])
    step = float(final(end)) - before
    if abs(step) < STEP / 10:
        raise measure.MeasureError(f"phase {phase}: E1's output steps by only {step * 1e3:.2f} mV")
    band = BAND * abs(step)
    if abs(bend) > band / 4:
        raise measure.MeasureError(f"phase {phase}: E1's output still bends by {bend * 1e3:.3f} mV over the last "
                                   f"{QUIET_TICKS} ticks of the held phase, so it has no final value")

    seconds = measure.settling_time(time, out - final(time), start, 0.0, band)
    held = measure.settling_time(time, out, start, out[-1], band)
    inside = time <= end
    against_end = measure.settling_time(time[inside], out[inside], start, ended, BAND * abs(ended - before))
    return seconds, step, float(final(end)) - ended, slope, held, against_end


def main():
    parser = argparse.ArgumentParser(description="E1 settling in each phase configuration")
    parser.add_argument("--without-e3", action="store_true", help="leave C3a and the hold open in T4")
    arguments = parser.parse_args()
    header, netlist, folder, _ = bench.environment("e1_settle")
    results = {}
    for phase in CONFIGURATIONS:
        run = Path(folder) / phase.lower()
        run.mkdir(exist_ok=True)
        os.chdir(run)
        text, stop = deck(header, netlist, phase, arguments.without_e3)
        bench.ngspice("settle.cir", text)
        try:
            time, (out,) = measure.read_wrdata("settle.txt", 1)
            results[phase] = settling(time, out, stop, phase)
        except measure.MeasureError as error:
            sys.exit(f"e1_settle: {error}")
    for phase, (seconds, step, tail, slope, held, against_end) in results.items():
        print(f"settle_{phase.lower()}_us = {seconds * 1e6:.3f}")
        print(f"step_{phase.lower()}_mv = {step * 1e3:.1f}")
        print(f"tail_{phase.lower()}_mv = {tail * 1e3:.3f}")
        print(f"drift_{phase.lower()}_mv_per_us = {slope * 1e-3:.4f}")
        print(f"settle_held_{phase.lower()}_us = {held * 1e6:.3f}")
        print(f"settle_end_{phase.lower()}_us = {against_end * 1e6:.3f}")
    for seconds, *_ in results.values():
        print(f"settle_us = {seconds * 1e6:.3f}")


if __name__ == "__main__":
    main()
