import math
from pathlib import Path
import struct

import numpy as np
import pytest

import mapping
import measure
import noise
import noise_model
import phases


@pytest.fixture(scope="module")
def gains():
    return noise_model.Gains()


def test_recursion_without_noise_is_the_ideal_filter():
    assert noise_model.run(60, {"signal": np.ones(60)}) == pytest.approx(mapping.step_response(60), abs=1e-12)


def test_white_output_noise_keeps_its_share_of_the_band():
    # unshaped white noise keeps (500 - 10) / 8000 of its power in the band
    assert noise_model.power_gain("output") == pytest.approx(490 / 8000, rel=0.02)


def test_shared_reference_against_separate_ones():
    # one sample shared by the four CI4_i reaches the output 1.71 times in rms, four separate ones 0.99 times
    shared = noise_model.power_gain("reference")
    separate = sum(noise_model.power_gain(("ci4", section)) for section in range(1, 5))
    assert math.sqrt(shared) == pytest.approx(1.71, rel=0.01)
    assert math.sqrt(separate) == pytest.approx(0.99, rel=0.01)
    assert noise_model.power_gain([("ci4", section) for section in range(1, 5)]) == pytest.approx(shared)


def test_offset_gains():
    # a constant error in CI4's reference charges each of the four sections with CI4 times it
    assert noise_model.offset_gain("reference") == pytest.approx(-4 * 2.3956, rel=1e-3)
    assert noise_model.offset_gain("ci4") == pytest.approx(-4 * 2.3956, rel=1e-3)
    assert noise_model.offset_gain("input") == pytest.approx(-1.0, rel=1e-6)
    assert noise_model.offset_gain("cd2") == pytest.approx(0.0, abs=1e-9)
    assert noise_model.offset_gain("e2") == pytest.approx(0.0, abs=1e-9)


def test_second_difference_memory_of_section_one_dominates():
    gains = [noise_model.power_gain(("cd4", section)) for section in range(1, 5)]
    assert gains[0] == max(gains) and gains[0] > 10 * gains[3]


def test_correlated_samples_add_with_their_sign(gains):
    one = gains.power([[1.0]], [("cd4", 1)])
    other = gains.power([[1.0]], [("c1", 1)])
    same = gains.power(np.ones((2, 2)), [("cd4", 1), ("c1", 1)])
    opposite = gains.power(np.array([[1.0, -1.0], [-1.0, 1.0]]), [("cd4", 1), ("c1", 1)])
    assert same + opposite == pytest.approx(2 * (one + other))
    assert same != pytest.approx(opposite, rel=0.05)
    assert same == pytest.approx(noise_model.power_gain([("cd4", 1), ("c1", 1)]), rel=1e-9)


def test_unknown_point_fails(gains):
    with pytest.raises(KeyError):
        noise_model.power_gain(("cd3", 1))
    with pytest.raises(KeyError):
        gains.power([[1.0]], [("cd1", 5)])
    with pytest.raises(ValueError):
        gains.power(np.eye(2), [("cd1", 1)])


def test_covariance_from_variances_of_sums_and_differences():
    # probes a and b with var 4 and 9 and covariance 3: var(a - b) = 4 + 9 - 6
    runs = [{"e1": 4.0}, {"e1": 9.0}, {"e1": 7.0}]
    assert noise.covariances(runs, 2)["e1"] == pytest.approx(np.array([[4.0, 3.0], [3.0, 9.0]]))
    swapped = [{"e1": 9.0}, {"e1": 4.0}, {"e1": 7.0}]
    assert noise.covariances(swapped, 2)["e1"] == pytest.approx(np.array([[9.0, 3.0], [3.0, 4.0]]))
    with pytest.raises(measure.MeasureError):
        noise.covariances(runs[:2], 2)


def test_probe_expression():
    assert noise.expression_of("a.b - c") == "v(a.b) - v(c)"
    assert noise.expression_of("held + e1_out - e1_sum") == "v(held) + v(e1_out) - v(e1_sum)"
    assert noise.expression_of("2.5*a - 0.5*b + c") == "2.5*v(a) - 0.5*v(b) + v(c)"


