# Two-point calibration tests

import math

import numpy as np
import pytest

from measure.calibration import calibrate, nominal_volts
from measure.table import MeasureError


def channel_codes(levels, lsb, start, ramp_half=0):
    """Codes of an ideal single-slope channel, whose ramp crosses each level
    at a fractional count. ramp_half 1 adds half a count."""
    codes = []
    for level in levels:
        crossing = (level - start) / lsb
        codes.append(math.floor(crossing + 0.5 * ramp_half))
    return codes


def calibrate_channel(lsb, start):
    low = [channel_codes([0.3], lsb, start, half)[0] for half in (0, 1)]
    high = [channel_codes([0.7], lsb, start, half)[0] for half in (0, 1)]
    return calibrate(*low, *high)


def test_exact_crossings():
    # crossings at 10.25 and 34.75 counts give codes 10, 10 and 34, 35
    calibration = calibrate(10, 10, 34, 35)
    assert calibration.lsb == pytest.approx(0.4 / 24.5)

    # a code whose crossing is mid-bin reads its level exactly
    for code in (4, 22, 37):
        crossing = code + 0.5
        level = 0.3 + (crossing - 10.25) * calibration.lsb
        assert calibration.volts(code) == pytest.approx(level, abs=1e-12)
        assert calibration.error_lsb(code, level) == pytest.approx(0, abs=1e-9)


def test_error_sign():
    calibration = calibrate(10, 10, 34, 35)
    assert calibration.error_lsb(23, 0.5) == pytest.approx(1.0)
    assert calibration.error_lsb(21, 0.5) == pytest.approx(-1.0)


def test_centring_over_every_phase():
    # Sweep the ramp start across one count. The mean error of a single code
    # must be zero, which a centring slip of 0.25 count would miss by far.
    lsb = 0.0168
    errors = {0.2: [], 0.5: [], 0.75: []}
    for phase in np.linspace(0, 1, 200, endpoint=False):
        start = -0.07 - phase * lsb
        calibration = calibrate_channel(lsb, start)
        for level in errors:
            code = channel_codes([level], lsb, start)[0]
            errors[level].append(calibration.error_lsb(code, level))

    for level, values in errors.items():
        print(f"{level} V: mean {np.mean(values):+.3f} LSB, worst {np.max(np.abs(values)):.3f} LSB")
        assert abs(np.mean(values)) < 0.05
        assert np.max(np.abs(values)) <= 1.0


def test_lsb_follows_slope():
    for lsb in (0.0172, 0.0043):
        calibration = calibrate_channel(lsb, start=-0.05)
        assert calibration.lsb == pytest.approx(lsb, rel=0.05)


def test_nominal_reading():
    assert nominal_volts(22, 6) == pytest.approx(22.5 * 1.1 / 64)
    assert nominal_volts(90, 8) == pytest.approx(90.5 * 1.1 / 256)
    with pytest.raises(MeasureError):
        nominal_volts(3, 7)


@pytest.mark.parametrize("codes", [(30, 31, 30, 31), (34, 35, 10, 10)])
def test_codes_that_do_not_rise(codes):
    with pytest.raises(MeasureError, match="do not rise"):
        calibrate(*codes)
