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
    """The largest mean of values, drawn straight between samples, over any stretch of the given
    width between start and end."""
    points = window(times, values, start, end)
    if width > end - start:
        raise WaveformError(f"a stretch of {width:.4g} s does not fit between {start:.4g} and {end:.4g} s")
    moments = [time for time, _ in points]
    levels = [level for _, level in points]
    area = [0.0]
    for (earlier, first), (later, second) in zip(points, points[1:]):
        area.append(area[-1] + (later - earlier) * (first + second) / 2)

    def area_to(when):
        index = min(max(bisect_left(moments, when), 1), len(moments) - 1)
        earlier = moments[index - 1]
        first = levels[index - 1]
        return area[index - 1] + (when - earlier) * (first + value_at(moments, levels, when)) / 2

    def mean_from(begin):
        return (area_to(begin + width) - area_to(begin)) / width

    # Between two neighbouring breaks both ends of the stretch move along straight segments, so
    # the mean is a parabola there and its top lies at a break or where both ends are level.
    last = end - width
    breaks = sorted({begin for moment in moments for begin in (moment, moment - width) if start <= begin <= last}
                    | {start, last})
    best = max(mean_from(begin) for begin in breaks)
    for left, right in zip(breaks, breaks[1:]):
        middle = (left + right) / 2
        tail = value_at(moments, levels, middle + width) - value_at(moments, levels, middle)
        slope = (value_at(moments, levels, right + width) - value_at(moments, levels, right)
                 - value_at(moments, levels, left + width) + value_at(moments, levels, left)) / (right - left)
        if slope < 0:
            level = middle - tail / slope
            if left < level < right:
                best = max(best, mean_from(level))
    return best
