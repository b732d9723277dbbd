"""kT/C of one opening checked in the time domain: CD1_1's summing switch (tgate_sum1) opens
against C1, again and again, with the switch's thermal noise as a seeded random source in series.

The kit's MOS models make no noise in a transient, so the source is sized from the .noise density
of the closed switch (4kT R_on) and held constant for a twentieth of the loop's time constant. The
gate edge is a tenth of that time constant, so the opening freezes the closed switch's noise. Ideal
noiseless switches clear both plates between openings, as E1 clears its summing node, so that the
openings are independent.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402

OPENINGS = 300
SEED = 1
SWITCH = "tgate_sum1"

# in units of the loop's time constant R_on (CD1_1 in series with C1)
HELD, EDGE = 1 / 20, 1 / 10
CLEAR, GAP, CLOSED, SETTLE, REST = 5.0, 2.0, 25.0, 4.0, 1.0


def sizing_deck(header, netlist):
    return "\n".join([
        "ktc opening: switch noise and capacitances", f'.include "{header}"', f'.include "{netlist}"',
        "vdd vdd 0 {vdd}", "ven en 0 {vdd}", "ven_b en_b 0 0",
        # 1 GOhm sets the plate's level and adds 4kT/1e9 A^2/Hz, far below the switch's own
        "vnode node 0 dc {vcm} ac 1", "vplate_bias plate_bias 0 {vcm}", "rplate plate plate_bias 1g",
        f"xswitch plate node en en_b vdd 0 0 {SWITCH}",
        "vnode_dc node_dc 0 dc {vcm}", "vplate_dc plate_dc 0 dc {vcm + 1e-3}",
        f"xswitch_dc plate_dc node_dc en en_b vdd 0 0 {SWITCH}",
        "vcd cd 0 dc 0 ac 1", "xcd cd 0 0 0 cd_b 0 0 0 cd1_array", "vcd_b cd_b 0 0",
        "vc1 c1 0 dc 0 ac 1", "xc1 c1 c1_b cap_c1", "vc1_b c1_b 0 0",
        ".control", "op", "let r_dc = 1e-3 / abs(i(vnode_dc))", "print r_dc",
        "noise v(plate) vnode dec 10 1e3 1e6 1", "setplot noise1", "wrdata switch_noise.txt onoise_spectrum",
        "ac lin 1 1meg 1meg", "let c_plate = abs(imag(vcd_b#branch)) / (2 * pi * 1e6)",
        "let c_node = abs(imag(vc1_b#branch)) / (2 * pi * 1e6)", "print c_plate c_node", ".endc", ".end"])


def switch_resistance(path, kelvin):
    """R_on from the flat .noise density of the closed switch; a density that is not flat fails."""
    frequency, density = noise.read_two(path)
    power = density**2
    if power.min() <= 0 or power.max() > 1.1 * power.min():
        raise measure.MeasureError(f"{path}: the switch's noise density is not flat "
                                   f"({math.sqrt(power.min()):.3g} to {math.sqrt(power.max()):.3g} V/rtHz)")
    return float(np.mean(power)) / (4 * noise.BOLTZMANN * kelvin)


def timing(tau):
    """Seconds of each part of one opening's cycle, and the cycle."""
    parts = {"held": HELD * tau, "edge": EDGE * tau, "clear": CLEAR * tau, "gap": GAP * tau,
             "closed": CLOSED * tau, "settle": SETTLE * tau, "rest": REST * tau}
    parts["period"] = sum(parts[name] for name in ("clear", "gap", "closed", "settle", "rest")) + 3 * parts["edge"]
    return parts


def sample_instants(parts, count=OPENINGS):
    """Instants at which each opening's frozen plate difference is read."""
    close = parts["clear"] + parts["edge"] + parts["gap"]
    return np.arange(count) * parts["period"] + close + parts["edge"] + parts["closed"] + parts["edge"] + parts["settle"]


