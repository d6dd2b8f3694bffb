"""Behavioural model of the converter"""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import signal

from . import decode

BOLTZMANN = 1.380649e-23
TICK = 1 / 983.04e3
PERIOD = 16 * TICK
WINDOW = 14 * TICK
CHOPPER = 1 / (32 * TICK)
REFERENCE = decode.REFERENCE

# The first integration comes one frame after the CCIA's reset is released, and each later one a period apart.
FIRST_INTEGRATION = 32 * TICK


@dataclass(frozen=True)
class Amplifier:
    """The CCIA at one gain setting, from its block runs."""
    gain: float            # closed-loop gain, output over bridge input
    tau: float             # settling time constant in a DST window (s)
    ripple_start: float    # CS1 against CS2 window-end difference right after the reset (V)
    ripple_drift: float = 0.0  # its slope right after the reset from the OTA inputs' common-mode drain (V/s)


@dataclass(frozen=True)
class Parameters:
    """Every figure that the model takes from the block runs of one corner and mismatch sample."""
    amplifiers: dict             # Amplifier by gain setting, 16 and 64
    swing: float                 # CCIA differential output limit (V)
    offset: float                # chopped CCIA input offset (V)
    noise_frequency: np.ndarray  # Hz
    noise_density: np.ndarray    # unchopped CCIA, input-referred at gain 64 (V/rtHz)
    pseudo_tau: float            # OTA input nodes' R C (s)
    cs1: float                   # sampling capacitors, CDAC and CF1, each side's mean (F)
    cs2: float
    cdac: float
    cf1: float
    integrator2_ratio: float     # integ2 sampling over feedback capacitance
    sum_weights: tuple           # passive sum, V1 and V2 weights
    integrator_gain: tuple       # open-loop DC gains of the two OTAs
    integrator_swing: tuple      # differential output limits of the two OTAs (V)
    comparator_offset: float     # sum-node voltage at which the decision turns (V)
    comparator_noise: float      # rms V at the sum node
    temperature: float           # K
    bridge_resistance: float = 5e3   # both arms of the bench bridge (Ohm)
    untrimmed_ripple: float = 0.0    # window-end difference after a reset at DAC code 0, gain 64 (V)
    dac_step: float = 0.0            # its change per DAC code (V)
    loop_offset: float = 0.0         # ripple comparator's offset referred to the difference (V)
    dac_codes: tuple = ()            # DAC code that the loop leaves, by gain setting


def settled(final, tau):
    """Window-end value of a first-order settler that starts the window from the sampling capacitor's charge at VCM."""
    return final * (1 - math.exp(-WINDOW / tau))


def ripple(amplifier, elapsed, pseudo_tau):
    """Window-end ripple after a time since the reset: the noise gain times Vos at first, then towards gm Vos/(4 fch CL).

    With r0 = 2 NG Vos and gm/CL = NG/tau, the end value is r0/(4 fch tau), reached with the pseudo-resistors' R C.
    The common-mode drain of the OTA inputs adds a difference that leaves the reset at its measured slope and levels
    off with the same R C, at that slope times R C.
    """
    start = amplifier.ripple_start
    final = start / (4 * CHOPPER * amplifier.tau) + amplifier.ripple_drift * pseudo_tau
    return start + (final - start) * (1 - math.exp(-elapsed / pseudo_tau))


def tracked_ripple(untrimmed, step, comparator_offset, codes=31):
    """Window-end difference after a reset that the ripple-reduction loop leaves, and the code it ends on.

    The comparator sees the difference plus its own offset, so the search and the tracking settle on the two
    codes either side of the one that would null that sum, within the DAC's range. Tracking moves between
    them from one reset to the next, and the worse of the two is taken. untrimmed is the difference at code 0,
    step its change per code, all at one gain setting.
    """
    if step == 0 or not math.isfinite(step):
        raise ValueError(f"the DAC step of {step!r} V a code cannot null the difference")
    null = -(untrimmed + comparator_offset) / step
    below = min(max(math.floor(null), -codes), codes)
    above = min(max(math.floor(null) + 1, -codes), codes)
    code = max((below, above), key=lambda choice: abs(untrimmed + choice * step))
    return untrimmed + code * step, code


