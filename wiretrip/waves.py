# ----------------------------------------------------------------------------
# waves.py  saved pin waveforms of a chain run, and their shape
# ----------------------------------------------------------------------------
#
# `wiretrip paths` keeps the samples of every probed pin over its transition
# window, so that the audit can replay a stage's input waveform without
# simulating the chain again (design review DR-39).

import hashlib
import os

import numpy as np

from . import measure

BAND = 0.01                 # window edges: within 1 % of vdd from a rail
SHAPE_LOW = 30.0            # the middle of the swing the shape figure times
SHAPE_HIGH = 70.0


class WaveError(RuntimeError):
    pass


# ---------------------------------------------------------------- window
def window(time, values, vdd, before, after, edge_time):
    """Index range [first, last] of a pin's transition after edge_time.

    first is the last sample within 1 % of vdd from the starting rail before the pin first leaves
    it; last is the first sample from which the pin stays within 1 % of its final rail to the end."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    band = BAND * vdd
    start_rail, end_rail = vdd * before, vdd * after
    late = np.nonzero(time >= edge_time)[0]
    if late.size == 0:
        raise WaveError(f"no sample after the edge at {edge_time:.4g} s")
    left = np.nonzero(np.abs(values[late] - start_rail) > band)[0]
    if left.size == 0:
        raise WaveError("the pin never leaves its starting rail")
    first = max(int(late[left[0]]) - 1, 0)
    away = np.nonzero(np.abs(values - end_rail) > band)[0]
    last = int(away[-1]) + 1
    if last >= time.size:
        raise WaveError("the pin does not settle on its final rail by the end of the run")
    return first, last


# ---------------------------------------------------------------- files
def digest(times, volts):
    """SHA-256 of a pin's samples as they are written."""
    return hashlib.sha256(_sample_text(times, volts).encode()).hexdigest()


def _sample_text(times, volts):
    return "".join(f"{t:.12e} {v:.9e}\n" for t, v in zip(times, volts))


def write(path, header, pins):
    """One file of samples: header lines, then per pin a `pin NODE EDGE COUNT` line and its samples.

    pins: [(node, edge, times, volts)] in probe order."""
    lines = [f"# {line}" for line in header]
    for node, edge, times, volts in pins:
        lines.append(f"pin {node} {edge} {len(times)}")
        lines.append(_sample_text(times, volts).rstrip("\n"))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read(path):
    """{node: (edge, times, volts)} of a samples file; a missing or garbled file is an error naming it."""
    if not os.path.isfile(path):
        raise WaveError(f"{path}: missing")
    found = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    number = 0
    while number < len(lines):
        line = lines[number]
        number += 1
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split()
        if len(parts) != 4 or parts[0] != "pin" or parts[2] not in ("rise", "fall") or not parts[3].isdigit():
            raise WaveError(f"{path} line {number}: not a pin line: {line!r}")
        count = int(parts[3])
        if count < 2 or number + count > len(lines):
            raise WaveError(f"{path} line {number}: {parts[1]} announces {count} samples")
        try:
            block = np.array([[float(x) for x in text.split()] for text in lines[number:number + count]])
        except ValueError:
            raise WaveError(f"{path}: a sample of {parts[1]} is not a number") from None
        if block.shape != (count, 2) or not np.all(np.isfinite(block)) or np.any(np.diff(block[:, 0]) <= 0):
            raise WaveError(f"{path}: the samples of {parts[1]} are not increasing time and voltage pairs")
        if parts[1] in found:
            raise WaveError(f"{path}: {parts[1]} is given twice")
        found[parts[1]] = (parts[2], block[:, 0], block[:, 1])
        number += count
    if not found:
        raise WaveError(f"{path}: holds no pin")
    return found


def pin_samples(waves, node, path, what):
    """One pin's (edge, times, volts); a pin that is not in the file is an error naming the stage."""
    if node not in waves:
        raise WaveError(f"{path}: no samples of {node} ({what})")
    return waves[node]


# ---------------------------------------------------------------- figures
def slew(times, volts, vdd, edge, lower, upper, derate, what):
    """Slew at a pin's thresholds, divided by the derate, in the unit of times, measured as the
    characteriser measures it; what names the stage in an error."""
    try:
        return measure.slew(times, volts, vdd, edge, lower, upper, derate)
    except measure.MeasureError as error:
        raise WaveError(f"{what}: {error}") from None


def shape(times, volts, vdd, edge, lower, upper, what):
    """The 30 % to 70 % time over the time between the slew thresholds, scaled so that a ramp gives 1."""
    middle = slew(times, volts, vdd, edge, SHAPE_LOW, SHAPE_HIGH, 1.0, what)
    return middle / slew(times, volts, vdd, edge, lower, upper, 1.0, what) * (upper - lower) / (SHAPE_HIGH - SHAPE_LOW)


def thin(times, volts, tolerance, spacing=0.0):
    """The fewest samples, first and last kept, whose straight segments stay within tolerance volts of
    every sample left out (Douglas-Peucker), after dropping samples closer than spacing to the one
    kept before them."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if spacing > 0:
        kept = [0]
        for index in range(1, times.size):
            if times[index] - times[kept[-1]] >= spacing:
                kept.append(index)
        if kept[-1] != times.size - 1:
            kept[-1] = times.size - 1
        times, volts = times[kept], volts[kept]
    keep = np.zeros(times.size, dtype=bool)
    keep[0] = keep[-1] = True
    spans = [(0, times.size - 1)]
    while spans:
        low, high = spans.pop()
        if high - low < 2:
            continue
        inner = np.arange(low + 1, high)
        chord = volts[low] + (volts[high] - volts[low]) * (times[inner] - times[low]) / (times[high] - times[low])
        distance = np.abs(volts[inner] - chord)
        worst = int(np.argmax(distance))
        if distance[worst] > tolerance:
            middle = int(inner[worst])
            keep[middle] = True
            spans += [(low, middle), (middle, high)]
    return times[keep], volts[keep]
