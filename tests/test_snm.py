# =============================================================================
# test_snm.py  butterfly margin on curves with known answers
# =============================================================================

import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

from measure import snm

RAIL = 1.0
READ = "wl_peak_v = 1.16\ncpl_at_peak_v = 1.51\n"
SWEEP = np.linspace(0.0, RAIL, 2001)


def step(threshold, steepness=3000.0):
    """An inverter that switches sharply at threshold."""
    return RAIL / (1.0 + np.exp(steepness * (SWEEP - threshold)))


class KnownMargins(unittest.TestCase):

    def test_symmetric_cell(self):
        upper, lower = snm.lobes(SWEEP, step(0.5), SWEEP, step(0.5))
        self.assertAlmostEqual(upper, 0.5, delta=0.01)
        self.assertAlmostEqual(lower, 0.5, delta=0.01)

    def test_skewed_cell_each_order(self):
        # right half trips at 0.3, left at 0.5: squares of 0.3 and 0.5
        upper, lower = snm.lobes(SWEEP, step(0.3), SWEEP, step(0.5))
        self.assertAlmostEqual(min(upper, lower), 0.3, delta=0.01)
        self.assertAlmostEqual(max(upper, lower), 0.5, delta=0.01)
        swapped = snm.lobes(SWEEP, step(0.5), SWEEP, step(0.3))
        self.assertAlmostEqual(min(swapped), 0.3, delta=0.01)
        self.assertAlmostEqual(snm.snm(SWEEP, step(0.3), SWEEP, step(0.5)),
                               snm.snm(SWEEP, step(0.5), SWEEP, step(0.3)), delta=0.002)

    def test_lobes_follow_their_sides(self):
        # a low right-half threshold shrinks the lobe where Q is low
        upper, lower = snm.lobes(SWEEP, step(0.2), SWEEP, step(0.5))
        upper_swapped, lower_swapped = snm.lobes(SWEEP, step(0.5), SWEEP, step(0.2))
        self.assertNotAlmostEqual(upper, lower, delta=0.05)
        self.assertAlmostEqual(upper, lower_swapped, delta=0.01)
        self.assertAlmostEqual(lower, upper_swapped, delta=0.01)

    def test_linear_halves(self):
        # gain -2 about the midpoint: the square runs from (0, 0.75) to (0.25, 1)
        line = np.clip(0.5 - 2.0 * (SWEEP - 0.5), 0.0, RAIL)
        self.assertAlmostEqual(snm.snm(SWEEP, line, SWEEP, line), 0.25, delta=0.005)

    def test_monostable_cell_is_zero(self):
        # a left half stuck high leaves one lobe closed
        stuck = np.full_like(SWEEP, RAIL)
        self.assertEqual(min(snm.lobes(SWEEP, step(0.5), SWEEP, stuck)), 0.0)


class BadInput(unittest.TestCase):

    def test_short_curve(self):
        with self.assertRaises(ValueError):
            snm.lobes([0, 1], [1, 0], SWEEP, step(0.5))

    def test_unequal_lengths(self):
        with self.assertRaises(ValueError):
            snm.lobes(SWEEP, step(0.5)[:-1], SWEEP, step(0.5))

    def test_not_a_number(self):
        broken = step(0.5)
        broken[10] = np.nan
        with self.assertRaises(ValueError):
            snm.lobes(SWEEP, broken, SWEEP, step(0.5))

    def test_missing_file(self):
        with self.assertRaises(ValueError):
            snm.read_curve("/nonexistent/snm_right.txt")

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "snm_right.txt")
            with open(path, "w") as stream:
                stream.write(" 0.0 0.8\n 0.1 0.79\n 0.2 nope\n")
            with self.assertRaises(ValueError):
                snm.read_curve(path)

    def test_main_fails_without_files(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(snm.main(["snm", folder]), 0)

    def run_main(self, levels):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("snm_right.txt", "snm_left.txt"):
                np.savetxt(os.path.join(folder, name), np.column_stack([SWEEP, step(0.5)]))
            if levels is not None:
                with open(os.path.join(folder, "snm_levels.txt"), "w") as stream:
                    stream.write(levels)
            saved = os.environ.get("SIGNOFF_VDD")
            os.environ["SIGNOFF_VDD"] = "0.8"
            try:
                with redirect_stdout(io.StringIO()), redirect_stderr(io.StringIO()):
                    return snm.main(["snm", folder])
            finally:
                if saved is None:
                    del os.environ["SIGNOFF_VDD"]
                else:
                    os.environ["SIGNOFF_VDD"] = saved

    def test_main_reads_a_run(self):
        self.assertEqual(self.run_main(READ), 0)

    def test_main_fails_without_a_boosted_read(self):
        self.assertEqual(self.run_main(None), 1)
        self.assertEqual(self.run_main(READ.replace("1.16", "0.0001")), 1)
        self.assertEqual(self.run_main(READ.replace("1.51", "0.799")), 1)
        self.assertEqual(self.run_main(READ.replace("cpl_at_peak_v = 1.51\n", "")), 1)
        self.assertEqual(self.run_main(READ.replace("1.51", "high")), 1)


if __name__ == "__main__":
    unittest.main()
