#!/usr/bin/env python3
# ============================================================================
# conversion_time.py   worst conversion time per corner, datasheet plot
# ============================================================================
import sys

from matplotlib.figure import Figure

# Worst of 16 conversions (conv16 t_conv_max_ns) at 10 MS/s. The corners are
# from the CI run of commit 94effad, the crossing points from the run of
# 8d485cf in doc/crossings.rst, before the routed controller.
CORNERS = [
    ("tt",      39.5),
    ("ss_cold", 63.2),
    ("ss_hot",  59.8),
    ("ff_cold", 28.2),
]
CROSSINGS = [
    ("ss_cold_rc_low",     54.351),
    ("ss_hot_rc_low",      50.496),
    ("ff_cold_rc_high",    27.692),
    ("ff_hot_low",         40.513),
    ("ff_cold_slow_logic", 34.942),
    ("sf_cold",            49.079),
    ("sf_hot",             44.974),
    ("fs_cold",            49.644),
    ("fs_hot",             46.8),
]

LIMIT_NS  = 70
WINDOW_NS = 60


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: conversion_time.py OUT.png")
    points = CORNERS + CROSSINGS
    rows = list(range(len(points)))[::-1]

    figure = Figure(figsize=(6.0, 3.6), dpi=100)
    axes = figure.add_subplot()
    axes.barh(rows[:len(CORNERS)], [value for _, value in CORNERS], color="tab:blue", label="locked corner")
    axes.barh(rows[len(CORNERS):], [value for _, value in CROSSINGS], color="tab:gray", label="crossing point")
    for row, (_, value) in zip(rows, points):
        axes.text(value + 0.8, row, f"{value:.1f}", va="center", fontsize=8)

    # limits
    axes.axvline(LIMIT_NS, color="tab:red", linewidth=1)
    axes.axvline(WINDOW_NS, color="tab:orange", linewidth=1, linestyle="--")
    top = len(points) - 0.2
    axes.text(LIMIT_NS, top, "limit", ha="center", va="bottom", fontsize=8, color="tab:red")
    axes.text(WINDOW_NS, top, "12.5 MS/s", ha="center", va="bottom", fontsize=8, color="tab:orange")

    axes.set_yticks(rows)
    axes.set_yticklabels([name for name, _ in points], fontsize=8)
    axes.set_xlim(0, 75)
    axes.set_ylim(-0.7, len(points) + 0.9)
    axes.set_xlabel("Worst conversion time of 16 at 10 MS/s (ns)")
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(True, axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[1], format="png")


if __name__ == "__main__":
    main(sys.argv)
