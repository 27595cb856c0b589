# =============================================================================
# test_pattern.py  pattern figures on an ideal macro's waveforms
# =============================================================================

import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

from measure import pattern, raw, sequence
from measure.sequence import edge_time
from tests.waves import step, write_raw

VDD = 0.8


def ideal_run(short_write=None, wrong_read=None):
    """Waves of a macro that does exactly what the pattern asks: WL pulses
    from 3 ns to 10 ns on writes, 200 mV at SAE (5 ns) and Q at 4 ns on
    reads, 10 uA from the supply."""
    run, _ = pattern.cycles()
    time = np.arange(0, sequence.stop_time(run), 50e-12)
    vectors = {"time": time}
    edges = [edge_time(index) for index in range(len(run) + 1)]
    clock = np.zeros_like(time)
    for edge in edges:
        clock = np.where((time >= edge) & (time < edge + sequence.PERIOD / 2), VDD, clock)
    vectors["clk"] = clock

    wordline_steps = {row: ([], []) for row in range(16)}
    q_steps = {bit: ([], []) for bit in range(16)}
    bl_steps = {bit: ([], [], [], []) for bit in range(16)}
    sae_steps = ([], [])
    writes = [index for index, cycle in enumerate(run) if cycle.kind == "write"]
    for index, cycle in enumerate(run):
        edge = edges[index]
        if cycle.kind == "write":
            end = 6e-9 if index == short_write else 10e-9
            wordline_steps[cycle.address][0].extend([edge + 3e-9, edge + end])
            wordline_steps[cycle.address][1].extend([1.2, 0.0])
        if cycle.kind == "read":
            sae_steps[0].extend([edge + 5e-9, edge + 12e-9])
            sae_steps[1].extend([VDD, 0.0])
            for bit in range(16):
                one = cycle.data >> bit & 1
                if index == wrong_read and bit == 7:
                    one = 1 - one
                q_steps[bit][0].append(edge + 4e-9)
                q_steps[bit][1].append(VDD if one else 0.0)
                bl_steps[bit][0].extend([edge + 3e-9, edge + 12e-9])
                bl_steps[bit][1].extend([VDD if one else 0.6, VDD])
                bl_steps[bit][2].extend([edge + 3e-9, edge + 12e-9])
                bl_steps[bit][3].extend([0.6 if one else VDD, VDD])
    for bit in range(16):
        vectors[f"q{bit}"] = step(time, *q_steps[bit], 0.0)
    for row in range(16):
        vectors[f"v(xdut.wl{row})"] = step(time, *wordline_steps[row], 0.0)
        vectors[f"v(xdut.cpl{row})"] = np.full_like(time, VDD)
    vectors["v(xdut.vppwl)"] = np.full_like(time, VDD)
    vectors["v(xdut.vppcpl)"] = np.full_like(time, VDD)
    vectors["v(xdut.vppcpl)"][100] = 1.5
    vectors["v(xdut.vddh)"] = np.full_like(time, 1.3)
    vectors["v(xdut.cplrdy)"] = np.zeros_like(time)
    vectors["v(xdut.wlup)"] = np.zeros_like(time)
    vectors["v(xdut.xcolumn0.xprecharge.pb)"] = np.full_like(time, VDD)
    vectors["v(xdut.sae)"] = step(time, *sae_steps, 0.0)
    for bit in range(16):
        times, levels, times_bar, levels_bar = bl_steps[bit]
        vectors[f"v(xdut.bl{bit})"] = step(time, times, levels, VDD)
        vectors[f"v(xdut.blb{bit})"] = step(time, times_bar, levels_bar, VDD)
    for name in pattern.PUMP_NODES:
        vectors[f"v({name})"] = np.full_like(time, 1.4)
    vectors["i(vsupply)"] = np.full_like(time, -10e-6)
    return vectors, writes


