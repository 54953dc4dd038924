#!/usr/bin/env python3
"""Tests of clock_buffer_gate.py on synthetic waveforms with known answers."""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import clock_buffer_gate as gate_check  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "clock_buffer_gate.py")
VDD = 1.8
PERIOD = 3.333e-9
HIGH = 1.3e-9
EDGE = 50e-12
DELAY = 0.3e-9
STEP = 10e-12


def levels(edges, start_level, grid):
    """piecewise-linear wave from (time, level) steps with EDGE transitions"""
    points = [(grid[0], start_level)]
    level = start_level
    for at, new in sorted(edges):
        points += [(at - EDGE / 2, level), (at + EDGE / 2, new)]
        level = new
    points.append((grid[-1] + 1e-9, level))
    wave, segment = [], 0
    for t in grid:
        while points[segment + 1][0] < t:
            segment += 1
        (t0, v0), (t1, v1) = points[segment], points[segment + 1]
        wave.append(v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return wave


def write_case(folder, name, first_rise, pulses, gate_start, gate_edges, decide, cut=()):
    """in pulses from first_rise, gate_en steps, and out from decide(k, rise, fall)"""
    rises = [first_rise + k * PERIOD for k in range(pulses)]
    falls = [rise + HIGH for rise in rises]
    end = rises[-1] + PERIOD - 0.2e-9
    grid = [k * STEP for k in range(int(end / STEP))]
    in_edges = sum(([(r, VDD), (f, 0.0)] for r, f in zip(rises, falls)), [])
    gate_level = VDD if gate_start else 0.0
    gate_steps, level = [], gate_level
    for at in gate_edges:
        level = VDD - level
        gate_steps.append((at, level))
    gate_at = lambda t: gate_level if not [s for s in gate_steps if s[0] <= t] else [s for s in gate_steps if s[0] <= t][-1][1]
    out_edges = []
    for k, (rise, fall) in enumerate(zip(rises, falls)):
        if decide(k, rises, falls, gate_at):
            width = HIGH / 2 if k in cut else HIGH
            out_edges += [(rise + DELAY, VDD), (rise + DELAY + width, 0.0)]
    columns = [grid, levels(in_edges, 0.0, grid), levels(gate_steps, gate_level, grid), levels(out_edges, 0.0, grid)]
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(" time                 v(in)                v(gate_en)           v(out)\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path, rises, falls


def rule(k, rises, falls, gate_at):
    return k > 0 and gate_at(falls[k - 1]) > VDD / 2


def run(arguments):
    return subprocess.run([sys.executable, SCRIPT] + arguments, capture_output=True, text=True)


class GateRule(unittest.TestCase):
    """20 pulses; gate_en falls inside pulse 5 and rises in the low time after pulse 12"""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        first = 1e-9
        self.toggles = [first + 5 * PERIOD + 0.6e-9, first + 12 * PERIOD + HIGH + 1e-9]

    def tearDown(self):
        self.folder.cleanup()

    def case(self, name, decide, toggles=None, cut=()):
        path, _, _ = write_case(self.folder.name, name, 1e-9, 20, True, toggles or self.toggles, decide, cut)
        return gate_check.check(path, VDD, lambda line: None)

    def test_rule_followed(self):
        # pulses 1 to 5 and 14 to 19 pass, 6 to 13 are blocked, pulse 0 is not judged
        self.assertEqual(self.case("rule.dat", rule), (0, 11, 8))

    def test_gate_tied_on(self):
        self.assertEqual(self.case("on.dat", lambda *a: True)[0], 8)

    def test_one_cycle_late(self):
        late = lambda k, rises, falls, gate_at: k > 0 and gate_at(falls[max(k - 2, 0)]) > VDD / 2
        self.assertEqual(self.case("late.dat", late)[0], 2)

    def test_sampled_at_own_rise(self):
        early = lambda k, rises, falls, gate_at: gate_at(rises[k] - 0.2e-9) > VDD / 2
        self.assertEqual(self.case("early.dat", early)[0], 1)

    def test_cut_pulse(self):
        self.assertEqual(self.case("cut.dat", rule, cut=(3,))[0], 1)

    def test_edge_in_aperture_allows_both(self):
        # gate_en falls 50 ps after pulse 7 ends, so pulse 8 may pass or not
        toggles = [1e-9 + 7 * PERIOD + HIGH + 50e-12, 1e-9 + 12 * PERIOD + HIGH + 1e-9]
        passes = lambda k, rises, falls, gate_at: k > 0 and (k == 8 or gate_at(falls[k - 1]) > VDD / 2)
        blocks = lambda k, rises, falls, gate_at: k > 0 and k != 8 and gate_at(falls[k - 1]) > VDD / 2
        self.assertEqual(self.case("pass8.dat", passes, toggles)[0], 0)
        self.assertEqual(self.case("block8.dat", blocks, toggles)[0], 0)
        self.assertEqual(self.case("pass9.dat", lambda k, *a: k == 9 or blocks(k, *a), toggles)[0], 1)

    def test_idle_start_blocks_first_pulse(self):
        toggles = [250e-9 + 10 * PERIOD + 0.6e-9]
        first = lambda k, rises, falls, gate_at: k == 0 or rule(k, rises, falls, gate_at)
        for name, decide, count in (("idle_rule.dat", rule, 0), ("idle_first.dat", first, 1)):
            path, _, _ = write_case(self.folder.name, name, 250e-9, 16, False, toggles, decide)
            self.assertEqual(gate_check.check(path, VDD, lambda line: None)[0], count)

    def test_files_add_up(self):
        on, _, _ = write_case(self.folder.name, "a.dat", 1e-9, 20, True, self.toggles, lambda *a: True)
        result = run([str(VDD), "gate_mismatches", on, on])
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("gate_mismatches = 16\n", result.stdout)


class BadInput(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        toggles = [1e-9 + 5 * PERIOD + 0.6e-9, 1e-9 + 12 * PERIOD + HIGH + 1e-9]
        self.good, _, _ = write_case(self.folder.name, "good.dat", 1e-9, 20, True, toggles, rule)
        with open(self.good) as handle:
            self.lines = handle.read().split("\n")

    def tearDown(self):
        self.folder.cleanup()

    def variant(self, name, lines):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write("\n".join(lines))
        return run([str(VDD), "gate_mismatches", path])

    def test_good_file_passes(self):
        result = run([str(VDD), "gate_mismatches", self.good])
        self.assertEqual((result.returncode, result.stdout.split("\n")[0]), (0, "gate_mismatches = 0"))

    def test_missing_file(self):
        self.assertEqual(run([str(VDD), "gate_mismatches", self.good + ".none"]).returncode, 1)

    def test_empty_file(self):
        self.assertEqual(self.variant("empty.dat", []).returncode, 1)

    def test_garbled_number(self):
        lines = list(self.lines)
        lines[500] = lines[500].replace("e", "x", 1)
        self.assertEqual(self.variant("garbled.dat", lines).returncode, 1)

    def test_short_line(self):
        lines = list(self.lines)
        lines[500] = " ".join(lines[500].split()[:3])
        self.assertEqual(self.variant("short.dat", lines).returncode, 1)

    def test_wrong_header(self):
        lines = [self.lines[0].replace("v(out)", "v(phi1)")] + self.lines[1:]
        self.assertEqual(self.variant("header.dat", lines).returncode, 1)

    def test_truncated(self):
        self.assertEqual(self.variant("truncated.dat", self.lines[:50]).returncode, 1)

    def test_no_blocked_pulse_expected(self):
        path, _, _ = write_case(self.folder.name, "always.dat", 1e-9, 20, True, [], lambda *a: True)
        self.assertEqual(run([str(VDD), "gate_mismatches", path]).returncode, 1)

    def test_low_time_neither_running_nor_idle(self):
        path, _, _ = write_case(self.folder.name, "pause.dat", 50e-9, 20, True, [50e-9 + 5 * PERIOD + 0.6e-9], rule)
        self.assertEqual(run([str(VDD), "gate_mismatches", path]).returncode, 1)

    def test_bad_supply(self):
        self.assertEqual(run(["vdd", "gate_mismatches", self.good]).returncode, 2)


if __name__ == "__main__":
    unittest.main()
