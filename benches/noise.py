"""In-band output noise, 10 Hz to 500 Hz, as an estimate: ngspice has no periodic noise analysis,
so the charge that each switching instant freezes is taken from .noise of the switch state of
that instant and carried through the frame recursion of the noise model.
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
import noise_model  # noqa: E402
import phases  # noqa: E402

BOLTZMANN = 1.380649e-23
BAND = (10.0, 500.0)
PROBE = 1e6

# below 1 kHz an OTA's noise is an offset that the auto-zero and the differences remove
SWEEP = (1e3, 1e9)

GROUPS = {"e1": ".xe1.xamp.", "e2": ".xcore.xe2.", "e3": ".xcore.xe3.", "e4": ".xcore.xe4.", "e5": ".xcore.xe5."}

# switch state of each sampling instant, with CI4 split into CI4_1 to CI4_4 (2.3956 units each).
# every probe is read on the capacitor's own plates, behind its switches. C1's state is read on the
# plates that leave E1's summing node, weighted in units of C1, and never across C1 itself: noise
# faster than the switches only moves charge within the node.
CORE, SLICE = "xbiquad.xcore.", "xbiquad.xe1."


def state(section):
    return (f"{{ci4}}*{SLICE}ci4_top{section} - {{ci4}}*e4_out - {{cd1_{section}}}*{SLICE}bottom{section}"
            f" + {{cd1_{section}}}*{SLICE}top{section}")


# each switch state is the sequencer's in the tick that ends at the instant, so the last tick of Ti
# holds E2's extra compensation
EVENTS = {
    "t_azero": {"on": phases.controls("T", 3),
                "probes": (("reference", f"{SLICE}ci4_top1 - e4_out"), ("output", f"{CORE}c3a_bottom - {CORE}c3a_top"))},
    "t_input": {"on": phases.controls("T", phases.TICKS - 1),
                "probes": (("input", f"{{cin}}*{SLICE}cin_top - {{cin}}*{SLICE}cin_bottom"),)},
    **{f"t{i}": {"on": phases.controls(f"T{i}", phases.TICKS - 1),
                 "probes": ((("c1", i), state(i)), (("cd1", i), f"{SLICE}bottom{i} - {SLICE}top{i}"),
                            (("cd2", i), f"{CORE}e2_bottom{i} - {CORE}e2_top{i}"),
                            (("cd4", i), f"{CORE}e4_bottom{i} - {CORE}e4_top{i}"))
                 + ((("output", f"{CORE}held + {state(i)}"),) if i == 4 else ())}
       for i in range(1, 5)},
}


def ratios(capacitance):
    """Capacitors on E1's summing node in units of C1, at this corner."""
    unit = capacitance["c_cu_b"]
    found = {"cin": 1.0, "ci4": capacitance["c_ci_b"] / unit}
    found.update({f"cd1_{i}": capacitance[f"c_cd1_b{i}"] / unit for i in range(1, 5)})
    return found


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

FOLLOWERS = ("e3", "e5")
CAPACITANCES = (["c_cu_b", "c_c4_b", "c_ci_b"] + [f"c_{name}_b{i}" for name in ("cd1", "cd2", "cd4") for i in range(1, 5)]
                + ["c_hold"])


def capacitor_deck(header, netlist):
    arrays = []
    for name in ("cd1", "cd2", "cd4"):
        nodes = " ".join(f"{name}_t{i}" for i in range(1, 5)) + " " + " ".join(f"{name}_b{i}" for i in range(1, 5))
        arrays.append(f"x{name} {nodes} {name}_array")
        for i in range(1, 5):
            arrays += [f"v{name}_t{i} {name}_t{i} 0 dc 0 ac 1", f"v{name}_b{i} {name}_b{i} 0 0"]
    lets = [f"let {name} = abs(imag(v{name[2:]}#branch)) / (2 * pi * {PROBE:g})" for name in CAPACITANCES]
    return "\n".join([
        "noise estimate: capacitances", f'.include "{header}"', f'.include "{netlist}"',
        "vdd vdd 0 {vdd}", CAPACITORS.format(arrays="\n".join(arrays)),
        ".control", f"ac lin 1 {PROBE:g} {PROBE:g}", *lets, "print " + " ".join(CAPACITANCES), ".endc", ".end"])


