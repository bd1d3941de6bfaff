# =============================================================================
# measure.py  waveform and sweep measurements for the benches
# =============================================================================
import bisect
import math


class MeasureError(ValueError):
    """A measurement that found no answer in its input."""


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _series(times, values, need=2):
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} times against {len(values)} values")
    if len(times) < need:
        raise MeasureError(f"{len(times)} points, {need} needed")
    for number in (*times, *values):
        if not isinstance(number, (int, float)) or math.isnan(number) or math.isinf(number):
            raise MeasureError(f"not a finite number: {number!r}")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("times do not rise")
    return list(times), list(values)


def _window(times, values, start, stop):
    times, values = _series(times, values)
    if not times[0] <= start < stop <= times[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} outside {times[0]:g} to {times[-1]:g}")
    return times, values


def _at(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            left, right = times[index - 1], times[index]
            share = (time - left) / (right - left)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def _pieces(times, values, start, stop):
    """The trapezoids of the waveform clipped to the window: (t0, v0, t1, v1)."""
    points = [(start, _at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, _at(times, values, stop)))
    return list(zip(points, points[1:]))


# -----------------------------------------------------------------------------
# Window figures
# -----------------------------------------------------------------------------

def average(times, values, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    times, values = _window(times, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in _pieces(times, values, start, stop))
    return area / (stop - start)


def slope(times, values, start, stop):
    """Least-squares slope over [start, stop], weighted by time, in units per second."""
    times, values = _window(times, values, start, stop)
    pieces = _pieces(times, values, start, stop)
    span = stop - start
    mean_time = (start + stop) / 2
    mean_value = average(times, values, start, stop)
    # exact integrals of (t - tm)(v - vm) and (t - tm)^2 over linear pieces
    cross = 0.0
    for (t0, v0), (t1, v1) in pieces:
        width = t1 - t0
        a0, a1 = t0 - mean_time, t1 - mean_time
        b0, b1 = v0 - mean_value, v1 - mean_value
        cross += width * (2 * a0 * b0 + a0 * b1 + a1 * b0 + 2 * a1 * b1) / 6
    return cross / (span ** 3 / 12)


def cycle_slope(times, values, start, stop, period):
    """Least-squares slope of the per-cycle averages, so that ripple at the
    carrier and its harmonics drops out exactly."""
    times, values = _window(times, values, start, stop)
    cycles = int(round((stop - start) / period))
    if cycles < 2 or abs(cycles * period - (stop - start)) > 1e-3 * period:
        raise MeasureError("the window must hold two or more whole cycles")
    centres = [start + (index + 0.5) * period for index in range(cycles)]
    means = [average(times, values, start + index * period, start + (index + 1) * period) for index in range(cycles)]
    mean_centre = sum(centres) / cycles
    mean_value = sum(means) / cycles
    cross = sum((centre - mean_centre) * (mean - mean_value) for centre, mean in zip(centres, means))
    return cross / sum((centre - mean_centre) ** 2 for centre in centres)


def ripple(times, values, start, stop, period):
    """Largest peak-to-peak swing within one cycle over [start, stop]."""
    times, values = _window(times, values, start, stop)
    cycles = int(round((stop - start) / period))
    if cycles < 1 or abs(cycles * period - (stop - start)) > 1e-3 * period:
        raise MeasureError("the window must hold whole cycles")
    swings = []
    for index in range(cycles):
        low, high = start + index * period, start + (index + 1) * period
        inside = [_at(times, values, low), _at(times, values, high)]
        inside += [value for time, value in zip(times, values) if low < time < high]
        swings.append(max(inside) - min(inside))
    return max(swings)


def peak(times, values, start=None, stop=None):
    """Highest value in the window."""
    times, values = _series(times, values, need=1)
    start = times[0] if start is None else start
    stop = times[-1] if stop is None else stop
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    if not inside:
        raise MeasureError("no point in the window")
    return max(inside)


def settle_time(times, values, final, band, start=0.0):
    """Time from start after which the waveform stays within final +- band (absolute)."""
    times, values = _series(times, values)
    if band <= 0:
        raise MeasureError("band must be positive")
    if abs(values[-1] - final) > band:
        raise MeasureError("the waveform ends outside the band")
    last_out = None
    for index in range(len(times)):
        if abs(values[index] - final) > band:
            last_out = index
    if last_out is None:
        return max(times[0], start) - start
    # interpolate where it enters the band for the last time
    t0, v0, t1, v1 = times[last_out], values[last_out], times[last_out + 1], values[last_out + 1]
    edge = final + math.copysign(band, v0 - final)
    share = (edge - v0) / (v1 - v0) if v1 != v0 else 1.0
    return max(t0 + share * (t1 - t0), start) - start


# -----------------------------------------------------------------------------
# Cycle means and rings
# -----------------------------------------------------------------------------

def cycle_means(times, values, period, start, stop=None):
    """(centres, means) of every whole cycle from start up to stop, or up to
    the end of the waveform."""
    times, values = _series(times, values)
    stop = times[-1] if stop is None else stop
    _window(times, values, start, stop)
    count = int((stop - start) / period * (1 + 1e-9))
    if count < 1:
        raise MeasureError("the window holds no whole cycle")

    # running integral, read between points on the linear pieces
    area = [0.0]
    for index in range(1, len(times)):
        area.append(area[-1] + (times[index] - times[index - 1]) * (values[index] + values[index - 1]) / 2)

    def integral(time):
        index = min(max(bisect.bisect_right(times, time) - 1, 0), len(times) - 2)
        width = time - times[index]
        rate = (values[index + 1] - values[index]) / (times[index + 1] - times[index])
        return area[index] + width * (values[index] + rate * width / 2)

    edges = [integral(start + index * period) for index in range(count + 1)]
    centres = [start + (index + 0.5) * period for index in range(count)]
    return centres, [(right - left) / period for left, right in zip(edges, edges[1:])]


def ring_extremes(values, final, floor):
    """Signed deviations from final at the extreme of each swing past it.

    A swing starts where the deviation passes floor on the side opposite to
    the last swing. A series that starts beyond floor starts in its approach,
    which is no swing, and a last swing whose extreme is the last value has
    not turned yet, so neither is counted."""
    if floor <= 0:
        raise MeasureError("floor must be positive")
    deviations = [value - final for value in values]
    if not deviations or any(math.isnan(value) or math.isinf(value) for value in deviations):
        raise MeasureError("no finite values")
    side = 0 if abs(deviations[0]) <= floor else math.copysign(1, deviations[0])
    extremes, best = [], None
    for index, deviation in enumerate(deviations):
        if abs(deviation) > floor and deviation * side <= 0:
            if best is not None:
                extremes.append(best)
            side, best = math.copysign(1, deviation), index
        elif best is not None and deviation * side > deviations[best] * side:
            best = index
    if best is not None and best < len(deviations) - 1:
        extremes.append(best)
    return [deviations[index] for index in extremes]


def second_order_margin(ratio):
    """Phase margin (deg) of a second-order loop whose step response rings
    with ratio between successive extremes, which lie half a period apart."""
    if not 0 < ratio < 1:
        raise MeasureError(f"a peak ratio of {ratio:g} is no decaying ring")
    decrement = -math.log(ratio)
    damping = decrement / math.hypot(math.pi, decrement)
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


# -----------------------------------------------------------------------------
# Sweeps
# -----------------------------------------------------------------------------

def crossing(xs, ys, level, rising=True):
    """First x where y crosses level in the given direction, interpolated."""
    xs, ys = _series(xs, ys)
    for index in range(1, len(xs)):
        y0, y1 = ys[index - 1] - level, ys[index] - level
        if (rising and y0 < 0 <= y1) or (not rising and y0 > 0 >= y1):
            return xs[index - 1] + (xs[index] - xs[index - 1]) * y0 / (y0 - y1)
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def interpolate(xs, ys, x):
    """Linear interpolation in a rising table; x outside it is an error."""
    xs, ys = _series(xs, ys)
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x:g} outside the table {xs[0]:g} to {xs[-1]:g}")
    return _at(xs, ys, x)


def worst(values, low=None, high=None):
    """The value with the least margin to its bounds, as (value, margin)."""
    if not values:
        raise MeasureError("no values")
    if low is None and high is None:
        raise MeasureError("no bound")

    def margin(value):
        return min([value - low] * (low is not None) + [high - value] * (high is not None))

    chosen = min(values, key=margin)
    return chosen, margin(chosen)
