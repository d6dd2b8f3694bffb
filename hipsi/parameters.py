"""Model parameters from the block runs of one corner and mismatch sample"""

import math
import os
import re
import statistics
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import blocks, model
from .figures import MissingValue, read_table, read_values, tau_figures
from .model import BOLTZMANN, Amplifier, Parameters

# input steps of the CCIA deck at gain 64; gain 16 takes four times these
STEP = 9e-3

# kit MIM capacitance per area and per edge at the nominal corner, and its mismatch per unit
MIM_AREA = 2.0e-15
MIM_EDGE = 0.19e-15
MIM_MATCHING = 0.028

# capacitor groups by the nets of their plates
CORE_GROUPS = {
    "cs1": (("top1p", "bottom1p"), ("top1n", "bottom1n")),
    "cs2": (("top2p", "bottom2p"), ("top2n", "bottom2n")),
    "cdac": (("summingp", "dacp"), ("summingn", "dacn")),
    "cf1": (("feedbackp", "outp"), ("feedbackn", "outn")),
}
INTEGRATOR2_GROUPS = {
    "sampling": (("topp", "sampledp"), ("topn", "sampledn")),
    "feedback": (("g2p", "v2p"), ("g2n", "v2n")),
    "weight1": (("sump", "weight1p"), ("sumn", "weight1n")),
    "weight2": (("sump", "weight2p"), ("sumn", "weight2n")),
}

# comparator noise: white channel noise of the pair, integrated over the decision time
CHANNEL_NOISE_FACTOR = 1.0


def amplifier_runs(log):
    """Gain, time constant, ripple, offset and swing of the CCIA from its step deck.

    Each run prints the window-end and final outputs at +9 mV, the final at -9 mV, and the times at which the
    window's error falls through 10 % and 1 %, and then the output's drift between the window's end and the final
    value. Runs 1 and 2 are gain 64 with the chopper high and low, run 3 gain 16 with the chopper high, and run 1
    also prints the outputs at +-30 mV. CS2 samples with the chopper high.
    """
    high = blocks.echoed(log, "run_1", 5)
    low = blocks.echoed(log, "run_2", 5)
    gain16 = blocks.echoed(log, "run_3", 5)
    clipped = blocks.echoed(log, "swing", 2)
    drift_high, = blocks.echoed(log, "drift_1", 1)
    drift_low, = blocks.echoed(log, "drift_2", 1)

    def gain_and_tau(values, step):
        _, final, negative, tenth, hundredth = values
        if not hundredth > tenth:
            raise MissingValue(f"the window error falls through 1 % at {hundredth} s, not after 10 % at {tenth} s")
        return (final - negative) / (2 * step), (hundredth - tenth) / math.log(10), (final + negative) / 2

    gain_high, tau_high, middle_high = gain_and_tau(high, STEP)
    gain_low, tau_low, middle_low = gain_and_tau(low, STEP)
    gain64 = (gain_high + gain_low) / 2
    ripple64 = low[1] - high[1]
    gain_16, tau16, _ = gain_and_tau(gain16, 4 * STEP)

    # The noise gain at gain 16 is taken as (G + 1) over that at gain 64, which leaves out the input pair's capacitance.
    # A common-mode drain that differs between the OTA inputs acts as a pair offset, so its drift flips with the
    # chopper state and CS1 against CS2 sees the chopper-low drift minus the chopper-high one.
    drift64 = drift_low - drift_high
    scale16 = (gain_16 + 1) / (gain64 + 1)
    amplifiers = {
        64: Amplifier(gain64, max(tau_high, tau_low), ripple64, drift64),
        16: Amplifier(gain_16, tau16, ripple64 * scale16, drift64 * scale16),
    }
    swing = min(abs(value) for value in clipped)
    offset = (middle_high + middle_low) / 2 / gain64
    if not 0.5 < gain64 / 64 < 1.5 or not 0.5 < gain_16 / 16 < 1.5:
        raise MissingValue(f"the CCIA gains of {gain64:.4g} and {gain_16:.4g} are not near 64 and 16")
    return amplifiers, swing, offset