def test_weights_of_the_summing_node():
    capacitance = dict(CAPACITANCE, c_ci_b=1.5e-12, c_cd1_b3=3e-12)
    weights = noise.ratios(capacitance)
    assert weights["ci4"] == pytest.approx(2.0) and weights["cd1_3"] == pytest.approx(4.0) and weights["cin"] == 1.0
    probe = dict(noise.EVENTS["t3"]["probes"])[("c1", 3)].format(**weights)
    assert noise.expression_of(probe) == ("2*v(xbiquad.xe1.ci4_top3) - 2*v(e4_out) - 4*v(xbiquad.xe1.bottom3)"
                                          " + 4*v(xbiquad.xe1.top3)")


def raw_file(path, names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(names)}d", *row) for row in rows)
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body)


DEVICES = ["frequency", "onoise_spectrum", "onoise_n.xbiquad.xe1.xamp.xm1.nsg13_lv_nmos",
           "onoise_n.xbiquad.xe1.xamp.xm1.nsg13_lv_nmos_flicker", "onoise_n.xbiquad.xcore.xe4.xm1.nsg13_lv_nmos",
           "onoise_n.xbiquad.xcore.xe4.xr1.nr1", "onoise_n.xbiquad.xcore.xe4.xr1.nr1_body 1/f noise",
           "onoise_n.xbiquad.xe1.xcd1_sum1.xm1.nsg13_lv_nmos"]


def test_group_variances_of_a_known_spectrum(tmp_path):
    # flat 1 uV/rtHz from E1's pair over 1 kHz to 1 MHz gives 1e-12 * 999e3 V^2; E4 has two devices at 2 and 1 uV/rtHz
    frequency = np.linspace(1e3, 1e6, 50)
    rows = [[f, 9, 1e-6, 5e-6, 2e-6, 1e-6, 7e-6, 3e-6] for f in frequency]
    raw_file(tmp_path / "a.raw", DEVICES, rows)
    groups = {"e1": ".xe1.xamp.", "e4": ".xcore.xe4."}
    found = noise.group_variances(*noise.read_raw(tmp_path / "a.raw"), groups)
    assert found["e1"] == pytest.approx(1e-12 * 999e3)
    assert found["e4"] == pytest.approx(5e-12 * 999e3)


def test_missing_or_garbled_simulator_output(tmp_path):
    (tmp_path / "capacitors.log").write_text("c_cu_b = 7.5e-13\nc_hold = garbled\n")
    with pytest.raises(measure.MeasureError, match="c_hold"):
        noise.read_printed(tmp_path / "capacitors.log", ["c_cu_b", "c_hold"])
    (tmp_path / "noise.txt").write_text("1 2 3\n")
    with pytest.raises(measure.MeasureError):
        noise.read_two(tmp_path / "noise.txt")
    with pytest.raises(measure.MeasureError):
        noise.read_two(tmp_path / "absent.txt")
    with pytest.raises(measure.MeasureError):
        noise.read_raw(tmp_path / "absent.raw")
    rows = [[f, 1, 1e-6, 0, 1e-6, 0, 0, 0] for f in np.linspace(1e3, 1e6, 20)]
    raw_file(tmp_path / "short.raw", DEVICES, rows)
    (tmp_path / "short.raw").write_bytes((tmp_path / "short.raw").read_bytes()[:-8])
    with pytest.raises(measure.MeasureError, match="bytes"):
        noise.read_raw(tmp_path / "short.raw")
    raw_file(tmp_path / "nan.raw", DEVICES, [[f, float("nan"), 0, 0, 0, 0, 0, 0] for f in np.linspace(1e3, 1e6, 20)])
    with pytest.raises(measure.MeasureError, match="finite"):
        noise.read_raw(tmp_path / "nan.raw")
    # a group with no device at all is a broken netlist, never a quiet amplifier
    raw_file(tmp_path / "few.raw", DEVICES, rows)
    with pytest.raises(measure.MeasureError, match="e5"):
        noise.group_variances(*noise.read_raw(tmp_path / "few.raw"), {"e1": ".xe1.xamp.", "e5": ".xcore.xe5."})


CAPACITANCE = {"c_cu_b": 0.75e-12, "c_c4_b": 2.5e-12, "c_ci_b": 1.8e-12, "c_hold": 1e-12,
               **{f"c_{name}_b{i}": 1e-12 for name in ("cd1", "cd2", "cd4") for i in range(1, 5)}}


