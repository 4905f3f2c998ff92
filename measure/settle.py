# Slave settling against the slave's opening

import sys
from collections import namedtuple

import numpy as np

from . import cli
from .edges import crossings, swings
from .table import MeasureError, read_table

DEFAULT_FILE = "settle.txt"

# the settle bench steps 0.75 V to 0.2 V, then 0.2 V to 0.75 V
STEPS = ("fall", "rise")
BAND = 1e-3

# A slave whose final level after the rise is less than MIN_STEP above its
# final level after the fall never made the steps, however still it stands.
# The input steps 0.55 V and the chain's gain is about 0.8, while its offset
# follows the master's pedestal.
MIN_STEP = 0.275

# The final level is read this long before the master lets go.
FINAL_MARGIN = 5e-9

Step = namedtuple("Step", "strobe final_time final drift slave_drift settle opening")


def late_slope(time, signal, name, strobe, final_time):
    """Slope of a straight line fitted to signal over the second half of the hold."""
    middle = (strobe + final_time) / 2
    inside = (time >= middle) & (time <= final_time)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(
            f"fewer than 3 points of {name} from {middle * 1e9:.1f} to {final_time * 1e9:.1f} ns"
        )
    slope, _ = np.polyfit(time[inside] - final_time, signal[inside], 1)
    return float(slope)


def check_steps(fall, rise):
    moved = rise.final - fall.final
    if moved >= MIN_STEP:
        return
    raise MeasureError(
        f"slave ends the fall step at {fall.final:.4f} V and the rise step at {rise.final:.4f} V, "
        f"{moved * 1e3:.0f} mV apart, not {MIN_STEP * 1e3:.0f} mV, so it never made the steps"
    )


def settle_time(time, slave, strobe, final_time, final, drift):
    """Time from strobe until slave stays within BAND of the line through
    final at final_time with slope drift."""
    inside = (time > strobe) & (time < final_time)
    points = np.concatenate([[strobe], time[inside], [final_time]])
    error = np.interp(points, time, slave) - final - drift * (points - final_time)
    outside = np.flatnonzero(np.abs(error) > BAND)
    if outside.size == 0:
        return 0.0

    # interpolate the last exit from the band; the line passes through the
    # last point, so a later point always exists
    index = outside[-1]
    before, after = error[index], error[index + 1]
    edge = BAND if before > 0 else -BAND
    fraction = (edge - before) / (after - before)
    leaves = points[index] + fraction * (points[index + 1] - points[index])
    return float(leaves - strobe)


def settling(time, strobe, hold, sequencer_track, held, slave):
    """One Step for each strobe of the bench."""
    time = np.asarray(time, dtype=float)
    strobe = np.asarray(strobe, dtype=float)
    hold = np.asarray(hold, dtype=float)
    sequencer_track = np.asarray(sequencer_track, dtype=float)
    held = np.asarray(held, dtype=float)
    slave = np.asarray(slave, dtype=float)

    # find the strobes, the master releases and the slave openings
    if not swings(strobe):
        raise MeasureError("strobe never swings")
    threshold = strobe.max() / 2
    rises = crossings(time, strobe, threshold, rising=True)
    if rises.size != len(STEPS):
        raise MeasureError(f"{rises.size} strobes found, {len(STEPS)} expected")
    releases = crossings(time, hold, threshold, rising=False) if swings(hold) else np.array([])
    openings = (
        crossings(time, sequencer_track, threshold, rising=False)
        if swings(sequencer_track) else np.array([])
    )

    steps = []
    for index, (name, rise) in enumerate(zip(STEPS, rises)):
        following = rises[index + 1] if index + 1 < rises.size else np.inf
        release = releases[(releases > rise) & (releases < following)]
        if release.size == 0:
            raise MeasureError(
                f"the master does not let go after the strobe at {rise * 1e9:.1f} ns "
                "(the run stopped partway?)"
            )
        opening = openings[(openings > rise) & (openings < following)]
        if opening.size == 0:
            raise MeasureError(f"the sequencer never opens the slave after the strobe at {rise * 1e9:.1f} ns")

        # read the final level just before the release
        final_time = float(release[0]) - FINAL_MARGIN
        final = float(np.interp(final_time, time, slave))

        # The slave tracks the master's droop, so it settles onto a line with
        # the slope of held. The slave's own slope would fit away a slow tail.
        drift = late_slope(time, held, "held", float(rise), final_time)
        slave_drift = late_slope(time, slave, "slave", float(rise), final_time)
        settle = settle_time(time, slave, float(rise), final_time, final, drift)
        if settle > (final_time - rise) / 2:
            raise MeasureError(
                f"slave still moves {settle * 1e9:.1f} ns after the strobe at {rise * 1e9:.1f} ns, "
                "past half of the hold, so it has no final level"
            )
        steps.append(Step(float(rise), final_time, final, drift, slave_drift, settle,
                          float(opening[0] - rise)))
    check_steps(*steps)
    return steps


def _figures(argv):
    parser = cli.single_file_parser(
        "settle", DEFAULT_FILE, "Slave settling after a full-range step, against the slave's opening."
    )
    arguments = parser.parse_args(argv)
    path = cli.input_path(arguments.file, DEFAULT_FILE)

    with cli.reading(path):
        table = read_table(
            path, required=("time", "strobe", "hold", "sequencer_track", "held", "slave"), min_rows=2
        )
        steps = settling(
            table["time"], table["strobe"], table["hold"], table["sequencer_track"],
            table["held"], table["slave"],
        )

    # report each step
    for name, step in zip(STEPS, steps):
        cli.progress(
            f"settle: {name} step, strobe at {step.strobe * 1e9:.2f} ns: within 1 mV of "
            f"{step.final:.4f} V drifting with held at {step.drift * 1e-3:.2f} mV/us "
            f"(slave's own fit {step.slave_drift * 1e-3:.2f} mV/us) after "
            f"{step.settle * 1e9:.2f} ns, slave opens after {step.opening * 1e9:.2f} ns"
        )

    settle = max(step.settle for step in steps)
    opening = min(step.opening for step in steps)
    figures = {f"settle_{name}_ns": step.settle * 1e9 for name, step in zip(STEPS, steps)}
    figures["settle_ns"] = settle * 1e9
    figures["open_ns"] = opening * 1e9
    figures["settle_margin_ns"] = (opening - settle) * 1e9
    return figures


def main(argv=None):
    return cli.run("settle", _figures, argv)


if __name__ == "__main__":
    sys.exit(main())
