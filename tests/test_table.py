# wrdata reader tests

from pathlib import Path

import numpy as np
import pytest

from measure.table import MeasureError, read_table, write_table

CASES = Path(__file__).parent / "cases"


def test_reads_ngspice_layout():
    table = read_table(CASES / "wrdata_ac.txt", required=("frequency", "gain"))
    assert list(table) == ["frequency", "gain"]
    assert table["frequency"] == pytest.approx([1e6, 3.16227766e6, 1e7])
    assert table["gain"][2] == pytest.approx(0.998031905)


def test_round_trip(tmp_path):
    path = tmp_path / "round.txt"
    time = np.linspace(0, 1e-6, 11)
    write_table(path, {"time": time, "done": np.full(11, 1.8), "code": -time * 1e6})
    table = read_table(path, required=("time", "code"), min_rows=11)
    assert np.allclose(table["time"], time, rtol=1e-8)
    assert np.allclose(table["code"], -time * 1e6, rtol=1e-8)


@pytest.mark.parametrize(
    "name, message",
    [
        ("empty.txt", "empty"),
        ("no_header.txt", "no header"),
        ("garbled_row.txt", "line 3: '1.80000000e+' is not a finite number"),
        ("short_row.txt", "line 3 has 2 fields, the header has 3"),
        ("header_only.txt", "0 data rows"),
        ("complex_column.txt", "more than once"),
        ("nan_value.txt", "'nan' is not a finite number"),
    ],
)
def test_bad_files_fail_naming_the_file(name, message):
    with pytest.raises(MeasureError) as caught:
        read_table(CASES / name)
    assert message in str(caught.value)
    assert name in str(caught.value)


def test_missing_file(tmp_path):
    path = tmp_path / "track_bw.txt"
    with pytest.raises(MeasureError, match="track_bw.txt: file not found"):
        read_table(path)


def test_missing_column():
    with pytest.raises(MeasureError, match="no column 'yim'"):
        read_table(CASES / "wrdata_ac.txt", required=("frequency", "yim"))


def test_too_few_rows():
    with pytest.raises(MeasureError, match="3 data rows, at least 4 needed"):
        read_table(CASES / "wrdata_ac.txt", min_rows=4)


def test_scale_running_backwards(tmp_path):
    path = tmp_path / "backwards.txt"
    write_table(path, {"time": [0, 2e-9, 1e-9], "done": [0, 0, 0]})
    with pytest.raises(MeasureError, match="time decreases after data row 2"):
        read_table(path)


def test_binary_file(tmp_path):
    path = tmp_path / "raw.txt"
    path.write_bytes(b"\x00\xff\xfe binary")
    with pytest.raises(MeasureError, match="not a text file"):
        read_table(path)
