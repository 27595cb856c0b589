# =============================================================================
# test_sequence.py  stimulus, crossings and read checks
# =============================================================================

import os
import re
import unittest

import numpy as np

from measure import pattern, sequence
from measure.raw import RawError
from measure.sequence import Cycle, edge_time, PERIOD
from tests.waves import step

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 0.8


class Crossing(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 10e-9, 1001)
        self.ramp = self.time / 10e-9          # 0 to 1 V over 10 ns

    def test_rising_known_answer(self):
        found = sequence.crossing(self.time, self.ramp, 0.25, 0, 10e-9, rising=True)
        self.assertAlmostEqual(found, 2.5e-9, delta=1e-12)

    def test_falling_is_not_rising(self):
        self.assertIsNone(sequence.crossing(self.time, self.ramp, 0.25, 0, 10e-9, rising=False))
        falling = 1 - self.ramp
        found = sequence.crossing(self.time, falling, 0.25, 0, 10e-9, rising=False)
        self.assertAlmostEqual(found, 7.5e-9, delta=1e-12)

    def test_empty_window_fails(self):
        with self.assertRaises(RawError):
            sequence.crossing(self.time, self.ramp, 0.5, 20e-9, 30e-9, rising=True)

    def test_value_after_run_fails(self):
        with self.assertRaises(RawError):
            sequence.value_at(self.time, self.ramp, 11e-9)


def read_run(delays, words):
    """Clock and Q waves for a run of reads, each word appearing after its delay."""
    cycles = [Cycle("idle")] + [Cycle("read", 0, word) for word in words] + [Cycle("idle")]
    time = np.arange(0, edge_time(len(cycles)) + 2e-9, 20e-12)
    edges = [edge_time(index) for index in range(len(cycles) + 1)]
    clock = np.zeros_like(time)
    for edge in edges:
        clock = np.where((time >= edge) & (time < edge + PERIOD / 2), VDD, clock)
    outputs = []
    for bit in range(16):
        instants, levels = [], []
        for index, (delay, word) in enumerate(zip(delays, words), start=1):
            instants.append(edge_time(index) + delay)
            levels.append(VDD if word >> bit & 1 else 0.0)
        outputs.append(step(time, instants, levels, 0.0))
    return time, clock, outputs, cycles


class Reads(unittest.TestCase):
    def test_access_known_answer(self):
        time, clock, outputs, cycles = read_run([2e-9, 3e-9], [0x0000, 0xFFFF])
        found = sequence.access_times(time, clock, outputs, VDD, cycles)
        self.assertEqual(len(found), 1)
        self.assertAlmostEqual(found[0][1], 3.05e-9, delta=30e-12)

    def test_worst_read_either_order(self):
        for delays in ([2e-9, 6e-9, 3e-9], [2e-9, 3e-9, 6e-9]):
            time, clock, outputs, cycles = read_run(delays, [0x0000, 0xFFFF, 0x0000])
            found = sequence.access_times(time, clock, outputs, VDD, cycles)
            self.assertAlmostEqual(max(value for _, value in found), 6.05e-9, delta=30e-12)

    def test_unchanged_word_has_no_access(self):
        time, clock, outputs, cycles = read_run([2e-9, 9e-9], [0x1234, 0x1234])
        self.assertEqual(sequence.access_times(time, clock, outputs, VDD, cycles), [])

    def test_no_errors_on_good_reads(self):
        time, clock, outputs, cycles = read_run([2e-9, 3e-9], [0x00FF, 0xFF00])
        self.assertEqual(sequence.read_errors(time, outputs, VDD, cycles), [])

    def test_stuck_bit_counts_once_a_read(self):
        time, clock, outputs, cycles = read_run([2e-9, 3e-9], [0x0000, 0xFFFF])
        outputs[5] = np.zeros_like(time)
        self.assertEqual(sequence.read_errors(time, outputs, VDD, cycles), [(2, 5)])

    def test_slow_bit_counts_a_period(self):
        time, clock, outputs, cycles = read_run([2e-9, 3e-9], [0x0000, 0xFFFF])
        outputs[3] = np.zeros_like(time)
        found = sequence.access_times(time, clock, outputs, VDD, cycles)
        self.assertAlmostEqual(found[0][1], PERIOD, delta=1e-12)


class Stimulus(unittest.TestCase):
    def test_times_increase_in_every_source(self):
        run, _ = pattern.cycles()
        text = sequence.stimulus(run, "test")
        for source in re.findall(r"pwl\((.*?)\)", text.replace("\n+", " "), re.S):
            values = source.split()
            times = [float(value) for value in values[0::2]]
            self.assertTrue(all(b > a for a, b in zip(times, times[1:])), source[:80])

    def test_capture_and_change_edges(self):
        cycles = [Cycle("idle"), Cycle("write", 9, 0x8001), Cycle("idle")]
        text = sequence.stimulus(cycles, "test").replace("\n+", " ")
        address = re.search(r"va0 a0_drive 0 pwl\((.*?)\)", text).group(1).split()
        change = float(address[2])
        self.assertAlmostEqual(change, edge_time(1) - PERIOD / 2, delta=1e-12)
        self.assertIn("va3 a3_drive", text)

    def test_opening_access_is_refused(self):
        with self.assertRaises(ValueError):
            sequence.stimulus([Cycle("read", 0, 0)], "test")

    def test_committed_stimulus_is_current(self):
        run, _ = pattern.cycles()
        text = sequence.stimulus(run, "pattern_stimulus.sp  march and pairs, input sources")
        with open(os.path.join(ROOT, "benches", "pattern_stimulus.sp")) as handle:
            self.assertEqual(handle.read(), text)

    def test_deck_runs_past_the_last_edge(self):
        run, _ = pattern.cycles()
        with open(os.path.join(ROOT, "benches", "pattern.sp")) as handle:
            stop = re.search(r"^tran \S+ (\S+)u", handle.read(), re.M).group(1)
        self.assertGreaterEqual(float(stop) * 1e-6, sequence.stop_time(run) - 1e-12)


if __name__ == "__main__":
    unittest.main()
