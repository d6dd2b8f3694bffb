"""Figures computed from the raw values that the decks print."""

import pytest

from hipsi import figures, post


def log(**values):
    return "ngspice noise\n" + "".join(f"{name} = {value}\n" for name, value in values.items()) + "done\n"


def released(**values):
    return log(release_edge=326.004, **values)


def settled(**values):
    return released(tail_vds=-0.35, tail_vdsat=-0.2, cascode_vds=0.4, cascode_vdsat=0.14, **values)


def test_read_values_takes_the_last_number_of_each_name():
    assert figures.read_values("x = 1\nx = 2\n y  =  3e-3 at= 4\n", ["x", "y"]) == {"x": 2.0, "y": 3e-3}


@pytest.mark.parametrize("text", ["", "x = \n", "x = abc\n", "x = nan\n", "x = 1\nx = oops\n"])
def test_missing_or_garbled_value_fails(text):
    with pytest.raises(figures.MissingValue):
        figures.read_values(text, ["x"])


def test_settling_known_answer():
    found = figures.settling(settled(a_cs1=0.575, a_cs2=0.576, b_cs1=0.576, b_cs2=0.576))
    assert found["error_pct"] == pytest.approx(0.17361, abs=1e-4)
    assert found["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["window_diff_mv"] == pytest.approx(-1.0, abs=1e-6)


def test_settling_takes_the_worse_window_in_either_order():
    first = figures.settling(settled(a_cs1=0.570, a_cs2=0.5759, b_cs1=0.576, b_cs2=0.576))
    second = figures.settling(settled(a_cs1=0.5759, a_cs2=0.570, b_cs1=0.576, b_cs2=0.576))
    assert first["error_pct"] == second["error_pct"] == pytest.approx(1.04167, abs=1e-4)
    assert first["window_diff_mv"] == -second["window_diff_mv"] == pytest.approx(-5.9, abs=1e-6)


def test_settling_gain_error_catches_a_clipped_output():
    found = figures.settling(settled(a_cs1=0.5, a_cs2=0.5, b_cs1=0.5, b_cs2=0.5))
    assert found["error_pct"] == 0
    assert found["gain_error_pct"] == pytest.approx(-13.194, abs=1e-3)
    doubled = figures.settling(settled(a_cs1=1.152, a_cs2=0.0, b_cs1=1.152, b_cs2=0.0001))
    assert doubled["window_diff_mv"] == pytest.approx(1152, abs=1e-6)


def test_settling_without_a_final_value_fails():
    with pytest.raises(figures.MissingValue):
        figures.settling(settled(a_cs1=0.5, a_cs2=0.5, b_cs1=0.5))
    with pytest.raises(figures.MissingValue):
        figures.settling(settled(a_cs1=0.5, a_cs2=0.5, b_cs1=0.5, b_cs2=0.0))


def test_offset_is_the_mean_of_both_windows_over_the_gain():
    assert figures.offset(released(cs1_end=1.28e-3, cs2_end=0.0))["offset_uv"] == pytest.approx(10.0)
    assert figures.offset(released(cs1_end=0.0, cs2_end=-1.28e-3))["offset_uv"] == pytest.approx(-10.0)
    assert figures.offset(released(cs1_end=0.05, cs2_end=-0.05))["offset_uv"] == pytest.approx(0.0)


def test_chopper_edges_on_window_boundaries_are_outside():
    windows = [(1.0, 15.0), (17.0, 31.0)]
    assert figures.chopper_in_window([0.0, 16.0, 32.0], windows) == 0
    assert figures.chopper_in_window([15.0, 17.0], windows) == 0
    assert figures.chopper_in_window([8.0, 16.0], windows) == 1
    assert figures.chopper_in_window([16.0, 8.0, 20.0], list(reversed(windows))) == 2


def test_a_reversed_window_fails():
    with pytest.raises(figures.MissingValue):
        figures.chopper_in_window([3.0], [(15.0, 1.0)])


def test_phases_from_a_log():
    values = {"chop_edge1": 32, "chop_edge2": 48, "chop_edge3": 64, "chop_edge4": 72}
    values |= {"window1_start": 33, "window1_end": 47, "window2_start": 49, "window2_end": 63}
    values |= {"window3_start": 65, "window3_end": 79, "window4_start": 81, "window4_end": 95}
    assert figures.phases(log(**values))["chop_in_window"] == 1


def conversion_log(count, vdd=1.8, current=-1.2e-4, first=0.004, second=-0.002, bridge=0.01, gain_level=0.0):
    bits = {f"code{bit}": vdd * ((count >> bit) & 1) for bit in range(24)}
    return log(vdd=vdd, bridge_volts=bridge, gain_level=gain_level, supply_current=current,
               int1_cm_error=first, int2_cm_error=second, **bits)


def test_conversion_code_error():
    found = figures.conversion(conversion_log(1225))
    assert (found["count"], found["code"]) == (1225, 273)
    assert found["code_error"] == pytest.approx(-0.0667, abs=1e-4)
    assert figures.conversion(conversion_log(1227))["code_error"] == pytest.approx(2.9333, abs=1e-4)


def test_conversion_takes_input_and_gain_from_the_log():
    found = figures.conversion(conversion_log(1225))
    assert (found["input_mv"], found["gain"], found["ideal_code"]) == (10.0, 16, pytest.approx(273.0667, abs=1e-4))
    top = figures.conversion(conversion_log(1733, bridge=9.375e-3, gain_level=1.8))
    assert (top["gain"], top["code"], top["ideal_code"]) == (64, 1024, pytest.approx(1024.0))
    assert top["code_error"] == pytest.approx(0.0)
    bottom = figures.conversion(conversion_log(347, bridge=-9.375e-3, gain_level=1.8))
    assert (bottom["input_mv"], bottom["code"], bottom["code_error"]) == (-9.375, -1024, pytest.approx(0.0))
    swapped = figures.conversion(conversion_log(1225, bridge=-0.01, gain_level=1.8))
    assert swapped["ideal_code"] == pytest.approx(-1092.2667, abs=1e-4)


def test_conversion_with_the_gain_pin_between_levels_fails():
    with pytest.raises(figures.MissingValue):
        figures.conversion(conversion_log(1225, gain_level=0.9))


@pytest.mark.parametrize("name", ["bridge_volts", "gain_level"])
def test_conversion_without_its_input_or_gain_fails(name):
    with pytest.raises(figures.MissingValue):
        figures.conversion(conversion_log(1225).replace(f"{name} =", "other ="))


def test_conversion_supply_and_common_modes():
    found = figures.conversion(conversion_log(1225))
    assert found["supply_ua"] == pytest.approx(120.0)
    assert (found["int1_cm_mv"], found["int2_cm_mv"]) == (pytest.approx(4.0), pytest.approx(-2.0))
    swapped = figures.conversion(conversion_log(1225, first=-0.002, second=0.004))
    assert (swapped["int1_cm_mv"], swapped["int2_cm_mv"]) == (pytest.approx(-2.0), pytest.approx(4.0))


def test_conversion_without_the_supply_current_fails():
    with pytest.raises(figures.MissingValue):
        figures.conversion(conversion_log(1225).replace("supply_current", "supply_curren"))


def test_conversion_with_a_pin_missing_fails():
    text = conversion_log(1225).replace("code7 =", "cod7 =")
    with pytest.raises(figures.MissingValue):
        figures.conversion(text)


def test_post_prints_figures_and_fails_without_a_log(tmp_path, capsys):
    (tmp_path / "run.log").write_text(released(cs1_end=1.28e-3, cs2_end=1.28e-3))
    assert post.main(["offset", str(tmp_path / "run.log")]) == 0
    assert capsys.readouterr().out == "offset_uv = 20.0\n"
    assert post.main(["offset", str(tmp_path / "absent.log")]) == 1
    assert post.main(["nobench"]) == 2


def test_a_release_at_another_edge_fails():
    with pytest.raises(figures.MissingValue):
        figures.offset(log(release_edge=134.0, cs1_end=0.0, cs2_end=0.0))
    with pytest.raises(figures.MissingValue):
        figures.settling(log(a_cs1=0.5, a_cs2=0.5, b_cs1=0.5, b_cs2=0.5))


def test_saturation_margins_of_either_polarity():
    found = figures.settling(settled(a_cs1=0.5, a_cs2=0.5, b_cs1=0.5, b_cs2=0.5))
    assert found["tail_margin_mv"] == pytest.approx(150.0)
    assert found["cascode_margin_mv"] == pytest.approx(260.0)
    short = figures.settling(released(a_cs1=0.5, a_cs2=0.5, b_cs1=0.5, b_cs2=0.5, tail_vds=0.1,
                                      tail_vdsat=0.2, cascode_vds=0.2, cascode_vdsat=0.1))
    assert (short["tail_margin_mv"], short["cascode_margin_mv"]) == (pytest.approx(-100.0), pytest.approx(100.0))


def test_settling_without_the_device_probes_fails():
    with pytest.raises(figures.MissingValue):
        figures.settling(released(a_cs1=0.5, a_cs2=0.5, b_cs1=0.5, b_cs2=0.5))


def rrl_log(codes=(5, 6, -3), edges=(326.003, 454.004, 806.002), ends=((0.012, 0.010), (0.001, 0.004), (-0.002, 0.001)), **changes):
    values = {"supply": 1.8, "rrl_current": -2.5e-6}
    for release, (code, edge, (cs1, cs2)) in enumerate(zip(codes, edges, ends), 1):
        values[f"release_edge{release}"] = edge
        values[f"cs1_end{release}"] = cs1
        values[f"cs2_end{release}"] = cs2
        values[f"sign{release}"] = 1.8 if code < 0 else 0.0
        for bit in range(5):
            values[f"bit{bit}_{release}"] = 1.8 if abs(code) >> bit & 1 else 0.0
    values.update(changes)
    return log(**values)


def test_rrl_known_answer():
    found = figures.rrl(rrl_log())
    assert (found["dac64"], found["dac64_tracked"], found["dac16"], found["tracking_step"]) == (5, 6, -3, 1)
    assert found["diff64_mv"] == pytest.approx(2.0)
    assert found["diff64_tracked_mv"] == pytest.approx(-3.0)
    assert found["diff16_mv"] == pytest.approx(-3.0)
    assert found["comparator_ua"] == pytest.approx(2.5)


def test_rrl_reads_the_sign_and_the_bit_order():
    found = figures.rrl(rrl_log(codes=(-16, -17, 1)))
    assert (found["dac64"], found["dac64_tracked"], found["dac16"], found["tracking_step"]) == (-16, -17, 1, -1)


@pytest.mark.parametrize("changes", [
    {"release_edge1": 102.0},
    {"release_edge2": 470.0},
    {"release_edge3": 326.0},
    {"bit3_2": 0.9},
    {"sign1": "x"},
])
def test_rrl_wrong_release_or_garbled_level_fails(changes):
    with pytest.raises(figures.MissingValue):
        figures.rrl(rrl_log(**changes))


def test_rrl_missing_value_fails():
    text = "\n".join(line for line in rrl_log().splitlines() if not line.startswith("cs2_end3"))
    with pytest.raises(figures.MissingValue):
        figures.rrl(text)


def release_log(zero=(0.003, -0.003), signal=(0.579, 0.575), step=(0.009, -0.009)):
    return log(cs1_zero=zero[0], cs2_zero=zero[1], cs1_signal=signal[0], cs2_signal=signal[1],
               cs1_step=step[0], cs2_step=step[1])


def test_release_signal_known_answer():
    found = figures.release_signal(release_log())
    assert found["zero_mv"] == pytest.approx(6.0)
    assert found["signal_mv"] == pytest.approx(4.0)
    assert found["step_mv"] == pytest.approx(12.0)
    assert found["shift_steps"] == pytest.approx(-1 / 6, abs=1e-4)


def test_release_signal_takes_the_sign_of_the_shift():
    up = figures.release_signal(release_log(signal=(0.585, 0.573)))
    down = figures.release_signal(release_log(signal=(0.573, 0.585)))
    assert up["shift_steps"] == pytest.approx(0.5, abs=1e-4)
    assert down["shift_steps"] == pytest.approx(-1.5, abs=1e-4)


@pytest.mark.parametrize("step", [(-0.009, 0.009), (0.003, -0.003)])
def test_release_signal_without_an_upward_step_fails(step):
    with pytest.raises(figures.MissingValue):
        figures.release_signal(release_log(step=step))


def test_release_signal_missing_or_garbled_value_fails():
    text = "\n".join(line for line in release_log().splitlines() if not line.startswith("cs2_signal"))
    with pytest.raises(figures.MissingValue):
        figures.release_signal(text)
    with pytest.raises(figures.MissingValue):
        figures.release_signal(release_log().replace("cs1_step = 0.009", "cs1_step = nan"))
