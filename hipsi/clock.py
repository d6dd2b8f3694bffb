"""Writes the settling bench's clock: python3 -m hipsi.clock > benches/settling_clock.inc."""

import sys

TICK = 1 / 983.04e3
EDGE = 5e-9


def tick_lengths(ticks, first_stretched, stretched, factor):
    """Every tick is one master-clock period but those from first_stretched on, which last factor times as long."""
    if not 0 <= first_stretched <= ticks - stretched or stretched < 0 or factor < 1:
        raise ValueError("the stretched ticks must lie inside the run, and be stretched, not shortened")
    return [TICK * (factor if first_stretched <= index < first_stretched + stretched else 1) for index in range(ticks)]


def rising_edges(lengths):
    """The first rising edge is half a tick in, as in the normal clock's pulse source."""
    edges, time = [], TICK / 2
    for length in lengths:
        edges.append(time)
        time += length
    return edges


def points(lengths):
    """(time, share of the supply) corners of a clock that is high for the first half of each tick."""
    corners = [(0.0, 0)]
    for start, length in zip(rising_edges(lengths), lengths):
        corners += [(start, 0), (start + EDGE, 1), (start + length / 2, 1), (start + length / 2 + EDGE, 0)]
    return corners


def source(name, plus, minus, normal, stretched):
    """One PWL clock for both runs: each corner's time moves from the normal to the stretched clock with the parameter stretch."""
    if len(normal) != len(stretched):
        raise ValueError("both clocks need the same number of ticks")
    lines = [f"{name} {plus} {minus} pwl("]
    for (time, share), (late, other) in zip(points(normal), points(stretched)):
        if share != other:
            raise ValueError("both clocks must rise and fall in the same order")
        when = f"{time:.9e}" if late == time else f"{{{time:.9e} + {late - time:.9e} * stretch}}"
        lines.append(f"+ {when} {{vdd}}" if share else f"+ {when} 0")
    return "\n".join(lines) + " )\n"


RELEASE_EDGE = 326
MEASURED_FRAME = 2
FACTOR = 4


def main():
    # Stretch the second frame after the release frame; the run ends a few ticks after it.
    first = RELEASE_EDGE + 32 * MEASURED_FRAME
    normal = tick_lengths(first + 40, first, 32, 1)
    stretched = tick_lengths(first + 40, first, 32, FACTOR)
    sys.stdout.write("* Clock of the settling bench, written by python3 -m hipsi.clock; do not edit\n")
    sys.stdout.write(source("vclk", "clk_s", "0", normal, stretched))


if __name__ == "__main__":
    main()
