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


def start(deck, text):
    """Starts ngspice on a deck in the deck's own folder, so that runs side by side keep apart."""
    deck = Path(deck)
    deck.write_text(text)
    log = open(deck.with_suffix(".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT)
    log.close()
    return process


def wait(deck, process):
    deck = Path(deck)
    code = process.wait()
    log_name = deck.with_suffix(".log")
    found = FATAL.search(log_name.read_text(errors="replace"))
    if code or found:
        sys.exit(f"ngspice failed on {deck.name} (exit {code}{', ' + found[0].strip() if found else ''}); "
                 f"see {log_name.resolve()}")


def ngspice(deck_name, text):
    wait(deck_name, start(deck_name, text))
