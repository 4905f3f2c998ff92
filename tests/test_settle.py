# Slave settling tests

import math

import numpy as np
import pytest

from measure import settle
from measure.table import MeasureError, write_table

EDGE = 100e-12
STROBES = (204.85e-9, 1104.85e-9)
HOLD = 400e-9
TAIL_TAU = 150e-9

# strobe to final level, as the measure reads it
FINAL = HOLD - settle.FINAL_MARGIN

# the master holds the level this far below the slave, as the followers shift it
SHIFT = 0.03


def ramp_logic(time, intervals, vdd):
    """High over each (start, stop), with 100 ps edges centred on the times."""
    corner_time, corner_value = [0.0], [0.0]
    for start, stop in intervals:
        corner_time += [start - EDGE / 2, start + EDGE / 2, stop - EDGE / 2, stop + EDGE / 2]
        corner_value += [0.0, vdd, vdd, 0.0]
    return np.interp(time, corner_time, corner_value), corner_time


def settle_columns(taus=(5e-9, 2e-9), openings=(50.37e-9, 50.37e-9), droops=(0.0, 0.0),
                   drifts=None, tails=(0.0, 0.0), levels=((0.66, 0.26), (0.26, 0.67)),
                   vdd=1.8, end=None, seed=3):
    """Columns of a settle file. After each strobe the master holds the step's
    second level, less SHIFT, and droops at droops. The slave decays from the
    first level to the second, with a tail of tails volts decaying in
    TAIL_TAU, and drifts at drifts, which follow droops unless given."""
    drifts = droops if drifts is None else drifts
    end = STROBES[-1] + HOLD + 20e-9 if end is None else end
    strobes = [(rise, rise + 40e-9) for rise in STROBES]
    holds = [(rise + 20e-9, rise + HOLD) for rise in STROBES]
    tracks = [(0.0, STROBES[0] + openings[0])]
    tracks += [(STROBES[0] + 800e-9, STROBES[1] + openings[1]), (STROBES[1] + 800e-9, end + 1e-6)]

    # sample on an uneven grid that keeps the logic corners
    random = np.random.default_rng(seed)
    steps = np.cumsum(random.uniform(20e-12, 0.5e-9, int(end / 0.2e-9) + 10))
    corners = []
    for intervals in (strobes, holds, tracks):
        corners += ramp_logic([0.0], intervals, vdd)[1]
    time = np.unique(np.clip(np.concatenate([steps, corners, STROBES]), 0, end))

    # build the signals
    strobe, _ = ramp_logic(time, strobes, vdd)
    hold, _ = ramp_logic(time, holds, vdd)
    sequencer_track, _ = ramp_logic(time, tracks, vdd)
    held = np.full_like(time, levels[0][0] - SHIFT)
    slave = np.full_like(time, levels[0][0])
    for rise, tau, droop, drift, tail, (start, final) in zip(
            STROBES, taus, droops, drifts, tails, levels):
        since = time - rise
        after = since > 0
        held[after] = (final - SHIFT + droop * since)[after]
        slave[after] = (final + drift * since + (start - final - tail) * np.exp(-since / tau)
                        + tail * np.exp(-since / TAIL_TAU))[after]
    return {"time": time, "strobe": strobe, "hold": hold,
            "sequencer_track": sequencer_track, "held": held, "slave": slave}


def expected_settle(tau, start, final):
    return tau * math.log(abs(start - final) / 1e-3)


def expected_tail_settle(tail):
    """The slave stays within 1 mV of its level at FINAL once its tail has
    decayed to 1 mV more than it has left at FINAL."""
    left = abs(tail) * math.exp(-FINAL / TAIL_TAU)
    return TAIL_TAU * math.log(abs(tail) / (1e-3 + left))


def run_main(tmp_path, capsys, columns):
    path = tmp_path / "settle.txt"
    write_table(path, columns)
    assert settle.main([str(path)]) == 0
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in captured.out.strip().splitlines())}
    return figures, captured.err


