# Channel model parameters from block runs

from dataclasses import dataclass

import numpy as np

from .edges import crossings
from .table import MeasureError

REFERENCE_LEVEL = 0.45

# nominal ramp, for window lengths only
NOMINAL_SLOPE = {False: 1.1 / 640e-9, True: 1.1 / 2560e-9}


@dataclass(frozen=True)
class SamplerCycle:
    """One level through the sampler chain: track, hold, open the slave, hold."""
    start: float
    cal: bool
    level: float

    # times from the cycle's start, as the sequencer spaces them
    STROBE = 150e-9
    HOLD = 170e-9
    OPEN = 300e-9
    HOLD_END = 800e-9
    TRACK = 800e-9
    LENGTH = 900e-9

    # sample points
    BEFORE_OPEN = 299e-9
    AFTER_OPEN = 310e-9
    DROOP_END = 790e-9


@dataclass(frozen=True)
class ConverterCycle:
    """One ramp release against a level held on the slave."""
    start: float
    eight_bit: bool
    level: float
    wait: float = 50e-9

    # The ramp runs for the whole count, as in a conversion, because a ramp
    # stopped early or left at the rail starts the next one differently.
    # Leave room for a 6-bit ramp with only two of its four legs, so that a
    # leg fault is still measured.
    COUNT = {False: 640e-9, True: 2560e-9}
    STRETCH = {False: 2.5, True: 1.45}

    @property
    def release(self):
        return self.start + self.wait

    @property
    def open(self):
        return self.release - 10e-9

    @property
    def end(self):
        running = max(self.COUNT[self.eight_bit],
                      self.STRETCH[self.eight_bit] * self.level / NOMINAL_SLOPE[self.eight_bit])
        return self.release + running + 20e-9

    @property
    def length(self):
        return self.end - self.start + 50e-9


def sampler_cycles(levels, first=200e-9):
    """levels: (cal, volts) pairs."""
    return [
        SamplerCycle(first + index * SamplerCycle.LENGTH, bool(cal), float(level))
        for index, (cal, level) in enumerate(levels)
    ]


def converter_cycles(levels, first=200e-9, mode_settle=1e-6):
    """levels: (eight_bit, volts) pairs, each ramp from its own release.
    After a change of mode the ramp waits mode_settle, because the legs that
    switch bleed into the ramp for several hundred ns."""
    cycles = []
    start = first
    mode = None
    for eight_bit, level in levels:
        wait = ConverterCycle.wait + (mode_settle if bool(eight_bit) != mode else 0.0)
        cycle = ConverterCycle(start, bool(eight_bit), float(level), wait)
        cycles.append(cycle)
        start += cycle.length
        mode = bool(eight_bit)
    return cycles


def _sample(table, name, when):
    time = table["time"]
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{name} is not recorded at {when * 1e9:.1f} ns")
    return float(np.interp(when, time, table[name]))


