# =============================================================================
# waves.py  synthetic waveforms and raw files for the measurement tests
# =============================================================================

import os
from contextlib import contextmanager

import numpy as np


def write_raw(path, vectors, truncate=0):
    """Write an ngspice binary raw file of real vectors; 'time' first."""
    names = list(vectors)
    points = len(vectors[names[0]])
    header = [
        "Title: test",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        header.append(f"\t{index}\t{name}\t{kind}")
    header.append("Binary:")
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    blob = ("\n".join(header) + "\n").encode() + data.tobytes()
    if truncate:
        blob = blob[:-truncate]
    with open(path, "wb") as handle:
        handle.write(blob)


def step(time, instants, levels, start_level, rise=100e-12):
    """A wave that starts at start_level and ramps to levels[i] at instants[i]."""
    wave = np.full_like(time, float(start_level))
    for instant, level in zip(instants, levels):
        previous = np.interp(instant, time, wave)
        ramp = np.clip((time - instant) / rise, 0.0, 1.0)
        after = time >= instant
        wave[after] = previous + (level - previous) * ramp[after]
    return wave


@contextmanager
def environment(**values):
    """Set (or, for None, remove) environment variables for a block, then
    restore them."""
    saved = {name: os.environ.get(name) for name in values}
    for name, value in values.items():
        if value is None:
            os.environ.pop(name, None)
        else:
            os.environ[name] = value
    try:
        yield
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value