def follower_deck(header, netlist):
    """E3 and E5 as followers with the bias; their slow noise reaches the output as their offsets do."""
    lines = ["noise estimate: followers", f'.include "{header}"', f'.include "{netlist}"', "vdd vdd 0 {vdd}",
             "xbias vdd 0 ib_e1 ib_e2 ib_e3 ib_e4 ib_e5 bias"]
    for name in FOLLOWERS:
        lines += [f"v{name} in_{name} 0 dc {{vcm}} ac 1", f"x{name} vdd 0 in_{name} out_{name} out_{name} ib_{name} ota_{name}",
                  f"xload_{name} out_{name} 0 cap_cmim w=57.6u l=57.6u"]
    lines.append(".control")
    for index, name in enumerate(FOLLOWERS):
        # each noise analysis makes a spectrum plot and a total plot
        lines += [f"noise v(out_{name}) v{name} dec 20 1 100meg", f"setplot noise{2 * index + 1}",
                  f"wrdata follower_{name}.txt inoise_spectrum"]
    return "\n".join(lines + [".endc", ".end"])


def probe_pairs(count):
    """Outputs whose variances give the covariance of count probes: each probe, then each difference."""
    return [(a, None) for a in range(count)] + [(a, b) for a in range(count) for b in range(a + 1, count)]


def event_deck(header, netlist, event, weights):
    spec = EVENTS[event]
    lines = [f"noise estimate: {event}", f'.include "{header}"', *phases.includes(netlist),
             "vsupply vdd 0 {vdd}", "vvcm vcm_source 0 {vcm}", "rvcm vcm_source vcm 1k",
             "vin_source in_source 0 dc {vcm} ac 1", "rin in_source vin 10k",
             *phases.static_controls(spec["on"]), phases.biquad_instance(out="e1_out", amp_out="e1_out"),
             "xload vout 0 cap_cmim w=57.6u l=57.6u"]
    unknown = set(spec["on"]) - set(phases.CONTROLS)
    if unknown:
        raise measure.MeasureError(f"{event}: no control {', '.join(sorted(unknown))} in the biquad")
    # 1 GH from each output to its summing node sets the operating point and is open above a few hertz
    lines += [f"ldc_{name} {name}_out {name}_sum 1e9" for name in ("e1", "e2", "e3", "e4")]
    # 1 GOhm: 1 TOhm left the operating point of the switches without dummies unsolved at tt
    lines += [".options rshunt=1e9"]
    lines += [f"bprobe{k} probe{k} 0 v = {expression_of(node.format(**weights))}" for k, (_, node) in enumerate(spec["probes"])]
    lines.append(".control")
    for index, (a, b) in enumerate(probe_pairs(len(spec["probes"]))):
        output = f"v(probe{a})" if b is None else f"v(probe{a},probe{b})"
        lines += [f"noise {output} vin_source dec 10 {SWEEP[0]:g} {SWEEP[1]:g} 1", f"setplot noise{2 * index + 1}",
                  f"write {event}_{index}.raw"]
    return "\n".join(lines + [".endc", ".end"])


def expression_of(text):
    """A B-source expression from terms such as "a.b", "- c" or "+ 2.5*d"."""
    parts = []
    for term in text.replace("-", "+ -").split("+"):
        term = term.strip()
        if not term:
            continue
        sign = "-" if term.startswith("-") else "+"
        weight, _, node = term.lstrip("-").strip().rpartition("*")
        parts.append(f"{sign} {float(weight):.6g}*v({node})" if weight else f"{sign} v({node})")
    return " ".join(parts).lstrip("+ ")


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


