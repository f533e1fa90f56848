import numpy as np

SEGMENTS = ("old", "shoulder", "new")
LEVELS = ("stop_level", "start_level")
TIMES = ("stop", "start")
LEVEL_FLOOR = 0.05


def threshold_shares(thresholds, edge):
    """The output's first slew threshold, 50 % point and last slew threshold as shares of its edge, from 0 at the
    starting rail to 1 at the final one."""
    slew_from, slew_to = thresholds.slew_points(edge)
    voltages = (slew_from, thresholds.output_mid(edge), slew_to)
    return tuple(voltage / thresholds.vdd if edge == "rise" else 1.0 - voltage / thresholds.vdd
                 for voltage in voltages)


def edge_crossings(delay, to_last, transition):
    """Crossing times of the first slew threshold, the 50 % point and the last slew threshold."""
    last = delay + to_last
    return np.vstack([last - transition, delay, last])


def segment_of(stop_level, start_level, share):
    """Where an edge crosses a threshold: before the old path stops, on the shoulder, or after the new path
    starts."""
    return np.where(stop_level >= share, 0, np.where(start_level >= share, 1, 2))


def span(times):
    """The shoulder's length, taken as 1 s where the start does not follow the stop so that w stays finite."""
    stop, start = times
    return np.where(start > stop, start - stop, 1.0)


def linear_share(levels, share):
    """Where a threshold lies between the stop and start levels, for a shoulder segment with no model."""
    stop_level, start_level = levels
    rise = np.where(start_level > stop_level, start_level - stop_level, 1.0)
    return np.clip((share - stop_level) / rise, 0.0, 1.0)


def targets(crossings, single, times, levels, shares, scale):
    """Each threshold's segment and the quantity that places its crossing there.

    A crossing before the stop is the single-input crossing plus q x n, one on the shoulder lies the share w of the
    way from stop to start, and one after the start lies r x n after it."""
    stop, start = times
    found = []
    for index, share in enumerate(shares):
        segment = segment_of(levels[0], levels[1], share)
        value = np.select([segment == 0, segment == 1],
                          [(crossings[index] - single[index]) / scale, (crossings[index] - stop) / span(times)],
                          (crossings[index] - start) / scale)
        found.append((segment, value))
    return found


def derived(single, times, levels, shares, scale, values):
    """Crossing times of the three thresholds from the stop and start times, their levels and each segment's
    quantity; values[index][segment] holds that quantity at every point."""
    stop, start = times
    found = []
    for index, share in enumerate(shares):
        segment = segment_of(levels[0], levels[1], share)
        old, shoulder, new = values[index]
        found.append(np.select([segment == 0, segment == 1],
                               [single[index] + old * scale, stop + shoulder * span(times)],
                               start + new * scale))
    return np.vstack(found)


def figures(crossings):
    """Delay and transition of derived crossings."""
    return {"delay": crossings[1], "transition": crossings[2] - crossings[0]}


def edge_tenths(crossings, edge):
    """Shares of the edge at the supply's tenths, rising, and the times at which the output crosses each, held
    in order; crossings runs over the tenths of the supply on its first axis."""
    times = np.asarray(crossings, dtype=float)
    shares = np.arange(1, 10) / 10.0
    if edge == "fall":
        times = times[::-1]
    return shares, np.maximum.accumulate(times, axis=0)


def level_at(shares, times, time):
    """The single-input output's share of its edge at a time, straight between the tenths and on a single pole
    beyond the first and last, so that it nears each rail and never reaches it."""
    head = (times[1] - times[0]) / np.log(shares[1] / shares[0])
    tail = (times[-1] - times[-2]) / np.log((1.0 - shares[-2]) / (1.0 - shares[-1]))
    found = np.where(time <= times[0], shares[0] * np.exp((time - times[0]) / head),
                     1.0 - (1.0 - shares[-1]) * np.exp(-(time - times[-1]) / tail))
    for index in range(len(shares) - 1):
        low, high = times[index], times[index + 1]
        inside = (time > low) & (time <= high)
        width = np.where(high > low, high - low, 1.0)
        found = np.where(inside, shares[index] + (shares[index + 1] - shares[index]) * (time - low) / width, found)
    return found


def time_at(shares, times, level):
    """The time at which the single-input output reaches a share of its edge, the inverse of level_at; the level
    is held LEVEL_FLOOR inside the rails."""
    level = np.clip(level, LEVEL_FLOOR, 1.0 - LEVEL_FLOOR)
    head = (times[1] - times[0]) / np.log(shares[1] / shares[0])
    tail = (times[-1] - times[-2]) / np.log((1.0 - shares[-2]) / (1.0 - shares[-1]))
    found = np.where(level <= shares[0], times[0] + head * np.log(level / shares[0]),
                     times[-1] - tail * np.log((1.0 - level) / (1.0 - shares[-1])))
    for index in range(len(shares) - 1):
        low, high = shares[index], shares[index + 1]
        inside = (level > low) & (level <= high)
        found = np.where(inside, times[index] + (times[index + 1] - times[index]) * (level - low) / (high - low),
                         found)
    return found
