# =============================================================================
# snm.py  static noise margin from two half-cell transfer curves
# =============================================================================

import math
import os
import sys

import numpy as np


def lobes(q, qb_of_q, qb, q_of_qb):
    """Side of the largest square in each butterfly lobe, in volts.

    The right half gives QB as a function of Q, the left half Q as a
    function of QB. Both curves are turned 45 degrees, so that a square's
    diagonal is vertical, and the widest vertical gap of each sign is the
    diagonal of that lobe's square. A lobe that does not open counts 0.
    """
    q, qb_of_q, qb, q_of_qb = (np.asarray(a, dtype=float) for a in (q, qb_of_q, qb, q_of_qb))
    for name, array in (("q", q), ("qb_of_q", qb_of_q), ("qb", qb), ("q_of_qb", q_of_qb)):
        if array.ndim != 1 or array.size < 3 or not np.all(np.isfinite(array)):
            raise ValueError(f"{name}: need a finite curve of three points or more")
    if q.size != qb_of_q.size or qb.size != q_of_qb.size:
        raise ValueError("each curve needs as many outputs as inputs")

    # rotated frames: u along the anti-diagonal, v along the diagonal
    u_right = (q - qb_of_q) / math.sqrt(2)
    v_right = (q + qb_of_q) / math.sqrt(2)
    u_left = (q_of_qb - qb) / math.sqrt(2)
    v_left = (q_of_qb + qb) / math.sqrt(2)
    order_right, order_left = np.argsort(u_right), np.argsort(u_left)
    u_right, v_right = u_right[order_right], v_right[order_right]
    u_left, v_left = u_left[order_left], v_left[order_left]

    low = max(u_right[0], u_left[0])
    high = min(u_right[-1], u_left[-1])
    if high <= low:
        raise ValueError("the two curves do not overlap")
    u = np.linspace(low, high, 4001)
    gap = np.interp(u, u_right, v_right) - np.interp(u, u_left, v_left)

    upper = max(float(gap.max()), 0.0) / math.sqrt(2)
    lower = max(float(-gap.min()), 0.0) / math.sqrt(2)
    return upper, lower


def snm(q, qb_of_q, qb, q_of_qb):
    return min(lobes(q, qb_of_q, qb, q_of_qb))


def read_curve(path):
    """One sweep from ngspice's wrdata with wr_singlescale: input, output."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number row: {line!r}") from None
        if len(row) != 2:
            raise ValueError(f"{path}:{number}: expected two columns, found {len(row)}")
        rows.append(row)
    if len(rows) < 3:
        raise ValueError(f"{path}: holds {len(rows)} rows, too few for a curve")
    curve = np.array(rows)
    return curve[:, 0], curve[:, 1]


LEVELS = ("wl_peak_v", "cpl_at_peak_v")


def read_levels(path, vdd):
    """The read's WL peak and CPL at that peak, as the deck wrote them. The
    sweep is judged only at the levels of a boosted read."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    levels = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        try:
            levels[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a level: {line!r}") from None
        if not equals:
            raise ValueError(f"{path}:{number}: not a level: {line!r}")
    missing = [name for name in LEVELS if name not in levels]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    if levels["wl_peak_v"] <= vdd or levels["cpl_at_peak_v"] <= vdd:
        raise ValueError(f"no boosted read: WL peak {levels['wl_peak_v']:.3f} V, "
                         f"CPL {levels['cpl_at_peak_v']:.3f} V, VDD {vdd} V")
    return levels


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("snm: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        levels = read_levels(os.path.join(folder, "snm_levels.txt"), vdd)
        q, qb_of_q = read_curve(os.path.join(folder, "snm_right.txt"))
        qb, q_of_qb = read_curve(os.path.join(folder, "snm_left.txt"))
        upper, lower = lobes(q, qb_of_q, qb, q_of_qb)
    except (KeyError, ValueError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    for name in LEVELS:
        print(f"{name} = {levels[name]:.6g}")
    print(f"snm_upper_mv = {upper * 1000:.3f}")
    print(f"snm_lower_mv = {lower * 1000:.3f}")
    print(f"snm_mv = {min(upper, lower) * 1000:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
