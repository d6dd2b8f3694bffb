"""Results table for the README from a sign-off run: python3 -m hipsi.results build/signoff/hipsi/spec/values.csv."""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def rows_of(paths):
    rows = []
    for path in paths:
        rows += tomllib.loads(Path(path).read_text()).get("spec", [])
    return rows


def pending_keys(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def table(values_path, configs=("signoff/hipsi.limits.toml", "signoff/hipsi.toml"), pending="signoff/pending"):
    # collect each row's figure at each corner
    found = {}
    with open(values_path, newline="") as values:
        for record in csv.DictReader(values):
            corner = record["where"].split()[0]
            found.setdefault(record["row"], {}).setdefault(corner, []).append((float(record["value"]), record["netlist"]))
    open_rows = pending_keys(pending)

    lines = ["| Row | Unit | tt | ss_cold | ff_hot | Limit | Status | From |", "|---|---|---|---|---|---|---|---|"]
    for row in rows_of(configs):
        figures = found.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            numbers = [value for value, _ in figures.get(corner, [])]
            if not numbers:
                cells.append("")
            elif len(numbers) == 1:
                cells.append(f"{numbers[0]:.4g}")
            else:
                cells.append(f"{min(numbers):.4g} to {max(numbers):.4g} ({len(numbers)} samples)")
        sources = {netlist for runs in figures.values() for _, netlist in runs}
        if row.get("stretch"):
            status = "stretch, gates nothing"
        elif f"hipsi:spec:{row['name']}" in open_rows:
            status = "pending"
        elif not figures:
            status = "not measured"
        else:
            numbers = [value for runs in figures.values() for value, _ in runs]
            inside = all(row.get("min", -float("inf")) <= value <= row.get("max", float("inf")) for value in numbers)
            status = "met" if inside else "missed"
        source = "model" if row["figure"].startswith("model.") else ", ".join(sorted(sources)) or ""
        lines.append(f"| {row['name']} | {row.get('unit', '')} | {' | '.join(cells)} | {limit_text(row)} | {status} | {source} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(table(sys.argv[1]))
