#!/usr/bin/env python3
"""gate_en toggles for the clock_buffer testbench, from a fixed seed.

usage: clock_buffer_toggles.py            print the venable source
       clock_buffer_toggles.py --check    exit 1 unless benches/clock_buffer.sp holds it

Thirty-two toggles from cycle 7 of the 300 MHz phase on, two or three cycles
apart, eight each within 60 ps of a rising edge of in, within 60 ps of
a falling edge, inside the high time and inside the low time.
"""

import os
import random
import sys

SEED = 20261
PERIOD = 10e-9 / 3
RISE = 0.58e-9
FALL = 1.91e-9
TOGGLES = 32
EDGE = 100e-12
DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "clock_buffer.sp")


def toggle_times():
    generator = random.Random(SEED)
    kinds = ["rise", "fall", "high", "low"] * (TOGGLES // 4)
    generator.shuffle(kinds)
    cycle, times = 7, []
    for kind in kinds:
        rise, fall = RISE + cycle * PERIOD, FALL + cycle * PERIOD
        if kind == "rise":
            at = rise + generator.uniform(-60e-12, 60e-12)
        elif kind == "fall":
            at = fall + generator.uniform(-60e-12, 60e-12)
        elif kind == "high":
            at = generator.uniform(rise + 150e-12, fall - 150e-12)
        else:
            at = generator.uniform(fall + 150e-12, rise + PERIOD - 150e-12)
        times.append(at)
        cycle += generator.choice((2, 3))
    return times


def source():
    """venable as the deck writes it; the driver inverts, so gate_en starts high"""
    points, level = ["0 0"], "0"
    for at in toggle_times():
        other = "{vdd}" if level == "0" else "0"
        points += [f"{(at - EDGE / 2) * 1e9:.4f}n {level}", f"{(at + EDGE / 2) * 1e9:.4f}n {other}"]
        level = other
    lines = ["venable enable_source 0 pwl("]
    for k in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[k:k + 6]))
    lines[-1] += ")"
    return "\n".join(lines) + "\n"


def main(arguments):
    text = source()
    if arguments == ["--check"]:
        with open(DECK) as handle:
            if text not in handle.read():
                print(f"clock_buffer_toggles: {DECK} does not hold the seeded venable source", file=sys.stderr)
                return 1
        return 0
    if arguments:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
