import numpy as np

from . import MeasurementError


def crossings(time, values, level, edge="rising", hysteresis=0.0):
    """Interpolated times at which values cross level on the given edge.

    With hysteresis h, a rising crossing counts only after the signal has been below
    level - h since the last one counted (falling edges likewise), so ringing near the
    threshold gives one edge.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if edge not in ("rising", "falling"):
        raise MeasurementError(f"edge must be 'rising' or 'falling', not '{edge}'")
    if time.shape != values.shape or time.ndim != 1:
        raise MeasurementError("time and values must be 1-D arrays of one length")

    sign = 1.0 if edge == "rising" else -1.0
    offset = sign * (values - level)
    candidates = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    armed_at = np.nonzero(offset < -hysteresis)[0] if hysteresis > 0 else None

    times = []
    last = -1
    for index in candidates:
        if armed_at is not None:
            position = np.searchsorted(armed_at, last + 1)
            if position >= len(armed_at) or armed_at[position] > index:
                continue
        fraction = -offset[index] / (offset[index + 1] - offset[index])
        times.append(time[index] + fraction * (time[index + 1] - time[index]))
        last = index
    return np.array(times)


def period(edges):
    if len(edges) < 2:
        raise MeasurementError(f"{len(edges)} edges, need two for a period")
    return float(np.median(np.diff(edges)))


def duty_cycle(time, values, level, hysteresis=0.0):
    """High time over period, averaged over the whole periods between the first and last rising edges."""
    rising = crossings(time, values, level, "rising", hysteresis)
    falling = crossings(time, values, level, "falling", hysteresis)
    if len(rising) < 2:
        raise MeasurementError(f"{len(rising)} rising edges, need two for a duty cycle")
    high = 0.0
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} falling edges in the period starting at {start:g} s")
        high += inside[0] - start
    return high / (rising[-1] - rising[0])


def edge_delays(time, reference, signal, level, reference_edge="rising", signal_edge="rising",
                hysteresis=0.0):
    """Delay from each reference edge to the first signal edge that follows it."""
    starts = crossings(time, reference, level, reference_edge, hysteresis)
    stops = crossings(time, signal, level, signal_edge, hysteresis)
    delays = []
    for start in starts:
        later = stops[stops >= start]
        if len(later):
            delays.append(later[0] - start)
    if not delays:
        raise MeasurementError("no signal edge follows any reference edge")
    return np.array(delays)
