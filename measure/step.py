# Small-step records

import numpy as np

from .table import MeasureError

# a source that moves less than this has not stepped
LEAST_STEP = 1e-6

# the step starts where the source has moved this share of its step
START_SHARE = 0.01

# flat record needed before the step, seconds
LEAST_BEFORE = 10e-12


def check_time(time):
    if time.size < 3:
        raise MeasureError(f"{time.size} time points, at least 3 needed")
    if np.any(np.diff(time) <= 0):
        index = int(np.argmax(np.diff(time) <= 0))
        raise MeasureError(f"time does not rise after point {index + 1} ({time[index]:g} s)")


def source_step(time, source):
    """Size of the source's step, and the time up to which the source is
    flat. That time lies half of LEAST_BEFORE ahead of the point where the
    source has moved by START_SHARE, so it leaves out the edge's first part."""
    check_time(time)
    size = source[-1] - source[0]
    if abs(size) < LEAST_STEP:
        raise MeasureError(f"the source moves by {size:.3g} V over the record, so it never steps")

    # find where the source leaves its first level
    moved = np.flatnonzero(np.abs(source - source[0]) > START_SHARE * abs(size))
    start = time[moved[0]]
    if start - time[0] < LEAST_BEFORE:
        raise MeasureError(
            f"the source steps {(start - time[0]) * 1e12:.3g} ps into the record, "
            f"at least {LEAST_BEFORE * 1e12:.3g} ps of flat record is needed before it"
        )
    return float(size), float(start - LEAST_BEFORE / 2)
