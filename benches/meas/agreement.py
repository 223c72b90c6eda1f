import argparse
import sys

import numpy as np

from . import MeasurementError
from .cli import print_figures
from .eye import EYES


def eye_error_pct(transistor, model):
    """Worst of the three eye heights, |model - transistor|, as a share of the transistors' eye."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != (3,) or model.shape != (3,):
        raise MeasurementError("need the lower, middle and upper eye of both")
    if not np.all(np.isfinite(transistor)) or not np.all(np.isfinite(model)):
        raise MeasurementError("an eye height is not a number")
    if np.any(transistor <= 0):
        closed = EYES[int(np.argmin(transistor))]
        raise MeasurementError(f"the transistor {closed} eye is closed, so no share can be taken")
    errors = np.abs(model - transistor) / transistor
    worst = int(np.argmax(errors))
    return {"model_eye_error_pct": float(100 * errors[worst]), "model_eye_worst": worst}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.agreement",
                                     description="Model eye heights against the transistor lane's.")
    parser.add_argument("--transistor", type=float, nargs=3, required=True, metavar="MV",
                        help="lower, middle and upper eye of the transistor lane")
    parser.add_argument("--model", type=float, nargs=3, required=True, metavar="MV",
                        help="the model's eyes for the same symbols and instants")
    args = parser.parse_args(argv)
    return print_figures("agreement", lambda: eye_error_pct(args.transistor, args.model))


if __name__ == "__main__":
    sys.exit(main())
