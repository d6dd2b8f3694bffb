"""Chopper ripple estimate"""

import argparse
import math
import re
import sys
from pathlib import Path

from . import campaign, clock
from .figures import MissingValue, check_release, read_values, tau_figures

# CCIA at gain 64: noise gain (CIN + CFB + CP)/CFB and open-loop ripple gain gm/(4 fch CL)
NOISE_GAIN = 73
OPEN_LOOP_GAIN = 380
LENGTH = 1024
CONVERSION_SECONDS = LENGTH * 16 * clock.TICK
# modulator full scale less the CCIA's full-scale output, differential
SPARE_VOLTS = 0.9 - 0.6
SAMPLES = 10
# The samples run where the pseudo-resistors' time constant is taken, so their offsets and the loop's residual are the hot ones.
CORNER = "ff_hot"


def finite(name, value):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MissingValue(f"{name} is {value!r}, not a finite number")
    return float(value)


def ripple_at(seconds, after_reset, tau, noise_gain=NOISE_GAIN, open_loop_gain=OPEN_LOOP_GAIN):
    """Window-end difference a time after the reset.

    It starts at after_reset, the noise gain times the offset, and grows towards the open-loop
    value gm Vos/(4 fch CL) as the pseudo-resistors discharge the input nodes with their R C.
    """
    seconds, after_reset, tau = finite("time", seconds), finite("after_reset", after_reset), finite("tau", tau)
    noise_gain, open_loop_gain = finite("noise_gain", noise_gain), finite("open_loop_gain", open_loop_gain)
    if tau <= 0 or noise_gain <= 0 or seconds < 0:
        raise MissingValue("the time constant and noise gain must be positive and the time not negative")
    final = after_reset * open_loop_gain / noise_gain
    return final + (after_reset - final) * math.exp(-seconds / tau)


def worst(values):
    """The value of largest magnitude, and its index."""
    if not values:
        raise MissingValue("there are no samples")
    index = max(range(len(values)), key=lambda place: abs(finite(f"sample {place + 1}", values[place])))
    return index, values[index]


def window_difference(text):
    """CS1 window end minus CS2 window end, in volts, from an offset run's log."""
    values = read_values(text, ["release_edge", "cs1_end", "cs2_end"])
    check_release(values)
    return values["cs1_end"] - values["cs2_end"]


def config_text():
    return "\n".join([
        'include = "signoff/hipsi.toml"', "", "[[bench]]", 'name = "ripple_tau"', 'deck = "benches/ripple_tau.sp"',
        'post = "python3 -m hipsi.post ripple_tau"', ""])


def read_tau(run):
    if run.returncode != 0:
        raise MissingValue(f"signoff sim exited with {run.returncode}; see {run.log}")
    logs = sorted((run.out / "spec" / "ripple_tau").glob("*/run.log"))
    if len(logs) != 1:
        raise MissingValue(f"{len(logs)} ripple_tau runs under {run.out}, not one")
    return tau_figures(logs[0].parent)


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def read_samples(run, samples):
    logs = sorted((run.out / "spec" / "offset").glob("*/run.log"), key=lambda log: natural(log.parent.name))
    if len(logs) != samples:
        raise MissingValue(f"{len(logs)} offset runs under {run.out}, not {samples}")
    found = []
    for log in logs:
        try:
            found.append((log.parent.name, window_difference(log.read_text(errors="replace"))))
        except (OSError, MissingValue) as error:
            found.append((log.parent.name, f"FAILED: {error}"))
    return found


