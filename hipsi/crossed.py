"""Crossed corners"""

import argparse
import math
import sys
from pathlib import Path

from . import campaign
from . import results
from .results import limit_text, pending_keys

# name: process, temperature, supply, resistors and capacitors
CORNERS = {
    "ss_cold_rc_low": ("ss", -40, 1.7, "low"),
    "ff_hot_1v7": ("ff", 125, 1.7, "low"),
    "ff_hot_rc_high": ("ff", 125, 1.9, "high"),
    "ss_hot_rc_low": ("ss", 125, 1.7, "low"),
}

# each block's shortest bench, longest first so that the long runs start early
BENCHES = {
    "conversion": "whole circuit with the comparator",
    "settling": "CCIA in the whole circuit",
    "stability": "CCIA and both integrators",
    "startup": "bias",
    "monitor": "CCIA and bias",
    "noise": "CCIA",
    "phases": "drivers",
}

BASE = "signoff/hipsi.toml"


def configuration():
    """The configuration text: the project's own, with the crossed corners added."""
    lines = [f'include = "{BASE}"']
    for name, (process, temperature, supply, passives) in CORNERS.items():
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {supply}",
                  f"temp = {temperature}", f'res = "{passives}"', f'cap = "{passives}"']
    return "\n".join(lines) + "\n"


def read_values(folder):
    """Each row's figures from a run's spec/values.csv; a run that wrote none has none."""
    path = folder / "spec" / "values.csv"
    if not path.exists():
        return {}
    try:
        found = results.read_values(path)
    except ValueError:
        return {}
    return {name: [value for _, value, _ in figures] for name, figures in found.items()}


def verdict(row, numbers):
    """A table cell: the figure and whether it holds the row's limit; no figure fails."""
    if not numbers:
        return "**no figure, FAILED**"
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    worst = max(numbers, key=lambda number: max(low - number, number - high))
    text = f"{worst:.4g}"
    if low <= worst <= high:
        return f"{text} (stretch)" if row.get("stretch") else text
    return f"{text} (stretch, missed)" if row.get("stretch") else f"**{text} FAILED**"


def last_error(text):
    """The line of signoff's output that says why a run failed."""
    for line in reversed(text.splitlines()):
        if "error" in line.lower() or "failed" in line.lower() or "timed out" in line.lower():
            return line.strip()
    return "no message"


def table(rows, finished, corners, pending=frozenset()):
    """One line a row of each bench that was run, one column a corner."""
    runs = {tuple(run.name.split("/")): run for run in finished}
    values = {key: read_values(run.out) for key, run in runs.items()}
    lines = [f"| Bench | Row | Figure | Limit | {' | '.join(corners)} |", "|---|---|---|---|" + "---|" * len(corners)]
    failures = 0
    for bench in BENCHES:
        if not any(key[1] == bench for key in runs):
            continue
        for row in rows:
            if row["figure"].split(".")[0] != bench or row.get("samples"):
                continue
            cells = []
            for corner in corners:
                run = runs.get((corner, bench))
                if run is None:
                    cells.append("not run")
                    continue
                cells.append(verdict(row, values[(corner, bench)].get(row["name"], [])))
                failures += "FAILED" in cells[-1]
            name = row["name"]
            if row.get("corners"):
                name += f" ({', '.join(row['corners'])} only)"
            if f"hipsi:spec:{row['name']}" in pending:
                name += " (pending)"
            lines.append(f"| {bench} | {name} | `{row['figure']}` | {limit_text(row)} {row.get('unit', '')} | "
                         + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", failures


def document(finished, command, corners, benches, rows, pending):
    body, failures = table(rows, finished, corners, pending)
    facts = [
        "Each bench was run by `signoff sim` at the crossed corners below, which the specification's ranges allow",
        "and the sign-off's own corners (tt, ss_cold, ff_hot) leave out. The configuration is `signoff/hipsi.toml`",
        "with these corners added.", campaign.netlists(finished),
        "A figure is held against its row's limit at every corner, and a run that crashed or printed no figure fails.",
        "Mismatch is left out (`--samples 0`), so rows held over mismatch samples are not in the table.",
    ]
    lines = campaign.header("Crossed corners", command, facts)
    lines += ["| Corner | Process | Temperature (C) | VDDA (V) | Resistors and capacitors |", "|---|---|---|---|---|"]
    for name in corners:
        process, temperature, supply, passives = CORNERS[name]
        lines.append(f"| {name} | {process} | {temperature} | {supply} | {passives} |")
    lines += ["", "| Bench | Circuit |", "|---|---|"]
    lines += [f"| {bench} | {BENCHES[bench]} |" for bench in benches]
    lines += ["", "## Results", "", body.rstrip()]
    if failures:
        lines += ["", f"{failures} figures failed, and each is marked FAILED in bold."]
    else:
        lines += ["", "Every figure that was run held its row's limit."]
    pending_rows = any("(pending)" in line for line in body.splitlines())
    if pending_rows:
        lines.append("Rows marked pending are listed with their reason in `signoff/pending`.")
    if any(" only)" in line for line in body.splitlines()):
        lines.append("Rows marked with their own corners are held against their limit at the crossed corners too.")
    broken = [run for run in finished if run.returncode != 0]
    if broken:
        lines += ["", "## Runs that did not end cleanly", "", "| Corner | Bench | Exit | Message |", "|---|---|---|---|"]
        for run in broken:
            message = last_error(run.text).replace("|", "/")
            corner, bench = run.name.split("/")
            lines.append(f"| {corner} | {bench} | {run.returncode} | {message} |")
    return "\n".join(lines) + "\n", failures


def split(text, known, kind):
    names = [name for name in text.split(",") if name]
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise ValueError(f"{kind} are {', '.join(known)}, not {text}")
    return [name for name in known if name in names]


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m hipsi.crossed")
    parser.add_argument("-j", "--cores", type=int, default=1)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--out", type=Path, default=Path("build/crossed"))
    parser.add_argument("--doc", type=Path, default=Path("doc/crossed.md"))
    parser.add_argument("--command", default="make crossed")
    options = parser.parse_args(arguments)
    try:
        corners = split(options.corners, CORNERS, "corners")
        benches = split(options.benches, BENCHES, "benches")
    except ValueError as error:
        parser.error(str(error))

    # write the configuration
    options.out.mkdir(parents=True, exist_ok=True)
    config = options.out / "crossed.toml"
    config.write_text(configuration())

    # run every bench at every corner, longest first
    runs = []
    for bench in benches:
        for corner in corners:
            out = options.out / corner / bench
            runs.append(campaign.Run(f"{corner}/{bench}", campaign.signoff_sim(config, bench, corner, out, samples=0), out))
    finished = campaign.run_all(runs, options.cores, "crossed")

    # tabulate
    rows = campaign.rows_of(campaign.CONFIGS)
    text, failures = document(finished, options.command, corners, benches, rows, pending_keys("signoff/pending"))
    options.doc.write_text(text)
    print(text, end="")
    print(f"crossed: {failures} figures failed, table in {options.doc}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
