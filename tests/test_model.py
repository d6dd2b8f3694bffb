# Model and block-run readers

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from hipsi import blocks, model, parameters
from hipsi.figures import MissingValue

CELLS = Path(__file__).resolve().parent.parent / "cells"


def typical():
    amplifiers = {gain: model.Amplifier(gain, 1.2e-6, 0.0) for gain in (16, 64)}
    return model.Parameters(
        amplifiers=amplifiers, swing=1.5, offset=0.0, noise_frequency=np.array([10.0, 1e3, 1e7]),
        noise_density=np.array([17e-9, 17e-9, 17e-9]), pseudo_tau=1.0, cs1=6e-12, cs2=6e-12, cdac=9e-12,
        cf1=18e-12, integrator2_ratio=0.5, sum_weights=(1.0, 1.0), integrator_gain=(675.0, 915.0),
        integrator_swing=(1.4, 1.4), comparator_offset=0.0, comparator_noise=0.0, temperature=300.0)


# loop
def test_ideal_loop_converts_ten_millivolts_at_gain_16_to_1225():
    count = model.convert(model.ideal(typical()), 10.0e-3, 16, 64, noisy=False)
    assert int(count[0]) == 1225
    assert int(model.result(count, 64)[0]) == 273


def test_ideal_loop_follows_the_sign_of_the_input():
    low = int(model.convert(model.ideal(typical()), -10.0e-3, 16, 64, noisy=False)[0])
    assert low == 64 * 65 // 2 - 1225


def test_doubled_noise_density_costs_one_bit():
    # Without temperature, the bridge, kT/C and comparator terms are gone and only the CCIA's noise is left.
    quiet = replace(typical(), temperature=0.0)
    louder = replace(quiet, noise_density=2 * quiet.noise_density)
    assert model.effective_resolution(quiet) - model.effective_resolution(louder) == pytest.approx(1.0, abs=0.05)


def test_resolution_of_the_typical_parameters_lies_near_the_budget():
    assert 15.0 < model.effective_resolution(typical()) < 16.5


def test_halved_time_constant_squares_the_settling_error():
    tau = 2.0e-6
    error = 1 - model.settled(1.0, tau)
    assert 1 - model.settled(1.0, tau / 2) == pytest.approx(error ** 2, rel=1e-9)
    assert error == pytest.approx(math.exp(-14 / 983.04e3 / tau), rel=1e-9)


def test_ripple_grows_from_its_start_with_the_pseudo_resistors():
    amplifier = model.Amplifier(64, 1.0e-6, 0.02)
    assert model.ripple(amplifier, 0.0, 1e-3) == pytest.approx(0.02)
    assert model.ripple(amplifier, 1.0, 1e-3) == pytest.approx(0.02 / (4 * 30720 * 1.0e-6), rel=1e-6)
    assert model.ripple(replace(amplifier, ripple_start=-0.02), 1.0, 1e-3) < 0


def test_ripple_drift_leaves_the_reset_at_its_slope_and_levels_off_with_the_pseudo_resistors():
    # 0.5 V/ms with no start: 0.5 mV after 1 us, 0.5 V (1 - 1/e) after one R C of 1 ms, and 0.5 V at the end
    drifting = model.Amplifier(64, 1.0e-6, 0.0, 500.0)
    assert model.ripple(drifting, 0.0, 1e-3) == 0.0
    assert model.ripple(drifting, 1e-6, 1e-3) == pytest.approx(0.5e-3, rel=1e-3)
    assert model.ripple(drifting, 1e-3, 1e-3) == pytest.approx(0.5 * (1 - math.exp(-1)), rel=1e-9)
    assert model.ripple(drifting, 1.0, 1e-3) == pytest.approx(0.5, rel=1e-9)
    assert model.ripple(replace(drifting, ripple_drift=-500.0), 1e-3, 1e-3) == pytest.approx(-0.5 * (1 - math.exp(-1)))


def test_ripple_drift_adds_to_the_growth_from_the_start():
    amplifier = model.Amplifier(64, 1.0e-6, 0.02, -100.0)
    alone = model.ripple(replace(amplifier, ripple_drift=0.0), 2e-3, 1e-3)
    assert model.ripple(amplifier, 2e-3, 1e-3) - alone == pytest.approx(-0.1 * (1 - math.exp(-2)), rel=1e-9)


