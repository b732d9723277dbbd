"""Step bench: the whole filter on transistors, clocked by the running sequencer.

Two frames of reset, two frames before the step and 48 after. The output is read once a frame
while it is held, and compared with the ideal response of the mapped coefficients.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import mapping  # noqa: E402
import measure  # noqa: E402
from phases import TICK  # noqa: E402

TICKS_PER_FRAME = 40
FRAME = TICK * TICKS_PER_FRAME
RESET_RELEASE = 80 * TICK            # between clock edges, which fall on half ticks
FIRST_FRAME = 78.5 * TICK            # tick 0 of T in the frame that the release lets run
STEP_FRAME = 2                       # first frame whose input sample holds the step
SAMPLES = 48
RAMP = 5e-6                          # power-up inside the first reset frame, so no operating point is needed


def frame_start(frame):
    return FIRST_FRAME + frame * FRAME


def read_instant(frame):
    """Output of a frame, read at tick 4 of the next frame's T, while it is held."""
    return frame_start(frame + 1) + 4 * TICK


STEP_TIME = frame_start(STEP_FRAME - 1) + 20 * TICK


def stop_time(samples=SAMPLES):
    return read_instant(STEP_FRAME + samples - 1) + 2 * TICK


STOP_TIME = stop_time()

BENCH = """\
* bench
vsupply vdd 0 pwl(0 0 {ramp} {{vdd}})
vvcm vcm_source 0 pwl(0 0 {ramp} {{vcm}})
rvcm vcm_source vcm 1k
vin in_source 0 pwl(0 0 {ramp} {{vcm}} {step} {{vcm}} {step_end} {{vcm + {amplitude}}})
rin in_source vin 10k
* 10 ns edges, shifted to cross mid-rail on the half tick. ngspice regrows its step after every
* pulse corner, in fewer points after a 10 ns edge than after a 2 ns one
vclk clk_source 0 pulse(0 {{vdd}} {{{clock_delay} - 4n}} 10n 10n {{{clock_high} - 8n}} {tick})
rclk clk_source clk 100
cclk clk 0 20f
vrst rst_source 0 pwl(0 0 {release} 0 {release_end} {{vdd}})
rrst rst_source rst_n 1k
crst rst_n 0 20f
xdut vdd 0 vcm vin clk rst_n vout vetmux_biquad
xload vout 0 cap_cmim w=57.6u l=57.6u

.control
* the sequencer's A devices would lower trtol to 1 for the whole circuit; the default of 7 moved the
* output by 0.03 mV and takes a third fewer time points
set xtrtol=7
save {saved}
tran 0.2u {stop} uic
wrdata {output} {saved}
rusage all
.endc
.end
"""

SAVED = ("v(vout)", "vsupply#branch", "v(xdut.e1_out)")
RELEASE_FRAMES = STEP_FRAME + SAMPLES


def deck(header, netlist, amplitude, samples=SAMPLES, saved=SAVED, output="step.txt"):
    return "\n".join([
        "vetmux-biquad step response",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice/core.spice"}"',
        f'.include "{ROOT / "spice/biquad.spice"}"',
        '.include "vetmux_biquad.spice"',
        BENCH.format(saved=" ".join(saved), output=output, ramp=RAMP, step=STEP_TIME, step_end=STEP_TIME + 100e-9, amplitude=amplitude, clock_delay=TICK / 2 - 1e-9,
                     clock_high=TICK / 2 - 2e-9, tick=TICK, release=RESET_RELEASE, release_end=RESET_RELEASE + 10e-9,
                     stop=stop_time(samples)),
    ])


def prepare(folder):
    """Top level and sequencer for a run folder. ngspice lowers the case of a path in sim_args, so the
    compiled sequencer is linked into the folder."""
    link = Path(folder) / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/rtl/sequencer.vvp")
    top = (ROOT / "spice/vetmux_biquad.spice").read_text().replace("$ROOT/build/rtl/sequencer.vvp", "./sequencer.vvp")
    (Path(folder) / "vetmux_biquad.spice").write_text(top)


def held_outputs(time, vout, samples=SAMPLES):
    """Held output of each frame after the step, and of the frame before it."""
    outputs = measure.sample(time, vout, [read_instant(frame) for frame in range(STEP_FRAME, STEP_FRAME + samples)])
    before = measure.sample(time, vout, [read_instant(STEP_FRAME - 1)])[0]
    return outputs, before


