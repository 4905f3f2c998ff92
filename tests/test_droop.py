# Slave droop tests

import numpy as np
import pytest

from measure import droop
from measure.table import MeasureError, write_table

EDGE = 100e-12

# window shapes: (length, comparator flip after opening or None, level, slope, kick)
# Windows last 2570 ns like the bench's, so each interval is 2545 ns.
EARLY = (2570e-9, 300e-9, 0.52, 1.5e3, 0.5e-3)
LATE = (2570e-9, 2400e-9, 0.31, -1.0e3, -0.5e-3)
UNFLIPPED = (3000e-9, None, 0.45, -1.2e3, 0.0)
FLAT = (2570e-9, None, 0.40, 0.0, 0.0)

# EARLY: 1.5 mV/us over 2545 ns plus the kick, and 1.5 mV/us over 275 ns
EARLY_DROOP = 4.3175e-3
EARLY_DECISION = 0.4125e-3

# LATE: 1 mV/us down over 2545 ns plus the kick, and 1 mV/us over 2375 ns
LATE_DROOP = 3.045e-3
LATE_DECISION = 2.375e-3

# UNFLIPPED: 1.2 mV/us down over 2975 ns
UNFLIPPED_DROOP = 3.57e-3


def schedule(shapes, first=100e-9, gap=400e-9):
    """Absolute windows (open, close, flip, level, slope, kick) placed one after another."""
    windows, opened = [], first
    for length, flip, level, slope, kick in shapes:
        flip_time = None if flip is None else opened + flip
        windows.append((opened, opened + length, flip_time, level, slope, kick))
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
    to a steady drift, with the window's kick as a step 1 ns after the flip.
    While tracking, the slave follows a 100 mV sine."""
    end = windows[-1][1] + 300e-9 if end is None else end
    glitch = (windows[0][1] + 50e-9, windows[0][1] + 60e-9)
    flips = [(window[2], window[1]) for window in windows if window[2] is not None]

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
    for opened, closed, flip, level, slope, kick in windows:
        since = np.clip(time - opened, 0, None)
        held = level + slope * since + 0.010 * np.exp(-since / 1e-9)
        if flip is not None:
            held += kick * (time >= flip + 1e-9)
        inside = (time >= opened) & (time < closed)
        slave[inside] = held[inside]

    return {"time": time, "slave_track": vdd - hold, "comparator_out": comparator_out, "slave": slave}


def interval(window):
    return window[0] + 20e-9, window[1] - 5e-9


@pytest.mark.parametrize("shapes", [(EARLY, LATE), (LATE, EARLY)])
def test_worst_window_in_both_orders(shapes):
    # the worst droop and the worst droop at the flip come from different windows
    windows = schedule(shapes)
    worst, worst_decision, holds = droop.droop(**droop_columns(windows))
    expected = {EARLY: (EARLY_DROOP, EARLY_DECISION), LATE: (LATE_DROOP, LATE_DECISION)}

    assert len(holds) == 2
    for shape, window, hold in zip(shapes, windows, holds):
        print(f"{hold.start * 1e9:.1f} to {hold.stop * 1e9:.1f} ns: {hold.droop * 1e3:.4f} mV")
        assert hold.start == pytest.approx(interval(window)[0], abs=1e-12)
        assert hold.stop == pytest.approx(interval(window)[1], abs=1e-12)
        assert hold.flip == pytest.approx(window[2], abs=1e-12)
        assert hold.droop == pytest.approx(expected[shape][0], rel=1e-3)
        assert hold.decision == pytest.approx(expected[shape][1], rel=1e-3)
    assert worst == pytest.approx(EARLY_DROOP, rel=1e-3)
    assert worst_decision == pytest.approx(LATE_DECISION, rel=1e-3)


@pytest.mark.parametrize("shapes", [(UNFLIPPED, LATE), (LATE, UNFLIPPED)])
def test_worst_of_unequal_lengths(shapes):
    # the longer window without a flip has the worst droop and no decision
    worst, worst_decision, holds = droop.droop(**droop_columns(schedule(shapes)))
    assert [hold.flip is None for hold in holds] == [shape is UNFLIPPED for shape in shapes]
    assert worst == pytest.approx(UNFLIPPED_DROOP, rel=1e-3)
    assert worst_decision == pytest.approx(LATE_DECISION, rel=1e-3)


@pytest.mark.parametrize("vdd", [1.62, 1.98])
def test_supply_sets_threshold(vdd):
    worst, worst_decision, _ = droop.droop(**droop_columns(schedule([EARLY]), vdd=vdd))
    assert worst == pytest.approx(EARLY_DROOP, rel=1e-3)
    assert worst_decision == pytest.approx(EARLY_DECISION, rel=1e-3)


@pytest.mark.parametrize("peak", [2.5e-3, -2.5e-3])
def test_excursion_that_comes_back(peak):
    # A 2.5 mV bump with a 20 ns flat top and 100 ns slopes, in the middle
    # of a flat hold, ends where it began, so only its peak counts.
    windows = schedule([FLAT])
    columns = droop_columns(windows)
    start, stop = interval(windows[0])
    middle = (start + stop) / 2
    corners = [middle - 110e-9, middle - 10e-9, middle + 10e-9, middle + 110e-9]
    columns["slave"] += np.interp(columns["time"], corners, [0.0, peak, peak, 0.0])

    worst, worst_decision, _ = droop.droop(**columns)
    assert worst == pytest.approx(2.5e-3, rel=1e-3)
    assert worst_decision is None


def test_spike_one_point_wide():
    # A 3 mV spike on a single file point in a flat hold. A uniform grid of
    # 2001 points over the interval would step over it.
    windows = schedule([FLAT])
    columns = droop_columns(windows)
    start, stop = interval(windows[0])
    spike = np.argmin(np.abs(columns["time"] - (start + stop) / 2))
    columns["slave"][spike] += 3e-3

    worst, _, _ = droop.droop(**columns)
    assert worst == pytest.approx(3e-3, rel=1e-3)


def test_negative_droop():
    worst, worst_decision, holds = droop.droop(**droop_columns(schedule([LATE])))
    assert worst == pytest.approx(LATE_DROOP, rel=1e-3)
    assert worst_decision == pytest.approx(LATE_DECISION, rel=1e-3)
    assert holds[0].droop > 0 and holds[0].decision > 0


def test_kick_counted_after_decision():
    # 1 mV/us up with a 2 mV kick at 1000 ns: 2.545 + 2 mV over the
    # interval, 0.975 mV up to 5 ns before the flip
    shape = (2570e-9, 1000e-9, 0.5, 1.0e3, 2e-3)
    worst, worst_decision, _ = droop.droop(**droop_columns(schedule([shape])))
    assert worst == pytest.approx(4.545e-3, rel=1e-3)
    assert worst_decision == pytest.approx(0.975e-3, rel=1e-3)


def test_kick_against_the_drift():
    # 1 mV/us up to +0.981 mV, then a -4 mV kick to -3.019 mV, which the
    # drift brings back to -1.455 mV at the close. The drift between file
    # points (3 ns at most) sets the tolerance.
    shape = (2570e-9, 1000e-9, 0.5, 1.0e3, -4e-3)
    worst, worst_decision, _ = droop.droop(**droop_columns(schedule([shape])))
    assert worst == pytest.approx(3.019e-3, abs=4e-6)
    assert worst_decision == pytest.approx(0.975e-3, rel=1e-3)


def test_first_flip_decides():
    # the comparator drops for 10 ns at 1500 ns and rises again
    windows = schedule([(2570e-9, 1000e-9, 0.5, 1.0e3, 0.0)])
    columns = droop_columns(windows)
    opened = windows[0][0]
    dip = (columns["time"] > opened + 1500e-9) & (columns["time"] < opened + 1510e-9)
    columns["comparator_out"][dip] = 0.0

    _, worst_decision, holds = droop.droop(**columns)
    assert holds[0].flip == pytest.approx(opened + 1000e-9, abs=1e-12)
    assert worst_decision == pytest.approx(0.975e-3, rel=1e-3)


def test_flip_inside_pedestal(capsys):
    # the kick 13 ns after opening is part of the level at the interval's start
    shape = (2570e-9, 12e-9, 0.5, 1.0e3, 5e-3)
    worst, worst_decision, holds = droop.droop(**droop_columns(schedule([shape])))
    assert worst == pytest.approx(2.545e-3, rel=1e-3)
    assert worst_decision is None
    assert holds[0].decision is None
    assert "no droop up to it can be measured" in capsys.readouterr().err


@pytest.mark.parametrize("first", [True, False])
def test_flip_inside_pedestal_beside_a_late_flip(first):
    # only the window whose flip comes after the settling time gives a decision
    early = (2570e-9, 12e-9, 0.5, 1.0e3, 5e-3)
    shapes = [early, LATE] if first else [LATE, early]
    _, worst_decision, _ = droop.droop(**droop_columns(schedule(shapes)))
    assert worst_decision == pytest.approx(LATE_DECISION, rel=1e-3)


def test_command_with_flip_inside_pedestal(tmp_path, capsys):
    early = (2570e-9, 12e-9, 0.5, 1.0e3, 5e-3)
    path = tmp_path / "droop.txt"
    write_table(path, droop_columns(schedule([early, (2570e-9, 14e-9, 0.4, 1.0e3, 0.0)])))
    assert droop.main([str(path)]) == 0
    captured = capsys.readouterr()
    assert [line.split(" = ")[0] for line in captured.out.strip().splitlines()] == ["droop_mv"]
    assert "inside the settling time" in captured.err
    assert "droop_at_decision_mv is not given" in captured.err


def test_shortest_whole_conversion():
    # a 2530 ns window leaves a 2505 ns interval
    shape = (2530e-9, None, 0.5, 1.0e3, 0.0)
    worst, _, _ = droop.droop(**droop_columns(schedule([shape])))
    assert worst == pytest.approx(2.505e-3, rel=1e-3)


@pytest.mark.parametrize("first", [True, False])
def test_window_too_short(first):
    # a 2520 ns window leaves a 2495 ns interval, which fails beside a good window
    short = (2520e-9, 1000e-9, 0.5, 1.0e3, 0.0)
    shapes = [short, EARLY] if first else [EARLY, short]
    with pytest.raises(MeasureError, match="shorter than 2500 ns, so it is not a whole 8-bit"):
        droop.droop(**droop_columns(schedule(shapes)))


def test_command_with_short_window(tmp_path, capsys):
    path = tmp_path / "droop.txt"
    write_table(path, droop_columns(schedule([EARLY, (2520e-9, None, 0.5, 1.0e3, 0.0)])))
    assert droop.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "droop.txt: hold interval" in captured.err
    assert "not a whole 8-bit conversion" in captured.err


def test_no_window():
    columns = droop_columns(schedule([EARLY]))
    columns["slave_track"][:] = 1.8
    with pytest.raises(MeasureError, match="no hold window"):
        droop.droop(**columns)


def test_window_open_at_the_end():
    # a run cut off in its second 8-bit conversion
    windows = schedule([EARLY, LATE])
    with pytest.raises(MeasureError, match="opened at .* does not close"):
        droop.droop(**droop_columns(windows, end=windows[1][0] + 500e-9))


def test_command_with_run_cut_off(tmp_path, capsys):
    windows = schedule([EARLY, LATE])
    path = tmp_path / "droop.txt"
    write_table(path, droop_columns(windows, end=windows[1][0] + 500e-9))
    assert droop.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "does not close before the end of the file" in captured.err


def test_command_with_one_window(tmp_path, capsys):
    path = tmp_path / "droop.txt"
    write_table(path, droop_columns(schedule([EARLY])))
    assert droop.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "1 hold windows found, 2 expected" in captured.err


def test_command(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "droop.txt", droop_columns(schedule([LATE, EARLY])))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert droop.main([]) == 0
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.strip().splitlines())
    assert list(figures) == ["droop_mv", "droop_at_decision_mv"]
    assert float(figures["droop_mv"]) == pytest.approx(4.3175, rel=1e-3)
    assert float(figures["droop_at_decision_mv"]) == pytest.approx(2.375, rel=1e-3)
    assert captured.err.count("droop: hold ") == 2


def test_command_without_flip(tmp_path, capsys):
    path = tmp_path / "droop.txt"
    write_table(path, droop_columns(schedule([UNFLIPPED, FLAT])))
    assert droop.main([str(path)]) == 0
    captured = capsys.readouterr()
    name, value = captured.out.strip().split(" = ")
    assert name == "droop_mv"
    assert float(value) == pytest.approx(3.57, rel=1e-3)
    assert "no comparator flip" in captured.err
    assert "droop_at_decision_mv is not given" in captured.err


def test_command_with_missing_column(tmp_path, capsys):
    columns = droop_columns(schedule([EARLY]))
    del columns["comparator_out"]
    path = tmp_path / "droop.txt"
    write_table(path, columns)
    assert droop.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "droop.txt: no column 'comparator_out'" in captured.err
