"""The sequencer's self-checking bench and its reset test in Icarus, run as one command bench."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# figure, bench module, line that shows how much it ran, least count of that line
BENCHES = (
    ("failures", "sequencer_bench", "ticks_checked", 500),
    ("unknown_outputs", "sequencer_reset", "samples", 300),
)


class BenchError(Exception):
    pass


def parse(text, name):
    """The count that a bench prints once as 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\b", line)]
    if not lines:
        raise BenchError(f"the bench printed no '{name} = N' line")
    if len(lines) > 1:
        raise BenchError(f"the bench printed {len(lines)} lines for {name}")
    found = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not found:
        raise BenchError(f"garbled line from the bench: '{lines[0]}'")
    return int(found[1])


def run(module, rtl, folder):
    compiled = folder / f"{module}.vvp"
    compiled.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(compiled), str(rtl), str(ROOT / "rtl/bench" / f"{module}.sv")],
                          capture_output=True, text=True)
    if done.returncode or "sorry:" in done.stderr or not compiled.exists():
        raise BenchError(f"iverilog failed on {module} (exit {done.returncode}):\n{done.stdout}{done.stderr}")

    done = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, cwd=folder)
    (folder / f"{module}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"vvp failed on {module} (exit {done.returncode}):\n{done.stdout}{done.stderr}")
    if "$finish called" not in done.stdout + done.stderr:
        raise BenchError(f"{module} did not reach its end:\n{done.stdout}{done.stderr}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl/sequencer.sv")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic"))
    options = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"logic: {tool} is not installed")
    if not options.rtl.is_file():
        sys.exit(f"logic: no sequencer at {options.rtl}")
    options.out.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for figure, module, extent, least in BENCHES:
            text = run(module, options.rtl.resolve(), options.out.resolve())
            ran = parse(text, extent)
            if ran < least:
                raise BenchError(f"{module} ran only {ran} of its {extent}, at least {least} expected")
            figures[figure] = parse(text, figure)
            for line in text.splitlines():
                if line.startswith(("failure:", "unknown:")):
                    print(line, file=sys.stderr)
    except BenchError as error:
        sys.exit(f"logic: {error}")

    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