def figures(time, vout, supply, vcm, amplitude, samples=SAMPLES):
    outputs, before = held_outputs(time, vout, samples)
    ideal = mapping.step_response(samples)
    result = {"offset_mv": (before - vcm) * 1e3,
              "idd_ua": -measure.frame_average(time, supply, frame_start(STEP_FRAME), samples) * 1e6}
    if amplitude:
        result["error_pct"] = measure.step_error_pct(outputs, before, amplitude, ideal)
    else:
        result["drift_mv"] = float(max(abs(outputs - before))) * 1e3
    return result, outputs - before, ideal * amplitude


def split(upward, downward, amplitude, ideal_step):
    """Split the errors of an upward and a downward step of the same size, sample by sample, into
    the part that both share (the drift after reset, in volts) and the part that turns with the
    step (in units of the step). upward and downward are the outputs less the pre-step output."""
    upward, downward = np.asarray(upward, dtype=float), np.asarray(downward, dtype=float)
    ideal_step = np.asarray(ideal_step, dtype=float)
    if not upward.size or upward.shape != downward.shape or upward.shape != ideal_step.shape:
        raise measure.MeasureError(f"{upward.size} upward, {downward.size} downward and {ideal_step.size} ideal samples")
    if amplitude <= 0:
        raise measure.MeasureError("the split needs the upward step's amplitude, above zero")
    drift = (upward + downward) / 2
    proportional = (upward - downward) / (2 * amplitude) - ideal_step
    return drift, proportional


def pair_figures(upward_run, downward_run, vcm, amplitude, samples=SAMPLES):
    """Figures of an upward and a downward step run; each run is (time, vout, supply)."""
    up, up_measured, ideal = figures(*upward_run, vcm, amplitude, samples)
    down, down_measured, _ = figures(*downward_run, vcm, -amplitude, samples)
    drift, proportional = split(up_measured, down_measured, amplitude, ideal / amplitude)
    result = {"offset_mv": up["offset_mv"], "idd_ua": up["idd_ua"], "error_pct": up["error_pct"],
              "negative_error_pct": down["error_pct"], "drift_mv": float(np.max(np.abs(drift))) * 1e3,
              "proportional_pct": float(np.max(np.abs(proportional))) * 100}
    table = np.column_stack((up_measured, down_measured, ideal, drift, proportional))
    return result, table


def simulate(header, netlist, amplitude, samples):
    """One run in its own folder; returns the process, to be waited for by finish()."""
    folder = Path("up" if amplitude > 0 else "down" if amplitude < 0 else "zero")
    folder.mkdir(exist_ok=True)
    prepare(folder)
    (folder / "step.txt").unlink(missing_ok=True)
    return folder, bench.start(folder / "step.cir", deck(header, netlist, amplitude, samples))


def finish(folder, process):
    bench.wait(folder / "step.cir", process)
    return measure.read_wrdata(folder / "step.txt", len(SAVED))


def e1_levels(time, e1_out, vcm, samples=SAMPLES):
    """P4 of each frame after the step (E1's output at the end of T4, read as vcm less the level),
    less that of the frame before, so that the output chain's gain can be told from E1's."""
    ends = [frame_start(frame) + 39.9 * TICK for frame in range(STEP_FRAME - 1, STEP_FRAME + samples)]
    levels = vcm - measure.sample(time, e1_out, ends)
    return levels[1:] - levels[0]


def section_levels(time, e1_out, vcm, frames):
    """P0 to P4 of frames 0 .. frames-1, read as vcm less E1's output at the end of each phase."""
    instants = [frame_start(frame) + (8 * phase + 7.9) * TICK for frame in range(frames) for phase in range(5)]
    return (vcm - measure.sample(time, e1_out, instants)).reshape(frames, 5).T


