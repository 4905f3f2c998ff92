# Slave hold droop

import sys
from collections import namedtuple

import numpy as np

from . import cli
from .edges import crossings, swings
from .table import MeasureError, read_table

DEFAULT_FILE = "droop.txt"

SETTLE_TIME = 20e-9
CLOSE_MARGIN = 5e-9
DECISION_MARGIN = 5e-9

# The sequencer holds the slave for all 256 counts of an 8-bit conversion
# whatever the comparator does, so a shorter interval is no whole conversion.
MINIMUM_INTERVAL = 2500e-9

# the droop bench converts 0.2 V and then 0.75 V
WINDOWS = 2

# flip and decision are None in a window where the comparator never flips
Hold = namedtuple("Hold", "start stop droop flip decision")


def hold_windows(time, slave_track, threshold):
    """(open, close) times of every window in which slave_track is low."""
    falls = crossings(time, slave_track, threshold, rising=False)
    rises = crossings(time, slave_track, threshold, rising=True)
    windows = []
    for fall in falls:
        later = rises[rises > fall]
        if later.size == 0:
            raise MeasureError(
                f"hold window opened at {fall * 1e9:.1f} ns does not close "
                "before the end of the file (the run stopped partway?)"
            )
        windows.append((float(fall), float(later[0])))
    return windows


def hold_interval(window):
    """Part of a hold window that is clear of the pedestal and the close."""
    opened, closed = window
    start, stop = opened + SETTLE_TIME, closed - CLOSE_MARGIN
    if stop - start < MINIMUM_INTERVAL:
        raise MeasureError(
            f"hold interval {start * 1e9:.1f} to {stop * 1e9:.1f} ns lasts "
            f"{(stop - start) * 1e9:.1f} ns, shorter than {MINIMUM_INTERVAL * 1e9:.0f} ns, "
            "so it is not a whole 8-bit conversion"
        )
    return start, stop


def largest_excursion(time, slave, start, stop):
    """Largest |v(t) - v(start)| from start to stop."""
    # Take the file's own points, not a uniform grid, so that a spike one
    # point wide is never stepped over.
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, slave)
    level = np.concatenate([[ends[0]], slave[inside], [ends[1]]])
    return float(np.max(np.abs(level - ends[0])))


def decision_droop(time, slave, start, flip):
    """Slave level change from start to just before the comparator flip."""
    # a flip inside the pedestal leaves nothing held before the decision
    decision = flip - DECISION_MARGIN
    if decision <= start:
        cli.progress(
            f"droop: comparator flips at {flip * 1e9:.1f} ns, before the hold "
            f"interval starts at {start * 1e9:.1f} ns, so no droop up to it can be measured"
        )
        return None
    return float(abs(np.interp(decision, time, slave) - np.interp(start, time, slave)))


def droop(time, slave_track, comparator_out, slave, windows=None):
    """Worst droop over the hold windows, worst droop up to a comparator
    flip (None if no window has a measurable one), and each window's Hold.
    windows, if given, is the number of hold windows that must be found."""
    time = np.asarray(time, dtype=float)
    slave_track = np.asarray(slave_track, dtype=float)
    comparator_out = np.asarray(comparator_out, dtype=float)
    slave = np.asarray(slave, dtype=float)

    # take vdd from the high level of slave_track, which idles in track
    threshold = slave_track.max() / 2
    found = hold_windows(time, slave_track, threshold) if swings(slave_track) else []
    if not found:
        raise MeasureError("no hold window (slave_track never falls and rises again)")
    if windows is not None and len(found) != windows:
        raise MeasureError(f"{len(found)} hold windows found, {windows} expected")

    flips = crossings(time, comparator_out, threshold, rising=True)
    holds = []
    for opened, closed in found:
        start, stop = hold_interval((opened, closed))
        value = largest_excursion(time, slave, start, stop)

        # find the first flip inside the window
        inside = flips[(flips > opened) & (flips < closed)]
        if inside.size == 0:
            holds.append(Hold(start, stop, value, None, None))
            continue
        flip = float(inside[0])
        holds.append(Hold(start, stop, value, flip, decision_droop(time, slave, start, flip)))

    worst = max(hold.droop for hold in holds)
    decisions = [hold.decision for hold in holds if hold.decision is not None]
    worst_decision = max(decisions) if decisions else None
    return worst, worst_decision, holds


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
        worst, worst_decision, holds = droop(
            table["time"], table["slave_track"], table["comparator_out"], table["slave"],
            windows=WINDOWS,
        )

    # report each window
    for hold in holds:
        line = (
            f"droop: hold {hold.start * 1e9:.1f} to {hold.stop * 1e9:.1f} ns: "
            f"{hold.droop * 1e3:.3f} mV"
        )
        if hold.flip is None:
            line += ", no comparator flip"
        elif hold.decision is None:
            line += f", comparator flip at {hold.flip * 1e9:.1f} ns inside the settling time"
        else:
            line += f", {hold.decision * 1e3:.3f} mV at the flip at {hold.flip * 1e9:.1f} ns"
        cli.progress(line)

    figures = {"droop_mv": worst * 1e3}
    if worst_decision is None:
        cli.progress(
            "droop: no hold window has a comparator flip after its settling time, "
            "so droop_at_decision_mv is not given"
        )
    else:
        figures["droop_at_decision_mv"] = worst_decision * 1e3
    return figures


def main(argv=None):
    return cli.run("droop", _figures, argv)


if __name__ == "__main__":
    sys.exit(main())
