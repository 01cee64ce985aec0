#!/usr/bin/env python3
# ============================================================================
# settle_post.py   DAC settling residue of the settle record
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lizard_tick import crossings, read_wrdata, value_at  # noqa: E402
from lizard_tick.dac import settle_error_lsb  # noqa: E402

CONVERSIONS = 2
DECISIONS   = 10
EDGE_START  = 0.1          # share of vdd where a clkc edge is taken to begin
CONTROLS_P  = [f"v(xadc.cp{bit})" for bit in range(9, -1, -1)]
CONTROLS_N  = [f"v(xadc.cn{bit})" for bit in range(9, -1, -1)]
PLATES_P    = [f"v(xadc.botp{bit})" for bit in range(9, -1, -1)]
PLATES_N    = [f"v(xadc.botn{bit})" for bit in range(9, -1, -1)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = read_wrdata(folder / "settle.dat")
    time = record["time"]

    # conversions and their decisions
    edges = crossings(time, record["v(smp_src)"], vdd / 2, "falling")
    if len(edges) < CONVERSIONS:
        raise SystemExit(f"{len(edges)} sampling edges in the record, {CONVERSIONS} needed")
    ends = np.append(edges[1:CONVERSIONS], time[-1])
    dones = crossings(time, record["v(done)"], vdd / 2, "rising")
    starts = crossings(time, record["v(xadc.clkc)"], EDGE_START * vdd, "rising")
    decisions = []
    for begin, end in zip(edges[:CONVERSIONS], ends):
        finished = dones[(dones > begin) & (dones < end)]
        if len(finished) != 1:
            raise SystemExit(f"conversion at {begin * 1e9:.1f} ns did not finish once before {end * 1e9:.1f} ns")
        inside = starts[(starts > begin) & (starts < finished[0])]
        if len(inside) != DECISIONS:
            raise SystemExit(f"{len(inside)} decisions in the conversion at {begin * 1e9:.1f} ns, {DECISIONS} expected")
        decisions.append(inside)
    decisions = np.concatenate(decisions)

    # every bottom plate against the rail that its control selects
    def plates(names, controls):
        high = np.array([value_at(time, record[name], decisions) > vdd / 2 for name in controls])
        rails = np.where(high, value_at(time, record["v(vref)"], decisions),
                         value_at(time, record["v(vss)"], decisions))
        return np.array([value_at(time, record[name], decisions) for name in names]), rails

    plates_p, rails_p = plates(PLATES_P, CONTROLS_P)
    plates_n, rails_n = plates(PLATES_N, CONTROLS_N)
    residue = settle_error_lsb(plates_p, plates_n, rails_p, rails_n)

    print(f"settle_err_lsb = {residue.max():.4f}")
    print(f"settle_worst_decision = {int(np.argmax(residue)) % DECISIONS + 1}")
    np.savetxt(folder / "settle_residue.txt", residue.reshape(CONVERSIONS, DECISIONS), fmt="%.5f",
               header="residue at each decision (LSB), one conversion a row")


if __name__ == "__main__":
    main()