def leakage(open_loop_gain, input_over_feedback):
    """Pole and charge-transfer gain of a switched-capacitor integrator with a finite DC gain."""
    loop = open_loop_gain / (1 + input_over_feedback)
    return 1 - input_over_feedback / open_loop_gain, 1 / (1 + 1 / loop)


def sampled_density(parameters, gain):
    """One-sided density of the CCIA noise in the sample sequence, folded by the settling time constant (R13).

    The density from .noise is limited by a first-order response of the window's time constant and folded
    from every multiple of the sampling rate into 0 to fs/2. Returns frequencies and V^2/Hz at the input.
    """
    rate = 1 / PERIOD
    tau = parameters.amplifiers[gain].tau
    frequency = np.linspace(0, rate / 2, 257)
    top = parameters.noise_frequency[-1]
    folded = np.zeros_like(frequency)
    for image in range(-int(top / rate) - 1, int(top / rate) + 2):
        shifted = np.abs(frequency + image * rate)
        inside = (shifted >= parameters.noise_frequency[0]) & (shifted <= top)
        density = np.interp(np.log(np.maximum(shifted, parameters.noise_frequency[0])), np.log(parameters.noise_frequency),
                            parameters.noise_density ** 2)
        _, response = signal.freqs([1], [tau, 1], worN=2 * math.pi * shifted)
        folded += np.where(inside, density * np.abs(response) ** 2, 0)
    return frequency, folded


def coloured_noise(frequency, density, count, repeats, generator):
    """Seeded sample sequences with a one-sided density given on 0 to fs/2."""
    length = 2 * (len(frequency) - 1)
    while length < count:
        length *= 2
    bins = np.fft.rfftfreq(length, d=1 / (2 * frequency[-1]))
    shape = np.sqrt(np.interp(bins, frequency, density) * frequency[-1])
    white = generator.standard_normal((repeats, length))
    return np.fft.irfft(np.fft.rfft(white, axis=1) * shape, n=length, axis=1)[:, :count]


def convert(parameters, bridge_volts, gain, length, repeats=1, seed=None, noisy=True):
    """D of repeated conversions of one bridge input: the CoI sum of N decisions counted 0 or 1.

    Integration k uses the decision taken before it, from d0 latched with both integrators reset, and the
    counter takes d0 to d(N-1). Even integrations are CS2's and odd ones CS1's, in opposite chopper states.
    """
    amplifier = parameters.amplifiers[gain]
    generator = np.random.default_rng(seed)
    temperature = parameters.temperature
    pole1, transfer1 = leakage(parameters.integrator_gain[0], (parameters.cs1 + parameters.cdac) / parameters.cf1)
    pole2, transfer2 = leakage(parameters.integrator_gain[1], parameters.integrator2_ratio)
    weight1, weight2 = parameters.sum_weights
    sampling = np.where(np.arange(length) % 2, parameters.cs1, parameters.cs2)

    # noise of every sample, referred to the bridge
    ccia_noise = np.zeros((repeats, length))
    white = np.zeros((repeats, length))
    comparator_noise = np.zeros((repeats, length + 1))
    if noisy:
        frequency, density = sampled_density(parameters, gain)
        # The chopper leaves the OTA's noise inside it, so its samples alternate in sign with the chopper state.
        ccia_noise = coloured_noise(frequency, density, length, repeats, generator) * (-1.0) ** np.arange(length)
        bridge = 4 * BOLTZMANN * temperature * parameters.bridge_resistance / (4 * amplifier.tau)
        ktc = 2 * BOLTZMANN * temperature * (1 / sampling + parameters.cdac / sampling ** 2) / amplifier.gain ** 2
        white = generator.standard_normal((repeats, length)) * np.sqrt(bridge + ktc)
        comparator_noise = generator.standard_normal((repeats, length + 1)) * parameters.comparator_noise

    first = np.zeros(repeats)
    second = np.zeros(repeats)
    count = np.zeros(repeats, dtype=np.int64)
    running = np.zeros(repeats, dtype=np.int64)
    decision = np.where(comparator_noise[:, 0] >= parameters.comparator_offset, 1.0, -1.0)
    for k in range(length):
        # count the decision that this integration applies
        running += (decision > 0)
        count += running

        # CCIA output at the end of the sampling window
        state = 1 if k % 2 else -1
        elapsed = FIRST_INTEGRATION + k * PERIOD
        final = (amplifier.gain * (bridge_volts + parameters.offset + ccia_noise[:, k] + white[:, k])
                 + state * ripple(amplifier, elapsed, parameters.pseudo_tau) / 2)
        sample = np.clip(settled(final, amplifier.tau), -parameters.swing, parameters.swing)

        # first integrator: CS against the CDAC into CF1; second: V1 of the period before
        charge = (sampling[k] * sample - parameters.cdac * REFERENCE * decision) / parameters.cf1
        previous = first
        first = np.clip(pole1 * first + transfer1 * charge, -parameters.integrator_swing[0], parameters.integrator_swing[0])
        second = np.clip(pole2 * second + transfer2 * parameters.integrator2_ratio * previous,
                         -parameters.integrator_swing[1], parameters.integrator_swing[1])

        # passive sum and comparator
        total = (weight1 * first + weight2 * second) / (weight1 + weight2)
        decision = np.where(total + comparator_noise[:, k + 1] >= parameters.comparator_offset, 1.0, -1.0)
    return count


