"""Runs outside CI: ripple estimate, crossed-corner and full-scale tables."""

import cmath
import math
from pathlib import Path

import pytest

from hipsi import campaign, crossed, figures, fullscale, mismatch, post, ripple
from hipsi.figures import MissingValue


def test_ripple_starts_at_the_measured_difference_and_grows_to_the_open_loop_value():
    assert ripple.ripple_at(0, 0.044, 0.1) == pytest.approx(0.044)
    assert ripple.ripple_at(1e3, 0.044, 0.1) == pytest.approx(0.044 * 380 / 73)
    after_one = 0.044 * 380 / 73 + (0.044 - 0.044 * 380 / 73) / math.e
    assert ripple.ripple_at(0.1, 0.044, 0.1) == pytest.approx(after_one)
    assert ripple.ripple_at(0.1, -0.044, 0.1) == pytest.approx(-after_one)


def test_ripple_catches_a_time_constant_off_by_two():
    right = ripple.ripple_at(16.6667e-3, 0.03, 0.02)
    assert right == pytest.approx(0.03 * 380 / 73 + (0.03 - 0.03 * 380 / 73) * math.exp(-16.6667e-3 / 0.02), rel=1e-4)
    assert abs(ripple.ripple_at(16.6667e-3, 0.03, 0.04) / right - 1) > 0.2
    assert abs(ripple.ripple_at(16.6667e-3, 0.03, 0.01) / right - 1) > 0.1


@pytest.mark.parametrize("arguments", [(None, 0.01, 0.1), (0.01, math.nan, 0.1), (0.01, 0.01, None),
                                       (0.01, 0.01, 0.0), (0.01, 0.01, -0.1), (-1.0, 0.01, 0.1), (0.01, "0.02", 0.1)])
def test_ripple_without_a_valid_input_fails(arguments):
    with pytest.raises(MissingValue):
        ripple.ripple_at(*arguments)


def test_conversion_lasts_4096_modulator_periods_after_the_release_frame():
    assert ripple.CONVERSION_SECONDS == pytest.approx(4098 * 16 / 983.04e3, rel=1e-6)
    assert ripple.SPARE_VOLTS == pytest.approx(0.3)


def test_worst_sample_in_either_order():
    assert ripple.worst([0.01, -0.05, 0.04]) == (1, -0.05)
    assert ripple.worst([0.04, -0.05, 0.01][::-1]) == (1, -0.05)
    assert ripple.worst([0.06, -0.05]) == (0, 0.06)
    assert ripple.worst([-0.05, 0.06]) == (1, 0.06)
    with pytest.raises(MissingValue):
        ripple.worst([])
    with pytest.raises(MissingValue):
        ripple.worst([0.01, math.nan])


def single_pole(resistance, capacitance, start=-6, stop=6, points=20):
    frequency = [10 ** (start + index / points) for index in range((stop - start) * points + 1)]
    return frequency, [resistance / (1 + 2j * math.pi * value * resistance * capacitance) for value in frequency]


def test_time_constant_of_a_single_pole():
    found = figures.time_constant(*single_pole(5e10, 18e-12))
    assert found["tau_ms"] == pytest.approx(900, rel=0.01)
    assert found["resistance_gohm"] == pytest.approx(50, rel=1e-3)
    assert found["capacitance_pf"] == pytest.approx(18, rel=0.01)
    doubled = figures.time_constant(*single_pole(5e10, 36e-12))
    assert doubled["tau_ms"] == pytest.approx(1800, rel=0.01)


def test_time_constant_with_the_pole_below_the_sweep_fails():
    with pytest.raises(MissingValue):
        figures.time_constant(*single_pole(1e18, 18e-12))
    with pytest.raises(MissingValue):
        figures.time_constant([1.0, 2.0], [1 + 0j, 1 + 0j])