def test_exponential_settling():
    steps = settle.settling(**settle_columns())
    assert len(steps) == 2
    assert steps[0].settle == pytest.approx(expected_settle(5e-9, 0.66, 0.26), rel=2e-3)
    assert steps[1].settle == pytest.approx(expected_settle(2e-9, 0.26, 0.67), rel=2e-3)
    assert steps[0].final == pytest.approx(0.26, abs=1e-6)
    assert steps[1].final == pytest.approx(0.67, abs=1e-6)
    assert steps[0].drift == pytest.approx(0.0, abs=1.0)
    assert steps[0].opening == pytest.approx(50.37e-9, abs=1e-12)


@pytest.mark.parametrize("droops", [(-3e3, -3e3), (-3e3, 3e3)])
def test_slave_following_a_drooping_master(droops):
    # a 3 mV/us droop moves the final level by 1.2 mV over the hold
    steps = settle.settling(**settle_columns(droops=droops))
    assert steps[0].settle == pytest.approx(expected_settle(5e-9, 0.66, 0.26), rel=2e-3)
    assert steps[1].settle == pytest.approx(expected_settle(2e-9, 0.26, 0.67), rel=2e-3)
    for step, droop in zip(steps, droops):
        assert step.drift == pytest.approx(droop, rel=1e-3)
    assert steps[0].final == pytest.approx(0.26 + droops[0] * FINAL, abs=1e-6)


@pytest.mark.parametrize("drifts, mismatched", [((0.0, -3e3), 0), ((-3e3, -6e3), 1)])
def test_slave_slope_other_than_the_master(drifts, mismatched):
    # The slave runs 3 mV/us above the master's slope in the fall and below
    # it in the rise, so it leaves the line by 1 mV 333 ns before the final time.
    steps = settle.settling(**settle_columns(taus=(2e-9, 2e-9), droops=(-3e3, -3e3), drifts=drifts))
    assert steps[mismatched].settle == pytest.approx(FINAL - 1e-3 / 3e3, rel=2e-3)
    assert steps[mismatched].settle > 55e-9
    assert steps[mismatched].slave_drift == pytest.approx(drifts[mismatched], rel=1e-3, abs=1.0)
    assert steps[mismatched].drift == pytest.approx(-3e3, rel=1e-3)
    other = 1 - mismatched
    start, final = ((0.66, 0.26), (0.26, 0.67))[other]
    assert steps[other].settle == pytest.approx(expected_settle(2e-9, start, final), rel=2e-3)


@pytest.mark.parametrize("tails", [(3e-3, 0.0), (0.0, -3e-3)])
def test_slow_tail_is_not_fitted_away(tmp_path, capsys, tails):
    figures, _ = run_main(tmp_path, capsys, settle_columns(tails=tails))
    tail_step, fast_step = ("fall", "rise") if tails[0] else ("rise", "fall")
    fast = {"fall": expected_settle(5e-9, 0.66, 0.26), "rise": expected_settle(2e-9, 0.26, 0.67)}
    slow = expected_tail_settle(3e-3)
    assert slow > 130e-9
    assert figures[f"settle_{tail_step}_ns"] == pytest.approx(slow * 1e9, rel=2e-3)
    assert figures[f"settle_{fast_step}_ns"] == pytest.approx(fast[fast_step] * 1e9, rel=2e-3)
    assert figures["settle_ns"] == pytest.approx(slow * 1e9, rel=2e-3)
    assert figures["settle_margin_ns"] == pytest.approx(50.37 - slow * 1e9, rel=2e-3)
    assert figures["settle_margin_ns"] < -80


@pytest.mark.parametrize("slews", [(-0.4e6, 0.0), (0.0, 0.4e6)])
def test_slewing_slave_has_no_final_level(slews):
    # the master holds still while the slave slews 0.4 mV/ns through the hold
    with pytest.raises(MeasureError, match="past half of the hold, so it has no final level"):
        settle.settling(**settle_columns(drifts=slews))


