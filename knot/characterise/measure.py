import math

from knot.bench import spice, waveform


class MeasureError(Exception):
    pass


def finite(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number: {value!r}")
    return float(value)


def read(path, names):
    try:
        return spice.read_table(path, names)
    except spice.SpiceError as error:
        raise MeasureError(str(error)) from None


def crossing(name, times, values, level, direction, after=None):
    try:
        return finite(name, waveform.crossing(times, values, level, direction, after))
    except waveform.WaveformError as error:
        raise MeasureError(f"{name}: {error}") from None


def value_at(name, times, values, when):
    try:
        return finite(name, waveform.value_at(times, values, when))
    except waveform.WaveformError as error:
        raise MeasureError(f"{name}: {error}") from None


def delay(table, source, target, vdd, source_direction, target_direction, after):
    start = crossing(f"{source} {source_direction}", table["time"], table[source], 0.5 * vdd, source_direction, after)
    end = crossing(f"{target} {target_direction}", table["time"], table[target], 0.5 * vdd, target_direction, start)
    return start, end - start


def slew(table, target, vdd, direction, after, lower=0.2, upper=0.8):
    first, second = (lower, upper) if direction == "rise" else (upper, lower)
    begin = crossing(f"{target} {direction} at {first:.0%}", table["time"], table[target], first * vdd, direction, after)
    end = crossing(f"{target} {direction} at {second:.0%}", table["time"], table[target], second * vdd, direction, begin)
    return end - begin


def integral(table, column, start, end):
    times, values = table["time"], table[column]
    if not times[0] <= start < end <= times[-1]:
        raise MeasureError(f"{column}: window {start:.4g} to {end:.4g} s lies outside the run")
    total = 0.0
    points = [(start, value_at(column, times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < end]
    points.append((end, value_at(column, times, values, end)))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        total += 0.5 * (v0 + v1) * (t1 - t0)
    return finite(f"integral of {column}", total)


def supply_energy(table, vdd, start, end):
    """Energy that VDD delivers between two times; ngspice gives a source's current into its + node."""
    return -vdd * integral(table, "i(vvdd)", start, end)


def level(name, table, column, when, target, vdd, band=0.1):
    if column not in table:
        raise MeasureError(f"{name}: the run wrote no {column}")
    value = value_at(name, table["time"], table[column], when)
    return abs(value - target) <= band * vdd


def worst(values):
    values = [finite("figure", value) for value in values]
    if not values:
        raise MeasureError("no values to choose from")
    return max(values)


def least_passing(trial, low, high, steps, floor=False):
    """Least value between low and high at which trial passes, within (high - low) / 2**steps;
    the high end must pass. With floor, a pass at the low end ends the search there."""
    if not high > low or steps < 1:
        raise MeasureError(f"no search from {low:.4g} to {high:.4g} in {steps} steps")
    if not trial(high):
        raise MeasureError(f"fails even at {high:.4g}, the end of the search")
    if floor and trial(low):
        return low
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if trial(middle):
            high = middle
        else:
            low = middle
    return high


def least_passing_all(trials, low, high, steps, floor=False, margin=0):
    """Least point of the grid of 2**steps intervals between low and high at which every trial passes,
    moved up by margin intervals.

    The first trial gets the whole search. Each later one runs first at the point found so far, and
    only where it fails there is the grid searched above that point, by doubling strides and then
    bisection. For trials that pass at every point above their own least, this is the greatest of
    their least points in far fewer runs than a whole search for each."""
    trials = list(trials)
    if not trials:
        raise MeasureError("no trials to search")
    count = 2 ** steps
    step = (high - low) / count
    found = least_passing(trials[0], low, high, steps, floor)
    index = round((found - low) / step)
    for trial in trials[1:]:
        point = low + index * step
        if trial(point):
            continue
        failing, stride = index, 1
        while True:
            probe = min(index + stride, count)
            if trial(low + probe * step):
                break
            if probe == count:
                raise MeasureError(f"fails even at {high:.4g}, the end of the search")
            failing, stride = probe, 2 * stride
        passing = probe
        while passing - failing > 1:
            middle = (failing + passing) // 2
            if trial(low + middle * step):
                passing = middle
            else:
                failing = middle
        index = passing
    return low + (index + margin) * step
