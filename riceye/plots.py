"""Small PNG plots of lane runs."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

UI = 1 / 12e9


def eye(path, time, differential, instants, height, title):
    """CTLE-output eye folded on the decision instants, with the inner opening marked."""
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    offsets = np.linspace(-UI, UI, 161)
    for instant in instants:
        window = instant + offsets
        if window[0] < time[0] or window[-1] > time[-1]:
            continue
        axes.plot(offsets * 1e12, np.interp(window, time, differential) * 1e3, color="tab:blue", alpha=0.25, lw=0.8)
    axes.axvline(0, color="black", lw=0.8, ls="--")
    axes.errorbar([0], [0], yerr=[[height * 1e3 / 2], [height * 1e3 / 2]], color="tab:red", capsize=6, lw=2)
    axes.set_xlabel("time from decision instant (ps)")
    axes.set_ylabel("CTLE output, differential (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
