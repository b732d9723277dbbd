"""Charge that each floating plate loses in one frame, judged over the range it covers.

A short transient of the whole filter (reset, then the first frames of the step) gives each
summing-side plate's lowest and highest level while its switch is open, and the level of the
switch's other side at those instants. Each off switch is then held at both ends in an operating
point, and the larger current times one frame is the charge lost. The CI4 plates follow E4's
output and the hold node follows the signal, so they are also held at the ends of the swing,
which a few frames after reset do not reach.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import measure  # noqa: E402
import phases  # noqa: E402
import step  # noqa: E402

FRAMES = 3
SWING = 0.4

# the plate settles from its bus switch's opening within tens of ns; the drivers add a few ns more
GUARD = 0.1e-6

SLICE, CORE = "xdut.xbiquad.xe1.", "xdut.xbiquad.xcore."


def plates():
    """Name, plate node, node on the switch's other side, switch cell, control, follows the signal."""
    found = []
    cd1_cells = ("tgate_sum1", "tgate_sum2", "tgate_sum3", "tgate_sum")
    for section in range(1, 5):
        found.append((f"cd1_{section}", f"{SLICE}top{section}", "xdut.e1_sum", cd1_cells[section - 1], f"s{section}", False))
    for section in range(1, 5):
        found.append((f"cd2_{section}", f"{CORE}e2_top{section}", "xdut.e2_sum", "tgate_sum", f"s{section}", False))
    for section in range(1, 5):
        found.append((f"cd4_{section}", f"{CORE}e4_top{section}", "xdut.e4_sum", "tgate_small", f"s{section}", False))
    found.append(("c3a", f"{CORE}c3a_top", "xdut.e3_sum", "tgate_small", "c3a", False))
    for section in range(1, 5):
        found.append((f"ci4_{section}", f"{SLICE}ci4_top{section}", "xdut.e1_sum", "tgate_ci4", f"ci4_{section}", True))
    found.append(("hold", f"{CORE}held", "xdut.e3_out", "th", "hold", True))
    return found


PLATES = plates()

# switch cells whose leakage replicas sit on the summing side and sink into their own vss port
REPLICATED = ("tgate_sum", "tgate_sum1", "tgate_sum2", "tgate_sum3", "tgate_small")


