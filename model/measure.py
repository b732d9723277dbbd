"""Figures taken from ngspice waveforms: frame samples, step error, offset and frame-averaged current."""

import math

import numpy as np

FRAME = 62.5e-6


class MeasureError(ValueError):
    pass


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file, which repeats the time before every vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read simulator output {path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns and several rows, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds values that are not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [table[:, 2 * k + 1] for k in range(columns)]


def sample(time, values, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError(f"sample instants {instants.min():.6g} s to {instants.max():.6g} s lie outside the run "
                           f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    return np.interp(instants, time, values)


def step_error_pct(outputs, before, amplitude, ideal_step):
    """Worst deviation of (output - pre-step output) from amplitude * ideal step, in % of the step."""
    outputs, ideal_step = np.asarray(outputs, dtype=float), np.asarray(ideal_step, dtype=float)
    if outputs.shape != ideal_step.shape or outputs.size == 0:
        raise MeasureError(f"{outputs.size} output samples against {ideal_step.size} ideal ones")
    if amplitude == 0:
        raise MeasureError("the step has no amplitude")
    deviation = (outputs - before) - amplitude * ideal_step
    return float(np.max(np.abs(deviation)) / abs(amplitude) * 100)


def frame_average(time, values, start, frames, frame=FRAME):
    """Mean over whole frames from start, by the trapezoid rule."""
    if frames < 1 or frames != int(frames):
        raise MeasureError(f"average over {frames} frames: needs a whole number, at least one")
    stop = start + frames * frame
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"average window {start:.6g} s to {stop:.6g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, values)
    return float(np.trapezoid(levels, points) / (stop - start))


def rms_sum(terms):
    """Root of the sum of squares of uncorrelated noise terms, with each term's share of the total power."""
    terms = dict(terms)
    if not terms:
        raise MeasureError("no noise terms")
    for name, value in terms.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise MeasureError(f"noise term {name} is {value!r}, not a finite rms value")
    power = sum(value**2 for value in terms.values())
    total = math.sqrt(power)
    shares = {name: (value**2 / power if power else 0.0) for name, value in terms.items()}
    return total, shares


def loop_gain(voltage_ratio, current_ratio):
    """Middlebrook's combination of the voltage and current injection ratios, exact for one loop.

    voltage_ratio is -v(amplifier side) / v(network side) with a series source between them,
    current_ratio is i(into the amplifier side) / i(into the network side) with a shunt source.
    """
    tv, ti = np.asarray(voltage_ratio, dtype=complex), np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, loop):
    """Least phase margin over every unity crossing of the loop gain, in degrees."""
    frequency, loop = np.asarray(frequency, dtype=float), np.asarray(loop, dtype=complex)
    if frequency.size < 2 or frequency.shape != loop.shape or not np.all(np.isfinite(loop)):
        raise MeasureError("loop gain needs matching, finite frequency and gain vectors")
    start = np.degrees(np.angle(loop[0]))
    if not -150 < start < 60:
        raise MeasureError(f"the loop gain's phase at the lowest frequency is {start:.0f} deg, so the loop is not "
                           "negative feedback there")
    level = np.log(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    margins = []
    for k in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[k] / (level[k] - level[k + 1])
        margins.append(180 + phase[k] + share * (phase[k + 1] - phase[k]))
    if not margins:
        raise MeasureError("the loop gain never crosses unity in the swept range")
    return float(min(margins)), len(margins)


def settling_time(time, values, start, final, band):
    """Time from start until the waveform last leaves final +- band."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if band <= 0:
        raise MeasureError("the settling band must be positive")
    after = time >= start
    if not np.any(after):
        raise MeasureError("the waveform ends before the start of settling")
    outside = after & (np.abs(values - final) > band)
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(time) - 1:
        raise MeasureError("the waveform is still outside the band at its end")
    return float(time[last + 1] - start)