def test_ktc_terms_follow_temperature_and_capacitance(gains):
    cold = noise.terms(CAPACITANCE, {}, {}, 300, gains)
    hot = noise.terms(CAPACITANCE, {}, {}, 600, gains)
    assert hot["ktc_cd4"] == pytest.approx(math.sqrt(2) * cold["ktc_cd4"])
    # CD4 and the E4 unit it opens against scaled together
    bigger = dict(CAPACITANCE, c_c4_b=10e-12, **{f"c_cd4_b{i}": 4e-12 for i in range(1, 5)})
    assert noise.terms(bigger, {}, {}, 300, gains)["ktc_cd4"] == pytest.approx(cold["ktc_cd4"] / 2)
    # E4's reset in T is one sample for all four sections
    variance = noise.BOLTZMANN * 300 / 2.5e-12
    assert cold["ktc_shared_e4_reset"] == pytest.approx(math.sqrt(variance * noise_model.power_gain("reference")), rel=1e-3)


def test_series_capacitance_of_an_opening():
    kt = noise.BOLTZMANN * 300
    # equal capacitors freeze half of kT/C across the plate, a held node all of it
    assert noise.frozen_plate_variance(300, 1e-12, 1e-12) == pytest.approx(kt / 2e-12)
    assert noise.frozen_plate_variance(300, 1e-12, math.inf) == pytest.approx(kt / 1e-12)
    assert noise.frozen_plate_variance(300, 1e-12, 1e-6) == pytest.approx(kt / 1e-12, rel=1e-5)
    # 1 pF against 3 pF keeps 3/4 of kT/C; the same pair swapped keeps 1/4 of kT/(3 pF)
    assert noise.frozen_plate_variance(300, 1e-12, 3e-12) == pytest.approx(0.75 * kt / 1e-12)
    assert noise.frozen_plate_variance(300, 3e-12, 1e-12) == pytest.approx(0.25 * kt / 3e-12)
    assert noise.frozen_charge_variance(300, 1e-12, 3e-12) == pytest.approx(kt * 0.75e-12)
    for plate, node in ((0.0, 1e-12), (1e-12, -1e-12), (1e-12, float("nan")), (math.inf, 1e-12)):
        with pytest.raises(measure.MeasureError):
            noise.frozen_charge_variance(300, plate, node)


def test_memory_and_summing_node_share_an_opening(gains):
    # CD1_1 = C1 = 0.75 pF: 0.375 pF in series, q on the memory and -q on C1
    capacitance = dict(CAPACITANCE, c_cd1_b1=0.75e-12)
    found = dict((term, (variance, effects)) for term, variance, effects in noise.openings(capacitance, 300, 1))
    variance, effects = found["ktc_cd1"]
    assert variance == pytest.approx(noise.BOLTZMANN * 300 * 0.375e-12)
    assert effects == [(("cd1", 1), pytest.approx(-1 / 0.75e-12)), (("c1", 1), pytest.approx(1 / 0.75e-12))]
    # the two shares cancel part of each other in band
    per_volt = variance / 0.75e-12**2
    together = gains.power(per_volt * np.array([[1.0, -1.0], [-1.0, 1.0]]), [("cd1", 1), ("c1", 1)])
    assert together < per_volt * gains.power([[1.0]], [("cd1", 1)])
    # CI4_1 opens against C1 + CD1_1 = 1.5 pF, whose two capacitors share the opposite charge equally
    variance, effects = found["ktc_ci4_phase"]
    assert variance == pytest.approx(noise.BOLTZMANN * 300 * 1.8e-12 * 1.5e-12 / 3.3e-12)
    assert effects == [(("cd1", 1), pytest.approx(1 / 1.5e-12)), (("c1", 1), pytest.approx(1 / 1.5e-12))]
    # E2 and E4 clear what C2 and C4 keep: only the memory moves
    variance, effects = found["ktc_cd4"]
    assert variance == pytest.approx(noise.BOLTZMANN * 300 * 1e-12 * 2.5e-12 / 3.5e-12)
    assert [point for point, _ in effects] == [("cd4", 1)]


def test_charge_left_on_c1_after_the_hold_is_lost():
    for section, kept in ((3, 1.0), (4, 0.0)):
        found = dict((term, effects) for term, _, effects in noise.openings(CAPACITANCE, 300, section))
        assert dict(found["ktc_cd1"])[("c1", section)] == pytest.approx(kept / 0.75e-12)
        assert dict(found["ktc_ci4_phase"])[("c1", section)] == pytest.approx(kept / 1.75e-12)
        assert dict(found["ktc_ci4_phase"])[("cd1", section)] == pytest.approx(1 / 1.75e-12)