def document(command, tau, tau_error, samples, samples_error, runs=()):
    facts = [
        f"The estimate is the CCIA's chopper ripple at the end of a conversion of N = {LENGTH} at gain 64,",
        f"{1e3 * CONVERSION_SECONDS:.2f} ms after the reset, from two measured figures.",
        "The pseudo-resistors' time constant comes from the `ripple_tau` bench at ff_hot, which drives both OTA",
        "inputs with the same small-signal current and takes R C from the pole of their impedance.",
        f"The window-end difference (CS1 minus CS2) comes from the `offset` bench at {CORNER} with {SAMPLES} fixed-seed",
        "mismatch samples, two frames after the reset release, with the ripple-reduction loop's DAC at the code",
        "that its search after RST_N left.", campaign.netlists(runs),
    ]
    lines = campaign.header("Chopper ripple at N = 1024", command, facts)
    model = [
        "Right after the reset the window-end difference is the noise gain times the OTA offset. It then grows",
        "towards the open-loop value gm Vos/(4 fch CL) with the time constant R C, so that after a time t it is",
    ]
    terms = [
        f"where d0 is the measured difference, G = {NOISE_GAIN} the noise gain and A = {OPEN_LOOP_GAIN} the open-loop",
        "ripple gain at gain 64 (`hipsi.ripple.ripple_at`). The worst sample must stay within the modulator's spare",
        f"range of {1e3 * SPARE_VOLTS:.0f} mV, which is its 0.9 V full scale less the CCIA's 0.6 V full-scale output.",
    ]
    lines += [" ".join(model), "", "    d(t) = d0 A/G + (d0 - d0 A/G) exp(-t / (R C))", "", " ".join(terms), "",
              "## Time constant at ff_hot", ""]
    if tau is None:
        lines.append(f"**FAILED**: {tau_error}")
    else:
        lines += ["| Figure | Value |", "|---|---|", f"| R C | {tau['tau_ms']:.4g} ms |",
                  f"| R | {tau['resistance_gohm']:.4g} GOhm |", f"| C | {tau['capacitance_pf']:.4g} pF |"]
    lines += ["", f"## Window-end difference at {CORNER}", ""]
    verdict = "FAILED: no estimate"
    if samples is None:
        lines.append(f"**FAILED**: {samples_error}")
    else:
        lines += ["| Sample | After the reset (mV) | At the end (mV) |", "|---|---|---|"]
        numbers = []
        for name, value in samples:
            if isinstance(value, str):
                lines.append(f"| {name} | **{value}** | |")
                continue
            numbers.append(value)
            end = f"{1e3 * ripple_at(CONVERSION_SECONDS, value, tau['tau_ms'] / 1e3):.4g}" if tau else "no time constant"
            lines.append(f"| {name} | {1e3 * value:.4g} | {end} |")
        if len(numbers) == len(samples) and tau is not None:
            index, value = worst(numbers)
            end = ripple_at(CONVERSION_SECONDS, value, tau["tau_ms"] / 1e3)
            inside = abs(end) <= SPARE_VOLTS
            verdict = (f"{'inside' if inside else 'OUTSIDE'}: the worst sample, {samples[index][0]}, ends at "
                       f"{1e3 * end:.4g} mV against {1e3 * SPARE_VOLTS:.0f} mV")
        elif tau is not None:
            verdict = "FAILED: a sample printed no window ends"
    lines += ["", "## Verdict", "", verdict if verdict.startswith("inside") else f"**{verdict}**"]
    return "\n".join(lines) + "\n", verdict


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m hipsi.ripple")
    parser.add_argument("-j", "--cores", type=int, default=1)
    parser.add_argument("--pieces", default="tau,samples")
    parser.add_argument("--out", type=Path, default=Path("build/ripple"))
    parser.add_argument("--doc", type=Path, default=Path("doc/ripple.md"))
    parser.add_argument("--command", default="make ripple")
    options = parser.parse_args(arguments)
    pieces = [piece for piece in options.pieces.split(",") if piece]
    if not pieces or set(pieces) - {"tau", "samples"}:
        parser.error("pieces are tau and samples")
    if options.cores < 1:
        parser.error("at least one core is needed")

    # run the time constant on one core and the samples on the rest
    options.out.mkdir(parents=True, exist_ok=True)
    config = options.out / "ripple.toml"
    config.write_text(config_text())
    runs = {}
    if "tau" in pieces:
        out = options.out / "tau"
        runs["tau"] = campaign.Run("tau", campaign.signoff_sim(config, "ripple_tau", "ff_hot", out), out)
    if "samples" in pieces:
        cores = max(1, options.cores - 1) if "tau" in pieces else options.cores
        out = options.out / "samples"
        command = campaign.signoff_sim(campaign.CONFIGS[1], "offset", CORNER, out, samples=SAMPLES, cores=cores)
        runs["samples"] = campaign.Run("samples", command, out, cores=min(cores, SAMPLES))
    campaign.run_all(list(runs.values()), options.cores, "ripple")

    # estimate
    tau = samples = None
    tau_error = samples_error = "not run"
    if "tau" in runs:
        try:
            tau = read_tau(runs["tau"])
        except (OSError, ValueError) as error:
            tau_error = str(error)
    if "samples" in runs:
        try:
            samples = read_samples(runs["samples"], SAMPLES)
        except (OSError, ValueError) as error:
            samples_error = str(error)
    text, verdict = document(options.command, tau, tau_error, samples, samples_error, list(runs.values()))
    options.doc.write_text(text)
    print(text, end="")
    print(f"ripple: {verdict}", flush=True)
    return 0 if verdict.startswith("inside") else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
