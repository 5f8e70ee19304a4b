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


def training(path, codes_path, title):
    """pi_code and the trims against words from reset, from the training command's output."""
    import json

    found = json.loads(open(codes_path).read())
    trace = found.get("trace")
    if not trace or "word" not in trace or "pi_code" not in trace:
        raise ValueError(f"{codes_path} holds no training trace")
    figure, (codes, trims) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    # pi_code turns the short way round, so 0 to 63 is one step down
    steps = (np.diff(trace["pi_code"]) + 32) % 64 - 32
    unwrapped = trace["pi_code"][0] + np.concatenate(([0], np.cumsum(steps)))
    codes.step(trace["word"], unwrapped, where="post", color="tab:blue", label="pi_code (unwrapped)")
    codes.step(trace["word"], trace["icode"], where="post", color="tab:green", label="icode")
    codes.set_ylabel("code")
    codes.legend(fontsize=8, loc="lower right")
    for name in ("trim_de", "trim_do", "trim_ee", "trim_eo", "trim_m"):
        trims.step(trace["word"], trace[name], where="post", label=name)
    trims.set_ylabel("trim code")
    trims.set_xlabel("750 MHz words from reset")
    trims.legend(fontsize=7, ncol=5, loc="lower right")
    codes.set_title(title, fontsize=9)
    for axes in (codes, trims):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 4 or sys.argv[1] != "training":
        sys.exit("usage: python -m riceye.plots training CODES.json OUT.png")
    training(sys.argv[3], sys.argv[2], "rx_logic training on the lane model, typical, seed-1 draw")