def test_ripple_at_the_end_of_a_conversion_holds_the_drift():
    values = replace(typical(), pseudo_tau=1.3e-3, amplifiers={64: model.Amplifier(64, 1.0e-6, 0.0, 200.0)})
    elapsed = model.FIRST_INTEGRATION + 1023 * model.PERIOD
    assert model.ripple_at_end(values) == pytest.approx(0.2 * 1.3 * (1 - math.exp(-elapsed / 1.3e-3)), rel=1e-9)


def test_sampled_white_noise_has_the_first_order_noise_bandwidth():
    values = replace(typical(), amplifiers={64: model.Amplifier(64, 1.0e-6, 0.0)})
    frequency, density = model.sampled_density(values, 64)
    variance = np.trapezoid(density, frequency)
    assert variance == pytest.approx((17e-9) ** 2 / (4 * 1.0e-6), rel=0.05)


def test_coloured_noise_has_the_variance_of_its_density():
    frequency = np.linspace(0, 30720, 257)
    density = np.full_like(frequency, 4e-12)
    sequence = model.coloured_noise(frequency, density, 4096, 64, np.random.default_rng(3))
    assert np.var(sequence) == pytest.approx(4e-12 * 30720, rel=0.05)


def test_leakage_of_an_infinite_gain_is_none():
    assert model.leakage(math.inf, 0.8) == (1.0, 1.0)
    pole, transfer = model.leakage(1000.0, 0.8)
    assert pole == pytest.approx(1 - 0.8e-3)
    assert transfer == pytest.approx(1 / (1 + 1.8e-3))


# block-run readers
def amplifier_log(tau64, tau16, drifts=(120.0, -30.0, 40.0)):
    tenth = 53e-6
    return (f"run_1 = 0.575 0.576 -0.576 {tenth} {tenth + tau64 * math.log(10)}\n"
            f"swing = 1.5 -1.6\n"
            f"drift_1 = {drifts[0]}\n"
            f"run_2 = 0.585 0.586 -0.566 {tenth} {tenth + tau64 * math.log(10)}\n"
            f"drift_2 = {drifts[1]}\n"
            f"run_3 = 0.575 0.576 -0.576 {tenth} {tenth + tau16 * math.log(10)}\n"
            f"drift_3 = {drifts[2]}\n")


def test_amplifier_runs_give_gain_time_constant_ripple_and_swing():
    amplifiers, swing, offset = parameters.amplifier_runs(amplifier_log(1.2e-6, 0.4e-6))
    assert amplifiers[64].gain == pytest.approx((1.152 / 0.018 + 1.152 / 0.018) / 2)
    assert amplifiers[64].tau == pytest.approx(1.2e-6)
    assert amplifiers[16].tau == pytest.approx(0.4e-6)
    assert amplifiers[16].gain == pytest.approx(1.152 / 0.072)
    # the chopper-low run is CS1's, so the ripple is low minus high
    assert amplifiers[64].ripple_start == pytest.approx(0.010)
    assert swing == pytest.approx(1.5)
    assert offset == pytest.approx(0.005 / amplifiers[64].gain)


def test_amplifier_runs_take_the_ripple_drift_as_chopper_low_minus_high():
    # CS1 samples with the chopper low, so -30 V/s low and +120 V/s high give -150 V/s at gain 64
    amplifiers, _, _ = parameters.amplifier_runs(amplifier_log(1.2e-6, 0.4e-6))
    assert amplifiers[64].ripple_drift == pytest.approx(-150.0)
    assert amplifiers[16].ripple_drift == pytest.approx(-150.0 * (16.0 + 1) / (64.0 + 1), rel=1e-9)
    swapped, _, _ = parameters.amplifier_runs(amplifier_log(1.2e-6, 0.4e-6, (-30.0, 120.0, 40.0)))
    assert swapped[64].ripple_drift == pytest.approx(150.0)


@pytest.mark.parametrize("damage", [("drift_2 = -30.0\n", ""), ("drift_1 = 120.0", "drift_1 = fast"),
                                    ("drift_1 = 120.0", "drift_1 = 120.0 40.0"),
                                    ("drift_2 = -30.0\n", "drift_2 = -30.0\ndrift_2 = -30.0\n")])
