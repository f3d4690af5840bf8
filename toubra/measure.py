"""Figures from simulated waveforms and responses."""

import numpy as np

from .data import BenchDataError


def window_mean(time, value, start, stop):
    """Trapezoidal mean of value over [start, stop], interpolating at both ends."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if stop <= start:
        raise BenchDataError(f"empty window {start} to {stop}")
    slack = 1e-9 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise BenchDataError(f"window {start} to {stop} lies outside the run ({time[0]} to {time[-1]})")
    start, stop = max(start, time[0]), min(stop, time[-1])
    if np.any(np.diff(time) < 0):
        raise BenchDataError("time is not monotonic")

    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (stop - start))


def period_means(time, value, start, period, count):
    return np.array([window_mean(time, value, start + k * period, start + (k + 1) * period) for k in range(count)])


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def fundamental_pp(time, value, start, period, count=1):
    """Peak-to-peak amplitude of the component at 1/period over count whole periods."""
    stop = start + count * period
    grid = np.linspace(start, stop, 4096 * count + 1)
    samples = np.interp(grid, time, value)
    if time[0] > start or time[-1] < stop:
        raise BenchDataError("ripple window lies outside the run")
    phasor = np.exp(-2j * np.pi * (grid - start) / period)
    integrand = samples * phasor
    coefficient = 2.0 * np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(grid)) / (stop - start)
    return 2.0 * abs(coefficient)


def half_period_difference(time, value, clock, start, period, count, delay):
    """Mean of value at delay after each rising clock edge minus that after each falling edge.

    Each of the count whole periods from start must hold one edge of either direction. Edges are
    taken from a quarter period early, so that an edge at the start itself counts whichever side of
    it the interpolation lands. The clock is sliced at the middle of its swing.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    clock = np.asarray(clock, dtype=float)
    first, stop = start - period / 4, start + count * period - period / 4
    if not 0 < delay < period / 2:
        raise BenchDataError(f"sampling delay {delay} s is not inside a half period")
    if time[0] > first or time[-1] < stop + period / 4 + delay:
        raise BenchDataError("sampling window lies outside the run")
    if np.ptp(clock) <= 0:
        raise BenchDataError("the clock does not move")
    level = 0.5 * (np.min(clock) + np.max(clock))

    samples = {}
    for rising in (True, False):
        edges = crossings(time, clock, level, rising)
        edges = edges[(edges >= first) & (edges < stop)]
        if len(edges) != count:
            raise BenchDataError(f"{len(edges)} {'rising' if rising else 'falling'} clock edges in {count} periods")
        if len(edges) > 1 and np.max(np.abs(np.diff(edges) - period)) > 0.01 * period:
            raise BenchDataError("clock edges are not one period apart")
        samples[rising] = (edges, np.interp(edges + delay, time, value))
    edges = np.sort(np.concatenate([samples[True][0], samples[False][0]]))
    if np.min(np.diff(edges)) <= delay:
        raise BenchDataError("a sampling instant lies beyond the next clock edge")
    return float(np.mean(samples[True][1]) - np.mean(samples[False][1]))


def half_periods(time, clock, start, period, count=1):
    """(edge, next edge) of each half period in count whole periods from start, from the clock itself.

    Edges of either direction are taken from a quarter period early, as in half_period_difference,
    and the edge that closes the last half period is taken as well.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    first, stop = start - period / 4, start + count * period - period / 4
    if time[0] > first or time[-1] < stop + period / 2:
        raise BenchDataError("half-period window lies outside the run")
    if np.ptp(clock) <= 0:
        raise BenchDataError("the clock does not move")
    level = 0.5 * (np.min(clock) + np.max(clock))
    edges = np.sort(np.concatenate([crossings(time, clock, level, rising) for rising in (True, False)]))
    inside = edges[(edges >= first) & (edges < stop)]
    if len(inside) != 2 * count:
        raise BenchDataError(f"{len(inside)} clock edges in {count} periods, not {2 * count}")
    later = edges[edges >= stop]
    if later.size == 0:
        raise BenchDataError("no clock edge closes the last half period")
    edges = np.append(inside, later[0])
    if np.max(np.abs(np.diff(edges) - period / 2)) > 0.01 * period:
        raise BenchDataError("clock edges are not half a period apart")
    return [(float(a), float(b)) for a, b in zip(edges[:-1], edges[1:])]


def half_period_changes(time, value, halves, delay):
    """Change of value from delay after each edge to the next edge, one for each half period."""
    if not halves or not 0 < delay < min(end - edge for edge, end in halves):
        raise BenchDataError(f"delay {delay} s is not inside every half period")
    return [float(np.interp(end, time, value) - np.interp(edge + delay, time, value)) for edge, end in halves]


def peak_to_peak_after_edges(time, value, halves, delay):
    """Peak to peak of value over the half periods, leaving out the first delay after each edge."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not halves or not 0 < delay < min(end - edge for edge, end in halves):
        raise BenchDataError(f"delay {delay} s is not inside every half period")
    kept = []
    for edge, end in halves:
        inside = (time > edge + delay) & (time < end)
        kept += [np.interp([edge + delay, end], time, value), value[inside]]
    kept = np.concatenate(kept)
    return float(np.max(kept) - np.min(kept))


