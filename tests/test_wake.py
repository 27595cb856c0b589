# =============================================================================
# test_wake.py  wake figures on an ideal macro's waveforms
# =============================================================================

import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

from measure import raw, sequence, wake
from measure.sequence import edge_time
from tests.waves import step, write_raw

VDD = 0.8


def ideal_run(slow_first_read=None, lost_bit=None, standby=-0.5e-6):
    """Q settles 8 ns after each read edge (or 15 ns on slow_first_read);
    lost_bit drops during the last sleep; the supply draws 'standby' amps
    while asleep and 20 uA otherwise."""
    cycles, steps, _, releases = wake.plan()
    time = np.arange(0, sequence.stop_time(cycles), 50e-12)
    sleep = step(time, [t for t, _ in steps[1:]], [VDD * b for _, b in steps[1:]], VDD)
    instants = {bit: ([], []) for bit in range(16)}
    for index, cycle in enumerate(cycles):
        if cycle.kind != "read":
            continue
        delay = 15e-9 if index == slow_first_read else 8e-9
        for bit in range(16):
            instants[bit][0].append(edge_time(index) + delay)
            instants[bit][1].append(VDD if cycle.data >> bit & 1 else 0.0)
    vectors = {"time": time, "sleep": sleep}
    for bit in range(16):
        times, levels = instants[bit]
        if bit == lost_bit:
            release = releases[-1][0]
            times, levels = list(times), list(levels)
            last = max(i for i, t in enumerate(times) if t < release)
            times.insert(last + 1, release - 100e-9)
            levels.insert(last + 1, VDD - levels[last])
        vectors[f"v(q{bit})"] = step(time, times, levels, 0.0)
    vectors["i(vsupply)"] = np.where(sleep > VDD / 2, standby, -20e-6)
    for row in range(16):
        vectors[f"v(xdut.wl{row})"] = np.zeros_like(time)
        vectors[f"v(xdut.cpl{row})"] = np.full_like(time, VDD)
    vectors["v(xdut.xcolumn0.xprecharge.pb)"] = np.full_like(time, VDD)
    return vectors, releases


class Figures(unittest.TestCase):
    def figures(self, vectors):
        folder = tempfile.mkdtemp()
        write_raw(os.path.join(folder, "wake.raw"), vectors)
        return wake.figures(raw.read(os.path.join(folder, "wake.raw"))[-1], VDD)[:2]

    def test_ideal_macro(self):
        vectors, releases = ideal_run()
        found, errors = self.figures(vectors)
        self.assertEqual(errors, [])
        # the first release is worst: 100 ps before an edge, read on the third edge after it
        self.assertAlmostEqual(found["wake_ns"], 75.1 + 8.05, delta=0.06)
        self.assertAlmostEqual(found["standby_ua"], 0.5, places=4)

    def test_wordline_raised_while_asleep_is_an_ordering_fault(self):
        vectors, releases = ideal_run()
        time = vectors["time"]
        release = releases[-1][0]
        vectors["v(xdut.wl4)"] = step(time, [release - 60e-9, release - 59e-9], [0.7, 0.0], 0.0)
        folder = tempfile.mkdtemp()
        write_raw(os.path.join(folder, "wake.raw"), vectors)
        found, _, faults = wake.figures(raw.read(os.path.join(folder, "wake.raw"))[-1], VDD)
        self.assertEqual(found["order_faults"], 1)
        self.assertIn("WL4 above VDD/2 in an idle cycle", faults[0][1])

    def test_worst_release_either_order(self):
        _, releases = ideal_run()
        vectors, _ = ideal_run(slow_first_read=releases[1][1])
        found, _ = self.figures(vectors)
        release, first = releases[1]
        self.assertAlmostEqual(found["wake_ns"], (edge_time(first) + 15.05e-9 - release) * 1e9, delta=0.06)

    def test_lost_bit_while_asleep(self):
        vectors, releases = ideal_run(lost_bit=9)
        found, errors = self.figures(vectors)
        self.assertIn(("held", releases[-1][1], 9), errors)
        self.assertGreaterEqual(found["errors"], 1)

    def test_missing_sleep_vector_fails(self):
        vectors, _ = ideal_run()
        del vectors["sleep"]
        with self.assertRaises(raw.RawError):
            self.figures(vectors)

    def test_garbled_file_fails(self):
        vectors, _ = ideal_run()
        folder = tempfile.mkdtemp()
        write_raw(os.path.join(folder, "wake.raw"), vectors, truncate=40)
        saved = dict(os.environ)
        os.environ.update(SIGNOFF_DIR=folder, SIGNOFF_VDD=str(VDD))
        try:
            with redirect_stdout(io.StringIO()), redirect_stderr(io.StringIO()):
                self.assertEqual(wake.main([]), 1)
        finally:
            os.environ.clear()
            os.environ.update(saved)


class Plan(unittest.TestCase):
    def test_words_distinct_and_every_bit_changes(self):
        self.assertEqual(len(set(wake.WORDS)), 16)
        cycles, _, _, releases = wake.plan()
        reads = [cycle.data for cycle in cycles if cycle.kind == "read"]
        self.assertEqual(sorted(cycle.address for cycle in cycles if cycle.kind == "read"), list(range(16)))
        changed = 0
        for before, after in zip(reads, reads[1:]):
            changed |= before ^ after
        self.assertEqual(changed, 0xFFFF)

        # each release's first read turns every bit, so its wake time is defined
        previous = wake.Q_PRESET
        for _, first in releases:
            self.assertEqual(previous ^ cycles[first].data, 0xFFFF)
            last = first
            while cycles[last + 1].kind == "read":
                last += 1
            previous = cycles[last].data

    def test_releases_at_three_phases(self):
        _, _, _, releases = wake.plan()
        phases = sorted(round(((release - sequence.FIRST_EDGE) % sequence.PERIOD) * 1e9, 2)
                        for release, _ in releases)
        self.assertEqual(phases, [6.0, 13.0, 24.9])

    def test_clock_stops_only_inside_bled_sleeps(self):
        _, steps, bleeds, releases = wake.plan()
        stopped = wake.stopped_edges()
        self.assertTrue(stopped)
        for edge in stopped:
            instant = edge_time(edge)
            self.assertTrue(any(start - 30e-9 < instant < stop for start, stop in bleeds), edge)
        for release, first_read in releases:
            for edge in range(first_read - 4, first_read + 2):
                self.assertNotIn(edge, stopped)
        # no edge in the last release's standby window
        release = releases[-1][0]
        for edge in range(80):
            if release - wake.STANDBY_WINDOW[0] <= edge_time(edge) <= release - wake.STANDBY_WINDOW[1]:
                self.assertIn(edge, stopped)

    def test_committed_stimulus_is_current(self):
        root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
        with open(os.path.join(root, "benches", "wake_stimulus.sp")) as handle:
            self.assertEqual(handle.read(), wake.stimulus())


if __name__ == "__main__":
    unittest.main()
