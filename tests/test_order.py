# =============================================================================
# test_order.py  wordline, CPL and precharge ordering on known waveforms
# =============================================================================

import unittest

import numpy as np

from measure import order, sequence
from measure.raw import RawError
from measure.sequence import Cycle, edge_time
from tests.waves import step

VDD = 0.8
RUN = [Cycle("idle"), Cycle("read", 2, 0), Cycle("write", 5, 0), Cycle("read", 7, 0), Cycle("idle")]


def ideal(cpl_margin=0.4):
    """Each access raises its own WL from 4 ns to 12 ns of its cycle; a read
    boosts its CPL from 2 ns to 14 ns to WL + cpl_margin; the precharge gate
    is high from 1 ns to 16 ns of every access."""
    time = np.arange(0, edge_time(len(RUN)), 20e-12)
    wordlines = [np.zeros_like(time) for _ in range(16)]
    cpls = [np.full_like(time, VDD) for _ in range(16)]
    gate = np.zeros_like(time)
    for index, cycle in enumerate(RUN):
        edge = edge_time(index)
        if cycle.kind == "idle":
            continue
        row = cycle.address
        wordlines[row] = step(time, [edge + 4e-9, edge + 12e-9], [1.2, 0.0], 0.0)
        if cycle.kind == "read":
            cpls[row] = step(time, [edge + 2e-9, edge + 14e-9], [1.2 + cpl_margin, VDD], VDD)
        gate = np.maximum(gate, step(time, [edge + 1e-9, edge + 16e-9], [VDD, 0.0], 0.0))
    return time, wordlines, cpls, gate


class Ordering(unittest.TestCase):
    def check(self, time, wordlines, cpls, gate):
        return order.faults(time, wordlines, cpls, gate, VDD, RUN)

    def test_clean_run_has_no_fault(self):
        self.assertEqual(self.check(*ideal()), [])

    def test_two_wordlines_together_name_both_rows(self):
        for index in (1, 3):
            time, wordlines, cpls, gate = ideal()
            edge = edge_time(index)
            wordlines[9] = step(time, [edge + 6e-9, edge + 8e-9], [1.2, 0.0], 0.0)
            found = self.check(time, wordlines, cpls, gate)
            self.assertIn((index, f"WL{RUN[index].address} and WL9 above VDD/2 together"), found)
            self.assertIn((index, f"WL9 above VDD/2 in a cycle of row {RUN[index].address}"), found)
            self.assertEqual(len(found), 2)

    def test_race_cycle_is_judged_as_a_read(self):
        # a race cycle may launch: its own WL and CPL may rise, and its CPL
        # must then stay above its WL
        run = RUN[:3] + [Cycle("race", 7, 0)] + RUN[4:]
        time, wordlines, cpls, gate = ideal()
        self.assertEqual(order.faults(time, wordlines, cpls, gate, VDD, run), [])
        edge = edge_time(3)
        cpls[7] = step(time, [edge + 2e-9, edge + 14e-9], [1.25, VDD], VDD)
        found = order.faults(time, wordlines, cpls, gate, VDD, run)
        self.assertEqual([index for index, _ in found], [3])
        self.assertIn("CPL7 50 mV above WL7", found[0][1])

    def test_wordline_in_an_idle_cycle(self):
        time, wordlines, cpls, gate = ideal()
        edge = edge_time(4)
        wordlines[3] = step(time, [edge + 1e-9, edge + 2e-9], [1.2, 0.0], 0.0)
        found = self.check(time, wordlines, cpls, gate)
        self.assertEqual(found[0], (4, "WL3 above VDD/2 in an idle cycle"))
        self.assertTrue(found[1][1].startswith("precharge on under a WL at 111.0"))

    def test_access_spilling_past_the_edge(self):
        time, wordlines, cpls, gate = ideal()
        edge = edge_time(2)
        wordlines[5] = step(time, [edge + 4e-9, edge + 25.5e-9], [1.2, 0.0], 0.0)
        gate = np.maximum(gate, step(time, [edge + 1e-9, edge + 27e-9], [VDD, 0.0], 0.0))
        found = self.check(time, wordlines, cpls, gate)
        self.assertIn((3, "WL5 above VDD/2 in a cycle of row 7"), found)

    def test_precharge_on_under_a_wordline(self):
        for index in (1, 3):
            time, wordlines, cpls, gate = ideal()
            edge = edge_time(index)
            gate = np.where((time > edge + 10e-9) & (time < edge + 11e-9), 0.0, gate)
            found = self.check(time, wordlines, cpls, gate)
            self.assertEqual(len(found), 1)
            self.assertEqual(found[0][0], index)
            self.assertTrue(found[0][1].startswith("precharge on under a WL at"))
            at = float(found[0][1].split(" at ")[1].split()[0])
            self.assertAlmostEqual(at, (edge + 10e-9) * 1e9, delta=0.05)

    def test_cpl_margin_at_the_rule(self):
        self.assertEqual(self.check(*ideal(cpl_margin=0.2)), [])
        found = self.check(*ideal(cpl_margin=0.05))
        self.assertEqual([index for index, _ in found], [1, 3])
        self.assertIn("CPL2 50 mV above WL2", found[0][1])

    def test_cpl_below_wordline_is_a_fault(self):
        found = self.check(*ideal(cpl_margin=-0.3))
        self.assertIn("CPL7 -300 mV above WL7", found[1][1])

    def test_cpl_boosted_on_a_write(self):
        time, wordlines, cpls, gate = ideal()
        edge = edge_time(2)
        cpls[5] = step(time, [edge + 3e-9, edge + 13e-9], [1.5, VDD], VDD)
        self.assertEqual(self.check(time, wordlines, cpls, gate),
                         [(2, "CPL5 boosted outside a read of row 5")])

    def test_mismatched_inputs_fail(self):
        time, wordlines, cpls, gate = ideal()
        with self.assertRaises(RawError):
            self.check(time, wordlines, cpls[:15], gate)

    def test_run_shorter_than_the_cycles_fails(self):
        time, wordlines, cpls, gate = ideal()
        keep = time < edge_time(3)
        with self.assertRaises(RawError):
            self.check(time[keep], [w[keep] for w in wordlines], [c[keep] for c in cpls], gate[keep])


