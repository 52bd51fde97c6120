# Waveform measurements

import math
from pathlib import Path


class MeasureError(Exception):
    pass


def read_data(path, columns):
    """Read an ngspice wrdata file written with one time scale and vector names.

    Returns a dict of column name to list of floats; the names must be exactly `columns`.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f'{path} is missing')
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f'{path} is empty')
    names = lines[0].split()
    if names != ['time', *columns]:
        raise MeasureError(f'{path}: columns {names} are not time and {columns}')
    rows = [numbers(line, len(names), f'{path} line {number}') for number, line in enumerate(lines[1:], start=2)]
    if len(rows) < 3:
        raise MeasureError(f'{path} holds fewer than three time points')
    data = {name: list(column) for name, column in zip(names, zip(*rows))}
    times = data['time']
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f'{path}: time runs backwards')
    return data


def numbers(text, count, where):
    """Exactly `count` finite numbers from a line of simulator output."""
    words = text.split()
    if len(words) != count:
        raise MeasureError(f'{where} has {len(words)} values, not {count}')
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f'{where} cannot be read: {text.strip()!r}') from None
    # A sum is finite only when every term is, short of an overflow that a garbled line may also cause.
    if not math.isfinite(sum(values)):
        raise MeasureError(f'{where} holds a value that is not finite: {text.strip()!r}')
    return values


def crossing(times, values, level, rising, after=0.0):
    """First time after `after` at which the waveform passes `level` in the given sense."""
    for k in range(1, len(times)):
        if times[k] < after:
            continue
        before, now = values[k - 1], values[k]
        passed = before < level <= now if rising else before > level >= now
        if passed:
            share = (level - before) / (now - before)
            return times[k - 1] + share * (times[k] - times[k - 1])
    sense = 'rising' if rising else 'falling'
    raise MeasureError(f'the waveform never passes {level:.4g} {sense} after {after:.4g}')


def transition(times, values, low, high, rising, after=0.0):
    """Time between the low and high thresholds, in the order that the edge meets them."""
    if rising:
        start = crossing(times, values, low, True, after)
        return crossing(times, values, high, True, start) - start
    start = crossing(times, values, high, False, after)
    return crossing(times, values, low, False, start) - start


def integral(times, values, start=None, end=None):
    """Trapezoid integral between start and end, interpolating at both ends."""
    start = times[0] if start is None else start
    end = times[-1] if end is None else end
    if start < times[0] or end > times[-1] or end < start:
        raise MeasureError(f'window {start:.4g} to {end:.4g} lies outside the data')

    def at(t):
        for k in range(1, len(times)):
            if times[k] >= t:
                span = times[k] - times[k - 1]
                share = 0.0 if span == 0 else (t - times[k - 1]) / span
                return values[k - 1] + share * (values[k] - values[k - 1])
        return values[-1]

    points = [(start, at(start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < end]
    points.append((end, at(end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def slowest(results):
    """The result with the largest delay among side states; results are dicts with a 'delay'."""
    if not results:
        raise MeasureError('no side state was measured')
    best = results[0]
    for result in results[1:]:
        if result['delay'] > best['delay']:
            best = result
    return best


def settled(values, rail, vdd, share=0.01):
    """Whether the last value lies within a share of vdd of the rail."""
    return abs(values[-1] - rail) <= share * vdd


def load_at_slew(tables, loads, limit):
    """Least load at which any row of any transition table reaches the slew limit.

    Interpolates linearly between load indices; a table that stays below the limit gives the last load.
    """
    least = loads[-1]
    for table in tables:
        for row in table:
            if len(row) != len(loads):
                raise MeasureError(f'a transition row has {len(row)} values for {len(loads)} loads')
            if row[0] >= limit:
                raise MeasureError(f'the output slew is {row[0]:.4g} ns at the least load, past {limit:.4g} ns')
            for k in range(1, len(loads)):
                if row[k] >= limit:
                    share = (limit - row[k - 1]) / (row[k] - row[k - 1])
                    least = min(least, loads[k - 1] + share * (loads[k] - loads[k - 1]))
                    break
    return least
