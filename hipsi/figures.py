"""Figures of the transistor benches, from the raw values and data that their decks write."""

import cmath
import math
import re

from . import clock, decode

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class MissingValue(ValueError):
    """A value that a figure needs was not printed, or not as a number."""


def read_values(text, names):
    """The last value printed as 'name = number' for each name; any name missing or garbled fails."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise MissingValue(f"the deck printed no value for {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise MissingValue(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise MissingValue(f"{name} = {found[name]} is not a finite number")
    return values


def gain_from_pin(level, high):
    """The CCIA gain that the GAIN pin selects: 16 when low, 64 when high."""
    if level > 0.9 * high:
        return 64
    if level < 0.1 * high:
        return 16
    raise MissingValue(f"the GAIN pin at {level:.3g} V is neither low nor high on a {high:.3g} V supply")


def conversion(text, length=64):
    """The 11-bit result read on CODE at DRDY against the exact one, the supply current and the integrators' common modes.

    The input and the gain are those that the deck printed, not those that a run asked for.
    supply_current is ngspice's current into the supply source, negative while it delivers.
    """
    bits = [f"code{bit}" for bit in range(23, -1, -1)]
    names = ["vdd", "bridge_volts", "gain_level", "supply_current", "int1_cm_error", "int2_cm_error"]
    values = read_values(text, names + bits)
    count = decode.count_from_bits([values[name] for name in bits], values["vdd"])
    code = decode.result(count, length)
    gain = gain_from_pin(values["gain_level"], values["vdd"])
    ideal = decode.ideal_result(values["bridge_volts"], gain)
    return {
        "input_mv": rounded(1e3 * values["bridge_volts"]),
        "gain": gain,
        "count": count,
        "code": code,
        "ideal_code": round(ideal, 4),
        "code_error": round(code - ideal, 4),
        "supply_ua": round(-1e6 * values["supply_current"], 3),
        "int1_cm_mv": round(1e3 * values["int1_cm_error"], 3),
        "int2_cm_mv": round(1e3 * values["int2_cm_error"], 3),
    }


def check_release(values):
    """The decks sample fixed clock edges, so the release frame must start where they assume."""
    if abs(values["release_edge"] - clock.RELEASE_EDGE) > 0.1:
        raise MissingValue(f"the release frame started at clock edge {values['release_edge']:.3f}, not {clock.RELEASE_EDGE}")


SATURATION = ["tail_vds", "tail_vdsat", "cascode_vds", "cascode_vdsat"]


def saturation_margin(values, device):
    """How far a device's drain-source voltage lies beyond its saturation voltage, in mV, whatever its polarity."""
    return round(1e3 * (abs(values[f"{device}_vds"]) - abs(values[f"{device}_vdsat"])), 3)


def settling(text, input_volts=9.0e-3, gain=64):
    """Worst settling error of the window ends, the window-end difference and the gain error.

    a_* are the CCIA's differential output at the end of the CS1 and CS2 windows in the normal run,
    b_* the same windows with the clock stretched four times, taken as the final values.
    """
    values = read_values(text, ["release_edge", "a_cs1", "a_cs2", "b_cs1", "b_cs2"] + SATURATION)
    check_release(values)
    errors = []
    for window in ("cs1", "cs2"):
        final = values[f"b_{window}"]
        if final == 0:
            raise MissingValue(f"the final value of the {window} window is exactly 0")
        errors.append(100 * abs(values[f"a_{window}"] - final) / abs(final))
    mean = (values["b_cs1"] + values["b_cs2"]) / 2
    return {
        "error_pct": round(max(errors), 5),
        "window_diff_mv": round(1e3 * (values["a_cs1"] - values["a_cs2"]), 4),
        "gain_error_pct": round(100 * (mean / (gain * input_volts) - 1), 4),
        "tail_margin_mv": saturation_margin(values, "tail"),
        "cascode_margin_mv": saturation_margin(values, "cascode"),
    }


def offset(text, gain=64):
    """Input-referred offset: the mean of the CS1 and CS2 window ends over the nominal gain."""
    values = read_values(text, ["release_edge", "cs1_end", "cs2_end"])
    check_release(values)
    return {"offset_uv": round(1e6 * (values["cs1_end"] + values["cs2_end"]) / 2 / gain, 3)}


