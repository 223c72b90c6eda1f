import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import ModelError  # noqa: E402

FLOOR_LOG10 = -20.0


def bathtub_png(path, phases, log10_ser, chosen, title, targets=(-9.0, -12.0)):
    """SER estimate against sampling phase, with the chosen phase and the target lines."""
    shown = np.maximum(np.asarray(log10_ser, dtype=float), FLOOR_LOG10)
    offset_ps = (np.asarray(phases, dtype=float) - chosen) * 1e12
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.plot(offset_ps, shown, color="tab:blue", linewidth=1.2)
    for target in targets:
        axes.axhline(target, color="grey", linewidth=0.8, linestyle="--")
    axes.axvline(0.0, color="tab:red", linewidth=0.8)
    axes.set_xlabel("sampling instant from the chosen phase (ps)")
    axes.set_ylabel("log10 SER estimate")
    axes.set_ylim(FLOOR_LOG10, 0.5)
    axes.set_title(title, fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    try:
        figure.savefig(path)
    except OSError as error:
        raise ModelError(f"{path}: plot cannot be written ({error.strerror})") from None
    finally:
        plt.close(figure)