class Figures(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.vectors, cls.writes = ideal_run()

    def plot(self, vectors):
        folder = tempfile.mkdtemp()
        write_raw(os.path.join(folder, "pattern.raw"), vectors)
        return raw.read(os.path.join(folder, "pattern.raw"))[-1]

    def test_ideal_macro(self):
        found, errors, faults = pattern.figures(self.plot(self.vectors), VDD)
        self.assertEqual(errors, [])
        self.assertEqual(faults, [])
        self.assertEqual(found["errors"], 0)
        self.assertAlmostEqual(found["access_ns"], 4.05, delta=0.06)
        self.assertAlmostEqual(found["node_max_v"], 1.5, places=6)
        self.assertAlmostEqual(found["power_uw"], 8.0, places=3)
        self.assertAlmostEqual(found["write_pulse_min_ns"], 6.92, delta=0.06)
        self.assertAlmostEqual(found["sae_diff_min_mv"], 200.0, delta=1.0)
        self.assertEqual(found["order_faults"], 0)
        self.assertAlmostEqual(found["vddh_edge_min_v"], 1.3, places=6)
        self.assertAlmostEqual(found["rest_margin_ns"], 25.0, places=6)

    def test_pump_node_counts_in_the_highest_node(self):
        vectors = dict(self.vectors)
        node = "v(" + pattern.PUMP_NODES[3] + ")"
        vectors[node] = vectors[node].copy()
        vectors[node][200] = 1.85
        found, _, _ = pattern.figures(self.plot(vectors), VDD)
        self.assertAlmostEqual(found["node_max_v"], 1.85, places=6)

    def test_missing_pump_node_fails(self):
        vectors = dict(self.vectors)
        del vectors["v(" + pattern.PUMP_NODES[0] + ")"]
        with self.assertRaises(raw.RawError):
            pattern.figures(self.plot(vectors), VDD)

    def test_lowest_vddh_at_a_rising_edge(self):
        run, _ = pattern.cycles()
        for index in (sequence.OPENING_IDLE, len(run) - 1):
            vectors = dict(self.vectors)
            time = vectors["time"]
            sag = np.abs(time - edge_time(index)) < 1e-9
            vectors["v(xdut.vddh)"] = np.where(sag, 1.1, 1.3)
            found, _, _ = pattern.figures(self.plot(vectors), VDD)
            self.assertAlmostEqual(found["vddh_edge_min_v"], 1.1, places=6)

    def test_wordline_with_precharge_on_is_an_ordering_fault(self):
        vectors = dict(self.vectors)
        vectors["v(xdut.xcolumn0.xprecharge.pb)"] = np.zeros_like(vectors["time"])
        found, _, faults = pattern.figures(self.plot(vectors), VDD)
        self.assertEqual(found["order_faults"], len(self.writes))
        self.assertEqual([index for index, _ in faults], self.writes)

    def test_short_write_first_or_last(self):
        for index in (self.writes[0], self.writes[-1]):
            vectors, _ = ideal_run(short_write=index)
            found, _, _ = pattern.figures(self.plot(vectors), VDD)
            self.assertAlmostEqual(found["write_pulse_min_ns"], 2.92, delta=0.06)

    def test_wrong_read_counts_and_turns_the_differential(self):
        run, _ = pattern.cycles()
        reads = [index for index, cycle in enumerate(run) if cycle.kind == "read"]
        for index in (reads[0], reads[-1]):
            vectors, _ = ideal_run(wrong_read=index)
            found, errors, _ = pattern.figures(self.plot(vectors), VDD)
            self.assertEqual(errors, [(index, 7)])
            self.assertAlmostEqual(found["sae_diff_min_mv"], -200.0, delta=1.0)

    def test_read_without_sense_enable_counts_zero(self):
        vectors = dict(self.vectors)
        run, _ = pattern.cycles()
        last = [index for index, cycle in enumerate(run) if cycle.kind == "read"][-1]
        time = vectors["time"]
        sae = vectors["v(xdut.sae)"].copy()
        sae[time >= edge_time(last)] = 0.0
        vectors["v(xdut.sae)"] = sae
        found, _, _ = pattern.figures(self.plot(vectors), VDD)
        self.assertEqual(found["sae_diff_min_mv"], 0.0)

    def test_write_rising_at_the_window_end(self):
        time = np.arange(0, 62e-9, 50e-12)
        cycle = sequence.Cycle("write", 0, 0)
        wave = step(time, [edge_time(2) - 0.15e-9], [1.2], 0.0)
        run = [sequence.Cycle("idle"), cycle]
        wordlines = [wave] + [np.zeros_like(time)] * 15
        pulses = pattern.write_pulses(time, wordlines, run)
        self.assertEqual(len(pulses), 1)
        self.assertLess(pulses[0][1], 0.2)

    def test_missing_vector_fails(self):
        vectors = dict(self.vectors)
        del vectors["v(xdut.sae)"]
        folder = tempfile.mkdtemp()
        write_raw(os.path.join(folder, "pattern.raw"), vectors)
        self.assertEqual(self.main(folder), 1)

    def test_truncated_file_fails(self):
        folder = tempfile.mkdtemp()
        write_raw(os.path.join(folder, "pattern.raw"), self.vectors, truncate=100)
        self.assertEqual(self.main(folder), 1)

    def test_missing_file_fails(self):
        self.assertEqual(self.main(tempfile.mkdtemp()), 1)

    def test_prints_every_figure(self):
        folder = tempfile.mkdtemp()
        write_raw(os.path.join(folder, "pattern.raw"), self.vectors)
        text = io.StringIO()
        self.assertEqual(self.main(folder, text), 0)
        names = [line.split(" = ")[0] for line in text.getvalue().splitlines()]
        self.assertEqual(names, ["errors", "access_ns", "node_max_v", "power_uw",
                                 "write_pulse_min_ns", "sae_diff_min_mv", "order_faults",
                                 "vddh_edge_min_v", "rest_margin_ns"])

    def main(self, folder, out=None):
        saved = dict(os.environ)
        os.environ.update(SIGNOFF_DIR=folder, SIGNOFF_VDD=str(VDD))
        try:
            with redirect_stdout(out or io.StringIO()), redirect_stderr(io.StringIO()):
                return pattern.main([])
        finally:
            os.environ.clear()
            os.environ.update(saved)


if __name__ == "__main__":
    unittest.main()
