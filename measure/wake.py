# =============================================================================
# wake.py  sleeps, releases and reads: stimulus and figures
# =============================================================================

import sys

import numpy as np

from measure import order, sequence
from measure.raw import RawError
from measure.sequence import BITS, EDGE, PERIOD, Cycle, edge_time

# Preloaded words: all distinct, and every read differs from the one before
# it in every bit, so a lost address or a Q that does not update shows.
WORDS = (0xFFFF, 0x1234, 0xEDCB, 0x5A5A, 0xA5A5, 0x0F0F, 0xF0F0, 0x3C3C,
         0xC3C3, 0x6996, 0x8421, 0x7BDE, 0x0000, 0x9669, 0x1E1E, 0xE1E1)
Q_PRESET = 0x0000

# Sleeps in order. Each gives how SLEEP rises ("idle": in the middle of the
# cycle after the last access, "read": 8 ns into the last read, "race":
# 100 ps before the edge of the last cycle, which has CE high), the edge near
# which SLEEP falls and its offset from that edge, whether the long-sleep
# bleed runs, and the cycles from the first access after the release.
READ = lambda address: Cycle("read", address, WORDS[address])
SLEEPS = (
    (None, 4, -100e-12, False, [READ(a) for a in range(0, 6)] + [Cycle("idle")]),
    ("idle", 30, 6e-9, True, [READ(a) for a in range(6, 11)] + [Cycle("idle")]),
    ("idle", 58, 13e-9, True, [READ(a) for a in range(11, 14)] + [Cycle("idle")] * 20
     + [READ(14), READ(15)]),
    ("read", 89, 18e-9, False, [READ(14), Cycle("race", 1)]),
    ("race", 97, 2e-9, False, [READ(15), Cycle("idle")]),
)
ENTRY = {"idle": PERIOD / 2, "read": 8e-9, "race": -100e-12}
BLEED_AFTER_SLEEP = 20e-9
BLEED_BEFORE_RELEASE = 30e-9
STANDBY_WINDOW = (130e-9, 40e-9)
STANDBY_SLEEP = 2


def plan():
    """Cycles, SLEEP steps, bleed windows and, per release, its instant and
    the index of its first access."""
    cycles = [Cycle("idle")] * 4
    steps = [(0.0, 1)]
    bleeds, releases = [], []
    for entry, edge, offset, bleed, after in SLEEPS:
        if entry == "idle":
            asleep = edge_time(len(cycles)) + ENTRY[entry]
        elif entry is not None:
            asleep = edge_time(len(cycles) - 1) + ENTRY[entry]
        if entry is not None:
            steps.append((asleep, 1))
        release = edge_time(edge) + offset
        steps.append((release, 0))
        if bleed:
            bleeds.append((asleep + BLEED_AFTER_SLEEP, release - BLEED_BEFORE_RELEASE))
        # An edge inside the recovery time after SLEEP falls does not count,
        # so the access launches on the third edge after the release edge.
        cycles += [Cycle("idle")] * (edge + 3 - len(cycles))
        releases.append((release, len(cycles)))
        cycles += after
    return cycles, steps, bleeds, releases


def stopped_edges():
    """Edges at which CLK stays low: from the third edge after SLEEP rises to
    the second edge before the release edge, in each sleep that is bled. The
    clock may stop while the macro sleeps, and a quiet sleep lets the
    simulator take long steps."""
    _, steps, _, _ = plan()
    stopped = []
    falls = [time for time, bit in steps if bit == 0]
    rises = [time for time, bit in steps if bit == 1][1:]
    for (_, edge, _, bleed, _), release in zip(SLEEPS, falls):
        if not bleed:
            continue
        asleep = max(time for time in rises if time < release)
        first = int(round((asleep - PERIOD / 2 - sequence.FIRST_EDGE) / PERIOD)) + 3
        stopped += range(first, edge - 1)
    return stopped


def preload():
    lines = []
    for row, word in enumerate(WORDS):
        for bit in range(BITS):
            cell = f"xdut.xarray.xrow{row}.xcell{bit}"
            one = word >> bit & 1
            lines.append(f".ic v({cell}.q)={'{vdd}' if one else 0} v({cell}.qb)={0 if one else '{vdd}'}")
    for bit in range(BITS):
        one = Q_PRESET >> bit & 1
        latch = f"xdut.xcolumn{bit}.xsense.qn"
        lines.append(f".ic v(q{bit})={'{vdd}' if one else 0} v({latch})={0 if one else '{vdd}'}")
    return lines


def stimulus():
    cycles, steps, bleeds, _ = plan()
    text = sequence.stimulus(cycles, "wake_stimulus.sp  sleep, releases and reads, input sources",
                             sleep_steps=steps, opening_sleep=False, stopped=stopped_edges())
    level = ["0 0"]
    for start, stop in bleeds:
        level += [f"{start:.4e} 0", f"{start + EDGE:.4e} 1", f"{stop:.4e} 1", f"{stop + EDGE:.4e} 0"]
    text += "\n* leakage of a long sleep, as a switched bleed\n"
    text += "vbleed bleed 0 pwl(" + " ".join(level) + ")\n"
    text += "\n* array preload\n" + "\n".join(preload()) + "\n"
    return text


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def held_errors(time, outputs, vdd, instant, word):
    """Q bits that have lost the last word read by the given instant."""
    lost = []
    for bit in range(BITS):
        level = sequence.value_at(time, outputs[bit], instant)
        want = word >> bit & 1
        if not (level >= 0.7 * vdd if want else level <= 0.3 * vdd):
            lost.append(bit)
    return lost