def _fit(x, y, degree, name, centre=REFERENCE_LEVEL):
    """Coefficients from the constant term up, about centre, and the largest
    residual. A fit needs a point more than its parameters, because with no
    more points than parameters its residual is zero whatever the shape."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) <= degree + 1:
        raise MeasureError(
            f"{name}: {len(x)} points for a fit of {degree + 1} parameters, "
            "which leaves no residual"
        )
    coefficients = np.polynomial.polynomial.polyfit(x - centre, y, degree)
    residual = y - np.polynomial.polynomial.polyval(x - centre, coefficients)
    return coefficients, float(np.max(np.abs(residual)))


def sampler_parameters(table, cycles):
    """Master pedestal, follower pair and slave pedestal and droop from the
    held, follower and slave columns of the sampler run, with the largest
    residual of each fit."""
    held = []
    follower = []
    slave = []
    slave_late = []
    for cycle in cycles:
        held.append(_sample(table, "held", cycle.start + cycle.BEFORE_OPEN))
        follower.append(_sample(table, "follower", cycle.start + cycle.BEFORE_OPEN))
        slave.append(_sample(table, "slave", cycle.start + cycle.AFTER_OPEN))
        slave_late.append(_sample(table, "slave", cycle.start + cycle.DROOP_END))
    held = np.array(held)
    follower = np.array(follower)
    slave = np.array(slave)
    slave_late = np.array(slave_late)
    levels = np.array([cycle.level for cycle in cycles])
    through_cal = np.array([cycle.cal for cycle in cycles])
    if np.count_nonzero(~through_cal) < 4:
        raise MeasureError("the sampler run needs four levels through in")

    # master pedestal through in, and the extra through vcal
    pedestal = held - levels
    master, master_residual = _fit(levels[~through_cal], pedestal[~through_cal], 2,
                                   "master pedestal")
    in_pedestal = np.polynomial.polynomial.polyval(levels - REFERENCE_LEVEL, master)
    if np.count_nonzero(through_cal) < 3:
        raise MeasureError("the sampler run needs three levels through vcal")
    cal_path, cal_path_residual = _fit(levels[through_cal],
                                       (pedestal - in_pedestal)[through_cal], 1,
                                       "calibration path pedestal")

    # follower pair against the held level
    pair, pair_residual = _fit(held, follower - held, 2, "follower pair")

    # slave pedestal against the follower, droop against the held level
    slave_pedestal, slave_residual = _fit(follower, slave - follower, 1, "slave pedestal")
    droop_time_ns = (SamplerCycle.DROOP_END - SamplerCycle.AFTER_OPEN) * 1e9
    droop, droop_residual = _fit(slave, (slave_late - slave) / droop_time_ns, 1, "slave droop")

    parameters = {
        "MASTER_PEDESTAL": master[0],
        "MASTER_PEDESTAL_SLOPE": master[1],
        "MASTER_PEDESTAL_CURVATURE": master[2],
        "CAL_PATH_OFFSET": cal_path[0],
        "CAL_PATH_SLOPE": cal_path[1],
        "FOLLOWER_SHIFT": pair[0],
        "FOLLOWER_GAIN": 1.0 + pair[1],
        "FOLLOWER_CURVATURE": pair[2],
        "SLAVE_PEDESTAL": slave_pedestal[0],
        "SLAVE_PEDESTAL_SLOPE": slave_pedestal[1],
        "SLAVE_DROOP": droop[0],
        "SLAVE_DROOP_SLOPE": droop[1],
    }
    residuals = {
        "master_pedestal_fit_residual_mv": master_residual * 1e3,
        "cal_path_fit_residual_mv": cal_path_residual * 1e3,
        "follower_fit_residual_mv": pair_residual * 1e3,
        "slave_pedestal_fit_residual_mv": slave_residual * 1e3,
        "slave_droop_fit_residual_mv_per_us": droop_residual * 1e6,
    }
    return parameters, residuals


def comparator_parameters(flips):
    """Offset of the comparator as a line in the level, from (level, ramp
    input at the flip) pairs of its DC run, with the line's largest residual."""
    levels = [level for level, _ in flips]
    if len(set(levels)) != len(levels):
        raise MeasureError("two comparator flips at the same level")
    if len(flips) < 3:
        raise MeasureError(
            f"{len(flips)} comparator flips, three levels needed for the offset line and its residual"
        )
    offsets = [flip - level for level, flip in flips]
    line, residual = _fit(levels, offsets, 1, "comparator offset")
    parameters = {"COMPARATOR_OFFSET": line[0], "COMPARATOR_OFFSET_SLOPE": line[1]}
    return parameters, {"comparator_offset_fit_residual_mv": residual * 1e3}