def logic_level(level, high, name):
    """A driven logic level as 0 or 1; anything between a tenth and nine tenths of the supply fails."""
    if level > 0.9 * high:
        return 1
    if level < 0.1 * high:
        return 0
    raise MissingValue(f"{name} at {level:.3g} V is neither low nor high on a {high:.3g} V supply")


def dac_code(values, release, high):
    """The ripple DAC's signed code in one release frame, from its driven sign and magnitude bits."""
    magnitude = 0
    for bit in range(4, -1, -1):
        magnitude = 2 * magnitude + logic_level(values[f"bit{bit}_{release}"], high, f"DAC bit {bit}")
    return -magnitude if logic_level(values[f"sign{release}"], high, "DAC sign") else magnitude


def rrl(text):
    """Release-frame window-end differences and DAC codes after each search and after the tracking step.

    Release 1 follows the search at gain 64 from RST_N, release 2 the reset sequence that a LEN change
    starts, and release 3 the search at gain 16 after EN.
    """
    names = ["supply", "rrl_current"]
    for release in (1, 2, 3):
        names += [f"release_edge{release}", f"cs1_end{release}", f"cs2_end{release}", f"sign{release}"]
        names += [f"bit{bit}_{release}" for bit in range(5)]
    values = read_values(text, names)
    if abs(values["release_edge1"] - clock.RELEASE_EDGE) > 0.1:
        raise MissingValue(f"the first release came at clock edge {values['release_edge1']:.3f}, not {clock.RELEASE_EDGE}")
    for release in (2, 3):
        frames = (values[f"release_edge{release}"] - values["release_edge1"]) / 32
        if frames < 1 or abs(frames - round(frames)) > 0.1 / 32:
            raise MissingValue(f"release {release} at clock edge {values[f'release_edge{release}']:.3f} is not a later frame boundary")
    codes = [dac_code(values, release, values["supply"]) for release in (1, 2, 3)]
    differences = [round(1e3 * (values[f"cs1_end{release}"] - values[f"cs2_end{release}"]), 4) for release in (1, 2, 3)]
    return {
        "diff64_mv": differences[0],
        "diff64_tracked_mv": differences[1],
        "diff16_mv": differences[2],
        "dac64": codes[0],
        "dac64_tracked": codes[1],
        "dac16": codes[2],
        "tracking_step": codes[1] - codes[0],
        "comparator_ua": round(-1e6 * values["rrl_current"], 4),
    }


def release_signal(text):
    """Shift of the release frame's window-end difference between zero and +9.0 mV, in ripple DAC steps.

    The three release frames run at one DAC code with zero bridge difference, at the same code with the
    signal, and one code up with zero difference, which gives the step. A positive step raises the difference.
    """
    names = [f"{window}_{case}" for case in ("zero", "signal", "step") for window in ("cs1", "cs2")]
    values = read_values(text, names)
    difference = {case: values[f"cs1_{case}"] - values[f"cs2_{case}"] for case in ("zero", "signal", "step")}
    step = difference["step"] - difference["zero"]
    if step <= 0:
        raise MissingValue(f"one DAC step up moved the window-end difference by {1e3 * step:.4g} mV, not up")
    return {
        "shift_steps": round((difference["signal"] - difference["zero"]) / step, 4),
        "step_mv": round(1e3 * step, 4),
        "zero_mv": round(1e3 * difference["zero"], 4),
        "signal_mv": round(1e3 * difference["signal"], 4),
    }


# frames after the release whose window ends the ripple growth deck prints
GROWTH_FRAMES = (0, 1, 2, 4, 8, 12, 16, 24, 32, 40, 48, 56, 62)


def ripple_growth(text):
    """Window-end differences of chosen frames of a long conversion, against the time from the release.

    Frame k of the list ends its CS2 window 32 (k + 1) ticks after the release; its difference is CS1's window
    end minus CS2's. The first frame's difference is the one the ripple loop nulls.
    """
    names = ["supply", "release_edge"]
    for index in range(len(GROWTH_FRAMES)):
        names += [f"cs1_end{index}", f"cs2_end{index}"]
    values = read_values(text, names)
    check_release(values)
    figures = {}
    for index, frame in enumerate(GROWTH_FRAMES):
        figures[f"time{index}_us"] = round(1e6 * 32 * (frame + 1) * clock.TICK, 4)
        figures[f"diff{index}_mv"] = round(1e3 * (values[f"cs1_end{index}"] - values[f"cs2_end{index}"]), 4)
    figures["last_mv"] = figures[f"diff{len(GROWTH_FRAMES) - 1}_mv"]
    return figures


