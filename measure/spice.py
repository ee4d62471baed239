"""Running ngspice on the project's decks from a command bench."""

import os
import re
import subprocess

from .bench_io import RecordError

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def corner_deck(deck, folder, name, extra="", base=None):
    """Copy `deck` into the run folder behind signoff's header and cells.

    Relative includes are made absolute (against `base`, by default the
    deck's folder), because the copy no longer sits beside the files that
    it names. `extra` lines go after the cells.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RecordError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    with open(deck) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise RecordError(f"{deck} is empty")
    base = os.path.abspath(base or os.path.dirname(deck))
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if match:
            line = f".include {os.path.join(base, match.group(1))}"
        body.append(line)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join([lines[0], f".include {header}", f".include {netlist}", extra] + body) + "\n")
    return path


def run(deck, folder):
    """Run one deck in batch mode; any error line or exit status fails."""
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = deck.rsplit(".", 1)[0] + ".log"
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {result.returncode}"
        raise RecordError(f"ngspice failed on {os.path.basename(deck)}: {first}")
    return result.stdout
