# =============================================================================
# test_write.py  flip time after the wordline reaches 90%
# =============================================================================

import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

from measure import write
from measure.raw import RawError
from tests.waves import step, write_raw

VDD = 0.8


ONE, ZERO = write.WRITES[0][0], write.WRITES[1][0]


def waves(flip_one=ONE + 8e-9, flip_zero=ZERO + 9e-9):
    """WL pulses 5 ns into each write window, to 1.2 V for 8 ns; the cell
    flips at the given instants (None: never)."""
    time = np.arange(0, write.WRITES[-1][1] + 0.5e-9, 10e-12)
    wordline = step(time, [ONE + 5e-9, ONE + 13e-9, ZERO + 5e-9, ZERO + 13e-9], [1.2, 0, 1.2, 0], 0.0)
    instants, levels = [], []
    if flip_one is not None:
        instants.append(flip_one)
        levels.append(VDD)
    if flip_zero is not None:
        instants.append(flip_zero)
        levels.append(0.0)
    q = step(time, instants, levels, 0.0)
    return time, wordline, q, VDD - q


class Flip(unittest.TestCase):
    def test_known_answer_both_ways(self):
        time, wordline, q, qb = waves()
        one = write.flip_time(time, wordline, q, qb, *write.WRITES[0])
        zero = write.flip_time(time, wordline, q, qb, *write.WRITES[1])
        # WL passes 1.08 V 90 ps into its ramp; the nodes cross 50 ps into theirs
        self.assertAlmostEqual(one, 3.05e-9 - 0.09e-9, delta=20e-12)
        self.assertAlmostEqual(zero, 4.05e-9 - 0.09e-9, delta=20e-12)

    def test_wrong_direction_is_no_flip(self):
        time, wordline, q, qb = waves()
        start, stop, _ = write.WRITES[0]
        found = write.flip_time(time, wordline, q, qb, start, stop, 0)
        self.assertAlmostEqual(found, stop - start - 5.09e-9, delta=20e-12)

    def test_early_flip_is_negative(self):
        time, wordline, q, qb = waves(flip_one=ONE + 4e-9)
        found = write.flip_time(time, wordline, q, qb, *write.WRITES[0])
        self.assertAlmostEqual(found, 4.05e-9 - 5.09e-9, delta=20e-12)

    def test_flat_wordline_fails(self):
        time, _, q, qb = waves()
        with self.assertRaises(RawError):
            write.flip_time(time, np.zeros_like(time), q, qb, *write.WRITES[0])


class Main(unittest.TestCase):
    def run_main(self, vectors, truncate=0):
        folder = tempfile.mkdtemp()
        if vectors is not None:
            write_raw(os.path.join(folder, "write.raw"), vectors, truncate)
        out = io.StringIO()
        saved = os.environ.get("SIGNOFF_DIR")
        os.environ["SIGNOFF_DIR"] = folder
        try:
            with redirect_stdout(out), redirect_stderr(io.StringIO()):
                code = write.main()
        finally:
            if saved is None:
                del os.environ["SIGNOFF_DIR"]
            else:
                os.environ["SIGNOFF_DIR"] = saved
        return code, dict(line.split(" = ") for line in out.getvalue().splitlines())

    def vectors(self, **flips):
        time, wordline, q, qb = waves(**flips)
        return {"time": time, "v(wl)": wordline, "v(xrow.xcell0.q)": q, "v(xrow.xcell0.qb)": qb}

    def test_worst_of_two_writes_either_order(self):
        for flips, worst in (({"flip_one": ONE + 9e-9, "flip_zero": ZERO + 7e-9}, 3.96),
                             ({"flip_one": ONE + 7e-9, "flip_zero": ZERO + 10e-9}, 4.96)):
            code, found = self.run_main(self.vectors(**flips))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(float(found["flip_ns"]), worst, delta=0.03)

    def test_early_flips_print_zero_and_signed(self):
        code, found = self.run_main(self.vectors(flip_one=ONE + 4e-9, flip_zero=ZERO + 3e-9))
        self.assertEqual(code, 0)
        self.assertEqual(float(found["flip_ns"]), 0.0)
        self.assertAlmostEqual(float(found["flip1_signed_ns"]), -1.04, delta=0.03)
        self.assertAlmostEqual(float(found["flip0_signed_ns"]), -2.04, delta=0.03)

    def test_missing_node_fails(self):
        vectors = self.vectors()
        del vectors["v(xrow.xcell0.qb)"]
        self.assertEqual(self.run_main(vectors)[0], 1)

    def test_garbled_and_missing_file_fail(self):
        self.assertEqual(self.run_main(self.vectors(), truncate=64)[0], 1)
        self.assertEqual(self.run_main(None)[0], 1)


if __name__ == "__main__":
    unittest.main()