def converter_parameters(table, cycles, comparator, droop=(0.0, 0.0)):
    """Ramp, comparator delay and the comparator's kick onto the slave in
    each mode, with the largest residual of each fit. The ramp is fitted
    through its crossings of the held level, so the pull of the comparator on
    the ramp near each crossing is in it. comparator holds COMPARATOR_OFFSET
    and COMPARATOR_OFFSET_SLOPE, and droop is the slave's (SLAVE_DROOP,
    SLAVE_DROOP_SLOPE), which the kick excludes."""
    time = table["time"]
    half = float(np.max(table["flip"])) / 2

    def offset_at(level):
        return (comparator["COMPARATOR_OFFSET"]
                + comparator["COMPARATOR_OFFSET_SLOPE"] * (level - REFERENCE_LEVEL))

    difference = table["ramp_node"] - table["held"] - offset_at(table["held"])
    parameters = {}
    residuals = {}
    for eight_bit, suffix in ((False, "6"), (True, "8")):
        mode_cycles = [cycle for cycle in cycles if cycle.eight_bit == eight_bit]
        if len(mode_cycles) < 4:
            raise MeasureError(f"the converter run needs four levels in {suffix}-bit mode")

        levels = []
        elapsed = []
        ramp = []
        delays = []
        kicks = []
        for cycle in mode_cycles:
            # release and flip
            window = (time >= cycle.start) & (time <= cycle.end)
            releases = crossings(time[window], table["ramp_pin"][window], half, rising=False)
            flips = crossings(time[window], table["flip"][window], half, rising=True)
            if releases.size != 1 or flips.size != 1:
                raise MeasureError(
                    f"{suffix}-bit ramp to {cycle.level:.3f} V: {releases.size} releases "
                    f"and {flips.size} flips, one of each expected"
                )
            release, flip = releases[0], flips[0]

            # the ramp passing the held level plus the offset
            between = window & (time >= release) & (time <= flip)
            passes = crossings(time[between], difference[between], 0.0, rising=True)
            if passes.size == 0:
                raise MeasureError(
                    f"{suffix}-bit ramp to {cycle.level:.3f} V never passes the held level "
                    "before the comparator flips"
                )
            crossing = passes[0]
            start_level = float(np.interp(release, time, table["held"]))
            crossing_level = float(np.interp(crossing, time, table["held"]))
            crossing_ns = (crossing - release) * 1e9
            rate = droop[0] + droop[1] * (start_level - REFERENCE_LEVEL)

            levels.append(start_level)
            elapsed.append(crossing_ns)
            ramp.append(crossing_level + offset_at(crossing_level))
            delays.append((flip - crossing) * 1e9)
            kicks.append(crossing_level - start_level - rate * crossing_ns)

        (start, slope, curvature), ramp_residual = _fit(elapsed, ramp, 2, f"{suffix}-bit ramp",
                                                        centre=0.0)
        if slope <= 0:
            raise MeasureError(f"the {suffix}-bit ramp does not rise")
        delay, delay_residual = _fit(levels, delays, 1, f"{suffix}-bit comparator delay")
        kick, kick_residual = _fit(levels, kicks, 1, f"{suffix}-bit comparator kick")

        parameters[f"RAMP_START_{suffix}"] = start
        parameters[f"RAMP_SLOPE_{suffix}"] = slope
        parameters[f"RAMP_CURVATURE_{suffix}"] = curvature
        parameters[f"COMPARATOR_DELAY_{suffix}"] = delay[0]
        parameters[f"COMPARATOR_DELAY_SLOPE_{suffix}"] = delay[1]
        parameters[f"COMPARATOR_KICK_{suffix}"] = kick[0]
        parameters[f"COMPARATOR_KICK_SLOPE_{suffix}"] = kick[1]
        residuals[f"ramp_fit_residual{suffix}_mv"] = ramp_residual * 1e3
        residuals[f"comparator_delay_fit_residual{suffix}_ns"] = delay_residual
        residuals[f"comparator_kick_fit_residual{suffix}_mv"] = kick_residual * 1e3
    return parameters, residuals
