import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from meas import MeasurementError  # noqa: E402
from tables import SLICERS, STATES, read_trace  # noqa: E402

DCC = STATES.index("DCC")


def plot(trace, title, out):
    time_ns = trace["time_ns"]
    state = trace["state"].astype(int)
    after_dcc = np.flatnonzero((state != DCC) & (state != STATES.index("IDLE")) & (time_ns > 0))
    if not len(after_dcc):
        raise MeasurementError("the trace never leaves DCC")
    start = time_ns[after_dcc[0]]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2))
    upper.step(time_ns / 1e6, trace["dca_code"], where="post", color="black")
    upper.set_xlabel("time (ms)")
    upper.set_ylabel("DCA code")
    upper.set_title(title)
    upper.grid(alpha=0.3)

    # DAC codes from the end of DCC on, with each state named where it begins
    later = time_ns >= start
    micro = (time_ns[later] - start) / 1e3
    for slicer in SLICERS:
        lower.step(micro, trace[f"thr_{slicer}"][later], where="post", label=slicer,
                   linestyle="--" if slicer.startswith("o") else "-")
    # States named over their spans, the short waits left unnamed
    edges = np.concatenate(([0], np.flatnonzero(np.diff(state[later]) != 0) + 1))
    bounds = np.append(micro[edges], micro[-1])
    for number, index in enumerate(edges):
        left, right = bounds[number], bounds[number + 1]
        lower.axvline(left, color="grey", linewidth=0.5)
        if right - left > 0.06 * (micro[-1] - micro[0]):
            lower.text(0.5 * (left + right), 252, STATES[state[later][index]], fontsize=7, ha="center", va="top")
    lower.set_xlabel("time after DCC (us)")
    lower.set_ylabel("DAC code")
    lower.set_ylim(0, 265)
    lower.grid(alpha=0.3)
    lower.legend(fontsize=7, ncol=4, loc="lower right")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DCA and DAC codes against time from a logic bench trace.")
    parser.add_argument("trace")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="Training on the model tables")
    args = parser.parse_args(argv)
    try:
        plot(read_trace(args.trace), args.title, args.out)
    except MeasurementError as error:
        print(f"plot_trace: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