def test_amplifier_runs_with_a_missing_or_garbled_drift_fail(damage):
    with pytest.raises(blocks.BlockRunError):
        parameters.amplifier_runs(amplifier_log(1.2e-6, 0.4e-6).replace(*damage))


def test_trimmed_keeps_each_gains_drift():
    amplifiers = {64: model.Amplifier(64.0, 1e-6, 0.5, -150.0), 16: model.Amplifier(16.0, 0.5e-6, 0.1, -40.0)}
    found, _ = parameters.trimmed(amplifiers, 0.0104, -0.001, 0.0)
    assert found[64].ripple_drift == -150.0 and found[16].ripple_drift == -40.0


def test_amplifier_runs_fail_on_a_missing_or_garbled_run():
    with pytest.raises(blocks.BlockRunError):
        parameters.amplifier_runs(amplifier_log(1.2e-6, 0.4e-6).replace("run_2", "run_9"))
    with pytest.raises(blocks.BlockRunError):
        parameters.amplifier_runs(amplifier_log(1.2e-6, 0.4e-6).replace("0.586", "nan-ish"))
    with pytest.raises(blocks.BlockRunError):
        parameters.amplifier_runs(amplifier_log(1.2e-6, 0.4e-6).replace("swing = 1.5 -1.6", "swing = 1.5"))


def test_amplifier_runs_fail_when_the_window_errors_come_in_the_wrong_order():
    with pytest.raises(MissingValue):
        parameters.amplifier_runs(amplifier_log(-1.2e-6, 0.4e-6))


def test_swing_is_where_the_slope_halves_on_the_nearer_side():
    drive = np.linspace(-0.3, 0.3, 601)
    # slope 10 sech^2 halves where the output is 1.5 / sqrt(2) on one side and 1.2 / sqrt(2) on the other
    for low_limit, high_limit in ((1.5, 1.2), (1.2, 1.5)):
        output = np.where(drive > 0, high_limit * np.tanh(10 * drive / high_limit), low_limit * np.tanh(10 * drive / low_limit))
        assert parameters.swing_of(drive, -output) == pytest.approx(1.2 / math.sqrt(2), rel=0.02)


def test_swing_fails_when_the_sweep_stops_inside_it():
    drive = np.linspace(-0.05, 0.05, 101)
    with pytest.raises(MissingValue):
        parameters.swing_of(drive, 10 * drive)


def write_comparator(folder, offset, delay=20e-9, gm=50e-6, high=1.8):
    period = 4.069e-6
    lines = [" time v(ramp) v(latch) v(q) v(xdut.decisionp) v(xdut.decisionn) "
             "@m.xdut.xinputp.msky130_fd_pr__nfet_01v8_lvt[gm]"]
    for cycle in range(80):
        start = cycle * period
        ramp = -10e-3 + 20e-3 * cycle / 80
        decided = ramp > offset
        for time, latch in ((start, 0.0), (start + 0.5e-6, 0.0), (start + 0.6e-6, high), (start + 0.6e-6 + delay / 2, high),
                            (start + 0.6e-6 + 2 * delay, high), (start + 1.5e-6, high), (start + 1.6e-6, 0.0)):
            evaluating = latch > 0 and time > start + 0.6e-6
            after = evaluating and time >= start + 0.6e-6 + 2 * delay
            q = high if decided else 0.0
            positive = (0.0 if decided else high) if after else high
            negative = (high if decided else 0.0) if after else high
            lines.append(f"{time:.9e} {ramp:.6e} {latch} {q} {positive} {negative} {gm if evaluating else 0.0}")
    (Path(folder) / "comparator.dat").write_text("\n".join(lines) + "\n")


def test_comparator_offset_has_its_sign_and_its_noise_estimate_its_scale(tmp_path):
    for offset in (2.0e-3, -3.0e-3):
        write_comparator(tmp_path, offset)
        found, noise = parameters.comparator_runs(tmp_path, 300.0, 1.8)
        assert found == pytest.approx(offset, abs=0.2e-3)
    assert noise == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300 / (50e-6 * 40e-9)), rel=0.3)


