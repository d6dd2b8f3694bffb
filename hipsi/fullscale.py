"""Full-scale conversions on transistors, each beside the model's result for the same input, gain and corner"""

import argparse
import sys
from pathlib import Path

from . import campaign, decode, results
from .figures import MissingValue, conversion, read_values

CONFIG = "signoff/hipsi.toml"
CORNERS = ("tt", "ff_hot")

# name: bridge input, GAIN pin level
CASES = {
    "gain64_plus": ("9.375m", 1),
    "gain64_minus": ("-9.375m", 1),
    "gain16_plus": ("37.5m", 0),
    "gain16_minus": ("-37.5m", 0),
}

# figures that the conversion bench's post prints after running the model
MODEL_FIGURES = ["model_count", "model_code", "agreement_codes"]


def runs(names, corners, root):
    """One run a case and corner, each case at every corner before the next case starts."""
    found = []
    for name in names:
        bridge, pin = CASES[name]
        at = [f"bridge_input={bridge}", f"gain_pin={pin}"]
        for corner in corners:
            out = root / corner / name
            found.append(campaign.Run(f"{name} at {corner}", campaign.signoff_sim(CONFIG, "conversion", corner, out, at), out))
    return found


def row_limits(name, configs=campaign.CONFIGS):
    """A row's limits, as the configuration gives them."""
    for row in campaign.rows_of(configs):
        if row["name"] == name:
            return row["min"], row["max"]
    raise ValueError(f"the configuration has no {name} row")


def case_figures(folder):
    """The transistor conversion from the deck's log and the model's result from the post's log, in one folder."""
    found = conversion((folder / "run.log").read_text(errors="replace"))
    post = folder / "post.log"
    if not post.exists():
        raise MissingValue(f"no post.log beside the conversion in {folder}")
    model = read_values(post.read_text(errors="replace"), MODEL_FIGURES)
    for name in MODEL_FIGURES:
        found[name] = int(model[name])
    if found["agreement_codes"] != found["model_code"] - found["code"]:
        raise MissingValue(f"the post's agreement of {found['agreement_codes']} codes is not the model's "
                           f"{found['model_code']} minus the transistors' {found['code']}")
    return found


def outcome(run, conversion_range, agreement_range):
    """One table row of a run, with the input and gain that the deck printed, and whether both rows' limits held."""
    name, corner = run.name.split(" at ")
    folders = sorted((run.out / "spec" / "conversion").glob("*/run.log"))
    try:
        if len(folders) != 1:
            raise MissingValue(f"{len(folders)} conversion logs under {run.out}, not one")
        found = case_figures(folders[0].parent)
    except (OSError, MissingValue, ValueError) as error:
        empty = " none |" * 9
        return f"| {name} | {corner} |{empty} **FAILED**: {error} (signoff exit {run.returncode}) |", False
    held = (conversion_range[0] <= found["code_error"] <= conversion_range[1]
            and agreement_range[0] <= found["agreement_codes"] <= agreement_range[1])
    return (f"| {name} | {corner} | {found['input_mv']:+g} | {found['gain']} | {found['count']} | {found['code']} | "
            f"{found['ideal_code']:.2f} | {found['code_error']:+.2f} | {found['model_count']} | {found['model_code']} | "
            f"{found['agreement_codes']:+d} | {'met' if held else '**FAILED**'} |"), held


def document(finished, command, conversion_range, agreement_range):
    corners = [corner for corner in results.CORNERS if any(run.name.endswith(f" at {corner}") for run in finished)]
    facts = [
        "Each case is one 64-cycle conversion of the whole circuit on transistors, run by `signoff sim` on the",
        f"`conversion` bench at {' and '.join(corners)} with its `bridge_input` and `gain_pin` parameters set by `--at`.",
        campaign.netlists(finished),
        "The bench's post then runs the model's block runs at the same corner, on the same netlists, and the model",
        "without noise at the input and gain that the deck printed, as it does for the `model_agreement` row.",
        f"The ideal result is {decode.FULL_SCALE_CODE} times the input times the gain over {decode.REFERENCE} V.",
        "The agreement is the model's 11-bit result minus the transistors'.",
        f"A case fails when its error lies outside {conversion_range[0]:g} to {conversion_range[1]:g} codes, the limits",
        f"of the conversion row, or its agreement outside {agreement_range[0]:g} to {agreement_range[1]:g} codes,",
        "those of the model_agreement row.",
    ]
    lines = campaign.header("Full-scale conversions", command, facts)
    lines.append("| Case | Corner | Input (mV) | Gain | D | 11-bit result | Ideal | Error (codes) | Model D | "
                 "Model result | Agreement (codes) | Status |")
    lines.append("|---|---|---|---|---|---|---|---|---|---|---|---|")
    order = {name: index for index, name in enumerate(CASES)}
    held = 0
    for run in sorted(finished, key=lambda run: (order[run.name.split(" at ")[0]], corners.index(run.name.split(" at ")[1]))):
        line, good = outcome(run, conversion_range, agreement_range)
        lines.append(line)
        held += good
    return "\n".join(lines) + "\n", held


def chosen(text, known, what, parser):
    names = [name for name in text.split(",") if name]
    if not names or any(name not in known for name in names):
        parser.error(f"{what} are {', '.join(known)}")
    return names


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m hipsi.fullscale")
    parser.add_argument("-j", "--cores", type=int, default=1)
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", type=Path, default=Path("build/fullscale"))
    parser.add_argument("--doc", type=Path, default=Path("doc/fullscale.md"))
    parser.add_argument("--command", default="make fullscale")
    options = parser.parse_args(arguments)
    names = chosen(options.cases, CASES, "cases", parser)
    corners = chosen(options.corners, results.CORNERS, "corners", parser)

    # run, then tabulate every case
    conversion_range, agreement_range = row_limits("conversion"), row_limits("model_agreement")
    finished = campaign.run_all(runs(names, corners, options.out), options.cores, "fullscale")
    text, held = document(finished, options.command, conversion_range, agreement_range)
    options.doc.write_text(text)
    print(text, end="")
    print(f"fullscale: {held} of {len(finished)} cases within the conversion and model_agreement rows' limits, "
          f"table in {options.doc}", flush=True)
    return 0 if held == len(finished) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
