"""Edges, windows and means of sampled transient waveforms."""


def crossings(times, values, level, rising=True):
    """Times at which values cross level in one direction, interpolated between samples."""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def first_crossing(times, values, level, rising=True, name="signal"):
    found = crossings(times, values, level, rising)
    if not found:
        raise ValueError(f"{name} never {'rises' if rising else 'falls'} through {level:g}")
    return found[0]


def mean(times, values, start, stop):
    """Time-weighted mean over [start, stop], trapezoidal, with the ends interpolated."""
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run, {times[0]:g} to {times[-1]:g} s")
    area = 0.0
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        low, high = max(t0, start), min(t1, stop)
        if high <= low:
            continue
        slope = (v1 - v0) / (t1 - t0)
        area += (v0 + slope * (low - t0) + v0 + slope * (high - t0)) / 2 * (high - low)
    return area / (stop - start)


def value_at(times, values, time):
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise ValueError(f"{time:g} s lies outside the run")
