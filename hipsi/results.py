"""Results table for the README from a sign-off run: python3 -m hipsi.results HIPSI_VALUES [CORE_VALUES]."""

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


def read_values(path):
    """Each row's figures in a sign-off run's values.csv as (corner, value, netlist); a value that is no number fails."""
    found = {}
    with open(path, newline="") as values:
        for record in csv.DictReader(values):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: {record['row']} has the value {record['value']!r}, not a number") from None
            found.setdefault(record["row"], []).append((record["where"].split()[0], value, record["netlist"]))
    return found


def pending_keys(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def deck_text(deck, seen=None):
    """A deck's text with the text of every file that it includes, followed from one file to the next."""
    seen = set() if seen is None else seen
    deck = Path(deck).resolve()
    if deck in seen:
        return ""
    seen.add(deck)
    text = deck.read_text()
    parts = [text]
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            parts.append(deck_text(deck.parent / words[1].strip("'\""), seen))
    return "\n".join(parts)


def drawn_cells(config="signoff/hipsi.toml"):
    """The cells that the configuration simulates from their layout's extraction."""
    return sorted(cell["name"] for cell in tomllib.loads(Path(config).read_text()).get("cell", []) if cell.get("layout"))


def extracted_benches(config="signoff/hipsi.toml"):
    """Each bench of the configuration that holds a drawn cell, with the drawn cells that it holds."""
    settings = tomllib.loads(Path(config).read_text())
    drawn = drawn_cells(config)
    benches = {}
    for bench in settings.get("bench", []):
        if "deck" in bench:
            words = set(deck_text(bench["deck"]).split())
        else:
            words = set(bench.get("cell", []))
        held = [name for name in drawn if name in words]
        if held:
            benches[bench["name"]] = held
    return benches


def table(values_path, configs=("signoff/hipsi.limits.toml", "signoff/hipsi.toml"), pending="signoff/pending",
          extracted=None, label=""):
    # collect each row's figure at each corner
    found = {}
    for name, runs in read_values(values_path).items():
        for corner, value, netlist in runs:
            found.setdefault(name, {}).setdefault(corner, []).append((value, netlist))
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
        source = ", ".join(sorted(sources)) or ""
        held = (extracted or {}).get(row["figure"].split(".")[0], [])
        if held and source == "schematic":
            source = f"schematic, {', '.join(held)} extracted"
        elif source == "layout":
            source = "extracted layout"
        if row["figure"].startswith("logic."):
            source = "RTL in Icarus"
        elif row["figure"].startswith("flow."):
            source = "stock OpenROAD flow, sky130hd"
        elif row["figure"].startswith("model."):
            source = f"model, block runs on {source}" if source else "model"
        elif row["figure"] == "conversion.agreement_codes" and source:
            source = f"model against {source}"
        lines.append(f"| {row['name']}{label} | {row.get('unit', '')} | {' | '.join(cells)} | {limit_text(row)} | {status} | {source} |")
    return "\n".join(lines) + "\n"


def main(arguments):
    """The whole design's table, then the drawn core's own rows when its values are given too."""
    text = table(arguments[0], extracted=extracted_benches())
    if len(arguments) > 1:
        core = table(arguments[1], configs=("signoff/integ1_core.limits.toml",), label=" (drawn core alone)")
        text += "".join(core.splitlines(keepends=True)[2:])
    return text


if __name__ == "__main__":
    sys.stdout.write(main(sys.argv[1:]))
