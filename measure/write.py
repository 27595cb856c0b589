# =============================================================================
# write.py  flip time after the WL reaches 90%, missed writes
# =============================================================================

import os
import sys

import numpy as np

from measure import raw, sequence
from measure.raw import RawError

# The write bench's two writes: window start, window end, value written.
WRITES = ((0.0, 30e-9, 1), (30e-9, 65e-9, 0))

# The WL starts to rise when it passes 10% of its peak in the window.
RISE = 0.1


class Missed(Exception):
    pass


def flip_time(time, wordline, q, qb, vdd, start, stop, value):
    """Seconds from the WL reaching 90% of its peak in the window to the
    cell's nodes crossing towards the written value, negative for a cell
    that flips before the WL reaches 90%.

    A write counts only if the cell holds the opposite value, by at least
    VDD/2 between its nodes, when the WL starts to rise, and the written
    value at the end of the window; otherwise Missed is raised with the
    reason.
    """
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise RawError(f"no time points between {start:.3e} and {stop:.3e}")
    if time[-1] < stop:
        raise RawError(f"the run ends at {time[-1]:.3e}, before the write ends at {stop:.3e}")
    peak = float(np.max(wordline[window]))
    if peak <= 0:
        raise RawError(f"the wordline does not rise between {start:.3e} and {stop:.3e}")
    rise = sequence.crossing(time, wordline, RISE * peak, start, stop, rising=True)
    high = sequence.crossing(time, wordline, 0.9 * peak, start, stop, rising=True)
    if rise is None or high is None:
        raise RawError(f"the wordline does not rise through 90% between {start:.3e} and {stop:.3e}")

    sign = 1.0 if value else -1.0
    before = sign * sequence.value_at(time, q - qb, rise)
    if before > -vdd / 2:
        raise Missed(f"the cell did not hold {1 - value} when the WL rose ({before * sign:+.3f} V)")
    after = sign * sequence.value_at(time, q - qb, stop)
    if after < vdd / 2:
        raise Missed(f"the cell did not hold {value} at the end of the write ({after * sign:+.3f} V)")
    flip = sequence.crossing(time, q - qb, 0.0, rise, stop, rising=bool(value))
    if flip is None:
        raise Missed("the cell's nodes did not cross after the WL rose")
    return flip - high


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        plot = raw.read(os.path.join(folder, "write.raw"))[-1]
        time = sequence.vector(plot, "time")
        wordline = sequence.vector(plot, "wl")
        q = sequence.vector(plot, "xrow.xcell0.q")
        qb = sequence.vector(plot, "xrow.xcell0.qb")
        flips, missed = {}, []
        for start, stop, value in WRITES:
            try:
                flips[value] = flip_time(time, wordline, q, qb, vdd, start, stop, value)
            except Missed as reason:
                missed.append(f"write of {value}: {reason}")
    except (RawError, KeyError, ValueError) as error:
        print(f"write: {error}", file=sys.stderr)
        return 1

    # A missed write gives no flip time; with every write missed the
    # flip figure is left out, and its row fails as unmeasured.
    for text in missed:
        print(f"* missed: {text}")
    print(f"write_missed = {len(missed)}")
    for value, flip in sorted(flips.items(), reverse=True):
        print(f"flip{value}_signed_ns = {flip * 1e9:.6g}")
    if flips:
        print(f"flip_ns = {max(0.0, max(flips.values())) * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
