"""Runs outside CI"""

import re
import shlex
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import results
from .results import rows_of

CONFIGS = ("signoff/hipsi.limits.toml", "signoff/hipsi.toml")


@dataclass
class Run:
    name: str
    command: list
    out: Path
    cores: int = 1
    returncode: int | None = None
    minutes: float = 0.0
    text: str = field(default="", repr=False)

    @property
    def log(self):
        return self.out.parent / f"{self.out.name}.log"


def signoff_sim(config, bench, corner, out, at=(), samples=None, cores=1):
    """A signoff sim command line for one bench at one corner, in its own folder."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out), "-j", str(cores)]
    for setting in at:
        command += ["--at", setting]
    if samples is not None:
        command += ["--samples", str(samples)]
    return command


def run_all(runs, cores, label):
    """Runs at most cores simulations at once and prints one line as each run ends."""
    if cores < 1:
        raise ValueError(f"{label}: at least one core is needed, not {cores}")
    waiting, running, finished = list(runs), [], []
    print(f"{label}: {len(waiting)} runs on at most {cores} cores", flush=True)
    while waiting or running:
        # start what fits
        while waiting and sum(run.cores for run, _, _ in running) + min(waiting[0].cores, cores) <= cores:
            run = waiting.pop(0)
            run.cores = min(run.cores, cores)
            run.out.parent.mkdir(parents=True, exist_ok=True)
            handle = run.log.open("w")
            handle.write(shlex.join(run.command) + "\n")
            handle.flush()
            try:
                process = subprocess.Popen(run.command, stdout=handle, stderr=subprocess.STDOUT)
            except OSError as error:
                handle.write(f"error: {run.command[0]} could not start: {error.strerror}\n")
                handle.close()
                run.returncode, run.text = 127, run.log.read_text()
                finished.append(run)
                print(f"{label}: {len(finished)}/{len(runs)} {run.name} could not start: {error.strerror}", flush=True)
                continue
            running.append((run, process, time.monotonic()))
        time.sleep(2)

        # collect what ended
        for entry in list(running):
            run, process, start = entry
            if process.poll() is None:
                continue
            running.remove(entry)
            run.returncode = process.returncode
            run.minutes = (time.monotonic() - start) / 60
            run.text = run.log.read_text(errors="replace")
            finished.append(run)
            print(f"{label}: {len(finished)}/{len(runs)} {run.name} exit {run.returncode} after {run.minutes:.1f} min, "
                  f"log {run.log}", flush=True)
    return finished


def header(title, command, facts):
    """The opening lines of a results document: what made it and what was run."""
    return [f"# {title}", "", f"This document was written by `{command}`.", "", " ".join(facts), ""]


def netlists(runs, extracted=None):
    """Where a set of runs' figures came from, as signoff's values.csv and its summary line name it.

    signoff's values.csv calls a run's netlist schematic while any cell in it is, so the benches that hold a
    drawn cell, and so simulate its extraction, are named apart.
    """
    extracted = results.extracted_benches() if extracted is None else extracted
    kinds, summaries, held = set(), [], {}
    for run in runs:
        path = run.out / "spec" / "values.csv"
        if path.exists():
            kinds.update(netlist for figures in results.read_values(path).values() for _, _, netlist in figures)
        for folder in sorted((run.out / "spec").glob("*/")):
            for cell in extracted.get(folder.name, []):
                held.setdefault(cell, set()).add(folder.name)
        summary = re.search(r"Not a sign-off\. ([^;]+);", run.text)
        if summary and summary[1] not in summaries:
            summaries.append(summary[1])
    words = []
    if kinds:
        words.append(f"The figures come from the {' and '.join(sorted(kinds))} netlists with estimated wire loads.")
    for cell, benches in sorted(held.items()):
        words.append(f"The drawn {cell} is simulated from its capacitance extraction in the {', '.join(sorted(benches))} runs.")
    if summaries:
        words.append("signoff reported " + " and ".join(f'"{summary}"' for summary in summaries) + ".")
    return " ".join(words) or "No run recorded which netlists it simulated."
