"""Chopper ripple through a long conversion"""

import argparse
import math
import re
import sys
from pathlib import Path

from . import campaign, clock
from .figures import GROWTH_FRAMES, MissingValue, ripple_growth, tau_figures

# CCIA at gain 64: noise gain (CIN + CFB + CP)/CFB and open-loop ripple gain gm/(4 fch CL)
NOISE_GAIN = 73
OPEN_LOOP_GAIN = 380
LENGTH = 4096
# The last integration ends N modulator periods after the release frame.
CONVERSION_SECONDS = (LENGTH + 2) * 16 * clock.TICK
# modulator full scale less the CCIA's full-scale output, differential
SPARE_VOLTS = 0.9 - 0.6
SAMPLES = 10
CORNER = "ff_hot"
# The bridge sits at VDDA/2, so each supply gives the reset a common mode of its own.
CONDITIONS = {"ff_hot": [], "ff_hot_1v7": ["vdd=1.7"]}
SIGNALS = {"zero": "0", "plus9mv": "9m"}


def finite(name, value):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MissingValue(f"{name} is {value!r}, not a finite number")
    return float(value)


def ripple_at(seconds, after_reset, tau, noise_gain=NOISE_GAIN, open_loop_gain=OPEN_LOOP_GAIN):
    """Window-end difference a time after the reset, for an untrimmed pair offset.

    It starts at after_reset, the noise gain times the offset, and grows towards the open-loop
    value gm Vos/(4 fch CL) as the pseudo-resistors discharge the input nodes with their R C.
    """
    seconds, after_reset, tau = finite("time", seconds), finite("after_reset", after_reset), finite("tau", tau)
    noise_gain, open_loop_gain = finite("noise_gain", noise_gain), finite("open_loop_gain", open_loop_gain)
    if tau <= 0 or noise_gain <= 0 or seconds < 0:
        raise MissingValue("the time constant and noise gain must be positive and the time not negative")
    final = after_reset * open_loop_gain / noise_gain
    return final + (after_reset - final) * math.exp(-seconds / tau)


def fit_growth(times, differences, tau):
    """Start and final value of d(t) = final + (start - final) exp(-t / tau), by least squares.

    The pseudo-resistors' R C sets the only time constant, so a record of a few milliseconds fixes the final
    value even where it is far from reached.
    """
    tau = finite("tau", tau)
    if tau <= 0:
        raise MissingValue("the time constant must be positive")
    if len(times) != len(differences) or len(times) < 3:
        raise MissingValue(f"{len(times)} times and {len(differences)} differences, not three or more pairs")
    decays = [math.exp(-finite("time", time) / tau) for time in times]
    values = [finite("difference", value) for value in differences]
    count = len(values)
    mean_decay, mean_value = sum(decays) / count, sum(values) / count
    spread = sum((decay - mean_decay) ** 2 for decay in decays)
    if spread < 1e-6 * count:
        raise MissingValue("the record is too short against the time constant to tell the growth")
    slope = sum((decay - mean_decay) * (value - mean_value) for decay, value in zip(decays, values)) / spread
    final = mean_value - slope * mean_decay
    return final + slope, final


def grown(start, final, tau, seconds):
    """The first-order growth from start towards final with time constant tau, a time after the release."""
    return final + (start - final) * math.exp(-finite("time", seconds) / tau)


def extrapolate(times, differences, tau, seconds=CONVERSION_SECONDS):
    """The window-end difference at a later time, from the fitted growth."""
    return grown(*fit_growth(times, differences, tau), tau, seconds)


# time constants tried by the free fit, from a third of R C up to this many record lengths
LONGEST_FIT = 15
FIT_STEPS = 200


def fit_time_constant(times, differences, shortest):
    """The time constant, start and final value of the first-order growth that fits the record best.

    The growth after the loop's search was seen to be slower than the pseudo-resistors' R C, so the time constant
    is fitted too, over a logarithmic grid from a third of R C up to LONGEST_FIT record lengths. A best fit at the
    top of the grid means that the record cannot tell the final value, and is returned as None.
    """
    shortest = finite("tau", shortest) / 3
    longest = LONGEST_FIT * max(finite("time", time) for time in times)
    if shortest <= 0 or longest <= shortest:
        raise MissingValue("the time constant and the record length must be positive")
    best = None
    for step in range(FIT_STEPS + 1):
        tau = shortest * (longest / shortest) ** (step / FIT_STEPS)
        start, final = fit_growth(times, differences, tau)
        error = sum((grown(start, final, tau, time) - value) ** 2 for time, value in zip(times, differences))
        if best is None or error < best[0]:
            best = (error, step, tau, start, final)
    error, step, tau, start, final = best
    if step == FIT_STEPS:
        return None
    return tau, start, final, math.sqrt(error / len(times))