def wake_time(time, sleep, outputs, vdd, release, first_read, previous, word):
    """SLEEP falling to the last Q bit of the first read crossing VDD/2
    towards its new value. A bit that never crosses counts up to the end of
    that read's cycle."""
    falls = sequence.crossing(time, sleep, vdd / 2, release - 1e-9, release + 1e-9, rising=False)
    if falls is None:
        raise RawError(f"SLEEP does not fall near {release:.3e}")
    start, stop = edge_time(first_read), edge_time(first_read + 1)
    last = start
    for bit in range(BITS):
        now = word >> bit & 1
        if now == previous >> bit & 1:
            continue
        cross = sequence.crossing(time, outputs[bit], vdd / 2, start, stop, rising=bool(now))
        last = max(last, stop if cross is None else cross)
    return last - falls


def standby_ua(time, supply_current, release):
    start, stop = release - STANDBY_WINDOW[0], release - STANDBY_WINDOW[1]
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise RawError("no time points in the standby window")
    t, i = time[window], supply_current[window]
    return -np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)) / (t[-1] - t[0]) * 1e6


def race_outcome(time, outputs, vdd, index, previous, word):
    """The word on Q at the end of a cycle whose edge raced SLEEP: the word
    read if the access launched, the earlier word if SLEEP blocked it, and
    None for a mix of the two or a level in between."""
    instant = edge_time(index + 1) - 1e-9
    bits = []
    for bit in range(BITS):
        level = sequence.value_at(time, outputs[bit], instant)
        if level >= 0.7 * vdd:
            bits.append(1)
        elif level <= 0.3 * vdd:
            bits.append(0)
        else:
            return None
    found = sum(bit << number for number, bit in enumerate(bits))
    return found if found in (previous, word) else None


def clamp_release(time, clamp, vdd, release, first_access):
    """The second counted rising edge after a release (the edge before the
    first access) to CLAMP falling through VDD/2. A clamp still set at the
    first access's edge counts up to that edge."""
    counted = edge_time(first_access - 1)
    falls = sequence.crossing(time, clamp, vdd / 2, release, edge_time(first_access), rising=False)
    return (edge_time(first_access) if falls is None else falls) - counted


def figures(plot, vdd):
    cycles, _, _, releases = plan()
    time = sequence.vector(plot, "time")
    outputs = [sequence.vector(plot, f"q{bit}") for bit in range(BITS)]
    sleep = sequence.vector(plot, "sleep")
    vddh = sequence.vector(plot, "xdut.vddh")
    clamp = sequence.vector(plot, "xdut.xcontrol.clamp")
    current = sequence.supply_current(plot)
    if time[-1] < edge_time(len(cycles)):
        raise RawError(f"the run ends at {time[-1]:.3e}, before the last edge")

    wordlines = [sequence.vector(plot, f"xdut.wl{row}") for row in range(BITS)]
    cpls = [sequence.vector(plot, f"xdut.cpl{row}") for row in range(BITS)]
    gate = sequence.vector(plot, "xdut.xcolumn0.xprecharge.pb")
    faults = order.faults(time, wordlines, cpls, gate, vdd, cycles)

    errors = [("read", index, bit) for index, bit in sequence.read_errors(time, outputs, vdd, cycles)]
    wakes, first_levels, clamps = [], [], []
    previous, reads = Q_PRESET, iter(releases[1:] + [(None, len(cycles))])
    for release, first in releases:
        errors += [("held", first, bit)
                   for bit in held_errors(time, outputs, vdd, release - 0.5e-9, previous)]
        word = cycles[first].data
        wakes.append(wake_time(time, sleep, outputs, vdd, release, first, previous, word))
        first_levels.append(sequence.value_at(time, vddh, edge_time(first)))
        clamps.append(clamp_release(time, clamp, vdd, release, first))
        _, stop = next(reads)
        for index in range(first, stop):
            cycle = cycles[index]
            if cycle.kind == "read":
                previous = cycle.data
            elif cycle.kind == "race":
                outcome = race_outcome(time, outputs, vdd, index, previous, WORDS[cycle.address])
                if outcome is None:
                    errors.append(("race", index, None))
                else:
                    previous = outcome
    return {
        "wake_ns": max(wakes) * 1e9,
        "errors": len(errors),
        "standby_ua": standby_ua(time, current, releases[STANDBY_SLEEP][0]),
        "order_faults": len(faults),
        "vddh_first_access_min_v": min(first_levels),
        "clamp_release_max_ns": max(clamps) * 1e9,
    }, errors, faults


def describe(kind, index, bit):
    if kind == "race":
        return f"race at cycle {index}: Q is neither the earlier word nor the word read"
    return f"{kind} at cycle {index} bit {bit}"


def main(arguments):
    if arguments[:1] == ["stimulus"]:
        sys.stdout.write(stimulus())
        return 0
    return sequence.report("wake", figures, describe)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