def read_raw(path):
    """(names, points by variables) of a binary ngspice raw file with real data."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise measure.MeasureError(f"{path}: no binary data")
    header = data[:marker].decode(errors="replace").splitlines()
    try:
        variables = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        count = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise measure.MeasureError(f"{path}: header lacks its variable or point count") from None
    if "Flags: real" not in header:
        raise measure.MeasureError(f"{path}: not a real-valued plot")
    names = [line.split("\t")[2] for line in header[start:start + variables]]
    body = data[marker + len(b"Binary:\n"):]
    if len(names) != variables or len(body) != 8 * variables * count:
        raise measure.MeasureError(f"{path}: {len(body)} bytes of data for {variables} variables and {count} points")
    table = np.frombuffer(body, dtype="<f8").reshape(count, variables)
    if not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{path}: holds values that are not finite")
    return names, table


def group_variances(names, table, groups=GROUPS):
    """Variance of one noise output from each group of devices, over the whole sweep."""
    if not names or names[0] != "frequency":
        raise measure.MeasureError("the first column of a noise plot must be its frequency")
    frequency = table[:, 0]
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the noise sweep has too few or unordered points")
    known = set(names)
    found = {group: 0.0 for group in groups}
    members = {group: 0 for group in groups}
    for column, name in enumerate(names):
        # device totals only: a component's name is its device's name and a suffix
        if not name.startswith("onoise_") or "." not in name or name.rsplit("_", 1)[0] in known:
            continue
        for group, path in groups.items():
            if path in name:
                found[group] += float(np.trapezoid(table[:, column] ** 2, frequency))
                members[group] += 1
    empty = [group for group, count in members.items() if not count]
    if empty:
        raise measure.MeasureError(f"no noise source found in {', '.join(empty)}")
    return found


def covariances(variances, count):
    """{group: covariance matrix of count probes} from the variances of each probe and each difference."""
    pairs = probe_pairs(count)
    if len(variances) != len(pairs):
        raise measure.MeasureError(f"{len(variances)} noise runs for {count} probes, expected {len(pairs)}")
    found = {}
    for group in variances[0]:
        matrix = np.zeros((count, count))
        for (a, b), values in zip(pairs, variances):
            if b is None:
                matrix[a, a] = values[group]
        for (a, b), values in zip(pairs, variances):
            if b is not None:
                matrix[a, b] = matrix[b, a] = (matrix[a, a] + matrix[b, b] - values[group]) / 2
        found[group] = matrix
    return found


def in_band(path):
    frequency, density = read_two(path)
    band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    return math.sqrt(float(np.trapezoid(density[band] ** 2, frequency[band])))


def frozen_charge_variance(kelvin, plate, node):
    """Charge (C^2) that a switch leaves on a plate when it opens against a node of capacitance node,
    both to ground: kT times the two in series. An infinite node, held by an amplifier, leaves kT plate."""
    if not plate > 0 or not node > 0 or math.isnan(node) or math.isinf(plate):
        raise measure.MeasureError(f"no opening between {plate!r} F and {node!r} F")
    series = plate if math.isinf(node) else plate * node / (plate + node)
    return BOLTZMANN * kelvin * series


def frozen_plate_variance(kelvin, plate, node):
    """Voltage (V^2) across the plate's capacitor after the same opening."""
    return frozen_charge_variance(kelvin, plate, node) / plate**2


def openings(capacitance, kelvin, section):
    """(term, charge variance, [(point, volts per coulomb)]) of each switch that opens at the end of Ti."""
    unit, unit_e4, ci4 = capacitance["c_cu_b"], capacitance["c_c4_b"], capacitance["c_ci_b"]
    cd1, cd2, cd4 = (capacitance[f"c_{name}_b{section}"] for name in ("cd1", "cd2", "cd4"))

    # C1's share at the end of T4 comes after the hold has opened, and C1 is reset in T
    kept = 1.0 if section < 4 else 0.0

    # CD1_i's summing switch opens against C1 alone, because CI4_i lies behind a far slower
    # switch. The plate keeps q and C1 keeps -q.
    found = [("ktc_cd1", frozen_charge_variance(kelvin, cd1, unit), [(("cd1", section), -1 / cd1), (("c1", section), kept / unit)])]

    # CI4_i opens against C1 and CD1_i. Its own plate is auto-zeroed again in T, but the opposite
    # charge stays on the summing node, and CD1_i's share of it returns in the next frame.
    share = 1 / (unit + cd1)
    found.append(("ktc_ci4_phase", frozen_charge_variance(kelvin, ci4, unit + cd1),
                  [(("cd1", section), share), (("c1", section), kept * share)]))

    # E2 and E4 are reset at the start of the next phase, which clears what C2 and C4 keep
    found.append(("ktc_cd2", frozen_charge_variance(kelvin, cd2, unit), [(("cd2", section), 1 / cd2)]))
    found.append(("ktc_cd4", frozen_charge_variance(kelvin, cd4, unit_e4), [(("cd4", section), 1 / cd4)]))
    return found


