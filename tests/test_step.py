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


def levels_from(p0, residuals):
    """P0 to P4 of a run whose sections add the given residuals, by the ideal recursion."""
    residuals = np.asarray(residuals, dtype=float)
    frames = residuals.shape[1]
    levels = np.zeros((5, frames))
    levels[0] = p0
    stages = np.asarray(p0, dtype=float) * np.ones(frames)
    for section in range(1, 5):
        b, c = mapping.B_SECTIONS[section - 1], mapping.C_SHARED
        out = np.zeros(frames + 2)
        for frame in range(frames):
            out[frame + 2] = (stages[frame] + residuals[section - 1, frame] + (b + 2 * c) * out[frame + 1] - c * out[frame]) / (1 + b + c)
        stages = out[2:]
        levels[section] = stages
    return levels


def test_residuals_are_recovered():
    residuals = np.zeros((4, 50))
    residuals[1] = 0.4e-3
    residuals[0, :2] = [-12e-3, -18e-3]
    levels = levels_from(np.full(50, -0.2e-3), residuals)
    assert np.allclose(step.section_residuals(levels), residuals, atol=1e-12)
    assert np.allclose(step.replay(levels[0], residuals), levels[4], atol=1e-12)


def test_settled_residual_drifts_with_the_step_response():
    residuals = np.full((4, 50), 0.0)
    residuals[0] = 1e-3
    released, held, settled = step.release_split(levels_from(np.zeros(50), residuals))
    response = mapping.step_response(50) * 1e-3
    assert held == pytest.approx(np.max(np.abs(response[2:] - response[1])), rel=1e-9)
    assert 1e-3 < held < 1.2e-3
    assert released == pytest.approx(0, abs=1e-12)
    assert settled == pytest.approx([1e-3, 0, 0, 0], abs=1e-12)


def test_release_kick_is_told_from_the_settled_part_in_either_sign():
    for sign in (1, -1):
        residuals = np.zeros((4, 50))
        residuals[3] = sign * 0.5e-3
        residuals[0, :2] = sign * np.array([-13e-3, -18e-3])
        released, held, _ = step.release_split(levels_from(np.zeros(50), residuals))
        kick = np.zeros((4, 50))
        kick[0, :2] = residuals[0, :2]
        alone = step.replay(np.zeros(50), kick)
        assert released == pytest.approx(np.max(np.abs(alone[2:] - alone[1])), rel=1e-9)
        assert released > 1e-3
        assert held == pytest.approx(0.5e-3, rel=0.2)


def test_release_split_refuses_garbled_levels():
    with pytest.raises(measure.MeasureError):
        step.section_residuals(np.zeros((4, 50)))
    with pytest.raises(measure.MeasureError):
        step.release_split(np.zeros((5, 12)))


def test_section_levels_read_each_phase_end():
    time = np.linspace(0, step.frame_start(4), 400001)
    count = np.floor((time - step.FIRST_FRAME) / (8 * step.TICK)).astype(int)
    e1_out = 0.6 - 1e-3 * np.clip(count, 0, None)
    levels = step.section_levels(time, e1_out, 0.6, 3)
    assert levels.shape == (5, 3)
    assert levels[:, 2] * 1e3 == pytest.approx([10, 11, 12, 13, 14], abs=1e-6)
