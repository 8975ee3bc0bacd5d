from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None

    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0]
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: header must start with 'time', found '{names[0]}'")
    if len({name.lower() for name in names}) != len(names):
        raise MeasureError(f"{path}: repeated name in header")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: row {number} has {len(fields)} columns, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: row {number} holds a value that is not a number") from None
        if not np.all(np.isfinite(row)):
            raise MeasureError(f"{path}: row {number} holds NaN or inf")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")

    table = np.array(rows)
    # ngspice repeats a time point at a breakpoint, so only a decrease is an error
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        number = int(np.argmax(step < 0)) + 3
        raise MeasureError(f"{path}: time decreases at row {number}")

    return {name: table[:, index] for index, name in enumerate(names)}


def column(data, name):
    if name in data:
        return data[name]
    matches = [key for key in data if key.lower() == name.lower()]
    if len(matches) != 1:
        raise MeasureError(f"no column '{name}'")
    return data[matches[0]]


def _array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} holds a value that is not a number") from None
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or inf")
    return array


def _number(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise MeasureError(f"{name} is NaN or inf")
    return value


def _signal(time, values):
    time = _array("time", time)
    values = _array("signal", values)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"time has shape {time.shape}, signal has shape {values.shape}")
    return time, values


def crossings(time, values, level, edge):
    time, values = _signal(time, values)
    above = values >= _number("level", level)
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(time, clk, vdd, start):
    rises = crossings(time, clk, _number("vdd", vdd) / 2, "rise")
    rises = rises[rises >= _number("start", start)]
    return list(zip(rises[:-1].tolist(), np.diff(rises).tolist()))


def _cycle_edges(time, clk, vdd, t_enable, window_start, min_cycles):
    opening = _number("t_enable", t_enable) + _number("window_start", window_start)
    rises = crossings(time, clk, _number("vdd", vdd) / 2, "rise")
    rises = rises[rises >= opening]
    count = max(len(rises) - 1, 0)
    if count < min_cycles:
        raise MeasureError(
            f"{count} whole cycles in the window from {opening * 1e9:.3f} ns, "
            f"need at least {min_cycles}")
    return rises


def frequency(time, clk, vdd, t_enable, window_start=45e-9, min_cycles=10):
    rises = _cycle_edges(time, clk, vdd, t_enable, window_start, min_cycles)
    return float((len(rises) - 1) / (rises[-1] - rises[0]))


def duty(time, clk, vdd, t_enable, window_start=45e-9, min_cycles=10):
    rises = _cycle_edges(time, clk, vdd, t_enable, window_start, min_cycles)
    falls = crossings(time, clk, vdd / 2, "fall")
    falls = falls[np.searchsorted(falls, rises[:-1])]
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]) * 100)


def swing(time, clk, vdd, t_enable, window_start=45e-9, min_cycles=10):
    rises = _cycle_edges(time, clk, vdd, t_enable, window_start, min_cycles)
    time, clk = _signal(time, clk)
    bounds = np.searchsorted(time, rises)
    cycles = [clk[first:last + 1] for first, last in zip(bounds[:-1], bounds[1:])]
    highs = np.mean([cycle.max() for cycle in cycles])
    lows = np.mean([cycle.min() for cycle in cycles])
    return float((highs - lows) / vdd * 100)


def enable_time(time, en, vdd):
    rises = crossings(time, en, _number("vdd", vdd) / 2, "rise")
    if len(rises) == 0:
        raise MeasureError("enable never rises through vdd/2")
    return float(rises[0])


def settle_time(time, clk, vdd, t_enable, tolerance=0.05, final_cycles=5):
    cycles = periods(time, clk, vdd, t_enable)
    if len(cycles) < final_cycles + 2:
        raise MeasureError(f"{len(cycles)} periods after enable, need at least {final_cycles + 2}")

    edges, lengths = np.array(cycles).T
    final = np.mean(lengths[-final_cycles:])
    outside = np.flatnonzero(np.abs(lengths - final) > tolerance * final)
    first = outside[-1] + 1 if len(outside) else 0
    if first == len(lengths):
        raise MeasureError("last period is outside the tolerance of the final period")
    return float(edges[first] - t_enable)


