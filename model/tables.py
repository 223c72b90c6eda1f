import os

import numpy as np

from . import ModelError
from .record import DAC_CODES, DCA_CODES, SLICERS

SAMPLE_COUNT = 254
PARAMETERS = ("noise_mv", "idle_mv")
TABLE_FILES = ("duty.txt", "dac.txt", "offset.txt", "samples.txt", "params.txt")
CODE_KEYS = ([f"thr_{slicer}_code" for slicer in SLICERS] + ["dca_code", "state", "cause"]
             + [f"trim_{slicer}" for slicer in SLICERS] + [f"level_{index}" for index in range(4)])


# WRITER

def _write(path, origin, header, rows):
    with open(path, "w") as handle:
        handle.write(f"# {origin}\n# {header}\n")
        for row in rows:
            handle.write(" ".join(row) + "\n")


def write_tables(directory, char, levels, samples_v, noise_mv, idle_mv=0.0):
    """The five model tables of one corner. Offsets are zero because the lane has no mismatch."""
    if len(levels) != SAMPLE_COUNT or len(samples_v) != SAMPLE_COUNT:
        raise ModelError(f"samples.txt needs {SAMPLE_COUNT} samples, got {len(samples_v)}")
    origin = f"python3 -m model tables, corner {char.corner}, source {char.source}"
    try:
        os.makedirs(directory, exist_ok=True)
        _write(os.path.join(directory, "duty.txt"), origin, "code duty_pct",
               ([f"{code}", f"{duty:.4f}"] for code, duty in enumerate(char.duty)))
        _write(os.path.join(directory, "dac.txt"), origin, "slicer code threshold_mv",
               ([slicer, f"{code}", f"{char.dac[slicer][code] * 1e3:.4f}"]
                for slicer in SLICERS for code in range(DAC_CODES)))
        _write(os.path.join(directory, "offset.txt"), origin, "slicer offset_mv",
               ([slicer, "0.0000"] for slicer in SLICERS))
        _write(os.path.join(directory, "samples.txt"), origin, "symbol level value_mv",
               ([f"{symbol}", f"{int(level)}", f"{value * 1e3:.4f}"]
                for symbol, (level, value) in enumerate(zip(levels, samples_v))))
        _write(os.path.join(directory, "params.txt"), origin, "name value",
               [["noise_mv", f"{noise_mv:.4f}"], ["idle_mv", f"{idle_mv:.4f}"]])
    except OSError as error:
        raise ModelError(f"{directory}: tables cannot be written ({error.strerror})") from None


# READERS

def read_rows(path, kinds):
    """Records of a plain table, one a line, each field converted by its kind; '#' lines skipped."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    rows = []
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot be read ({error})") from None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != len(kinds):
            raise ModelError(f"{path}: line {number} has {len(fields)} fields, need {len(kinds)}")
        try:
            row = [kind(field) for kind, field in zip(kinds, fields)]
        except ValueError:
            raise ModelError(f"{path}: line {number} is garbled ({line.strip()})") from None
        if any(isinstance(value, float) and not np.isfinite(value) for value in row):
            raise ModelError(f"{path}: line {number} holds NaN or infinite values")
        rows.append(row)
    if not rows:
        raise ModelError(f"{path}: no records")
    return rows


def slicer_index(name):
    if name not in SLICERS:
        raise ValueError(f"unknown slicer {name}")
    return SLICERS.index(name)


def _indexed(path, rows, count, what):
    keys = [row[0] for row in rows]
    if sorted(keys) != list(range(count)):
        raise ModelError(f"{path}: needs {what} 0 to {count - 1} once each")
    return np.array([value for _, value in sorted(rows)])


def read_tables(directory):
    """The five tables as arrays: duty (64), dac (7 x 256, mV), offset (7), samples and params."""
    path = os.path.join(directory, "duty.txt")
    duty = _indexed(path, read_rows(path, (int, float)), DCA_CODES, "codes")

    path = os.path.join(directory, "dac.txt")
    rows = read_rows(path, (slicer_index, int, float))
    if sorted((slicer, code) for slicer, code, _ in rows) != [(s, c) for s in range(len(SLICERS))
                                                             for c in range(DAC_CODES)]:
        raise ModelError(f"{path}: needs every code 0 to 255 of the seven slicers once each")
    dac = np.zeros((len(SLICERS), DAC_CODES))
    for slicer, code, threshold in rows:
        dac[slicer, code] = threshold

    path = os.path.join(directory, "offset.txt")
    offset = _indexed(path, read_rows(path, (slicer_index, float)), len(SLICERS), "slicers")

    path = os.path.join(directory, "samples.txt")
    rows = read_rows(path, (int, int, float))
    if [row[0] for row in rows] != list(range(SAMPLE_COUNT)):
        raise ModelError(f"{path}: needs symbols 0 to {SAMPLE_COUNT - 1} in order")
    levels = np.array([row[1] for row in rows])
    if not set(levels) <= {-3, -1, 1, 3}:
        raise ModelError(f"{path}: levels other than -3, -1, +1, +3")
    samples = np.array([row[2] for row in rows])

    path = os.path.join(directory, "params.txt")
    params = dict(read_rows(path, (str, float)))
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return {"duty": duty, "dac": dac, "offset": offset, "levels": levels, "samples": samples, "params": params}


def read_codes(path):
    """codes.txt of the logic bench: integer codes checked against their ranges, state and cause as read."""
    rows = read_rows(path, (str, str))
    codes = {}
    for name, value in rows:
        if name in codes:
            raise ModelError(f"{path}: {name} appears twice")
        codes[name] = value
    missing = [key for key in CODE_KEYS if key not in codes]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    for key in CODE_KEYS:
        if key in ("state", "cause"):
            continue
        top = DCA_CODES - 1 if key == "dca_code" else DAC_CODES - 1
        try:
            code = int(codes[key])
        except ValueError:
            raise ModelError(f"{path}: {key} = {codes[key]} is not an integer") from None
        if not 0 <= code <= top:
            raise ModelError(f"{path}: {key} = {code} is outside 0 to {top}")
        codes[key] = code
    return codes


# TRAINED THRESHOLDS

def trained_thresholds(char, codes, offsets_v=None):
    """Threshold (V) of every slicer at its trained code: dac_s(code_s) + offset_s."""
    offsets_v = offsets_v or {}
    return {slicer: float(char.dac[slicer][codes[f"thr_{slicer}_code"]]) + offsets_v.get(slicer, 0.0)
            for slicer in SLICERS}


def dac_lsb(char, slicer):
    """Mean step of a DAC over its 256 codes (V)."""
    return float((char.dac[slicer][-1] - char.dac[slicer][0]) / (DAC_CODES - 1))


def dac_reach(char):
    """Smallest |threshold| that any DAC reaches at code 0 or code 255 (V)."""
    return float(min(min(abs(char.dac[slicer][0]), abs(char.dac[slicer][-1])) for slicer in SLICERS))