def end_value(times, differences, tau, seconds=CONVERSION_SECONDS):
    """The larger in magnitude of the two extrapolations, with R C and with the fitted time constant.

    Returns the value, the fitted time constant and the rms misfit, or None for the value when the fitted time
    constant is beyond what the record can tell.
    """
    with_rc = extrapolate(times, differences, tau, seconds)
    fitted = fit_time_constant(times, differences, tau)
    if fitted is None:
        return None, None, None
    fit_tau, start, final, misfit = fitted
    with_fit = grown(start, final, fit_tau, seconds)
    return (with_rc if abs(with_rc) > abs(with_fit) else with_fit), fit_tau, misfit


def worst(values):
    """The value of largest magnitude, and its index."""
    if not values:
        raise MissingValue("there are no samples")
    index = max(range(len(values)), key=lambda place: abs(finite(f"sample {place + 1}", values[place])))
    return index, values[index]


def config_text():
    return "\n".join([
        'include = "signoff/hipsi.toml"', "",
        "[[bench]]", 'name = "ripple_tau"', 'deck = "benches/ripple_tau.sp"', 'post = "python3 -m hipsi.post ripple_tau"', "",
        "[[bench]]", 'name = "ripple_growth"', 'deck = "benches/ripple_growth.sp"',
        'post = "python3 -m hipsi.post ripple_growth"', "minutes = 90", "",
        "[[spec]]", 'name = "ripple_growth_record"', 'figure = "ripple_growth.last_mv"', "min = -300", "max = 300",
        'unit = "mV"', f"samples = {SAMPLES}", f'corners = ["{CORNER}"]',
        'reason = "the growth of the ripple follows each sample\'s own offsets"',
        'about = "transistors, fixed-seed mismatch: window-end difference 2 ms after the release in mode 00 at gain 64"',
        ""])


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
    """Each sample's times (s) and window-end differences (V), or the reason it has none."""
    logs = sorted((run.out / "spec" / "ripple_growth").glob("*/run.log"), key=lambda log: natural(log.parent.name))
    if len(logs) != samples:
        raise MissingValue(f"{len(logs)} ripple_growth runs under {run.out}, not {samples}")
    found = []
    for log in logs:
        try:
            figures = ripple_growth(log.read_text(errors="replace"))
            times = [1e-6 * figures[f"time{index}_us"] for index in range(len(GROWTH_FRAMES))]
            differences = [1e-3 * figures[f"diff{index}_mv"] for index in range(len(GROWTH_FRAMES))]
            found.append((log.parent.name, (times, differences)))
        except (OSError, MissingValue) as error:
            found.append((log.parent.name, f"FAILED: {error}"))
    return found


def judge(samples, tau):
    """Each sample's extrapolated difference at the end of the conversion, and the verdict of the set.

    A sample whose record cannot tell its final value fails, as does one that printed no record.
    """
    ends, failed, unresolved = [], [], []
    for name, record in samples:
        if isinstance(record, str):
            failed.append(name)
            continue
        value, fit_tau, misfit = end_value(*record, tau)
        if value is None:
            unresolved.append(name)
        else:
            ends.append((name, value, fit_tau, misfit))
    if failed or not ends:
        return ends, f"FAILED: {len(failed)} of {len(samples)} samples printed no record"
    index, value = worst([end for _, end, _, _ in ends])
    if unresolved:
        return ends, (f"FAILED: the 2 ms record cannot tell the final value of {', '.join(unresolved)}; "
                      f"the worst of the others, {ends[index][0]}, ends at {1e3 * value:.4g} mV")
    inside = abs(value) <= SPARE_VOLTS
    return ends, (f"{'inside' if inside else 'OUTSIDE'}: the worst sample, {ends[index][0]}, ends at "
                  f"{1e3 * value:.4g} mV against {1e3 * SPARE_VOLTS:.0f} mV")


