# Slave hold droop

import sys

import numpy as np

from . import cli
from .edges import crossings, swings
from .table import MeasureError, read_table

DEFAULT_FILE = "droop.txt"

SETTLE_TIME = 20e-9
COMPARATOR_MARGIN = 5e-9
MINIMUM_INTERVAL = 50e-9

# one 8-bit conversion of 256 clocks at 100 MHz
CONVERSION_TIME = 2560e-9

FIT_POINTS = 2001


def hold_windows(time, slave_track, threshold):
    """(open, close) times of every window in which slave_track is low."""
    falls = crossings(time, slave_track, threshold, rising=False)
    rises = crossings(time, slave_track, threshold, rising=True)
    windows = []
    for fall in falls:
        later = rises[rises > fall]
        if later.size == 0:
            cli.progress(
                f"droop: hold window opened at {fall * 1e9:.1f} ns "
                "does not close before the end of the file, ignored"
            )
            continue
        windows.append((float(fall), float(later[0])))
    return windows


def fit_interval(window, comparator_flips):
    """Part of a hold window that is clear of the pedestal and the comparator kick."""
    opened, closed = window
    inside = comparator_flips[(comparator_flips > opened) & (comparator_flips < closed)]
    end = inside[0] if inside.size else closed
    return opened + SETTLE_TIME, end - COMPARATOR_MARGIN


def interval_droop(time, slave, start, stop):
    """Droop over an interval, scaled up to a whole 8-bit conversion."""
    if stop - start < MINIMUM_INTERVAL:
        raise MeasureError(
            f"fit interval {start * 1e9:.1f} to {stop * 1e9:.1f} ns is shorter than "
            f"{MINIMUM_INTERVAL * 1e9:.0f} ns"
        )

    # Resample on a uniform grid so that the fit weighs time evenly, whatever
    # the simulator's step.
    grid = np.linspace(start, stop, FIT_POINTS)
    level = np.interp(grid, time, slave)
    slope = np.polyfit(grid - start, level, 1)[0]

    return max(abs(level[-1] - level[0]), abs(slope) * CONVERSION_TIME)


def droop(time, slave_track, comparator_out, slave):
    """Worst droop over the hold windows, and each window's (start, stop, droop)."""
    time = np.asarray(time, dtype=float)
    slave_track = np.asarray(slave_track, dtype=float)
    comparator_out = np.asarray(comparator_out, dtype=float)
    slave = np.asarray(slave, dtype=float)

    # take vdd from the high level of slave_track, which idles in track
    threshold = slave_track.max() / 2
    windows = hold_windows(time, slave_track, threshold) if swings(slave_track) else []
    if not windows:
        raise MeasureError("no hold window (slave_track never falls and rises again)")

    flips = crossings(time, comparator_out, threshold, rising=True)
    results = []
    for window in windows:
        start, stop = fit_interval(window, flips)
        results.append((start, stop, interval_droop(time, slave, start, stop)))
    return max(result[2] for result in results), results


def _figures(argv):
    parser = cli.single_file_parser(
        "droop", DEFAULT_FILE, "Slave droop over one 8-bit conversion, worst hold window."
    )
    arguments = parser.parse_args(argv)
    path = cli.input_path(arguments.file, DEFAULT_FILE)

    with cli.reading(path):
        table = read_table(
            path, required=("time", "slave_track", "comparator_out", "slave"), min_rows=2
        )
        worst, results = droop(
            table["time"], table["slave_track"], table["comparator_out"], table["slave"]
        )

    for start, stop, value in results:
        cli.progress(
            f"droop: {start * 1e9:.1f} to {stop * 1e9:.1f} ns: {value * 1e3:.3f} mV"
        )
    return {"droop_mv": worst * 1e3}


def main(argv=None):
    return cli.run("droop", _figures, argv)


if __name__ == "__main__":
    sys.exit(main())
