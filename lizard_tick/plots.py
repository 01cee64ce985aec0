# ============================================================================
# plots.py   datasheet plots
# ============================================================================
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from .spectrum import sndr_db, spectrum_dbfs

FLOOR_DBFS = -140


def plot_spectrum(path, record, samples, cycles, fs_hz, full_scale=1024, title=None):
    """Save the spectrum of a coherent record as a PNG, dBFS against MHz."""
    path = Path(path)
    frequency, level = spectrum_dbfs(record, samples, cycles, fs_hz, full_scale)
    sndr = sndr_db(record, samples, cycles)
    level = np.maximum(level, FLOOR_DBFS)

    figure = Figure(figsize=(6.4, 3.6), dpi=100)
    axes = figure.add_subplot()
    shown = np.flatnonzero(level > FLOOR_DBFS)
    shown = shown[shown > 0]
    axes.vlines(frequency[shown] / 1e6, FLOOR_DBFS, level[shown], color="tab:blue", linewidth=1.2)
    axes.plot(frequency[shown] / 1e6, level[shown], "o", color="tab:blue", markersize=3)
    axes.set_xlim(0, fs_hz / 2e6)
    axes.set_ylim(FLOOR_DBFS, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBFS)")
    axes.grid(True, alpha=0.3)
    axes.text(0.98, 0.95, f"SNDR {sndr:.1f} dB\n{samples} samples, {cycles} cycles",
              transform=axes.transAxes, ha="right", va="top")
    if title:
        axes.set_title(title)
    figure.tight_layout()
    figure.savefig(path, format="png")
    return path


def plot_dnl_inl(path, dnl, inl, title=None):
    """Save DNL and INL against code, LSB, as a two-panel PNG."""
    path = Path(path)
    codes = np.arange(1, len(dnl) + 1)
    figure = Figure(figsize=(6.4, 4.2), dpi=100)
    upper, lower = figure.subplots(2, 1, sharex=True)
    upper.plot(codes, dnl, color="tab:blue", linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.text(0.98, 0.92, f"max |DNL| {np.abs(dnl).max():.3f} LSB", transform=upper.transAxes,
               ha="right", va="top")
    lower.plot(codes, inl, color="tab:red", linewidth=0.8)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    lower.text(0.98, 0.92, f"max |INL| {np.abs(inl).max():.3f} LSB", transform=lower.transAxes,
               ha="right", va="top")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
        axes.set_xlim(0, 1023)
    if title:
        upper.set_title(title)
    figure.tight_layout()
    figure.savefig(path, format="png")
    return path
