# Track bandwidth tests

import numpy as np
import pytest

from measure import bandwidth
from measure.table import MeasureError, write_table

LEVEL = 0.75
STEP = 5e-3
EDGE = 10e-12
STEP_AT = 1e-9
RECORD = 11e-9


def source_wave(time, step_at=STEP_AT):
    return LEVEL + STEP * np.clip((time - step_at) / EDGE, 0, 1)


def rc_answer(time, source, corner, gain=1.0):
    """Exact answer of a single pole at corner to a piecewise-linear source."""
    tau = 1 / (2 * np.pi * corner)
    output = np.empty_like(source)
    output[0] = gain * source[0]
    for index in range(1, time.size):
        interval = time[index] - time[index - 1]
        slope = gain * (source[index] - source[index - 1]) / interval
        decay = np.exp(-interval / tau)
        start = output[index - 1] - gain * source[index - 1] + slope * tau
        output[index] = gain * source[index] - slope * tau + start * decay
    return output


def rc_record(corner, gain=1.0, spacing=0.5e-12, end=RECORD):
    time = np.arange(0, end, spacing)
    time = np.union1d(time, [STEP_AT, STEP_AT + EDGE])
    source = source_wave(time)
    return time, source, rc_answer(time, source, corner, gain)


@pytest.mark.parametrize("corner", [620e6, 1.6e9, 4.1e9])
def test_rc_pole(corner):
    print(f"pole at {corner / 1e6:.0f} MHz")
    time, source, output = rc_record(corner)
    assert bandwidth.bandwidth(time, source, output) == pytest.approx(corner, rel=5e-3)


def test_gain_below_one():
    # a divider ahead of the pole must not move the corner
    time, source, output = rc_record(1.6e9, gain=0.8)
    assert bandwidth.bandwidth(time, source, output) == pytest.approx(1.6e9, rel=5e-3)


def test_uneven_time_points():
    # ngspice's points are not evenly spaced, and the measure resamples them
    time, source, output = rc_record(2.2e9, spacing=0.5e-12)
    keep = np.sort(np.random.default_rng(5).choice(time.size, time.size // 3, replace=False))
    keep = np.union1d(keep, [0, time.size - 1])
    corner = bandwidth.bandwidth(time[keep], source[keep], output[keep])
    assert corner == pytest.approx(2.2e9, rel=0.02)


def test_drift_before_step():
    # a steady drift of the output must not count as part of the answer
    time, source, output = rc_record(1.6e9)
    output = output + 20.0 * time
    assert bandwidth.bandwidth(time, source, output) == pytest.approx(1.6e9, rel=0.01)


def test_flat_response():
    time = np.arange(0, RECORD, 0.5e-12)
    source = source_wave(time)
    with pytest.raises(MeasureError, match="never falls 3 dB"):
        bandwidth.bandwidth(time, source, source.copy())


def test_output_that_does_not_follow():
    time = np.arange(0, RECORD, 0.5e-12)
    source = source_wave(time)
    with pytest.raises(MeasureError, match="does not follow"):
        bandwidth.bandwidth(time, source, np.full_like(source, LEVEL))


def test_source_without_step():
    time = np.arange(0, RECORD, 0.5e-12)
    level = np.full_like(time, LEVEL)
    with pytest.raises(MeasureError, match="never steps"):
        bandwidth.bandwidth(time, level, level)


def test_record_cut_before_settling():
    time, source, output = rc_record(200e6, end=1.5e-9)
    with pytest.raises(MeasureError, match="before it settles"):
        bandwidth.bandwidth(time, source, output)


def test_step_at_record_start():
    time = np.arange(0, RECORD, 0.5e-12)
    source = source_wave(time, step_at=0.0)
    with pytest.raises(MeasureError, match="flat record"):
        bandwidth.bandwidth(time, source, rc_answer(time, source, 1e9))


def write_record(path, corner):
    time, source, output = rc_record(corner)
    write_table(path, {"time": time, "source": source, "output": output})
    return path


def test_command_reads_run_folder(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "track_bw.txt", 1.3e9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert bandwidth.main([]) == 0
    output = capsys.readouterr().out.split()
    assert output[:2] == ["bw_mhz", "="]
    assert float(output[2]) == pytest.approx(1300, rel=5e-3)


def test_command_reads_block_file(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "master_tb.txt", 2.4e9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert bandwidth.main(["--name", "master_tb.txt"]) == 0
    assert float(capsys.readouterr().out.split()[2]) == pytest.approx(2400, rel=5e-3)


def test_command_with_file_and_name(tmp_path, capsys):
    path = write_record(tmp_path / "track_bw.txt", 1.3e9)
    assert bandwidth.main([str(path), "--name", "master_tb.txt"]) == 1
    assert "not both" in capsys.readouterr().err


def test_command_with_truncated_file(tmp_path, capsys):
    path = write_record(tmp_path / "track_bw.txt", 1.3e9)
    text = path.read_text()

    # cut in the first number of a row, as a run stopped while writing
    middle = text.index("\n", len(text) // 2) + 6
    path.write_text(text[:middle])

    assert bandwidth.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "track_bw.txt: line" in captured.err and "fields" in captured.err


def test_command_with_flat_response(tmp_path, capsys):
    time = np.arange(0, RECORD, 0.5e-12)
    source = source_wave(time)
    path = tmp_path / "flat.txt"
    write_table(path, {"time": time, "source": source, "output": source})

    assert bandwidth.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "flat.txt" in captured.err and "never falls" in captured.err


def test_command_with_ac_file(tmp_path, capsys):
    frequency = np.logspace(6, 10, 41)
    path = tmp_path / "track_bw.txt"
    write_table(path, {"frequency": frequency, "gain": 1 / np.sqrt(1 + (frequency / 1e9) ** 2)})

    assert bandwidth.main([str(path)]) == 1
    assert "no column 'time'" in capsys.readouterr().err
