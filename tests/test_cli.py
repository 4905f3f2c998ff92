# Command-line failure tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

MODULES = {
    "bandwidth": "track_bw.txt",
    "capacitance": "input_cap_0.2.txt",
    "cal6": "conversions.txt",
    "sine": "conversions.txt",
    "droop": "droop.txt",
    "function": "conversions.txt",
    "settle": "settle.txt",
    "acquisition": "acquisition.txt",
}


def run_module(name, *arguments, run_folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if run_folder is not None:
        environment["SIGNOFF_DIR"] = str(run_folder)

    # Keep numpy to one thread, because its thread pool start-up costs more
    # CPU than these short runs.
    environment["OPENBLAS_NUM_THREADS"] = "1"
    return subprocess.run(
        [sys.executable, "-m", f"measure.{name}", *map(str, arguments)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )


@pytest.mark.parametrize("name", MODULES)
def test_missing_default_file(name, tmp_path):
    result = run_module(name, run_folder=tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert result.stdout == ""
    expected = "7 of 7 levels missing" if name == "capacitance" else MODULES[name]
    assert expected in result.stderr


@pytest.mark.parametrize("name", MODULES)
def test_missing_named_file(name, tmp_path):
    path = tmp_path / MODULES[name]
    result = run_module(name, path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{path}: file not found" in result.stderr


@pytest.mark.parametrize("name", MODULES)
def test_no_run_folder(name):
    result = run_module(name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr


@pytest.mark.parametrize("name", MODULES)
@pytest.mark.parametrize("case", ["empty.txt", "garbled_row.txt", "short_row.txt", "no_header.txt"])
def test_garbled_file(name, case):
    result = run_module(name, CASES / case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert case in result.stderr
    assert "Traceback" not in result.stderr


@pytest.mark.parametrize("name", MODULES)
def test_wrong_bench_file(name):
    # an .ac file holds no time column, and no conversions file holds gain
    case = "garbled_row.txt" if name == "bandwidth" else "wrdata_ac.txt"
    result = run_module(name, CASES / case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no column" in result.stderr or "not a finite number" in result.stderr
