"""Step bench: the whole filter on transistors, clocked by the running sequencer.

Two frames of reset, two frames before the step and 48 after. The output is read once a frame
while it is held, and compared with the ideal response of the mapped coefficients.
"""

import argparse
import sys
from pathlib import Path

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
save v(vout) vsupply#branch
tran 0.2u {stop} uic
wrdata step.txt v(vout) vsupply#branch
rusage all
.endc
.end
"""

def deck(header, netlist, amplitude, samples=SAMPLES):
    top = (ROOT / "spice/vetmux_biquad.spice").read_text().replace("$ROOT/build/rtl/sequencer.vvp", "./sequencer.vvp")
    Path("vetmux_biquad.spice").write_text(top)
    return "\n".join([
        "vetmux-biquad step response",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice/core.spice"}"',
        f'.include "{ROOT / "spice/biquad.spice"}"',
        '.include "vetmux_biquad.spice"',
        BENCH.format(ramp=RAMP, step=STEP_TIME, step_end=STEP_TIME + 100e-9, amplitude=amplitude, clock_delay=TICK / 2 - 1e-9,
                     clock_high=TICK / 2 - 2e-9, tick=TICK, release=RESET_RELEASE, release_end=RESET_RELEASE + 10e-9,
                     stop=stop_time(samples)),
    ])


def link_sequencer():
    """ngspice lowers the case of a path in sim_args, so the compiled sequencer is linked into the run folder."""
    link = Path("sequencer.vvp")
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/rtl/sequencer.vvp")


def figures(time, vout, supply, vcm, amplitude, samples=SAMPLES):
    outputs = measure.sample(time, vout, [read_instant(frame) for frame in range(STEP_FRAME, STEP_FRAME + samples)])
    before = measure.sample(time, vout, [read_instant(STEP_FRAME - 1)])[0]
    ideal = mapping.step_response(samples)
    result = {"offset_mv": (before - vcm) * 1e3,
              "idd_ua": -measure.frame_average(time, supply, frame_start(STEP_FRAME), samples) * 1e6}
    if amplitude:
        result["error_pct"] = measure.step_error_pct(outputs, before, amplitude, ideal)
    else:
        result["drift_mv"] = float(max(abs(outputs - before))) * 1e3
    return result, outputs - before, ideal * amplitude


def main(argv=None):
    parser = argparse.ArgumentParser(description="step response of the whole filter")
    parser.add_argument("--amplitude", type=float, default=0.2, help="step in volts; 0 runs the drift check")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="output samples after the step (a short run times the bench)")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.samples <= SAMPLES:
        sys.exit(f"step: --samples must be 1 to {SAMPLES}")
    header, netlist, _, vcm = bench.environment("step")
    link_sequencer()
    Path("step.txt").unlink(missing_ok=True)
    bench.ngspice("step.cir", deck(header, netlist, arguments.amplitude, arguments.samples))
    time, (vout, supply) = measure.read_wrdata("step.txt", 2)
    result, measured, ideal = figures(time, vout, supply, vcm, arguments.amplitude, arguments.samples)
    with open("samples.csv", "w") as table:
        table.write("frame,measured_v,ideal_v\n")
        for frame, (got, wanted) in enumerate(zip(measured, ideal)):
            table.write(f"{frame},{got:.6e},{wanted:.6e}\n")
    print("idd_ua leaves out the sequencer logic, which runs in d_cosim")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
