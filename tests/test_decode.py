"""Decoding of the cascade-of-integrators count."""

import pytest

from hipsi import decode


def test_ideal_loop_count_decodes_near_the_exact_result():
    assert decode.result(1225, 64) == 273
    assert decode.ideal_result(10.0e-3, 16) == pytest.approx(273.0667, abs=1e-4)


def test_ends_and_middle_of_the_range():
    assert decode.result(0, 64) == -1536
    assert decode.result(64 * 65 // 2, 64) == 1536
    assert decode.result(64 * 65 // 4, 64) == 0


def test_sign_and_scale():
    mirrored = 64 * 65 // 2 - 1225
    assert decode.result(mirrored, 64) == -273
    assert decode.normalised_input(1225, 64) == pytest.approx(0.26683, abs=1e-5)


def test_each_length_scales_by_its_own_count():
    for length in decode.LENGTHS:
        quarter = length * (length + 1) // 4
        assert decode.normalised_input(quarter, length) == pytest.approx(0, abs=3 / length**2)


@pytest.mark.parametrize("count, length", [(1225, 65), (-1, 64), (2081 * 2, 64), (1225.0, 64), ("1225", 64)])
def test_counts_that_cannot_come_from_the_controller_fail(count, length):
    with pytest.raises(ValueError):
        decode.normalised_input(count, length)


def test_bits_are_read_most_significant_first():
    assert decode.count_from_bits([1.8] + [0.0] * 23, 1.8) == 1 << 23
    assert decode.count_from_bits([0.0] * 23 + [1.8], 1.8) == 1
    bits = [0.0] * 24
    for position in (13, 16, 17, 20, 23):
        bits[position] = 1.75
    assert decode.count_from_bits(bits, 1.8) == 1225


@pytest.mark.parametrize("levels", [[0.0] * 23, [0.0] * 25, [0.9] + [0.0] * 23])
def test_wrong_bit_count_or_level_fails(levels):
    with pytest.raises(ValueError):
        decode.count_from_bits(levels, 1.8)