def test_opening_terms_through_the_model(gains):
    found = noise.terms(CAPACITANCE, {}, {}, 300, gains)
    kt = noise.BOLTZMANN * 300
    expected = 0.0
    for section in range(1, 5):
        kept = 1.0 if section < 4 else 0.0
        coefficients = np.array([-1 / 1e-12, kept / 0.75e-12])
        expected += kt * 1e-12 * 0.75e-12 / 1.75e-12 * gains.power(np.outer(coefficients, coefficients),
                                                                     [("cd1", section), ("c1", section)])
    assert found["ktc_cd1"] == pytest.approx(math.sqrt(expected))
    missing = dict(CAPACITANCE)
    del missing["c_cd1_b3"]
    with pytest.raises(KeyError):
        noise.terms(missing, {}, {}, 300, gains)


def test_sampled_terms_through_their_points(gains):
    # 10 uV rms on C1 at the end of T4 alone, then with the held output moving the opposite way
    alone = {"t4": {"e1": np.diag([1e-10, 0, 0, 0, 0])}}
    found = noise.terms(CAPACITANCE, alone, {}, 300, gains)
    assert found["ota_e1"] == pytest.approx(math.sqrt(1e-10 * noise_model.power_gain(("c1", 4))))
    matrix = np.zeros((5, 5))
    matrix[0, 0] = matrix[4, 4] = 1e-10
    matrix[0, 4] = matrix[4, 0] = 1e-10
    # C1 and the held output moving together cancel in the frame that reads them
    both = noise.terms(CAPACITANCE, {"t4": {"e1": matrix}}, {}, 300, gains)
    expected = 1e-10 * noise_model.power_gain([("c1", 4), "output"])
    assert both["ota_e1"] == pytest.approx(math.sqrt(expected), rel=1e-6)
    assert both["ota_e1"] < found["ota_e1"]


def test_slow_noise_reaches_the_output_directly(gains):
    found = noise.terms(CAPACITANCE, {}, {"e5": 10e-6}, 300, gains)
    assert found["ota_e5"] == pytest.approx(10e-6)


def test_event_with_an_unknown_control_fails(monkeypatch):
    monkeypatch.setitem(noise.EVENTS, "t_azero", dict(noise.EVENTS["t_azero"], on={"c1_rst", "ci4_9"}))
    with pytest.raises(measure.MeasureError, match="ci4_9"):
        noise.event_deck("header.spice", "cells.spice", "t_azero", noise.ratios(CAPACITANCE))


def test_auto_zero_state_closes_every_ci4():
    deck = noise.event_deck("header.spice", "cells.spice", "t_azero", noise.ratios(CAPACITANCE))
    for section in range(1, 5):
        assert f"vci4_{section} ci4_{section}_c 0 {{vdd}}" in deck


def test_covariance_that_is_not_positive_fails(gains):
    broken = {"t1": {"e2": np.diag([-1e-10, 0.0, 0.0, 0.0])}}
    with pytest.raises(measure.MeasureError, match="ota_e2"):
        noise.terms(CAPACITANCE, broken, {}, 300, gains)


def test_schematic_netlist_replaces_the_extracted_slice(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota_e1 a b\nXM1 a b\n.ends\n.subckt e1_slice vdd vss\nX0 vdd vss flat\n.ends\n"
                       ".subckt core a\n.ends core\n")
    text = Path(noise.schematic_netlist(netlist, tmp_path / "out.spice")).read_text()
    assert "X0 vdd vss flat" not in text and ".subckt ota_e1 a b" in text and ".subckt core a" in text
    assert text.strip().endswith('spice/e1_slice.spice"')


def test_schematic_netlist_without_the_slice_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota_e1 a b\n.ends\n")
    with pytest.raises(measure.MeasureError, match="e1_slice"):
        noise.schematic_netlist(netlist, tmp_path / "out.spice")
    netlist.write_text(".subckt e1_slice a b\nX0 a b flat\n")
    with pytest.raises(measure.MeasureError, match="e1_slice"):
        noise.schematic_netlist(netlist, tmp_path / "out.spice")


def test_each_section_is_sampled_with_e2s_extra_compensation():
    for section in range(1, 5):
        on = noise.EVENTS[f"t{section}"]["on"]
        assert "e2_comp" in on and f"s{section}" in on
        assert on == phases.controls(f"T{section}", phases.TICKS - 1)
    assert "e2_comp" not in noise.EVENTS["t_azero"]["on"] | noise.EVENTS["t_input"]["on"]
