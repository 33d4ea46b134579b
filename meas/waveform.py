import math

from .table import BadData


def value_at(times, values, moment):
    """Linear interpolation; BadData outside the waveform."""
    if not times or moment < times[0] or moment > times[-1]:
        raise BadData(f"{moment:.4g} s lies outside the waveform")
    for index in range(1, len(times)):
        if times[index] >= moment:
            left, right = times[index - 1], times[index]
            share = 0 if right == left else (moment - left) / (right - left)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossings(times, values, level, rising=True):
    """Times at which the signal crosses level in the given direction."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def average(times, values, start, stop):
    """Time average by the trapezoid rule over [start, stop]."""
    if stop <= start or start < times[0] or stop > times[-1]:
        raise BadData(f"the window {start:.4g} to {stop:.4g} s lies outside the waveform")
    points = [(start, value_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (stop - start)


def phasor(times, values, frequency, start, periods=1):
    """Complex amplitude of the component at frequency over whole periods from start, sine phase real."""
    stop = start + periods / frequency
    sine = [value * math.sin(2 * math.pi * frequency * (time - start)) for time, value in zip(times, values)]
    cosine = [value * math.cos(2 * math.pi * frequency * (time - start)) for time, value in zip(times, values)]
    return 2 * complex(average(times, sine, start, stop), average(times, cosine, start, stop))


def tone(times, values, frequency, start, periods=1):
    """Amplitude of the component at frequency over whole periods from start."""
    return abs(phasor(times, values, frequency, start, periods))
