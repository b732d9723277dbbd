import numpy as np
import pytest

import mapping

SPECIFIED = {
    "cd2": [1.2280, 4.4209, 6.8646, 8.1872],
    "cd4": [6.6672, 1.8519, 1.1927, 1.0],
    "ci4": [2.3956] * 4,
    "cd1": [1.2280, 4.4209, 6.8646, 8.1872],
}


@pytest.mark.parametrize("name", sorted(SPECIFIED))
def test_capacitors_to_four_decimals(name):
    # the specified CD41 = 6.6672 is the rounded quotient of unrounded coefficients; the exact one is 6.66710
    mapped = mapping.map_capacitors()[name]
    assert np.allclose(mapped, SPECIFIED[name], rtol=0, atol=1e-4)


def test_ratios_follow_their_equations():
    mapped = mapping.map_capacitors(b=[1, 2, 3, 4], c=8)
    assert mapped["ci4"] == [2.0] * 4
    assert np.allclose(mapped["cd4"], [4, 2, 4 / 3, 1])
    product = np.array(mapped["cd2"]) * np.array(mapped["cd4"]) * np.array(mapped["ci4"])
    assert np.allclose(product, 8)


def test_corner_and_stopband():
    assert mapping.f3db() == pytest.approx(500.4, abs=0.1)
    assert mapping.stopband_db() == pytest.approx(89.3, abs=0.05)


def test_response_is_unity_at_dc_and_falls():
    assert abs(mapping.response([0.0])[0]) == pytest.approx(1.0, abs=1e-12)
    levels = mapping.magnitude_db([100, 1000, 4000])
    assert levels[0] > -0.1 and levels[1] < -40 and levels[2] < -89


def test_step_response_matches_frequency_response():
    step = mapping.step_response(400)
    assert step[-1] == pytest.approx(1.0, abs=1e-4)
    impulse = np.diff(np.concatenate(([0.0], step)))
    frequency = 500.0
    phasor = np.exp(-2j * np.pi * frequency / mapping.FRAME_RATE * np.arange(impulse.size))
    assert abs(np.sum(impulse * phasor)) == pytest.approx(abs(mapping.response([frequency])[0]), rel=1e-3)


def test_recursion_of_one_section():
    # (1 + b D + c D^2) p = u for a step, two frames by hand
    b, c = 2.0, 3.0
    p0 = 1 / (1 + b + c)
    p1 = (1 + (b + 2 * c) * p0) / (1 + b + c)
    assert mapping.section_frames([1, 1], b, c) == pytest.approx([p0, p1])
    assert mapping.section_frames([1, 1], b, c)[1] != pytest.approx(mapping.section_frames([1, 1], c, b)[1])


def test_sections_cascade():
    step = np.ones(10)
    by_hand = step
    for value in mapping.B_SECTIONS:
        by_hand = mapping.section_frames(by_hand, value, mapping.C_SHARED)
    assert mapping.filter_frames(step) == pytest.approx(by_hand)


@pytest.mark.parametrize("b, c, says", [
    ([1.2280, -4.4209, 6.8646, 8.1872], 19.613, "positive"),
    ([1.2280, 4.4209, 6.8646], 19.613, "expected 4"),
    ([1.2280, 4.4209, 6.8646, 8.1872, 1.0], 19.613, "expected 4"),
    ([1.2280, 4.4209, 6.8646, 8.1872], 0.0, "c must be positive"),
    ([1.2280, float("nan"), 6.8646, 8.1872], 19.613, "positive"),
])
def test_garbled_coefficients_raise(b, c, says):
    with pytest.raises(mapping.MappingError, match=says):
        mapping.map_capacitors(b, c)


def test_command_line_fails_on_bad_input(capsys):
    assert mapping.main(["--b", "1", "2", "3", "--c", "19.613"]) == 2
    assert "expected 4" in capsys.readouterr().err
    assert mapping.main([]) == 0
    assert '"f3db_hz": 500.37' in capsys.readouterr().out
