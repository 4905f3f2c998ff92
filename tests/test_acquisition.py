# Slave acquisition tests

import math

import numpy as np
import pytest

from measure import acquisition
from measure.table import MeasureError, write_table

DELAYS = (0.5, 0.75, 1, 1.25, 1.5, 1.75, 2, 2.25, 2.5, 2.75, 3, 5, 10, 20, 50)
RISE_DC, FALL_DC = 0.6886, 0.2683


def decay(amplitude_mv, tau_ns):
    return lambda delay: amplitude_mv * math.exp(-delay / tau_ns)


def settled(delay):
    return 0.0


def bumped(base, at_ns, bump_mv):
    return lambda delay: base(delay) + (bump_mv if delay == at_ns else 0.0)


def runs(rise, fall, rise_dc=RISE_DC, fall_dc=FALL_DC, rise_delays=DELAYS, fall_delays=DELAYS):
    """Columns in bench order, each direction's DC run and then its edges.
    rise and fall give the error in mV at a delay in ns."""
    delay, direction, slave = [], [], []
    for sense, error, dc, delays in ((1, rise, rise_dc, rise_delays), (-1, fall, fall_dc, fall_delays)):
        delay += [-1.0] + list(delays)
        direction += [sense] * (len(delays) + 1)
        slave += [dc] + [dc + error(value) * 1e-3 for value in delays]
    return {"delay_ns": np.array(delay, dtype=float),
            "direction": np.array(direction, dtype=float),
            "slave": np.array(slave)}


def measure(columns):
    rise, fall = acquisition.acquisition(**{
        "delay": columns["delay_ns"], "direction": columns["direction"], "slave": columns["slave"]
    })
    for result in (rise, fall):
        print(f"{result.name}: {result.acquisition:g} ns, {result.error_1ns:+.3f} mV at 1 ns, "
              f"worst after {result.worst:+.3f} mV")
    return rise, fall


def run_command(tmp_path, capsys, columns):
    path = tmp_path / "acquisition.txt"
    write_table(path, columns)
    status = acquisition.main([str(path)])
    captured = capsys.readouterr()
    print(captured.err, end="")
    figures = dict(line.split(" = ") for line in captured.out.strip().splitlines())
    return status, {name: float(value) for name, value in figures.items()}, captured.err


def fails(tmp_path, capsys, columns, message):
    """Check that the command fails on columns, naming the file and the fault."""
    status, figures, err = run_command(tmp_path, capsys, columns)
    assert status == 1
    assert figures == {}
    assert "acquisition.txt: " in err
    assert message in err


# 20 mV over 0.3 ns is under 1 mV from 0.899 ns, so from the 1 ns delay
# (0.713 mV there, 1.64 mV at 0.75 ns). Over 0.6 ns it is under 1 mV from
# 1.797 ns, so from 2 ns (1.08 mV at 1.75 ns), with 3.777 mV at 1 ns.
FAST = decay(20.0, 0.3)
SLOW = decay(-20.0, 0.6)


@pytest.mark.parametrize("slow_rise", [True, False])
def test_exponential_decay_in_both_orders(slow_rise):
    rise, fall = measure(runs(SLOW, FAST) if slow_rise else runs(FAST, SLOW))
    slow, fast = (rise, fall) if slow_rise else (fall, rise)

    assert (rise.name, fall.name) == ("rise", "fall")
    assert (rise.dc, fall.dc) == (pytest.approx(RISE_DC), pytest.approx(FALL_DC))
    assert slow.acquisition == 2.0
    assert fast.acquisition == 1.0
    assert slow.error_1ns == pytest.approx(-20.0 * math.exp(-1 / 0.6), abs=1e-6)
    assert fast.error_1ns == pytest.approx(20.0 * math.exp(-1 / 0.3), abs=1e-6)
    assert slow.worst == pytest.approx(-20.0 * math.exp(-2 / 0.6), abs=1e-6)
    assert fast.worst == pytest.approx(20.0 * math.exp(-1 / 0.3), abs=1e-6)


