import numpy as np
import pytest

import measure
import phases
import settle

TICK = phases.TICK


def run(phase, shape, step=0.26, before=0.6, points=20001):
    """E1's output over the last phase of a run: flat before the settling start, then before + shape."""
    stop = settle.schedule(phase)[1]
    end = stop - settle.EXTRA_TICKS * TICK
    start = end - (phases.TICKS - (6 if phase == "T" else 3)) * TICK
    time = np.linspace(stop - (phases.TICKS + settle.EXTRA_TICKS) * TICK, stop, points)
    after = np.clip(time - start, 0, None)
    return time, before + step * shape(after) * (time >= start), stop


def test_single_pole_known_answer():
    tau = 0.4e-6
    time, out, stop = run("T1", lambda t: 1 - np.exp(-t / tau))
    seconds, step, tail, slope, held, against_end = settle.settling(time, out, stop, "T1")
    assert held == pytest.approx(seconds, rel=0.01)
    assert seconds == pytest.approx(tau * np.log(1000), rel=0.01)
    assert against_end == pytest.approx(seconds, rel=0.01)
    assert step == pytest.approx(0.26, rel=1e-4)
    assert abs(tail) < 1e-6 and abs(slope) < 1


def test_step_sign_is_kept():
    tau = 0.4e-6
    time, out, stop = run("T4", lambda t: 1 - np.exp(-t / tau), step=-0.3)
    seconds, step, *_ = settle.settling(time, out, stop, "T4")
    assert step == pytest.approx(-0.3, rel=1e-4)
    assert seconds == pytest.approx(tau * np.log(1000), rel=0.01)


def test_slow_tail_hidden_by_the_end_of_the_phase():
    # 2% of the step in a 2.5 us tail takes 7.5 us to come within 0.1%, and the end of the phase hides it
    fast, slow = 0.3e-6, 2.5e-6
    time, out, stop = run("T2", lambda t: 1 - 0.98 * np.exp(-t / fast) - 0.02 * np.exp(-t / slow))
    seconds, step, tail, slope, held, against_end = settle.settling(time, out, stop, "T2")
    assert against_end < 6e-6
    assert seconds == pytest.approx(slow * np.log(20), rel=0.05)
    assert tail == pytest.approx(0.02 * 0.26 * np.exp(-5 * TICK / slow), rel=0.2)


def test_leakage_ramp_is_not_settling():
    tau, ramp = 0.2e-6, -0.18e3
    time, out, stop = run("T", lambda t: 1 - np.exp(-t / tau))
    out = out + ramp * (time - time[0])
    seconds, step, tail, slope, held, _ = settle.settling(time, out, stop, "T")
    assert seconds == pytest.approx(tau * np.log(1000), rel=0.05)
    assert held > 10e-6
    assert slope == pytest.approx(ramp, rel=1e-3)


def test_output_without_final_value_fails():
    time, out, stop = run("T3", lambda t: 1 - np.exp(-t / 8e-6))
    with pytest.raises(measure.MeasureError, match="no final value"):
        settle.settling(time, out, stop, "T3")


def test_missing_step_fails():
    time, out, stop = run("T1", lambda t: 0 * t)
    with pytest.raises(measure.MeasureError, match="steps by only"):
        settle.settling(time, out, stop, "T1")


def test_short_run_fails():
    time, out, stop = run("T1", lambda t: 1 - np.exp(-t / 0.4e-6))
    keep = time < stop - settle.EXTRA_TICKS * TICK
    with pytest.raises(measure.MeasureError):
        settle.settling(time[keep], out[keep], stop, "T1")


def test_garbled_output_fails(tmp_path):
    (tmp_path / "settle.txt").write_text("0 0.6\n1e-9 garbled\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "settle.txt", 1)


def test_schedule_holds_the_last_tick():
    steps, stop = settle.schedule("T1")
    last_start, last_controls = steps[-1]
    assert last_controls == phases.controls("T1", phases.TICKS - 1)
    assert stop == pytest.approx(last_start + (1 + settle.EXTRA_TICKS) * TICK)
