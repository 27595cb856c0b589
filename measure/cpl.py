# =============================================================================
# cpl.py  boost core levels over two reads and a write
# =============================================================================

import os
import sys

import numpy as np

from measure import order, raw, sequence
from measure.raw import RawError
from measure.sequence import BITS, WORDS, Cycle

# Row 0 holds 0xAAAA and row 15 holds 0x5555 from the deck's initial
# state. The second read goes to row 15, so that every address bit and
# every select changes between the two reads, and the write then turns
# every cell of row 0.
FIRST_ROW = 0
OTHER_ROW = 15
FIRST_WORD = 0xAAAA
OTHER_WORD = 0x5555

WL_OFF = 0.1
TAIL = 10e-9

PRECHARGE_GATE = "xcolumn0.xprecharge.pb"
TRACKERS = ("xcore.xcpl.pg1", "xcore.xcpl.pg2", "xcore.xcpl.gc", "xcore.xcpl.gcb", "xcore.xwl.pg")
TIMES = ("boost_cpl", "cpl_restore", "wl_rise", "wl_restore", "wl_off")


def cycles():
    return sequence.idle(sequence.OPENING_IDLE) + [
        Cycle("read", FIRST_ROW, FIRST_WORD),
        Cycle("read", OTHER_ROW, OTHER_WORD),
        Cycle("write", FIRST_ROW, OTHER_WORD),
        Cycle("idle")]


# -----------------------------------------------------------------------------
# Events
# -----------------------------------------------------------------------------

def pulse(time, wave, level, start, stop):
    """Rise and fall of the first pulse of wave above level that starts in
    [start, stop]; the fall may come after stop. None if it never rises;
    a pulse still high at the end of the run falls at the end."""
    rise = sequence.crossing(time, wave, level, start, stop, rising=True)
    if rise is None:
        return None
    fall = sequence.crossing(time, wave, level, rise, time[-1], rising=False)
    return rise, time[-1] if fall is None else fall


def after(time, wave, level, start, rising):
    """First crossing of level in the given direction at or after start, a
    wave already past it counting at start, and one that never gets there
    counting the end of the run."""
    now = sequence.value_at(time, wave, start)
    if (now >= level) if rising else (now < level):
        return start
    found = sequence.crossing(time, wave, level, start, time[-1], rising)
    return time[-1] if found is None else found


def window(time, start, stop):
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise RawError(f"no time points between {start:.3e} and {stop:.3e}")
    return inside


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def access_figures(time, waves, vdd, vddh, run):
    """Per-access timing and levels, as a dict of lists of (cycle, value).

    waves holds kwl, kcpl, wlen, wlup, cplrdy, vppwl, vppcpl, n1, and the
    lists wl and cpl of every row. An access's levels are taken from its
    edge to the next; a handshake may end after that edge. Also returns
    the instants at which the boosted nodes should be at rest: from the
    first WL restore on, outside every kick.
    """
    found = {name: [] for name in ("cpl_peak", "cpl_minus_wl", "boost_cpl", "cpl_restore",
                                   "wl_rise", "wl_restore", "wl_peak", "wl_off", "wl_idle")}
    boosted = np.zeros_like(time, dtype=bool)
    first_restore = None
    for index, cycle in enumerate(run):
        if cycle.kind == "idle":
            continue
        start = sequence.edge_time(index)
        stop = sequence.edge_time(index + 1)
        inside = window(time, start, stop)
        row = cycle.address
        wordline, cpl = waves["wl"][row], waves["cpl"][row]

        kick = pulse(time, waves["kwl"], vddh / 2, start, stop)
        enable = pulse(time, waves["wlen"], vddh / 2, start, stop)
        if enable is None:
            raise RawError(f"cycle {index}: WLEN does not rise in the {cycle.kind} of row {row}")
        if kick is None:
            raise RawError(f"cycle {index}: BOOST_WL does not rise in the {cycle.kind} of row {row}")
        boosted |= (time >= kick[0]) & (time < kick[1])
        first_restore = kick[1] if first_restore is None else first_restore

        peak = float(np.max(wordline[inside]))
        found["wl_peak"].append((index, peak))
        high = after(time, wordline, 0.9 * peak, kick[0], rising=True)
        found["wl_rise"].append((index, high - kick[0]))
        ready = after(time, waves["wlup"], vdd / 2, kick[0], rising=True)
        found["wl_restore"].append((index, after(time, waves["wlup"], vdd / 2,
                                                 max(kick[1], ready), rising=False) - kick[1]))
        found["wl_off"].append((index, after(time, wordline, WL_OFF, enable[1], rising=False)
                                - enable[1]))
        others = [waves["wl"][other][inside] for other in range(len(waves["wl"])) if other != row]
        found["wl_idle"].append((index, float(np.max(others))))

        if cycle.kind != "read":
            continue
        boost = pulse(time, waves["kcpl"], vddh / 2, start, stop)
        if boost is None:
            raise RawError(f"cycle {index}: BOOST_CPL does not rise in the read of row {row}")
        boosted |= (time >= boost[0]) & (time < boost[1])
        found["cpl_peak"].append((index, float(np.max(cpl[inside]))))
        over = inside & (wordline > vdd / 2)
        if not over.any():
            raise RawError(f"cycle {index}: WL{row} does not pass VDD/2 in the read of row {row}")
        found["cpl_minus_wl"].append((index, float(np.min(cpl[over] - wordline[over]))))
        low = after(time, waves["cplrdy"], vdd / 2, start, rising=False)
        rise = after(time, waves["cplrdy"], vdd / 2, max(boost[0], low), rising=True)
        found["boost_cpl"].append((index, rise - boost[0]))
        fall = after(time, waves["cplrdy"], vdd / 2, max(boost[1], rise), rising=False)
        found["cpl_restore"].append((index, fall - boost[1]))

    if first_restore is None:
        raise RawError("the run holds no access")
    rest = (time >= first_restore) & ~boosted
    return found, rest


