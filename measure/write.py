# =============================================================================
# write.py  cell flip time after the wordline reaches 90%
# =============================================================================

import os
import sys

import numpy as np

from measure import raw, sequence
from measure.raw import RawError

# The write bench's two writes: window start, window end, value written.
WRITES = ((0.0, 30e-9, 1), (30e-9, 65e-9, 0))


def flip_time(time, wordline, q, qb, start, stop, value):
    """Seconds from the WL reaching 90% of its peak in the window to the
    cell's nodes crossing towards the written value, negative for a cell
    that flips before the WL reaches 90%. One that never flips counts the
    rest of the window."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise RawError(f"no time points between {start:.3e} and {stop:.3e}")
    peak = float(np.max(wordline[window]))
    if peak <= 0:
        raise RawError(f"the wordline does not rise between {start:.3e} and {stop:.3e}")
    high = sequence.crossing(time, wordline, 0.9 * peak, start, stop, rising=True)
    if high is None:
        raise RawError(f"the wordline does not cross 90% between {start:.3e} and {stop:.3e}")
    flip = sequence.crossing(time, q - qb, 0.0, start, stop, rising=bool(value))
    if flip is None:
        return stop - high
    return flip - high


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        plot = raw.read(os.path.join(folder, "write.raw"))[-1]
        time = sequence.vector(plot, "time")
        wordline = sequence.vector(plot, "wl")
        q = sequence.vector(plot, "xrow.xcell0.q")
        qb = sequence.vector(plot, "xrow.xcell0.qb")
        if time[-1] < WRITES[-1][1]:
            raise RawError(f"the run ends at {time[-1]:.3e}, before the second write ends")
        flips = [flip_time(time, wordline, q, qb, *write) for write in WRITES]
    except (RawError, ValueError) as error:
        print(f"write: {error}", file=sys.stderr)
        return 1
    # The row counts a flip before the WL reaches 90% as 0; the signed
    # figures show how far ahead it was, and that mismatch moves it.
    print(f"flip1_signed_ns = {flips[0] * 1e9:.6g}")
    print(f"flip0_signed_ns = {flips[1] * 1e9:.6g}")
    print(f"flip_ns = {max(0.0, max(flips)) * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
