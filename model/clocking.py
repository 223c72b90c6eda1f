import numpy as np

from . import ModelError
from .record import DATA_SLICERS, DCA_CODES


def duty_at(char, code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < DCA_CODES:
        raise ModelError(f"DCA code {code!r} is outside 0 to {DCA_CODES - 1}")
    return float(char.duty[code])


def phase_decision_delay(char, phase):
    """Mean decision delay of the phase's three data slicers (equal in a lane without mismatch)."""
    return float(np.mean([char.decision_delay[slicer] for slicer in DATA_SLICERS[phase]]))


def decision_instant(char, code, phase, cycle=0):
    """Decision instant of cycle m after the CK1G source starts.

    phi0:   t = ck1g_pin + ph0_delay + d_e + m T
    phi180: t = ck1g_pin + ph0_delay + duty(code)/100 T + d_o + m T

    The phi180 edge is placed from the phi0 edge by the rising-edge spacing of the DCA
    curve at the code in use, and ph0_delay is taken at the record's own code.
    """
    period = char.period
    start = char.clock["ck1g_pin_s"] + char.clock["ph0_delay_s"] + cycle * period
    if phase == "even":
        return start + phase_decision_delay(char, "even")
    if phase == "odd":
        return start + duty_at(char, code) / 100 * period + phase_decision_delay(char, "odd")
    raise ModelError(f"phase must be 'even' or 'odd', not {phase!r}")


def odd_phase(char, code, even_phase):
    """Odd symbols' sampling phase: the odd instant less the launch of the symbol after the even one."""
    spacing = decision_instant(char, code, "odd") - decision_instant(char, code, "even")
    return even_phase + spacing - char.ui


def spacing_mismatch(char):
    """ph180_delay - ph0_delay against duty(code) T at the record's code, in s."""
    measured = char.clock["ph180_delay_s"] - char.clock["ph0_delay_s"]
    return measured - duty_at(char, char.dca_code) / 100 * char.period


# LAUNCH DELAY

def launch_delay(first_instant, phase, period=1e-9):
    """L = (t_first - tau) mod T: symbol 0 launched at L is decided tau after its launch."""
    return float(np.mod(first_instant - phase, period))


def phase_of_launch(first_instant, delay, period=1e-9, near=0.0):
    """The sampling phase that launch delay L gives, taken in the period nearest `near`."""
    phase = first_instant - delay
    return float(phase + period * np.round((near - phase) / period))