def gain_between(out_low, out_high, in_low, in_high):
    if in_high == in_low:
        raise BenchDataError("the two input levels are equal")
    return (out_high - out_low) / (in_high - in_low)


def to_db(ratio):
    if ratio <= 0:
        raise BenchDataError(f"gain {ratio} is not positive")
    return 20.0 * np.log10(ratio)


def worst_and_rss(shifts):
    shifts = np.asarray(shifts, dtype=float)
    if shifts.size == 0:
        raise BenchDataError("no shift to judge")
    return float(np.max(np.abs(shifts))), float(np.sqrt(np.sum(shifts**2)))


def settle_time(period_starts, period, means, final, tolerance, common_errors, common_limit):
    """End of the first period from which every period mean stays within tolerance of final."""
    good = (np.abs(np.asarray(means) - final) <= tolerance) & (np.abs(np.asarray(common_errors)) <= common_limit)
    if not good[-1]:
        raise BenchDataError("the last period is not settled")
    first = len(good) - 1
    while first > 0 and good[first - 1]:
        first -= 1
    return float(period_starts[first] + period)


def interpolate_log(frequency, value, at):
    frequency = np.asarray(frequency, dtype=float)
    if at < frequency[0] or at > frequency[-1]:
        raise BenchDataError(f"{at} Hz lies outside the sweep")
    return float(np.interp(np.log10(at), np.log10(frequency), value))


def bandwidth(frequency, magnitude, reference_frequency):
    """Upper -3 dB frequency relative to the magnitude at reference_frequency."""
    frequency = np.asarray(frequency, dtype=float)
    level = 20.0 * np.log10(np.asarray(magnitude, dtype=float))
    reference = interpolate_log(frequency, level, reference_frequency)
    above = frequency > reference_frequency
    below = np.nonzero(above & (level < reference - 3.0))[0]
    if below.size == 0:
        raise BenchDataError("the response does not fall by 3 dB within the sweep")
    index = below[0]
    x0, x1 = np.log10(frequency[index - 1]), np.log10(frequency[index])
    y0, y1 = level[index - 1] - reference + 3.0, level[index] - reference + 3.0
    return float(10 ** (x0 + (x1 - x0) * y0 / (y0 - y1)))


def loop_gain(voltage_return, voltage_forward, current_injected, current_forward):
    """Loop gain by double injection at one break.

    voltage_return and voltage_forward are the driver-side and load-side voltages with the
    voltage source driven. current_forward is the current into the load side with the current
    source driven, and current_injected is that source's own value.
    """
    voltage_ratio = -np.asarray(voltage_return) / np.asarray(voltage_forward)
    current_ratio = (np.asarray(current_injected) - np.asarray(current_forward)) / np.asarray(current_forward)
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def phase_margin(frequency, loop):
    """Worst phase margin over every downward unity crossing of the loop gain."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1.0:
        raise BenchDataError("the loop gain is below one at the start of the sweep")
    crossings = np.nonzero((magnitude[:-1] > 1.0) & (magnitude[1:] <= 1.0))[0]
    if crossings.size == 0:
        raise BenchDataError("the loop gain does not cross one within the sweep")

    margins = []
    for index in crossings:
        x0, x1 = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
        share = x0 / (x0 - x1)
        at_crossing = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append(180.0 + at_crossing)
    return float(min(margins))
