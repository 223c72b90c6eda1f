import argparse
import math
import re
import sys

import numpy as np

from . import MeasurementError
from .cli import print_figures

SLICERS = ("e_up", "e_mid", "e_lo", "e_err", "o_up", "o_mid", "o_lo")
ERROR_SLICER = SLICERS.index("e_err")

# Data slicers set by the RUN rule at +-160 mV, with the error slicer's levels around them
OUTER_TARGETS_MV = {"e_up": 160.0, "o_up": 160.0, "e_lo": -160.0, "o_lo": -160.0}
LEVELS_MV = {160.0: (80.0, 240.0), -160.0: (-240.0, -80.0)}

# Codes over which the LSB is fitted
MID_LOW, MID_HIGH = 64, 192

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^(point|repeat)\s+(\d+)\s+(\d+)((?:\s+\S+){{{len(SLICERS)}}})\s*$")


def read_log(text):
    """Returns ({seed: {code: 7 refp-refn values}}, repeat {code: values}, repeat seed)."""
    samples = {}
    repeat = {}
    repeat_seed = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(("point", "repeat")):
            continue
        match = LINE.match(line)
        if not match:
            raise MeasurementError(f"line {number} is not a DAC point: {line!r}")
        tag, seed, code, fields = match.group(1), int(match.group(2)), int(match.group(3)), match.group(4).split()
        if not all(re.fullmatch(NUMBER, field) for field in fields):
            raise MeasurementError(f"line {number} has a value that is not a number: {line!r}")
        values = [float(field) for field in fields]
        if tag == "repeat":
            if repeat_seed is not None and seed != repeat_seed:
                raise MeasurementError(f"line {number}: a second repeated seed {seed}")
            repeat_seed = seed
            target = repeat
        else:
            target = samples.setdefault(seed, {})
        if code in target:
            raise MeasurementError(f"line {number}: code {code} twice for seed {seed}")
        target[code] = values
    return samples, repeat, repeat_seed


def check_samples(samples, repeat, repeat_seed, expected):
    if len(samples) != expected:
        raise MeasurementError(f"{len(samples)} samples in the log, {expected} expected")
    codes = sorted(next(iter(samples.values())))
    for seed, points in samples.items():
        if sorted(points) != codes:
            raise MeasurementError(f"seed {seed} has codes {sorted(points)}, not {codes}")
    if sum(MID_LOW <= code <= MID_HIGH for code in codes) < 3:
        raise MeasurementError(f"fewer than three codes between {MID_LOW} and {MID_HIGH}")

    # Seeding: the repeated seed must give exactly its first values, and seeds must differ
    if repeat_seed not in samples:
        raise MeasurementError("no repeated sample, so the seeding is unproven")
    if repeat != samples[repeat_seed]:
        raise MeasurementError(f"seed {repeat_seed} gave different values when repeated")
    seen = {}
    for seed, points in samples.items():
        key = tuple(tuple(points[code]) for code in codes)
        if key in seen:
            raise MeasurementError(f"seeds {seen[key]} and {seed} gave identical values")
        seen[key] = seed
    return codes


def inverse(codes, threshold_mv, target_mv):
    """Code, linearly interpolated, at which a rising transfer reaches target_mv."""
    if np.any(np.diff(threshold_mv) <= 0):
        raise MeasurementError("DAC transfer is not monotonic over the measured codes")
    if not threshold_mv[0] <= target_mv <= threshold_mv[-1]:
        raise MeasurementError(f"{target_mv} mV lies outside the measured DAC range")
    return float(np.interp(target_mv, threshold_mv, codes))


def run_rule_errors(codes, thresholds_mv):
    """Threshold error of each outer data slicer after the RUN rule, in mV.

    thresholds_mv[k] is slicer k's input-referred threshold at each code. The data code is
    (L_k + L_k+1)/2 - tau_error + tau_own, with levels and trims found on the transfers.
    """
    codes = np.asarray(codes, dtype=float)
    error_dac = thresholds_mv[ERROR_SLICER]
    tau_error = inverse(codes, error_dac, 0.0)
    errors = {}
    for name, target in OUTER_TARGETS_MV.items():
        own = thresholds_mv[SLICERS.index(name)]
        low, high = (inverse(codes, error_dac, level) for level in LEVELS_MV[target])
        code = (low + high) / 2 - tau_error + inverse(codes, own, 0.0)
        errors[name] = float(np.interp(code, codes, own)) - target
    return errors


def worst(values):
    """Largest magnitude among values."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to take the worst of")
    return max(abs(value) for value in values)


def analyse(text, gain, expected_samples):
    if not gain > 0:
        raise MeasurementError(f"threshold-pair gain must be positive, not {gain}")
    samples, repeat, repeat_seed = read_log(text)
    if not samples:
        raise MeasurementError("no DAC points in the log")
    codes = check_samples(samples, repeat, repeat_seed, expected_samples)
    mid = [code for code in codes if MID_LOW <= code <= MID_HIGH]

    lsbs = []
    errors = []
    for seed in sorted(samples):
        points = samples[seed]
        thresholds = 1e3 * gain * np.array([points[code] for code in codes]).T
        fitted = 1e3 * gain * np.array([points[code] for code in mid]).T
        lsbs.append([np.polyfit(mid, row, 1)[0] for row in fitted])
        errors.extend(run_rule_errors(codes, thresholds).values())
    lsbs = np.array(lsbs)
    if np.any(lsbs <= 0):
        raise MeasurementError("a DAC has a falling transfer")

    # Spread between the seven DACs of one part, pooled over the parts
    spread = math.sqrt(np.mean(np.var(lsbs, axis=1, ddof=1)))
    errors = np.array(errors)
    return {
        "samples": len(samples),
        "lsb_mv": float(np.mean(lsbs)),
        "sigma_lsb_pct": 100 * spread / float(np.mean(lsbs)),
        "sigma_threshold_error_mv": float(np.sqrt(np.mean(errors ** 2))),
        "worst_threshold_error_mv": worst(errors),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="LSB spread of the seven threshold DACs and the RUN rule's error.")
    parser.add_argument("--log", required=True, help="ngspice log of benches/dac_mc.sp")
    parser.add_argument("--gain", type=float, required=True, help="slicer threshold over refp - refn")
    parser.add_argument("--samples", type=int, required=True, help="number of seeds the deck ran")
    args = parser.parse_args(argv)

    def compute():
        try:
            with open(args.log) as handle:
                text = handle.read()
        except OSError as error:
            raise MeasurementError(f"cannot read {args.log}: {error}") from error
        return analyse(text, args.gain, args.samples)

    return print_figures("dac_mc", compute)


if __name__ == "__main__":
    sys.exit(main())