def section(condition, signal, tau, tau_error, samples, samples_error):
    lines = [f"## {condition}, bridge difference {SIGNALS[signal]}V", ""]
    if tau is None:
        return lines + [f"**FAILED**: no time constant, {tau_error}", ""], "FAILED: no time constant"
    if samples is None:
        return lines + [f"**FAILED**: {samples_error}", ""], "FAILED: no samples"
    seconds = tau["tau_ms"] / 1e3
    ends, verdict = judge(samples, seconds)
    ended = {name: (value, fit_tau, misfit) for name, value, fit_tau, misfit in ends}
    lines += ["| Sample | After the release (mV) | After 2 ms (mV) | Fitted time constant (ms) | Misfit rms (mV) "
              "| At the end of N = 4096 (mV) |", "|---|---|---|---|---|---|"]
    for name, record in samples:
        if isinstance(record, str):
            lines.append(f"| {name} | **{record}** | | | | |")
        elif name not in ended:
            lines.append(f"| {name} | {1e3 * record[1][0]:.4g} | {1e3 * record[1][-1]:.4g} | beyond the record | "
                         "| **not told** |")
        else:
            value, fit_tau, misfit = ended[name]
            lines.append(f"| {name} | {1e3 * record[1][0]:.4g} | {1e3 * record[1][-1]:.4g} | {1e3 * fit_tau:.3g} "
                         f"| {1e3 * misfit:.3g} | {1e3 * value:.4g} |")
    worst_name = None
    if ends:
        worst_name = ends[worst([end for _, end, _, _ in ends])[0]][0]
    if worst_name is not None:
        times, differences = dict(samples)[worst_name]
        _, fit_tau, _ = ended[worst_name]
        start, final = fit_growth(times, differences, fit_tau)
        lines += ["", f"The worst sample, {worst_name}, against the time from the release, with its fitted growth:", "",
                  "| Time (ms) | Difference (mV) | Fitted (mV) |", "|---|---|---|"]
        for time, difference in zip(times, differences):
            fitted = grown(start, final, fit_tau, time)
            lines.append(f"| {1e3 * time:.3f} | {1e3 * difference:.4g} | {1e3 * fitted:.4g} |")
    lines += ["", verdict if verdict.startswith("inside") else f"**{verdict}**", ""]
    return lines, verdict


# what each condition and signal is, for the record
SUPPLIES = {"ff_hot": "at 1.9 V", "ff_hot_1v7": "at 1.7 V (`--at vdd=1.7`)"}
DIFFERENCES = {"zero": "zero bridge difference", "plus9mv": "+9.0 mV"}


def ran(groups, kept=()):
    """A sentence that names the supplies and differences that this record holds, and the runs kept from before."""
    if not groups:
        return "No sample run was made."
    parts = [f"{SUPPLIES[condition]} with {DIFFERENCES[signal]}" for condition, signal in groups]
    text = f"This record holds the runs {', '.join(parts)}."
    missing = [f"{SUPPLIES[condition]} with {DIFFERENCES[signal]}" for condition in CONDITIONS for signal in SIGNALS
               if (condition, signal) not in groups]
    if missing:
        text += f" The runs {', '.join(missing)} are not in it."
    if kept:
        text += f" The runs {', '.join(kept)} were kept from an earlier call, and may come from an earlier netlist."
    return text


