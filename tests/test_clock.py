"""The settling bench's stretched clock."""

import pytest

from hipsi import clock


def test_only_the_chosen_ticks_are_stretched():
    lengths = clock.tick_lengths(10, 4, 2, 4)
    assert lengths == pytest.approx([clock.TICK] * 4 + [4 * clock.TICK] * 2 + [clock.TICK] * 4)


def test_edges_match_the_pulse_source_before_the_stretch():
    edges = clock.rising_edges(clock.tick_lengths(10, 4, 2, 4))
    assert edges[3] == pytest.approx(3.5 * clock.TICK)
    assert edges[6] == pytest.approx((0.5 + 4 + 8) * clock.TICK)


def test_points_rise_then_fall_in_each_tick():
    corners = clock.points([clock.TICK, 2 * clock.TICK])
    times = [time for time, _ in corners]
    assert times == sorted(times)
    assert [share for _, share in corners[1:5]] == [0, 1, 1, 0]
    assert corners[7][0] - corners[5][0] == pytest.approx(clock.TICK)


@pytest.mark.parametrize("arguments", [(10, 9, 2, 4), (10, 2, 2, 0.5), (10, -1, 2, 4)])
def test_a_stretch_outside_the_run_or_shorter_fails(arguments):
    with pytest.raises(ValueError):
        clock.tick_lengths(*arguments)


def test_one_source_serves_both_runs():
    normal = clock.tick_lengths(6, 2, 2, 1)
    stretched = clock.tick_lengths(6, 2, 2, 4)
    lines = clock.source("vclk", "a", "0", normal, stretched).splitlines()
    assert lines[0] == "vclk a 0 pwl("
    assert "stretch" not in " ".join(lines[:10])
    moved = [line for line in lines if "stretch" in line]
    assert len(moved) == 2 + 3 * 4
    assert moved[0].startswith(f"+ {{{clock.points(normal)[11][0]:.9e} + {1.5 * clock.TICK:.9e} * stretch}}")


def test_clocks_of_different_lengths_fail():
    with pytest.raises(ValueError):
        clock.source("vclk", "a", "0", clock.tick_lengths(6, 2, 2, 1), clock.tick_lengths(7, 2, 2, 4))


def test_committed_source_is_the_generators(capsys):
    clock.main()
    with open("benches/settling_clock.inc") as committed:
        assert committed.read() == capsys.readouterr().out


def test_settling_deck_samples_the_stretched_frame():
    deck = open("benches/settling.sp").read()
    first = 32 * clock.MEASURED_FRAME
    assert f"let release = {clock.RELEASE_EDGE}\n" in deck
    assert f"let t_cs1 = (0.5 + release + {first + 16}) * t_edge" in deck
    assert f"let t_cs2 = (0.5 + release + {first + 32}) * t_edge" in deck
    assert f"let t_cs1_stretched = (0.5 + release + {first} + {clock.FACTOR} * 16) * t_edge" in deck
    assert f"let t_cs2_stretched = (0.5 + release + {first} + {clock.FACTOR} * 32) * t_edge" in deck
