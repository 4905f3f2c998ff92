# Two-point calibration

from dataclasses import dataclass

from .table import MeasureError

LOW_LEVEL = 0.3
HIGH_LEVEL = 0.7

# nominal ramp, 0 V start
FULL_SCALE = 1.1
COUNTS = {6: 64, 8: 256}


@dataclass(frozen=True)
class Calibration:
    low_average: float
    high_average: float

    @property
    def lsb(self):
        return (HIGH_LEVEL - LOW_LEVEL) / (self.high_average - self.low_average)

    def volts(self, code):
        # The average of two codes taken half a clock apart sits 0.25 count
        # below the crossing, while a single code sits 0.5 count below it.
        return LOW_LEVEL + (code + 0.5 - (self.low_average + 0.25)) * self.lsb

    def error_lsb(self, code, true_volts):
        """Signed error of a single code, in calibrated LSB."""
        return (self.volts(code) - true_volts) / self.lsb


def calibrate(low_first, low_second, high_first, high_second):
    """Calibrate from the codes of 0.3 V and 0.7 V at ramp_half 0 and 1."""
    low_average = (low_first + low_second) / 2
    high_average = (high_first + high_second) / 2
    if high_average <= low_average:
        raise MeasureError(
            f"calibration codes do not rise with the level "
            f"({low_first}, {low_second} at {LOW_LEVEL} V; "
            f"{high_first}, {high_second} at {HIGH_LEVEL} V)"
        )
    return Calibration(low_average, high_average)


def nominal_volts(code, bits):
    """Uncalibrated reading of a code, at the middle of its nominal bin."""
    if bits not in COUNTS:
        raise MeasureError(f"no {bits}-bit mode")
    return (code + 0.5) * FULL_SCALE / COUNTS[bits]