def ramp_settle(time, clk, vdd, start, tolerance=0.05, final_cycles=5, steady_pct=1.0):
    """Settle time from start as settle_time counts it, and whether the clock had settled by the end of the data:
    its last final_cycles periods within steady_pct of the final_cycles before them. A clock with fewer periods
    than that, or one still drifting, gives the whole span after start, a lower bound, and False."""
    time, clk = _signal(time, clk)
    start = _number("start", start)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start * 1e9:.3f} ns lies outside the data")
    span = float(time[-1] - start)
    cycles = periods(time, clk, vdd, start)
    if len(cycles) < 2 * final_cycles + 2:
        return span, False
    lengths = np.array(cycles)[:, 1]
    final = np.mean(lengths[-final_cycles:])
    before = np.mean(lengths[-2 * final_cycles:-final_cycles])
    if abs(final / before - 1) * 100 > steady_pct:
        return span, False
    return settle_time(time, clk, vdd, start, tolerance, final_cycles), True


def level_at(time, values, at):
    time, values = _signal(time, values)
    at = _number("at", at)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at * 1e9:.3f} ns lies outside the data ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    return float(np.interp(at, time, values))


def high_pulses(time, clk, vdd, start, stop):
    """Rise time and width of every high pulse rising in [start, stop], except one still high at the end of the data."""
    rises = crossings(time, clk, _number("vdd", vdd) / 2, "rise")
    falls = crossings(time, clk, vdd / 2, "fall")
    rises = rises[(rises >= _number("start", start)) & (rises <= _number("stop", stop))]
    after = np.searchsorted(falls, rises)
    return [(float(rise), float(falls[index] - rise))
            for rise, index in zip(rises, after) if index < len(falls)]


