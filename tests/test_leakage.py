import numpy as np
import pytest

import leakage
import measure
import step

VCM = 0.6


def windows(control="s2", frames=leakage.FRAMES):
    return leakage.float_windows(control, frames, step.frame_start, step.TICK)


def test_memory_floats_from_its_phase_to_the_next_frame():
    found = windows("s2")
    # s2 is closed in ticks 3 to 7 of T2, so it floats from tick 24 to tick 51 of the next frame
    assert found[0] == pytest.approx((step.frame_start(0) + 24 * step.TICK, step.frame_start(1) + 19 * step.TICK))
    assert found[1] == pytest.approx((step.frame_start(1) + 24 * step.TICK, step.frame_start(2) + 19 * step.TICK))
    assert found[-1][1] == pytest.approx(step.frame_start(leakage.FRAMES))


def test_ci4_floats_twice_a_frame():
    found = windows("ci4_3", frames=2)
    starts = [start for start, _ in found]
    expected = [step.frame_start(frame) + tick * step.TICK for frame in (0, 1) for tick in (4, 32)]
    assert starts == pytest.approx(expected)


def test_control_that_never_changes_fails():
    with pytest.raises(measure.MeasureError):
        windows("no_such_control")


def trace(shape):
    time = np.arange(0, step.frame_start(leakage.FRAMES) + step.TICK, 10e-9)
    return time, np.array([shape(instant) for instant in time])


def test_range_reads_only_the_float():
    found = windows("s1")
    start, end = found[1]

    # a dip to -80 mV inside a float and a spike to +300 mV while the switch is closed
    def plate(instant):
        if start + 2e-6 <= instant <= start + 3e-6:
            return VCM - 0.080
        if end + 1e-6 <= instant <= end + 2e-6:
            return VCM + 0.300
        return VCM + 0.020 * ((instant - start) / (end - start)) if start <= instant <= end else VCM

    time, level = trace(plate)
    other = VCM + 1e-3 * (time > start + 2.5e-6)
    low, high = leakage.plate_range(time, level, other, found)
    assert low[0] == pytest.approx(VCM - 0.080)
    assert low[1] == pytest.approx(VCM)
    assert high[0] == pytest.approx(VCM + 0.020, abs=1e-4)
    assert high[1] == pytest.approx(VCM + 1e-3)


def test_range_skips_the_opening_edge():
    found = windows("s1")
    start = found[0][0]
    time, level = trace(lambda instant: VCM - 0.5 if start <= instant < start + 20e-9 else VCM)
    low, _ = leakage.plate_range(time, level, np.full(len(time), VCM), found)
    assert low[0] == pytest.approx(VCM)


def test_short_or_garbled_run_fails():
    found = windows("s1")
    time, level = trace(lambda instant: VCM)
    cut = len(time) // 2
    with pytest.raises(measure.MeasureError):
        leakage.plate_range(time[:cut], level[:cut], level[:cut], found)
    level[cut] = np.nan
    with pytest.raises(measure.MeasureError):
        leakage.plate_range(time, level, np.full(len(time), VCM), found)
    with pytest.raises(measure.MeasureError):
        leakage.plate_range(time, level[:-1], np.full(len(time), VCM), found)


def test_swing_ends_for_signal_plates():
    found = ((VCM - 0.01, VCM), (VCM + 0.02, VCM + 0.001))
    points = leakage.ends("ci4_1", found, VCM, True)
    assert points["swing_high"] == pytest.approx((VCM + leakage.SWING, VCM + 0.001))
    points = leakage.ends("hold", found, VCM, True)
    assert points["swing_low"] == pytest.approx((VCM - leakage.SWING, VCM + leakage.SWING))
    assert set(leakage.ends("cd1_1", found, VCM, False)) == {"low", "high"}


LOG = """\
vp_cd1_1_low#branch = -4.20000e-12
vp_cd1_1_high#branch = 5.00000e-12
vp_cd2_1_low#branch = 1.00000e-12
vp_cd2_1_high#branch = -8.00000e-13
"""

LEVELS = [("cd1_1", "low"), ("cd1_1", "high"), ("cd2_1", "low"), ("cd2_1", "high")]


def test_worst_end_in_both_orders():
    worst = leakage.charges(leakage.read_currents(LOG, LEVELS))
    assert worst["cd1_1"][0] == pytest.approx(5e-12 * step.FRAME * 1e15)
    assert worst["cd1_1"][1] == "high"
    assert worst["cd2_1"][0] == pytest.approx(1e-12 * step.FRAME * 1e15)
    assert worst["cd2_1"][1] == "low"


def test_frame_charge_of_four_pa():
    worst = leakage.charges({("c3a", "low"): -4e-12, ("c3a", "high"): 1e-12})
    assert worst["c3a"] == (pytest.approx(0.25), "low")


def test_missing_or_garbled_current_fails():
    with pytest.raises(measure.MeasureError):
        leakage.read_currents(LOG, LEVELS + [("hold", "low")])
    with pytest.raises(measure.MeasureError):
        leakage.read_currents(LOG.replace("-8.00000e-13", "nan"), LEVELS)
    with pytest.raises(measure.MeasureError):
        leakage.read_currents(LOG.replace("1.00000e-12", "1.0x"), LEVELS)
