import shutil
import subprocess

import pytest

import phases
from conftest import ROOT


def bits(on):
    return "".join("1" if name in on else "0" for name in phases.CONTROLS)


@pytest.fixture(scope="module")
def dump(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    folder = tmp_path_factory.mktemp("sequencer")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "dump.vvp"), str(ROOT / "rtl/sequencer.sv"),
                    str(ROOT / "tests/cases/sequencer_dump.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(folder / "dump.vvp")], check=True, capture_output=True, text=True)
    return [line.split() for line in done.stdout.splitlines() if line.startswith(("reset", "tick"))]


def test_reset_state(dump):
    assert dump[0] == ["reset", bits(phases.RESET)]


def test_every_tick_matches_the_sequencer(dump):
    expected = []
    phase, tick, clearing = 0, 2, 2
    for _ in range(90):
        clearing -= 1 if clearing and phase == 0 and tick == 1 else 0
        expected.append(bits(phases.controls(phases.PHASES[phase], tick, clearing > 0)))
        tick += 1
        if tick == phases.TICKS:
            tick, phase = 0, (phase + 1) % len(phases.PHASES)
    assert [word for kind, word in dump[1:]] == expected


def test_c1_stays_shorted_for_two_frames_after_reset(dump):
    words = [word for kind, word in dump[1:]]
    c1 = phases.CONTROLS.index("c1_rst")
    frame = phases.TICKS * len(phases.PHASES)

    # the dump starts at tick 2 of T, and the clearing ends at tick 1 of the T two frames on
    cleared = 2 * frame - 1
    assert all(word[c1] == "1" for word in words[:cleared])
    assert words[cleared + 4][c1] == "0"
    for index in range(cleared, len(words)):
        count = index + 2
        phase = phases.PHASES[(count // phases.TICKS) % len(phases.PHASES)]
        assert words[index] == bits(phases.controls(phase, count % phases.TICKS))


def test_a_changed_tick_is_seen():
    assert bits(phases.controls("T4", 5)) != bits(phases.controls("T4", 4))
    with pytest.raises(ValueError):
        phases.controls("T5", 1)


def test_no_plate_is_tied_to_two_nodes():
    for phase in phases.PHASES:
        for tick in range(phases.TICKS):
            on = phases.controls(phase, tick)
            assert not {"cin_vcm", "cin_vin"} <= on
    assert not {"cin_vcm", "cin_vin"} <= phases.RESET


def test_auto_zeroed_plates_open_while_e1_is_shorted():
    for tick in range(1, phases.TICKS):
        on, before = phases.controls("T", tick), phases.controls("T", tick - 1)
        for plate in phases.ZEROED:
            if plate in before and plate not in on:
                assert "c1_rst" in on and "cin_vcm" in on
        if "c1_rst" in before and "c1_rst" not in on:
            assert "cin_vin" not in on


def test_each_ci4_serves_its_own_section():
    for section in range(1, 5):
        on = phases.controls(f"T{section}", 5)
        assert on & phases.ZEROED == {f"ci4_{section}"}


def test_e2_compensation_only_in_the_last_tick_of_each_section():
    for phase in phases.PHASES:
        for tick in range(phases.TICKS):
            on = phases.controls(phase, tick)
            assert ("e2_comp" in on) == (phase != "T" and tick == phases.TICKS - 1), (phase, tick)
            if "e2_comp" in on:
                assert f"s{phases.PHASES.index(phase)}" in on and "e2_rst" not in on
    assert "e2_comp" not in phases.RESET
