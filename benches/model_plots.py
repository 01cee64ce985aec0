#!/usr/bin/env python3
# ============================================================================
# model_plots.py   datasheet plots from one model bench run
# ============================================================================
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lizard_tick import MeasurementError  # noqa: E402
from lizard_tick.plots import plot_dnl_inl, plot_spectrum  # noqa: E402

SAMPLES = 4096
CYCLES  = 2047
FS      = 10e6


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: model_plots.py RUN_FOLDER LABEL OUTPUT_FOLDER")
    run, label, output = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    try:
        codes = np.loadtxt(run / "model_codes.txt", dtype=int)
        table = np.loadtxt(run / "model_dnl.txt")
    except (OSError, ValueError) as failure:
        raise SystemExit(f"model_plots: {failure}")
    if codes.shape != (SAMPLES,) or table.shape != (1022, 3):
        raise SystemExit(f"model_plots: {run} holds a record of {codes.shape} and a table of {table.shape}")
    try:
        plot_spectrum(output / "model_spectrum.png", codes, SAMPLES, CYCLES, FS,
                      title=f"lizard-tick model, near Nyquist, {label}")
        plot_dnl_inl(output / "model_dnl_inl.png", table[:, 1], table[:, 2],
                     title=f"lizard-tick model, code density, {label}")
    except MeasurementError as failure:
        raise SystemExit(f"model_plots: {failure}")


if __name__ == "__main__":
    main()
