#!/usr/bin/env python3
# ============================================================================
# mismatch_post.py   DNL estimate from the measured bit weights
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lizard_tick.weights import bit_error, dnl, read_weights, worst  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    weights_p, weights_n = read_weights(folder / "mismatch_weights.txt")
    values = dnl(weights_p, weights_n)
    errors = np.concatenate([bit_error(weights_p), bit_error(weights_n)])

    print(f"dnl_est_lsb = {worst(values):.4f}")
    print(f"dnl_est_code = {int(np.abs(values).argmax()) + 1}")
    print(f"bit_err_max_pct = {100 * worst(errors):.4f}")
    print(f"array_ratio_pct = {100 * (weights_p.sum() / weights_n.sum() - 1):.4f}")


if __name__ == "__main__":
    main()