def document(command, taus, groups, runs=(), kept=()):
    facts = [
        "Each sample runs the CCIA with the ripple comparator, the controller and the phase drivers, loaded by 6 pF",
        "a side, from RST_N through the ripple loop's search into a conversion of N = 4096 in mode 00 at gain 64,",
        "with a bridge of 2.5 kOhm a side at VDDA/2. It records the window-end difference (CS1 minus CS2) in 13 frames",
        f"up to 2 ms after the release, over {SAMPLES} fixed-seed mismatch samples at {CORNER}.", ran(groups, kept),
        "The pseudo-resistors' time constant R C of each supply comes from the `ripple_tau` bench, which drives both",
        "OTA inputs with the same small-signal current and takes R C from the pole of their impedance.",
        campaign.netlists(runs),
    ]
    lines = campaign.header("Chopper ripple through a conversion of N = 4096", command, facts)
    lines += [" ".join([
        "Each record is fitted by least squares to a first-order growth d(t) = d1 + (d0 - d1) exp(-t / tau), once",
        "with tau = R C and once with tau fitted too, over a grid from a third of R C up to",
        f"{LONGEST_FIT} record lengths. The difference at the end of the conversion,",
        f"{1e3 * CONVERSION_SECONDS:.2f} ms after the release, is the larger in magnitude of the two extrapolations",
        "(`hipsi.ripple.end_value`). A sample whose best fit lies at the top of the grid has a growth that the record",
        "cannot tell, and fails. Every sample must stay within the modulator's spare range of",
        f"{1e3 * SPARE_VOLTS:.0f} mV, its 0.9 V full scale less the CCIA's 0.6 V full-scale output."]), ""]
    lines += ["## Time constants", "", "| Supply | R C (ms) | R (GOhm) | C (pF) |", "|---|---|---|---|"]
    for condition, (tau, error) in taus.items():
        if tau is None:
            lines.append(f"| {condition} | **FAILED: {error}** | | |")
        else:
            lines.append(f"| {condition} | {tau['tau_ms']:.4g} | {tau['resistance_gohm']:.4g} | {tau['capacitance_pf']:.4g} |")
    lines.append("")
    verdicts = []
    for (condition, signal), (samples, error) in groups.items():
        tau, tau_error = taus.get(condition, (None, "not run"))
        part, verdict = section(condition, signal, tau, tau_error, samples, error)
        lines += part
        verdicts.append(f"{condition} {signal}: {verdict}")
    inside = bool(verdicts) and all(": inside" in verdict for verdict in verdicts)
    lines += ["## Verdict", ""] + [f"- {verdict}" for verdict in verdicts]
    return "\n".join(lines) + "\n", inside, verdicts


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m hipsi.ripple")
    parser.add_argument("-j", "--cores", type=int, default=1)
    parser.add_argument("--conditions", default=",".join(CONDITIONS))
    parser.add_argument("--signals", default=",".join(SIGNALS))
    parser.add_argument("--out", type=Path, default=Path("build/ripple"))
    parser.add_argument("--doc", type=Path, default=Path("doc/ripple.md"))
    parser.add_argument("--command", default="make ripple")
    parser.add_argument("--reuse", action="store_true", help="keep the runs that an earlier call finished under --out")
    options = parser.parse_args(arguments)
    conditions = [name for name in options.conditions.split(",") if name]
    signals = [name for name in options.signals.split(",") if name]
    if not conditions or set(conditions) - set(CONDITIONS):
        parser.error(f"conditions are {', '.join(CONDITIONS)}")
    if not signals or set(signals) - set(SIGNALS):
        parser.error(f"signals are {', '.join(SIGNALS)}")
    if options.cores < 1:
        parser.error("at least one core is needed")

    # the time constant of each supply on one core, the samples on the rest
    options.out.mkdir(parents=True, exist_ok=True)
    config = options.out / "ripple.toml"
    config.write_text(config_text())
    tau_runs, sample_runs = {}, {}
    for condition in conditions:
        out = options.out / condition / "tau"
        command = campaign.signoff_sim(config, "ripple_tau", CORNER, out, at=CONDITIONS[condition])
        tau_runs[condition] = campaign.Run(f"{condition} tau", command, out)
        for signal in signals:
            out = options.out / condition / signal
            at = CONDITIONS[condition] + [f"signal={SIGNALS[signal]}"]
            command = campaign.signoff_sim(config, "ripple_growth", CORNER, out, at=at, samples=SAMPLES,
                                           cores=options.cores)
            sample_runs[condition, signal] = campaign.Run(f"{condition} {signal}", command, out,
                                                          cores=min(options.cores, SAMPLES))
    runs = list(tau_runs.values()) + list(sample_runs.values())
    pending, kept = [], []
    for run in runs:
        if options.reuse and (run.out / "spec" / "values.csv").exists() and run.log.exists():
            run.returncode, run.text = 0, run.log.read_text(errors="replace")
            kept.append(run.name)
            print(f"ripple: {run.name} kept from {run.out}", flush=True)
        else:
            pending.append(run)
    campaign.run_all(pending, options.cores, "ripple")

    # extrapolate each sample
    taus, groups = {}, {}
    for condition, run in tau_runs.items():
        try:
            taus[condition] = (read_tau(run), "")
        except (OSError, ValueError) as error:
            taus[condition] = (None, str(error))
    for key, run in sample_runs.items():
        try:
            groups[key] = (read_samples(run, SAMPLES), "")
        except (OSError, ValueError) as error:
            groups[key] = (None, str(error))
    text, inside, verdicts = document(options.command, taus, groups, runs, kept)
    options.doc.write_text(text)
    print(text, end="")
    for verdict in verdicts:
        print(f"ripple: {verdict}", flush=True)
    return 0 if inside else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
