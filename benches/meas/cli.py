import sys

from . import MeasurementError


def print_figures(name, compute):
    """Prints compute()'s figures as `key = value` lines, or its error, and returns the exit code."""
    try:
        figures = compute()
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.4f}")
    return 0
