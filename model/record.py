import json
import math
import os

import numpy as np

from . import ModelError

SLICERS = ("e_up", "e_mid", "e_lo", "e_err", "o_up", "o_mid", "o_lo")
DATA_SLICERS = {"even": ("e_up", "e_mid", "e_lo"), "odd": ("o_up", "o_mid", "o_lo")}
DAC_CODES = 256
DCA_CODES = 64
CLOCK_FIELDS = ("period_s", "ck1g_pin_s", "ph0_delay_s", "ph180_delay_s", "retimer_delay_s",
                "ck250_data_delay_s")
MIN_PULSE_S = 12e-9
MIN_TRANSFER_POINTS = 41
MIN_TRANSFER_REACH_V = 0.45


class Characterisation:
    """One corner's char.json, checked and converted to arrays (SI units)."""

    def __init__(self, corner, source, ui, pulse_time, pulse, transfer_input, transfer_output,
                 dac, decision_delay, clock, dca_code, duty, measured_codes, pin_spread):
        self.corner = corner
        self.source = source
        self.ui = ui
        self.pulse_time = pulse_time          # after the start of the symbol's first edge
        self.pulse = pulse                    # +3 symbol, slicer input
        self.transfer_input = transfer_input  # open-circuit transmitter level
        self.transfer_output = transfer_output
        self.dac = dac                        # slicer -> threshold (V) at codes 0..255
        self.measured_codes = measured_codes  # slicer -> codes whose trip was simulated
        self.pin_spread = pin_spread          # slicer -> codes from a measured code that the table claims
        self.decision_delay = decision_delay  # slicer -> s after its clock's crossing
        self.clock = clock
        self.dca_code = dca_code
        self.duty = duty                      # % at DCA codes 0..63

    @property
    def period(self):
        return self.clock["period_s"]


# FIELD CHECKS

def _field(table, key, where):
    if not isinstance(table, dict):
        raise ModelError(f"{where} is not a JSON object")
    if key not in table:
        raise ModelError(f"{where} has no '{key}'")
    return table[key]


def _number(table, key, where):
    value = _field(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}.{key} must be a finite number, not {value!r}")
    return float(value)


def _integer(table, key, where):
    value = _field(table, key, where)
    if isinstance(value, bool) or not isinstance(value, int):
        raise ModelError(f"{where}.{key} must be an integer, not {value!r}")
    return value


def _array(table, key, where, length=None, min_length=1):
    value = _field(table, key, where)
    if not isinstance(value, list) or any(isinstance(item, bool) for item in value):
        raise ModelError(f"{where}.{key} must be a list of numbers")
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{where}.{key} must be a list of numbers") from None
    if array.ndim != 1:
        raise ModelError(f"{where}.{key} must be a flat list")
    if length is not None and len(array) != length:
        raise ModelError(f"{where}.{key} has {len(array)} values, need {length}")
    if len(array) < min_length:
        raise ModelError(f"{where}.{key} has {len(array)} values, need at least {min_length}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{where}.{key} holds NaN or infinite values")
    return array


def _code_axis(table, key, where, count):
    codes = _array(table, key, where, length=count)
    if not np.array_equal(codes, np.arange(count)):
        raise ModelError(f"{where}.{key} must be 0 to {count - 1} in order")


# READER

