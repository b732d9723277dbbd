import numpy as np
import pytest

import mapping
import measure
import step


def waveform(amplitude, shift=0, vcm=0.6, current=55e-6):
    time = np.linspace(0, step.STOP_TIME, 200001)
    frames = np.floor((time - step.FIRST_FRAME) / step.FRAME).astype(int)
    response = np.concatenate((np.zeros(step.STEP_FRAME + shift), mapping.step_response(60)))
    # a frame's output appears at the end of its T4 and holds for one frame
    held = np.where(frames - 1 >= 0, response[np.clip(frames - 1, 0, None)], 0.0)
    return time, vcm + amplitude * held, -current * np.ones_like(time)


def test_ideal_output_has_no_error():
    time, vout, supply = waveform(0.2)
    result, measured, ideal = step.figures(time, vout, supply, 0.6, 0.2)
    assert result["error_pct"] == pytest.approx(0, abs=1e-6)
    assert result["offset_mv"] == pytest.approx(0, abs=1e-6)
    assert result["idd_ua"] == pytest.approx(55)


def test_one_frame_late_is_caught():
    time, vout, supply = waveform(0.2, shift=1)
    assert step.figures(time, vout, supply, 0.6, 0.2)[0]["error_pct"] > 5


def test_half_gain_and_inverted_output_are_caught():
    time, vout, supply = waveform(0.1)
    assert step.figures(time, vout, supply, 0.6, 0.2)[0]["error_pct"] > 40
    time, vout, supply = waveform(-0.2)
    assert step.figures(time, vout, supply, 0.6, 0.2)[0]["error_pct"] > 200


def test_offset_and_drift():
    time, vout, supply = waveform(0.0, vcm=0.6)
    result = step.figures(time, vout + 0.003, supply, 0.6, 0.0)[0]
    assert result["offset_mv"] == pytest.approx(3.0)
    assert result["drift_mv"] == pytest.approx(0, abs=1e-9)
    assert "error_pct" not in result


def test_short_run_fails():
    time, vout, supply = waveform(0.2)
    keep = time < step.STOP_TIME / 2
    with pytest.raises(measure.MeasureError):
        step.figures(time[keep], vout[keep], supply[keep], 0.6, 0.2)
