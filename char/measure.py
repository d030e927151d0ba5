# Waveform measurements

import numpy


class MeasureError(ValueError):
    """A waveform does not hold the event that a measurement looks for."""


def crossing(time, values, level, rising, after=0.0):
    """First time after `after` at which `values` crosses `level` in the given sense.

    The crossing is linearly interpolated between the two samples around it.
    A waveform that only touches the level without passing it does not cross.
    """
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("waveform needs equal time and value arrays of two or more samples")
    start = int(numpy.searchsorted(time, after, side="left"))
    start = max(start - 1, 0)
    sign = 1.0 if rising else -1.0
    offset = sign * (values - level)
    hits = numpy.nonzero((offset[start:-1] < 0) & (offset[start + 1:] >= 0))[0]
    for hit in hits:
        index = start + hit

        # Follow samples that sit exactly on the level to see whether the edge goes on
        beyond = index + 1
        while beyond < values.size and offset[beyond] == 0:
            beyond += 1
        if beyond == values.size or offset[beyond] < 0:
            continue
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if moment >= after:
            return float(moment)
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:g} after {after:g}")


def delay(time, source, target, vdd, source_rising, target_rising, after=0.0, threshold=0.5):
    """Time from the source's threshold crossing to the target's, both after `after`.

    A slow input edge can move the output past its threshold before the input
    reaches its own, so the delay may be negative.
    """
    start = crossing(time, source, threshold * vdd, source_rising, after)
    end = crossing(time, target, threshold * vdd, target_rising, after)
    return end - start


def transition(time, values, vdd, rising, after=0.0, lower=0.2, upper=0.8):
    """Time between the lower and upper threshold crossings of one edge."""
    if not 0.0 < lower < upper < 1.0:
        raise MeasureError(f"slew thresholds {lower} and {upper} are not ordered inside 0 to 1")
    if rising:
        first = crossing(time, values, lower * vdd, True, after)
        second = crossing(time, values, upper * vdd, True, first)
    else:
        first = crossing(time, values, upper * vdd, False, after)
        second = crossing(time, values, lower * vdd, False, first)
    return second - first


def integral(time, values, start, end):
    """Trapezoidal integral of `values` from `start` to `end`, with interpolated ends."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:g} to {end:g} lies outside the waveform")
    inside = (time > start) & (time < end)
    points = numpy.concatenate(([start], time[inside], [end]))
    samples = numpy.interp(points, time, values)
    return float(numpy.sum((samples[1:] + samples[:-1]) * numpy.diff(points)) / 2)


def ramp_duration(slew, lower=0.2, upper=0.8):
    """Full-swing time of a straight ramp whose lower-to-upper time is `slew`."""
    if slew <= 0:
        raise MeasureError(f"slew {slew} is not positive")
    return slew / (upper - lower)


def interpolate(xs, ys, x):
    """Linear interpolation in a table, with no extrapolation past its ends."""
    xs = numpy.asarray(xs, dtype=float)
    if xs.size < 2 or numpy.any(numpy.diff(xs) <= 0):
        raise MeasureError("table index must rise strictly and hold two or more points")
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x:g} lies outside the table index {xs[0]:g} to {xs[-1]:g}")
    return float(numpy.interp(x, xs, numpy.asarray(ys, dtype=float)))


def bilinear(index1, index2, table, x, y):
    """Bilinear interpolation in a two-dimensional table, with no extrapolation."""
    table = numpy.asarray(table, dtype=float)
    if table.shape != (len(index1), len(index2)):
        raise MeasureError(f"table of shape {table.shape} does not fit its indices")
    column = [interpolate(index2, row, y) for row in table]
    return interpolate(index1, column, x)


def worst(values):
    """Largest value and its key, from a mapping of key to value."""
    if not values:
        raise MeasureError("nothing to pick the worst of")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def least(values):
    """Smallest value and its key, from a mapping of key to value."""
    if not values:
        raise MeasureError("nothing to pick the least of")
    key = min(values, key=lambda name: values[name])
    return key, values[key]