def parse_char(record, source="char.json"):
    if not isinstance(record, dict):
        raise ModelError(f"{source}: not a JSON object")

    ui = _number(record, "ui_s", source)
    if not 0 < ui < 1e-6:
        raise ModelError(f"{source}: ui_s = {ui} is not a symbol time")

    # PULSE RESPONSE
    where = f"{source}: pulse"
    pulse_record = _field(record, "pulse", source)
    dt = _number(pulse_record, "dt_s", where)
    if not 0 < dt <= ui / 10:
        raise ModelError(f"{where}.dt_s = {dt} must be positive and at most a tenth of a UI")
    symbol = _number(pulse_record, "symbol", where)
    if symbol != 3:
        raise ModelError(f"{where}.symbol is {symbol:g}, the model needs the +3 pulse")
    launch = _number(pulse_record, "launch_s", where)
    response = _array(pulse_record, "response_v", where)
    if (len(response) - 1) * dt < MIN_PULSE_S - dt / 2:
        raise ModelError(f"{where} covers {(len(response) - 1) * dt * 1e9:.2f} ns, need at least 12 ns")
    if response.max() <= 0:
        raise ModelError(f"{where} has no positive main cursor")
    pulse_time = launch + dt * np.arange(len(response))

    # STATIC TRANSFER
    where = f"{source}: ctle_transfer"
    transfer_record = _field(record, "ctle_transfer", source)
    transfer_input = _array(transfer_record, "input_v", where, min_length=MIN_TRANSFER_POINTS)
    transfer_output = _array(transfer_record, "output_v", where, length=len(transfer_input))
    if np.any(np.diff(transfer_input) <= 0):
        raise ModelError(f"{where}.input_v must rise monotonically")
    if np.any(np.diff(transfer_output) <= 0):
        raise ModelError(f"{where}.output_v must rise with the input, so the transfer can be inverted")
    if transfer_input[0] > -MIN_TRANSFER_REACH_V + 1e-6 or transfer_input[-1] < MIN_TRANSFER_REACH_V - 1e-6:
        raise ModelError(f"{where}.input_v spans {transfer_input[0]:g} to {transfer_input[-1]:g} V, "
                         f"need at least +-{MIN_TRANSFER_REACH_V} V")

    # DACS AND SLICERS
    dac_record = _field(record, "dac", source)
    slicer_record = _field(record, "slicer", source)
    dac = {}
    measured_codes = {}
    pin_spread = {}
    decision_delay = {}
    for slicer in SLICERS:
        where = f"{source}: dac.{slicer}"
        curve = _field(dac_record, slicer, f"{source}: dac")
        _code_axis(curve, "codes", where, DAC_CODES)
        dac[slicer] = _array(curve, "threshold_v", where, length=DAC_CODES)
        measured = _array(curve, "measured_codes", where, min_length=1)
        if np.any((measured < 0) | (measured >= DAC_CODES)) or np.any(measured != np.round(measured)):
            raise ModelError(f"{where}.measured_codes must be codes from 0 to {DAC_CODES - 1}")
        measured_codes[slicer] = measured.astype(int)
        pin_spread[slicer] = _integer(curve, "pin_spread_codes", where)
        if pin_spread[slicer] < 0:
            raise ModelError(f"{where}.pin_spread_codes must not be negative")
        delay = _number(_field(slicer_record, slicer, f"{source}: slicer"), "decision_delay_s",
                        f"{source}: slicer.{slicer}")
        if not 0 <= delay < ui:
            raise ModelError(f"{source}: slicer.{slicer}.decision_delay_s = {delay} is outside 0 to one UI")
        decision_delay[slicer] = delay

    # CLOCK PATH
    where = f"{source}: clock"
    clock_record = _field(record, "clock", source)
    clock = {key: _number(clock_record, key, where) for key in CLOCK_FIELDS}
    dca_code = _integer(clock_record, "dca_code", where)
    if not 0 <= dca_code < DCA_CODES:
        raise ModelError(f"{where}.dca_code = {dca_code} is outside 0 to 63")
    if abs(clock["period_s"] - 2 * ui) > 1e-3 * ui:
        raise ModelError(f"{where}.period_s = {clock['period_s']} is not two symbol times")
    for key in CLOCK_FIELDS[1:]:
        if clock[key] < 0:
            raise ModelError(f"{where}.{key} is negative")

    # DUTY CURVE
    where = f"{source}: dca"
    dca_record = _field(record, "dca", source)
    _code_axis(dca_record, "codes", where, DCA_CODES)
    duty = _array(dca_record, "duty_pct", where, length=DCA_CODES)
    if np.any((duty <= 0) | (duty >= 100)):
        raise ModelError(f"{where}.duty_pct must lie between 0 and 100 %")

    corner = record.get("corner", "unknown")
    return Characterisation(str(corner), str(record.get("source", "unknown")), ui, pulse_time, response,
                            transfer_input, transfer_output, dac, decision_delay, clock, dca_code, duty,
                            measured_codes, pin_spread)


def load_char(path):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    try:
        with open(path) as handle:
            record = json.load(handle)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot be read ({error})") from None
    return parse_char(record, source=path)