def test_time_constant_from_the_data_file(tmp_path):
    frequency, impedance = single_pole(1e11, 20e-12)
    lines = ["frequency impedance impedance"]
    lines += [f"{point:.9e} {value.real:.9e} {value.imag:.9e}" for point, value in zip(frequency, impedance)]
    (tmp_path / "ripple_tau.dat").write_text("\n".join(lines) + "\n")
    assert figures.tau_figures(tmp_path)["tau_ms"] == pytest.approx(2000, rel=0.01)
    assert post.main(["ripple_tau", str(tmp_path / "run.log")]) == 0
    (tmp_path / "ripple_tau.dat").write_text("frequency impedance impedance\n1 2\n")
    assert post.main(["ripple_tau", str(tmp_path / "run.log")]) == 1
    with pytest.raises(MissingValue):
        figures.tau_figures(tmp_path)


def growth(start, final, tau, times):
    return [final + (start - final) * math.exp(-time / tau) for time in times]


TIMES = [32 * (frame + 1) / 983.04e3 for frame in figures.GROWTH_FRAMES]


def test_fit_growth_finds_start_and_final_value():
    start, final = ripple.fit_growth(TIMES, growth(0.004, 0.090, 1.3e-3, TIMES), 1.3e-3)
    assert start == pytest.approx(0.004, abs=1e-9)
    assert final == pytest.approx(0.090, abs=1e-9)
    start, final = ripple.fit_growth(TIMES, growth(-0.004, -0.090, 1.3e-3, TIMES), 1.3e-3)
    assert (start, final) == (pytest.approx(-0.004, abs=1e-9), pytest.approx(-0.090, abs=1e-9))


def test_extrapolation_catches_a_time_constant_off_by_two():
    record = growth(0.0, 0.2, 1.3e-3, TIMES)
    right = ripple.extrapolate(TIMES, record, 1.3e-3)
    assert right == pytest.approx(0.2, rel=1e-6)
    assert abs(ripple.extrapolate(TIMES, record, 2.6e-3) / right - 1) > 0.2
    assert abs(ripple.extrapolate(TIMES, record, 0.65e-3) / right - 1) > 0.1


@pytest.mark.parametrize("arguments", [(TIMES[:2], [0.0, 0.1], 1e-3), (TIMES, [0.0] * 12, 1e-3),
                                       (TIMES, [0.0] * 12 + [math.nan], 1e-3), (TIMES, [0.0] * 13, 0.0),
                                       (TIMES, [0.0] * 13, 1e3)])
def test_fit_growth_without_a_valid_record_fails(arguments):
    with pytest.raises(MissingValue):
        ripple.fit_growth(*arguments)


def growth_log(start, final, tau, release_edge=326.0):
    lines = ["supply = 1.9", f"release_edge = {release_edge}"]
    for index, value in enumerate(growth(start, final, tau, TIMES)):
        lines += [f"cs1_end{index} = {0.5 + value / 2}", f"cs2_end{index} = {0.5 - value / 2}"]
    return "\n".join(lines) + "\n"


def test_ripple_growth_reads_cs1_minus_cs2_in_frame_order():
    found = figures.ripple_growth(growth_log(0.001, 0.05, 1.3e-3))
    assert found["time0_us"] == pytest.approx(32.5521, abs=1e-3)
    assert found["time12_us"] == pytest.approx(63 * 32.5521, abs=1e-2)
    assert found["diff0_mv"] == pytest.approx(1e3 * growth(0.001, 0.05, 1.3e-3, TIMES)[0], abs=1e-3)
    assert found["last_mv"] == found["diff12_mv"] > found["diff0_mv"] > 0
    assert figures.ripple_growth(growth_log(-0.001, -0.05, 1.3e-3))["last_mv"] < 0


def test_ripple_growth_missing_value_or_wrong_release_fails():
    text = "\n".join(line for line in growth_log(0.0, 0.05, 1e-3).splitlines() if not line.startswith("cs2_end7"))
    with pytest.raises(MissingValue):
        figures.ripple_growth(text)
    with pytest.raises(MissingValue):
        figures.ripple_growth(growth_log(0.0, 0.05, 1e-3, release_edge=102.0))


