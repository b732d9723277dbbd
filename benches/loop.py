"""E1's loop gain in each phase configuration, broken at E1's output, E2, E3 and E4 connected."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import measure  # noqa: E402
import phases  # noqa: E402

# the tick whose switch state each configuration holds
CONFIGURATIONS = {"t_reset": ("T", 3), "t_input": ("T", 5), "t1": ("T1", 5), "t2": ("T2", 5), "t3": ("T3", 5), "t4": ("T4", 5),
                  "t1_last": ("T1", 7), "t2_last": ("T2", 7), "t3_last": ("T3", 7), "t4_last": ("T4", 7)}

CONTROL = """\
.control
ac dec 40 1k 1g
let tv = -v(e1_amp_out) / v(e1_out)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata voltage.txt tv_re tv_im
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 1g
let ti = -(1 + vinj#branch) / vinj#branch
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata current.txt ti_re ti_im
.endc
.end
"""


def deck(header, netlist, on, schematic=()):
    return "\n".join([
        "E1 loop gain",
        f'.include "{header}"',
        *phases.includes(netlist),
        *(f'.include "{path}"' for path in schematic),
        "vsupply vdd 0 {vdd}",
        "vvcm vcm_source 0 {vcm}",
        "rvcm vcm_source vcm 1k",
        "vin_source in_source 0 {vcm}",
        "rin in_source vin 10k",
        *phases.static_controls(on),
        phases.biquad_instance(),
        "vinj e1_out e1_amp_out dc 0 ac 1",
        "* dc paths for the summing nodes, which hold only capacitors; poles near 20 kHz, far below the crossover, and small enough to carry the switches' leakage",
        "rdc_e1 e1_out e1_sum 10meg",
        "rdc_e2 e2_out e2_sum 10meg",
        "rdc_e3 e3_out e3_sum 10meg",
        "rdc_e4 e4_out e4_sum 10meg",
        "iinj 0 e1_amp_out dc 0 ac 0",
        "* memory plates behind open switches have no dc path at all; 1 GOhm to ground gives them one, far above any capacitor's impedance at the crossover",
        ".options rshunt=1e9",
        "xload vout 0 cap_cmim w=57.6u l=57.6u",
        CONTROL,
    ])


def read_complex(path):
    table = np.loadtxt(path, ndmin=2)
    if table.ndim != 2 or table.shape[1] != 4 or table.shape[0] < 10:
        raise measure.MeasureError(f"{path}: expected four columns of an ac sweep, got shape {table.shape}")
    return table[:, 0], table[:, 1] + 1j * table[:, 3]


def margin_of(folder):
    frequency, tv = read_complex(folder / "voltage.txt")
    again, ti = read_complex(folder / "current.txt")
    if frequency.shape != again.shape or not (frequency == again).all():
        raise measure.MeasureError("the two injection runs have different frequency points")
    return measure.phase_margin(frequency, measure.loop_gain(tv, ti))


def stand_ins(cells):
    """The xschem netlists of the stages around E1, and the kit's standard cells that the drivers use."""
    paths = [ROOT / "build/netlist" / f"{cell}.spice" for cell in cells]
    if missing := [str(path) for path in paths if not path.exists()]:
        sys.exit(f"e1_loop: {', '.join(missing)} not found; run make netlists")
    if paths:
        paths.append(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return paths


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", nargs="*", default=[], metavar="CELL",
                        help="cells that signoff does not hand over, taken from their xschem netlists")
    schematic = stand_ins(parser.parse_args().schematic)
    header, netlist, folder, _ = bench.environment("e1_loop")
    margins = {}
    for name, (phase, tick) in CONFIGURATIONS.items():
        run = Path(folder) / name
        run.mkdir(exist_ok=True)
        os.chdir(run)
        bench.ngspice("loop.cir", deck(header, netlist, phases.controls(phase, tick), schematic))
        margins[name] = margin_of(run)
    for name, (margin, crossings) in margins.items():
        print(f"pm_{name}_deg = {margin:.2f}")
        print(f"crossings_{name} = {crossings}")
    for margin, _ in margins.values():
        print(f"pm_deg = {margin:.2f}")


if __name__ == "__main__":
    main()
