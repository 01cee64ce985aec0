#!/usr/bin/env python3
# ============================================================================
# conversion_time.py   worst conversion time per corner, datasheet plot
# ============================================================================
import sys

from matplotlib.figure import Figure

# Worst of 16 conversions (conv16 t_conv_max_ns) at 10 MS/s, with the kit
# cells extracted and the routed controller, from `signoff sim` runs on commit
# 1949406: the corners as in the datasheet's section 5, the crossing points
# as in doc/crossings.rst.
CORNERS = [
    ("tt",      42.06),
    ("ss_cold", 65.031),
    ("ss_hot",  61.841),
    ("ff_cold", 30.06),
]
CROSSINGS = [
    ("ss_cold_rc_low",     62.085),
    ("ss_hot_rc_low",      58.912),
    ("ff_cold_rc_high",    31.728),
    ("ff_hot_low",         48.821),
    ("ff_cold_slow_logic", 43.04),
    ("sf_cold",            58.611),
    ("sf_hot",             54.142),
    ("fs_cold",            57.838),
    ("fs_hot",             55.324),
]

LIMIT_NS  = 70
WINDOW_NS = 60


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: conversion_time.py OUT.png")
    points = CORNERS + CROSSINGS
    rows = list(range(len(points)))[::-1]

    figure = Figure(figsize=(6.0, 3.9), dpi=100)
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
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=2, fontsize=8)
    axes.grid(True, axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[1], format="png")


if __name__ == "__main__":
    main(sys.argv)
