import argparse
import sys

import numpy as np

from . import MeasurementError
from .dca_code import CODES


def read_curve(path):
    """Duty (%) at codes 0 to 63 from a file of `code duty` lines."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read duty curve {path}: {error}") from None
    if rows.shape != (CODES, 2) or not np.array_equal(rows[:, 0], np.arange(CODES)):
        raise MeasurementError(f"{path} must hold codes 0 to {CODES - 1}, one `code duty` line each")
    if not np.all(np.isfinite(rows[:, 1])):
        raise MeasurementError(f"{path} holds a duty that is not finite")
    return rows[:, 1]


def plot(curves, title, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    codes = np.arange(CODES)
    for corner, duty in curves:
        axes.plot(codes, duty, marker=".", markersize=2.5, linewidth=0.9, label=corner)
    axes.axhspan(44.0, 56.0, color="0.92", zorder=0)
    axes.axhline(50.0, color="black", linewidth=0.6, linestyle="--")
    axes.set_xlabel("DCA code")
    axes.set_ylabel("duty cycle, 50 % input (%)")
    axes.set_xlim(0, CODES - 1)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="duty per DCA code at several corners")
    parser.add_argument("curves", nargs="+", metavar="CORNER=FILE")
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    curves = []
    try:
        for item in arguments.curves:
            corner, separator, path = item.partition("=")
            if not separator or not corner or not path:
                raise MeasurementError(f"expected CORNER=FILE, got {item!r}")
            curves.append((corner, read_curve(path)))
        plot(curves, arguments.title, arguments.out)
    except MeasurementError as error:
        print(f"dca_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
