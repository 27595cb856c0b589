# =============================================================================
# test_cpl.py  boost core figures over two reads and a write
# =============================================================================

import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

from measure import cpl, sequence
from measure.raw import RawError
from tests.waves import environment, step, write_raw

VDD = 0.8
VDDH = 1.2
READS = [index for index, cycle in enumerate(cpl.cycles()) if cycle.kind == "read"]
WRITE = [index for index, cycle in enumerate(cpl.cycles()) if cycle.kind == "write"][0]


def pulse(time, rise, fall, high, low=0.0):
    return step(time, [rise, fall], [high, low], low)


def run(peaks=(1.6, 1.55), ready=(2e-9, 3e-9), dip=0.05, idle_bump=0.0, kick_write=True,
        flip_written=True):
    """Ideal handshakes in each access of the cpl bench, timed from its
    edge: CPL kick 2 ns to 12 ns, WL kick 5 ns to 10 ns, WLEN 5 ns to
    11 ns. CPLRDY follows the CPL kick by the given delays and falls 2 ns
    after it; the WL is 1.2 V from 5 ns to 11 ns, and each read's CPL
    reaches its peak. VPPWL dips by dip after the write's WL kick."""
    time = np.arange(0, sequence.edge_time(len(cpl.cycles()) - 1) + cpl.TAIL + 1e-9, 20e-12)
    zero = np.zeros_like(time)
    waves = {name: zero.copy() for name in ("kwl", "kcpl", "wlen", "wlup", "cplrdy")}
    waves.update(vppwl=np.full_like(time, VDD), vppcpl=np.full_like(time, VDD),
                 n1=np.full_like(time, VDD), vddh=np.full_like(time, VDDH),
                 gate=zero.copy(), trackers=[np.full_like(time, VDD)])
    waves["wl"] = [zero.copy() for _ in range(16)]
    waves["cpl"] = [np.full_like(time, VDD) for _ in range(16)]
    waves["q"] = [zero.copy() for _ in range(16)]
    waves["cell"] = [zero.copy() for _ in range(16)]
    reads = iter(zip(peaks, ready))
    for index, cycle in enumerate(cpl.cycles()):
        if cycle.kind == "idle":
            continue
        edge, row = sequence.edge_time(index), cycle.address
        at = lambda ns: edge + ns * 1e-9
        if cycle.kind == "read":
            peak, delay = next(reads)
            waves["kcpl"] += pulse(time, at(2), at(12), VDDH)
            waves["cplrdy"] += pulse(time, at(2) + delay, at(14), VDD)
            waves["cpl"][row] = pulse(time, at(2), at(13), peak, VDD)
            waves["vppcpl"] = np.maximum(waves["vppcpl"], pulse(time, at(2), at(13), peak, VDD))
        if kick_write or cycle.kind == "read":
            waves["kwl"] += pulse(time, at(5), at(10), VDDH)
        waves["wlen"] += pulse(time, at(5), at(11), VDDH)
        waves["wlup"] += pulse(time, at(6), at(11.5), VDD)
        waves["wl"][row] = waves["wl"][row] + pulse(time, at(5), at(11), 1.2)
        waves["vppwl"] = np.maximum(waves["vppwl"], pulse(time, at(5), at(10), 1.2, VDD))
        waves["gate"] += pulse(time, at(1), at(14), VDD)
        if cycle.kind == "write":
            waves["vppwl"] -= pulse(time, at(10.5), at(11.5), dip)
        for bit in range(16):
            value = VDD if cycle.data >> bit & 1 else 0.0
            if cycle.kind == "read":
                waves["q"][bit] = np.where(time >= at(8), value, waves["q"][bit])
            elif flip_written:
                waves["cell"][bit] = np.where(time >= at(7), value, waves["cell"][bit])
        if cycle.address == cpl.OTHER_ROW:
            waves["wl"][3] = waves["wl"][3] + pulse(time, at(3), at(4), idle_bump)
    return time, waves


