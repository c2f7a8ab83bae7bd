# Loop model plots

import math

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .errors import ModelError
from .sampled import BAND_HIGH_HZ, BAND_LOW_HZ, noise_psd

COLOURS = {"dco": "tab:blue", "detector": "tab:orange", "fine_code": "tab:green"}
LABELS = {"dco": "DCO through 1 - T", "detector": "detector through T", "fine_code": "fine code through 1 - T"}
TITLES = {"tdc": "TDC mode", "bang_bang": "bang-bang mode"}


def dbc(psd):
    """Return L(f) in dBc/Hz for a single-sided S_phi."""
    return 10 * np.log10(np.maximum(np.asarray(psd, dtype=float), 1e-30) / 2)


def phase_noise_plot(path, runs, noise=None, title=None):
    """Write a small PNG of the output phase noise by source, one panel a mode.

    runs holds a Jitter of each mode. The run's PSD is drawn under the
    linearised sources, and noise, when given, adds the free-running DCO.
    """
    if not runs:
        raise ModelError("no runs to plot")
    figure, axes = plt.subplots(1, len(runs), figsize=(4.2 * len(runs), 3.2), sharey=True, squeeze=False)
    for axis, run in zip(axes[0], runs):
        inside = (run.f_hz >= BAND_LOW_HZ) & (run.f_hz <= BAND_HIGH_HZ)
        axis.semilogx(run.f_hz[inside], dbc(run.psd[inside]), color="0.7", linewidth=0.5,
                      label=f"run, {run.rms_s * 1e12:.1f} ps")

        # Draw each linearised source and their sum
        for name, psd in run.linear_psd.items():
            axis.semilogx(run.linear_f_hz, dbc(psd), color=COLOURS.get(name), linewidth=1,
                          label=f"{LABELS.get(name, name)}, {run.linear_s[name] * 1e12:.1f} ps")
        total = sum(run.linear_psd.values())
        axis.semilogx(run.linear_f_hz, dbc(total), color="k", linewidth=1,
                      label=f"linearised sum, {run.linear_s['total'] * 1e12:.1f} ps")
        if noise is not None:
            axis.semilogx(run.linear_f_hz, dbc(noise_psd(noise, run.linear_f_hz)), color="tab:blue",
                          linestyle="--", linewidth=0.8, label="free-running DCO")

        axis.set_title(TITLES.get(run.mode, run.mode), fontsize=9)
        axis.set_xlabel("offset from 640 MHz (Hz)", fontsize=8)
        axis.set_xlim(BAND_LOW_HZ, BAND_HIGH_HZ)
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6, loc="lower left")

    # Scale to the curves, leaving out the run's deepest notches
    top = max(math.ceil(float(np.max(dbc(sum(run.linear_psd.values())))) / 10) * 10 for run in runs) + 10
    axes[0][0].set_ylim(top - 60, top)
    axes[0][0].set_ylabel("L(f) (dBc/Hz)", fontsize=8)
    if title:
        figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path
