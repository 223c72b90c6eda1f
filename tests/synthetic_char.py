#!/usr/bin/env python3
import argparse
import json
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.record import DAC_CODES, DCA_CODES, SLICERS  # noqa: E402

UI = 500e-12
DT = 1e-12
PULSE_LENGTH = 24e-9
LAUNCHED = 0.3          # +3 symbol into a matched load, V differential
CTLE_GAIN = 1.0
CTLE_ZERO_HZ = 400e6
CTLE_POLES_HZ = (1.6e9, 4.5e9)
SATURATION_V = 0.65     # tanh knee at the CTLE output
DAC_LSB_V = 2.97e-3
DAC_OFFSET_V = 0.4e-3
DECISION_DELAY_S = 30e-12
CLOCK = {"dca_code": 32, "period_s": 1e-9, "ck1g_pin_s": 1.028e-9, "ph0_delay_s": 0.704e-9,
         "retimer_delay_s": 0.612e-9, "ck250_data_delay_s": 0.054e-9}


# PIECES OF A RECORD

def duty_curve(centre=50.1, step=0.31, bow=-0.0008):
    offset = np.arange(DCA_CODES) - 32
    return centre + step * offset + bow * offset ** 2


def linear_dac(lsb=DAC_LSB_V, offset=DAC_OFFSET_V):
    return (np.arange(DAC_CODES) - 128) * lsb + offset


def tanh_transfer(gain, saturation=SATURATION_V, reach=0.7, points=141):
    """Static transfer from the open-circuit level, small-signal gain `gain`, tanh compression."""
    level = np.linspace(-reach, reach, points)
    return level, saturation * np.tanh(gain * level / saturation)


def linear_transfer(gain=0.4, reach=0.7, points=41):
    level = np.linspace(-reach, reach, points)
    return level, gain * level


def record(pulse, transfer=None, dt=DT, launch=0.0, dac=None, decision_delay=DECISION_DELAY_S,
           duty=None, clock=None, corner="synthetic"):
    """A char.json object around the pulse given (+3 symbol, V), with typical defaults elsewhere."""
    transfer_input, transfer_output = transfer if transfer is not None else linear_transfer()
    dac = dac if dac is not None else {slicer: linear_dac() for slicer in SLICERS}
    duty = duty if duty is not None else duty_curve()
    clock = dict(CLOCK, **(clock or {}))
    if "ph180_delay_s" not in clock:
        clock["ph180_delay_s"] = clock["ph0_delay_s"] + duty[clock["dca_code"]] / 100 * clock["period_s"]
    delays = decision_delay if isinstance(decision_delay, dict) else {slicer: decision_delay for slicer in SLICERS}
    return {
        "corner": corner, "vdd": 1.8, "temp": 27, "source": "synthetic, tests/synthetic_char.py",
        "ui_s": UI,
        "pulse": {"dt_s": dt, "response_v": [float(value) for value in pulse], "symbol": 3, "launch_s": launch},
        "ctle_transfer": {"input_v": [float(value) for value in transfer_input],
                          "output_v": [float(value) for value in transfer_output]},
        "dac": {slicer: {"codes": list(range(DAC_CODES)), "threshold_v": [float(value) for value in dac[slicer]],
                          "measured_codes": list(range(DAC_CODES)), "pin_spread_codes": 0}
                for slicer in SLICERS},
        "slicer": {slicer: {"decision_delay_s": delays[slicer]} for slicer in SLICERS},
        "clock": clock,
        "dca": {"codes": list(range(DCA_CODES)), "duty_pct": [float(value) for value in duty]},
        "cpu_s": {},
    }


def triangle_pulse(peak_time, height, half_width=UI, tail=None, length=12e-9):
    """A triangle of the given height and half-width, plus optional (delay, height) triangles after it."""
    time = np.arange(int(round(length / DT)) + 1) * DT
    pulse = height * np.clip(1 - np.abs(time - peak_time) / half_width, 0, None)
    for delay, extra in tail or ():
        pulse += extra * np.clip(1 - np.abs(time - peak_time - delay) / half_width, 0, None)
    return pulse


# CHANNEL AND CTLE

def ctle(f):
    s = 1j * f
    return CTLE_GAIN * (1 + s / CTLE_ZERO_HZ) / ((1 + s / CTLE_POLES_HZ[0]) * (1 + s / CTLE_POLES_HZ[1]))


def channel_pulse():
    """Linear +3 pulse at the CTLE output through the project's channel, and the DC gain from the open-circuit level."""
    from model import channel

    params = channel.load_parameters(channel.DEFAULT_PARAMETERS)
    scale = channel.length_scale(params)
    start = 1e-9
    time, voltage = channel.pulse_response(lambda f: channel.sdd21(f, params, scale) * ctle(f),
                                           launched=LAUNCHED, ui=UI, start=start, window=32e-9, step=DT)
    keep = (time >= start - DT / 2) & (time <= start + PULSE_LENGTH + DT / 2)
    dc_gain = abs(channel.sdd21([1e3], params, scale)[0]) * CTLE_GAIN / 2
    return voltage[keep], dc_gain


def typical_record(corner="synthetic"):
    linear, gain = channel_pulse()
    transfer_input, transfer_output = tanh_transfer(gain)
    pulse = SATURATION_V * np.tanh(linear / SATURATION_V)
    return record(pulse, (transfer_input, transfer_output), corner=corner)


# IDEAL TRAINING

def ideal_codes(table_dir):
    """codes.txt that a perfect RUN rule would reach on the model's samples: midpoints, no offsets."""
    from model.tables import read_tables

    tables = read_tables(table_dir)
    lsb = DAC_LSB_V * 1e3
    offset = DAC_OFFSET_V * 1e3
    codes = {"dca_code": CLOCK["dca_code"], "state": 5, "cause": 0}
    for parity, side in ((0, "e"), (1, "o")):
        samples = tables["samples"][parity::2]
        levels = tables["levels"][parity::2]
        means = {level: samples[levels == level].mean() for level in (-3, -1, 1, 3)}
        for name, (below, above) in (("up", (1, 3)), ("mid", (-1, 1)), ("lo", (-3, -1))):
            middle = (means[below] + means[above]) / 2
            codes[f"thr_{side}_{name}_code"] = 128 + int(round((middle - offset) / lsb))
        if side == "e":
            codes["thr_e_err_code"] = 128 + int(round((means[3] - offset) / lsb))
            for index, level in enumerate((-3, -1, 1, 3)):
                codes[f"level_{index}"] = 128 + int(round((means[level] - offset) / lsb))
    for slicer in SLICERS:
        codes[f"trim_{slicer}"] = 128
    return codes


def write_codes(path, codes):
    with open(path, "w") as handle:
        for name, value in codes.items():
            handle.write(f"{name} {value}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes a synthetic char.json (and, after `python3 -m model "
                                                 "tables`, an ideally trained codes.txt).")
    parser.add_argument("--out", required=True, help="folder for char.json")
    parser.add_argument("--codes", action="store_true", help="write codes.txt from the tables in --out instead")
    arguments = parser.parse_args(argv)
    os.makedirs(arguments.out, exist_ok=True)
    if arguments.codes:
        write_codes(os.path.join(arguments.out, "codes.txt"),
                    ideal_codes(arguments.out))
        return 0
    with open(os.path.join(arguments.out, "char.json"), "w") as handle:
        json.dump(typical_record(), handle)
    return 0


if __name__ == "__main__":
    sys.exit(main())