def core_vector(plot, name):
    """A node inside the boost core, by its schematic name (xcore.xcpl.n1)
    or by the flat name that the core's extraction gives it
    (xcore.xcpl_n1)."""
    instance, _, path = name.partition(".")
    for key in (name, f"{instance}.{path.replace('.', '_')}"):
        try:
            return sequence.vector(plot, key)
        except RawError:
            pass
    raise RawError(f"the run saved no vector '{name}', under its schematic or extracted name")


def load(plot):
    vector = lambda name: sequence.vector(plot, name)
    time = vector("time")
    waves = {name: vector(name) for name in ("kwl", "kcpl", "wlen", "wlup", "cplrdy", "vppwl",
                                             "vppcpl", "vddh")}
    waves["n1"] = core_vector(plot, "xcore.xcpl.n1")
    waves["wl"] = [vector(f"wl{row}") for row in range(WORDS)]
    waves["cpl"] = [vector(f"cpl{row}") for row in range(WORDS)]
    waves["gate"] = vector(PRECHARGE_GATE)
    waves["q"] = [vector(f"q{bit}") for bit in range(BITS)]
    waves["cell"] = [vector(f"xrow{FIRST_ROW}.xcell{bit}.q") for bit in range(BITS)]
    waves["trackers"] = [core_vector(plot, name) for name in TRACKERS]
    return time, waves


def ordering(time, waves, vdd):
    return order.faults(time, waves["wl"], waves["cpl"], waves["gate"], vdd, cycles())


def figures(time, waves, vdd):
    run = cycles()
    if time[-1] < sequence.edge_time(len(run) - 1) + TAIL:
        raise RawError(f"the run ends at {time[-1]:.3e}, before the last restore")
    vddh = float(np.median(waves["vddh"]))
    found, rest = access_figures(time, waves, vdd, vddh, run)
    rails = [waves["vppwl"], waves["vppcpl"], waves["n1"]]
    restore_min = min(float(np.min(wave[rest])) for wave in rails)
    tracked = rails + waves["wl"] + waves["cpl"] + waves["trackers"]

    # bits read wrong, and bits of the written row not holding the word
    errors = len(sequence.read_errors(time, waves["q"], vdd, run))
    written = next(cycle.data for cycle in run if cycle.kind == "write")
    errors += sum(1 for bit in range(BITS)
                  if (waves["cell"][bit][-1] > vdd / 2) != bool(written >> bit & 1))

    worst = lambda name: max(value for _, value in found[name])
    least = lambda name: min(value for _, value in found[name])
    return {
        "cpl_peak_v": [value for _, value in found["cpl_peak"]],
        "cpl_minus_wl_min_v": least("cpl_minus_wl"),
        "restore_min_v": restore_min,
        "restore_droop_mv": 1e3 * (vdd - restore_min),
        "node_max_v": max(float(np.max(wave)) for wave in tracked),
        "wl_peak_v": least("wl_peak"),
        "boost_cpl_ns": 1e9 * worst("boost_cpl"),
        "wl_rise_ns": 1e9 * worst("wl_rise"),
        "wl_restore_ns": 1e9 * worst("wl_restore"),
        "cpl_restore_ns": 1e9 * worst("cpl_restore"),
        "wl_off_ns": 1e9 * worst("wl_off"),
        "wl_idle_max_v": worst("wl_idle"),
        "errors": errors,
    }, found


# -----------------------------------------------------------------------------
# Post step
# -----------------------------------------------------------------------------

def main(arguments):
    if arguments[:1] == ["stimulus"]:
        text = sequence.stimulus(cycles(), "cpl_stimulus.sp  two reads and a write, input sources")
        sys.stdout.write(text)
        return 0
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        time, waves = load(raw.read(os.path.join(folder, "cpl.raw"))[-1])
        faults = ordering(time, waves, vdd)
    except (RawError, KeyError, ValueError) as error:
        print(f"cpl: {error}", file=sys.stderr)
        return 1

    # The ordering report comes first, as it often names the cycle where a
    # later figure cannot be taken.
    for index, text in faults:
        print(f"* order: cycle {index}: {text}")
    try:
        found, per_access = figures(time, waves, vdd)
    except (RawError, ValueError) as error:
        print(f"cpl: {error}", file=sys.stderr)
        return 1
    for name, values in per_access.items():
        scale = 1e9 if name in TIMES else 1.0
        print(f"* {name} by cycle: " + ", ".join(f"{index} {value * scale:.4g}" for index, value in values))
    for name, value in found.items():
        for one in value if isinstance(value, list) else [value]:
            print(f"{name} = {one:.6g}")
    print(f"order_faults = {len(faults)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
