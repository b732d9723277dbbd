import math

import numpy as np
import pytest

import mapping
import measure


def write_table(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def test_read_wrdata(tmp_path):
    time = np.linspace(0, 1e-3, 11)
    write_table(tmp_path / "run.txt", time, 2 * time, -time)
    read_time, (first, second) = measure.read_wrdata(tmp_path / "run.txt", 2)
    assert read_time == pytest.approx(time)
    assert first == pytest.approx(2 * time) and second == pytest.approx(-time)


@pytest.mark.parametrize("content", ["", "garbled output\n1 2 3 4\n", "0 1 0 2\n", "0 1 0 2\n1 nan 1 3\n",
                                     "0 1 0 2 5\n1 1 1 2 5\n", "1 1 1 1\n0 1 0 1\n"])
def test_read_wrdata_refuses_bad_output(tmp_path, content):
    (tmp_path / "run.txt").write_text(content)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "run.txt", 2)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt", 1)


def test_sample_outside_run():
    with pytest.raises(measure.MeasureError):
        measure.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [1.5])
    assert measure.sample(np.array([0.0, 1.0]), np.array([0.0, 2.0]), [0.25])[0] == pytest.approx(0.5)


IDEAL = mapping.step_response(48)


def test_step_error_zero_for_the_ideal_response():
    assert measure.step_error_pct(0.6 + 0.2 * IDEAL, 0.6, 0.2, IDEAL) == pytest.approx(0, abs=1e-9)


def test_step_error_catches_gain_sign_and_shift():
    assert measure.step_error_pct(0.6 + 0.4 * IDEAL, 0.6, 0.2, IDEAL) == pytest.approx(100 * IDEAL.max())
    assert measure.step_error_pct(0.6 - 0.2 * IDEAL, 0.6, 0.2, IDEAL) == pytest.approx(200 * IDEAL.max())
    shifted = np.concatenate(([0.0], IDEAL[:-1]))
    assert measure.step_error_pct(0.6 + 0.2 * shifted, 0.6, 0.2, IDEAL) > 5
    offset = 0.6 + 0.2 * IDEAL + 0.004
    assert measure.step_error_pct(offset, 0.6, 0.2, IDEAL) == pytest.approx(2.0)


def test_step_error_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct(IDEAL[:47], 0, 0.2, IDEAL)
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct(IDEAL, 0, 0.0, IDEAL)


def test_frame_average():
    time = np.linspace(0, 4 * measure.FRAME, 4001)
    square = np.where((time % measure.FRAME) < measure.FRAME / 4, 100e-6, 20e-6)
    assert measure.frame_average(time, square, 0, 3) == pytest.approx(40e-6, rel=1e-3)
    assert measure.frame_average(time, 3 * np.ones_like(time), measure.FRAME, 2) == pytest.approx(3)
    with pytest.raises(measure.MeasureError):
        measure.frame_average(time, square, 0, 2.5)
    with pytest.raises(measure.MeasureError):
        measure.frame_average(time, square, measure.FRAME, 4)


def test_rms_sum():
    total, shares = measure.rms_sum({"ktc": 3.0, "ota": 4.0})
    assert total == pytest.approx(5.0)
    assert shares == pytest.approx({"ktc": 0.36, "ota": 0.64})
    for bad in ({}, {"ota": -1.0}, {"ota": float("nan")}, {"ota": "12"}):
        with pytest.raises(measure.MeasureError):
            measure.rms_sum(bad)


def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_loop_gain_from_both_injections():
    # amplifier: transconductance g into its own admittance, network admittance at the break
    frequency = np.logspace(2, 9, 300)
    s = 2j * np.pi * frequency
    g, amplifier, network = 1e-3, 1e-6 + s * 2e-12, 1e-7 + s * 5e-12
    voltage_ratio = (g + network) / amplifier
    current_ratio = (amplifier + g) / network
    assert measure.loop_gain(voltage_ratio, current_ratio) == pytest.approx(g / (amplifier + network))
    assert measure.loop_gain(voltage_ratio, current_ratio) != pytest.approx(-g / (amplifier + network))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(1, 9, 4000)
    loop = two_pole(frequency, 1000, 1e3, 1e6)
    crossing = frequency[np.argmin(abs(abs(loop) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6))
    margin, crossings = measure.phase_margin(frequency, loop)
    assert crossings == 1
    assert margin == pytest.approx(expected, abs=0.2)
    assert margin == pytest.approx(51.8, abs=0.5)


def test_phase_margin_takes_the_least_crossing_in_either_order():
    frequency = np.logspace(1, 9, 6000)
    s = 2j * np.pi * frequency
    for low_q, high_q in ((5.0, 0.7), (0.7, 5.0)):
        loop = 30 / (1 + s / (2 * np.pi * 1e3)) * (1 + 0j)
        peak = 1 / (1 + s / (2 * np.pi * 2e5 * low_q) + (s / (2 * np.pi * 2e5)) ** 2)
        notch = 1 / (1 + s / (2 * np.pi * 3e6 * high_q) + (s / (2 * np.pi * 3e6)) ** 2)
        margins = []
        for shape in (peak, notch, peak * notch):
            try:
                margins.append(measure.phase_margin(frequency, loop * shape)[0])
            except measure.MeasureError:
                margins.append(None)
        margin, crossings = measure.phase_margin(frequency, loop * peak * notch)
        level = np.abs(loop * peak * notch)
        assert crossings == np.count_nonzero(np.diff(np.sign(np.log(level))))
        assert margin <= min(value for value in margins if value is not None) + 1e-9


def test_phase_margin_of_an_integrating_loop():
    frequency = np.logspace(3, 9, 3000)
    s = 2j * np.pi * frequency
    loop = 2 * np.pi * 1e6 / s / (1 + s / (2 * np.pi * 2e6))
    crossing = np.sqrt((-4 + np.sqrt(32)) / 2) * 1e6  # |loop| = 1 solved by hand
    assert measure.phase_margin(frequency, loop)[0] == pytest.approx(90 - np.degrees(np.arctan(crossing / 2e6)), abs=0.2)


def test_phase_margin_refuses_bad_loops():
    frequency = np.logspace(1, 9, 100)
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.phase_margin(frequency, 0.5 * np.ones(100, dtype=complex))
    with pytest.raises(measure.MeasureError, match="not negative feedback"):
        measure.phase_margin(frequency, -two_pole(frequency, 1000, 1e3, 1e6))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency[:50], two_pole(frequency, 1000, 1e3, 1e6))


def test_settling_time_of_an_exponential():
    tau = 0.5e-6
    time = np.linspace(0, 10e-6, 200001)
    start = 1e-6
    wave = np.where(time < start, 0.0, 0.3 * (1 - np.exp(-(time - start) / tau)))
    seconds = measure.settling_time(time, wave, start, 0.3, 0.3e-3)
    assert seconds == pytest.approx(tau * math.log(1000), rel=1e-3)
    assert measure.settling_time(time, -wave, start, -0.3, 0.3e-3) == pytest.approx(seconds)


def test_settling_time_refuses_an_unsettled_wave():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, time, 0, 0.0, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, time, 2e-6, 0.0, 1e-3)
