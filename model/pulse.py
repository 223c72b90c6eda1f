import numpy as np

from . import ModelError

LEVEL_SCALE = 3.0   # the characterised pulse is a +3 symbol
SLOPE_STEP_V = 0.01


def _extended_interp(x, xp, fp):
    """Piecewise-linear f(x), carried on the end slopes outside the table."""
    x = np.asarray(x, dtype=float)
    y = np.interp(x, xp, fp)
    below = x < xp[0]
    above = x > xp[-1]
    y[below] = fp[0] + (x[below] - xp[0]) * (fp[1] - fp[0]) / (xp[1] - xp[0])
    y[above] = fp[-1] + (x[above] - xp[-1]) * (fp[-1] - fp[-2]) / (xp[-1] - xp[-2])
    return y


class Link:
    """What the equations below need from one corner's record."""

    def __init__(self, char):
        self.char = char
        self.ui = char.ui
        self.time = char.pulse_time
        self.dt = float(char.pulse_time[1] - char.pulse_time[0])
        self.transfer_input = char.transfer_input
        self.transfer_output = char.transfer_output
        self.gain = small_signal_gain(char.transfer_input, char.transfer_output)
        self.rest = float(np.interp(0.0, char.transfer_input, char.transfer_output))
        self.pulse = linearised_pulse(self, char.pulse)

    @property
    def peak_time(self):
        return float(self.time[np.argmax(self.pulse)])


# STATIC COMPRESSION

def small_signal_gain(transfer_input, transfer_output):
    """dT/dx at zero input, by a central difference of +-10 mV."""
    step = np.array([-SLOPE_STEP_V, SLOPE_STEP_V])
    ends = _extended_interp(step, transfer_input, transfer_output)
    gain = (ends[1] - ends[0]) / (2 * SLOPE_STEP_V)
    if gain <= 0:
        raise ModelError("the CTLE's static transfer has no positive gain at zero input")
    return gain


def compress(link, v_linear):
    """v = T(v_lin / g0) - T(0).

    The CTLE's large-signal behaviour is taken as a memoryless curve after the linear
    channel and equaliser: the linear slicer input is referred back to an equivalent
    static input through the small-signal gain g0 and passed through the measured static
    transfer T. Peaking and compression are therefore treated as separable, and the
    compression that a fast edge sees is the one that a DC level of the same size sees.
    """
    return _extended_interp(np.asarray(v_linear, dtype=float) / link.gain,
                            link.transfer_input, link.transfer_output) - link.rest


def expand(link, v):
    """The inverse of compress: v_lin = g0 T^-1(v + T(0))."""
    return link.gain * _extended_interp(np.asarray(v, dtype=float) + link.rest,
                                        link.transfer_output, link.transfer_input)


def linearised_pulse(link, response):
    """p_lin = expand(p), so that one isolated +3 symbol reproduces the measured pulse."""
    return expand(link, response)


# PULSE SUPERPOSITION

def pulse_at(link, tau):
    """p_lin(tau), zero outside the characterised record."""
    return np.interp(tau, link.time, link.pulse, left=0.0, right=0.0)


def cursor_offsets(link, tau):
    """Cursor indices j for which tau + j UI falls inside the record, for every tau given."""
    tau = np.atleast_1d(np.asarray(tau, dtype=float))
    first = int(np.floor((link.time[0] - tau.max()) / link.ui))
    last = int(np.ceil((link.time[-1] - tau.min()) / link.ui))
    return np.arange(first, last + 1)


def cursors(link, tau, offsets=None):
    """h_j(tau) = p_lin(tau + j UI), where tau is the time after the decided symbol's launch."""
    if offsets is None:
        offsets = cursor_offsets(link, tau)
    tau = np.asarray(tau, dtype=float)
    return offsets, pulse_at(link, tau[..., np.newaxis] + offsets * link.ui)


def periodic_samples(link, levels, tau):
    """Slicer input of symbol k of a periodic stream, sampled tau after its launch.

    v_k = T_n( sum_j (a_(k-j) / 3) h_j(tau) ), the sum wrapping round the period.
    tau holds one instant per symbol (a scalar applies to all).
    """
    levels = np.asarray(levels, dtype=float)
    count = len(levels)
    tau = np.broadcast_to(np.asarray(tau, dtype=float), (count,))
    offsets, values = cursors(link, tau)
    history = levels[(np.arange(count)[:, np.newaxis] - offsets) % count] / LEVEL_SCALE
    return compress(link, np.sum(history * values, axis=1))


def stream_samples(link, levels, launch, indices, offsets_s):
    """Slicer input of a finite stream, symbol n launched at launch[n], idle (level 0) outside it.

    v = T_n( sum_n (a_n / 3) p_lin(t - launch_n) ) at t = launch[k] + offset for each (k, offset).
    """
    levels = np.asarray(levels, dtype=float)
    launch = np.asarray(launch, dtype=float)
    indices = np.asarray(indices, dtype=int)
    instants = launch[indices] + np.asarray(offsets_s, dtype=float)
    span = link.time[-1] - link.time[0]
    values = np.empty(len(instants))
    for position, instant in enumerate(instants):
        after = instant - launch
        near = (after >= link.time[0]) & (after <= link.time[0] + span)
        values[position] = np.sum(levels[near] / LEVEL_SCALE * pulse_at(link, after[near]))
    return compress(link, values)