def section_residuals(levels, b=mapping.B_SECTIONS, c=mapping.C_SHARED):
    """Charge each section adds in each frame, in volts at E1's output: the residual of
    (1 + b D + c D^2) P_i = P_(i-1) with every state before frame 0 taken as zero, so that frames 0
    and 1 also carry what reset leaves in the memories."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2 or levels.shape[0] != 5 or levels.shape[1] < 3:
        raise measure.MeasureError(f"expected P0 to P4 over at least 3 frames, got shape {levels.shape}")
    padded = np.concatenate((np.zeros((5, 2)), levels), axis=1)
    now, last, before = padded[1:, 2:], padded[1:, 1:-1], padded[1:, :-2]
    b = np.asarray(b, dtype=float)[:, None]
    return (1 + b + c) * now - (b + 2 * c) * last + c * before - padded[:-1, 2:]


def replay(p0, residuals, b=mapping.B_SECTIONS, c=mapping.C_SHARED):
    """P4 of each frame from zero states, with input p0 and each section's residuals added."""
    residuals = np.asarray(residuals, dtype=float)
    frames = residuals.shape[1]
    levels = np.zeros((5, frames + 2))
    levels[0, 2:] = p0
    for frame in range(2, frames + 2):
        for section in range(1, 5):
            value = b[section - 1]
            levels[section, frame] = (levels[section - 1, frame] + residuals[section - 1, frame - 2]
                                      + (value + 2 * c) * levels[section, frame - 1] - c * levels[section, frame - 2]) / (1 + value + c)
    return levels[4, 2:]


def release_split(levels, settled_from=10):
    """Split the drift of P4 after frame 1 into the part made by what reset leaves in frames 0 and 1
    (the residuals there less their settled value) and the part made by the settled residuals and P0
    from frame 0 on. Returns both drifts and the settled residuals, in volts."""
    levels = np.asarray(levels, dtype=float)
    residuals = section_residuals(levels)
    if residuals.shape[1] < settled_from + 5:
        raise measure.MeasureError(f"{residuals.shape[1]} frames leave too few settled frames")
    settled = np.median(residuals[:, settled_from:], axis=1)
    steady = np.repeat(settled[:, None], residuals.shape[1], axis=1)
    released = replay(np.zeros(residuals.shape[1]), residuals - steady)
    held = replay(levels[0], steady)

    def drift(output):
        return float(np.max(np.abs(output[2:] - output[1])))

    return drift(released), drift(held), settled


def main(argv=None):
    parser = argparse.ArgumentParser(description="step response of the whole filter, upward and downward at once")
    parser.add_argument("--amplitude", type=float, default=0.2, help="step in volts; 0 runs the zero-input drift alone")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="output samples after the step (a short run times the bench)")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.samples <= SAMPLES:
        sys.exit(f"step: --samples must be 1 to {SAMPLES}")
    if arguments.amplitude < 0:
        sys.exit("step: --amplitude is the upward step; the downward one of the same size runs beside it")
    header, netlist, _, vcm = bench.environment("step")
    amplitudes = [arguments.amplitude, -arguments.amplitude] if arguments.amplitude else [0.0]
    runs = [simulate(header, netlist, amplitude, arguments.samples) for amplitude in amplitudes]
    waveforms, e1 = [], []
    try:
        for folder, process in runs:
            time, (vout, supply, e1_out) = finish(folder, process)
            waveforms.append((time, vout, supply))
            e1_waveform = e1_out
            e1.append(e1_levels(time, e1_out, vcm, arguments.samples))
    finally:
        # a failed run leaves no orphan beside it
        for _, process in runs:
            if process.poll() is None:
                process.kill()

    with open("samples.csv", "w") as table:
        if arguments.amplitude:
            result, rows = pair_figures(*waveforms, vcm, arguments.amplitude, arguments.samples)
            rows = np.column_stack([rows] + e1)
            table.write("frame,upward_v,downward_v,ideal_v,drift_v,proportional,e1_upward_v,e1_downward_v\n")
        else:
            result, measured, ideal = figures(*waveforms[0], vcm, 0.0, arguments.samples)
            rows = np.column_stack((measured, ideal, e1[0]))
            if arguments.samples == SAMPLES:
                levels = section_levels(waveforms[0][0], e1_waveform, vcm, RELEASE_FRAMES)
                released, held, settled = release_split(levels)
                result["release_drift_mv"], result["settled_drift_mv"] = released * 1e3, held * 1e3
                for section, value in enumerate(settled, 1):
                    result[f"settled_residual{section}_mv"] = value * 1e3
            table.write("frame,measured_v,ideal_v,e1_v\n")
        for frame, row in enumerate(rows):
            table.write(",".join([str(frame)] + [f"{value:.6e}" for value in row]) + "\n")

    print("idd_ua leaves out the sequencer logic, which runs in d_cosim")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
