import argparse
import sys

import numpy as np

from . import MeasurementError
from .eye import EYES, measure
from .stimulus import load_sent
from .wave import read_wrdata


def fold(time, values, instants, ui, points=200):
    """Traces of two UIs centred on each sampling instant."""
    offsets = np.linspace(-ui, ui, points)
    traces = []
    for instant in instants:
        window = instant + offsets
        if window[0] >= time[0] and window[-1] <= time[-1]:
            traces.append(np.interp(window, time, values))
    if not traces:
        raise MeasurementError("no whole two-UI window around any sampling instant")
    return offsets, np.array(traces)


def plot(wave_path, sent_path, vdd, title, out, decision_delays=(0.0, 0.0)):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sent = load_sent(sent_path)
    wave = read_wrdata(wave_path, required=["ctle_p", "ctle_n", "ph0", "ph180"], min_rows=100)
    eye = measure(wave, sent, vdd, decision_delays=decision_delays)
    difference = wave["ctle_p"] - wave["ctle_n"]
    instants = eye.edge_times[eye.alignment.edges]
    offsets, traces = fold(wave.time, difference, instants, sent.ui)

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    axes.plot(offsets * 1e12, traces.T * 1e3, color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.axvline(0, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time from the decision instant (ps)")
    axes.set_ylabel("slicer input, differential (mV)")
    heights = ", ".join(f"{name} {height * 1e3:.0f}" for name, height in zip(EYES, eye.heights))
    axes.set_title(f"{title}\neyes (mV): {heights}", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)

    # Indexed colour keeps the committed plot small.
    from PIL import Image
    with Image.open(out) as image:
        image.convert("RGB").quantize(colors=64).save(out, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Eye of the slicer input at the lane's decision instants.")
    parser.add_argument("--wave", required=True)
    parser.add_argument("--sent", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--title", default="Slicer input")
    parser.add_argument("--out", required=True)
    parser.add_argument("--decision-delay-even", type=float, default=0.0, help="after the ph0 crossing, s")
    parser.add_argument("--decision-delay-odd", type=float, default=0.0, help="after the ph180 crossing, s")
    args = parser.parse_args(argv)
    try:
        plot(args.wave, args.sent, args.vdd, args.title, args.out,
             (args.decision_delay_even, args.decision_delay_odd))
    except MeasurementError as error:
        print(f"eye_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
