import math

import numpy as np
import pytest

import ktc_opening
import measure
import noise


def write_density(path, values):
    frequency = np.logspace(3, 6, len(values))
    path.write_text("\n".join(f"{f:.6e} {v:.6e}" for f, v in zip(frequency, values)) + "\n")


def test_switch_resistance_from_a_flat_density(tmp_path):
    # 1 kOhm at 300 K: 4.07 nV/rtHz
    density = math.sqrt(4 * noise.BOLTZMANN * 300 * 1e3)
    write_density(tmp_path / "flat.txt", [density] * 31)
    assert ktc_opening.switch_resistance(tmp_path / "flat.txt", 300) == pytest.approx(1e3)
    assert ktc_opening.switch_resistance(tmp_path / "flat.txt", 600) == pytest.approx(500)


def test_switch_resistance_fails_on_a_bad_density(tmp_path):
    density = math.sqrt(4 * noise.BOLTZMANN * 300 * 1e3)
    write_density(tmp_path / "sloped.txt", list(np.linspace(density, 2 * density, 31)))
    with pytest.raises(measure.MeasureError, match="not flat"):
        ktc_opening.switch_resistance(tmp_path / "sloped.txt", 300)
    write_density(tmp_path / "zero.txt", [0.0] * 31)
    with pytest.raises(measure.MeasureError):
        ktc_opening.switch_resistance(tmp_path / "zero.txt", 300)
    (tmp_path / "garbled.txt").write_text("1e3 abc\n")
    with pytest.raises(measure.MeasureError):
        ktc_opening.switch_resistance(tmp_path / "garbled.txt", 300)
    with pytest.raises(measure.MeasureError):
        ktc_opening.switch_resistance(tmp_path / "absent.txt", 300)


def test_frozen_spread_of_known_steps():
    # the plate sits at 0.6 V - d for each opening, with d of rms 50 uV exactly, and ramps in between
    parts = ktc_opening.timing(1e-9)
    instants = ktc_opening.sample_instants(parts, 40)
    steps = np.resize([50e-6, -50e-6], 40)
    time = np.concatenate([[0.0], np.sort(np.concatenate([instants - 1e-10, instants + 1e-10])), [instants[-1] + 1e-9]])
    plate = np.concatenate([[0.6], np.repeat(0.6 - steps, 2), [0.6]])
    spread = ktc_opening.frozen_spread(time, plate, 0.6, instants)
    assert spread == pytest.approx(50e-6 * math.sqrt(40 / 39))
    # twice the steps read twice the spread
    assert ktc_opening.frozen_spread(time, 0.6 + 2 * (plate - 0.6), 0.6, instants) == pytest.approx(2 * spread)


def test_frozen_spread_fails_without_noise_or_openings():
    parts = ktc_opening.timing(1e-9)
    instants = ktc_opening.sample_instants(parts, 40)
    time = np.linspace(0, instants[-1] + 1e-9, 1000)
    with pytest.raises(measure.MeasureError, match="does not vary"):
        ktc_opening.frozen_spread(time, np.full(1000, 0.6), 0.6, instants)
    with pytest.raises(measure.MeasureError, match="too few"):
        ktc_opening.frozen_spread(time, np.full(1000, 0.6), 0.6, instants[:5])
    # a run that stops before the last opening
    with pytest.raises(measure.MeasureError, match="outside"):
        ktc_opening.frozen_spread(time[:500], np.full(500, 0.6), 0.6, instants)


def test_each_sample_falls_after_the_opening_and_before_the_clear():
    parts = ktc_opening.timing(1e-9)
    first = ktc_opening.sample_instants(parts, 1)[0]
    close = parts["clear"] + parts["edge"] + parts["gap"]
    opened = close + parts["edge"] + parts["closed"] + parts["edge"]
    assert opened < first < parts["period"] - parts["edge"]
    deck = ktc_opening.transient_deck("header.spice", "cells.spice", parts, 1e-3, 10)
    assert "trrandom(2 5e-11 0 0.001 0)" in deck
    assert f"tran 5e-11 {10 * parts['period']:.6g}" in deck
