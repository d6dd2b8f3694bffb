"""Cascade-of-integrators result to input, as the controller counts it."""

LENGTHS = (64, 256, 1024, 4096)
FULL_SCALE_CODE = 1024
MODULATOR_FULL_SCALE = 0.9
REFERENCE = 0.6


def normalised_input(count, length):
    """x of a conversion: +1 at +VREF differential at the modulator input."""
    if length not in LENGTHS:
        raise ValueError(f"a conversion has 64, 256, 1024 or 4096 integrations, not {length}")
    most = length * (length + 1) // 2
    if not (isinstance(count, int) and 0 <= count <= most):
        raise ValueError(f"a count of {count!r} is outside 0 to {most} for {length} integrations")
    return MODULATOR_FULL_SCALE / REFERENCE * (4 * count / (length * (length + 1)) - 1)


def result(count, length):
    """The 11-bit result: plus and minus VREF at the modulator input map to plus and minus 1024."""
    return round(FULL_SCALE_CODE * normalised_input(count, length))


def ideal_result(input_volts, gain):
    """The exact result for a differential bridge voltage at a CCIA gain, before rounding."""
    return FULL_SCALE_CODE * input_volts * gain / REFERENCE


def count_from_bits(levels, high):
    """CODE[23:0] as read on its pins, most significant bit first, against a logic threshold."""
    if len(levels) != 24:
        raise ValueError(f"CODE has 24 bits, and {len(levels)} were read")
    count = 0
    for level in levels:
        if level > 0.9 * high:
            count = 2 * count + 1
        elif level < 0.1 * high:
            count = 2 * count
        else:
            raise ValueError(f"a CODE pin at {level:.3g} V is neither low nor high on a {high:.3g} V supply")
    return count