def float_windows(control, frames, frame_start, tick):
    """(start, end) of every stretch from frame 0 on in which a control is low.

    A stretch starts at the tick that opens the switch and ends at the tick that closes it again.
    One still open after the last frame ends at that frame's end. Reset holds its own controls into
    frame 0, so a stretch counts only from a switch that opens after it.
    """
    states = [control in phases.controls(phases.PHASES[index // phases.TICKS], index % phases.TICKS)
              for index in range(phases.TICKS * len(phases.PHASES))]
    if all(states) or not any(states):
        raise measure.MeasureError(f"control {control} never opens or never closes")
    ticks = phases.TICKS * len(phases.PHASES)
    windows, start = [], None
    for frame in range(frames):
        for index in range(ticks):
            instant = frame_start(frame) + index * tick
            if states[index] and start is not None:
                windows.append((start, instant))
                start = None
            elif not states[index] and start is None and states[index - 1] and (frame, index) != (0, 0):
                start = instant
    if start is not None:
        windows.append((start, frame_start(frames)))
    return windows


def plate_range(time, plate, other, windows, guard=GUARD):
    """Lowest and highest level of a plate inside its windows, each with the other side's level then."""
    time, plate, other = (np.asarray(values, dtype=float) for values in (time, plate, other))
    if not (len(time) == len(plate) == len(other)) or len(time) < 2:
        raise measure.MeasureError("plate and time columns differ in length or hold no run")
    if not (np.all(np.isfinite(plate)) and np.all(np.isfinite(other))):
        raise measure.MeasureError("a plate or its switch's other side holds values that are not finite")
    inside = np.zeros(len(time), dtype=bool)
    for start, end in windows:
        if end > time[-1] or start < time[0]:
            raise measure.MeasureError(f"the run ({time[0]:.3g} s to {time[-1]:.3g} s) does not cover the float "
                                       f"from {start:.4g} s to {end:.4g} s")
        inside |= (time >= start + guard) & (time <= end)
    if not inside.any():
        raise measure.MeasureError("no time point lies inside a float")
    indices = np.flatnonzero(inside)
    low, high = indices[np.argmin(plate[indices])], indices[np.argmax(plate[indices])]
    return (plate[low], other[low]), (plate[high], other[high])


def ends(name, found, vcm, follows):
    """Plate and other-side levels at which a plate is judged."""
    points = {"low": found[0], "high": found[1]}
    if follows and name == "hold":
        points.update({"swing_low": (vcm - SWING, vcm + SWING), "swing_high": (vcm + SWING, vcm - SWING)})
    elif follows:
        points.update({"swing_low": (vcm - SWING, found[0][1]), "swing_high": (vcm + SWING, found[1][1])})
    return points


def hold_deck(header, netlist, levels):
    """Operating point of every off switch, its plate and other side held by sources."""
    lines = ["memory and hold-node leakage at the ends of each plate's range",
             f'.include "{header}"', f'.include "{netlist}"',
             "* 1 fA of abstol is the tightest at which the operating point converges at ss_cold",
             ".options abstol=1e-15 reltol=1e-6",
             "vdd vdd 0 {vdd}"]
    cells = {name: cell for name, _, _, cell, _, _ in PLATES}
    for (name, end), (plate, other) in levels.items():
        key = f"{name}_{end}"
        if cells[name] == "th":
            lines.append(f"x{key} o_{key} p_{key} 0 vdd vdd 0 th")
        elif cells[name] in REPLICATED:
            lines.append(f"x{key} p_{key} o_{key} 0 vdd vdd 0 0 {cells[name]}")
        else:
            lines.append(f"x{key} p_{key} o_{key} 0 vdd vdd 0 {cells[name]}")
        lines += [f"vp_{key} p_{key} 0 {plate:.6f}", f"vo_{key} o_{key} 0 {other:.6f}"]
    lines += [".control", "op"]
    lines += [f"print vp_{name}_{end}#branch" for name, end in levels]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


BRANCH = re.compile(r"^\s*vp_(\S+)#branch\s*=\s*(\S+)\s*$", re.MULTILINE)


def read_currents(text, levels):
    """Current that each source takes from its plate, from the deck's log."""
    found = {}
    for key, value in BRANCH.findall(text):
        try:
            found[key] = float(value)
        except ValueError:
            raise measure.MeasureError(f"current of {key} reads '{value}'") from None
    currents = {}
    for name, end in levels:
        key = f"{name}_{end}"
        if key not in found or not np.isfinite(found[key]):
            raise measure.MeasureError(f"no current printed for plate {name} at its {end} end")
        currents[(name, end)] = found[key]
    return currents


def charges(currents, frame=step.FRAME):
    """Charge lost in one frame at each plate's worse end, in fC, and that end."""
    worst = {}
    for (name, end), current in currents.items():
        charge = abs(current) * frame * 1e15
        if name not in worst or charge > worst[name][0]:
            worst[name] = (charge, end)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="charge lost by every floating plate over its range")
    parser.add_argument("--amplitude", type=float, default=0.2, help="input step of the transient, in volts")
    arguments = parser.parse_args(argv)
    header, netlist, _, vcm = bench.environment("leakage")
    step.prepare(".")

    nodes = [node for _, plate, other, *_ in PLATES for node in (plate, other)]
    nodes = list(dict.fromkeys(nodes))
    stop = step.frame_start(FRAMES) + step.TICK
    text = step.deck(header, netlist, arguments.amplitude, saved=[f"v({node})" for node in nodes], output="plates.txt")
    text = re.sub(r"tran 0.2u \S+ uic", f"tran 0.2u {stop:.9g} uic", text)
    Path("plates.txt").unlink(missing_ok=True)
    bench.ngspice("plates.cir", text)

    levels = {}
    try:
        time, columns = measure.read_wrdata("plates.txt", len(nodes))
        column = dict(zip(nodes, columns))
        for name, plate, other, _, control, follows in PLATES:
            windows = float_windows(control, FRAMES, step.frame_start, step.TICK)
            found = plate_range(time, column[plate], column[other], windows)
            for end, point in ends(name, found, vcm, follows).items():
                levels[(name, end)] = point
    except measure.MeasureError as error:
        sys.exit(f"leakage: {error}")

    Path("hold.log").unlink(missing_ok=True)
    bench.ngspice("hold.cir", hold_deck(header, netlist, levels))
    try:
        currents = read_currents(Path("hold.log").read_text(errors="replace"), levels)
    except measure.MeasureError as error:
        sys.exit(f"leakage: {error}")
    worst = charges(currents)

    print("plate     end         plate mV   other mV   current pA")
    for (name, end), (plate, other) in levels.items():
        print(f"{name:9} {end:11} {(plate - vcm) * 1e3:+9.1f} {(other - vcm) * 1e3:+10.1f} {currents[(name, end)] * 1e12:+12.2f}")
    print("plate     lost fC  at")
    for name, (charge, end) in worst.items():
        print(f"{name:9} {charge:7.3f}  {end}")
    print(f"q_lost_fc = {max(charge for charge, _ in worst.values()):.4f}")


if __name__ == "__main__":
    main()
