# ============================================================================
# test_records.py   wrdata reader cases
# ============================================================================
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lizard_tick import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"
PROBE = CASES / "wrdata_probe.txt"
GOOD = " time            v(a)            i(v.xvdd.vamm) \n" \
       " 0.00000000e+00  0.00000000e+00  1.00000000e-03 \n" \
       " 1.00000000e-09  9.00000000e-01  1.00000000e-03 \n" \
       " 2.00000000e-09  1.80000000e+00  2.00000000e-03 \n"


def write(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Stored ngspice record
# ---------------------------------------------------------------------------
def test_probe_columns():
    record = read_wrdata(PROBE)
    assert list(record) == ["time", "v(in)", "v(xdut.outp)", "i(v.xvdd.vamm)"]
    assert record["time"][0] == 0 and record["time"][-1] == pytest.approx(10e-9)


def test_probe_known_values():
    record = read_wrdata(PROBE, ["v(xdut.outp)", "i(v.xvdd.vamm)"])
    assert set(record) == {"time", "v(xdut.outp)", "i(v.xvdd.vamm)"}

    # 1.8 V through 0.5 ohm and 1.8 kohm, flowing into the pin
    assert np.allclose(record["i(v.xvdd.vamm)"], 1.8 / 1800.5, rtol=1e-6)

    # RC of 1 ns, pulse edge centred at 1.05 ns
    outp = np.interp(5e-9, record["time"], record["v(xdut.outp)"])
    assert outp == pytest.approx(1.8 * (1 - np.exp(-3.95)), rel=0.01)


def test_probe_matches_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "wrdata_probe.sp", tmp_path)
    subprocess.run([ngspice, "-b", "wrdata_probe.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    fresh = read_wrdata(tmp_path / "wrdata_probe.txt")
    stored = read_wrdata(PROBE)
    assert list(fresh) == list(stored)
    for name in stored:
        assert np.allclose(fresh[name], stored[name], rtol=1e-6, atol=1e-15)


def test_names_ignore_case(tmp_path):
    record = read_wrdata(write(tmp_path, GOOD), ["V(A)"])
    assert np.array_equal(record["v(a)"], [0, 0.9, 1.8])


# ---------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------
def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


def test_missing_column(tmp_path):
    with pytest.raises(MeasurementError, match="no column"):
        read_wrdata(write(tmp_path, GOOD), ["v(a)", "v(b)"])


@pytest.mark.parametrize("text, message", [
    (GOOD[:-20] + "\n",                                    "fields"),
    (GOOD + " 3.0e-09  1.8\n",                             "fields"),
    (GOOD.replace("9.00000000e-01", "9.0000000xe-01"),     "not a number"),
    (GOOD.replace("9.00000000e-01", "nan"),                "NaN"),
    (GOOD.replace("9.00000000e-01", "inf"),                "NaN"),
    (GOOD.replace(" 2.00000000e-09", " 1.00000000e-09"),   "does not increase"),
    (GOOD.replace(" 2.00000000e-09", " 0.50000000e-09"),   "does not increase"),
    (GOOD.replace(" time", " v-sweep"),                    "first column"),
    (GOOD.replace("i(v.xvdd.vamm)", "time"),               "repeated"),
    (GOOD.splitlines(True)[0] + GOOD.splitlines(True)[1],  "fewer than two"),
    (GOOD.replace("\n 1.0", "\n\n 1.0"),                   "fields"),
    ("",                                                   "no header"),
])
def test_garbled(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(write(tmp_path, text))


def test_truncated_probe(tmp_path):
    text = PROBE.read_text()
    with pytest.raises(MeasurementError, match="fields"):
        read_wrdata(write(tmp_path, text[:len(text) // 2]))
