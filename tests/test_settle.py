# Slave settling tests

import math

import numpy as np
import pytest

from measure import settle
from measure.table import MeasureError, write_table

EDGE = 100e-12
STROBES = (204.85e-9, 1104.85e-9)
HOLD = 400e-9


def ramp_logic(time, intervals, vdd):
    """High over each (start, stop), with 100 ps edges centred on the times."""
    corner_time, corner_value = [0.0], [0.0]
    for start, stop in intervals:
        corner_time += [start - EDGE / 2, start + EDGE / 2, stop - EDGE / 2, stop + EDGE / 2]
        corner_value += [0.0, vdd, vdd, 0.0]
    return np.interp(time, corner_time, corner_value), corner_time


def settle_columns(taus=(5e-9, 2e-9), openings=(50.37e-9, 50.37e-9), drifts=(0.0, 0.0),
                   levels=((0.66, 0.26), (0.26, 0.67)), vdd=1.8, end=None, seed=3):
    """Columns of a settle file: the slave decays exponentially from the first
    level of each step to the second after the strobe, then drifts."""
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
    slave = np.full_like(time, levels[0][0])
    for rise, tau, drift, (start, final) in zip(STROBES, taus, drifts, levels):
        since = time - rise
        after = since > 0
        slave[after] = (final + drift * since + (start - final) * np.exp(-since / tau))[after]
    return {"time": time, "strobe": strobe, "hold": hold,
            "sequencer_track": sequencer_track, "slave": slave}


def expected_settle(tau, start, final):
    return tau * math.log(abs(start - final) / 1e-3)


def test_exponential_settling():
    steps = settle.settling(**settle_columns())
    assert len(steps) == 2
    assert steps[0].settle == pytest.approx(expected_settle(5e-9, 0.66, 0.26), rel=2e-3)
    assert steps[1].settle == pytest.approx(expected_settle(2e-9, 0.26, 0.67), rel=2e-3)
    assert steps[0].final == pytest.approx(0.26, abs=1e-6)
    assert steps[0].opening == pytest.approx(50.37e-9, abs=1e-12)


def test_drift_is_not_settling():
    # a 3 mV/us droop moves the final level by 1.2 mV over the hold
    steps = settle.settling(**settle_columns(drifts=(-3e3, 3e3)))
    assert steps[0].settle == pytest.approx(expected_settle(5e-9, 0.66, 0.26), rel=2e-3)
    assert steps[0].drift == pytest.approx(-3e3, rel=1e-3)
    assert steps[1].drift == pytest.approx(3e3, rel=1e-3)


@pytest.mark.parametrize("taus", [(5e-9, 2e-9), (2e-9, 5e-9)])
@pytest.mark.parametrize("openings", [(50.4e-9, 59.6e-9), (59.6e-9, 50.4e-9)])
def test_worst_step_in_both_orders(tmp_path, capsys, taus, openings):
    path = tmp_path / "settle.txt"
    write_table(path, settle_columns(taus=taus, openings=openings, levels=((0.66, 0.26), (0.26, 0.66))))
    assert settle.main([str(path)]) == 0
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in captured.out.strip().splitlines())}
    slow = expected_settle(5e-9, 0.66, 0.26) * 1e9
    assert figures["settle_ns"] == pytest.approx(slow, rel=2e-3)
    assert figures["open_ns"] == pytest.approx(50.4, abs=1e-3)
    assert figures["settle_margin_ns"] == pytest.approx(50.4 - slow, rel=2e-3)
    assert figures["settle_fall_ns"] != pytest.approx(figures["settle_rise_ns"], rel=0.1)
    assert captured.err.count("settle: ") == 2


def test_slow_slave_gives_negative_margin(tmp_path, capsys):
    path = tmp_path / "settle.txt"
    write_table(path, settle_columns(taus=(12e-9, 2e-9)))
    assert settle.main([str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["settle_margin_ns"]) == pytest.approx(
        50.37 - expected_settle(12e-9, 0.66, 0.26) * 1e9, rel=2e-3)
    assert float(figures["settle_margin_ns"]) < 0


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


def test_missing_column(tmp_path, capsys):
    columns = settle_columns()
    del columns["sequencer_track"]
    path = tmp_path / "settle.txt"
    write_table(path, columns)
    assert settle.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "settle.txt: no column 'sequencer_track'" in captured.err


def test_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 1
    assert "settle.txt: file not found" in capsys.readouterr().err