def test_ripple_growth_deck_prints_the_listed_frames():
    deck = (Path(__file__).parent.parent / "benches" / "ripple_growth.sp").read_text()
    for index, frame in enumerate(figures.GROWTH_FRAMES):
        assert f"let a{index} = t_release + {32 * frame + 16} * t_edge - 20n" in deck
        assert f"let b{index} = t_release + {32 * frame + 32} * t_edge - 20n" in deck


def test_ripple_document_marks_the_verdict():
    tau = {"tau_ms": 1.3, "resistance_gohm": 0.09, "capacitance_pf": 14.8}
    small = [(f"s{index}", (TIMES, growth(0.001, 0.01 * index, 1.3e-3, TIMES))) for index in range(10)]
    text, inside, verdicts = ripple.document("make ripple", {"ff_hot": (tau, "")}, {("ff_hot", "zero"): (small, "")})
    assert inside and "`make ripple`" in text.splitlines()[2] and "s9" in text
    large = small[:9] + [("s9", (TIMES, growth(0.001, -0.35, 1.3e-3, TIMES)))]
    text, inside, verdicts = ripple.document("make ripple", {"ff_hot": (tau, "")}, {("ff_hot", "zero"): (large, "")})
    assert not inside and "OUTSIDE" in verdicts[0] and "s9" in verdicts[0]
    text, inside, verdicts = ripple.document("make ripple", {"ff_hot": (None, "no run")}, {("ff_hot", "zero"): (small, "")})
    assert not inside and "FAILED" in verdicts[0] and "no run" in text
    broken = small[:9] + [("s9", "FAILED: no value")]
    text, inside, verdicts = ripple.document("make ripple", {"ff_hot": (tau, "")}, {("ff_hot", "zero"): (broken, "")})
    assert not inside and "FAILED" in verdicts[0]
    text, inside, verdicts = ripple.document("make ripple", {"ff_hot": (tau, "")}, {})
    assert not inside


ROW = {"name": "noise", "figure": "noise.density_nv", "max": 30, "unit": "nV/rtHz"}
BOTH = {"name": "bias_monitor", "figure": "monitor.error_pct", "min": -3, "max": 3, "unit": "%"}


def test_crossed_verdicts_hold_each_figure_to_its_row():
    assert crossed.verdict(ROW, [17.9]) == "17.9"
    assert crossed.verdict(ROW, [31.2]) == "**31.2 FAILED**"
    assert crossed.verdict(ROW, []) == "**no figure, FAILED**"
    assert crossed.verdict(BOTH, [-3.5]) == "**-3.5 FAILED**"
    assert crossed.verdict(BOTH, [2.0, -3.5]) == crossed.verdict(BOTH, [-3.5, 2.0]) == "**-3.5 FAILED**"
    assert crossed.verdict({"name": "pm", "figure": "stability.pm", "min": 60}, [59.0]) == "**59 FAILED**"


