# Slave acquisition after a 1 ns edge

import math
import sys
from collections import namedtuple

import numpy as np

from . import cli
from .table import MeasureError, read_table

DEFAULT_FILE = "acquisition.txt"
COLUMNS = ("delay_ns", "direction", "slave")

# the bench runs +1 (0.2 V to 0.75 V) first, then -1
DIRECTIONS = {1: "rise", -1: "fall"}
EDGE = 0.55

DC_DELAY = -1.0
BAND_MV = 1.0
ERROR_DELAY_NS = 1.0
DC_LOW, DC_HIGH = 0.1, 0.9

DELAY_TOLERANCE_NS = 1e-6

Direction = namedtuple("Direction", "name dc delays errors acquisition worst error_1ns")


def read_runs(path):
    """Columns of an acquisition file, keyed by name. The delay starts again
    at -1 for the second direction."""
    table = read_table(path, required=COLUMNS, increasing=False)
    return {name: table[name] for name in COLUMNS}


def check_rows(delay, direction, slave):
    for row, (delay_ns, sense, level) in enumerate(zip(delay, direction, slave), 1):
        if sense not in DIRECTIONS:
            raise MeasureError(f"data row {row} has direction {sense:g}, not +1 or -1")
        where = f"data row {row} (direction {sense:+.0f}, delay {delay_ns:g} ns)"
        if not math.isfinite(delay_ns) or (delay_ns != DC_DELAY and delay_ns <= 0):
            raise MeasureError(f"{where}: the delay is neither -1 for the DC run nor positive")
        if math.isnan(level):
            raise MeasureError(f"{where}: the slave level is NaN")
        if level < 0:
            raise MeasureError(
                f"{where}: the slave level is {level:g} V, negative "
                "(-1 is ngspice's value for a failed measure)"
            )


def split(name, delays, levels):
    """DC level, and edge delays and levels sorted by delay, of one direction."""
    dc_rows = delays == DC_DELAY
    count = int(np.count_nonzero(dc_rows))
    if count != 1:
        raise MeasureError(f"{name} direction has {count} DC rows (delay -1), 1 expected")
    dc = float(levels[dc_rows][0])
    if not DC_LOW <= dc <= DC_HIGH:
        raise MeasureError(
            f"{name} direction: the DC level {dc:.4f} V is outside {DC_LOW} to {DC_HIGH} V"
        )

    edge_delays, edge_levels = delays[~dc_rows], levels[~dc_rows]
    if edge_delays.size == 0:
        raise MeasureError(f"{name} direction has no edge rows, only its DC run")
    order = np.argsort(edge_delays, kind="stable")
    edge_delays, edge_levels = edge_delays[order], edge_levels[order]

    # reject a delay run twice
    repeats = np.flatnonzero(np.diff(edge_delays) < DELAY_TOLERANCE_NS)
    if repeats.size:
        raise MeasureError(f"{name} direction has delay {edge_delays[repeats[0]]:g} ns more than once")
    return dc, edge_delays, edge_levels


def acquisition_time(name, delays, errors):
    """Shortest delay from which every later error is within BAND_MV, and the
    worst error from there on."""
    outside = np.flatnonzero(np.abs(errors) > BAND_MV)
    if outside.size and outside[-1] == delays.size - 1:
        raise MeasureError(
            f"{name} direction: the slave is still {errors[-1]:+.2f} mV off its DC level at "
            f"the longest delay, {delays[-1]:g} ns, so the acquisition time is longer than "
            "the bench probes"
        )
    start = outside[-1] + 1 if outside.size else 0
    after = errors[start:]
    return float(delays[start]), float(after[np.argmax(np.abs(after))])


def acquisition(delay, direction, slave):
    """One Direction for each of rise and fall, in that order."""
    delay = np.asarray(delay, dtype=float)
    direction = np.asarray(direction, dtype=float)
    slave = np.asarray(slave, dtype=float)
    if not delay.size == direction.size == slave.size:
        raise MeasureError("the delay, direction and slave columns differ in length")
    check_rows(delay, direction, slave)

    # split the runs by direction
    parts = {}
    for sense, name in DIRECTIONS.items():
        rows = direction == sense
        if not np.any(rows):
            raise MeasureError(f"no rows of the {name} direction ({sense:+d})")
        parts[name] = split(name, delay[rows], slave[rows])

    # Require the rise's DC level well above the fall's. Each DC run must hold
    # its edge's final level, and a DC run left at the first level would
    # otherwise read as an edge that never settles.
    (rise_dc, rise_delays, _), (fall_dc, fall_delays, _) = parts["rise"], parts["fall"]
    if rise_dc - fall_dc < EDGE / 2:
        raise MeasureError(
            f"the rise DC level {rise_dc:.4f} V is not at least {EDGE / 2 * 1e3:.0f} mV above "
            f"the fall DC level {fall_dc:.4f} V, so the DC runs are not at the edges' final levels"
        )

    # compare the delay grids
    rise_only = [value for value in rise_delays
                 if not np.any(np.abs(fall_delays - value) < DELAY_TOLERANCE_NS)]
    fall_only = [value for value in fall_delays
                 if not np.any(np.abs(rise_delays - value) < DELAY_TOLERANCE_NS)]
    if rise_only or fall_only:
        listed = [f"{', '.join(f'{value:g}' for value in values)} ns only in {name}"
                  for name, values in (("rise", rise_only), ("fall", fall_only)) if values]
        raise MeasureError(f"the two directions have different delays: {' and '.join(listed)}")

    # find each direction's figures
    results = []
    for name, (dc, delays, levels) in parts.items():
        errors = (levels - dc) * 1e3
        at_error_delay = np.flatnonzero(np.abs(delays - ERROR_DELAY_NS) < DELAY_TOLERANCE_NS)
        if at_error_delay.size == 0:
            raise MeasureError(f"{name} direction has no row at {ERROR_DELAY_NS:g} ns")
        time, worst = acquisition_time(name, delays, errors)
        results.append(Direction(name, dc, delays, errors, time, worst,
                                 float(errors[at_error_delay[0]])))
    return results


def _figures(argv):
    parser = cli.single_file_parser(
        "acquisition", DEFAULT_FILE,
        "Delay from a 1 ns edge to the strobe after which the slave is within 1 mV of its DC level.",
    )
    arguments = parser.parse_args(argv)
    path = cli.input_path(arguments.file, DEFAULT_FILE)

    with cli.reading(path):
        table = read_runs(path)
        directions = acquisition(table["delay_ns"], table["direction"], table["slave"])

    # report each direction
    for result in directions:
        cli.progress(
            f"acquisition: {result.name}, DC level {result.dc:.4f} V: within 1 mV from "
            f"{result.acquisition:g} ns, worst error from there {result.worst:+.3f} mV, "
            f"{result.error_1ns:+.3f} mV at 1 ns"
        )

    worst_1ns = max(directions, key=lambda result: abs(result.error_1ns))
    figures = {
        "acquisition_ns": max(result.acquisition for result in directions),
        "error_1ns_mv": worst_1ns.error_1ns,
    }
    for result in directions:
        figures[f"acquisition_{result.name}_ns"] = result.acquisition
    return figures


def main(argv=None):
    return cli.run("acquisition", _figures, argv)


if __name__ == "__main__":
    sys.exit(main())
