# Calibrated 6-bit error

import sys

from . import cli
from .calibration import calibrate, nominal_volts
from .codes import DEFAULT_FILE, expect_codes

BITS = 6

# levels at in after the four calibration conversions
TEST_LEVELS = {0.2: "error_0v2_lsb", 0.5: "error_0v5_lsb", 0.75: "error_0v75_lsb"}
OFFSET_LEVEL = 0.5
CONVERSIONS = 4 + len(TEST_LEVELS)


def cal6_figures(codes):
    """Figures from the seven codes of the cal6 bench, in bench order."""
    calibration = calibrate(*codes[:4])
    test_codes = dict(zip(TEST_LEVELS, codes[4:7]))

    # error of each level
    errors = {
        level: abs(calibration.error_lsb(code, level)) for level, code in test_codes.items()
    }
    figures = {"error_lsb": max(errors.values())}
    for level, name in TEST_LEVELS.items():
        figures[name] = errors[level]

    # offset at mid-range, before and after calibration
    middle_code = test_codes[OFFSET_LEVEL]
    figures["offset_before_mv"] = (nominal_volts(middle_code, BITS) - OFFSET_LEVEL) * 1e3
    figures["offset_after_mv"] = (calibration.volts(middle_code) - OFFSET_LEVEL) * 1e3
    figures["lsb_mv"] = calibration.lsb * 1e3
    return figures


def _figures(argv):
    parser = cli.single_file_parser(
        "cal6", DEFAULT_FILE, "Calibrated 6-bit code error of the cal6 bench."
    )
    arguments = parser.parse_args(argv)
    path = cli.input_path(arguments.file, DEFAULT_FILE)

    with cli.reading(path):
        return cal6_figures(expect_codes(path, CONVERSIONS))


def main(argv=None):
    return cli.run("cal6", _figures, argv)


if __name__ == "__main__":
    sys.exit(main())
