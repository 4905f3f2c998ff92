# Input capacitance

import argparse
import sys
from pathlib import Path

import numpy as np

from . import cli
from .step import source_step
from .table import MeasureError, read_table

DEFAULT_PATTERN = "input_cap_*.txt"

# levels that the input_cap bench sweeps, as it names its files
LEVELS = ("0.2", "0.3", "0.4", "0.5", "0.6", "0.7", "0.75")

# The charge drawn over the last tenth of the record must stay below this
# share of the whole, or the record was cut before the input settled.
SETTLED_SHARE = 0.01


def _integral(time, values):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)


def capacitance(time, source, current):
    """Capacitance in farads from the charge that a step of source draws.
    current is ngspice's branch current of the source, which flows into
    its positive node, so the charge drawn is its negative integral."""
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    current = np.asarray(current, dtype=float)
    size, flat_until = source_step(time, source)

    # take the steady current before the step as the baseline
    before = time <= flat_until
    if np.count_nonzero(before) < 2:
        raise MeasureError("fewer than 2 points before the step, so there is no baseline current")
    baseline = _integral(time[before], current[before]) / (time[before][-1] - time[0])

    # integrate the charge drawn after the baseline
    drawn = -(current - baseline)
    charge = _integral(time, drawn)
    last = time >= time[0] + 0.9 * (time[-1] - time[0])
    tail = _integral(time[last], drawn[last])
    if abs(tail) > SETTLED_SHARE * abs(charge):
        raise MeasureError(
            f"{tail * 1e15:.4g} fC of the {charge * 1e15:.4g} fC flows in the last tenth "
            "of the record, so the record ends before the input settles (cut short?)"
        )

    value = charge / size

    # catch a swapped current sign rather than report it as the smallest load
    if value <= 0:
        raise MeasureError(
            f"a {size * 1e3:.4g} mV step draws {charge * 1e15:.4g} fC, which is not capacitive "
            "(check the sign of the source current)"
        )
    return value


def file_capacitance(path):
    with cli.reading(path):
        table = read_table(path, required=("time", "source", "current"), min_rows=3)
        return capacitance(table["time"], table["source"], table["current"])


def level_files(directory):
    """The file of every level of the bench, which must all be there."""
    expected = {f"input_cap_{level}.txt" for level in LEVELS}
    found = {path.name for path in directory.glob(DEFAULT_PATTERN)}
    missing = sorted(expected - found, key=lambda name: float(name[10:-4]))
    unknown = sorted(found - expected)
    if missing:
        raise MeasureError(
            f"{len(missing)} of {len(LEVELS)} levels missing in {directory}: "
            + ", ".join(missing) + " (the sweep stopped partway?)"
        )
    if unknown:
        raise MeasureError(f"files of no level of the bench in {directory}: " + ", ".join(unknown))
    return [directory / f"input_cap_{level}.txt" for level in LEVELS]


def worst_capacitance(paths):
    """Largest capacitance over the files, and each file's value, in farads."""
    values = {path: file_capacitance(path) for path in paths}
    return max(values.values()), values


def _figures(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.capacitance",
        description="Worst input capacitance over a set of small-step records.",
    )
    parser.add_argument(
        "files", nargs="*", metavar="FILE",
        help="records of time, source and current (default: every level's "
             "input_cap_LEVEL.txt in $SIGNOFF_DIR)",
    )
    arguments = parser.parse_args(argv)

    # collect the files
    if arguments.files:
        paths = [Path(file) for file in arguments.files]
    else:
        paths = level_files(cli.run_directory())

    worst, values = worst_capacitance(paths)
    for path, value in values.items():
        cli.progress(f"capacitance: {path}: {value * 1e15:.2f} fF")

    return {"cin_ff": worst * 1e15}


def main(argv=None):
    return cli.run("capacitance", _figures, argv)


if __name__ == "__main__":
    sys.exit(main())
