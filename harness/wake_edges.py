"""Edges of data between enable and the first window, where data must stay low."""

import numpy as np

from .measure import MeasurementError, crossings


def edges_between(time, data, threshold, start, stop):
    """Rising and falling crossings of threshold by data in [start, stop), and whether data is above it at start."""
    if not stop > start:
        raise MeasurementError("the span must end after it starts")
    time = np.asarray(time, dtype=float)
    data = np.asarray(data, dtype=float)
    if time.ndim != 1 or len(time) < 2 or time[0] > start or time[-1] < stop:
        raise MeasurementError("the simulated time does not cover the span")
    found = np.concatenate([crossings(time, data, threshold), crossings(time, data, threshold, rising=False)])
    count = int(np.count_nonzero((found >= start) & (found < stop)))
    high_at_start = bool(np.interp(start, time, data) >= threshold)
    return count, high_at_start


def wake_edges(time, data, threshold, enable_s, first_window_s):
    """Edges of data from enable to the first window. Data already high at enable counts as one edge."""
    count, high = edges_between(time, data, threshold, enable_s, first_window_s)
    return count + int(high)
