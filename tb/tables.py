from pathlib import Path

import numpy as np

from meas import MeasurementError

SLICERS = ("e_up", "e_mid", "e_lo", "e_err", "o_up", "o_mid", "o_lo")
DAC_CODES = 256
DCA_CODES = 64
SAMPLES = 254
STATES = ("DCC", "WAIT_IDLE", "TRIM", "WAIT_DATA", "LEVELS", "RUN", "ERROR", "IDLE")

# Limits of each codes.txt entry, inclusive
CODE_LIMITS = {f"thr_{slicer}_code": (0, 255) for slicer in SLICERS}
CODE_LIMITS.update({f"trim_{slicer}": (0, 255) for slicer in SLICERS})
CODE_LIMITS.update({f"level_{index}": (0, 255) for index in range(4)})
CODE_LIMITS.update({"dca_code": (0, 63), "state": (0, 7), "cause": (0, 9)})

TRACE_COLUMNS = ("time_ns", "state", "dca_code") + tuple(f"thr_{slicer}" for slicer in SLICERS)


def records(path, fields):
    """Rows of a format B file as lists of strings, comment and blank lines left out."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        row = line.split()
        if len(row) != fields:
            raise MeasurementError(f"{path}: line {number} has {len(row)} fields, need {fields}")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path}: no records")
    return rows


def read_codes(path):
    """codes.txt as a dict of integers, every required entry present and inside its range."""
    codes = {}
    for name, value in records(path, 2):
        try:
            number = int(value)
        except ValueError:
            raise MeasurementError(f"{path}: {name} = {value!r} is not an integer") from None
        if name in codes:
            raise MeasurementError(f"{path}: {name} given twice")
        codes[name] = number
    for name, (low, high) in CODE_LIMITS.items():
        if name not in codes:
            raise MeasurementError(f"{path}: no {name}")
        if not low <= codes[name] <= high:
            raise MeasurementError(f"{path}: {name} = {codes[name]} is outside {low} to {high}")
    return codes


def read_trace(path):
    """trace.txt as a dict of column name to array, time rising."""
    try:
        rows = np.array(records(path, len(TRACE_COLUMNS)), dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: a field is not numeric") from None
    if np.any(np.diff(rows[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: rows[:, index] for index, name in enumerate(TRACE_COLUMNS)}


def write_tables(folder, duty_pct, threshold_mv, offset_mv, levels, samples_mv, noise_mv, idle_mv):
    """The five table files of one folder. threshold_mv is indexed [slicer, code]."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    duty_pct = np.asarray(duty_pct, dtype=float)
    threshold_mv = np.asarray(threshold_mv, dtype=float)
    if duty_pct.shape != (DCA_CODES,) or threshold_mv.shape != (len(SLICERS), DAC_CODES):
        raise MeasurementError("duty or DAC table has the wrong shape")
    if len(offset_mv) != len(SLICERS) or len(levels) != SAMPLES or len(samples_mv) != SAMPLES:
        raise MeasurementError("offset or sample table has the wrong length")

    (folder / "duty.txt").write_text("".join(f"{code} {duty:.5f}\n" for code, duty in enumerate(duty_pct)))
    (folder / "dac.txt").write_text("".join(
        f"{slicer} {code} {threshold_mv[index, code]:.4f}\n"
        for index, slicer in enumerate(SLICERS) for code in range(DAC_CODES)))
    (folder / "offset.txt").write_text("".join(
        f"{slicer} {offset:.4f}\n" for slicer, offset in zip(SLICERS, offset_mv)))
    (folder / "samples.txt").write_text("".join(
        f"{symbol} {int(level)} {value:.4f}\n"
        for symbol, (level, value) in enumerate(zip(levels, samples_mv))))
    (folder / "params.txt").write_text(f"noise_mv {noise_mv:g}\nidle_mv {idle_mv:g}\n")
