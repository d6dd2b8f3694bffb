"""Figures of the block benches, from the data files that their decks write."""

import cmath
import math

import pytest

from hipsi import figures, post


def write_table(path, columns):
    """Write columns as ngspice's wrdata does with one scale and vector names; a complex one fills two."""
    header, data = [], []
    for name, values in columns.items():
        if any(isinstance(value, complex) for value in values):
            header += [name, name]
            data += [[complex(value).real for value in values], [complex(value).imag for value in values]]
        else:
            header.append(name)
            data.append(values)
    lines = [" ".join(f"{title:<17}" for title in header)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in zip(*data)]
    path.write_text("\n".join(lines) + "\n")
    return path


def decades(start, stop, per_decade=20):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def two_pole(gain, first, second):
    return lambda frequency: gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


# Crossover exactly at the second pole: margin 45 degrees less the first pole's lag past 90.
LOOP_45 = two_pole(math.sqrt(2 * (1 + 1000**2)), 1e3, 1e6)
MARGIN_45 = 45 - math.degrees(math.atan(1000)) + 90

# Crossover at 1/sqrt(3) of the second pole: margin 60 degrees less the first pole's lag past 90.
CROSSOVER_60 = 1e7 / math.sqrt(3)
LOOP_60 = two_pole(math.sqrt((1 + (CROSSOVER_60 / 100) ** 2) * 4 / 3), 100, 1e7)
MARGIN_60 = 60 - math.degrees(math.atan(CROSSOVER_60 / 100)) + 90


def test_read_table_takes_real_and_complex_columns_by_name(tmp_path):
    path = write_table(tmp_path / "data.dat", {"frequency": [1.0, 2.0], "v(out)": [1 + 2j, 3 - 4j], "gain": [5.0, 6.0]})
    table = figures.read_table(path, ["frequency", "V(OUT)", "gain"])
    assert table == {"frequency": [1.0, 2.0], "V(OUT)": [1 + 2j, 3 - 4j], "gain": [5.0, 6.0]}


