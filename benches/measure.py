"""Loop waveform measurements"""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform file or signal that cannot give a trustworthy figure."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of float arrays by vector name, "time" included.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError as error:
        raise MeasureError(f"{path}: no such waveform file") from error

    # split header and rows
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    names = lines[0][1]
    rows = lines[1:]

    # check header
    if names[0] != "time":
        raise MeasureError(
            f"{path}: first line must name the vectors starting with 'time' "
            f"(set wr_vecnames), found {names[0]!r}"
        )
    if len(set(names)) != len(names):
        raise MeasureError(
            f"{path}: repeated vector names {names} (set wr_singlescale)"
        )
    if len(names) < 2:
        raise MeasureError(f"{path}: header names no vector besides time")
    if not rows:
        raise MeasureError(f"{path}: header without data")

    # parse every row in full
    table = np.empty((len(rows), len(names)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, expected {len(names)}"
            )
        for column, field in enumerate(fields):
            try:
                table[index, column] = float(field)
            except ValueError as error:
                raise MeasureError(
                    f"{path}:{number}: field {field!r} of {names[column]} is not a number"
                ) from error
    bad = ~np.isfinite(table)
    if bad.any():
        index, column = np.argwhere(bad)[0]
        raise MeasureError(
            f"{path}:{rows[index][0]}: {names[column]} is not finite"
        )

    # check time order
    steps = np.diff(table[:, 0])
    if (steps <= 0).any():
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(
            f"{path}:{rows[index][0]}: time does not increase "
            f"({table[index - 1, 0]:.9g} then {table[index, 0]:.9g})"
        )

    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _signal(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(
            f"time and value must be 1-D of one length, got {time.shape} and {value.shape}"
        )
    if len(time) < 2:
        raise MeasureError("a signal needs at least two samples")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise MeasureError("signal holds a value that is not finite")
    if (np.diff(time) <= 0).any():
        raise MeasureError("time does not increase")
    return time, value


def crossings(time, value, level, edge):
    """Times where value crosses level, interpolated linearly between samples."""
    time, value = _signal(time, value)
    before = value[:-1]
    after = value[1:]

    # select crossing intervals
    if edge == "rise":
        found = (before < level) & (after >= level)
    elif edge == "fall":
        found = (before > level) & (after <= level)
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")

    # interpolate inside each interval
    index = np.flatnonzero(found)
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_errors(ref_edges, div_edges):
    """Divider edge minus reference edge for every reference edge (positive when late)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(ref_edges) < 2:
        raise MeasureError("need at least two reference edges to know the period")
    if len(div_edges) == 0:
        raise MeasureError("no divider edges")
    if (np.diff(ref_edges) <= 0).any() or (np.diff(div_edges) <= 0).any():
        raise MeasureError("edge times must increase")
    half = 0.5 * float(np.median(np.diff(ref_edges)))

    # find the nearest divider edge
    position = np.searchsorted(div_edges, ref_edges)
    after = np.clip(position, 0, len(div_edges) - 1)
    before = np.clip(position - 1, 0, len(div_edges) - 1)
    later_is_nearer = (
        np.abs(div_edges[after] - ref_edges) < np.abs(div_edges[before] - ref_edges)
    )
    nearest = np.where(later_is_nearer, after, before)
    errors = div_edges[nearest] - ref_edges

    # reject missing partners
    missing = np.flatnonzero(np.abs(errors) >= half)
    if len(missing):
        raise MeasureError(
            f"{len(missing)} reference edges have no divider edge within half a period, "
            f"first at {ref_edges[missing[0]]:.6g} s"
        )
    if len(np.unique(nearest)) != len(nearest):
        raise MeasureError("one divider edge is paired with two reference edges")

    # reject extra divider edges
    # A divider at twice the reference rate would pair cleanly, so every divider
    # edge within the reference span must have found a partner.
    inside = (div_edges > ref_edges[0] - half) & (div_edges < ref_edges[-1] + half)
    extra = np.count_nonzero(inside) - len(nearest)
    if extra:
        raise MeasureError(
            f"{extra} divider edges have no reference edge, the clocks differ in rate"
        )
    return errors


def last_values(values, count):
    """The last count values, checked to exist and be finite."""
    values = np.asarray(values, dtype=float)
    if count < 2:
        raise MeasureError(f"a window needs a count of at least 2, got {count}")
    if len(values) < count:
        raise MeasureError(f"asked for the last {count} values, only {len(values)} exist")
    tail = values[-count:]
    if not np.isfinite(tail).all():
        raise MeasureError("a value in the window is not finite")
    return tail


def peak_to_peak(values):
    """Largest minus smallest value."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise MeasureError("peak-to-peak needs at least two values")
    return float(values.max() - values.min())


def _window(time, start, stop):
    if not start < stop:
        raise MeasureError(f"window start {start:.6g} s is not before stop {stop:.6g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start:.6g} to {stop:.6g} s lies outside the data "
            f"({time[0]:.6g} to {time[-1]:.6g} s)"
        )


def mean_power(time, current, volts, start, stop):
    """Mean power a supply source delivers over [start, stop].

    ngspice gives a voltage source's branch current as negative while the
    source delivers power, so power is -volts * current.
    """
    time, current = _signal(time, current)
    volts = np.broadcast_to(np.asarray(volts, dtype=float), time.shape)
    if not np.isfinite(volts).all():
        raise MeasureError("supply voltage is not finite")
    _window(time, start, stop)
    power = -volts * current

    # integrate with the window ends interpolated
    inner = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inner], [stop]))
    samples = np.interp(grid, time, power)
    energy = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return float(energy / (stop - start))


def frequency(time, value, level, start, stop):
    """Mean frequency from the rising crossings inside [start, stop]."""
    time, value = _signal(time, value)
    _window(time, start, stop)
    edges = crossings(time, value, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise MeasureError(
            f"{len(edges)} rising crossings of {level:.6g} in the window, need two"
        )
    return float((len(edges) - 1) / (edges[-1] - edges[0]))


def amplitude(time, value, start, stop):
    """Half the peak-to-peak value inside [start, stop]."""
    time, value = _signal(time, value)
    _window(time, start, stop)
    inside = value[(time >= start) & (time <= stop)]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start:.6g} and {stop:.6g} s")
    return 0.5 * float(inside.max() - inside.min())


def cycle_counts(fast_edges, slow_edges):
    """Fast edges in each interval [slow_edges[k], slow_edges[k + 1])."""
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if len(slow_edges) < 2:
        raise MeasureError("need at least two slow edges to form an interval")
    if (np.diff(slow_edges) <= 0).any() or (np.diff(fast_edges) <= 0).any():
        raise MeasureError("edge times must increase")
    position = np.searchsorted(fast_edges, slow_edges, side="left")
    return np.diff(position)