@pytest.mark.parametrize("slow_rise", [True, False])
def test_command_takes_the_worse_direction(tmp_path, monkeypatch, capsys, slow_rise):
    columns = runs(SLOW, FAST) if slow_rise else runs(FAST, SLOW)
    write_table(tmp_path / "acquisition.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert acquisition.main([]) == 0

    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.strip().splitlines())
    assert list(figures) == ["acquisition_ns", "error_1ns_mv", "acquisition_rise_ns", "acquisition_fall_ns"]
    assert float(figures["acquisition_ns"]) == pytest.approx(2.0)
    assert float(figures["error_1ns_mv"]) == pytest.approx(-3.7775, abs=1e-3)
    assert float(figures["acquisition_rise_ns"]) == pytest.approx(2.0 if slow_rise else 1.0)
    assert float(figures["acquisition_fall_ns"]) == pytest.approx(1.0 if slow_rise else 2.0)
    assert captured.err.count("acquisition: ") == 2
    assert "acquisition: rise, DC level 0.6886 V" in captured.err
    assert "acquisition: fall, DC level 0.2683 V" in captured.err


@pytest.mark.parametrize("rise_bump, fall_bump", [(5, 2.5), (2.5, 5)])
def test_error_that_comes_back(tmp_path, capsys, rise_bump, fall_bump):
    # Each error is under 1 mV from 1 ns, then rises to 1.5 mV at one later
    # delay. The figure is the delay after that excursion, 10 ns after one at
    # 5 ns and 2.75 ns after one at 2.5 ns.
    rise = bumped(FAST, rise_bump, 1.5)
    fall = bumped(decay(-20.0, 0.3), fall_bump, -1.5)
    status, figures, _ = run_command(tmp_path, capsys, runs(rise, fall))
    after = {5: 10.0, 2.5: 2.75}

    assert status == 0
    assert figures["acquisition_rise_ns"] == pytest.approx(after[rise_bump])
    assert figures["acquisition_fall_ns"] == pytest.approx(after[fall_bump])
    assert figures["acquisition_ns"] == pytest.approx(10.0)


def test_worst_error_after_the_acquisition_time():
    # a -0.9 mV step from 20 ns, after 1.2 mV at 10 ns
    def rise(delay):
        return {10: 1.2, 20: -0.9, 50: -0.9}.get(delay, 0.3)

    result, _ = measure(runs(rise, settled))
    assert result.acquisition == 20.0
    assert result.worst == pytest.approx(-0.9, abs=1e-6)


@pytest.mark.parametrize("error_mv", [0.95, -0.95])
def test_first_delay_already_within(error_mv):
    rise, fall = measure(runs(lambda delay: error_mv, settled))
    assert rise.acquisition == 0.5
    assert fall.acquisition == 0.5
    assert rise.worst == pytest.approx(error_mv, abs=1e-6)
    assert rise.error_1ns == pytest.approx(error_mv, abs=1e-6)


@pytest.mark.parametrize("rise_mv, fall_mv, expected_mv", [
    (3.0, -5.0, -5.0), (-3.0, 5.0, 5.0), (5.0, -3.0, 5.0), (-5.0, 3.0, -5.0),
])
def test_error_at_1ns_keeps_its_sign(tmp_path, capsys, rise_mv, fall_mv, expected_mv):
    def at_1ns(error_mv):
        return lambda delay: error_mv if delay == 1 else 0.0

    status, figures, _ = run_command(tmp_path, capsys, runs(at_1ns(rise_mv), at_1ns(fall_mv)))
    assert status == 0
    assert figures["error_1ns_mv"] == pytest.approx(expected_mv, abs=1e-6)
    assert figures["acquisition_ns"] == pytest.approx(1.25)


def test_unsorted_rows():
    columns = runs(SLOW, FAST)
    order = np.random.default_rng(7).permutation(columns["delay_ns"].size)
    rise, fall = measure({name: values[order] for name, values in columns.items()})
    assert (rise.acquisition, fall.acquisition) == (2.0, 1.0)


