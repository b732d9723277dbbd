import os
import shutil
import subprocess
import sys

import pytest

import logic
from conftest import ROOT

SCRIPT = ROOT / "benches/logic.py"


def bench(tmp_path, rtl=None, path=None):
    command = [sys.executable, str(SCRIPT), "--out", str(tmp_path / "run")]
    if rtl is not None:
        command += ["--rtl", str(rtl)]
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = path
    return subprocess.run(command, capture_output=True, text=True, env=environment)


def figures(done):
    assert done.returncode == 0, done.stderr
    return dict(line.split(" = ") for line in done.stdout.splitlines())


def changed_sequencer(tmp_path, old, new):
    text = (ROOT / "rtl/sequencer.sv").read_text()
    assert text.count(old) == 1
    copy = tmp_path / "sequencer.sv"
    copy.write_text(text.replace(old, new))
    return copy


@pytest.fixture(scope="module")
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")


def test_parse_known_counts():
    assert logic.parse("ticks_checked = 535\nfailures = 0\n", "failures") == 0
    assert logic.parse("failure: table at frame 0, T1 tick 3, e4_rst 1 for 0\nfailures = 3\n", "failures") == 3
    assert logic.parse("samples = 327\nunknown_outputs = 12\n", "unknown_outputs") == 12


@pytest.mark.parametrize("text", ["ticks_checked = 535\n", "failures = three\n", "failures = -1\n", "failures = 2.0\n",
                                  "failures: 0\n", "failures = 0\nfailures = 0\n", "failures =\n", ""])
def test_parse_rejects_missing_or_garbled_lines(text):
    with pytest.raises(logic.BenchError):
        logic.parse(text, "failures")


def test_real_sequencer_passes(icarus, tmp_path):
    assert figures(bench(tmp_path)) == {"failures": "0", "unknown_outputs": "0"}


def test_planted_fault_is_counted(icarus, tmp_path):
    copy = tmp_path / "project"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl/sequencer.sv", copy / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/e4_reset_overlap.patch")], cwd=copy, check=True)
    done = bench(tmp_path, copy / "rtl/sequencer.sv")
    assert int(figures(done)["failures"]) > 0
    assert "overlap at frame 0, T1 tick 3, e4_rst with s1" in done.stderr


def test_vcm_left_on_with_vin_is_counted(icarus, tmp_path):
    rtl = changed_sequencer(tmp_path, "c[CIN_VCM]  = input_phase && t >= 3'd1 && t <= 3'd4;",
                            "c[CIN_VCM]  = input_phase && t >= 3'd1 && t <= 3'd6;")
    done = bench(tmp_path, rtl)
    assert int(figures(done)["failures"]) > 0
    assert "plate at frame 0, T tick 6" in done.stderr


def test_one_clearing_frame_is_counted(icarus, tmp_path):
    done = bench(tmp_path, changed_sequencer(tmp_path, "clearing <= 2'd2;", "clearing <= 2'd1;"))
    assert int(figures(done)["failures"]) > 0
    assert "clearing at frame 1, T tick 5" in done.stderr


def test_synchronous_reset_is_counted(icarus, tmp_path):
    done = bench(tmp_path, changed_sequencer(tmp_path, "posedge clk or negedge rst_n", "posedge clk"))
    assert int(figures(done)["failures"]) > 0
    assert "reset at once" in done.stderr


def test_unreset_register_gives_unknown_outputs(icarus, tmp_path):
    done = bench(tmp_path, changed_sequencer(tmp_path, "clearing <= 2'd2;", ""))
    assert int(figures(done)["unknown_outputs"]) > 0


def test_missing_icarus_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    done = bench(tmp_path, path=str(empty))
    assert done.returncode != 0 and "iverilog is not installed" in done.stderr
    assert "failures" not in done.stdout


def test_compile_error_fails(icarus, tmp_path):
    done = bench(tmp_path, changed_sequencer(tmp_path, "endmodule", ""))
    assert done.returncode != 0 and "iverilog failed" in done.stderr
    assert done.stdout == ""


def test_missing_sequencer_fails(icarus, tmp_path):
    done = bench(tmp_path, tmp_path / "none.sv")
    assert done.returncode != 0 and done.stdout == ""