def chopper_in_window(edges, windows):
    """How many chopper edges fall strictly inside a sampling window (start, end)."""
    for start, end in windows:
        if not start < end:
            raise MissingValue(f"a window from {start:g} to {end:g} does not end after it starts")
    return sum(any(start < edge < end for start, end in windows) for edge in edges)


def phases(text, edges=4, windows=4):
    """Chopper edges inside sampling windows, and the edge ticks that matter, from the phases deck."""
    names = [f"chop_edge{index}" for index in range(1, edges + 1)]
    names += [f"window{index}_{side}" for index in range(1, windows + 1) for side in ("start", "end")]
    values = read_values(text, names)
    spans = [(values[f"window{index}_start"], values[f"window{index}_end"]) for index in range(1, windows + 1)]
    return {"chop_in_window": chopper_in_window([values[name] for name in names[:edges]], spans)}


def read_table(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by vector name; a complex vector fills two columns."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MissingValue(f"the deck wrote no readable {path.name}: {error.strerror}") from None
    if not lines:
        raise MissingValue(f"{path.name} is empty")
    header = lines[0].lower().split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise MissingValue(f"line {number} of {path.name} holds {len(fields)} values, not {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MissingValue(f"line {number} of {path.name} is not all numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise MissingValue(f"line {number} of {path.name} holds a value that is not a finite number")
        rows.append(row)
    if not rows:
        raise MissingValue(f"{path.name} holds no data")
    columns = {}
    for name in names:
        places = [index for index, title in enumerate(header) if title == name.lower()]
        if len(places) == 1:
            columns[name] = [row[places[0]] for row in rows]
        elif len(places) == 2:
            columns[name] = [complex(row[places[0]], row[places[1]]) for row in rows]
        else:
            raise MissingValue(f"{path.name} holds {len(places)} columns named {name}, not one or two")
    return columns


def crossing(scale, values, level, rising, last=False):
    """Where values pass level, rising or falling, interpolated linearly; the first crossing or the last."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            fraction = (level - before) / (after - before)
            found.append(scale[index - 1] + fraction * (scale[index] - scale[index - 1]))
    if not found:
        raise MissingValue(f"the data never {'rise' if rising else 'fall'}s through {level:g}")
    return found[-1] if last else found[0]


def value_at(scale, values, point):
    """The value at a point of a rising scale, interpolated linearly; a point outside the scale fails."""
    for index in range(1, len(scale)):
        low, high = scale[index - 1], scale[index]
        if low <= point <= high and low < high:
            return values[index - 1] + (point - low) / (high - low) * (values[index] - values[index - 1])
    raise MissingValue(f"{point:g} lies outside the data")


def rounded(value):
    return float(f"{value:.6g}")


def monitor(log):
    """Worst signed error of the test-pin current against one tenth of the tail over the pin sweep."""
    table = read_table(log.parent / "monitor.dat", ["monitor", "tail"])
    if 0 in table["tail"]:
        raise MissingValue("the tail current is exactly 0 at a point of the sweep")
    errors = [100 * (10 * pin / tail - 1) for pin, tail in zip(table["monitor"], table["tail"])]
    return {
        "tail_ua": rounded(1e6 * table["tail"][0]),
        "monitor_ua": rounded(1e6 * table["monitor"][0]),
        "error_pct": rounded(max(errors, key=abs)),
    }


def settling_time(time, current, band=0.05):
    """The last time that a current enters the band around its final value."""
    if current[-1] == 0:
        raise MissingValue("the current ends at exactly 0")
    return crossing(time, [abs(value / current[-1] - 1) for value in current], band, rising=False, last=True)


def startup(log):
    """Time from 95% of the supply or from enable until each bias current is within 5% of its final value."""
    loads = ["vccia", "vint1", "vint2"]
    fast_names = ["time", "vdda_fast", "ena_step", "vop_fast", "von_fast", "vop_step", "von_step"]
    fast_names += [f"i(v.x{case}.{load})" for case in ("fast", "step") for load in loads]
    fast = read_table(log.parent / "startup_fast.dat", fast_names)
    slow_names = ["time", "vdda_slow", "vop_slow", "von_slow"] + [f"i(v.xslow.{load})" for load in loads]
    slow = read_table(log.parent / "startup_slow.dat", slow_names)

    # find the reference of each case
    starts = {
        "fast": (fast, crossing(fast["time"], fast["vdda_fast"], 0.95 * fast["vdda_fast"][-1], rising=True)),
        "step": (fast, crossing(fast["time"], fast["ena_step"], 0.5 * fast["ena_step"][-1], rising=True)),
        "slow": (slow, crossing(slow["time"], slow["vdda_slow"], 0.95 * slow["vdda_slow"][-1], rising=True)),
    }

    # time each current
    figures, delays = {}, []
    for case, (table, start) in starts.items():
        for load in loads:
            current = table[f"i(v.x{case}.{load})"]
            delays.append(1e6 * (settling_time(table["time"], current) - start))
            figures[f"{case}_{load}_us"] = rounded(delays[-1])
            figures[f"{case}_{load}_ua"] = rounded(1e6 * abs(current[-1]))

    # average the outputs, reset held
    for name, table, case in (("fast_ramp", fast, "fast"), ("enable", fast, "step"), ("slow_ramp", slow, "slow")):
        figures[f"ccia_cm_{name}_v"] = rounded((table[f"vop_{case}"][-1] + table[f"von_{case}"][-1]) / 2)
    figures["time_us"] = rounded(max(delays))
    return figures


NOISE_SOURCES = {
    "pair": [("xm1", "pfet_01v8_lvt"), ("xm2", "pfet_01v8_lvt")],
    "sinks": [("xm3", "nfet_01v8"), ("xm4", "nfet_01v8")],
    "ncascodes": [("xm9", "nfet_01v8"), ("xm10", "nfet_01v8")],
    "psources": [("xm11", "pfet_01v8_lvt"), ("xm12", "pfet_01v8_lvt")],
    "pcascodes": [("xm13", "pfet_01v8_lvt"), ("xm14", "pfet_01v8_lvt")],
    "switches": [(f"x{name}n", "nfet_01v8_lvt") for name in ("con_p", "con_n", "ch1_1", "ch1_2")]
    + [(f"x{name}p", "pfet_01v8_lvt") for name in ("con_p", "con_n", "ch1_1", "ch1_2")],
    "boosters": [(f"xbn_{side}.{device}", model) for side in ("a", "b")
                 for device, model in (("xt", "pfet_01v8_lvt"), ("xa", "pfet_01v8"), ("xb", "pfet_01v8"),
                                       ("xc", "nfet_01v8"), ("xd", "nfet_01v8"))]
    + [(f"xbp_{side}.{device}", model) for side in ("n", "p")
       for device, model in (("xt", "nfet_01v8"), ("xa", "nfet_g5v0d10v5"), ("xb", "nfet_g5v0d10v5"),
                             ("xc", "pfet_01v8_lvt"), ("xd", "pfet_01v8_lvt"))],
}
BIAS_RESISTOR = "onoise_r.xbias.xrs.rbody"
RIPPLE_DAC = "onoise.m.xdut.xrrl."
# outputs apart by more than this after the balance search leave the noise bench's operating point unusable
BALANCE_MV = 50.0


def device_noise(instance, model, part=""):
    return f"onoise.m.xdut.{instance}.msky130_fd_pr__{model}{part}"


def device_totals(path, prefix):
    """Columns of a .noise table that hold a whole device's output noise, for every device under an instance prefix."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MissingValue(f"the deck wrote no readable {path.name}: {error.strerror}") from None
    header = lines[0].lower().split() if lines else []
    names = sorted({name for name in header
                    if name.startswith(prefix) and name.rsplit(".", 1)[-1].startswith("msky130_fd_pr__")})
    if not names:
        raise MissingValue(f"{path.name} holds no device under {prefix}")
    return names


def dac_share(path):
    """Input-referred noise of the ripple DAC's devices, and the percent that it adds to the rest of the density."""
    names = device_totals(path, RIPPLE_DAC)
    spectrum = {name: values[0] for name, values in read_table(path, ["inoise_spectrum", "onoise_spectrum"] + names).items()}
    if spectrum["onoise_spectrum"] == 0:
        raise MissingValue(f"the output noise in {path.name} is exactly 0")
    density = spectrum["inoise_spectrum"]
    dac = density / spectrum["onoise_spectrum"] * math.sqrt(sum(spectrum[name] ** 2 for name in names))
    if not dac < density:
        raise MissingValue(f"the DAC's {dac:.4g} V/rtHz is not below the whole density of {density:.4g} V/rtHz")
    return dac, 100 * (density / math.sqrt(density ** 2 - dac ** 2) - 1)


def noise(log):
    """Input-referred density at the chopper frequency, the share of each group of devices, and the ripple DAC's share.

    The density and the groups are taken at DAC code 0, the DAC's share at full scale (code 31).
    """
    try:
        text = log.read_text()
    except OSError as error:
        raise MissingValue(f"the run left no readable log: {error.strerror}") from None
    for name, value in read_values(text, ["balance_output_mv", "dac_balance_output_mv"]).items():
        if abs(value) > BALANCE_MV:
            raise MissingValue(f"{name} = {value:g}: the balance search left the outputs apart")
    gain = read_table(log.parent / "noise_gain.dat", ["v(vop)", "v(von)"])
    names = ["inoise_spectrum", "onoise_spectrum", BIAS_RESISTOR]
    for devices in NOISE_SOURCES.values():
        names += [device_noise(*device, part) for device in devices for part in ("", ".1overf")]
    spectrum = {name: values[0] for name, values in read_table(log.parent / "noise.dat", names).items()}
    vcm = read_table(log.parent / "noise_vcm.dat", ["onoise_spectrum"])
    if spectrum["onoise_spectrum"] == 0:
        raise MissingValue("the output noise is exactly 0")

    # refer each group to the input
    scale = 1e9 * spectrum["inoise_spectrum"] / spectrum["onoise_spectrum"]
    figures = {
        "gain_30khz": rounded(abs(gain["v(vop)"][0] - gain["v(von)"][0])),
        "density_nv": rounded(1e9 * spectrum["inoise_spectrum"]),
    }
    for group, devices in NOISE_SOURCES.items():
        parts = ("", ".1overf") if group in ("pair", "sinks") else ("",)
        for part in parts:
            total = sum(spectrum[device_noise(*device, part)] ** 2 for device in devices)
            figures[f"{group}{'_flicker' if part else ''}_nv"] = rounded(scale * math.sqrt(total))
    figures["bias_resistor_nv"] = rounded(scale * spectrum[BIAS_RESISTOR])
    figures["vcm_noise_nv"] = rounded(1e9 * vcm["onoise_spectrum"][0])

    # ripple DAC at full scale
    dac, share = dac_share(log.parent / "noise_dac.dat")
    figures["dac_nv"] = rounded(1e9 * dac)
    figures["dac_share_pct"] = rounded(share)
    return figures


def phase_degrees(values):
    """Phase of complex values in degrees, continuous from point to point as ngspice's cph."""
    phases = []
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase -= 360 * round((phase - phases[-1]) / 360)
        phases.append(phase)
    return phases


def phase_margin(frequency, magnitude, phase):
    """Phase margin in degrees, folded into -180 to 180, and crossover in Hz of a loop gain.

    magnitude is linear and phase in degrees; the crossover is the last fall of the magnitude through 1.
    """
    crossover = crossing(frequency, magnitude, 1.0, rising=False, last=True)
    margin = 180 + value_at(frequency, phase, crossover)
    return margin - 360 * math.floor((margin + 180) / 360), crossover


def return_ratio(closed, ideal):
    """The loop gain T = G / (Ginf - G), from the closed-loop gain G and the ideal gain Ginf."""
    if ideal in closed:
        raise MissingValue(f"the closed-loop gain equals the ideal gain {ideal:g} exactly")
    return [gain / (ideal - gain) for gain in closed]


def loop_figures(frequency, loop):
    """Phase margin, crossover and magnitude of a loop gain given as complex values."""
    magnitude = [abs(value) for value in loop]
    return (*phase_margin(frequency, magnitude, phase_degrees(loop)), magnitude)


def middlebrook(forward_voltage, return_voltage, forward_current, return_current):
    """The loop gain T = (Tv Ti - 1) / (Tv + Ti + 2) from Middlebrook's voltage and current injection.

    Each ratio is minus the returned signal over the forward one (Tv = -v_return / v_forward, Ti = -i_return / i_forward).
    The forward voltage is taken on the probe's load side and the returned one on its driven side. The forward
    current flows into the load, and the returned one comes out of the driver.
    """
    loop = []
    for point in zip(forward_voltage, return_voltage, forward_current, return_current, strict=True):
        if point[0] == 0 or point[2] == 0:
            raise MissingValue("a forward signal of the Middlebrook probe is exactly 0")
        voltage_ratio, current_ratio = -point[1] / point[0], -point[3] / point[2]
        if voltage_ratio + current_ratio + 2 == 0:
            raise MissingValue("the voltage and current ratios of the Middlebrook probe cancel")
        loop.append((voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2))
    return loop


# Each integrator probe: its voltage sources, the nodes on their load and driven sides, and whether the
# loop is common-mode. Every probe injects 1 V or 1 A in all, half on each side.
INTEGRATOR_PROBES = {
    "int1_p1": ("vinj_a", ("v1p_a", "v1n_a"), ("outp_a", "outn_a"), False),
    "int1_p2": ("vinj_b", ("v1p_b", "v1n_b"), ("outp_b", "outn_b"), False),
    "int1_cm": ("vinj_c", ("sensep_c", "sensen_c"), ("v1p_c", "v1n_c"), True),
    "int1_gap": ("vinj_g", ("v1p_g", "v1n_g"), ("outp_g", "outn_g"), False),
    "int2_p1": ("vinj_d", ("feedbackp_d", "feedbackn_d"), ("xint2_d.v2p", "xint2_d.v2n"), False),
    "int2_p2": ("vinj_e", ("feedbackp_e", "feedbackn_e"), ("xint2_e.v2p", "xint2_e.v2n"), False),
    "int2_cm": ("vinj_f", ("sensep_f", "sensen_f"), ("xint2_f.v2p", "xint2_f.v2n"), True),
}


def both_sides(positive, negative, common_mode):
    """The sum of a probe's two sides in a common-mode loop, and their difference in a differential one."""
    return [first + second if common_mode else first - second for first, second in zip(positive, negative)]


INTEGRATOR1_PROBES = {name: probe for name, probe in INTEGRATOR_PROBES.items() if name.startswith("int1_")}

# the phase configurations whose worst margin is an integrator's figure
CONFIGURATIONS = {"int1": ("p1", "p2", "gap"), "int2": ("p1", "p2")}


def integrator_loops(folder, probes=INTEGRATOR_PROBES, stem="stability_int"):
    """Frequencies and loop gains of the integrator probes, from the voltage and the current injection run."""
    voltage_names = ["frequency"]
    current_names = ["frequency"]
    for probe, load, driven, _ in probes.values():
        voltage_names += [f"v({node})" for node in load + driven]
        current_names += [f"i({probe}_{side})" for side in ("p", "n")]
    voltage = read_table(folder / f"{stem}_voltage.dat", voltage_names)
    current = read_table(folder / f"{stem}_current.dat", current_names)
    frequency = voltage["frequency"]
    if len(frequency) != len(current["frequency"]) or not all(
            math.isclose(first, second, rel_tol=1e-9) for first, second in zip(frequency, current["frequency"])):
        raise MissingValue("the voltage and current injection runs were not taken at the same frequencies")

    # combine the sides, then the two injections
    loops = {}
    for name, (probe, load, driven, common_mode) in probes.items():
        forward = both_sides(*(voltage[f"v({node})"] for node in load), common_mode)
        returned = both_sides(*(voltage[f"v({node})"] for node in driven), common_mode)
        through = both_sides(current[f"i({probe}_p)"], current[f"i({probe}_n)"], common_mode)
        loops[name] = middlebrook(forward, returned, [1 - value for value in through], [-value for value in through])
    return frequency, loops


# Each group of gain-boost loops: its reference node and the nodes that its boosters hold on both sides.
BOOSTERS = {
    "boost_n": ("xccia.bref_n", ("xccia.fold_a", "xccia.fold_b")),
    "boost_p": ("xccia.pco_mid", ("xccia.pcs_n", "xccia.pcs_p")),
}


def ccia_low_frequency(folder, reference=1e3, flat=1.02):
    """The CCIA's DC loop gain at gain 64, and the margin of each group of its gain-boost loops.

    The OTA gain A, from the amplifier inputs to the output, is taken at the lowest frequency of the 10 mHz run,
    where it must be flat within the factor flat over the first decade. The feedback factor is T/A at the reference frequency, with
    T = G / (64 - G) from the closed-loop gain. Each booster follows its reference node, so its loop gain is
    G / (1 - G) with G the common mode of the sensed nodes over the reference, from a run of its own.
    """
    names = ["frequency", "v(vop)", "v(von)", "v(xccia.cin_p)", "v(xccia.cin_n)", "v(xccia.gate_p)", "v(xccia.gate_n)"]
    table = read_table(folder / "stability_low.dat", names)
    frequency = table["frequency"]

    # take the OTA gain and the feedback factor
    outputs = [positive - negative for positive, negative in zip(table["v(vop)"], table["v(von)"])]
    inputs = both_sides(table["v(xccia.cin_p)"], table["v(xccia.cin_n)"], False)
    gates = both_sides(table["v(xccia.gate_p)"], table["v(xccia.gate_n)"], False)
    if 0 in inputs or 0 in gates:
        raise MissingValue("the amplifier input at gain 64 is exactly 0 at a point of the low-frequency run")
    gain = [abs(output / gate) for output, gate in zip(outputs, gates)]
    loop = [abs(value) for value in return_ratio([output / drive for output, drive in zip(outputs, inputs)], 64)]
    if frequency[0] * 10 > frequency[-1] or gain[0] > flat * value_at(frequency, gain, 10 * frequency[0]):
        raise MissingValue("the OTA gain is not flat over the first decade of the low-frequency run")
    feedback = value_at(frequency, loop, reference) / value_at(frequency, gain, reference)
    figures = {"ccia_loop64_dc_db": rounded(20 * math.log10(gain[0] * feedback))}

    # take each booster loop from its reference
    names = ["frequency"]
    for node, sensed in BOOSTERS.values():
        names += [f"v({node})"] + [f"v({name})" for name in sensed]
    table = read_table(folder / "stability_boost.dat", names)
    frequency = table["frequency"]
    margins = []
    for name, (node, sensed) in BOOSTERS.items():
        if 0 in table[f"v({node})"]:
            raise MissingValue(f"the reference {node} of the {name} loops is exactly 0 at a point")
        common = both_sides(*(table[f"v({side})"] for side in sensed), True)
        closed = [value / 2 / source for value, source in zip(common, table[f"v({node})"])]
        margin, crossover, magnitude = loop_figures(frequency, return_ratio(closed, 1))
        margins.append(margin)
        figures[f"ccia_{name}_pm_deg"] = rounded(margin)
        figures[f"ccia_{name}_fc_mhz"] = rounded(crossover / 1e6)
        figures[f"ccia_{name}_dc_db"] = rounded(20 * math.log10(magnitude[0]))
    figures["ccia_boost_pm_deg"] = rounded(min(margins))
    return figures


def stability(log):
    """Phase margins and crossovers of the CCIA's and the integrators' loops.

    The CCIA's differential loop is taken at gains 64 and 16, each integrator's in its p1 and p2
    configurations, and each amplifier's common-mode loop once. The CCIA's DC loop gain comes from a
    run at gain 64 down to 10 mHz, and its gain-boost loops from a run of their own.
    """
    figures, margins = {}, []

    # take the differential loop at each gain
    for gain in (64, 16):
        names = ["frequency", "v(vop)", "v(von)", "v(xccia.cin_p)", "v(xccia.cin_n)"]
        table = read_table(log.parent / f"stability_g{gain}.dat", names)
        inputs = [positive - negative for positive, negative in zip(table["v(xccia.cin_p)"], table["v(xccia.cin_n)"])]
        outputs = [positive - negative for positive, negative in zip(table["v(vop)"], table["v(von)"])]
        if 0 in inputs:
            raise MissingValue(f"the amplifier input at gain {gain} is exactly 0 at a point")
        closed = [output / drive for output, drive in zip(outputs, inputs)]
        margin, crossover, magnitude = loop_figures(table["frequency"], return_ratio(closed, gain))
        margins.append(margin)
        figures[f"ccia_pm{gain}_deg"] = rounded(margin)
        figures[f"ccia_fc{gain}_khz"] = rounded(crossover / 1e3)
        if gain == 64:
            figures["ccia_loop64_1khz_db"] = rounded(20 * math.log10(value_at(table["frequency"], magnitude, 1e3)))
    figures["ccia_pm_deg"] = rounded(min(margins))

    # take the common-mode loop, from vcm to the sense node
    table = read_table(log.parent / "stability_cm.dat", ["frequency", "v(xccia.cm_sense)", "v(vcm_ccia)"])
    if 0 in table["v(vcm_ccia)"]:
        raise MissingValue("the common-mode test signal is exactly 0 at a point")
    closed = [sense / source for sense, source in zip(table["v(xccia.cm_sense)"], table["v(vcm_ccia)"])]
    margin, crossover, _ = loop_figures(table["frequency"], return_ratio(closed, 1))
    figures["ccia_cm_pm_deg"] = rounded(margin)
    figures["ccia_cm_fc_khz"] = rounded(crossover / 1e3)
    figures.update(ccia_low_frequency(log.parent))

    figures.update(integrator_figures(*integrator_loops(log.parent)))
    return figures


def integrator_figures(frequency, loops):
    """Margin, crossover and low-frequency gain of each integrator loop, then the worst phase configuration."""
    figures = {}
    for name, loop in loops.items():
        margin, crossover, magnitude = loop_figures(frequency, loop)
        figures[f"{name}_pm_deg"] = rounded(margin)
        figures[f"{name}_fc_mhz"] = rounded(crossover / 1e6)
        figures[f"{name}_dc_db"] = rounded(20 * math.log10(magnitude[0]))
    for integrator, configurations in CONFIGURATIONS.items():
        if f"{integrator}_{configurations[0]}" in loops:
            figures[f"{integrator}_pm_deg"] = min(figures[f"{integrator}_{name}_pm_deg"] for name in configurations)
    return figures


def core(log):
    """Phase margins of the first-integrator loop around the drawn core, worst of p1, p2 and the gap."""
    return integrator_figures(*integrator_loops(log.parent, INTEGRATOR1_PROBES, "core"))


def time_constant(frequency, impedance):
    """R, C and R C of a node from its impedance, falling from R as a single pole."""
    magnitude = [abs(value) for value in impedance]
    if len(magnitude) < 3 or magnitude[0] == 0:
        raise MissingValue("the impedance has too few points, or none at the lowest frequency")
    if abs(magnitude[1] / magnitude[0] - 1) > 0.01:
        raise MissingValue("the impedance is not flat at the lowest frequency, so the pole lies below the sweep")
    resistance = magnitude[0]
    corner = crossing(frequency, magnitude, resistance / math.sqrt(2), rising=False)
    tau = 1 / (2 * math.pi * corner)
    return {"tau_ms": 1e3 * tau, "resistance_gohm": resistance / 1e9, "capacitance_pf": 1e12 * tau / resistance}


def tau_figures(folder):
    """The pseudo-resistors' R, C and time constant from the ripple_tau deck's data file."""
    table = read_table(folder / "ripple_tau.dat", ["frequency", "impedance"])
    impedance = [value if isinstance(value, complex) else complex(value) for value in table["impedance"]]
    return {name: float(f"{value:.6g}") for name, value in time_constant(table["frequency"], impedance).items()}


def on_log(figures):
    """A bench function of the log path, for a deck that prints every raw value in its log."""
    return lambda log: figures(log.read_text())


BENCHES = {
    "conversion": on_log(conversion),
    "settling": on_log(settling),
    "offset": on_log(offset),
    "phases": on_log(phases),
    "rrl": on_log(rrl),
    "release_signal": on_log(release_signal),
    "ripple_growth": on_log(ripple_growth),
    "monitor": monitor,
    "startup": startup,
    "noise": noise,
    "stability": stability,
    "core": core,
    "ripple_tau": lambda log: tau_figures(log.parent),
}