@pytest.mark.parametrize("levels, message", [
    (((0.66, 0.66), (0.66, 0.66)), "fall step at 0.6600 V and the rise step at 0.6600 V, 0 mV apart"),
    (((0.66, 0.40), (0.40, 0.67)), "fall step at 0.4000 V and the rise step at 0.6700 V, 270 mV apart"),
    (((0.66, 0.26), (0.26, 0.26)), "fall step at 0.2600 V and the rise step at 0.2600 V, 0 mV apart"),
    (((0.66, 0.26), (0.26, 0.53)), "fall step at 0.2600 V and the rise step at 0.5300 V, 270 mV apart"),
])
def test_stuck_slave_fails(levels, message):
    with pytest.raises(MeasureError, match=message + ", not 275 mV, so it never made the steps"):
        settle.settling(**settle_columns(levels=levels))


def test_stuck_slave_prints_no_figure(tmp_path, capsys):
    path = tmp_path / "settle.txt"
    write_table(path, settle_columns(levels=((0.66, 0.66), (0.66, 0.66))))
    assert settle.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "never made the steps" in captured.err


@pytest.mark.parametrize("taus", [(5e-9, 2e-9), (2e-9, 5e-9)])
@pytest.mark.parametrize("openings", [(50.4e-9, 59.6e-9), (59.6e-9, 50.4e-9)])
def test_worst_step_in_both_orders(tmp_path, capsys, taus, openings):
    columns = settle_columns(taus=taus, openings=openings, levels=((0.66, 0.26), (0.26, 0.66)))
    figures, progress = run_main(tmp_path, capsys, columns)
    slow = expected_settle(5e-9, 0.66, 0.26) * 1e9
    assert figures["settle_ns"] == pytest.approx(slow, rel=2e-3)
    assert figures["open_ns"] == pytest.approx(50.4, abs=1e-3)
    assert figures["settle_margin_ns"] == pytest.approx(50.4 - slow, rel=2e-3)
    assert figures["settle_fall_ns"] != pytest.approx(figures["settle_rise_ns"], rel=0.1)
    assert progress.count("settle: ") == 2


def test_slow_slave_gives_negative_margin(tmp_path, capsys):
    figures, _ = run_main(tmp_path, capsys, settle_columns(taus=(12e-9, 2e-9)))
    assert figures["settle_margin_ns"] == pytest.approx(
        50.37 - expected_settle(12e-9, 0.66, 0.26) * 1e9, rel=2e-3)
    assert figures["settle_margin_ns"] < 0


@pytest.mark.parametrize("tau", [40e-9, 60e-9])
def test_unsettled_slave_fails(tau):
    with pytest.raises(MeasureError, match="so it has no final level"):
        settle.settling(**settle_columns(taus=(tau, 2e-9)))


def test_run_cut_off_in_second_hold():
    with pytest.raises(MeasureError, match="does not let go .* stopped partway"):
        settle.settling(**settle_columns(end=STROBES[1] + 200e-9))


def test_one_strobe_fails():
    columns = settle_columns()
    columns["strobe"][columns["time"] > 1000e-9] = 0.0
    with pytest.raises(MeasureError, match="1 strobes found, 2 expected"):
        settle.settling(**columns)


def test_slave_never_opened():
    columns = settle_columns()
    columns["sequencer_track"][:] = 1.8
    with pytest.raises(MeasureError, match="never opens the slave"):
        settle.settling(**columns)


@pytest.mark.parametrize("name", ["sequencer_track", "held"])
def test_missing_column(tmp_path, capsys, name):
    columns = settle_columns()
    del columns[name]
    path = tmp_path / "settle.txt"
    write_table(path, columns)
    assert settle.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"settle.txt: no column '{name}'" in captured.err


def test_nan_in_held(tmp_path, capsys):
    path = tmp_path / "settle.txt"
    write_table(path, settle_columns())
    lines = path.read_text().splitlines()
    fields = lines[2000].split()
    fields[4] = "nan"
    lines[2000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert settle.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "line 2001: 'nan' is not a finite number" in captured.err


def test_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 1
    assert "settle.txt: file not found" in capsys.readouterr().err
