"""Block runs for the model: short decks of single blocks at the corner and mismatch sample of the run."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

# ngspice settings of every block run, as in the sign-off's own runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Each block run has a count limit on its own simulation, so this only catches a hung simulator.
TIMEOUT_SECONDS = 1800


class BlockRunError(RuntimeError):
    """A block run that gave no usable figure."""


def absolute_includes(text, folder):
    """The deck with every relative .include made absolute, so that it runs from another folder."""
    def absolute(match):
        path = match.group(2).strip("\"'")
        return f"{match.group(1)}{path if os.path.isabs(path) else (folder / path).resolve()}"
    return re.sub(r"(?im)^(\.include\s+)(\S+)", absolute, text)


def compose(deck, header, netlist):
    """Title line, then the run's header and netlist, then the body of the deck."""
    title, _, body = deck.read_text().partition("\n")
    return f"{title}\n{header.rstrip()}\n.include {netlist}\n{absolute_includes(body, deck.parent)}"


def run(deck, header, netlist, folder):
    """Runs a deck in folder/STEM, where STEM is the deck's name, and returns its log."""
    deck = Path(deck)
    name = deck.stem
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "run.sp").write_text(compose(deck, header, netlist))
    print(f"blocks: {name} in {work}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                                timeout=TIMEOUT_SECONDS)
    except FileNotFoundError as error:
        raise BlockRunError(f"{name}: ngspice is missing") from error
    except subprocess.TimeoutExpired as error:
        raise BlockRunError(f"{name}: ngspice ran past {TIMEOUT_SECONDS} s") from error
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    if result.returncode != 0:
        raise BlockRunError(f"{name}: ngspice exited with {result.returncode}, see {work / 'run.log'}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise BlockRunError(f"{name}: {line.strip()}")
    return log


def read_log(folder):
    """The log of a block run that has already run in folder."""
    try:
        return (Path(folder) / "run.log").read_text()
    except OSError as error:
        raise BlockRunError(f"no log of a block run in {folder}: {error.strerror}") from error


def echoed(log, name, count):
    """The numbers of an echo line 'name = a b c', exactly count of them."""
    found = [line for line in log.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if len(found) != 1:
        raise BlockRunError(f"'{name}' is printed {len(found)} times, not once")
    fields = found[0].split("=", 1)[1].split()
    if len(fields) != count:
        raise BlockRunError(f"'{name}' has {len(fields)} values, not {count}: {found[0].strip()}")
    try:
        return [float(field) for field in fields]
    except ValueError as error:
        raise BlockRunError(f"'{name}' holds a value that is no number: {found[0].strip()}") from error
