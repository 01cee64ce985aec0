#!/usr/bin/env python3
# ============================================================================
# timing_diagram.py   pin waveforms of conv16 records, datasheet plot
# ============================================================================
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lizard_tick import crossings, read_wrdata  # noqa: E402

TRACES = [("SAMPLE", "v(sample)"), ("clkc", "v(xadc.clkc)"), ("DONE", "v(done)"), ("LATE", "v(late)")]
BITS   = [f"v(d{bit})" for bit in range(9, -1, -1)]
NAMES  = ["time", "v(vdd)", "v(vss)"] + [name for _, name in TRACES] + BITS

PERIODS = 2.2
SETTLE  = 1e-9
HEIGHT  = 0.7


def window(time, sample, vdd):
    """Two sampling periods from just before the first SAMPLE rise."""
    rises = crossings(time, sample, vdd / 2, "rising")
    if len(rises) < 2:
        raise SystemExit(f"{len(rises)} SAMPLE rises in the record, 2 needed")
    period = rises[1] - rises[0]
    start = rises[0] - 0.1 * period
    return start, start + PERIODS * period


def bus_segments(time, bits, vdd):
    """(start, code) of each DOUT value, bit skews shorter than SETTLE merged."""
    code = np.zeros(len(time), dtype=int)
    for wave in bits:
        code = 2 * code + (wave > vdd / 2)
    changes = np.flatnonzero(np.diff(code)) + 1
    segments = [(time[0], code[0])]
    for index in changes:
        if time[index] - segments[-1][0] < SETTLE and len(segments) > 1:
            segments[-1] = (segments[-1][0], code[index])
        else:
            segments.append((time[index], code[index]))
    return segments


def draw(axes, record, title):
    time = record["time"]
    vdd = float(np.median(record["v(vdd)"] - record["v(vss)"]))
    start, stop = window(time, record["v(sample)"], vdd)
    shown = (time >= start) & (time <= stop)
    time_ns = time[shown] * 1e9

    # logic traces from the top
    rows = len(TRACES) + 1
    for row, (label, name) in enumerate(TRACES):
        base = rows - 1 - row
        level = (record[name][shown] - record["v(vss)"][shown]) / vdd
        axes.plot(time_ns, base + HEIGHT * level, color="tab:blue", linewidth=1)
        axes.text(start * 1e9 - 2, base + HEIGHT / 2, label, ha="right", va="center")

    # DOUT as a bus with its code in decimal
    segments = bus_segments(time[shown], [record[name][shown] for name in BITS], vdd)
    edges = [moment * 1e9 for moment, _ in segments[1:]] + [stop * 1e9]
    left = start * 1e9
    for (moment, code), right in zip(segments, edges):
        slant = min(0.6, (right - left) / 4)
        xs = [left, left + slant, right - slant, right, right - slant, left + slant, left]
        ys = [HEIGHT / 2, HEIGHT, HEIGHT, HEIGHT / 2, 0, 0, HEIGHT / 2]
        axes.plot(xs, ys, color="tab:blue", linewidth=1)
        if right - left > 12:
            axes.text((left + right) / 2, HEIGHT / 2, str(code), ha="center", va="center", fontsize=8)
        left = right
    axes.text(start * 1e9 - 2, HEIGHT / 2, "DOUT", ha="right", va="center")

    axes.set_xlim(start * 1e9, stop * 1e9)
    axes.set_ylim(-0.3, rows)
    axes.set_yticks([])
    axes.set_xlabel("Time (ns)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, axis="x", alpha=0.3)


def main(argv):
    if len(argv) < 4 or len(argv) % 2:
        raise SystemExit("usage: timing_diagram.py OUT.png RECORD TITLE [RECORD TITLE ...]")
    image, pairs = argv[1], list(zip(argv[2::2], argv[3::2]))

    figure = Figure(figsize=(4.2 * len(pairs), 3.0), dpi=100)
    for column, (path, title) in enumerate(pairs):
        axes = figure.add_subplot(1, len(pairs), column + 1)
        draw(axes, read_wrdata(path, NAMES), title)
    figure.tight_layout()
    figure.savefig(image, format="png")


if __name__ == "__main__":
    main(sys.argv)
