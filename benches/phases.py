"""The controls of each tick, as the sequencer makes them, and the biquad's bench wiring.

CONTROLS is in the order of the biquad's control ports, which is the sequencer's output vector
from its most significant bit down.
"""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TICK = 1.5625e-6
TICKS = 8
PHASES = ("T", "T1", "T2", "T3", "T4")

CONTROLS = ("e2_comp", "hold", "ci4_4", "ci4_3", "ci4_2", "ci4_1", "s4", "s3", "s2", "s1", "c3a", "e3_rst", "e4_rst", "e2_rst",
            "cin_vin", "cin_vcm", "cin_sum", "c1_rst")

RESET = frozenset({"c1_rst", "cin_sum", "cin_vcm", "e2_rst", "e4_rst", "e3_rst", "c3a", "s1", "s2", "s3", "s4",
                   "ci4_1", "ci4_2", "ci4_3", "ci4_4"})
ZEROED = frozenset({"ci4_1", "ci4_2", "ci4_3", "ci4_4"})


def controls(phase, tick, clearing=False):
    """The set of controls that are high during a tick of a phase. In the two frames that follow
    reset (clearing) C1 stays shorted."""
    if phase not in PHASES or not 0 <= tick < TICKS:
        raise ValueError(f"no tick {tick} of phase {phase}")
    on = set()
    early, settle = tick in (1, 2), tick >= 3
    if phase == "T":
        on |= {"cin_sum"} if tick >= 1 else set()
        on |= {"c3a"} | ZEROED if 1 <= tick <= 3 else set()
        on |= {"c1_rst", "cin_vcm"} if 1 <= tick <= 4 else set()
        on |= {"cin_vin"} if tick >= 6 else set()
        on |= {"e3_rst"} if early else set()
    else:
        section = PHASES.index(phase)
        on |= {f"s{section}", f"ci4_{section}"} if settle else set()
        on |= {"c3a"} if phase == "T4" and settle else set()
        on |= {"hold"} if phase == "T4" and tick >= 5 else set()
        on |= {"e2_comp"} if tick == TICKS - 1 else set()
    on |= {"e2_rst", "e4_rst"} if early else set()
    on |= {"c1_rst"} if clearing else set()
    return frozenset(on)


def includes(netlist):
    return [f'.include "{netlist}"', f'.include "{ROOT / "spice/core.spice"}"', f'.include "{ROOT / "spice/biquad.spice"}"']


def static_controls(on):
    """Sources holding each control port at a rail."""
    return [f"v{name} {name}_c 0 {{{'vdd' if name in on else 0}}}" for name in CONTROLS]


def sequence_controls(steps, edge=2e-9):
    """PWL sources for a list of (start time, set of controls that are high) with real edges."""
    lines = []
    for name in CONTROLS:
        points, level = ["0", "0" if name not in steps[0][1] else "{vdd}"], name in steps[0][1]
        for start, on in steps[1:]:
            if (name in on) != level:
                level = name in on
                points += [f"{start:.9g}", "{vdd}" if not level else "0", f"{start + edge:.9g}", "{vdd}" if level else "0"]
        if len(points) == 2:
            lines.append(f"v{name} {name}_c 0 {points[1]}")
        else:
            lines.append(f"v{name} {name}_c 0 pwl({' '.join(points)})")
    return lines


PROBES = ("e1_sum", "e2_sum", "e2_out", "e3_sum", "e3_out", "e4_sum", "e4_out")


def biquad_instance(amp_out="e1_amp_out", out="e1_out"):
    nodes = ["vdd", "0", "vcm", "vin", amp_out, out, "vout", *PROBES, *(f"{name}_c" for name in CONTROLS)]
    return "xbiquad " + " ".join(nodes) + " biquad"
