# Command-line helpers

import argparse
import math
import os
import sys
from contextlib import contextmanager
from pathlib import Path

from .table import MeasureError


def progress(message):
    print(message, file=sys.stderr, flush=True)


def signoff_environment(names):
    """Values of the SIGNOFF_ variables that a command bench needs."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("not set: " + ", ".join(missing) + " (run it through signoff)")
    return {name: os.environ[name] for name in names}


def run_directory():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError("no FILE given and SIGNOFF_DIR is not set")
    return Path(directory)


def input_path(file, default_name):
    if file is not None:
        return Path(file)
    return run_directory() / default_name


def single_file_parser(program, default_name, description):
    parser = argparse.ArgumentParser(prog=f"python3 -m measure.{program}", description=description)
    parser.add_argument(
        "file", nargs="?", metavar="FILE",
        help=f"data file (default: {default_name} in $SIGNOFF_DIR)",
    )
    return parser


@contextmanager
def reading(path):
    """Name the file in any error raised while its data is used."""
    try:
        yield
    except MeasureError as error:
        if error.path is None:
            error.path = path
        raise


def run(program, compute, argv=None):
    """Run compute(argv), which returns figures by name, and print them.
    Returns the exit status."""
    try:
        figures = compute(sys.argv[1:] if argv is None else argv)

        # refuse a figure that is not a finite number
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"measure.{program}: error: {error}", file=sys.stderr, flush=True)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0
