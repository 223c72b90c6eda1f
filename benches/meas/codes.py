import argparse
import sys

from . import MeasurementError
from .cli import print_figures

# DESIGN LEVELS AT THE SLICER INPUT
# Outer and inner PAM4 levels are +-240 and +-80 mV at tt; data thresholds sit midway.
THRESHOLDS_MV = {
    "e_up": 160.0, "e_mid": 0.0, "e_lo": -160.0, "e_err": 240.0,
    "o_up": 160.0, "o_mid": 0.0, "o_lo": -160.0,
}
DAC_LSB_MV = 2.97
DAC_MID_CODE = 128
DCA_NOMINAL_CODE = 32


def dac_code(threshold_mv, lsb_mv=DAC_LSB_MV):
    """Offset-binary code whose ideal threshold is nearest threshold_mv."""
    if lsb_mv <= 0:
        raise MeasurementError(f"DAC LSB must be positive, not {lsb_mv} mV")
    code = DAC_MID_CODE + round(threshold_mv / lsb_mv)
    if not 0 <= code <= 255:
        raise MeasurementError(f"threshold {threshold_mv} mV needs code {code}, outside 0 to 255")
    return code


def nominal_codes(lsb_mv=DAC_LSB_MV):
    codes = {f"thr_{slicer}_code": dac_code(level, lsb_mv) for slicer, level in THRESHOLDS_MV.items()}
    codes["dca_code"] = DCA_NOMINAL_CODE
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Nominal DAC and DCA codes of the lane, before training.")
    parser.add_argument("--lsb-mv", type=float, default=DAC_LSB_MV)
    args = parser.parse_args(argv)
    return print_figures("codes", lambda: nominal_codes(args.lsb_mv))


if __name__ == "__main__":
    sys.exit(main())