def mean_value(time, values, start, stop):
    time, values = _signal(time, values)
    start, stop = _number("start", start), _number("stop", stop)
    if start < time[0] or stop > time[-1] or start >= stop:
        raise MeasureError(
            f"window {start:.4g} s to {stop:.4g} s lies outside the data "
            f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{np.count_nonzero(inside)} points in the window, need at least 2")

    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return float(np.trapezoid(samples, points)) / (stop - start)


def mean_current(time, current, start, stop):
    """Mean current out of a source, whose branch current ngspice gives as flowing into it."""
    return -mean_value(time, current, start, stop)


def step_excess_pct(cycles, start, stop, before, after, nominal, min_cycles=5):
    """Largest distance of one cycle's frequency from the span between the settled frequencies before and after
    a supply step, in percent of nominal, over the cycles that end between the step and the next one."""
    before, after, nominal = _number("before", before), _number("after", after), _number("nominal", nominal)
    start, stop = _number("start", start), _number("stop", stop)
    if min(before, after, nominal) <= 0:
        raise MeasureError("settled frequencies must be positive")
    low, high = min(before, after), max(before, after)
    inside = [1 / length for rise, length in cycles if start < rise + length <= stop]
    if len(inside) < min_cycles:
        raise MeasureError(f"{len(inside)} cycles end between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                           f"need at least {min_cycles}")
    values = _array("cycle frequencies", inside)
    excess = np.maximum(np.maximum(values - high, low - values), 0.0)
    return float(excess.max() / nominal * 100)


def cycle_change_pct(cycles, nominal, min_cycles=10):
    """Largest distance of one cycle's frequency from nominal, in percent of nominal."""
    nominal = _number("nominal", nominal)
    if nominal <= 0:
        raise MeasureError("nominal frequency must be positive")
    if len(cycles) < min_cycles:
        raise MeasureError(f"{len(cycles)} cycles, need at least {min_cycles}")
    lengths = _array("periods", [length for _, length in cycles])
    if np.any(lengths <= 0):
        raise MeasureError("periods must be positive")
    return float(np.abs(1 / lengths / nominal - 1).max() * 100)


def largest_step_pct(frequencies):
    values = _array("frequencies", frequencies)
    if np.any(values <= 0):
        raise MeasureError("frequencies must be positive")
    return (np.abs(np.diff(values)) / np.minimum(values[:-1], values[1:]) * 100).tolist()


def nearest_error_pct(frequencies, target):
    values = _array("frequencies", frequencies)
    target = _number("target", target)
    if len(values) == 0 or target <= 0:
        raise MeasureError("need at least one frequency and a positive target")
    errors = np.abs(values - target) / target * 100
    code = int(np.argmin(errors))
    return code, float(errors[code])


def ratio_move_pct(ratios, reference=1.2):
    """Largest change of a ratio over the supplies, relative to its value at the reference supply (percent).
    ratios maps each supply in volts to the ratio there."""
    if len(ratios) < 2:
        raise MeasureError(f"need the ratio at two supplies or more, got {len(ratios)}")
    values = {_number("supply", supply): _number("ratio", ratio) for supply, ratio in ratios.items()}
    if any(value <= 0 for value in values.values()):
        raise MeasureError("ratios must be positive")
    middle = [value for supply, value in values.items() if abs(supply - reference) < 1e-6]
    if not middle:
        raise MeasureError(f"no ratio at the reference supply of {reference:g} V")
    return max(abs(value / middle[0] - 1) for value in values.values()) * 100


def starved_share(time, n1, n4, vdd, start):
    """Share of the period from n1 to n4 (the starved stages S2 to S4), both edges, at vdd/2."""
    half = _number("vdd", vdd) / 2

    def delay(first, second, edge_first, edge_second):
        begins = crossings(time, first, half, edge_first)
        ends = crossings(time, second, half, edge_second)
        if len(ends) == 0:
            raise MeasureError(f"no {edge_second} edge to time against")
        begins = begins[(begins >= _number("start", start)) & (begins < ends[-1])]
        if len(begins) == 0:
            raise MeasureError(f"no {edge_first} edge after {start * 1e9:.3f} ns")
        return float(np.mean([ends[ends > begin][0] - begin for begin in begins]))

    starved = delay(n1, n4, "fall", "rise") + delay(n1, n4, "rise", "fall")
    basic = delay(n4, n1, "rise", "rise") + delay(n4, n1, "fall", "fall")
    return starved / (starved + basic)


def settled_edges(time, clk, vdd, t_enable, window_start=45e-9, min_cycles=10):
    """Rising edges of clk at vdd/2 that bound the settled cycles, the window of frequency and duty."""
    return _cycle_edges(time, clk, vdd, t_enable, window_start, min_cycles)


def cycle_extremes(time, values, edges, min_cycles=10):
    """Lowest and highest level of a node within each cycle between successive edges."""
    time, values = _signal(time, values)
    edges = _array("cycle edges", edges)
    if edges.ndim != 1 or len(edges) - 1 < min_cycles:
        raise MeasureError(f"{max(edges.size - 1, 0)} cycles, need at least {min_cycles}")
    if np.any(np.diff(edges) <= 0) or edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("cycle edges must rise and lie inside the data")

    # the level at each edge is interpolated, so a cycle holds its whole swing even between samples
    bounds = np.interp(edges, time, values)
    lows, highs = [], []
    for index, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        inside = values[(time > start) & (time < stop)]
        levels = np.concatenate((bounds[index:index + 2], inside))
        lows.append(levels.min())
        highs.append(levels.max())
    return np.array(lows), np.array(highs)


def ramp_rail_pct(time, values, edges, vdd, min_cycles=10):
    """Largest distance of a node from either rail in any cycle, in percent of the supply."""
    vdd = _number("vdd", vdd)
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    lows, highs = cycle_extremes(time, values, edges, min_cycles)
    return float(np.maximum(lows, vdd - highs).max() / vdd * 100)


def ramp_start_pct(time, values, edges, vdd, rail, min_cycles=10):
    """Largest distance of a node from the rail that resets it (vss or vdd) in any cycle, in percent of the supply."""
    vdd = _number("vdd", vdd)
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    lows, highs = cycle_extremes(time, values, edges, min_cycles)
    if rail == "vss":
        distance = lows
    elif rail == "vdd":
        distance = vdd - highs
    else:
        raise ValueError(f"rail must be 'vss' or 'vdd', not {rail!r}")
    return float(distance.max() / vdd * 100)


def sense_reversals(frequencies, codes=16):
    """Adjacent code pairs whose step goes against the sense from the first code to the last."""
    values = _array("frequencies", frequencies)
    if values.shape != (codes,):
        raise MeasureError(f"need {codes} frequencies, got {values.size}")
    if np.any(values <= 0):
        raise MeasureError("frequencies must be positive")
    sense = np.sign(values[-1] - values[0])
    if sense == 0:
        raise MeasureError(f"code 0 and code {codes - 1} give the same frequency, so the trim law has no sense")
    return int(np.count_nonzero(np.diff(values) * sense < 0))


def park_time(time, clk, n1, vdd, start, margin=0.1):
    """Time from start until clk stays below margin of the supply and n1 above 1 - margin for the rest of
    the data. A run that ends unparked gives the whole span after start, a lower bound, and parked False."""
    time, clk = _signal(time, clk)
    _, n1 = _signal(time, n1)
    vdd, start = _number("vdd", vdd), _number("start", start)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start * 1e9:.3f} ns lies outside the data")
    after = time >= start
    parked = (clk < margin * vdd) & (n1 > (1 - margin) * vdd)
    if not parked[-1]:
        return float(time[-1] - start), False
    unparked = np.flatnonzero(after & ~parked)
    if len(unparked) == 0:
        return 0.0, True
    last = unparked[-1]
    return float(time[last + 1] - start), True
