# =============================================================================
# order.py  cycle-by-cycle ordering of wordlines, CPL and precharge
# =============================================================================

import numpy as np

from measure import sequence
from measure.raw import RawError

CPL_OVER_WL = 0.1
CPL_BOOSTED = 0.15

# A race cycle is a read whose edge meets SLEEP, and may or may not launch.
READS = ("read", "race")


def faults(time, wordlines, cpls, precharge_gate, vdd, cycles):
    """Ordering faults of a run, one entry per cycle, kind and row, as
    (cycle index, text).

    In every cycle at most one WL is above VDD/2, and only the addressed
    row's. The bitline precharge is off (its gate above VDD/2) whenever a
    WL is above VDD/2. On a read the row's CPL stays at least 0.1 V above
    its WL while the WL is above VDD/2, and no CPL is boosted outside a
    read of its own row.
    """
    if len(wordlines) != len(cpls):
        raise RawError(f"{len(wordlines)} wordlines but {len(cpls)} CPLs")
    high = np.array([wave > vdd / 2 for wave in wordlines])
    boosted = np.array([wave > vdd + CPL_BOOSTED for wave in cpls])
    found = {}

    def note(index, kind, row, text):
        found.setdefault((index, kind, row), text)

    for index, cycle in enumerate(cycles):
        start, stop = sequence.edge_time(index), sequence.edge_time(index + 1)
        window = (time >= start) & (time < stop)
        if np.count_nonzero(window) < 2:
            raise RawError(f"no time points in cycle {index}")
        addressed = cycle.address if cycle.kind != "idle" else None
        up = high[:, window]

        both = np.flatnonzero(up.sum(axis=0) >= 2)
        if both.size:
            rows = np.flatnonzero(up[:, both[0]])
            note(index, "two", None, "WL" + " and WL".join(str(row) for row in rows)
                 + " above VDD/2 together")

        for row in np.flatnonzero(up.any(axis=1)):
            if row != addressed:
                target = "an idle cycle" if addressed is None else f"a cycle of row {addressed}"
                note(index, "row", row, f"WL{row} above VDD/2 in {target}")

        on = precharge_gate[window] < vdd / 2
        clash = np.flatnonzero(on & up.any(axis=0))
        if clash.size:
            instant = time[window][clash[0]]
            note(index, "precharge", None, f"precharge on under a WL at {instant * 1e9:.2f} ns")

        if cycle.kind in READS:
            row = cycle.address
            margin = cpls[row][window] - wordlines[row][window]
            under = np.flatnonzero(up[row] & (margin < CPL_OVER_WL))
            if under.size:
                note(index, "cpl", row, f"CPL{row} {margin[under].min() * 1e3:.0f} mV above WL{row}, "
                     f"under {CPL_OVER_WL * 1e3:.0f} mV")

        for row in np.flatnonzero(boosted[:, window].any(axis=1)):
            if cycle.kind not in READS or row != cycle.address:
                note(index, "boost", row, f"CPL{row} boosted outside a read of row {row}")

    return sorted(((index, text) for (index, _, _), text in found.items()), key=lambda item: item[0])
