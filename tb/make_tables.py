import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from meas import MeasurementError  # noqa: E402
from meas.prbs import pattern  # noqa: E402
from tables import DAC_CODES, DCA_CODES, SAMPLES, SLICERS, write_tables  # noqa: E402

DAC_MID_CODE = 128
OFFSETS_MV = {"e_up": 3.0, "e_mid": -2.0, "e_lo": 4.0, "e_err": -3.0, "o_up": 2.0, "o_mid": -4.0, "o_lo": 1.0}

# Cursors relative to h0: one precursor and two postcursors, 17 % in all
CURSORS = {-1: 0.03, 0: 1.0, 1: 0.10, 2: 0.04}

# Sign of each DAC's gain error, the error DAC against the outer data DACs, the worst case for RUN
GAIN_SIGNS = {"e_up": 1, "e_mid": -1, "e_lo": 1, "e_err": -1, "o_up": 1, "o_mid": -1, "o_lo": 1}


def duty_curve(step_pct, crossing_code):
    """duty(c) = 50 + step (c - c50), in %."""
    code = np.arange(DCA_CODES)
    return 50.0 + step_pct * (code - crossing_code)


def dac_curves(lsb_mv, lsb_sigma):
    """threshold(s, c) = (1 + sigma p_s) lsb (c - 128), in mV."""
    code = np.arange(DAC_CODES)
    gains = np.array([1.0 + lsb_sigma * GAIN_SIGNS[slicer] for slicer in SLICERS])
    return gains[:, None] * lsb_mv * (code - DAC_MID_CODE)[None, :]


def sampled_levels(outer_mv):
    """v_k = sum_j h_j a_(k-j) over two periods of the PRBS7 PAM4 stream, h0 = outer / 3."""
    symbols = np.tile(pattern(), SAMPLES // len(pattern()))
    h0 = outer_mv / 3.0
    values = np.zeros(SAMPLES)
    for lag, weight in CURSORS.items():
        values += weight * h0 * np.roll(symbols, lag)
    return symbols, values


def parse_offsets(items):
    offsets = dict(OFFSETS_MV)
    for item in items:
        slicer, _, value = item.partition("=")
        if slicer not in offsets:
            raise MeasurementError(f"unknown slicer {slicer!r} in --offset {item}")
        try:
            offsets[slicer] = float(value)
        except ValueError:
            raise MeasurementError(f"--offset {item} has no number") from None
    return [offsets[slicer] for slicer in SLICERS]


def parser():
    parser = argparse.ArgumentParser(description="Synthetic model tables for the logic bench.")
    parser.add_argument("folder")
    parser.add_argument("--outer-mv", type=float, default=240.0, help="mean of the outer level")
    parser.add_argument("--duty-step", type=float, default=0.3, help="duty step per DCA code, %%")
    parser.add_argument("--duty-cross", type=float, default=31.6, help="code where duty is 50 %%")
    parser.add_argument("--duty-at", nargs=2, type=float, metavar=("CODE", "PCT"),
                        help="place the curve through this duty at this code instead")
    parser.add_argument("--lsb-mv", type=float, default=2.97)
    parser.add_argument("--lsb-sigma", type=float, default=0.0, help="relative spread of the DAC LSBs")
    parser.add_argument("--offset", action="append", default=[], metavar="SLICER=MV")
    parser.add_argument("--noise-mv", type=float, default=2.0)
    parser.add_argument("--idle-mv", type=float, default=0.0)
    return parser


def make(args):
    if args.duty_step <= 0 or args.lsb_mv <= 0 or args.noise_mv < 0:
        raise MeasurementError("duty step and LSB must be positive and the noise not negative")
    crossing = args.duty_cross
    if args.duty_at:
        code, duty = args.duty_at
        crossing = code - (duty - 50.0) / args.duty_step
    levels, samples = sampled_levels(args.outer_mv)
    write_tables(args.folder, duty_curve(args.duty_step, crossing), dac_curves(args.lsb_mv, args.lsb_sigma),
                 parse_offsets(args.offset), levels, samples, args.noise_mv, args.idle_mv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        # One folder and its options a line, to save an interpreter start per case
        if argv[:1] == ["--batch"] and len(argv) == 2:
            try:
                lines = Path(argv[1]).read_text().splitlines()
            except OSError as error:
                raise MeasurementError(f"{argv[1]}: {error.strerror}") from None
            for line in lines:
                if line.strip() and not line.lstrip().startswith("#"):
                    make(parser().parse_args(line.split()))
        else:
            make(parser().parse_args(argv))
    except MeasurementError as error:
        print(f"make_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
