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


def test_split_known_drift_and_gain():
    ideal = mapping.step_response(48)
    drift = 0.001 * (1 - np.exp(-np.arange(48) / 10))
    upward = drift + 0.2 * ideal * 0.99
    downward = drift - 0.2 * ideal * 0.99
    found_drift, proportional = step.split(upward, downward, 0.2, ideal)
    assert np.allclose(found_drift, drift, atol=1e-12)
    assert np.allclose(proportional, -0.01 * ideal, atol=1e-12)


def test_split_catches_swapped_runs_and_wrong_amplitude():
    ideal = mapping.step_response(48)
    _, proportional = step.split(-0.2 * ideal, 0.2 * ideal, 0.2, ideal)
    assert np.max(np.abs(proportional)) > 1.5
    _, proportional = step.split(0.2 * ideal, -0.2 * ideal, 0.1, ideal)
    assert np.max(np.abs(proportional)) > 0.9


def test_split_refuses_missing_samples_and_no_amplitude():
    ideal = mapping.step_response(48)
    with pytest.raises(measure.MeasureError):
        step.split(0.2 * ideal[:47], -0.2 * ideal, 0.2, ideal)
    with pytest.raises(measure.MeasureError):
        step.split([], [], 0.2, [])
    with pytest.raises(measure.MeasureError):
        step.split(0.2 * ideal, -0.2 * ideal, 0.0, ideal)


def test_pair_figures_from_waveforms():
    time, up, supply = waveform(0.2)
    _, down, _ = waveform(-0.2)
    result, table = step.pair_figures((time, up + 0.002 * (time > step.read_instant(step.STEP_FRAME - 1) + step.TICK), supply),
                                      (time, down + 0.002 * (time > step.read_instant(step.STEP_FRAME - 1) + step.TICK), supply), 0.6, 0.2)
    assert result["drift_mv"] == pytest.approx(2.0, abs=1e-6)
    assert result["proportional_pct"] == pytest.approx(0, abs=1e-6)
    assert result["error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert result["negative_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert table.shape == (48, 5)


def test_pair_figures_worst_of_each_direction():
    time, up, supply = waveform(0.2)
    _, down, _ = waveform(-0.2)
    later = time > step.read_instant(step.STEP_FRAME - 1) + step.TICK
    result = step.pair_figures((time, up + 0.004 * later, supply), (time, down + 0.002 * later, supply), 0.6, 0.2)[0]
    assert result["error_pct"] == pytest.approx(2.0, abs=1e-6)
    assert result["negative_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert result["drift_mv"] == pytest.approx(3.0, abs=1e-6)
    assert result["proportional_pct"] == pytest.approx(0.5, abs=1e-6)
    result = step.pair_figures((time, up + 0.002 * later, supply), (time, down + 0.004 * later, supply), 0.6, 0.2)[0]
    assert result["error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert result["negative_error_pct"] == pytest.approx(2.0, abs=1e-6)
    assert result["proportional_pct"] == pytest.approx(0.5, abs=1e-6)


def test_e1_levels_read_t4_against_the_frame_before():
    time = np.linspace(0, step.STOP_TIME, 400001)
    frames = np.floor((time - step.FIRST_FRAME) / step.FRAME).astype(int)
    # E1 sits 0.1 V below vcm from the step frame on, and 0.5 V above it in T of every frame
    in_t = (time - step.FIRST_FRAME) % step.FRAME < 8 * step.TICK
    e1_out = 0.6 - 0.1 * (frames >= step.STEP_FRAME) + 0.5 * in_t
    levels = step.e1_levels(time, e1_out, 0.6)
    assert levels.shape == (48,)
    assert np.allclose(levels, 0.1, atol=1e-9)
    with pytest.raises(measure.MeasureError):
        step.e1_levels(time[:1000], e1_out[:1000], 0.6)
