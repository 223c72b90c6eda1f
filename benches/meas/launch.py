import argparse
import sys

import numpy as np

from . import MeasurementError
from .cli import print_figures
from .timing import crossings
from .wave import read_wrdata


def pulse_response(wave, pulse_start):
    """Differential slicer input less its value just before the pulse could arrive."""
    differential = wave["ctle_p"] - wave["ctle_n"]
    quiet = (wave.time > pulse_start - 1e-9) & (wave.time <= pulse_start)
    if np.count_nonzero(quiet) < 2:
        raise MeasurementError("no samples in the nanosecond before the pulse")
    return differential - np.mean(differential[quiet])


def cursors(time, response, instant, ui, before=2, after=12):
    """Samples of the pulse response at instant + k UI for k in [-before, after]."""
    offsets = np.arange(-before, after + 1)
    instants = instant + offsets * ui
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError("the pulse run is too short for the cursors asked for")
    return offsets, np.interp(instants, time, response)


def best_instant(time, response, ui, step=2e-12):
    """Sampling instant that maximises the PAM4 peak-distortion eye, h0 - 3 sum|hk|.

    Levels -3, -1, +1, +3 leave 2 h0 between neighbours, and the worst data around
    the cursor takes 3 sum|hk| from each side.
    """
    peak = time[np.argmax(response)]
    best = None
    for instant in np.arange(peak - ui / 2, peak + ui / 2, step):
        offsets, values = cursors(time, response, instant, ui)
        main = values[offsets == 0][0]
        residual = np.sum(np.abs(values[offsets != 0]))
        opening = main - 3 * residual
        if best is None or opening > best[0]:
            best = (opening, instant, main, residual)
    opening, instant, main, residual = best
    if main <= 0:
        raise MeasurementError("the pulse response has no positive main cursor")
    return instant, main, residual / main, opening


def launch_delay(wave, pulse_start, ui, vdd, period=1e-9):
    """Launch delay that puts every ph0 rising edge on the best sampling instant."""
    response = pulse_response(wave, pulse_start)
    instant, main, isi, opening = best_instant(wave.time, response, ui)
    edges = crossings(wave.time, wave["ph0"], vdd / 2, "rising", 0.1 * vdd)
    settled = edges[edges > wave.time[-1] - 6e-9]
    if len(settled) < 3:
        raise MeasurementError(f"{len(settled)} ph0 edges in the last 6 ns, need three")
    phases = np.unwrap(np.mod(settled, period) * 2 * np.pi / period) * period / (2 * np.pi)
    spread = np.ptp(phases)
    if spread > 25e-12:
        raise MeasurementError(f"ph0 phase moves by {spread * 1e12:.1f} ps in the last 6 ns")
    edge_phase = float(np.mod(np.median(phases), period))
    delay = float(np.mod(edge_phase - (instant - pulse_start), period))
    return {
        "launch_delay_ns": delay * 1e9,
        "pulse_h0_mv": main * 1e3,
        "pulse_isi_ratio": isi,
        "pulse_opening_mv": opening * 1e3,
        "sampling_instant_ns": (instant - pulse_start) * 1e9,
        "ph0_phase_ns": edge_phase * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Launch delay of the PRBS run from the lane's pulse run.")
    parser.add_argument("--wave", required=True)
    parser.add_argument("--pulse-start", type=float, required=True)
    parser.add_argument("--ui", type=float, default=500e-12)
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)

    def compute():
        wave = read_wrdata(args.wave, required=["ctle_p", "ctle_n", "ph0"], min_rows=100)
        return launch_delay(wave, args.pulse_start, args.ui, args.vdd)

    return print_figures("launch", compute)


if __name__ == "__main__":
    sys.exit(main())
