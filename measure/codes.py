# Conversion codes from done pulses

import numpy as np

from . import cli
from .edges import crossings, swings
from .table import MeasureError, read_table

DEFAULT_FILE = "conversions.txt"

# farthest a sampled code may sit from an integer
CODE_TOLERANCE = 0.2


def find_codes(time, done, code):
    """List of (time of the rising done edge, integer code) for each done pulse."""
    time = np.asarray(time, dtype=float)
    done = np.asarray(done, dtype=float)
    code = np.asarray(code, dtype=float)
    if not swings(done):
        return []

    # pair each rising edge with the next falling edge
    threshold = done.max() / 2
    rises = crossings(time, done, threshold, rising=True)
    falls = crossings(time, done, threshold, rising=False)
    results = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            cli.progress(
                f"codes: done rises at {rise * 1e9:.3f} ns but does not fall "
                "before the end of the file, pulse ignored"
            )
            continue

        # sample the code mid-pulse, clear of switching ripple
        middle = (rise + later[0]) / 2
        value = float(np.interp(middle, time, code))
        nearest = round(value)
        if abs(value - nearest) > CODE_TOLERANCE:
            raise MeasureError(
                f"code is {value:.3f} at {middle * 1e9:.3f} ns, "
                f"more than {CODE_TOLERANCE} from an integer"
            )
        results.append((float(rise), int(nearest)))
    return results


def read_codes(path):
    """Codes of every completed conversion in a conversions file."""
    with cli.reading(path):
        table = read_table(path, required=("time", "done", "code"), min_rows=2)
        return find_codes(table["time"], table["done"], table["code"])


def expect_codes(path, count):
    """Codes of a file that must hold exactly count conversions."""
    results = read_codes(path)
    if len(results) != count:
        raise MeasureError(f"{len(results)} conversions found, {count} expected", path)
    cli.progress(
        f"codes: {path}: " + " ".join(str(code) for _, code in results)
    )
    return [code for _, code in results]
