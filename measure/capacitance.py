# Input capacitance

import argparse
import sys
from pathlib import Path

import numpy as np

from . import cli
from .table import MeasureError, read_table

DEFAULT_PATTERN = "input_cap_*.txt"

# levels that the input_cap bench sweeps, as it names its files
LEVELS = ("0.2", "0.3", "0.4", "0.5", "0.6", "0.7", "0.75")


def capacitance(frequency, admittance_imaginary):
    """Capacitance in farads from the admittance at the lowest frequency."""
    index = int(np.argmin(frequency))
    lowest = frequency[index]
    if lowest <= 0:
        raise MeasureError(f"lowest frequency is {lowest:g} Hz, it must be positive")

    value = admittance_imaginary[index] / (2 * np.pi * lowest)

    # catch a swapped current sign rather than report it as the smallest load
    if value <= 0:
        raise MeasureError(
            f"imaginary admittance {admittance_imaginary[index]:.4g} A/V at {lowest:.4g} Hz "
            "is not capacitive (check the sign of the input current)"
        )
    return value


def file_capacitance(path):
    with cli.reading(path):
        table = read_table(path, required=("frequency", "yre", "yim"))
        return capacitance(table["frequency"], table["yim"])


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
        description="Worst input capacitance over a set of .ac admittance files.",
    )
    parser.add_argument(
        "files", nargs="*", metavar="FILE",
        help="admittance files (default: every level's input_cap_LEVEL.txt in $SIGNOFF_DIR)",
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
