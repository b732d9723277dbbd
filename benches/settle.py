"""E1's settling to 0.1% of a 300 mV output step in each phase configuration.

Reset clears every memory, phase T integrates an input u, and the next phase is the section
under test, so E1's output moves from -u to -u / (1 + b + c). u is chosen so that this is 300 mV.
In T itself the step is the integration of u = 300 mV.
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import mapping  # noqa: E402
import measure  # noqa: E402
import phases  # noqa: E402

STEP = 0.3
BAND = 1e-3
RESET_TICKS = 4
CONFIGURATIONS = ("T", "T1", "T2", "T3", "T4")


def input_level(phase):
    if phase == "T":
        return STEP
    b = mapping.B_SECTIONS[phases.PHASES.index(phase) - 1]
    return STEP * (1 + b + mapping.C_SHARED) / (b + mapping.C_SHARED)


def schedule(phase, without_e3=False):
    """(start, controls) for reset, phase T and, unless phase is T, the phase under test."""
    steps = [(0.0, phases.RESET)]
    start = RESET_TICKS * phases.TICK
    for current in ("T",) if phase == "T" else ("T", phase):
        for tick in range(phases.TICKS):
            on = phases.controls(current, tick)
            if without_e3 and current == "T4":
                on = on - {"c3a", "hold"}
            steps.append((start + tick * phases.TICK, on))
        start += phases.TICKS * phases.TICK
    return steps, start


def deck(header, netlist, phase, without_e3):
    steps, stop = schedule(phase, without_e3)
    return "\n".join([
        "E1 settling",
        f'.include "{header}"',
        *phases.includes(netlist),
        "vsupply vdd 0 {vdd}",
        "vvcm vcm_source 0 {vcm}",
        "rvcm vcm_source vcm 1k",
        f"vin_source in_source 0 {{vcm + {input_level(phase):.6f}}}",
        "rin in_source vin 10k",
        *phases.sequence_controls(steps),
        phases.biquad_instance(out="e1_out", amp_out="e1_out"),
        "xload vout 0 cap_cmim w=57.6u l=57.6u",
        ".control",
        "save v(e1_out)",
        f"tran 10n {stop:.9g}",
        "wrdata settle.txt v(e1_out)",
        ".endc",
        ".end",
    ]), stop


def settling(time, out, stop, phase):
    """(settling time, step) of E1's output in the last phase of the run."""
    first = stop - phases.TICKS * phases.TICK
    start = first + (6 if phase == "T" else 3) * phases.TICK
    final = measure.sample(time, out, [stop - 5e-9])[0]
    before = measure.sample(time, out, [start - 5e-9])[0]
    step = final - before
    return measure.settling_time(time, out, start, final, BAND * abs(step)), step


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
        time, (out,) = measure.read_wrdata("settle.txt", 1)
        results[phase] = settling(time, out, stop, phase)
    for phase, (seconds, step) in results.items():
        print(f"settle_{phase.lower()}_us = {seconds * 1e6:.3f}")
        print(f"step_{phase.lower()}_mv = {step * 1e3:.1f}")
    for seconds, _ in results.values():
        print(f"settle_us = {seconds * 1e6:.3f}")


if __name__ == "__main__":
    main()
