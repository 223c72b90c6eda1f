import numpy as np

from . import MeasurementError

BIT_RATE = 4e9


def mean_power(time, current, vdd, start, stop):
    """Mean of vdd * current over start..stop, trapezoidal, with the ends interpolated."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"interval {start:g} to {stop:g} s is not inside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return vdd * charge / (stop - start)


def energy_per_bit(time, current, vdd, edges, bit_rate=BIT_RATE):
    """pJ/bit from the supply over the whole clock periods between the first and last edge."""
    if len(edges) < 2:
        raise MeasurementError(f"{len(edges)} clock edges, need two for a whole period")
    power = mean_power(time, current, vdd, edges[0], edges[-1])
    if power <= 0:
        raise MeasurementError(
            f"mean supply power is {power * 1e3:.3f} mW; ivdd must be the current the supply delivers (positive)")
    return power / bit_rate * 1e12