@pytest.mark.parametrize("last_mv", [1.8, -1.8])
@pytest.mark.parametrize("late", ["rise", "fall"])
def test_no_figure_when_still_off_at_the_longest_delay(tmp_path, capsys, late, last_mv):
    def still_off(delay):
        return last_mv if delay == 50 else FAST(delay)

    columns = runs(still_off, FAST) if late == "rise" else runs(FAST, still_off)
    fails(tmp_path, capsys, columns,
          f"{late} direction: the slave is still {last_mv:+.2f} mV off its DC level at the "
          "longest delay, 50 ns, so the acquisition time is longer than the bench probes")


def test_missing_file(tmp_path, capsys):
    assert acquisition.main([str(tmp_path / "acquisition.txt")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "acquisition.txt: file not found" in captured.err


def test_no_file_and_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert acquisition.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


@pytest.mark.parametrize("column", ["delay_ns", "direction", "slave"])
def test_missing_column(tmp_path, capsys, column):
    columns = runs(SLOW, FAST)
    del columns[column]
    fails(tmp_path, capsys, columns, f"no column '{column}'")


@pytest.mark.parametrize("text, message", [
    ("", "file is empty"),
    (" delay_ns direction slave\n", "0 data rows, at least 1 needed"),
    (" delay_ns direction slave slave\n -1 1 0.69 0.69\n", "column 'slave' appears more than once"),
    (" -1 1 0.69\n 0.5 1 0.70\n", "no header line"),
    (" delay_ns direction slave\n -1 1 0.69\n 0.5 1\n", "line 3 has 2 fields, the header has 3"),
    (" delay_ns direction slave\n -1 1 0.69\n 0.5 1 0.7x\n", "line 3: '0.7x' is not a finite number"),
    (" delay_ns direction slave\n -1 1 nan\n 0.5 1 0.70\n", "line 2: 'nan' is not a finite number"),
])
def test_unreadable_file(tmp_path, capsys, text, message):
    path = tmp_path / "acquisition.txt"
    path.write_text(text, encoding="ascii")
    assert acquisition.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"acquisition.txt: {message}" in captured.err


def test_run_cut_off_in_the_second_direction(tmp_path, capsys):
    # the fall direction stops after its 5 ns run
    columns = runs(SLOW, FAST)
    kept = columns["delay_ns"].size - 3
    fails(tmp_path, capsys, {name: values[:kept] for name, values in columns.items()},
          "the two directions have different delays: 10, 20, 50 ns only in rise")


@pytest.mark.parametrize("sense", [1, -1])
def test_different_delay_grids(tmp_path, capsys, sense):
    shorter = tuple(value for value in DELAYS if value != 2.25) + (100,)
    if sense == 1:
        columns, message = runs(SLOW, FAST, rise_delays=shorter), "100 ns only in rise and 2.25 ns only in fall"
    else:
        columns, message = runs(SLOW, FAST, fall_delays=shorter), "2.25 ns only in rise and 100 ns only in fall"
    fails(tmp_path, capsys, columns, f"the two directions have different delays: {message}")


@pytest.mark.parametrize("sense, name", [(1, "rise"), (-1, "fall")])
def test_no_dc_row(tmp_path, capsys, sense, name):
    columns = runs(SLOW, FAST)
    kept = ~((columns["direction"] == sense) & (columns["delay_ns"] == -1))
    fails(tmp_path, capsys, {key: values[kept] for key, values in columns.items()},
          f"{name} direction has 0 DC rows (delay -1), 1 expected")


@pytest.mark.parametrize("sense, name", [(1, "rise"), (-1, "fall")])
def test_two_dc_rows(tmp_path, capsys, sense, name):
    columns = runs(SLOW, FAST)
    extra = np.flatnonzero((columns["direction"] == sense) & (columns["delay_ns"] == -1))[0]
    fails(tmp_path, capsys, {key: np.insert(values, extra, values[extra]) for key, values in columns.items()},
          f"{name} direction has 2 DC rows (delay -1), 1 expected")


@pytest.mark.parametrize("value", [0.0, 2.0, 0.5])
def test_direction_not_plus_or_minus_one(tmp_path, capsys, value):
    columns = runs(SLOW, FAST)
    columns["direction"][5] = value
    fails(tmp_path, capsys, columns, f"data row 6 has direction {value:g}, not +1 or -1")


@pytest.mark.parametrize("sense, name", [(1, "rise"), (-1, "fall")])
def test_direction_without_edge_rows(tmp_path, capsys, sense, name):
    columns = runs(SLOW, FAST)
    kept = (columns["direction"] != sense) | (columns["delay_ns"] == -1)
    fails(tmp_path, capsys, {key: values[kept] for key, values in columns.items()},
          f"{name} direction has no edge rows, only its DC run")


@pytest.mark.parametrize("sense, name", [(1, "rise"), (-1, "fall")])
def test_direction_missing(tmp_path, capsys, sense, name):
    columns = runs(SLOW, FAST)
    kept = columns["direction"] != sense
    fails(tmp_path, capsys, {key: values[kept] for key, values in columns.items()},
          f"no rows of the {name} direction ({sense:+d})")


@pytest.mark.parametrize("sense, name", [(1, "rise"), (-1, "fall")])
def test_repeated_delay(tmp_path, capsys, sense, name):
    columns = runs(SLOW, FAST)
    row = np.flatnonzero((columns["direction"] == sense) & (columns["delay_ns"] == 1.5))[0]
    columns["delay_ns"][row] = 1.25
    fails(tmp_path, capsys, columns, f"{name} direction has delay 1.25 ns more than once")


@pytest.mark.parametrize("delay", [0.0, -2.0])
def test_delay_neither_dc_nor_positive(tmp_path, capsys, delay):
    columns = runs(SLOW, FAST)
    columns["delay_ns"][3] = delay
    fails(tmp_path, capsys, columns, "data row 4 (direction +1, delay")


def test_no_row_at_1ns(tmp_path, capsys):
    grid = tuple(value for value in DELAYS if value != 1)
    fails(tmp_path, capsys, runs(SLOW, FAST, rise_delays=grid, fall_delays=grid),
          "rise direction has no row at 1 ns")


@pytest.mark.parametrize("row", [1, 20])
def test_failed_measure_sentinel(tmp_path, capsys, row):
    columns = runs(SLOW, FAST)
    columns["slave"][row - 1] = -1.0
    fails(tmp_path, capsys, columns, "the slave level is -1 V, negative")


def test_nan_slave_level():
    columns = runs(SLOW, FAST)
    columns["slave"][7] = np.nan
    with pytest.raises(MeasureError, match=r"data row 8 \(direction \+1, delay 2 ns\): the slave level is NaN"):
        measure(columns)


@pytest.mark.parametrize("rise_dc, fall_dc, name, shown", [
    (0.95, 0.27, "rise", "0.9500"), (0.69, 0.05, "fall", "0.0500"),
])
def test_dc_level_out_of_range(tmp_path, capsys, rise_dc, fall_dc, name, shown):
    fails(tmp_path, capsys, runs(SLOW, FAST, rise_dc=rise_dc, fall_dc=fall_dc),
          f"{name} direction: the DC level {shown} V is outside 0.1 to 0.9 V")


def test_dc_runs_at_the_first_level(tmp_path, capsys):
    # Each DC run holds its edge's first level, so the rise reads the fall's
    # final level. The edges settle to 0.6886 V and 0.2683 V.
    def rise(delay):
        return (RISE_DC - FALL_DC) * 1e3 + FAST(delay)

    def fall(delay):
        return (FALL_DC - RISE_DC) * 1e3 + FAST(delay)

    fails(tmp_path, capsys, runs(rise, fall, rise_dc=FALL_DC, fall_dc=RISE_DC),
          "the rise DC level 0.2683 V is not at least 275 mV above the fall DC level 0.6886 V")
