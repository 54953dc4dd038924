#!/usr/bin/env python3
"""Counts clock_buffer output pulses that break the gate's latch rule.

usage: clock_buffer_gate.py VDD NAME FILE [FILE ...]

Each FILE is ngspice wrdata output (wr_singlescale, wr_vecnames) with the
columns time, v(in), v(gate_en) and v(out). The rule: a pulse of in passes
whole when gate_en was high as in fell at the end of the previous pulse, and
is blocked when it was low. A gate_en edge within the sampling aperture
around that fall allows either outcome, and a pulse after in has idled is
blocked. Prints NAME = mismatches summed over the files.
"""

import sys

APERTURE_BEFORE = 100e-12
APERTURE_AFTER = 300e-12
RUNNING_LOW = 20e-9
IDLE_LOW = 200e-9
COLUMNS = ("v(in)", "v(gate_en)", "v(out)")


class InputError(Exception):
    pass


def read_waves(path):
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    lines = [line.split() for line in lines if line.strip()]
    if not lines:
        raise InputError(f"{path}: empty")
    header = lines[0]
    if header[0] != "time" or any(name not in header for name in COLUMNS):
        raise InputError(f"{path}: header is not time {' '.join(COLUMNS)}")
    index = [header.index(name) for name in ("time",) + COLUMNS]
    waves = [[] for _ in index]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise InputError(f"{path}: line {number} has {len(fields)} columns")
        try:
            values = [float(fields[column]) for column in index]
        except ValueError:
            raise InputError(f"{path}: line {number} is not numeric")
        if waves[0] and values[0] <= waves[0][-1]:
            raise InputError(f"{path}: time does not increase at line {number}")
        for wave, value in zip(waves, values):
            wave.append(value)
    if len(waves[0]) < 100:
        raise InputError(f"{path}: only {len(waves[0])} points")
    return waves


def crossings(time, wave, level):
    rising, falling = [], []
    for k in range(1, len(time)):
        before, after = wave[k - 1] - level, wave[k] - level
        if (before < 0) != (after < 0):
            at = time[k - 1] + (time[k] - time[k - 1]) * before / (before - after)
            (rising if after >= 0 else falling).append(at)
    return rising, falling


def value_at(time, wave, at):
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    return wave[low] + (wave[high] - wave[low]) * (at - time[low]) / span


def outcome(time, out, start, end, width_in, vdd):
    """passed, blocked or cut, for the output between two rising edges of in"""
    points = [k for k in range(len(time)) if start <= time[k] < end]
    if not points:
        raise InputError("no output samples inside a cycle")
    peak = max(out[k] for k in points)
    if peak < 0.1 * vdd:
        return "blocked"
    if out[points[0]] > 0.1 * vdd or out[points[-1]] > 0.1 * vdd or peak < 0.9 * vdd:
        return "cut"
    window = [time[k] for k in points]
    rising, falling = crossings(window, [out[k] for k in points], 0.5 * vdd)
    if len(rising) != 1 or len(falling) != 1 or falling[0] < rising[0]:
        return "cut"
    if abs((falling[0] - rising[0]) - width_in) > 0.1 * width_in:
        return "cut"
    return "passed"


def check(path, vdd, report):
    """mismatches in one file, with counts of judged passes and blocks"""
    time, wave_in, gate, out = read_waves(path)
    rising, falling = crossings(time, wave_in, 0.5 * vdd)
    gate_edges = sum(crossings(time, gate, 0.5 * vdd), [])
    mismatches = expected_pass = expected_block = 0
    for k, start in enumerate(rising):
        fall = next((f for f in falling if f > start), None)
        end = rising[k + 1] if k + 1 < len(rising) else time[-1]
        if fall is None or end - fall < 1e-9:
            continue
        previous = [f for f in falling if f < start]
        low = start - (previous[-1] if previous else time[0])
        if RUNNING_LOW < low < IDLE_LOW:
            raise InputError(f"{path}: in low for {low * 1e9:.1f} ns before {start * 1e9:.2f} ns, neither running nor idle")
        if low >= IDLE_LOW:
            allowed = {"blocked"}
        elif not previous:
            continue
        else:
            sample = previous[-1]
            if any(sample - APERTURE_BEFORE <= edge <= sample + APERTURE_AFTER for edge in gate_edges):
                allowed = {"passed", "blocked"}
            elif value_at(time, gate, sample) > 0.5 * vdd:
                allowed = {"passed"}
            else:
                allowed = {"blocked"}
        if allowed == {"passed"}:
            expected_pass += 1
        elif allowed == {"blocked"}:
            expected_block += 1
        seen = outcome(time, out, start, end, fall - start, vdd)
        if seen not in allowed:
            mismatches += 1
            report(f"{path}: pulse at {start * 1e9:.3f} ns {seen}, rule allows {' or '.join(sorted(allowed))}")
    if expected_pass == 0 or expected_block == 0:
        raise InputError(f"{path}: the rule expects {expected_pass} passes and {expected_block} blocks, so nothing is tested")
    return mismatches, expected_pass, expected_block


def main(arguments):
    if len(arguments) < 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        vdd = float(arguments[0])
    except ValueError:
        print(f"clock_buffer_gate: supply '{arguments[0]}' is not a number", file=sys.stderr)
        return 2
    name, paths = arguments[1], arguments[2:]
    total = judged = 0
    try:
        for path in paths:
            mismatches, passes, blocks = check(path, vdd, lambda line: print(line, file=sys.stderr))
            total += mismatches
            judged += passes + blocks
    except InputError as error:
        print(f"clock_buffer_gate: {error}", file=sys.stderr)
        return 1
    print(f"{name} = {total}")
    print(f"{name}_judged = {judged}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
