# Conversions in both modes

import sys

from . import cli
from .codes import DEFAULT_FILE, read_codes
from .table import MeasureError

# bench order: three levels in 6-bit mode, then the same in 8-bit mode
LEVELS = (0.2, 0.475, 0.75)
MODES = ((6, 63), (8, 255))


def good_conversions(codes):
    """Count of good conversions. codes holds the code of each done pulse in
    bench order, and conversions past its end never completed."""
    expected = len(LEVELS) * len(MODES)
    if len(codes) > expected:
        raise MeasureError(f"{len(codes)} done pulses, at most {expected} expected")

    good = 0
    for mode_index, (bits, saturated) in enumerate(MODES):
        first = mode_index * len(LEVELS)
        mode_codes = list(codes[first:first + len(LEVELS)])
        mode_codes += [None] * (len(LEVELS) - len(mode_codes))

        for index, code in enumerate(mode_codes):
            lower = mode_codes[index - 1] if index > 0 else None
            higher = mode_codes[index + 1] if index + 1 < len(mode_codes) else None

            # judge completion, range and order
            reasons = []
            if code is None:
                reasons.append("no done pulse")
            else:
                if not 0 < code < saturated:
                    reasons.append(f"outside 1 to {saturated - 1}")
                if lower is not None and not code > lower:
                    reasons.append(f"not above {lower}")
                if higher is not None and not code < higher:
                    reasons.append(f"not below {higher}")

            verdict = "good" if not reasons else "bad, " + ", ".join(reasons)
            cli.progress(
                f"function: {bits}-bit {LEVELS[index]} V: code {code}, {verdict}"
            )
            if not reasons:
                good += 1
    return good


def _figures(argv):
    parser = cli.single_file_parser(
        "function", DEFAULT_FILE, "Good conversions of three levels in both modes."
    )
    arguments = parser.parse_args(argv)
    path = cli.input_path(arguments.file, DEFAULT_FILE)

    with cli.reading(path):
        codes = [code for _, code in read_codes(path)]
        return {"good_conversions": good_conversions(codes)}


def main(argv=None):
    return cli.run("function", _figures, argv)


if __name__ == "__main__":
    sys.exit(main())
