# Sine fit of eight phases

import sys

import numpy as np

from . import cli
from .calibration import calibrate
from .codes import DEFAULT_FILE, expect_codes
from .table import MeasureError

FREQUENCY = 100e6
AMPLITUDE = 0.2
PHASES = 8
CONVERSIONS = 4 + PHASES


def fit_sine(volts):
    """Least-squares offset, cosine and sine terms at phases k/N of one period.
    Returns (offset, cosine, sine, residuals)."""
    volts = np.asarray(volts, dtype=float)
    angle = 2 * np.pi * np.arange(volts.size) / volts.size
    basis = np.column_stack([np.ones_like(angle), np.cos(angle), np.sin(angle)])
    terms, *_ = np.linalg.lstsq(basis, volts, rcond=None)
    offset, cosine_term, sine_term = terms
    return offset, cosine_term, sine_term, volts - basis @ terms


def sine_figures(codes):
    """Figures from the twelve codes of the sine bench, in bench order."""
    calibration = calibrate(*codes[:4])
    volts = np.array([calibration.volts(code) for code in codes[4:]])
    offset, cosine_term, sine_term, residuals = fit_sine(volts)
    amplitude = np.hypot(cosine_term, sine_term)

    # The rms divides by the number of points, not by the points less the
    # three fitted terms.
    residual_rms = np.sqrt(np.mean(residuals ** 2))

    return {
        "amplitude_error_pct": 100 * abs(amplitude - AMPLITUDE) / AMPLITUDE,
        "residual_lsb_rms": residual_rms / calibration.lsb,
        "amplitude_v": amplitude,
        "offset_v": offset,
    }, volts


def plot(volts, path):
    """Draw the reconstructed points over the fitted sine."""
    try:
        import matplotlib
    except ImportError:
        raise MeasureError("--plot needs matplotlib, which is not installed") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    offset, cosine_term, sine_term, _ = fit_sine(volts)
    period_ns = 1e9 / FREQUENCY
    points_ns = np.arange(volts.size) * period_ns / volts.size
    curve_ns = np.linspace(0, period_ns, 200)
    angle = 2 * np.pi * curve_ns / period_ns
    curve = offset + cosine_term * np.cos(angle) + sine_term * np.sin(angle)

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.plot(curve_ns, curve, label="fit")
    axes.plot(points_ns, volts, "o", label="calibrated codes")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("input (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    figure.tight_layout()
    try:
        figure.savefig(path)
    except OSError as error:
        raise MeasureError(f"cannot write the plot ({error.strerror})", path) from None
    finally:
        pyplot.close(figure)


def _figures(argv):
    parser = cli.single_file_parser(
        "sine", DEFAULT_FILE, "Amplitude and residual of a 100 MHz sine taken at eight phases."
    )
    parser.add_argument("--plot", metavar="PNG", help="also draw the points and the fit")
    arguments = parser.parse_args(argv)
    path = cli.input_path(arguments.file, DEFAULT_FILE)

    with cli.reading(path):
        figures, volts = sine_figures(expect_codes(path, CONVERSIONS))

    # draw the fit
    if arguments.plot:
        plot(volts, arguments.plot)
        cli.progress(f"sine: plot written to {arguments.plot}")
    return figures


def main(argv=None):
    return cli.run("sine", _figures, argv)


if __name__ == "__main__":
    sys.exit(main())
