import numpy as np

from wisket import measure

KINDS = ("pmos", "nmos")


class ConductionError(Exception):
    pass


def waveforms(time, *values):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ConductionError(f"a waveform needs at least two samples, not {time.size}")
    if not np.all(np.diff(time) > 0):
        raise ConductionError("times do not increase from sample to sample")
    arrays = [np.asarray(value, dtype=float) for value in values]
    for array in arrays:
        if array.shape != time.shape:
            raise ConductionError(f"{array.size} values against {time.size} times")
    if not all(np.isfinite(array).all() for array in (time, *arrays)):
        raise ConductionError("a sample that is not finite")
    return time, arrays


# A device conducts while its gate overdrive is positive. The overdrive is taken against the lower
# channel terminal of an NMOS and the higher of a PMOS, so that the terminal order does not matter.
def overdrive(kind, gate, first, second, threshold):
    if kind == "nmos":
        return gate - np.minimum(first, second) - threshold
    if kind == "pmos":
        return np.maximum(first, second) - gate - threshold
    raise ConductionError(f"the kind {kind!r} is not one of {', '.join(KINDS)}")


def positive_intervals(time, value):
    time, (value,) = waveforms(time, value)
    on = value > 0
    changes = np.flatnonzero(on[:-1] != on[1:])
    crossings = time[changes] - value[changes] * (time[changes + 1] - time[changes]) / (value[changes + 1] - value[changes])
    edges = [time[0]] if on[0] else []
    edges.extend(crossings.tolist())
    if on[-1]:
        edges.append(time[-1])

    # a sample exactly at zero between two positive ones splits nothing
    found = []
    for start, end in zip(edges[::2], edges[1::2]):
        if found and start <= found[-1][1]:
            found[-1] = (found[-1][0], float(end))
        elif end > start:
            found.append((float(start), float(end)))
    return found


def conduction(time, kind, gate, first, second, threshold):
    time, (gate, first, second) = waveforms(time, gate, first, second)
    return positive_intervals(time, overdrive(kind, gate, first, second, threshold))


def overlaps(first, second):
    found = []
    for start, end in first:
        for other_start, other_end in second:
            low, high = max(start, other_start), min(end, other_end)
            if high > low:
                found.append((low, high))
    return sorted(found)


def overlap_time(first, second):
    return sum(end - start for start, end in overlaps(first, second))


# For two intervals the later start less the earlier end is the gap between them where they are
# apart, and minus the overlap where they overlap.
def dead_time(first, second):
    if not first or not second:
        raise ConductionError("a device that never conducts has no dead time")
    return min(max(start, other_start) - min(end, other_end)
               for start, end in first for other_start, other_end in second)


# the parts of the intervals inside one window, such as the half cycle of one input edge
def clipped(intervals, start, end):
    if not end > start:
        raise ConductionError(f"the window from {start:g} s to {end:g} s is empty")
    return [(max(low, start), min(high, end)) for low, high in intervals if min(high, end) > max(low, start)]


def crowbar_charge(time, first_current, second_current, first, second):
    time, (first_current, second_current) = waveforms(time, first_current, second_current)
    smaller = np.minimum(np.abs(first_current), np.abs(second_current))
    return sum(measure.integral(time, smaller, start, end) for start, end in overlaps(first, second))
