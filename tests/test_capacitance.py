# Input capacitance tests

import numpy as np
import pytest

from measure import capacitance
from measure.table import MeasureError, write_table

STEP = 5e-3
EDGE = 10e-12
STEP_AT = 1e-9
RECORD = 11e-9
SOURCE_OHMS = 50


def step_record(farads, level=0.5, series_ohms=300, leak_amps=2e-10, end=RECORD, spacing=0.5e-12):
    """Source current of a capacitor behind the 50 ohm source and a series
    resistor, with a steady leak, for a 5 mV step. ngspice's branch current
    flows into the source's positive node, so the charging current is negative."""
    tau = (SOURCE_OHMS + series_ohms) * farads
    time = np.arange(0, end, spacing)
    source = level + STEP * np.clip((time - STEP_AT) / EDGE, 0, 1)

    # charge the capacitor from the ramp, then let it settle
    node = np.full_like(time, level)
    for index in range(1, time.size):
        interval = time[index] - time[index - 1]
        node[index] = node[index - 1] + (source[index] - node[index - 1]) * (1 - np.exp(-interval / tau))
    current = -(source - node) / (SOURCE_OHMS + series_ohms) + leak_amps
    return time, source, current


def write_record(path, farads, **options):
    time, source, current = step_record(farads, **options)
    write_table(path, {"time": time, "source": source, "current": current})
    return path


@pytest.mark.parametrize("farads", [87e-15, 131e-15])
def test_known_capacitance(farads):
    print(f"capacitor of {farads * 1e15:.0f} fF")
    assert capacitance.capacitance(*step_record(farads)) == pytest.approx(farads, rel=0.01)


def test_leak_is_taken_out():
    plain = capacitance.capacitance(*step_record(87e-15, leak_amps=0))
    leaking = capacitance.capacitance(*step_record(87e-15, leak_amps=5e-8))
    assert leaking == pytest.approx(plain, rel=1e-3)


def test_downward_step():
    time, source, current = step_record(87e-15)
    level = source[0]
    assert capacitance.capacitance(time, 2 * level - source, -current + 4e-10) == pytest.approx(87e-15, rel=0.01)


def test_swapped_current_sign():
    time, source, current = step_record(87e-15, leak_amps=0)
    with pytest.raises(MeasureError, match="not capacitive"):
        capacitance.capacitance(time, source, -current)


def test_record_cut_before_settling():
    with pytest.raises(MeasureError, match="before the input settles"):
        capacitance.capacitance(*step_record(87e-15, series_ohms=20e3, end=1.5e-9))


def test_source_without_step():
    time, source, current = step_record(87e-15)
    with pytest.raises(MeasureError, match="never steps"):
        capacitance.capacitance(time, np.full_like(source, source[0]), current)


@pytest.mark.parametrize("values", [(112e-15, 87e-15), (87e-15, 112e-15)])
def test_worst_in_both_orders(tmp_path, values):
    paths = [write_record(tmp_path / f"input_cap_{index}.txt", value) for index, value in enumerate(values)]
    worst, each = capacitance.worst_capacitance(paths)
    assert worst == pytest.approx(112e-15, rel=0.01)
    assert [each[path] for path in paths] == pytest.approx(list(values), rel=0.01)


def sweep_files(directory, values):
    for level, value in zip(capacitance.LEVELS, values):
        write_record(directory / f"input_cap_{level}.txt", value, level=float(level))


SWEEP = (112e-15, 114e-15, 116e-15, 131e-15, 120e-15, 95e-15, 64e-15)


@pytest.mark.parametrize("values", [SWEEP, SWEEP[::-1]])
def test_command_reads_every_level(tmp_path, monkeypatch, capsys, values):
    sweep_files(tmp_path, values)
    write_record(tmp_path / "other_cap.txt", 500e-15)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert capacitance.main([]) == 0
    captured = capsys.readouterr()
    assert captured.out.split()[:2] == ["cin_ff", "="]
    assert float(captured.out.split()[2]) == pytest.approx(131, rel=0.01)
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
    write_record(tmp_path / "input_cap_0.9.txt", 90e-15)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert capacitance.main([]) == 1
    assert "no level of the bench" in capsys.readouterr().err


def test_command_with_no_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert capacitance.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "7 of 7 levels missing" in captured.err


def test_command_with_truncated_file(tmp_path, capsys):
    good = write_record(tmp_path / "input_cap_0.2.txt", 87e-15)
    cut = write_record(tmp_path / "input_cap_0.75.txt", 87e-15)
    text = cut.read_text()

    # cut in the first number of a row, as a run stopped while writing
    middle = text.index("\n", len(text) // 3) + 6
    cut.write_text(text[:middle])

    assert capacitance.main([str(good), str(cut)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "input_cap_0.75.txt: line" in captured.err and "fields" in captured.err


def test_command_with_ac_file(tmp_path, capsys):
    bad = tmp_path / "input_cap_0.75.txt"
    bad.write_text(" frequency yre yim\n 1e6 0 5e-7\n 1e7 0 5e-6\n 1e8 0 5e-5\n")
    assert capacitance.main([str(bad)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "input_cap_0.75.txt: no column 'time'" in captured.err
