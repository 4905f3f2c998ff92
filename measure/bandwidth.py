# Track bandwidth

import argparse
import sys

import numpy as np

from . import cli
from .step import source_step
from .table import MeasureError, read_table

DEFAULT_FILE = "track_bw.txt"

# resampling step and FFT length, zero-padded
STEP = 0.5e-12
POINTS = 2 ** 20

# half power, -3.01 dB
CORNER_RATIO = 1 / np.sqrt(2)

# The band ends where the source's own edge has lost half of its spectrum,
# because above that the ratio divides noise by noise.
BAND_RATIO = 0.5

# below this gain at low frequency the node does not follow the source
LEAST_GAIN = 0.5

# the output must end within this share of the source's step of where it was
# a tenth of the record earlier, or the record was cut before it settled
SETTLED_SHARE = 0.01


def response(time, source, output):
    """Frequency, |H| and the band's end from a step of source and the
    output's answer, as FFT(d output/dt) / FFT(d source/dt)."""
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    size, flat_until = source_step(time, source)

    # resample onto the fixed step
    grid = np.arange(time[0], time[-1] + STEP / 2, STEP)
    if grid.size > POINTS:
        raise MeasureError(
            f"the record spans {(time[-1] - time[0]) * 1e9:.4g} ns, "
            f"longer than the {POINTS * STEP * 1e9:.4g} ns of one FFT"
        )
    source_grid = np.interp(grid, time, source)
    output_grid = np.interp(grid, time, output)

    # check that the output settled and followed
    moved = output_grid[-1] - output_grid[0]
    tail = output_grid[-1] - output_grid[int(0.9 * (grid.size - 1))]
    if abs(tail) > SETTLED_SHARE * abs(size):
        raise MeasureError(
            f"the output still moves {tail * 1e6:.4g} uV over the last tenth of the record, "
            "so the record ends before it settles (cut short?)"
        )
    if abs(moved / size) < LEAST_GAIN:
        raise MeasureError(
            f"the output moves {moved * 1e3:.4g} mV for a {size * 1e3:.4g} mV step of the source, "
            "so it does not follow it (is the switch open?)"
        )

    # Take out the output's drift before the step, so that a slow tail of
    # the precharge does not count as part of the answer.
    source_slope = np.diff(source_grid)
    output_slope = np.diff(output_grid)
    before = grid[1:] <= flat_until
    output_slope = output_slope - output_slope[before].mean()

    # take the ratio of the spectra
    source_spectrum = np.abs(np.fft.rfft(source_slope, POINTS))
    output_spectrum = np.abs(np.fft.rfft(output_slope, POINTS))
    frequency = np.fft.rfftfreq(POINTS, STEP)
    narrow = np.flatnonzero(source_spectrum < BAND_RATIO * source_spectrum[0])
    band_end = frequency[narrow[0]] if narrow.size else frequency[-1]
    inside = frequency < band_end
    return frequency[inside], output_spectrum[inside] / source_spectrum[inside], float(band_end)


def bandwidth(time, source, output):
    """-3 dB frequency of the step response, relative to its gain at the first bin."""
    frequency, gain, band_end = response(time, source, output)
    target = gain[0] * CORNER_RATIO
    below = np.flatnonzero(gain < target)
    if below.size == 0:
        raise MeasureError(
            f"the response never falls 3 dB below its low-frequency gain of {gain[0]:.4g} "
            f"within the band (up to {band_end / 1e9:.4g} GHz, where the source's edge "
            "keeps half of its spectrum)"
        )

    # interpolate between the two bins
    index = below[0]
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    return float(frequency[index - 1] + fraction * (frequency[index] - frequency[index - 1]))


def _figures(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.bandwidth",
        description="-3 dB bandwidth from a small step through the tracking switches.",
    )
    parser.add_argument(
        "file", nargs="?", metavar="FILE",
        help=f"record of time, source and output (default: {DEFAULT_FILE} in $SIGNOFF_DIR)",
    )
    parser.add_argument(
        "--name", metavar="NAME",
        help=f"file name in $SIGNOFF_DIR in place of {DEFAULT_FILE}, for the block benches",
    )
    arguments = parser.parse_args(argv)
    if arguments.file is not None and arguments.name is not None:
        raise MeasureError("give either FILE or --name, not both")
    if arguments.name is not None:
        path = cli.run_directory() / arguments.name
    else:
        path = cli.input_path(arguments.file, DEFAULT_FILE)

    with cli.reading(path):
        table = read_table(path, required=("time", "source", "output"), min_rows=3)
        cli.progress(f"bandwidth: {path}, {table['time'].size} points")
        corner = bandwidth(table["time"], table["source"], table["output"])

    return {"bw_mhz": corner / 1e6}


def main(argv=None):
    return cli.run("bandwidth", _figures, argv)


if __name__ == "__main__":
    sys.exit(main())