class Margins(unittest.TestCase):
    def test_rest_margin_known_answer_and_worst_either_order(self):
        run = [Cycle("idle"), Cycle("read", 0, 0), Cycle("write", 1, 0)]
        time = np.arange(0, edge_time(3), 20e-12)
        ready = step(time, [edge_time(1) + 3e-9, edge_time(1) + 15e-9,
                            edge_time(2) + 3e-9, edge_time(2) + 21e-9], [VDD, 0, VDD, 0], 0.0)
        margins = sequence.rest_margins(time, [ready, np.zeros_like(time)], run, VDD)
        self.assertEqual([index for index, _ in margins], [1, 2])
        self.assertAlmostEqual(margins[0][1], 9.95, delta=0.05)
        self.assertAlmostEqual(margins[1][1], 3.95, delta=0.05)
        swapped = sequence.rest_margins(time, [np.zeros_like(time), ready], run, VDD)
        self.assertEqual(margins, swapped)

    def test_booster_still_up_at_the_edge_gives_zero(self):
        run = [Cycle("idle"), Cycle("read", 0, 0)]
        time = np.arange(0, edge_time(2) + 1e-9, 20e-12)
        ready = step(time, [edge_time(1) + 3e-9], [VDD], 0.0)
        self.assertEqual(sequence.rest_margins(time, [ready], run, VDD), [(1, 0.0)])

    def test_levels_at_edges(self):
        time = np.arange(0, edge_time(3), 20e-12)
        wave = 1.0 + time * 1e7
        levels = sequence.levels_at_edges(time, wave, 1, 2)
        self.assertAlmostEqual(levels[0], 1.0 + edge_time(1) * 1e7, places=6)
        self.assertAlmostEqual(levels[1], 1.0 + edge_time(2) * 1e7, places=6)
        with self.assertRaises(RawError):
            sequence.levels_at_edges(time, wave, 1, 3)


if __name__ == "__main__":
    unittest.main()
