import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    if not header or header[0] != "time":
        raise MeasureError(f"{path} does not start with a time column: {header[:4]}")
    wanted = ["time", *names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")
    if not rows:
        raise MeasureError(f"{path} holds no samples")

    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} has a line that is no row of numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path} has time running backwards")
    return {name: table[:, header.index(name)] for name in wanted}


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal vectors of two samples or more")

    below = signal[:-1] < threshold
    above = signal[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_offsets(ref_edges, fb_edges):
    """FB edge time less the nearest REF edge time, one value per REF edge that has an FB edge within half a period."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise MeasureError("too few clock edges to compare")

    period = np.median(np.diff(ref_edges))
    nearest = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1) if fb_edges.size > 1 else None
    offsets = []
    times = []
    for position, edge in enumerate(ref_edges):
        if nearest is None:
            candidate = fb_edges[0]
        else:
            before, after = fb_edges[nearest[position] - 1], fb_edges[nearest[position]]
            candidate = before if abs(before - edge) <= abs(after - edge) else after
        if abs(candidate - edge) < period / 2:
            offsets.append(candidate - edge)
            times.append(edge)
    return np.array(times), np.array(offsets)


def lock_time(ref_edges, fb_edges, tolerance, stop):
    """Time of the last REF edge whose offset exceeds tolerance; stop if the loop is still out at the end."""
    times, offsets = edge_offsets(ref_edges, fb_edges)
    if times.size < 2:
        raise MeasureError("fewer than two REF edges have an FB edge beside them")

    # the comparison must reach the end of the run, or an unlocked tail could hide
    period = np.median(np.diff(np.asarray(ref_edges, dtype=float)))
    if stop - times[-1] > 2 * period:
        raise MeasureError(f"the last compared edge is at {times[-1] * 1e6:.3f} us, well before the end at {stop * 1e6:.3f} us")

    outside = np.nonzero(np.abs(offsets) > tolerance)[0]
    if outside.size == 0:
        return times[0]
    if outside[-1] == times.size - 1:
        return stop
    return times[outside[-1] + 1]


def held_within(times, offsets, band, hold):
    """True when the compared edges span more than hold and every offset of the last hold lies within band."""
    times = np.asarray(times, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if times.size < 2 or times[-1] - times[0] < hold:
        return False
    recent = times >= times[-1] - hold
    return bool(np.all(np.abs(offsets[recent]) <= band))


def paired(time, values):
    """time and values as float arrays of equal shape and two samples or more."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values must be equal vectors of two samples or more")
    return time, values


def settle_time(time, values, target, band, start=0.0):
    """First time after start from which |value - target| stays within band; inf if it is out at the last sample."""
    time, values = paired(time, values)
    if not band > 0:
        raise MeasureError(f"the band must be positive, not {band}")

    window = time >= start
    if not np.any(window):
        raise MeasureError(f"no sample after {start}")
    outside = np.nonzero(window & (np.abs(values - target) > band))[0]
    if outside.size == 0:
        return start
    last = outside[-1]
    if last == time.size - 1:
        return math.inf
    return time[last + 1]


def period_means(time, values, period, start):
    """Mean of values over each whole period from start, by the trapezoidal rule; returns the start of
    each period and its mean."""
    time, values = paired(time, values)
    if not period > 0:
        raise MeasureError(f"the period must be positive, not {period}")
    count = int(np.floor((time[-1] - start) / period + 1e-9))
    if start < time[0] or count < 1:
        raise MeasureError(f"the samples from {time[0]} to {time[-1]} hold no whole period from {start}")

    starts = start + period * np.arange(count)
    edges = np.append(starts, starts[-1] + period)
    grid = np.union1d(time, edges)
    grid = grid[(grid >= edges[0]) & (grid <= edges[-1])]
    level = np.interp(grid, time, values)
    area = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (level[1:] + level[:-1]) / 2)))
    at_edges = np.interp(edges, grid, area)
    return starts, np.diff(at_edges) / period
