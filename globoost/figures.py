"""Figures of merit computed from bench waveforms."""
import numpy as np

trapezoid = getattr(np, "trapezoid", None) or np.trapz


class MeasurementError(Exception):
    """A figure cannot be taken from the waveforms given."""


def average(time, value, start, stop):
    """Time average of a sampled signal between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"average window {start:g} s to {stop:g} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return trapezoid(samples, grid) / (stop - start)


def rising_edges(time, value, threshold):
    """Times at which a signal crosses threshold upwards."""
    above = value > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def burst_window(time, enable, threshold, start):
    """First and last burst start after start, spanning whole burst periods.

    A burst starts where the pump enable rises. Averages over this window
    hold whole regulation cycles, so they are not biased by where the run
    happens to stop.
    """
    edges = rising_edges(time, enable, threshold)
    edges = edges[edges >= start]
    if len(edges) < 2:
        raise MeasurementError(
            f"fewer than two burst starts after {start * 1e6:.2f} us; the run is too short "
            "for whole burst periods or the loop does not regulate")
    return edges[0], edges[-1]


def ripple(time, value, start, stop):
    """Peak-to-peak of a signal between start and stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("no samples in the ripple window")
    return np.max(value[inside]) - np.min(value[inside])


def rate(time, integral, start, stop):
    """Average of a quantity over the window, from its running integral."""
    if stop <= start:
        raise MeasurementError(f"empty window {start:g} s to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("the window reaches outside the run")
    return (np.interp(stop, time, integral) - np.interp(start, time, integral)) / (stop - start)


def efficiency(time, energy_out, energy_in, start, stop):
    """Load energy over supply energy in the window, from their running integrals."""
    power_in = rate(time, energy_in, start, stop)
    if power_in <= 0:
        raise MeasurementError(f"supply power {power_in:g} W is not positive")
    return rate(time, energy_out, start, stop) / power_in


def sliding_average(time, value, width):
    """Average over the window of given width that ends at each sample."""
    grid = np.arange(time[0], time[-1], width / 50)
    samples = np.interp(grid, time, value)
    steps = 50
    cumulative = np.concatenate(([0.0], np.cumsum(samples)))
    averaged = (cumulative[steps:] - cumulative[:-steps]) / steps
    return grid[steps - 1:], averaged


def settling_time(time, vout, enable_time, final, band=0.02, width=1e-6):
    """Time from enable until the windowed output stays within band of final."""
    grid, averaged = sliding_average(time, vout, width)
    outside = np.nonzero(np.abs(averaged - final) > band * abs(final))[0]
    if len(outside) == 0:
        return max(grid[0] - enable_time, 0.0)
    last = outside[-1]
    if last == len(grid) - 1:
        raise MeasurementError(
            f"the output is still outside {band:.0%} of {final:.4f} V at the end of the run")
    return grid[last + 1] - enable_time


def running_minimum(values, samples):
    """Smallest value over each run of samples consecutive points."""
    if samples <= 1:
        return values
    if len(values) < samples:
        return np.array([np.min(values)])
    windows = np.lib.stride_tricks.sliding_window_view(values, samples)
    return windows.min(axis=1)


def sustained_peak(time, value, duration):
    """Largest level that a signal holds for at least duration."""
    step = np.min(np.diff(time))
    grid = np.arange(time[0], time[-1], min(step * 4, duration / 4))
    samples = np.interp(grid, time, value)
    count = int(np.ceil(duration / (grid[1] - grid[0]))) + 1
    return float(np.max(running_minimum(samples, count)))


def level_at_rising(time, trigger, threshold, value, start, stop):
    """Values of a signal where trigger rises through threshold inside the window."""
    edges = rising_edges(time, trigger, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) == 0:
        raise MeasurementError("the trigger never rises inside the window")
    return np.interp(edges, time, value)


def swing(time, value, start, stop, duration=1e-9):
    """Difference of the levels that a signal holds for duration, high and low."""
    inside = (time >= start) & (time <= stop)
    high = sustained_peak(time[inside], value[inside], duration)
    low = -sustained_peak(time[inside], -value[inside], duration)
    return high - low
