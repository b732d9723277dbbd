"""Running ngspice for the command benches, inside the folder that signoff gives each run."""

import os
import re
import subprocess
import sys
from pathlib import Path

FATAL = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|cannot open|"
                   r"unable to open|undefined parameter|too (few|many) parameters")


def environment(name):
    try:
        header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vcm = float(os.environ["SIGNOFF_VCM"])
    except KeyError as missing:
        sys.exit(f"{name}: {missing} is not set; run this bench through signoff")
    os.chdir(folder)
    return header, netlist, folder, vcm


def ngspice(deck_name, text):
    Path(deck_name).write_text(text)
    log_name = Path(deck_name).with_suffix(".log")
    with open(log_name, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_name], stdout=log, stderr=subprocess.STDOUT)
    found = FATAL.search(log_name.read_text(errors="replace"))
    if done.returncode or found:
        sys.exit(f"ngspice failed on {deck_name} (exit {done.returncode}{', ' + found[0].strip() if found else ''}); "
                 f"see {Path.cwd() / log_name}")
