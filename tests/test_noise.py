import math

import numpy as np
import pytest

import mapping
import measure
import noise
import noise_model


def test_recursion_without_noise_is_the_ideal_filter():
    steps = np.ones(60)
    assert noise_model.run(60, {"input": steps}) == pytest.approx(mapping.step_response(60), abs=1e-12)


def test_white_output_noise_keeps_its_share_of_the_band():
    # unshaped white noise keeps (500 - 10) / 8000 of its power in the band
    assert noise_model.power_gain("output") == pytest.approx(490 / 8000, rel=0.02)


def test_offset_gains():
    # CI4 reset to vcm charges each of the four sections with CI4 times the offset
    assert noise_model.offset_gain("ci4") == pytest.approx(4 * 2.3956, rel=1e-3)
    assert noise_model.offset_gain("input") == pytest.approx(1.0, rel=1e-6)
    assert noise_model.offset_gain("cd2") == pytest.approx(0.0, abs=1e-9)
    assert noise_model.offset_gain("e2") == pytest.approx(0.0, abs=1e-9)


def test_second_difference_memory_of_section_one_dominates():
    gains = [noise_model.power_gain("cd4", section) for section in range(1, 5)]
    assert gains[0] == max(gains) and gains[0] > 10 * gains[3]


def test_sampled_closed_loop_noise():
    # one pole at beta * GBW: S / beta^2 * pi / 2 * beta * GBW
    assert noise.sampled(1e-15, 1e6, 0.5) == pytest.approx(1e-15 * 4 * math.pi / 2 * 0.5e6)
    assert noise.sampled(1e-15, 2e6, 1.0) == pytest.approx(2 * noise.sampled(1e-15, 1e6, 1.0))


CAPACITANCE = {"c_cu_b": 0.75e-12, "c_c4_b": 2.5e-12, "c_ci_b": 1.8e-12, "c_hold": 1e-12,
               **{f"c_{name}_b{i}": 1e-12 for name in ("cd1", "cd2", "cd4") for i in range(1, 5)}}
QUIET = {name: (0.0, 0.0, 1e6) for name in noise.AMPLIFIERS}


def test_ktc_terms_follow_temperature_and_capacitance():
    cold = noise.terms(CAPACITANCE, QUIET, 300)
    hot = noise.terms(CAPACITANCE, QUIET, 600)
    assert hot["ktc_cd4"] == pytest.approx(math.sqrt(2) * cold["ktc_cd4"])
    bigger = dict(CAPACITANCE, **{f"c_cd4_b{i}": 4e-12 for i in range(1, 5)})
    assert noise.terms(bigger, QUIET, 300)["ktc_cd4"] == pytest.approx(cold["ktc_cd4"] / 2)
    assert cold["ota_e1"] == 0.0


def test_slow_e1_noise_reaches_the_output_like_its_offset():
    slow = dict(QUIET, e1=(0.0, 10e-6, 1e6))
    assert noise.terms(CAPACITANCE, slow, 300)["ota_e1"] == pytest.approx(10e-6 * 4 * 2.3956, rel=1e-3)


def test_missing_or_garbled_simulator_output(tmp_path):
    (tmp_path / "capacitors.log").write_text("c_cu_b = 7.5e-13\nc_hold = garbled\n")
    with pytest.raises(measure.MeasureError, match="c_hold"):
        noise.read_printed(tmp_path / "capacitors.log", ["c_cu_b", "c_hold"])
    (tmp_path / "noise.txt").write_text("1 2 3\n")
    with pytest.raises(measure.MeasureError):
        noise.read_two(tmp_path / "noise.txt")
    with pytest.raises(measure.MeasureError):
        noise.read_two(tmp_path / "absent.txt")