def noise_density(folder):
    """Frequencies and input-referred density of the unchopped CCIA at gain 64."""
    table = read_table(Path(folder) / "ccia_noise.dat", ["frequency", "inoise_spectrum"])
    frequency = np.array(table["frequency"], dtype=float)
    density = np.array(table["inoise_spectrum"], dtype=float)
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise MissingValue("the CCIA noise table has too few points, unordered frequencies or a density of 0")
    return frequency, density


def swing_of(drive, output):
    """The output magnitude at which the slope against the drive falls to half its value at the balance point."""
    slope = np.abs(np.diff(output) / np.diff(drive))
    centre = int(np.argmin(np.abs(drive[:-1] + drive[1:])))
    limits = []
    for direction in (1, -1):
        index = centre
        while 0 <= index < len(slope) and slope[index] >= slope[centre] / 2:
            index += direction
        if not 0 <= index < len(slope):
            raise MissingValue("the sweep ends before the OTA's output swing")
        limits.append(abs(output[index if direction > 0 else index + 1]))
    return min(limits)


def integrator_runs(log, folder):
    """Open-loop DC gains and differential output swings of the two integrator OTAs."""
    gains = blocks.echoed(log, "open_loop_gain", 2)
    table = read_table(Path(folder) / "integrators.dat", ["v-sweep", "output1", "output2"])
    drive = np.array(table["v-sweep"], dtype=float)
    swings = [swing_of(drive, np.array(table[name], dtype=float)) for name in ("output1", "output2")]
    if min(gains) <= 1:
        raise MissingValue(f"an integrator OTA has an open-loop gain of {min(gains)}")
    return tuple(gains), tuple(swings)