def result(count, length):
    """The 11-bit result of each count."""
    return np.array([decode.result(int(value), length) for value in np.atleast_1d(count)])


def input_estimate(count, length, gain):
    """The bridge voltage that each count decodes to."""
    return np.array([decode.normalised_input(int(value), length) for value in np.atleast_1d(count)]) * REFERENCE / gain


def effective_resolution(parameters, inputs=7, repeats=24, length=1024, seed=1, gain=64):
    """log2 of the input span over the rms of repeated conversions, the worst over inputs across 90 % of the span.

    The span is 18.75 mV at gain 64 and 75 mV at gain 16.
    """
    span = 2 * REFERENCE / gain
    worst = math.inf
    for index, bridge_volts in enumerate(np.linspace(-0.45, 0.45, inputs) * span):
        estimate = input_estimate(convert(parameters, bridge_volts, gain, length, repeats, seed + index), length, gain)
        spread = np.std(estimate, ddof=1)
        bits = math.inf if spread == 0 else math.log2(span / spread)
        worst = min(worst, bits)
    return worst


def integral_nonlinearity(parameters, inputs=21, length=1024):
    """Worst deviation from the end-point line at gain 16 over the span, in ppm of the full-scale range."""
    span = REFERENCE / 16
    volts = np.linspace(-span, span, inputs)
    codes = np.array([decode.FULL_SCALE_CODE * decode.normalised_input(int(convert(parameters, value, 16, length,
                                                                                      noisy=False)[0]), length)
                      for value in volts])
    line = codes[0] + (codes[-1] - codes[0]) * (volts - volts[0]) / (volts[-1] - volts[0])
    return 1e6 * np.max(np.abs(codes - line)) / (2 * decode.FULL_SCALE_CODE)


def ripple_at_end(parameters, gain=64, length=1024):
    """CS1 against CS2 window-end difference of the CCIA at the last integration of a conversion (V)."""
    return ripple(parameters.amplifiers[gain], FIRST_INTEGRATION + (length - 1) * PERIOD, parameters.pseudo_tau)


def ideal(parameters):
    """The same parameters with every error taken out: for the known answers of the loop."""
    amplifiers = {gain: Amplifier(gain, 1e-12, 0.0) for gain in parameters.amplifiers}
    unit = parameters.cf1 / 12
    return replace(parameters, amplifiers=amplifiers, swing=math.inf, offset=0.0, cs1=4 * unit, cs2=4 * unit,
                   cdac=6 * unit, integrator2_ratio=0.5, sum_weights=(1.0, 1.0), integrator_gain=(math.inf, math.inf),
                   integrator_swing=(math.inf, math.inf), comparator_offset=0.0, comparator_noise=0.0)

