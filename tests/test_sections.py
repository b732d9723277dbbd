import numpy as np
import pytest

import mapping
import measure
import phases
import sections
import step

VCM = 0.6


def run(e1_level=lambda frame, phase, tick: 0.0, e4_level=lambda frame, phase, tick: 0.0, frames=sections.FRAMES):
    """E1's and E4's outputs, held at a level set for each tick of each phase of each frame."""
    time = np.arange(0, step.frame_start(frames + 1), step.TICK / 50)
    ticks = np.floor((time - step.FIRST_FRAME) / step.TICK).astype(int)
    frame, within = np.divmod(ticks, step.TICKS_PER_FRAME)
    phase, tick = np.divmod(within, phases.TICKS)
    e1 = np.array([e1_level(*key) for key in zip(frame, phase, tick)])
    e4 = np.array([e4_level(*key) for key in zip(frame, phase, tick)])
    return time, VCM + e1, VCM + e4


def test_quiet_filter_has_no_offset():
    result = sections.figures(*run(), VCM)
    assert result["dc_offset_frame2_mv"] == pytest.approx(0, abs=1e-9)
    assert result["residual3_frame2_mv"] == pytest.approx(0, abs=1e-9)


def test_own_offset_of_e1_cancels():
    result = sections.figures(*run(lambda *key: 0.002), VCM)
    assert result["p0_frame2_mv"] == pytest.approx(-2)
    assert result["zero_frame2_mv"] == pytest.approx(-2)
    assert result["dc_offset_frame2_mv"] == pytest.approx(0, abs=1e-9)


def test_charge_left_in_section_one():
    # E1 ends T1 of frame 2 1 mV low and starts T2 back at vcm
    dip = lambda frame, phase, tick: -0.001 if (frame, phase) == (2, 1) and tick >= 5 else 0.0
    result = sections.figures(*run(dip), VCM)
    b1 = mapping.B_SECTIONS[0]
    assert result["residual1_frame2_mv"] == pytest.approx(-(1 + b1))
    assert result["kick1_frame2_mv"] == pytest.approx(1)
    assert result["dc_offset_frame2_mv"] == pytest.approx(b1)


def test_e4_away_from_its_zero_in_section_two():
    step_up = lambda frame, phase, tick: 0.001 if (frame, phase) == (2, 2) and tick >= 5 else 0.0
    result = sections.figures(*run(e4_level=step_up), VCM)
    ci4 = mapping.map_capacitors()["ci4"][0]
    assert result["residual2_frame2_mv"] == pytest.approx(ci4)
    assert result["dc_offset_frame2_mv"] == pytest.approx(-ci4)


def test_short_or_garbled_run_fails():
    time, e1, e4 = run(frames=1)
    with pytest.raises(measure.MeasureError):
        sections.figures(time, e1, e4, VCM)
    time, e1, e4 = run()
    e1[len(e1) // 2:] = np.nan
    with pytest.raises(measure.MeasureError):
        sections.figures(time, e1, e4, VCM)