def test_comparator_run_without_a_turn_or_a_file_fails(tmp_path):
    write_comparator(tmp_path, 20e-3)
    with pytest.raises(MissingValue):
        parameters.comparator_runs(tmp_path, 300.0, 1.8)
    with pytest.raises(MissingValue):
        parameters.comparator_runs(tmp_path / "absent", 300.0, 1.8)


def test_noise_table_with_a_garbled_line_fails(tmp_path):
    rows = [" frequency inoise_spectrum onoise_spectrum"] + [f"{10 ** (1 + k / 10):.6e} 1.7e-08 1.1e-06" for k in range(20)]
    (tmp_path / "ccia_noise.dat").write_text("\n".join(rows) + "\n")
    frequency, density = parameters.noise_density(tmp_path)
    assert len(frequency) == 20 and density[0] == pytest.approx(1.7e-8)
    rows[5] = "1.0e+02 garbled 1.1e-06"
    (tmp_path / "ccia_noise.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(MissingValue):
        parameters.noise_density(tmp_path)


# capacitors from the netlist
def test_core_capacitors_are_counted_from_the_schematic():
    netlist = "\n".join((CELLS / name).read_text() for name in ("integ1_core.spice", "integ2.spice"))
    core, ratio, weights = parameters.capacitors(netlist, None)
    unit, _ = parameters.unit_capacitance(27.24, 27.24, 1)
    assert core["cs1"] == pytest.approx(4 * unit) and core["cs2"] == core["cs1"]
    assert core["cdac"] / core["cs1"] == pytest.approx(1.5)
    assert core["cf1"] / core["cs1"] == pytest.approx(3.0)
    assert ratio == pytest.approx(0.5)
    assert weights[0] == pytest.approx(weights[1])


def test_capacitor_mismatch_follows_the_seed():
    netlist = "\n".join((CELLS / name).read_text() for name in ("integ1_core.spice", "integ2.spice"))
    first, _, _ = parameters.capacitors(netlist, 4)
    again, _, _ = parameters.capacitors(netlist, 4)
    other, _, _ = parameters.capacitors(netlist, 5)
    assert first == again and first != other
    # one unit's sigma is 2.8 % um over its 27.24 um side, so four units in each of two sides give 0.051 %
    assert abs(first["cs1"] / first["cs2"] - 1) < 5 * 0.00103 / math.sqrt(4)


def test_capacitor_groups_with_unequal_sides_fail():
    lines = ["xa top1p bottom1p sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1"]
    with pytest.raises(MissingValue):
        parameters.capacitor_groups(lines, {"cs1": parameters.CORE_GROUPS["cs1"]}, None)


def test_header_comes_from_a_deck_when_no_header_file_is_set(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    (tmp_path / "run.sp").write_text("Title\n.include /kit/tt/specialized_cells.spice\n.param vdd=1.8\n.temp 27\n"
                                     ".include cells.spice\nvsupply vdda 0 1.8\n")
    assert parameters.header_text(tmp_path) == ".include /kit/tt/specialized_cells.spice\n.param vdd=1.8\n.temp 27\n"
    (tmp_path / "run.sp").write_text("Title\n.param vdd=1.8\n")
    with pytest.raises(MissingValue):
        parameters.header_text(tmp_path)


def test_echoed_values_must_be_printed_once_and_be_numbers():
    assert blocks.echoed("open_loop_gain = 675 915\n", "open_loop_gain", 2) == [675.0, 915.0]
    with pytest.raises(blocks.BlockRunError):
        blocks.echoed("open_loop_gain = 675\n", "open_loop_gain", 2)
    with pytest.raises(blocks.BlockRunError):
        blocks.echoed("open_loop_gain = 675 915\nopen_loop_gain = 1 2\n", "open_loop_gain", 2)
    with pytest.raises(blocks.BlockRunError):
        blocks.echoed("", "open_loop_gain", 2)


def test_turning_point_takes_the_fewest_disagreements_in_either_order():
    ramps = np.linspace(-10e-3, 10e-3, 201)
    decisions = ramps > 2e-3
    decisions[150:160] = False
    assert parameters.turning_point(ramps, decisions) == pytest.approx(2e-3, abs=0.15e-3)
    assert parameters.turning_point(ramps[::-1], decisions[::-1]) == pytest.approx(2e-3, abs=0.15e-3)
    assert parameters.turning_point(ramps, ramps > -4e-3) == pytest.approx(-4e-3, abs=0.15e-3)


def test_corner_is_read_from_the_header():
    assert parameters.corner_of(".temp -40\n.param vdd=1.7\n") == (pytest.approx(233.15), 1.7)
    with pytest.raises(MissingValue):
        parameters.corner_of(".param vdd=1.7\n")


def test_tracked_ripple_ends_between_the_codes_around_the_comparators_null():
    # 10 mV untrimmed, -1 mV a code and no comparator offset: the null lies at code 10 exactly, where the
    # codes 10 and 11 leave 0 and -1 mV, and the worse is kept.
    residual, code = model.tracked_ripple(0.010, -0.001, 0.0)
    assert (code, residual) == (11, pytest.approx(-0.001))
    # A comparator offset of +2.5 mV moves the null by 2.5 codes.
    residual, code = model.tracked_ripple(0.010, -0.001, 0.0025)
    assert code in (12, 13) and residual == pytest.approx(0.010 - 0.001 * code)
    assert abs(residual + 0.0025) <= 0.001


def test_tracked_ripple_follows_the_sign_of_the_step():
    first = model.tracked_ripple(0.0104, -0.001, 0.0)
    second = model.tracked_ripple(0.0104, 0.001, 0.0)
    assert first[1] == -second[1]
    assert first[0] == pytest.approx(second[0])
    assert abs(first[0]) == pytest.approx(0.0006)


def test_tracked_ripple_stops_at_the_end_of_the_range():
    residual, code = model.tracked_ripple(0.050, -0.001, 0.0)
    assert (code, residual) == (31, pytest.approx(0.019))
    residual, code = model.tracked_ripple(-0.050, -0.001, 0.0)
    assert (code, residual) == (-31, pytest.approx(-0.019))


def test_tracked_ripple_without_a_step_fails():
    with pytest.raises(ValueError):
        model.tracked_ripple(0.01, 0.0, 0.0)
    with pytest.raises(ValueError):
        model.tracked_ripple(0.01, float("nan"), 0.0)


def test_dac_runs_known_answer_and_sign():
    untrimmed, step = parameters.dac_runs("run_1 = 1 2 3 4 5\ndac_search = 0.030 -0.002 15\n")
    assert untrimmed == pytest.approx(0.030)
    assert step == pytest.approx(-0.002)
    assert parameters.dac_runs("dac_search = -0.030 0.002 15\n") == (pytest.approx(-0.030), pytest.approx(0.002))


@pytest.mark.parametrize("log", ["dac_search = 0.03 -0.002\n", "dac_search = 0.03 x 15\n", "dac_search = 0.03 0 0\n", "",
                                 "dac_search = 0.03 -0.002 15\ndac_search = 0.03 -0.002 15\n"])
def test_dac_runs_missing_garbled_or_flat_fails(log):
    with pytest.raises((blocks.BlockRunError, MissingValue)):
        parameters.dac_runs(log)


def test_rrl_comparator_offset_in_volts():
    assert parameters.rrl_comparator_offset("sign_check = 0\noffset_mv = -1.25\n") == pytest.approx(-1.25e-3)
    with pytest.raises(MissingValue):
        parameters.rrl_comparator_offset("supply_ua = 1.0\n")


def test_trimmed_scales_each_gain_by_its_noise_gain():
    amplifiers = {64: model.Amplifier(64.0, 1e-6, 0.5), 16: model.Amplifier(16.0, 0.5e-6, 0.1)}
    found, codes = parameters.trimmed(amplifiers, 0.0104, -0.001, 0.0)
    assert codes[64] == 11 and found[64].ripple_start == pytest.approx(-0.0006)
    scale = 17 / 65
    assert found[16].ripple_start == pytest.approx(scale * (0.0104 - 0.001 * codes[16]))
    assert abs(found[16].ripple_start) <= scale * 0.001 + 1e-12
    assert found[64].tau == 1e-6 and found[16].gain == 16.0
