# =============================================================================
# test_write.py  flip time after the wordline reaches 90%, missed writes
# =============================================================================

import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

from measure import write
from measure.raw import RawError
from tests.waves import environment, step, write_raw

VDD = 0.8
ONE, ZERO = write.WRITES[0][0], write.WRITES[1][0]


def waves(flip_one=ONE + 8e-9, flip_zero=ZERO + 9e-9, start=0.0):
    """WL pulses 5 ns into each write window, to 1.2 V for 8 ns; the cell
    starts at Q = start and flips at the given instants (None: never)."""
    time = np.arange(0, write.WRITES[-1][1] + 0.5e-9, 10e-12)
    wordline = step(time, [ONE + 5e-9, ONE + 13e-9, ZERO + 5e-9, ZERO + 13e-9], [1.2, 0, 1.2, 0], 0.0)
    instants, levels = [], []
    if flip_one is not None:
        instants.append(flip_one)
        levels.append(VDD)
    if flip_zero is not None:
        instants.append(flip_zero)
        levels.append(0.0)
    q = step(time, instants, levels, start)
    return time, wordline, q, VDD - q


def flip(vectors, which):
    time, wordline, q, qb = vectors
    return write.flip_time(time, wordline, q, qb, VDD, *write.WRITES[which])


# -----------------------------------------------------------------------------
# One write
# -----------------------------------------------------------------------------

class Flip(unittest.TestCase):
    def test_known_answer_both_ways(self):
        # WL passes 1.08 V 90 ps into its ramp; the nodes cross 50 ps into theirs
        self.assertAlmostEqual(flip(waves(), 0), 3.05e-9 - 0.09e-9, delta=20e-12)
        self.assertAlmostEqual(flip(waves(), 1), 4.05e-9 - 0.09e-9, delta=20e-12)

    def test_early_flip_is_negative(self):
        # the nodes cross at 5.05 ns, 40 ps before the WL reaches 90%
        found = flip(waves(flip_one=ONE + 5.0e-9), 0)
        self.assertAlmostEqual(found, -0.04e-9, delta=10e-12)

    def test_write_that_never_happens_is_missed(self):
        with self.assertRaises(write.Missed):
            flip(waves(flip_one=None), 0)

    def test_cell_already_written_is_missed(self):
        # the cell flips to 1 before the WL starts to rise
        with self.assertRaises(write.Missed):
            flip(waves(flip_one=ONE + 2e-9), 0)
        with self.assertRaises(write.Missed):
            flip(waves(start=VDD, flip_one=None), 0)

    def test_cell_that_flips_back_is_missed(self):
        time, wordline, q, qb = waves()
        q = np.where((time > ONE + 20e-9) & (time < ZERO + 1e-9), 0.0, q)
        with self.assertRaises(write.Missed):
            write.flip_time(time, wordline, q, VDD - q, VDD, *write.WRITES[0])

    def test_flat_wordline_fails(self):
        time, _, q, qb = waves()
        with self.assertRaises(RawError):
            write.flip_time(time, np.zeros_like(time), q, qb, VDD, *write.WRITES[0])

    def test_short_run_fails(self):
        time, wordline, q, qb = (wave[:2000] for wave in waves())
        with self.assertRaises(RawError):
            write.flip_time(time, wordline, q, qb, VDD, *write.WRITES[1])


# -----------------------------------------------------------------------------
# Post step
# -----------------------------------------------------------------------------

class Main(unittest.TestCase):
    def run_main(self, vectors, truncate=0, vdd=str(VDD)):
        folder = tempfile.mkdtemp()
        if vectors is not None:
            write_raw(os.path.join(folder, "write.raw"), vectors, truncate)
        out = io.StringIO()
        with environment(SIGNOFF_DIR=folder, SIGNOFF_VDD=vdd):
            with redirect_stdout(out), redirect_stderr(io.StringIO()):
                code = write.main()
        lines = [line for line in out.getvalue().splitlines() if not line.startswith("*")]
        return code, dict(line.split(" = ") for line in lines)

    def vectors(self, **flips):
        time, wordline, q, qb = waves(**flips)
        return {"time": time, "v(wl)": wordline, "v(xrow.xcell0.q)": q, "v(xrow.xcell0.qb)": qb}

    def test_worst_of_two_writes_either_order(self):
        for flips, worst in (({"flip_one": ONE + 9e-9, "flip_zero": ZERO + 7e-9}, 3.96),
                             ({"flip_one": ONE + 7e-9, "flip_zero": ZERO + 10e-9}, 4.96)):
            code, found = self.run_main(self.vectors(**flips))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(float(found["flip_ns"]), worst, delta=0.03)
            self.assertEqual(found["write_missed"], "0")

    def test_early_flips_print_zero_and_signed(self):
        code, found = self.run_main(self.vectors(flip_one=ONE + 5.0e-9, flip_zero=ZERO + 4.99e-9))
        self.assertEqual(code, 0)
        self.assertEqual(float(found["flip_ns"]), 0.0)
        self.assertAlmostEqual(float(found["flip1_signed_ns"]), -0.04, delta=0.01)
        self.assertAlmostEqual(float(found["flip0_signed_ns"]), -0.05, delta=0.01)

    def test_missed_write_counts_and_gives_no_time(self):
        code, found = self.run_main(self.vectors(flip_zero=None))
        self.assertEqual(code, 0)
        self.assertEqual(found["write_missed"], "1")
        self.assertNotIn("flip0_signed_ns", found)
        self.assertAlmostEqual(float(found["flip_ns"]), 2.96, delta=0.03)

    def test_every_write_missed_leaves_flip_out(self):
        code, found = self.run_main(self.vectors(flip_one=None, flip_zero=None))
        self.assertEqual(code, 0)
        self.assertEqual(found["write_missed"], "2")
        self.assertNotIn("flip_ns", found)

    def test_missing_node_fails(self):
        vectors = self.vectors()
        del vectors["v(xrow.xcell0.qb)"]
        self.assertEqual(self.run_main(vectors)[0], 1)

    def test_garbled_and_missing_inputs_fail(self):
        self.assertEqual(self.run_main(self.vectors(), truncate=64)[0], 1)
        self.assertEqual(self.run_main(None)[0], 1)
        self.assertEqual(self.run_main(self.vectors(), vdd=None)[0], 1)
        self.assertEqual(self.run_main(self.vectors(), vdd="high")[0], 1)


if __name__ == "__main__":
    unittest.main()