def terms(capacitance, sampled, slow, kelvin, gains=None):
    """{term: output V rms in band}. sampled maps each event to {group: covariance of its probes}."""
    gains = gains or noise_model.Gains()
    kt = BOLTZMANN * kelvin
    unit, unit_e4, ci4, hold = capacitance["c_cu_b"], capacitance["c_c4_b"], capacitance["c_ci_b"], capacitance["c_hold"]
    power = {}

    def add(term, variance, *where):
        power[term] = power.get(term, 0.0) + gains.power([[variance]], list(where))

    def add_charge(term, variance, effects):
        """A frozen charge of this variance (C^2) that moves each point by its coefficient (V/C)."""
        where = [point for point, _ in effects]
        vector = np.array([coefficient for _, coefficient in effects])
        power[term] = power.get(term, 0.0) + gains.power(variance * np.outer(vector, vector), where)

    # input branch: CIN sampled twice, and C1's reset with CIN on the summing node
    add("ktc_input", 2 * kt / unit + kt * 2 * unit / unit**2, "input")
    for section in range(1, 5):
        for term, variance, effects in openings(capacitance, kelvin, section):
            add_charge(term, variance, effects)
        # E1 in unity gain holds the node that the four CI4_i open against in T
        add("ktc_ci4", kt / ci4, ("ci4", section))
        add("ktc_resets", kt / unit, ("e2", section))
        add("ktc_resets", kt / unit_e4, ("e4", section))
    # E4's reset in T is the level that all four CI4_i are auto-zeroed against
    add("ktc_shared_e4_reset", kt / unit_e4, "reference")
    add("ktc_output", kt / unit + kt / unit + kt / hold, "output")

    for event, groups in sampled.items():
        where = [point for point, _ in EVENTS[event]["probes"]]
        for group, covariance in groups.items():
            term = f"ota_{group}"
            power[term] = power.get(term, 0.0) + gains.power(covariance, where)
    for group, value in slow.items():
        power[f"ota_{group}"] = power.get(f"ota_{group}", 0.0) + value**2
    # a covariance that is not positive shows as negative power: a broken run, never a quiet term
    broken = [term for term, value in power.items() if value < -1e-18]
    if broken:
        raise measure.MeasureError(f"negative noise power in {', '.join(broken)}")
    return {term: math.sqrt(max(value, 0.0)) for term, value in power.items()}


def schematic_netlist(netlist, out="cells_schematic.spice"):
    """The run's netlist with the E1 slice taken back to its schematic, since the extraction
    flattens the device names by which each OTA's noise is grouped."""
    kept, inside, found = [], False, False
    for line in Path(netlist).read_text(errors="replace").splitlines():
        words = line.split()
        if words[:2] == [".subckt", "e1_slice"] or words[:2] == [".SUBCKT", "e1_slice"]:
            inside, found = True, True
        elif inside and words[:1] and words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            kept.append(line)
    if not found or inside:
        raise measure.MeasureError(f"{netlist}: no complete e1_slice subcircuit")
    kept.append(f'.include "{ROOT / "spice/e1_slice.spice"}"')
    Path(out).write_text("\n".join(kept) + "\n")
    return out


def sampled_noise(header, netlist, weights):
    found = {}
    for event, spec in EVENTS.items():
        bench.ngspice(f"{event}.cir", event_deck(header, netlist, event, weights))
        count = len(spec["probes"])
        variances = []
        for index in range(len(probe_pairs(count))):
            raw = Path(f"{event}_{index}.raw")
            variances.append(group_variances(*read_raw(raw)))
            raw.unlink()
        found[event] = covariances(variances, count)
    return found


def main():
    header, netlist, folder, _ = bench.environment("noise")
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    bench.ngspice("capacitors.cir", capacitor_deck(header, netlist))
    capacitance = read_printed("capacitors.log", CAPACITANCES)
    bench.ngspice("followers.cir", follower_deck(header, netlist))
    slow = {name: in_band(f"follower_{name}.txt") for name in FOLLOWERS}
    sampled = sampled_noise(header, schematic_netlist(netlist), ratios(capacitance))
    found = terms(capacitance, sampled, slow, kelvin)
    total, shares = measure.rms_sum(found)

    print("noise is an estimate: sampled kT/C and OTA terms through the frame recursion's noise gains")
    for term, value in found.items():
        print(f"{term}_uvrms = {value * 1e6:.2f}")
        print(f"{term}_share = {shares[term]:.3f}")
    for event, groups in sampled.items():
        for group, covariance in groups.items():
            for (point, _), variance in zip(EVENTS[event]["probes"], np.diag(covariance)):
                label = point if isinstance(point, str) else point[0]
                print(f"sampled_{event}_{label}_{group}_uvrms = {math.sqrt(max(variance, 0.0)) * 1e6:.2f}")
    print(f"unit_pf = {capacitance['c_cu_b'] * 1e12:.4f}")
    print(f"inband_uvrms = {total * 1e6:.2f}")


if __name__ == "__main__":
    main()
