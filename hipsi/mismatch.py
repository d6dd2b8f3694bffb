"""Mismatch samples at the hot and cold corners"""

import argparse
import statistics
import sys
from pathlib import Path

from . import campaign, results
from .figures import MissingValue, read_values

CONFIG = campaign.CONFIGS[1]
SAMPLES = 10

# bench: corners at which its fixed-seed samples run
CASES = {
    "offset": ("ss_cold", "ff_hot"),
    "monitor": ("ss_cold", "ff_hot"),
    "rrl": ("ss_cold", "ff_hot"),
    "rrl_comparator": ("ss_cold", "ff_hot"),
    "noise": ("ff_hot",),
}


def runs(benches, root, cores):
    """One run a bench and corner, named BENCH at CORNER."""
    found = []
    for bench in benches:
        for corner in CASES[bench]:
            out = root / f"{bench}_{corner}"
            command = campaign.signoff_sim(CONFIG, bench, corner, out, samples=SAMPLES, cores=cores)
            found.append(campaign.Run(f"{bench} at {corner}", command, out, cores=cores))
    return found


def sample_figures(run, bench, figure):
    """A figure over the samples of a run, in sample order; a sample without it fails.

    Each sample's post script prints after its deck, so its figure is the last one read.
    """
    folders = sorted((run.out / "spec" / bench).glob("*_sample_*"), key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if len(folders) != SAMPLES:
        raise ValueError(f"{len(folders)} samples of {bench} under {run.out}, not {SAMPLES}")
    numbers = []
    for folder in folders:
        text = "\n".join(path.read_text(errors="replace") for path in (folder / "run.log", folder / "post.log") if path.exists())
        try:
            numbers.append(read_values(text, [figure])[figure])
        except MissingValue as error:
            raise ValueError(f"{folder.name}: {error}") from None
    return numbers


def held(row, value):
    low, high = row.get("min"), row.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def table(run, rows):
    """One line per row of the bench: limits, least, greatest, sample sigma and the samples outside."""
    bench = run.name.split()[0]
    lines, failed = [], 0
    chosen = [row for row in rows if row["figure"].split(".")[0] == bench and not row.get("stretch")]
    seen = set()
    for row in chosen:
        if row["figure"] in seen:
            continue
        seen.add(row["figure"])
        try:
            numbers = sample_figures(run, bench, row["figure"].split(".", 1)[1])
        except ValueError as error:
            lines.append(f"| {run.name} | {row['figure']} | {results.limit_text(row)} | | | | **FAILED**: {error} |")
            failed += 1
            continue
        outside = [index + 1 for index, value in enumerate(numbers) if not held(row, value)]
        status = "all held" if not outside else f"**samples {', '.join(map(str, outside))} outside**"
        failed += bool(outside)
        lines.append(f"| {run.name} | {row['figure']} | {results.limit_text(row)} | {min(numbers):.4g} | "
                     f"{max(numbers):.4g} | {statistics.stdev(numbers):.4g} | {status} |")
    if not lines:
        lines.append(f"| {run.name} | none | | | | | **FAILED**: no row of the configuration reads this bench |")
        failed += 1
    return lines, failed


def document(finished, command, rows):
    facts = [
        f"Each bench ran over its {SAMPLES} fixed-seed mismatch samples at the corners below, by `signoff sim` with",
        "`--samples`, and each figure is held to the limits of the configuration's row that reads it, whatever corners",
        "that row names.", campaign.netlists(finished),
    ]
    lines = campaign.header("Mismatch samples at ss_cold and ff_hot", command, facts)
    lines += ["| Run | Figure | Limit | Least | Greatest | Sigma | Status |", "|---|---|---|---|---|---|---|"]
    failed = 0
    for run in finished:
        found, count = table(run, rows)
        lines += found
        failed += count
    return "\n".join(lines) + "\n", failed


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m hipsi.mismatch")
    parser.add_argument("-j", "--cores", type=int, default=1)
    parser.add_argument("--benches", default=",".join(CASES))
    parser.add_argument("--out", type=Path, default=Path("build/mismatch"))
    parser.add_argument("--doc", type=Path, default=Path("doc/mismatch.md"))
    parser.add_argument("--command", default="make mismatch")
    options = parser.parse_args(arguments)
    benches = [name for name in options.benches.split(",") if name]
    if not benches or set(benches) - set(CASES):
        parser.error(f"benches are {', '.join(CASES)}")
    if options.cores < 1:
        parser.error("at least one core is needed")

    # Give each run a share of the cores, and let signoff spread its samples over them.
    planned = runs(benches, options.out, 1)
    share = max(1, options.cores // len(planned))
    for run in planned:
        run.command[run.command.index("-j") + 1] = str(share)
        run.cores = share
    finished = campaign.run_all(planned, options.cores, "mismatch")
    text, failed = document(finished, options.command, campaign.rows_of(campaign.CONFIGS))
    options.doc.write_text(text)
    print(text, end="")
    print(f"mismatch: {failed} figures with a sample outside its limits or no figures, table in {options.doc}", flush=True)
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
