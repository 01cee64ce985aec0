# ============================================================================
# test_crossings.py   reading signoff sim logs of the crossing points
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

LOG = """\
track sf_cold vcm_in=0.9: top_min_v=-0.3145, vmax_pair_v=2.0222
mismatch sf_cold mismatch: offset_mv=-17.96..24.313(sigma 13.7), dnl_est_lsb=0.072..0.1879(sigma 0.0398)
row track_top_min, missed on the schematic: -0.3145 V (at least -0.3) at sf_cold vcm_in=0.9; 3 values from -0.3145 to -0.266, 1 outside
row mismatch_offset, met on the schematic: 24.313 mV (at most 30) at sf_cold sample 6; 8 values from 2.9083 to 24.313
row mismatch_dnl_spread, met on the schematic: 0.0398 LSB (at least 0.01) at sf_cold, sigma of 8 samples
row conv_time, met on the schematic: 58.611 ns (at most 70) at sf_cold
row conv_12m5, met on the schematic: 0.666 LSB (at most 2) at sf_cold fs_mhz=12.5
Not a sign-off. Schematic of lt_sampler, lt_cdac, lt_driver
"""


def write(tmp_path, text):
    log = tmp_path / "bench.log"
    log.write_text(text)
    return log


def test_figures_with_and_without_condition(tmp_path):
    log = write(tmp_path, LOG)
    track, _ = crossings.read_log("track", "sf_cold", log)
    assert track == {("vcm_in=0.9", "top_min_v"): "-0.3145", ("vcm_in=0.9", "vmax_pair_v"): "2.0222"}
    mismatch, _ = crossings.read_log("mismatch", "sf_cold", log)
    assert mismatch[("mismatch", "dnl_est_lsb")] == "0.072..0.1879(sigma 0.0398)"


def test_every_row_kept_with_its_summary(tmp_path):
    _, rows = crossings.read_log("track", "sf_cold", write(tmp_path, LOG))
    assert [row[0] for row in rows] == ["track_top_min", "mismatch_offset", "mismatch_dnl_spread",
                                        "conv_time", "conv_12m5"]
    assert rows[0] == ("track_top_min", "missed on the schematic",
                       "-0.3145 V (at least -0.3); 3 values from -0.3145 to -0.266, 1 outside", "vcm_in=0.9")
    assert rows[1][2].startswith("24.313 mV (at most 30) sample 6; 8 values")
    assert rows[2][2] == "0.0398 LSB (at least 0.01), sigma of 8 samples"
    assert rows[4][3] == "fs_mhz=12.5"


def test_row_line_not_understood_fails(tmp_path):
    log = write(tmp_path, "row track_stress, missed on the schematic: 2.0 V\n")
    with pytest.raises(SystemExit):
        crossings.read_log("track", "sf_cold", log)
