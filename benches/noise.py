"""In-band output noise, 10 Hz to 500 Hz, as an estimate.

ngspice has no periodic noise analysis, so each sampled error is taken apart: kT/C of every
capacitor that is switched, with the capacitance that the netlist gives at this corner, and the
wideband noise of each OTA in the closed loop of each phase, from .noise of the OTA alone. The
OTAs' own in-band noise is added through the gain that an offset of that OTA has at the output.
Each term reaches the output through the noise gains of the frame recursion.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import mapping  # noqa: E402
import measure  # noqa: E402
import noise_model  # noqa: E402

BOLTZMANN = 1.380649e-23
AMPLIFIERS = ("e1", "e2", "e3", "e4", "e5")
BAND = (10.0, 500.0)
PROBE = 1e6

CAPACITORS = """\
* capacitances at this corner, from the current of a 1 V ac drive
vcu cu 0 dc 0 ac 1
xcu cu cu_b cap_unit
vcu_b cu_b 0 0
vc4 c4 0 dc 0 ac 1
xc4 c4 c4_b cap_e4_unit
vc4_b c4_b 0 0
vci ci 0 dc 0 ac 1
xci ci ci_b cap_ci4
vci_b ci_b 0 0
{arrays}
vhold hold 0 dc 0 ac 1
xth th_in hold 0 vdd vdd 0 th
vth_in th_in 0 0
"""

AMPLIFIER = """\
xbias vdd 0 ib_e1 ib_e2 ib_e3 ib_e4 ib_e5 bias
{followers}
"""


def capacitor_deck(header, netlist):
    arrays = []
    for name in ("cd1", "cd2", "cd4"):
        nodes = " ".join(f"{name}_t{i}" for i in range(1, 5)) + " " + " ".join(f"{name}_b{i}" for i in range(1, 5))
        arrays.append(f"x{name} {nodes} {name}_array")
        for i in range(1, 5):
            arrays += [f"v{name}_t{i} {name}_t{i} 0 dc 0 ac 1", f"v{name}_b{i} {name}_b{i} 0 0"]
    names = ["cu_b", "c4_b", "ci_b"] + [f"{name}_b{i}" for name in ("cd1", "cd2", "cd4") for i in range(1, 5)]
    lets = [f"let c_{node} = abs(imag(v{node}#branch)) / (2 * pi * {PROBE:g})" for node in names]
    lets.append(f"let c_hold = abs(imag(vhold#branch)) / (2 * pi * {PROBE:g})")
    return "\n".join([
        "noise estimate: capacitances", f'.include "{header}"', f'.include "{netlist}"',
        "vdd vdd 0 {vdd}", CAPACITORS.format(arrays="\n".join(arrays)),
        ".control", f"ac lin 1 {PROBE:g} {PROBE:g}", *lets,
        "print " + " ".join(f"c_{node}" for node in names) + " c_hold", ".endc", ".end"])


def amplifier_deck(header, netlist):
    followers = []
    for name in AMPLIFIERS:
        followers += [f"v{name} in_{name} 0 dc {{vcm}} ac 1", f"x{name} vdd 0 in_{name} out_{name} out_{name} ib_{name} ota_{name}",
                      f"cload_{name} out_{name} 0 1p"]
    control = [".control"]
    for index, name in enumerate(AMPLIFIERS):
        # each noise analysis makes a spectrum plot and a total plot
        control += [f"noise v(out_{name}) v{name} dec 20 1 100meg", f"setplot noise{2 * index + 1}",
                    f"wrdata noise_{name}.txt inoise_spectrum"]
        control += ["ac dec 20 1k 1g", f"wrdata gain_{name}.txt vm(out_{name})"]
    control += [".endc", ".end"]
    return "\n".join(["noise estimate: amplifiers", f'.include "{header}"', f'.include "{netlist}"',
                      "vdd vdd 0 {vdd}", AMPLIFIER.format(followers="\n".join(followers)), *control])


def read_printed(path, names):
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0] in names:
            try:
                found[parts[0]] = float(parts[1])
            except ValueError:
                raise measure.MeasureError(f"{path}: {parts[0]} is {parts[1]!r}, not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"{path}: no value printed for {', '.join(missing)}")
    return found


def read_two(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 20 or not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{path}: expected two columns of a sweep, got shape {table.shape}")
    return table[:, 0], table[:, 1]


def amplifier_figures(name):
    """(white input density V^2/Hz, in-band input noise V rms, unity-gain bandwidth Hz) of one OTA."""
    frequency, density = read_two(f"noise_{name}.txt")
    white = float(np.median(density[(frequency >= 1e5) & (frequency <= 1e6)] ** 2))
    band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    in_band = math.sqrt(float(np.trapezoid(density[band] ** 2, frequency[band])))
    sweep, gain = read_two(f"gain_{name}.txt")
    below = np.nonzero(gain < gain[0] / math.sqrt(2))[0]
    if not below.size:
        raise measure.MeasureError(f"the {name} follower has no -3 dB point below 1 GHz")
    return white, in_band, float(sweep[below[0]])


def sampled(white, bandwidth, beta):
    """Output variance of a one-pole closed loop: S / beta^2 over (pi / 2) beta GBW."""
    return white / beta**2 * math.pi / 2 * beta * bandwidth


def terms(capacitance, amplifiers, kelvin, b=mapping.B_SECTIONS, c=mapping.C_SHARED):
    """{term: output V rms in band}."""
    kt = BOLTZMANN * kelvin
    ratios = mapping.map_capacitors(b, c)
    unit, unit_e4, ci4, hold = capacitance["c_cu_b"], capacitance["c_c4_b"], capacitance["c_ci_b"], capacitance["c_hold"]
    power = {}

    def add(term, variance, gain):
        power[term] = power.get(term, 0.0) + variance * gain

    # input branch: CIN sampled twice, and C1's reset with CIN on the summing node
    add("ktc_input", 2 * kt / unit + kt * 2 * unit / unit**2, noise_model.power_gain("input"))
    for section in range(1, 5):
        add("ktc_cd1", kt / capacitance[f"c_cd1_b{section}"], noise_model.power_gain("cd1", section))
        add("ktc_cd2", kt / capacitance[f"c_cd2_b{section}"], noise_model.power_gain("cd2", section))
        add("ktc_cd4", kt / capacitance[f"c_cd4_b{section}"], noise_model.power_gain("cd4", section))
        add("ktc_ci4", kt / ci4, noise_model.power_gain("ci4", section))
        add("ktc_resets", kt / unit, noise_model.power_gain("e2", section))
        add("ktc_resets", kt / unit_e4, noise_model.power_gain("e4", section))
        bi = b[section - 1]
        beta = {"e1": (1 + bi) / (1 + bi + ratios["ci4"][0]), "e2": 1 / (1 + bi), "e4": 1 / (1 + ratios["cd4"][section - 1])}
        for name in ("e1", "e2", "e4"):
            white, _, bandwidth = amplifiers[name]
            add(f"ota_{name}", sampled(white, bandwidth, beta[name]), noise_model.power_gain(name, section))
    add("ktc_output", kt / unit + kt / unit + kt / hold, noise_model.power_gain("output"))
    white, _, bandwidth = amplifiers["e3"]
    add("ota_e3", sampled(white, bandwidth, 0.5), noise_model.power_gain("output"))
    # slow noise of the OTAs reaches the output as their offsets do; E2's and E4's are differenced away
    add("ota_e1", (amplifiers["e1"][1] * noise_model.offset_gain("ci4")) ** 2, 1.0)
    add("ota_e3", amplifiers["e3"][1] ** 2, 1.0)
    add("ota_e5", amplifiers["e5"][1] ** 2, 1.0)
    return {term: math.sqrt(value) for term, value in power.items()}


def main():
    header, netlist, folder, _ = bench.environment("noise")
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    bench.ngspice("capacitors.cir", capacitor_deck(header, netlist))
    names = ["c_cu_b", "c_c4_b", "c_ci_b"] + [f"c_{name}_b{i}" for name in ("cd1", "cd2", "cd4") for i in range(1, 5)] + ["c_hold"]
    capacitance = read_printed("capacitors.log", names)
    bench.ngspice("amplifiers.cir", amplifier_deck(header, netlist))
    amplifiers = {name: amplifier_figures(name) for name in AMPLIFIERS}
    found = terms(capacitance, amplifiers, kelvin)
    total, shares = measure.rms_sum(found)
    print("noise is an estimate: sampled kT/C and OTA terms through the frame recursion's noise gains")
    for term, value in found.items():
        print(f"{term}_uvrms = {value * 1e6:.2f}")
        print(f"{term}_share = {shares[term]:.3f}")
    print(f"unit_pf = {capacitance['c_cu_b'] * 1e12:.4f}")
    print(f"inband_uvrms = {total * 1e6:.2f}")


if __name__ == "__main__":
    main()
