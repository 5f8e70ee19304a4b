import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model.tables import UI  # noqa: E402

LEVELS = (-12, -9, -6, -3)


def statistical_eye(path, eye, title):
    """Contours of log10 BER over phase and threshold, with the bathtub at threshold 0 below."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), dpi=80, sharex=True, layout="constrained",
                                         gridspec_kw={"height_ratios": [2, 1]})
    phase = eye.phase_s / UI
    rows = slice(None, None, max(1, len(eye.threshold_v) // 512))
    shown = np.maximum(eye.log_ber[:, rows], -16)
    mesh = top.pcolormesh(phase, eye.threshold_v[rows] * 1e3, shown.T, cmap="viridis", shading="auto", vmin=-16, vmax=0)
    lines = top.contour(phase, eye.threshold_v * 1e3, eye.log_ber.T, levels=LEVELS, colors="white", linewidths=0.8)
    top.clabel(lines, fmt=lambda level: f"1e{int(level)}", fontsize=7)
    figure.colorbar(mesh, ax=[top, bottom], label="log10 BER", shrink=0.6)
    top.set_ylabel("threshold (mV)")
    top.set_title(title, fontsize=9)

    position, ratio = eye.bathtub()
    bottom.semilogy(position / UI, np.maximum(ratio, 1e-18), color="black")
    for target in (1e-9, 1e-12):
        bottom.axhline(target, color="tab:red", lw=0.8, ls="--")
    bottom.set_ylim(1e-18, 1)
    bottom.set_xlabel("sampling phase from the eye centre (UI)")
    bottom.set_ylabel("BER at 0 mV")
    bottom.grid(alpha=0.3)
    figure.savefig(path)
    plt.close(figure)
    return path