class Figures(unittest.TestCase):
    def test_known_answers(self):
        found, per_access = cpl.figures(*run(), VDD)
        self.assertEqual(sorted(found["cpl_peak_v"]), [1.55, 1.6])
        self.assertAlmostEqual(found["cpl_minus_wl_min_v"], 0.35, delta=1e-6)
        self.assertAlmostEqual(found["boost_cpl_ns"], 3.0, delta=0.03)
        self.assertAlmostEqual(found["cpl_restore_ns"], 2.0, delta=0.03)
        self.assertAlmostEqual(found["wl_rise_ns"], 0.09 - 0.05, delta=0.02)
        self.assertAlmostEqual(found["wl_restore_ns"], 1.5, delta=0.03)
        # the WL passes 0.1 V 92 ps into its fall, WLEN VDDH/2 at 50 ps
        self.assertAlmostEqual(found["wl_off_ns"], 0.042, delta=0.01)
        self.assertAlmostEqual(found["restore_droop_mv"], 50.0, delta=0.5)
        self.assertAlmostEqual(found["wl_peak_v"], 1.2, delta=1e-6)
        self.assertAlmostEqual(found["wl_idle_max_v"], 0.0, delta=1e-6)
        self.assertAlmostEqual(found["node_max_v"], 1.6, delta=1e-6)
        self.assertEqual([index for index, _ in per_access["wl_rise"]], READS + [WRITE])
        self.assertEqual(found["errors"], 0)

    def test_unwritten_row_counts_its_bits(self):
        # row 0 keeps 0 in every cell, so the eight 1 bits of 0x5555 are wrong
        found, _ = cpl.figures(*run(flip_written=False), VDD)
        self.assertEqual(found["errors"], 8)

    def test_worst_read_either_order(self):
        for peaks, ready in (((1.6, 1.5), (2e-9, 3.5e-9)), ((1.5, 1.6), (3.5e-9, 2e-9))):
            found, _ = cpl.figures(*run(peaks, ready), VDD)
            self.assertAlmostEqual(found["cpl_minus_wl_min_v"], 0.3, delta=1e-6)
            self.assertAlmostEqual(found["boost_cpl_ns"], 3.5, delta=0.03)
            self.assertEqual(min(found["cpl_peak_v"]), 1.5)
            self.assertEqual(max(found["cpl_peak_v"]), 1.6)

    def test_droop_and_idle_row_scale(self):
        found, _ = cpl.figures(*run(dip=0.12, idle_bump=0.3), VDD)
        self.assertAlmostEqual(found["restore_droop_mv"], 120.0, delta=0.5)
        self.assertAlmostEqual(found["wl_idle_max_v"], 0.3, delta=1e-6)

    def test_missing_kick_names_its_cycle(self):
        with self.assertRaisesRegex(RawError, f"cycle {WRITE}: BOOST_WL"):
            cpl.figures(*run(kick_write=False), VDD)

    def test_short_run_fails(self):
        time, waves = run()
        keep = time < sequence.edge_time(WRITE) + 5e-9
        cut = {name: ([wave[keep] for wave in value] if isinstance(value, list) else value[keep])
               for name, value in waves.items()}
        with self.assertRaises(RawError):
            cpl.figures(time[keep], cut, VDD)


class Main(unittest.TestCase):
    def vectors(self, **change):
        time, waves = run(**change)
        vectors = {"time": time}
        for name in ("kwl", "kcpl", "wlen", "wlup", "cplrdy", "vppwl", "vppcpl", "vddh"):
            vectors[f"v({name})"] = waves[name]
        vectors["v(xcore.xcpl.n1)"] = waves["n1"]
        for row in range(16):
            vectors[f"v(wl{row})"] = waves["wl"][row]
            vectors[f"v(cpl{row})"] = waves["cpl"][row]
        vectors[f"v({cpl.PRECHARGE_GATE})"] = waves["gate"]
        for bit in range(16):
            vectors[f"v(q{bit})"] = waves["q"][bit]
            vectors[f"v(xrow0.xcell{bit}.q)"] = waves["cell"][bit]
        for name in cpl.TRACKERS:
            vectors[f"v({name})"] = waves["trackers"][0]
        return vectors

    def run_main(self, vectors, truncate=0):
        folder = tempfile.mkdtemp()
        if vectors is not None:
            write_raw(os.path.join(folder, "cpl.raw"), vectors, truncate)
        out = io.StringIO()
        with environment(SIGNOFF_DIR=folder, SIGNOFF_VDD=str(VDD)):
            with redirect_stdout(out), redirect_stderr(io.StringIO()):
                code = cpl.main([])
        return code, out.getvalue().splitlines()

    def test_prints_every_read_peak_and_no_faults(self):
        code, lines = self.run_main(self.vectors())
        self.assertEqual(code, 0)
        self.assertIn("cpl_peak_v = 1.6", lines)
        self.assertIn("cpl_peak_v = 1.55", lines)
        self.assertIn("order_faults = 0", lines)

    def test_ordering_fault_names_cycle_and_row(self):
        code, lines = self.run_main(self.vectors(idle_bump=0.6))
        self.assertEqual(code, 0)
        self.assertIn("order_faults = 1", lines)
        self.assertTrue(any(line.startswith(f"* order: cycle {READS[1]}: WL3") for line in lines))

    def test_core_nodes_by_extracted_name(self):
        vectors = self.vectors()
        for name in ("xcore.xcpl.n1",) + cpl.TRACKERS:
            instance, _, path = name.partition(".")
            vectors[f"v({instance}.{path.replace('.', '_')})"] = vectors.pop(f"v({name})")
        code, lines = self.run_main(vectors)
        self.assertEqual(code, 0)
        self.assertIn("cpl_peak_v = 1.6", lines)

    def test_core_node_under_neither_name_fails(self):
        vectors = self.vectors()
        del vectors["v(xcore.xcpl.n1)"]
        self.assertEqual(self.run_main(vectors)[0], 1)

    def test_missing_and_garbled_inputs_fail(self):
        vectors = self.vectors()
        del vectors["v(wl7)"]
        self.assertEqual(self.run_main(vectors)[0], 1)
        self.assertEqual(self.run_main(self.vectors(), truncate=64)[0], 1)
        self.assertEqual(self.run_main(None)[0], 1)


if __name__ == "__main__":
    unittest.main()
