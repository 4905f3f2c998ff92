# Track bandwidth tests

import numpy as np
import pytest

from measure import bandwidth
from measure.table import MeasureError, write_table


def one_pole(corner, low_gain=0.93, points_per_decade=20, start=1e6, stop=1e10):
    decades = np.log10(stop / start)
    frequency = np.logspace(np.log10(start), np.log10(stop), int(decades * points_per_decade) + 1)
    return frequency, low_gain / np.sqrt(1 + (frequency / corner) ** 2)


@pytest.mark.parametrize("corner", [247e6, 612e6, 1.9e9])
def test_one_pole_corner(corner):
    frequency, gain = one_pole(corner)
    assert bandwidth.bandwidth(frequency, gain) == pytest.approx(corner, rel=2e-3)


def test_coarse_sweep_interpolates():
    frequency, gain = one_pole(612e6, points_per_decade=4)
    assert bandwidth.bandwidth(frequency, gain) == pytest.approx(612e6, rel=0.02)


def test_relative_to_lowest_frequency():
    # a gain well below one must not move the corner
    frequency, gain = one_pole(612e6, low_gain=0.31)
    assert bandwidth.bandwidth(frequency, gain) == pytest.approx(612e6, rel=2e-3)


def test_peaking_takes_first_fall():
    # second-order response with Q = 1, whose -3 dB point is 1.272 times f0
    frequency = np.logspace(6, 10, 401)
    natural = 400e6
    ratio = frequency / natural
    gain = 1 / np.sqrt((1 - ratio ** 2) ** 2 + ratio ** 2)
    assert bandwidth.bandwidth(frequency, gain) == pytest.approx(1.272 * natural, rel=3e-3)


def test_gain_that_never_falls():
    frequency, gain = one_pole(5e9, stop=1e9)
    with pytest.raises(MeasureError, match="never falls 3 dB"):
        bandwidth.bandwidth(frequency, gain)


def test_gain_in_db_is_refused():
    frequency, gain = one_pole(612e6)
    with pytest.raises(MeasureError, match="positive magnitude"):
        bandwidth.bandwidth(frequency, 20 * np.log10(gain))


def test_command_reads_run_folder(tmp_path, monkeypatch, capsys):
    frequency, gain = one_pole(733e6)
    write_table(tmp_path / "track_bw.txt", {"frequency": frequency, "gain": gain})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert bandwidth.main([]) == 0
    output = capsys.readouterr().out.split()
    assert output[:2] == ["bw_mhz", "="]
    assert float(output[2]) == pytest.approx(733, rel=2e-3)


def test_command_fails_without_corner(tmp_path, capsys):
    frequency, gain = one_pole(5e9, stop=1e9)
    path = tmp_path / "flat.txt"
    write_table(path, {"frequency": frequency, "gain": gain})

    assert bandwidth.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "flat.txt" in captured.err and "never falls" in captured.err