@pytest.mark.parametrize("text", [
    "",
    " time  a\n",
    " time  a\n 1.0  2.0\n 2.0\n",
    " time  a\n 1.0  2.0\n 2.0  3.0  4.0\n",
    " time  a\n 1.0  abc\n",
    " time  a\n 1.0  nan\n",
    " time  a\n 1.0  inf\n",
    " time  b\n 1.0  2.0\n",
    " time  a  a  a\n 1.0  2.0  3.0  4.0\n",
])
def test_garbled_or_empty_table_fails(tmp_path, text):
    (tmp_path / "data.dat").write_text(text)
    with pytest.raises(figures.MissingValue):
        figures.read_table(tmp_path / "data.dat", ["time", "a"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(figures.MissingValue):
        figures.read_table(tmp_path / "absent.dat", ["time"])


def test_crossing_interpolates_the_first_rise_and_the_last_fall():
    scale = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 2.0, 0.0, 2.0, 0.0]
    assert figures.crossing(scale, values, 0.5, rising=True) == pytest.approx(0.25)
    assert figures.crossing(scale, values, 0.5, rising=True, last=True) == pytest.approx(2.25)
    assert figures.crossing(scale, values, 0.5, rising=False) == pytest.approx(1.75)
    assert figures.crossing(scale, values, 0.5, rising=False, last=True) == pytest.approx(3.75)
    with pytest.raises(figures.MissingValue):
        figures.crossing(scale, values, 3.0, rising=True)


def test_value_at_interpolates_and_fails_outside():
    assert figures.value_at([1.0, 3.0], [10.0, 30.0], 1.5) == pytest.approx(15.0)
    with pytest.raises(figures.MissingValue):
        figures.value_at([1.0, 3.0], [10.0, 30.0], 3.5)


def monitor_run(tmp_path, ratios, tail=50e-6):
    """A pin sweep whose monitor current is the tail times each ratio."""
    voltages = [0.3 + 0.025 * index for index in range(len(ratios))]
    write_table(tmp_path / "monitor.dat", {"v-sweep": voltages, "monitor": [ratio * tail for ratio in ratios],
                                           "tail": [tail] * len(ratios)})
    return tmp_path / "run.log"


def test_monitor_known_answer(tmp_path):
    found = figures.monitor(monitor_run(tmp_path, [0.1, 0.102, 0.1005]))
    assert found == {"tail_ua": pytest.approx(50.0), "monitor_ua": pytest.approx(5.0), "error_pct": pytest.approx(2.0)}


@pytest.mark.parametrize("ratios, worst", [
    ([0.097, 0.1, 0.102], -3.0),
    ([0.102, 0.1, 0.097], -3.0),
    ([0.103, 0.1, 0.098], 3.0),
    ([0.098, 0.1, 0.103], 3.0),
])
def test_monitor_takes_the_largest_error_with_its_sign(tmp_path, ratios, worst):
    assert figures.monitor(monitor_run(tmp_path, ratios))["error_pct"] == pytest.approx(worst)


def test_monitor_without_data_or_tail_fails(tmp_path):
    with pytest.raises(figures.MissingValue):
        figures.monitor(tmp_path / "run.log")
    with pytest.raises(figures.MissingValue):
        figures.monitor(monitor_run(tmp_path, [0.1, 0.1], tail=0.0))


def rising_current(times, start, constant, final=-5e-6):
    return [0.0 if time < start else final * (1 - math.exp(-(time - start) / constant)) for time in times]


def test_settling_time_of_an_exponential():
    times = [index * 1e-9 for index in range(3001)]
    settled = figures.settling_time(times, rising_current(times, 0.5e-6, 100e-9))
    assert settled == pytest.approx(0.5e-6 + 100e-9 * math.log(20), abs=2e-9)


def test_settling_time_takes_the_last_entry_into_the_band():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    assert figures.settling_time(times, [0.0, 1.0, 1.0, 0.5, 1.0, 1.0]) == pytest.approx(3.9)
    with pytest.raises(figures.MissingValue):
        figures.settling_time(times, [1.0, 0.5, 0.0, 0.0, 0.0, 0.0])
    with pytest.raises(figures.MissingValue):
        figures.settling_time(times, [1.0] * 6)


def startup_run(tmp_path, constants, slow_start=500e-6):
    """Supply and enable ramps, with a current per load that rises with its own time constant."""
    fast_times = [index * 10e-9 for index in range(6001)]
    slow_times = [index * 200e-9 for index in range(6001)]
    fast = {"time": fast_times, "vdda_fast": [1.8 * min(max(time - 1e-6, 0) / 1e-6, 1) for time in fast_times],
            "ena_step": [1.8 * min(max(time - 10e-6, 0) / 1e-6, 1) for time in fast_times]}
    slow = {"time": slow_times, "vdda_slow": [1.8 * min(max(time - 1e-6, 0) / 1e-3, 1) for time in slow_times]}
    for case, table, start in (("fast", fast, 1.5e-6), ("step", fast, 10.5e-6), ("slow", slow, slow_start)):
        table[f"vop_{case}"] = [0.9] * 6001
        table[f"von_{case}"] = [0.94] * 6001
        for load in ("vccia", "vint1", "vint2"):
            table[f"i(v.x{case}.{load})"] = rising_current(table["time"], start, constants.get(f"{case}_{load}", 0.1e-6))
    write_table(tmp_path / "startup_fast.dat", fast)
    write_table(tmp_path / "startup_slow.dat", slow)
    return tmp_path / "run.log"


def test_startup_known_answer(tmp_path):
    found = figures.startup(startup_run(tmp_path, {"fast_vint1": 1e-6, "step_vint2": 2e-6}))
    assert found["fast_vint1_us"] == pytest.approx(1.5 - 1.95 + math.log(20), abs=0.01)
    assert found["step_vint2_us"] == pytest.approx(2 * math.log(20), abs=0.01)
    assert found["step_vccia_us"] == pytest.approx(0.1 * math.log(20), abs=0.01)
    assert found["slow_vccia_us"] == pytest.approx(500 - 951 + 0.1 * math.log(20), abs=0.2)
    assert found["fast_vccia_ua"] == pytest.approx(5.0, abs=1e-3)
    assert found["ccia_cm_enable_v"] == pytest.approx(0.92)
    assert found["time_us"] == found["step_vint2_us"]


@pytest.mark.parametrize("slowest, constant, expected", [
    ("fast_vccia", 4e-6, 1.5 + 4 * math.log(20) - 1.95),
    ("slow_vint2", 20e-6, 950 + 20 * math.log(20) - 951),
])
def test_startup_takes_the_slowest_current_first_or_last(tmp_path, slowest, constant, expected):
    found = figures.startup(startup_run(tmp_path, {slowest: constant}, slow_start=950e-6))
    assert found["time_us"] == pytest.approx(expected, abs=0.05)


def test_startup_with_a_file_or_current_missing_fails(tmp_path):
    startup_run(tmp_path, {})
    (tmp_path / "startup_slow.dat").unlink()
    with pytest.raises(figures.MissingValue):
        figures.startup(tmp_path / "run.log")
    startup_run(tmp_path, {})
    text = (tmp_path / "startup_fast.dat").read_text()
    (tmp_path / "startup_fast.dat").write_text(text.replace("i(v.xstep.vint1)", "i(v.xstep.vintx)"))
    with pytest.raises(figures.MissingValue):
        figures.startup(tmp_path / "run.log")


def dac_table(path, density, dac_sources, gain=64.0):
    """.noise output at the DAC's full scale: the density, and each DAC device's output noise with its parts."""
    spectrum = {"frequency": [30.72e3], "inoise_spectrum": [density], "onoise_spectrum": [gain * density],
                figures.device_noise("xm1", "pfet_01v8_lvt"): [gain * 5e-9]}
    for device, value in dac_sources.items():
        total = f"{figures.RIPPLE_DAC}{device}.msky130_fd_pr__pfet_01v8_lvt"
        spectrum[total] = [gain * value]
        spectrum[total + ".id"] = [gain * value / 2]
        spectrum[total + ".1overf"] = [gain * value / 3]
    return write_table(path, spectrum)


def noise_run(tmp_path, sources, gain=64.0, dac_sources=None, dac_density=18e-9, balance_mv=(0.2, -0.3)):
    """One frequency of .noise output, with every device's output noise gain times its input-referred share."""
    spectrum = {"frequency": [30.72e3], "inoise_spectrum": [17e-9], "onoise_spectrum": [gain * 17e-9],
                figures.BIAS_RESISTOR: [gain * 1e-9]}
    for devices in figures.NOISE_SOURCES.values():
        for device in devices:
            for part in ("", ".1overf"):
                spectrum[figures.device_noise(*device, part)] = [gain * sources.get(device[0] + part, 0.0)]
    write_table(tmp_path / "noise.dat", spectrum)
    write_table(tmp_path / "noise_gain.dat", {"frequency": [30.72e3], "v(vop)": [gain / 2 + 0j], "v(von)": [-gain / 2 + 0j]})
    write_table(tmp_path / "noise_vcm.dat", {"frequency": [30.72e3], "onoise_spectrum": [30e-9]})
    dac_table(tmp_path / "noise_dac.dat", dac_density, dac_sources or {"xu4s": 1e-9})
    log = tmp_path / "run.log"
    log.write_text(f"balance_na = 12.5\nbalance_output_mv = {balance_mv[0]}\n"
                   f"dac_balance_na = -840\ndac_balance_output_mv = {balance_mv[1]}\n")
    return log


def test_noise_known_answer(tmp_path):
    found = figures.noise(noise_run(tmp_path, {"xm1": 3e-9, "xm2": 4e-9, "xm1.1overf": 1e-9, "xm4": 2e-9,
                                               "xch1_2p": 12e-9, "xcon_nn": 5e-9, "xbn_b.xc": 6e-9, "xbp_n.xa": 8e-9}))
    assert found["gain_30khz"] == pytest.approx(64.0)
    assert found["density_nv"] == pytest.approx(17.0)
    assert found["pair_nv"] == pytest.approx(5.0)
    assert found["pair_flicker_nv"] == pytest.approx(1.0)
    assert found["sinks_nv"] == pytest.approx(2.0)
    assert found["switches_nv"] == pytest.approx(13.0)
    assert found["ncascodes_nv"] == 0
    assert found["boosters_nv"] == pytest.approx(10.0)
    assert found["bias_resistor_nv"] == pytest.approx(1.0)
    assert found["vcm_noise_nv"] == pytest.approx(30.0)


def test_noise_dac_share_known_answer(tmp_path):
    # DAC devices of 4.2 and 5.6 nV make 7 nV, and the other 24 nV of a 25 nV density are 1/24 below it.
    found = figures.noise(noise_run(tmp_path, {}, dac_sources={"xu4s": 4.2e-9, "xu3d": 5.6e-9}, dac_density=25e-9))
    assert found["density_nv"] == pytest.approx(17.0)
    assert found["dac_nv"] == pytest.approx(7.0)
    assert found["dac_share_pct"] == pytest.approx(100 / 24, abs=1e-4)


def test_noise_dac_share_leaves_out_the_parts_of_each_device(tmp_path):
    path = dac_table(tmp_path / "noise_dac.dat", 20e-9, {"xu0s": 1e-9})
    dac, share = figures.dac_share(path)
    assert dac == pytest.approx(1e-9)
    assert share == pytest.approx(100 * (20 / math.sqrt(399) - 1))


def test_noise_dac_share_fails_without_its_devices_or_file(tmp_path):
    noise_run(tmp_path, {})
    text = (tmp_path / "noise_dac.dat").read_text()
    (tmp_path / "noise_dac.dat").write_text(text.replace(".xrrl.", ".xother."))
    with pytest.raises(figures.MissingValue):
        figures.noise(tmp_path / "run.log")
    noise_run(tmp_path, {})
    (tmp_path / "noise_dac.dat").unlink()
    with pytest.raises(figures.MissingValue):
        figures.noise(tmp_path / "run.log")
    noise_run(tmp_path, {})
    (tmp_path / "noise_dac.dat").write_text(text.replace("6.4000000000e-08", "nan", 1))
    with pytest.raises(figures.MissingValue):
        figures.noise(tmp_path / "run.log")
    (tmp_path / "noise_dac.dat").write_text("")
    with pytest.raises(figures.MissingValue):
        figures.dac_share(tmp_path / "noise_dac.dat")


def test_noise_dac_share_fails_when_the_dac_exceeds_the_density(tmp_path):
    with pytest.raises(figures.MissingValue):
        figures.dac_share(dac_table(tmp_path / "noise_dac.dat", 3e-9, {"xu4s": 2e-9, "xu3s": 3e-9}))


def test_noise_fails_when_the_balance_search_left_the_outputs_apart(tmp_path):
    for balance in ((60.0, 0.1), (0.1, -600.0)):
        with pytest.raises(figures.MissingValue):
            figures.noise(noise_run(tmp_path, {}, balance_mv=balance))
    log = noise_run(tmp_path, {})
    log.write_text("balance_output_mv = 0.2\n")
    with pytest.raises(figures.MissingValue):
        figures.noise(log)
    log.write_text("balance_output_mv = 0.2\ndac_balance_output_mv = railed\n")
    with pytest.raises(figures.MissingValue):
        figures.noise(log)
    log.unlink()
    with pytest.raises(figures.MissingValue):
        figures.noise(log)


def test_noise_with_a_device_missing_fails(tmp_path):
    noise_run(tmp_path, {})
    text = (tmp_path / "noise.dat").read_text()
    (tmp_path / "noise.dat").write_text(text.replace("xdut.xm13.", "xdut.xm15."))
    with pytest.raises(figures.MissingValue):
        figures.noise(tmp_path / "run.log")
    noise_run(tmp_path, {})
    (tmp_path / "noise.dat").write_text(text.replace("xdut.xbp_p.xd.", "xdut.xbp_p.xe."))
    with pytest.raises(figures.MissingValue):
        figures.noise(tmp_path / "run.log")
    noise_run(tmp_path, {})
    (tmp_path / "noise_vcm.dat").unlink()
    with pytest.raises(figures.MissingValue):
        figures.noise(tmp_path / "run.log")


def test_phase_is_continuous_across_180_degrees():
    angles = [150.0, 175.0, 190.0, 215.0, 170.0]
    values = [cmath.rect(2.0, math.radians(angle)) for angle in angles]
    assert figures.phase_degrees(values) == pytest.approx(angles)
    assert figures.phase_degrees([cmath.rect(1.0, math.radians(-100.0))]) == pytest.approx([-100.0])


@pytest.mark.parametrize("loop, margin, crossover", [(LOOP_45, MARGIN_45, 1e6), (LOOP_60, MARGIN_60, CROSSOVER_60)])
def test_phase_margin_of_a_two_pole_loop(loop, margin, crossover):
    frequency = decades(10, 1e9)
    values = [loop(point) for point in frequency]
    found, found_crossover = figures.phase_margin(frequency, [abs(value) for value in values], figures.phase_degrees(values))
    assert found == pytest.approx(margin, abs=0.3)
    assert found_crossover == pytest.approx(crossover, rel=5e-3)


def test_phase_margin_folds_into_180_degrees_either_way():
    frequency, magnitude = [1.0, 2.0, 3.0], [2.0, 1.0, 0.5]
    assert figures.phase_margin(frequency, magnitude, [-180.0, -200.0, -220.0]) == pytest.approx((-20.0, 2.0))
    assert figures.phase_margin(frequency, magnitude, [180.0, 160.0, 140.0]) == pytest.approx((-20.0, 2.0))
    assert figures.phase_margin(frequency, magnitude, [-420.0, -450.0, -480.0]) == pytest.approx((90.0, 2.0))


def test_phase_margin_without_a_crossover_fails():
    frequency = decades(10, 1e9)
    for loop in (two_pole(0.5, 1e3, 1e6), two_pole(1e6, 1e8, 1e10)):
        values = [loop(point) for point in frequency]
        with pytest.raises(figures.MissingValue):
            figures.phase_margin(frequency, [abs(value) for value in values], figures.phase_degrees(values))


def split_ratios(loop, ratio):
    """Voltage and current injection ratios of a probe whose load and driven sides have the impedance ratio given.

    They obey 1 / (1 + T) = 1 / (1 + Tv) + 1 / (1 + Ti), and either alone is not the loop gain T.
    """
    return (1 + loop) * (1 + ratio) - 1, (1 + loop) * (1 + ratio) / ratio - 1


def test_middlebrook_recovers_the_loop_gain():
    frequency = decades(10, 1e9, per_decade=5)
    loops = [LOOP_60(point) for point in frequency]
    ratios = [split_ratios(loop, 0.5 + 0.3j * point / 1e6) for loop, point in zip(loops, frequency)]
    forward_voltage = [0.2 - 0.1j] * len(frequency)
    forward_current = [1e-3 + 2e-3j] * len(frequency)
    return_voltage = [-voltage * drive for (voltage, _), drive in zip(ratios, forward_voltage)]
    return_current = [-current * drive for (_, current), drive in zip(ratios, forward_current)]
    found = figures.middlebrook(forward_voltage, return_voltage, forward_current, return_current)
    for value, loop, (voltage, current) in zip(found, loops, ratios):
        assert value == pytest.approx(loop, rel=1e-9)
        assert abs(voltage / loop - 1) > 0.3 and abs(current / loop - 1) > 0.3


def test_middlebrook_with_a_swapped_pair_is_wrong():
    loop = LOOP_45(1e6)
    voltage, current = split_ratios(loop, 0.4 + 0.2j)
    forward_voltage, return_voltage, forward_current, return_current = [1.0], [-voltage], [1.0], [-current]
    assert figures.middlebrook(forward_voltage, return_voltage, forward_current, return_current)[0] == pytest.approx(loop)
    for swapped in ((return_voltage, forward_voltage, forward_current, return_current),
                    (forward_voltage, return_voltage, return_current, forward_current),
                    (forward_voltage, [voltage], forward_current, return_current)):
        assert abs(figures.middlebrook(*swapped)[0] / loop - 1) > 0.5
    # The formula is symmetric, so exchanging the two injections as a whole changes nothing.
    assert figures.middlebrook(forward_current, return_current, forward_voltage, return_voltage)[0] == pytest.approx(loop)


def test_middlebrook_without_a_forward_signal_fails():
    with pytest.raises(figures.MissingValue):
        figures.middlebrook([0j], [1.0], [1.0], [1.0])
    with pytest.raises(figures.MissingValue):
        figures.middlebrook([1.0], [1.0], [0.0], [1.0])
    with pytest.raises(figures.MissingValue):
        figures.middlebrook([1.0], [1.0], [1.0], [1.0])
    with pytest.raises(ValueError):
        figures.middlebrook([1.0, 1.0], [-1.0], [1.0], [-1.0])


INTEGRATOR_LOOPS = {"int1_p1": LOOP_60, "int1_p2": LOOP_45, "int1_cm": LOOP_60, "int1_gap": LOOP_60,
                    "int2_p1": LOOP_45, "int2_p2": LOOP_60, "int2_cm": LOOP_45}


def integrator_run(folder, loops, probes=figures.INTEGRATOR_PROBES, stem="stability_int"):
    """Both sides of every integrator probe under voltage and under current injection, as the deck writes them.

    Each probe injects 1 V or 1 A in all, so the forward side less the returned one is 1.
    """
    frequency = decades(100, 1e9)
    voltage, current = {"frequency": frequency}, {"frequency": frequency}
    for name, (probe, load, driven, common_mode) in probes.items():
        ratios = [split_ratios(loops[name](point), 0.5 * (1 + 1j * point / 1e6)) for point in frequency]
        forward = [1 / (1 + ratio) for ratio, _ in ratios]
        through = [ratio / (1 + ratio) for _, ratio in ratios]
        sign = 1 if common_mode else -1
        for nodes, values in ((load, forward), (driven, [value - 1 for value in forward])):
            voltage[f"v({nodes[0]})"] = [value / 2 for value in values]
            voltage[f"v({nodes[1]})"] = [sign * value / 2 for value in values]
        current[f"i({probe}_p)"] = [value / 2 for value in through]
        current[f"i({probe}_n)"] = [sign * value / 2 for value in through]
    write_table(folder / f"{stem}_voltage.dat", voltage)
    write_table(folder / f"{stem}_current.dat", current)


OTA_GAIN = 1e6
FEEDBACK = 1 / 75


def low_frequency_run(folder, pole=10.0, boost_n=LOOP_60, boost_p=LOOP_45):
    """The CCIA at gain 64 from 10 mHz with an OTA gain of one pole, and the run with each booster following its reference.

    The sensed nodes carry a differential part as well, which the booster figures must ignore.
    """
    frequency = decades(0.01, 1e9)
    gain = [OTA_GAIN / (1 + 1j * point / pole) for point in frequency]
    closed = [64 * value * FEEDBACK / (1 + value * FEEDBACK) for value in gain]
    columns = {"frequency": frequency, "v(vop)": [value / 2 for value in gain], "v(von)": [-value / 2 for value in gain]}
    columns["v(xccia.cin_p)"] = [value / closed_value / 2 for value, closed_value in zip(gain, closed)]
    columns["v(xccia.cin_n)"] = [-value for value in columns["v(xccia.cin_p)"]]
    columns["v(xccia.gate_p)"] = [0.5 + 0j] * len(frequency)
    columns["v(xccia.gate_n)"] = [-0.5 + 0j] * len(frequency)
    write_table(folder / "stability_low.dat", columns)
    frequency = decades(100, 1e9)
    columns = {"frequency": frequency}
    for (node, sensed), loop in zip(figures.BOOSTERS.values(), (boost_n, boost_p)):
        reference = [0.3 - 0.1j] * len(frequency)
        follower = [source * loop(point) / (1 + loop(point)) for source, point in zip(reference, frequency)]
        columns[f"v({node})"] = reference
        columns[f"v({sensed[0]})"] = [value + 0.2 for value in follower]
        columns[f"v({sensed[1]})"] = [value - 0.2 for value in follower]
    write_table(folder / "stability_boost.dat", columns)


def stability_run(tmp_path, loop64, loop16, loop_cm, integrators=None):
    """Closed-loop responses G = Ginf T / (1 + T) for the CCIA's loop gains T, and the integrator probes' data."""
    frequency = decades(10, 1e9)
    for gain, loop in ((64, loop64), (16, loop16)):
        closed = [gain * loop(point) / (1 + loop(point)) for point in frequency]
        write_table(tmp_path / f"stability_g{gain}.dat", {
            "frequency": frequency, "v(vop)": [value / 2 for value in closed], "v(von)": [-value / 2 for value in closed],
            "v(xccia.cin_p)": [0.5 + 0j] * len(frequency), "v(xccia.cin_n)": [-0.5 + 0j] * len(frequency)})
    sense = [-loop_cm(point) / (1 + loop_cm(point)) for point in frequency]
    write_table(tmp_path / "stability_cm.dat",
                {"frequency": frequency, "v(xccia.cm_sense)": sense, "v(vcm_ccia)": [-1 + 0j] * len(frequency)})
    integrator_run(tmp_path, INTEGRATOR_LOOPS | (integrators or {}))
    low_frequency_run(tmp_path)
    return tmp_path / "run.log"


def test_stability_known_answer(tmp_path):
    found = figures.stability(stability_run(tmp_path, LOOP_60, LOOP_45, LOOP_45))
    assert found["ccia_pm64_deg"] == pytest.approx(MARGIN_60, abs=0.3)
    assert found["ccia_fc64_khz"] == pytest.approx(CROSSOVER_60 / 1e3, rel=5e-3)
    assert found["ccia_pm16_deg"] == pytest.approx(MARGIN_45, abs=0.3)
    assert found["ccia_fc16_khz"] == pytest.approx(1e3, rel=5e-3)
    assert found["ccia_cm_pm_deg"] == pytest.approx(MARGIN_45, abs=0.3)
    assert found["ccia_loop64_1khz_db"] == pytest.approx(20 * math.log10(abs(LOOP_60(1e3))), abs=0.01)


def test_stability_dc_loop_gain_and_boosters_known_answer(tmp_path):
    found = figures.stability(stability_run(tmp_path, LOOP_60, LOOP_45, LOOP_45))
    assert found["ccia_loop64_dc_db"] == pytest.approx(20 * math.log10(OTA_GAIN * FEEDBACK), abs=0.01)
    assert found["ccia_boost_n_pm_deg"] == pytest.approx(MARGIN_60, abs=0.3)
    assert found["ccia_boost_n_fc_mhz"] == pytest.approx(CROSSOVER_60 / 1e6, rel=5e-3)
    assert found["ccia_boost_n_dc_db"] == pytest.approx(20 * math.log10(abs(LOOP_60(100))), abs=0.01)
    assert found["ccia_boost_p_pm_deg"] == pytest.approx(MARGIN_45, abs=0.3)
    assert found["ccia_boost_p_fc_mhz"] == pytest.approx(1.0, rel=5e-3)


@pytest.mark.parametrize("loops", [(LOOP_45, LOOP_60), (LOOP_60, LOOP_45)])
def test_stability_takes_the_worse_booster_in_either_order(tmp_path, loops):
    stability_run(tmp_path, LOOP_60, LOOP_60, LOOP_60)
    low_frequency_run(tmp_path, boost_n=loops[0], boost_p=loops[1])
    assert figures.stability(tmp_path / "run.log")["ccia_boost_pm_deg"] == pytest.approx(MARGIN_45, abs=0.3)


def test_stability_booster_of_the_wrong_sign_loses_180_degrees(tmp_path):
    stability_run(tmp_path, LOOP_60, LOOP_60, LOOP_60)
    low_frequency_run(tmp_path, boost_n=lambda frequency: -LOOP_60(frequency))
    found = figures.stability(tmp_path / "run.log")
    assert found["ccia_boost_n_pm_deg"] == pytest.approx(MARGIN_60 - 180, abs=0.3)


def test_stability_with_a_sloping_garbled_or_missing_low_frequency_run_fails(tmp_path):
    stability_run(tmp_path, LOOP_60, LOOP_60, LOOP_60)
    low_frequency_run(tmp_path, pole=0.05)
    with pytest.raises(figures.MissingValue):
        figures.stability(tmp_path / "run.log")
    low_frequency_run(tmp_path)
    path = tmp_path / "stability_boost.dat"
    path.write_text(path.read_text().replace("v(xccia.pcs_p)", "v(xccia.pcs_x)"))
    with pytest.raises(figures.MissingValue):
        figures.stability(tmp_path / "run.log")
    low_frequency_run(tmp_path)
    (tmp_path / "stability_low.dat").unlink()
    with pytest.raises(figures.MissingValue):
        figures.stability(tmp_path / "run.log")


def test_stability_integrator_known_answer(tmp_path):
    found = figures.stability(stability_run(tmp_path, LOOP_60, LOOP_45, LOOP_45))
    for name, loop in INTEGRATOR_LOOPS.items():
        margin, crossover = (MARGIN_60, CROSSOVER_60) if loop is LOOP_60 else (MARGIN_45, 1e6)
        assert found[f"{name}_pm_deg"] == pytest.approx(margin, abs=0.3)
        assert found[f"{name}_fc_mhz"] == pytest.approx(crossover / 1e6, rel=5e-3)
        assert found[f"{name}_dc_db"] == pytest.approx(20 * math.log10(abs(loop(100))), abs=0.01)
    assert found["int1_pm_deg"] == pytest.approx(MARGIN_45, abs=0.3)
    assert found["int2_pm_deg"] == pytest.approx(MARGIN_45, abs=0.3)


def test_stability_integrator_loop_of_the_wrong_sign_loses_180_degrees(tmp_path):
    inverted = lambda frequency: -LOOP_60(frequency)
    found = figures.stability(stability_run(tmp_path, LOOP_60, LOOP_45, LOOP_45, {"int2_cm": inverted}))
    assert found["int2_cm_pm_deg"] == pytest.approx(MARGIN_60 - 180, abs=0.3)


@pytest.mark.parametrize("loops", [(LOOP_45, LOOP_60), (LOOP_60, LOOP_45)])
def test_stability_takes_the_worse_gain_in_either_order(tmp_path, loops):
    found = figures.stability(stability_run(tmp_path, *loops, LOOP_60))
    assert found["ccia_pm_deg"] == pytest.approx(MARGIN_45, abs=0.3)
    assert found["ccia_cm_pm_deg"] == pytest.approx(MARGIN_60, abs=0.3)


@pytest.mark.parametrize("configuration", ["int1_p1", "int1_p2", "int1_gap", "int2_p1", "int2_p2"])
def test_stability_takes_the_worst_integrator_configuration_wherever_it_is(tmp_path, configuration):
    loops = {"int1_p1": LOOP_60, "int1_p2": LOOP_60, "int1_gap": LOOP_60, "int2_p1": LOOP_60, "int2_p2": LOOP_60}
    loops[configuration] = LOOP_45
    found = figures.stability(stability_run(tmp_path, LOOP_60, LOOP_60, LOOP_60, loops))
    integrator = configuration.split("_")[0]
    other = "int2" if integrator == "int1" else "int1"
    assert found[f"{integrator}_pm_deg"] == pytest.approx(MARGIN_45, abs=0.3)
    assert found[f"{other}_pm_deg"] == pytest.approx(MARGIN_60, abs=0.3)


def core_run(tmp_path, loops):
    """The first-integrator probes alone, as the core deck writes them."""
    integrator_run(tmp_path, loops, figures.INTEGRATOR1_PROBES, "core")
    return tmp_path / "run.log"


@pytest.mark.parametrize("configuration", ["int1_p1", "int1_p2", "int1_gap"])
def test_core_takes_the_worst_of_p1_p2_and_the_gap(tmp_path, configuration):
    loops = {"int1_p1": LOOP_60, "int1_p2": LOOP_60, "int1_gap": LOOP_60, "int1_cm": LOOP_45}
    loops[configuration] = LOOP_45
    found = figures.core(core_run(tmp_path, loops))
    assert found["int1_pm_deg"] == pytest.approx(MARGIN_45, abs=0.3)
    assert found[f"{configuration}_fc_mhz"] == pytest.approx(1.0, rel=5e-3)
    assert found["int1_cm_pm_deg"] == pytest.approx(MARGIN_45, abs=0.3)
    assert "int2_pm_deg" not in found


def test_core_without_the_gap_probe_or_a_file_fails(tmp_path):
    core_run(tmp_path, {"int1_p1": LOOP_60, "int1_p2": LOOP_60, "int1_gap": LOOP_60, "int1_cm": LOOP_60})
    path = tmp_path / "core_voltage.dat"
    path.write_text(path.read_text().replace("v(outn_g)", "v(outn_x)"))
    with pytest.raises(figures.MissingValue):
        figures.core(tmp_path / "run.log")
    path.unlink()
    with pytest.raises(figures.MissingValue):
        figures.core(tmp_path / "run.log")


def test_stability_without_a_crossover_or_a_file_fails(tmp_path):
    with pytest.raises(figures.MissingValue):
        figures.stability(stability_run(tmp_path, LOOP_60, LOOP_45, two_pole(0.5, 1e3, 1e6)))
    with pytest.raises(figures.MissingValue):
        figures.stability(stability_run(tmp_path, LOOP_60, LOOP_45, LOOP_45, {"int1_p2": two_pole(0.5, 1e3, 1e6)}))
    stability_run(tmp_path, LOOP_60, LOOP_45, LOOP_45)
    (tmp_path / "stability_g16.dat").write_text("")
    with pytest.raises(figures.MissingValue):
        figures.stability(tmp_path / "run.log")


@pytest.mark.parametrize("damage", [
    lambda text: None,
    lambda text: "",
    lambda text: text.replace("i(vinj_e_n)", "i(vinj_e_x)"),
    lambda text: text.replace("i(vinj_b_p)", "i(vinj_a_p)"),
    lambda text: text.replace("e+03 ", "e+03x ", 1),
    lambda text: "\n".join(text.splitlines()[:-1]) + "\n",
    lambda text: text.replace("1.0000000000e+02", "1.1000000000e+02", 1),
])
def test_stability_with_missing_or_garbled_integrator_data_fails(tmp_path, damage):
    stability_run(tmp_path, LOOP_60, LOOP_45, LOOP_45)
    path = tmp_path / "stability_int_current.dat"
    text = damage(path.read_text())
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(figures.MissingValue):
        figures.stability(tmp_path / "run.log")


def test_stability_with_a_voltage_node_missing_fails(tmp_path):
    stability_run(tmp_path, LOOP_60, LOOP_45, LOOP_45)
    path = tmp_path / "stability_int_voltage.dat"
    path.write_text(path.read_text().replace("v(xint2_d.v2n)", "v(xint2_d.v2m)"))
    with pytest.raises(figures.MissingValue):
        figures.stability(tmp_path / "run.log")


def test_post_reads_the_files_beside_the_log(tmp_path, capsys):
    monitor_run(tmp_path, [0.1, 0.099])
    assert post.main(["monitor", str(tmp_path / "run.log")]) == 0
    assert capsys.readouterr().out == "tail_ua = 50.0\nmonitor_ua = 5.0\nerror_pct = -1.0\n"
    (tmp_path / "monitor.dat").unlink()
    assert post.main(["monitor", str(tmp_path / "run.log")]) == 1