def turning_point(ramps, decisions):
    """The threshold with the fewest decisions on the wrong side of it, mid-way between two ramp values.

    A StrongARM in a noiseless transient can decide either way for inputs near its offset, so the decisions
    need not turn cleanly. Ties go to the middle of the thresholds that share the fewest disagreements.
    """
    order = np.argsort(ramps)
    ramps, decisions = np.asarray(ramps)[order], np.asarray(decisions)[order]
    thresholds = np.concatenate(([ramps[0] - 1e-6], (ramps[:-1] + ramps[1:]) / 2, [ramps[-1] + 1e-6]))
    wrong = np.array([np.sum(decisions[ramps < threshold]) + np.sum(~decisions[ramps > threshold]) for threshold in thresholds])
    best = np.flatnonzero(wrong == wrong.min())
    return float(thresholds[best[len(best) // 2]])


def comparator_runs(folder, temperature, high):
    """Offset and an estimate of the input-referred noise of the comparator, from its ramp deck.

    The offset is the ramp at which the decisions turn from 0 to 1, taken where the fewest decisions disagree. The noise is 4kT gamma/(gm T), the input
    pair's channel noise integrated over the time T from the latch edge to the decision, with the pair's gm
    averaged over that time. ngspice's transient has no device noise, so this is an estimate.
    """
    names = ["time", "v(ramp)", "v(latch)", "v(q)", "v(xdut.decisionp)", "v(xdut.decisionn)",
             "@m.xdut.xinputp.msky130_fd_pr__nfet_01v8_lvt[gm]"]
    table = {name: np.array(values, dtype=float) for name, values in read_table(Path(folder) / "comparator.dat", names).items()}
    time, latch = table["time"], table["v(latch)"]
    middle = high / 2
    rising = np.flatnonzero((latch[:-1] < middle) & (latch[1:] >= middle))
    falling = np.flatnonzero((latch[:-1] >= middle) & (latch[1:] < middle))
    if len(rising) < 64 or len(falling) < 64:
        raise MissingValue(f"the comparator run has {len(rising)} latch edges, fewer than 64")

    ramps, decisions, delays, gms = [], [], [], []
    for start in rising:
        ends = falling[falling > start]
        if not len(ends):
            break
        end = ends[0]
        ramps.append(table["v(ramp)"][start])
        decisions.append(table["v(q)"][end - 1] > middle)
        low = np.minimum(table["v(xdut.decisionp)"], table["v(xdut.decisionn)"])[start:end]
        crossed = np.flatnonzero(low < middle)
        if len(crossed):
            stop = start + crossed[0]
            delays.append(time[stop] - time[start])
            gms.append(np.mean(table["@m.xdut.xinputp.msky130_fd_pr__nfet_01v8_lvt[gm]"][start:stop + 1]))
    ramps, decisions = np.array(ramps), np.array(decisions)
    if decisions.all() or not decisions.any():
        raise MissingValue("the comparator's decisions never turn over the ramp")
    offset = turning_point(ramps, decisions)
    if len(delays) < len(ramps) // 2:
        raise MissingValue("fewer than half of the comparator's decisions reach a logic level")
    delay, gm = statistics.median(delays), statistics.median(gms)
    if not (delay > 0 and gm > 0):
        raise MissingValue(f"the comparator's decision time {delay} s or gm {gm} S is not positive")
    return offset, math.sqrt(4 * BOLTZMANN * temperature * CHANNEL_NOISE_FACTOR / (gm * delay))


def subcircuit(netlist, name):
    """The lines of one .subckt of a netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends", netlist)
    if not match:
        raise MissingValue(f"the netlist has no subcircuit {name}")
    return match.group(0).splitlines()


def unit_capacitance(width, length, multiplier):
    """Nominal capacitance of a MIM unit and its mismatch sigma, by the kit's formulas (um, F)."""
    value = MIM_AREA * width * length + MIM_EDGE * 2 * (width + length)
    return value, value * MIM_MATCHING / math.sqrt(width * length * multiplier)


def capacitor_groups(lines, groups, generator):
    """Total capacitance of each side of each group, with one mismatch draw a unit where a generator is given."""
    totals = {name: [0.0, 0.0] for name in groups}
    counts = {name: [0, 0] for name in groups}
    for line in lines:
        fields = line.split()
        if len(fields) < 4 or fields[3].lower() != "sky130_fd_pr__cap_mim_m3_1":
            continue
        settings = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
        try:
            width, length = float(settings["w"]), float(settings["l"])
            multiplier = float(settings.get("mf", 1))
            copies = int(float(settings.get("mult", settings.get("m", 1))))
        except (KeyError, ValueError) as error:
            raise MissingValue(f"a MIM capacitor without a readable size: {line.strip()}") from error
        plates = {fields[1].lower(), fields[2].lower()}
        for name, sides in groups.items():
            for side, nets in enumerate(sides):
                if plates == set(nets):
                    value, sigma = unit_capacitance(width, length, multiplier)
                    for _ in range(copies):
                        draw = generator.standard_normal() if generator is not None else 0.0
                        totals[name][side] += value + sigma * draw
                        counts[name][side] += 1
    for name, (positive, negative) in counts.items():
        if positive == 0 or positive != negative:
            raise MissingValue(f"the {name} capacitors count {positive} and {negative} units on their two sides")
    return {name: sum(sides) / 2 for name, sides in totals.items()}


def capacitors(netlist, seed):
    """CS1, CS2, CDAC, CF1 and integ2's ratios from the netlist, with the kit's MIM mismatch for a sample's seed."""
    generator = np.random.default_rng(seed) if seed is not None else None
    core = capacitor_groups(subcircuit(netlist, "integ1_core"), CORE_GROUPS, generator)
    second = capacitor_groups(subcircuit(netlist, "integ2"), INTEGRATOR2_GROUPS, generator)
    return core, second["sampling"] / second["feedback"], (second["weight1"], second["weight2"])


def corner_of(header):
    """Temperature in kelvin and supply in volts that a run's header sets."""
    temperature = re.search(r"(?im)^\.temp\s+(\S+)", header)
    supply = re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", header)
    if not temperature or not supply:
        raise MissingValue("the run's header sets no .temp or no vdd")
    return float(temperature.group(1)) + 273.15, float(supply.group(1))


def header_text(folder):
    """The run's header: $SIGNOFF_HEADER, or in a deck bench's run the part of its deck ahead of the cells."""
    header = os.environ.get("SIGNOFF_HEADER", "")
    if header and Path(header).is_file():
        return Path(header).read_text()
    deck = Path(folder) / "run.sp"
    if deck.is_file():
        lines = deck.read_text().splitlines()
        for index, line in enumerate(lines):
            if re.match(r"(?i)\.include\s+(?:\S*/)?cells\.spice\s*$", line.strip()):
                return "\n".join(lines[1:index]) + "\n"
    raise MissingValue("the run has neither a header file nor a deck whose cells follow a header")


def dac_runs(log):
    """Window-end difference at DAC code 0 and its change per code, both at gain 64, from the CCIA's step deck.

    The deck holds the output 20 us after the release with no input, in each chopper state at codes 0 and 8,
    and prints the difference at code 0, its step per code and the code that nulls it.
    """
    untrimmed, step, _ = blocks.echoed(log, "dac_search", 3)
    if step == 0:
        raise MissingValue("the DAC moved the window-end difference by exactly nothing")
    return untrimmed, step


def rrl_comparator_offset(log):
    """The ripple comparator's offset referred to the window-end difference, in volts."""
    return 1e-3 * read_values(log, ["offset_mv"])["offset_mv"]


# block decks in the order that they run, each in a folder of its own name
DECKS = (
    blocks.DECKS / "ccia_step.sp",
    blocks.ROOT / "benches" / "rrl_comparator.sp",
    blocks.DECKS / "ccia_noise.sp",
    blocks.ROOT / "benches" / "ripple_tau.sp",
    blocks.DECKS / "integrators.sp",
    blocks.DECKS / "comparator.sp",
)


def read(folder, netlist, temperature, seed, high):
    """The model's parameters from the logs and data files that the block decks left in folder."""
    folder = Path(folder)
    amplifiers, swing, offset = amplifier_runs(blocks.read_log(folder / "ccia_step"))
    untrimmed, step = dac_runs(blocks.read_log(folder / "ccia_step"))
    loop_offset = rrl_comparator_offset(blocks.read_log(folder / "rrl_comparator"))
    amplifiers, codes = trimmed(amplifiers, untrimmed, step, loop_offset)
    frequency, density = noise_density(folder / "ccia_noise")
    pseudo_tau = 1e-3 * tau_figures(folder / "ripple_tau")["tau_ms"]
    integrator_gain, integrator_swing = integrator_runs(blocks.read_log(folder / "integrators"), folder / "integrators")
    comparator_offset, comparator_noise = comparator_runs(folder / "comparator", temperature, high)
    core, ratio, weights = capacitors(netlist, seed)

    return Parameters(amplifiers=amplifiers, swing=swing, offset=offset, noise_frequency=frequency,
                      noise_density=density, pseudo_tau=pseudo_tau, cs1=core["cs1"], cs2=core["cs2"],
                      cdac=core["cdac"], cf1=core["cf1"], integrator2_ratio=ratio, sum_weights=weights,
                      integrator_gain=integrator_gain, integrator_swing=integrator_swing,
                      comparator_offset=comparator_offset, comparator_noise=comparator_noise, temperature=temperature,
                      untrimmed_ripple=untrimmed, dac_step=step, loop_offset=loop_offset, dac_codes=codes)


def trimmed(amplifiers, untrimmed, step, loop_offset):
    """Each gain's ripple after a reset with the ripple-reduction loop's code, and the codes.

    The loop searches at the gain in use, where the difference and the DAC's share of it scale with the noise gain,
    taken as (G + 1) over that at gain 64 as for the untrimmed ripple.
    """
    found, codes = {}, {}
    for gain, amplifier in amplifiers.items():
        scale = (amplifier.gain + 1) / (amplifiers[64].gain + 1)
        residual, codes[gain] = model.tracked_ripple(untrimmed * scale, step * scale, loop_offset)
        found[gain] = replace(amplifier, ripple_start=residual)
    return found, codes


def measure(header, netlist_path, folder, temperature, seed, high):
    """Runs every block deck at the run's corner and sample and returns the model's parameters."""
    netlist_path = Path(netlist_path).resolve()
    for deck in DECKS:
        blocks.run(deck, header, netlist_path, folder)
    return read(folder, netlist_path.read_text(), temperature, seed, high)


def from_environment(folder):
    """Parameters at the corner and sample that signoff sets in the environment of the run."""
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        high = float(os.environ["SIGNOFF_VDD"])
        netlist = os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        raise MissingValue(f"the run's corner is not set in the environment: {error}") from error
    seed_text = os.environ.get("SIGNOFF_SEED", "").strip()
    seed = int(seed_text) if seed_text else None
    return measure(header_text(folder), netlist, Path(folder) / "blocks", temperature, seed, high)
