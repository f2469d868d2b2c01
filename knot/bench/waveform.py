from bisect import bisect_left


class WaveformError(Exception):
    pass


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise WaveformError(f"{when:.4g} s lies outside the run, {times[0]:.4g} to {times[-1]:.4g} s")
    index = bisect_left(times, when)
    if times[index] == when:
        return values[index]
    before, after = index - 1, index
    share = (when - times[before]) / (times[after] - times[before])
    return values[before] + share * (values[after] - values[before])


def crossing(times, values, level, direction, after=None):
    if direction not in ("rise", "fall"):
        raise WaveformError(f"unknown direction {direction!r}")
    start = times[0] if after is None else after
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        low, high = values[index - 1], values[index]
        if direction == "rise" and low < level <= high or direction == "fall" and low > level >= high:
            share = (level - low) / (high - low)
            when = times[index - 1] + share * (times[index] - times[index - 1])
            if when >= start:
                return when
    raise WaveformError(f"no {direction} through {level:.4g} after {start:.4g} s")


def settled(times, values, target, band, after):
    """Time of the last entry into target +- band after a given time, or that time if never outside."""
    if abs(values[-1] - target) > band:
        raise WaveformError(f"ends at {values[-1]:.4g}, outside {target:.4g} +- {band:.4g}")
    last = after
    for index in range(len(times) - 1, 0, -1):
        if times[index] <= after:
            break
        if abs(values[index - 1] - target) > band:
            previous, current = values[index - 1], values[index]
            edge = target + band if previous > target else target - band
            share = (edge - previous) / (current - previous)
            last = max(after, times[index - 1] + share * (times[index] - times[index - 1]))
            break
    return last


def window(times, values, start, end):
    """The samples between start and end, with the two ends interpolated."""
    if not times[0] <= start < end <= times[-1]:
        raise WaveformError(f"{start:.4g} to {end:.4g} s lies outside the run, {times[0]:.4g} to {times[-1]:.4g} s")
    inside = [(time, value) for time, value in zip(times, values) if start < time < end]
    return [(start, value_at(times, values, start))] + inside + [(end, value_at(times, values, end))]


def mean(times, values, start, end):
    points = window(times, values, start, end)
    area = sum((later - earlier) * (first + second) / 2
               for (earlier, first), (later, second) in zip(points, points[1:]))
    return area / (end - start)


def largest_mean(times, values, start, end, width):
    """The largest mean of values over any stretch of the given width between start and end."""
    points = window(times, values, start, end)
    if width > end - start:
        raise WaveformError(f"a stretch of {width:.4g} s does not fit between {start:.4g} and {end:.4g} s")
    moments = [time for time, _ in points]
    area = [0.0]
    for (earlier, first), (later, second) in zip(points, points[1:]):
        area.append(area[-1] + (later - earlier) * (first + second) / 2)
    best = None
    for moment in moments:
        for begin in (moment, moment - width):
            if start <= begin and begin + width <= end:
                mean_here = (value_at(moments, area, begin + width) - value_at(moments, area, begin)) / width
                best = mean_here if best is None else max(best, mean_here)
    return best
