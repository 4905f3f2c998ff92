# Input capacitance tests

import numpy as np
import pytest

from measure import capacitance
from measure.table import MeasureError, write_table


def admittance_file(path, farads, series_ohms=1e3, shunt_siemens=2e-7):
    """Admittance of a capacitor behind a series resistor, with a small shunt
    conductance. The apparent capacitance falls at high frequency."""
    frequency = np.logspace(6, 10, 41)
    omega = 2 * np.pi * frequency
    admittance = shunt_siemens + 1j * omega * farads / (1 + 1j * omega * series_ohms * farads)
    write_table(path, {"frequency": frequency, "yre": admittance.real, "yim": admittance.imag})
    return path


def test_known_capacitance(tmp_path):
    path = admittance_file(tmp_path / "input_cap_0v2.txt", 87e-15)
    assert capacitance.file_capacitance(path) == pytest.approx(87e-15, rel=1e-6)


@pytest.mark.parametrize("values", [(112e-15, 87e-15), (87e-15, 112e-15)])
def test_worst_in_both_orders(tmp_path, values):
    paths = [
        admittance_file(tmp_path / f"input_cap_{index}.txt", value)
        for index, value in enumerate(values)
    ]
    worst, each = capacitance.worst_capacitance(paths)
    assert worst == pytest.approx(112e-15, rel=1e-6)
    assert [each[path] for path in paths] == pytest.approx(list(values), rel=1e-6)


def test_negative_admittance_is_refused(tmp_path):
    path = tmp_path / "input_cap_0v5.txt"
    frequency = np.logspace(6, 9, 4)
    write_table(path, {"frequency": frequency, "yre": 0 * frequency, "yim": -2 * np.pi * frequency * 90e-15})
    with pytest.raises(MeasureError, match="input_cap_0v5.txt: .*not capacitive"):
        capacitance.file_capacitance(path)


def sweep_files(directory, values):
    for level, value in zip(capacitance.LEVELS, values):
        admittance_file(directory / f"input_cap_{level}.txt", value)


SWEEP = (112e-15, 114e-15, 116e-15, 131e-15, 120e-15, 95e-15, 64e-15)


@pytest.mark.parametrize("values", [SWEEP, SWEEP[::-1]])
def test_command_reads_every_level(tmp_path, monkeypatch, capsys, values):
    sweep_files(tmp_path, values)
    admittance_file(tmp_path / "other_cap.txt", 500e-15)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert capacitance.main([]) == 0
    captured = capsys.readouterr()
    assert captured.out.split()[:2] == ["cin_ff", "="]
    assert float(captured.out.split()[2]) == pytest.approx(131, rel=1e-4)
    assert captured.err.count("capacitance: ") == 7
    assert "input_cap_0.75.txt" in captured.err and "other_cap" not in captured.err


def test_command_with_sweep_cut_off(tmp_path, monkeypatch, capsys):
    # an ss_cold run stopped after its second level
    sweep_files(tmp_path, SWEEP[:2])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert capacitance.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "5 of 7 levels missing" in captured.err
    assert "input_cap_0.4.txt" in captured.err and "input_cap_0.75.txt" in captured.err


def test_command_with_one_level_missing(tmp_path, monkeypatch, capsys):
    sweep_files(tmp_path, SWEEP)
    (tmp_path / "input_cap_0.5.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert capacitance.main([]) == 1
    assert "1 of 7 levels missing" in capsys.readouterr().err


def test_command_with_unknown_level(tmp_path, monkeypatch, capsys):
    sweep_files(tmp_path, SWEEP)
    admittance_file(tmp_path / "input_cap_0.9.txt", 90e-15)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert capacitance.main([]) == 1
    assert "no level of the bench" in capsys.readouterr().err


def test_command_with_no_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert capacitance.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "7 of 7 levels missing" in captured.err


def test_command_with_one_bad_file(tmp_path, capsys):
    good = admittance_file(tmp_path / "input_cap_0v2.txt", 87e-15)
    bad = tmp_path / "input_cap_0v75.txt"
    bad.write_text(" frequency yre\n 1e6 0\n")
    assert capacitance.main([str(good), str(bad)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "input_cap_0v75.txt: no column 'yim'" in captured.err