def transient_deck(header, netlist, parts, sigma, count=OPENINGS):
    p = {name: f"{value:.6g}" for name, value in parts.items()}
    close = parts["clear"] + parts["edge"] + parts["gap"]
    stop = count * parts["period"]
    return "\n".join([
        "ktc opening: transient", f'.include "{header}"', f'.include "{netlist}"',
        "vdd vdd 0 {vdd}", "vout out 0 {vcm}",
        "xcd plate 0 0 0 out 0 0 0 cd1_array", "xc1 node out cap_c1",
        f"xswitch plate switch_node en en_b vdd 0 0 {SWITCH}",
        f"vnoise switch_node node dc 0 trrandom(2 {p['held']} 0 {sigma:.6g} 0)",
        f"ven en 0 pulse(0 {{vdd}} {close:.6g} {p['edge']} {p['edge']} {p['closed']} {p['period']})",
        f"ven_b en_b 0 pulse({{vdd}} 0 {close:.6g} {p['edge']} {p['edge']} {p['closed']} {p['period']})",
        # ideal switches make no noise in a transient, so the clear leaves no charge of its own
        f"vclear clear 0 pulse(1 0 {p['clear']} {p['edge']} {p['edge']} "
        f"{parts['period'] - parts['clear'] - 2 * parts['edge']:.6g} {p['period']})",
        "sclear_plate plate out clear 0 ideal", "sclear_node node out clear 0 ideal",
        ".model ideal sw vt=0.5 vh=0 ron=1 roff=1e15",
        f".options seed={SEED}", ".save v(plate)",
        ".control", f"tran {p['held']} {stop:.6g} 0 {p['held']}", "wrdata opening.txt v(plate)", ".endc", ".end"])


def frozen_spread(time, plate, out_level, instants):
    """rms spread of the plate difference (out - plate) over the openings, read at each instant."""
    if len(instants) < 30:
        raise measure.MeasureError(f"{len(instants)} openings are too few for a spread")
    samples = out_level - measure.sample(time, plate, instants)
    spread = float(np.std(samples, ddof=1))
    if not spread > 0:
        raise measure.MeasureError("the frozen plate difference does not vary: no noise reached the plate")
    return spread


def main():
    header, netlist, _, vcm = bench.environment("ktc_opening")
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    bench.ngspice("sizing.cir", sizing_deck(header, netlist))
    capacitance = noise.read_printed("sizing.log", ["c_plate", "c_node", "r_dc"])
    resistance = switch_resistance("switch_noise.txt", kelvin)
    plate, node = capacitance["c_plate"], capacitance["c_node"]
    tau = resistance * plate * node / (plate + node)
    parts = timing(tau)

    # a value held for a time h has a one-sided density of 2 sigma^2 h at low frequency
    sigma = math.sqrt(4 * noise.BOLTZMANN * kelvin * resistance / (2 * parts["held"]))
    bench.ngspice("opening.cir", transient_deck(header, netlist, parts, sigma))
    time, (plate_level,) = measure.read_wrdata("opening.txt", 1)
    spread = frozen_spread(time, plate_level, vcm, sample_instants(parts))
    estimate = math.sqrt(noise.frozen_plate_variance(kelvin, plate, node))

    print(f"ktc opening of {SWITCH}: CD1_1 against C1, {OPENINGS} openings, seed {SEED}")
    print(f"switch_ohm = {resistance:.1f}")
    # the kit's .noise of a closed switch exceeds 4kT over its dc resistance, and the source carries that excess
    excess = resistance / capacitance["r_dc"]
    print(f"switch_dc_ohm = {capacitance['r_dc']:.1f}")
    print(f"noise_excess = {excess:.3f}")
    print(f"cd1_1_pf = {plate * 1e12:.4f}")
    print(f"c1_pf = {node * 1e12:.4f}")
    print(f"tau_ns = {tau * 1e9:.4f}")
    print(f"openings = {OPENINGS}")
    print(f"transient_uvrms = {spread * 1e6:.2f}")
    print(f"estimate_uvrms = {estimate * 1e6:.2f}")
    print(f"ratio = {spread / estimate:.3f}")
    print(f"ratio_with_excess = {spread / (estimate * math.sqrt(excess)):.3f}")


if __name__ == "__main__":
    main()
