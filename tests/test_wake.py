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


def ideal_run(slow_first_read=None, lost_bit=None, standby=-0.5e-6, race="blocked",
              clamp_delays=None, vddh_dips=None):
    """Q settles 8 ns after each read edge (or 15 ns on slow_first_read);
    lost_bit drops during the third sleep; the supply draws 'standby' amps
    while asleep and 20 uA otherwise. The race read is blocked, launched or
    leaves a mix of both words. CLAMP falls 2 ns (or clamp_delays[k]) after
    the edge before release k's first access, and VDDH is 1.4 V except for a
    dip to vddh_dips[k] at that access's edge."""
    cycles, steps, _, releases = wake.plan()
    time = np.arange(0, sequence.stop_time(cycles), 50e-12)
    sleep = step(time, [t for t, _ in steps[1:]], [VDD * b for _, b in steps[1:]], VDD)
    instants = {bit: ([], []) for bit in range(16)}
    previous = wake.Q_PRESET
    for index, cycle in enumerate(cycles):
        if cycle.kind == "race":
            word = wake.WORDS[cycle.address]
            if race == "launched":
                data = word
            elif race == "mixed":
                data = (word & 0x00FF) | (previous & 0xFF00)
            else:
                continue
        elif cycle.kind == "read":
            data = cycle.data
        else:
            continue
        previous = data
        delay = 15e-9 if index == slow_first_read else 8e-9
        for bit in range(16):
            instants[bit][0].append(edge_time(index) + delay)
            instants[bit][1].append(VDD if data >> bit & 1 else 0.0)
    vectors = {"time": time, "sleep": sleep}
    for bit in range(16):
        times, levels = instants[bit]
        if bit == lost_bit:
            release = releases[wake.STANDBY_SLEEP][0]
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

    delays = clamp_delays or [2e-9] * len(releases)
    dips = vddh_dips or [1.4] * len(releases)
    clamp_times, clamp_levels, vddh = [], [], np.full_like(time, 1.4)
    for (release, first), delay, dip in zip(releases, delays, dips):
        clamp_times += [release - 20e-9, edge_time(first - 1) + delay]
        clamp_levels += [VDD, 0.0]
        vddh[np.abs(time - edge_time(first)) < 1e-9] = dip
    vectors["v(xdut.xcontrol.clamp)"] = step(time, clamp_times, clamp_levels, VDD)
    vectors["v(xdut.vddh)"] = vddh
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

    def test_clamp_release_and_vddh_at_first_access(self):
        found, _ = self.figures(ideal_run()[0])
        self.assertAlmostEqual(found["clamp_release_max_ns"], 2.05, delta=0.06)
        self.assertAlmostEqual(found["vddh_first_access_min_v"], 1.4, places=6)

    def test_worst_clamp_and_vddh_either_order(self):
        slow = [2e-9, 7e-9, 2e-9, 3e-9, 2e-9]
        low = [1.4, 1.4, 1.05, 1.4, 1.2]
        for delays, dips in ((slow, low), (slow[::-1], low[::-1])):
            found, _ = self.figures(ideal_run(clamp_delays=delays, vddh_dips=dips)[0])
            self.assertAlmostEqual(found["clamp_release_max_ns"], 7.05, delta=0.06)
            self.assertAlmostEqual(found["vddh_first_access_min_v"], 1.05, places=6)

    def test_clamp_never_released_counts_to_the_access_edge(self):
        vectors, releases = ideal_run()
        vectors["v(xdut.xcontrol.clamp)"] = np.full_like(vectors["time"], VDD)
        found, _ = self.figures(vectors)
        self.assertAlmostEqual(found["clamp_release_max_ns"], 25.0, places=3)

    def test_race_blocked_or_launched_holds(self):
        for race in ("blocked", "launched"):
            found, errors = self.figures(ideal_run(race=race)[0])
            self.assertEqual(errors, [], race)

    def test_race_with_mixed_word_is_an_error(self):
        found, errors = self.figures(ideal_run(race="mixed")[0])
        race = [index for index, cycle in enumerate(wake.plan()[0]) if cycle.kind == "race"]
        self.assertIn(("race", race[0], None), errors)
        self.assertGreaterEqual(found["errors"], 1)

    def test_missing_clamp_vector_fails(self):
        vectors, _ = ideal_run()
        del vectors["v(xdut.xcontrol.clamp)"]
        with self.assertRaises(raw.RawError):
            self.figures(vectors)

    def test_wordline_raised_while_asleep_is_an_ordering_fault(self):
        vectors, releases = ideal_run()
        time = vectors["time"]
        release = releases[wake.STANDBY_SLEEP][0]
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
        self.assertIn(("held", releases[wake.STANDBY_SLEEP][1], 9), errors)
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
        self.assertEqual({cycle.address for cycle in cycles if cycle.kind == "read"}, set(range(16)))
        changed = 0
        for before, after in zip(reads, reads[1:]):
            changed |= before ^ after
        self.assertEqual(changed, 0xFFFF)

        # each release's first read turns every bit (a race read counted as
        # blocked), so its wake time is defined
        previous = wake.Q_PRESET
        stops = [first for _, first in releases[1:]] + [len(cycles)]
        for (_, first), stop in zip(releases, stops):
            self.assertEqual(previous ^ cycles[first].data, 0xFFFF)
            previous = [cycle.data for cycle in cycles[first:stop] if cycle.kind == "read"][-1]

    def test_sleep_cases(self):
        cycles, steps, _, releases = wake.plan()
        rises = [time for time, bit in steps[1:] if bit]
        races = [index for index, cycle in enumerate(cycles) if cycle.kind == "race"]
        self.assertEqual(len(races), 1)
        # SLEEP rises 100 ps before the race cycle's edge, which has CE high
        self.assertIn(round((edge_time(races[0]) - 100e-12) * 1e12), [round(t * 1e12) for t in rises])
        # and once 8 ns into a read
        during = [t for t in rises if any(
            cycles[i].kind == "read" and abs(t - edge_time(i) - 8e-9) < 1e-12 for i in range(len(cycles)))]
        self.assertEqual(len(during), 1)
        # a read follows 20 idle cycles awake
        kinds = "".join(cycle.kind[0] for cycle in cycles)
        self.assertIn("r" + "i" * 20 + "r", kinds)

    def test_releases_at_five_phases(self):
        _, _, _, releases = wake.plan()
        phases = sorted(round(((release - sequence.FIRST_EDGE) % sequence.PERIOD) * 1e9, 2)
                        for release, _ in releases)
        self.assertEqual(phases, [2.0, 6.0, 13.0, 18.0, 24.9])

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
        # no edge in the standby window
        release = releases[wake.STANDBY_SLEEP][0]
        for edge in range(len(wake.plan()[0])):
            if release - wake.STANDBY_WINDOW[0] <= edge_time(edge) <= release - wake.STANDBY_WINDOW[1]:
                self.assertIn(edge, stopped)

    def test_committed_stimulus_is_current(self):
        root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
        with open(os.path.join(root, "benches", "wake_stimulus.sp")) as handle:
            self.assertEqual(handle.read(), wake.stimulus())


if __name__ == "__main__":
    unittest.main()
