# =============================================================================
# pattern.py  march and data pairs: stimulus and figures
# =============================================================================

import sys

import numpy as np

from measure import order, sequence
from measure.raw import RawError
from measure.sequence import BITS, WORDS, Cycle

PAIRS = "1011001010"
PAIR_WORD = 15
PAIR_DATA = {"1": 0x5555, "0": 0xAAAA}
ONES = (1 << BITS) - 1

# Column 0's precharge gate stands for every column's, and the pump's
# flying-capacitor top plates join the boosted nodes in node_max_v.
PRECHARGE_GATE = "xdut.xcolumn0.xprecharge.pb"
PUMP_NODES = tuple(f"xdut.xpump.{node}" for node in
                   ("a", "b", "p1", "p2", "nw", "g1", "g2", "h1", "h2", "gpre"))


def cycles():
    """The march, element by element in ascending address order, then the
    ten write-read pairs on one word.

    Reading 0 and writing 1 word by word, rather than as two whole
    elements, makes an aliased address read a 1 where a 0 is due.
    """
    run = sequence.idle(sequence.OPENING_IDLE)
    run += [Cycle("write", word, 0) for word in range(WORDS)]
    for word in range(WORDS):
        run += [Cycle("read", word, 0), Cycle("write", word, ONES)]
    run += [Cycle("read", word, ONES) for word in range(WORDS)]
    march_end = len(run)
    for bit in PAIRS:
        run += [Cycle("write", PAIR_WORD, PAIR_DATA[bit]), Cycle("read", PAIR_WORD, PAIR_DATA[bit])]
    run += sequence.idle(1)
    return run, march_end


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def power_uw(time, supply_current, vdd, start, stop):
    """Mean power drawn from the macro's supply between two instants. The
    source current is negative while it delivers power."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise RawError("no time points in the power window")
    t, i = time[window], supply_current[window]
    charge = np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))
    return -vdd * charge / (t[-1] - t[0]) * 1e6


def write_pulses(time, wordlines, cycles):
    """For each write, how long the written row's WL stays above 90% of its
    peak in that cycle, in ns. A WL that never rises gives 0."""
    pulses = []
    for index, cycle in enumerate(cycles):
        if cycle.kind != "write":
            continue
        start = sequence.edge_time(index)
        stop = sequence.edge_time(index + 1)
        window = (time >= start) & (time <= stop)
        wave = wordlines[cycle.address]
        peak = float(np.max(wave[window]))
        level = 0.9 * peak
        rise = sequence.crossing(time, wave, level, start, stop, rising=True)
        if rise is None or peak <= 0:
            pulses.append((index, 0.0))
            continue
        fall = None
        if np.count_nonzero((time >= rise) & (time <= stop)) >= 2:
            fall = sequence.crossing(time, wave, level, rise, stop, rising=False)
        pulses.append((index, ((stop if fall is None else fall) - rise) * 1e9))
    return pulses


def sense_differentials(time, enable, bitlines, bitlines_bar, vdd, cycles):
    """Bitline differential at sense enable, in mV, towards the bit each
    column should read (a wrong-way differential is negative). A read whose
    SAE never rises counts 0 mV."""
    found = []
    for index, cycle in enumerate(cycles):
        if cycle.kind != "read":
            continue
        start, stop = sequence.edge_time(index), sequence.edge_time(index + 1)
        instant = sequence.crossing(time, enable, vdd / 2, start, stop, rising=True)
        if instant is None:
            found.append((index, None, 0.0))
            continue
        for bit in range(BITS):
            difference = (sequence.value_at(time, bitlines[bit], instant)
                          - sequence.value_at(time, bitlines_bar[bit], instant))
            if not cycle.data >> bit & 1:
                difference = -difference
            found.append((index, bit, difference * 1e3))
    return found


def figures(plot, vdd):
    run, march_end = cycles()
    time = sequence.vector(plot, "time")
    outputs = [sequence.vector(plot, f"q{bit}") for bit in range(BITS)]
    wordlines = [sequence.vector(plot, f"xdut.wl{row}") for row in range(WORDS)]
    boosted = [sequence.vector(plot, name) for name in ("xdut.vppwl", "xdut.vppcpl")]
    boosted += wordlines
    if time[-1] < sequence.edge_time(len(run)):
        raise RawError(f"the run ends at {time[-1]:.3e}, before the last edge")

    cpls = [sequence.vector(plot, f"xdut.cpl{row}") for row in range(WORDS)]
    vddh = sequence.vector(plot, "xdut.vddh")
    boosted += cpls + [vddh]
    boosted += [sequence.vector(plot, name) for name in PUMP_NODES]

    errors = sequence.read_errors(time, outputs, vdd, run)
    faults = order.faults(time, wordlines, cpls, sequence.vector(plot, PRECHARGE_GATE), vdd, run)
    ready = [sequence.vector(plot, name) for name in ("xdut.cplrdy", "xdut.wlup")]
    margins = sequence.rest_margins(time, ready, run, vdd)
    access = sequence.access_times(time, sequence.vector(plot, "clk"), outputs, vdd, run)
    pulses = write_pulses(time, wordlines, run)
    differentials = sense_differentials(
        time, sequence.vector(plot, "xdut.sae"),
        [sequence.vector(plot, f"xdut.bl{bit}") for bit in range(BITS)],
        [sequence.vector(plot, f"xdut.blb{bit}") for bit in range(BITS)], vdd, run)
    march = (sequence.edge_time(sequence.OPENING_IDLE), sequence.edge_time(march_end))
    return {
        "errors": len(errors),
        "access_ns": max(value for _, value in access) * 1e9,
        "node_max_v": max(float(np.max(wave)) for wave in boosted),
        "power_uw": power_uw(time, sequence.supply_current(plot), vdd, *march),
        "write_pulse_min_ns": min(value for _, value in pulses),
        "sae_diff_min_mv": min(value for _, _, value in differentials),
        "order_faults": len(faults),
        "vddh_edge_min_v": min(sequence.levels_at_edges(time, vddh, sequence.OPENING_IDLE, len(run))),
        "rest_margin_ns": min(value for _, value in margins),
    }, errors, faults


def main(arguments):
    if arguments[:1] == ["stimulus"]:
        run, _ = cycles()
        text = sequence.stimulus(run, "pattern_stimulus.sp  march and pairs, input sources")
        sys.stdout.write(text)
        return 0
    return sequence.report("pattern", figures, "cycle {} bit {}".format)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
