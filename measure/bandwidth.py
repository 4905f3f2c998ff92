# Track bandwidth

import sys

import numpy as np

from . import cli
from .table import MeasureError, read_table

DEFAULT_FILE = "track_bw.txt"

# half power, -3.01 dB
CORNER_RATIO = 1 / np.sqrt(2)


def bandwidth(frequency, gain):
    """-3 dB frequency relative to the gain at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)

    # check the sweep
    if np.any(frequency <= 0):
        raise MeasureError("frequency must be positive for a log sweep")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise strictly from row to row")
    if np.any(gain <= 0):
        raise MeasureError("gain must be a positive magnitude, not dB")

    # find the first point below the corner
    target = gain[0] * CORNER_RATIO
    below = np.flatnonzero(gain < target)
    if below.size == 0:
        raise MeasureError(
            f"gain never falls 3 dB below its value at {frequency[0]:.4g} Hz "
            f"within the sweep (up to {frequency[-1]:.4g} Hz)"
        )
    index = below[0]

    # interpolate dB against log frequency
    log_frequency = np.log10(frequency[index - 1:index + 1])
    gain_db = 20 * np.log10(gain[index - 1:index + 1])
    target_db = 20 * np.log10(target)
    fraction = (target_db - gain_db[0]) / (gain_db[1] - gain_db[0])
    return 10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))


def _figures(argv):
    parser = cli.single_file_parser(
        "bandwidth", DEFAULT_FILE, "Track-mode -3 dB bandwidth from an .ac sweep."
    )
    arguments = parser.parse_args(argv)
    path = cli.input_path(arguments.file, DEFAULT_FILE)

    with cli.reading(path):
        table = read_table(path, required=("frequency", "gain"), min_rows=2)
        cli.progress(f"bandwidth: {path}, {table['frequency'].size} points")
        corner = bandwidth(table["frequency"], table["gain"])

    return {"bw_mhz": corner / 1e6}


def main(argv=None):
    return cli.run("bandwidth", _figures, argv)


if __name__ == "__main__":
    sys.exit(main())