def finished_run(tmp_path, corner, bench, values, returncode=0):
    out = tmp_path / corner / bench
    (out / "spec").mkdir(parents=True)
    if values is not None:
        lines = ["row,where,value,unit,netlist"] + [f"{row},{corner},{value},u,schematic" for row, value in values.items()]
        (out / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    run = campaign.Run(f"{corner}/{bench}", ["true"], out)
    run.returncode = returncode
    run.text = "noise ff_hot_1v7: ngspice: Error: timestep too small\n" if returncode else ""
    return run


def test_crossed_table_marks_crashed_and_missing_runs(tmp_path):
    runs = [finished_run(tmp_path, "ff_hot_1v7", "noise", {"noise": 18.0}),
            finished_run(tmp_path, "ss_hot_rc_low", "noise", None, returncode=1)]
    body, failures = crossed.table([ROW], runs, ["ff_hot_1v7", "ss_hot_rc_low", "ff_hot_rc_high"])
    line = body.splitlines()[2]
    assert line.split("|")[5:8] == [" 18 ", " **no figure, FAILED** ", " not run "]
    assert failures == 1
    text, count = crossed.document(runs, "make crossed", ["ff_hot_1v7", "ss_hot_rc_low"], ["noise"], [ROW], set())
    assert text.splitlines()[2] == "This document was written by `make crossed`."
    assert "timestep too small" in text and count == 1


def test_crossed_configuration_adds_the_four_corners():
    text = crossed.configuration()
    assert text.startswith('include = "signoff/hipsi.toml"')
    assert text.count("[[corner]]") == 4
    assert 'name = "ss_cold_rc_low"\nprocess = "ss"\nvdd = 1.7\ntemp = -40\nres = "low"\ncap = "low"' in text
    assert 'name = "ff_hot_rc_high"\nprocess = "ff"\nvdd = 1.9\ntemp = 125\nres = "high"\ncap = "high"' in text


def conversion_log(count, bridge, gain_level, vdd=1.8):
    bits = "".join(f"code{bit} = {vdd * ((count >> bit) & 1)}\n" for bit in range(24))
    return (f"vdd = {vdd}\nbridge_volts = {bridge}\ngain_level = {gain_level}\nsupply_current = -1.2e-4\n"
            f"int1_cm_error = 0.001\nint2_cm_error = 0.001\n{bits}")


def fullscale_case(root, name, corner, count, bridge, gain_level, post):
    run = campaign.Run(f"{name} at {corner}", ["true"], root / corner / name)
    folder = run.out / "spec" / "conversion" / f"{corner}_bridge_input_{bridge}_gain_pin_1.0"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(conversion_log(count, bridge, gain_level))
    if post is not None:
        (folder / "post.log").write_text(post)
    return run, folder


def model_post(count, code, agreement):
    return f"code = 0\nmodel_count = {count}\nmodel_code = {code}\nagreement_codes = {agreement}\n"


def test_fullscale_row_puts_the_model_beside_the_transistors(tmp_path):
    run, folder = fullscale_case(tmp_path, "gain64_minus", "ff_hot", 347, -9.375e-3, 1.8, model_post(346, -1025, -1))
    line = "| gain64_minus | ff_hot | -9.375 | 64 | 347 | -1024 | -1024.00 | +0.00 | 346 | -1025 | -1 | met |"
    assert fullscale.outcome(run, (-3, 3), (-3, 3)) == (line, True)
    (folder / "post.log").write_text(model_post(343, -1029, -5))
    line, held = fullscale.outcome(run, (-3, 3), (-3, 3))
    assert line.endswith("| -5 | **FAILED** |") and not held
    (folder / "run.log").write_text(conversion_log(1225, -9.375e-3, 1.8))
    (folder / "post.log").write_text(model_post(1225, 273, 0))
    line, held = fullscale.outcome(run, (-3, 3), (-3, 3))
    assert "| +1297.00 |" in line and line.endswith("| +0 | **FAILED** |") and not held


@pytest.mark.parametrize("post, message", [
    (None, "no post.log"),
    ("model_count = 346\nagreement_codes = -1\n", "no value for model_code"),
    (model_post(346, "x", -1), "is not a number"),
    (model_post(346, -1025, 1), "is not the model's"),
])
def test_fullscale_row_without_a_readable_model_result_fails(tmp_path, post, message):
    run, _ = fullscale_case(tmp_path, "gain64_minus", "tt", 347, -9.375e-3, 1.8, post)
    line, held = fullscale.outcome(run, (-3, 3), (-3, 3))
    assert "**FAILED**: " in line and message in line and not held


def test_fullscale_table_orders_cases_then_corners(tmp_path):
    hot, _ = fullscale_case(tmp_path, "gain64_minus", "ff_hot", 347, -9.375e-3, 1.8, model_post(346, -1025, -1))
    typical, _ = fullscale_case(tmp_path, "gain64_minus", "tt", 347, -9.375e-3, 1.8, model_post(347, -1024, 0))
    wrong_gain, _ = fullscale_case(tmp_path, "gain64_plus", "tt", 1731, 9.375e-3, 0.9, model_post(1731, 1021, 0))
    empty = campaign.Run("gain16_plus at tt", ["true"], tmp_path / "tt" / "gain16_plus")
    empty.returncode = 1
    text, count = fullscale.document([empty, hot, wrong_gain, typical], "make fullscale", (-3, 3), (-3, 3))
    assert count == 2 and text.splitlines()[2] == "This document was written by `make fullscale`."
    assert "**FAILED**: the GAIN pin" in text and "**FAILED**: 0 conversion logs" in text
    assert "bench at tt and ff_hot" in text
    order = [text.index(row) for row in ("| gain64_plus | tt |", "| gain64_minus | tt |", "| gain64_minus | ff_hot |",
                                         "| gain16_plus | tt |")]
    assert order == sorted(order)


def test_fullscale_runs_every_case_at_each_corner_before_the_next_case(tmp_path):
    found = fullscale.runs(["gain64_plus", "gain16_minus"], ["tt", "ff_hot"], tmp_path)
    assert [run.name for run in found] == ["gain64_plus at tt", "gain64_plus at ff_hot", "gain16_minus at tt",
                                           "gain16_minus at ff_hot"]
    assert found[1].command[found[1].command.index("--corner") + 1] == "ff_hot"
    assert "bridge_input=-37.5m" in found[3].command and "gain_pin=0" in found[3].command
    assert found[1].out == tmp_path / "ff_hot" / "gain64_plus"


def test_runs_report_their_exit_and_stay_within_the_cores(tmp_path, capsys):
    runs = [campaign.Run("good", ["true"], tmp_path / "good"), campaign.Run("bad", ["false"], tmp_path / "bad")]
    finished = campaign.run_all(runs, 1, "test")
    assert {run.name: run.returncode for run in finished} == {"good": 0, "bad": 1}
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "test: 2 runs on at most 1 cores" and len(printed) == 3
    with pytest.raises(ValueError):
        campaign.run_all(runs, 0, "test")
    missing = campaign.run_all([campaign.Run("gone", ["/nonexistent/signoff"], tmp_path / "gone")], 2, "test")
    assert missing[0].returncode == 127 and "could not start" in missing[0].text


def test_samples_in_order_with_a_broken_one_marked(tmp_path):
    run = campaign.Run("samples", ["true"], tmp_path / "samples")
    for index in range(1, 11):
        folder = run.out / "spec" / "ripple_growth" / f"ff_hot_sample_{index}"
        folder.mkdir(parents=True)
        text = growth_log(0.001 * index, 0.01 * index, 1.3e-3) if index != 7 else "ngspice crashed\n"
        (folder / "run.log").write_text(text)
    found = ripple.read_samples(run, 10)
    assert [name for name, _ in found][:3] == ["ff_hot_sample_1", "ff_hot_sample_2", "ff_hot_sample_3"]
    name, (times, differences) = found[9]
    assert name == "ff_hot_sample_10" and times == pytest.approx(TIMES, rel=1e-5)
    assert differences == pytest.approx(growth(0.010, 0.10, 1.3e-3, TIMES), abs=1e-6)
    assert found[6][1].startswith("FAILED")
    with pytest.raises(MissingValue):
        ripple.read_samples(run, 11)


def test_crossed_table_names_rows_of_fewer_corners(tmp_path):
    row = {"name": "supply_current", "figure": "conversion.supply_ua", "max": 230, "unit": "uA", "corners": ["tt"]}
    runs = [finished_run(tmp_path, "ff_hot_1v7", "conversion", {"supply_current": 240.0})]
    body, failures = crossed.table([row], runs, ["ff_hot_1v7"])
    assert "| supply_current (tt only) |" in body and "**240 FAILED**" in body and failures == 1
    matching = {**BOTH, "name": "bias_monitor_matching", "samples": 10}
    runs = [finished_run(tmp_path, "ss_hot_rc_low", "monitor", {"bias_monitor": 0.5})]
    body, failures = crossed.table([BOTH, matching], runs, ["ss_hot_rc_low"])
    assert "bias_monitor_matching" not in body and "| bias_monitor |" in body and failures == 0


def test_time_constant_of_a_failed_run_fails(tmp_path):
    run = campaign.Run("tau", ["true"], tmp_path / "tau")
    folder = run.out / "spec" / "ripple_tau" / "ff_hot"
    folder.mkdir(parents=True)
    frequency, impedance = single_pole(1e8, 15e-12)
    lines = ["frequency impedance impedance"]
    lines += [f"{point:.9e} {value.real:.9e} {value.imag:.9e}" for point, value in zip(frequency, impedance)]
    (folder / "ripple_tau.dat").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text("")
    run.returncode = 0
    assert ripple.read_tau(run)["tau_ms"] == pytest.approx(1.5, rel=0.01)
    run.returncode = 1
    with pytest.raises(MissingValue):
        ripple.read_tau(run)


def test_netlists_named_by_values_and_summary(tmp_path):
    run = finished_run(tmp_path, "ff_hot_1v7", "noise", {"noise": 18.0})
    run.text = "row noise, met\nNot a sign-off. Schematic of bias, ccia; runs in build/x/spec\n"
    text = campaign.netlists([run], extracted={})
    assert text == 'The figures come from the schematic netlists with estimated wire loads. signoff reported "Schematic of bias, ccia".'
    bare = campaign.Run("tau", ["true"], tmp_path / "none")
    assert campaign.netlists([bare], extracted={}) == "No run recorded which netlists it simulated."


def test_netlists_name_only_the_runs_that_hold_the_drawn_core(tmp_path):
    noise = finished_run(tmp_path, "ff_hot_1v7", "noise", {"noise": 18.0})
    settling = finished_run(tmp_path, "ff_hot_1v7", "settling", {"settling": 0.01})
    for run, bench in ((noise, "noise"), (settling, "settling")):
        (run.out / "spec" / bench / "ff_hot_1v7").mkdir(parents=True)
    extracted = {"settling": ["integ1_core"], "conversion": ["integ1_core"]}
    text = campaign.netlists([noise, settling], extracted=extracted)
    assert "The drawn integ1_core is simulated from its capacitance extraction in the settling runs." in text
    assert "noise runs" not in text
    assert "integ1_core" not in campaign.netlists([noise], extracted=extracted)


def mismatch_run(tmp_path, values, garble=None):
    out = tmp_path / "run"
    for index, value in enumerate(values, 1):
        folder = out / "spec" / "monitor" / f"ss_cold_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"ngspice\nerror_pct = 99\nmonitor_ua = 1.0\n")
        (folder / "post.log").write_text(f"error_pct = {garble if index == 4 and garble else value}\n")
    return campaign.Run("monitor at ss_cold", [], out, returncode=0)


MONITOR_ROW = {"name": "bias_monitor", "figure": "monitor.error_pct", "min": -3, "max": 3}


def test_mismatch_table_known_answer_in_sample_order(tmp_path):
    values = [0.5, -1.0, 2.0, 0.0, 1.0, -0.5, 1.5, -2.0, 0.25, -0.25]
    lines, failed = mismatch.table(mismatch_run(tmp_path, values), [MONITOR_ROW])
    assert failed == 0 and len(lines) == 1
    assert "| -2 | 2 |" in lines[0] and "all held" in lines[0]


def test_mismatch_table_names_each_sample_outside(tmp_path):
    values = [0.5, -3.5, 2.0, 0.0, 1.0, -0.5, 3.25, -2.0, 0.25, -0.25]
    lines, failed = mismatch.table(mismatch_run(tmp_path, values), [MONITOR_ROW])
    assert failed == 1 and "samples 2, 7 outside" in lines[0]
    lines, failed = mismatch.table(mismatch_run(tmp_path / "other", list(reversed(values))), [MONITOR_ROW])
    assert failed == 1 and "samples 4, 9 outside" in lines[0]


def test_mismatch_table_fails_on_missing_or_garbled_samples(tmp_path):
    lines, failed = mismatch.table(mismatch_run(tmp_path, [0.0] * 9), [MONITOR_ROW])
    assert failed == 1 and "FAILED" in lines[0]
    lines, failed = mismatch.table(mismatch_run(tmp_path / "garbled", [0.0] * 10, garble="oops"), [MONITOR_ROW])
    assert failed == 1 and "FAILED" in lines[0]
    lines, failed = mismatch.table(campaign.Run("monitor at ff_hot", [], tmp_path / "none", returncode=1), [MONITOR_ROW])
    assert failed == 1 and "FAILED" in lines[0]


def test_fitted_time_constant_of_a_slow_growth():
    record = growth(0.009, 0.090, 10e-3, TIMES)
    tau, start, final, misfit = ripple.fit_time_constant(TIMES, record, 1.3e-3)
    assert tau == pytest.approx(10e-3, rel=0.03)
    assert final == pytest.approx(0.090, rel=0.05) and misfit < 1e-4
    value, fit_tau, _ = ripple.end_value(TIMES, record, 1.3e-3)
    assert value == pytest.approx(0.090 + (0.009 - 0.090) * math.exp(-ripple.CONVERSION_SECONDS / 10e-3), rel=0.05)
    assert fit_tau == pytest.approx(10e-3, rel=0.03)
    down = ripple.end_value(TIMES, growth(-0.009, -0.090, 10e-3, TIMES), 1.3e-3)[0]
    assert down == pytest.approx(-value, rel=1e-6)


def test_end_value_takes_the_larger_extrapolation():
    fast = growth(0.0, 0.05, 1.3e-3, TIMES)
    assert ripple.end_value(TIMES, fast, 1.3e-3)[0] == pytest.approx(0.05, rel=0.01)
    slow = growth(0.0, 0.2, 8e-3, TIMES)
    assert ripple.end_value(TIMES, slow, 1.3e-3)[0] > ripple.extrapolate(TIMES, slow, 1.3e-3) * 2


def test_a_growth_beyond_the_record_is_not_told():
    record = growth(0.0, 5.0, 1.0, TIMES)
    assert ripple.fit_time_constant(TIMES, record, 1.3e-3) is None
    assert ripple.end_value(TIMES, record, 1.3e-3) == (None, None, None)
    tau = {"tau_ms": 1.3, "resistance_gohm": 0.09, "capacitance_pf": 14.8}
    samples = [("s1", (TIMES, growth(0.001, 0.01, 1.3e-3, TIMES))), ("s2", (TIMES, record))]
    text, inside, verdicts = ripple.document("make ripple", {"ff_hot": (tau, "")}, {("ff_hot", "zero"): (samples, "")})
    assert not inside and "cannot tell" in verdicts[0] and "s2" in verdicts[0] and "not told" in text


def test_record_names_the_runs_it_holds_and_those_it_lacks():
    text = ripple.ran({("ff_hot", "zero"): None, ("ff_hot", "plus9mv"): None}, kept=["ff_hot zero"])
    assert "at 1.9 V with zero bridge difference, at 1.9 V with +9.0 mV" in text
    assert "The runs at 1.7 V (`--at vdd=1.7`) with zero bridge difference, at 1.7 V (`--at vdd=1.7`) with +9.0 mV are not in it" in text
    assert "ff_hot zero were kept" in text
    every = {(condition, signal): None for condition in ripple.CONDITIONS for signal in ripple.SIGNALS}
    assert "not in it" not in ripple.ran(every) and "kept" not in ripple.ran(every)
    assert ripple.ran({}) == "No sample run was made."
