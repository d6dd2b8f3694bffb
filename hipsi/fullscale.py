"""Full-scale conversions"""

import argparse
import sys
from pathlib import Path

from . import campaign, decode
from .figures import MissingValue, conversion

CONFIG = "signoff/hipsi.toml"
CORNER = "tt"

# name: bridge input, GAIN pin level
CASES = {
    "gain64_plus": ("9.375m", 1),
    "gain64_minus": ("-9.375m", 1),
    "gain16_plus": ("37.5m", 0),
    "gain16_minus": ("-37.5m", 0),
}


def runs(names, root):
    found = []
    for name in names:
        bridge, pin = CASES[name]
        out = root / name
        at = [f"bridge_input={bridge}", f"gain_pin={pin}"]
        found.append(campaign.Run(name, campaign.signoff_sim(CONFIG, "conversion", CORNER, out, at), out))
    return found


def conversion_limits(configs=campaign.CONFIGS):
    """The conversion row's limits on the code error."""
    for row in campaign.rows_of(configs):
        if row["name"] == "conversion":
            return row["min"], row["max"]
    raise ValueError("the configuration has no conversion row")


def outcome(run, limits):
    """One table row of a run, with its own input and gain as the deck printed them, and whether it held."""
    logs = sorted((run.out / "spec" / "conversion").glob("*/run.log"))
    try:
        if len(logs) != 1:
            raise MissingValue(f"{len(logs)} conversion logs under {run.out}, not one")
        found = conversion(logs[0].read_text(errors="replace"))
    except (OSError, MissingValue, ValueError) as error:
        return f"| {run.name} | none | none | none | none | none | none | **FAILED**: {error} (signoff exit {run.returncode}) |", False
    low, high = limits
    held = low <= found["code_error"] <= high
    return (f"| {run.name} | {found['input_mv']:+g} | {found['gain']} | {found['count']} | {found['code']} | "
            f"{found['ideal_code']:.2f} | {found['code_error']:+.2f} | {'met' if held else '**FAILED**'} |"), held


def document(finished, command, limits):
    low, high = limits
    facts = [
        "Each case is one 64-cycle conversion of the whole circuit on transistors at the typical corner",
        f"({CORNER}, 27 C, 1.8 V), run by `signoff sim` on the `conversion` bench with its `bridge_input` and",
        "`gain_pin` parameters set by `--at`.", campaign.netlists(finished),
        "The input and the gain in the table are those that the deck printed from its bridge source and GAIN pin.",
        f"The ideal result is {decode.FULL_SCALE_CODE} times the input times the gain over {decode.REFERENCE} V,",
        f"and an error outside {low:g} to {high:g} codes, the limits of the conversion row, is marked as failed.",
    ]
    lines = campaign.header("Full-scale conversions", command, facts)
    lines.append("| Case | Input (mV) | Gain | D | 11-bit result | Ideal | Error (codes) | Status |")
    lines.append("|---|---|---|---|---|---|---|---|")
    order = {name: index for index, name in enumerate(CASES)}
    held = 0
    for run in sorted(finished, key=lambda run: order[run.name]):
        line, good = outcome(run, limits)
        lines.append(line)
        held += good
    return "\n".join(lines) + "\n", held


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m hipsi.fullscale")
    parser.add_argument("-j", "--cores", type=int, default=1)
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--out", type=Path, default=Path("build/fullscale"))
    parser.add_argument("--doc", type=Path, default=Path("doc/fullscale.md"))
    parser.add_argument("--command", default="make fullscale")
    options = parser.parse_args(arguments)
    names = [name for name in options.cases.split(",") if name]
    unknown = [name for name in names if name not in CASES]
    if unknown or not names:
        parser.error(f"cases are {', '.join(CASES)}")

    # run, then tabulate every case
    limits = conversion_limits()
    finished = campaign.run_all(runs(names, options.out), options.cores, "fullscale")
    text, held = document(finished, options.command, limits)
    options.doc.write_text(text)
    print(text, end="")
    print(f"fullscale: {held} of {len(finished)} cases within the conversion row's limits, table in {options.doc}",
          flush=True)
    return 0 if held == len(finished) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
