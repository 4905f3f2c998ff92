# Slave droop tests

import numpy as np
import pytest

from measure import droop
from measure.table import MeasureError, write_table

EDGE = 100e-12

# window shapes: (length, comparator flip after opening or None, level, slope)
FLIPPED = (2700e-9, 1500e-9, 0.52, 1.2e3)
UNFLIPPED = (3000e-9, None, 0.31, -0.5e3)
SMALL = (2700e-9, 1500e-9, 0.60, 0.4e3)


def schedule(shapes, first=100e-9, gap=400e-9):
    """Absolute windows (open, close, flip, level, slope) placed one after another."""
    windows, opened = [], first
    for length, flip, level, slope in shapes:
        windows.append((opened, opened + length, None if flip is None else opened + flip, level, slope))
        opened += length + gap
    return windows


def logic(time, intervals, vdd):
    """High over each (start, stop), with 100 ps edges centred on the times."""
    corner_time, corner_value = [0.0], [0.0]
    for start, stop in sorted(intervals):
        corner_time += [start - EDGE / 2, start + EDGE / 2, stop - EDGE / 2, stop + EDGE / 2]
        corner_value += [0.0, vdd, vdd, 0.0]
    return np.interp(time, corner_time, corner_value), corner_time


def droop_columns(windows, vdd=1.8, end=None, seed=5):
    """Columns of a droop file. slave_track is low in each window,
    comparator_out is high from the flip to the window's close with one
    glitch while tracking, and the held level settles from a 10 mV pedestal
    to a steady drift, with a 20 mV kick 1 ns after the flip. While
    tracking, the slave follows a 100 mV sine."""
    end = windows[-1][1] + 300e-9 if end is None else end
    glitch = (windows[0][1] + 50e-9, windows[0][1] + 60e-9)
    flips = [(flip, closed) for _, closed, flip, _, _ in windows if flip is not None]

    # sample on an uneven grid that keeps the logic corners
    random = np.random.default_rng(seed)
    _, track_corners = logic([0.0], [window[:2] for window in windows], vdd)
    _, flip_corners = logic([0.0], flips + [glitch], vdd)
    steps = np.cumsum(random.uniform(10e-12, 3e-9, int(end / 1e-9) + 10))
    time = np.unique(np.clip(np.concatenate([steps, track_corners, flip_corners]), 0, end))

    # build the logic signals
    hold, _ = logic(time, [window[:2] for window in windows], vdd)
    comparator_out, _ = logic(time, flips + [glitch], vdd)

    # build the slave level
    slave = 0.45 + 0.05 * np.sin(2 * np.pi * time / 90e-9)
    for opened, closed, flip, level, slope in windows:
        since = np.clip(time - opened, 0, None)
        held = level + slope * since + 0.010 * np.exp(-since / 1e-9)
        if flip is not None:
            held += 0.020 * (time >= flip + 1e-9)
        inside = (time >= opened) & (time < closed)
        slave[inside] = held[inside]

    return {"time": time, "slave_track": vdd - hold, "comparator_out": comparator_out, "slave": slave}


def expected_droop(window):
    opened, closed, flip, _, slope = window
    stop = (flip if flip is not None else closed) - 5e-9
    length = stop - (opened + 20e-9)
    return max(abs(slope) * length, abs(slope) * 2560e-9)


def test_expected_values_cover_both_branches():
    # a short interval is scaled up to a conversion, a long one is not
    flipped, unflipped = schedule([FLIPPED, UNFLIPPED])
    assert expected_droop(flipped) == pytest.approx(1.2e3 * 2560e-9)
    assert expected_droop(unflipped) == pytest.approx(0.5e3 * 2975e-9)


@pytest.mark.parametrize("shapes", [(FLIPPED, UNFLIPPED), (UNFLIPPED, FLIPPED)])
def test_worst_window_in_both_orders(shapes):
    windows = schedule(shapes)
    worst, results = droop.droop(**droop_columns(windows))

    assert len(results) == 2
    for window, (start, stop, value) in zip(windows, results):
        assert start == pytest.approx(window[0] + 20e-9, abs=1e-12)
        assert value == pytest.approx(expected_droop(window), rel=1e-3)
    assert worst == pytest.approx(1.2e3 * 2560e-9, rel=1e-3)


@pytest.mark.parametrize("shapes", [(FLIPPED, SMALL), (SMALL, FLIPPED)])
def test_worst_of_similar_windows(shapes):
    worst, _ = droop.droop(**droop_columns(schedule(shapes)))
    assert worst == pytest.approx(1.2e3 * 2560e-9, rel=1e-3)


@pytest.mark.parametrize("vdd", [1.62, 1.98])
def test_supply_sets_threshold(vdd):
    worst, _ = droop.droop(**droop_columns(schedule([FLIPPED]), vdd=vdd))
    assert worst == pytest.approx(1.2e3 * 2560e-9, rel=1e-3)


def test_step_inside_interval():
    # a 3 mV step at the middle of a flat interval of length L gives a
    # least-squares slope of 1.5 * 3 mV / L
    windows = schedule([(2700e-9, 1500e-9, 0.5, 0.0)])
    opened, _, flip, _, _ = windows[0]
    columns = droop_columns(windows)
    start, stop = opened + 20e-9, flip - 5e-9
    columns["slave"][(columns["time"] >= (start + stop) / 2) & (columns["time"] < flip)] += 0.003
    worst, _ = droop.droop(**columns)
    assert worst == pytest.approx(1.5 * 0.003 / (stop - start) * 2560e-9, rel=0.01)


def test_no_window():
    columns = droop_columns(schedule([FLIPPED]))
    columns["slave_track"][:] = 1.8
    with pytest.raises(MeasureError, match="no hold window"):
        droop.droop(**columns)


def test_window_open_at_the_end(capsys):
    windows = schedule([FLIPPED, UNFLIPPED])
    worst, results = droop.droop(**droop_columns(windows, end=windows[1][0] + 500e-9))
    assert len(results) == 1
    assert worst == pytest.approx(1.2e3 * 2560e-9, rel=1e-3)
    assert "does not close" in capsys.readouterr().err


def test_short_interval():
    columns = droop_columns(schedule([(2700e-9, 70e-9, 0.5, 1e3)]))
    with pytest.raises(MeasureError, match="shorter than 50 ns"):
        droop.droop(**columns)


def test_command(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "droop.txt", droop_columns(schedule([UNFLIPPED, FLIPPED])))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert droop.main([]) == 0
    captured = capsys.readouterr()
    name, value = captured.out.strip().split(" = ")
    assert name == "droop_mv"
    assert float(value) == pytest.approx(3.072, rel=1e-3)
    assert captured.err.count(" mV") == 2


def test_command_with_missing_column(tmp_path, capsys):
    columns = droop_columns(schedule([FLIPPED]))
    del columns["comparator_out"]
    path = tmp_path / "droop.txt"
    write_table(path, columns)
    assert droop.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "droop.txt: no column 'comparator_out'" in captured.err
