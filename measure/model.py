# Channel model against the transistors

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import cli
from .calibration import COUNTS, FULL_SCALE, HIGH_LEVEL, LOW_LEVEL, calibrate
from .codes import expect_codes
from .model_fit import (
    REFERENCE_LEVEL,
    comparator_parameters,
    converter_cycles,
    converter_parameters,
    sampler_cycles,
    sampler_parameters,
)
from .table import MeasureError, read_table

# block runs
SAMPLER_LEVELS = [(0, 0.2), (0, 0.3), (0, 0.45), (0, 0.6), (0, 0.75), (1, 0.3), (1, 0.45), (1, 0.7)]
CONVERTER_LEVELS = [
    (eight_bit, level) for eight_bit in (0, 1) for level in (0.15, 0.28, 0.41, 0.54, 0.67, 0.8)
]

# conversions: (cal, level, ramp_half)
CALIBRATION = [(1, LOW_LEVEL, 0), (1, LOW_LEVEL, 1), (1, HIGH_LEVEL, 0), (1, HIGH_LEVEL, 1)]
TEST_6 = [(0, level, half) for level in (0.2, 0.35, 0.5, 0.6, 0.75) for half in (0, 1)]
TEST_8 = [(0, level, half) for level in (0.2, 0.5, 0.75) for half in (0, 1)]
OFFSET_LEVELS = (0.2, 0.5, 0.75)

# model sweeps of the 8-bit mode, volts
RANGE = (0.2, 0.75)
ERROR_STEP = 5e-3
INL_STEP = 0.25e-3
SWEEP_INL_STEP = 0.05e-3

# transistor conversion timing, as the whole-channel decks
FIRST_STROBE = 203.3e-9
PERIOD = {False: 900e-9, True: 2850e-9}
STROBE_WIDTH = 40e-9
LEVEL_SETUP = 150e-9
EDGE = 0.1e-9

# The sampler run holds this long at the start, because the switches' boost
# capacitors only charge while the switches are open.
PRECHARGE = 20e-9

# printed parameters: name, scale from the model's volts and ns
PRINTED = {
    "MASTER_PEDESTAL": ("master_pedestal_mv", 1e3),
    "MASTER_PEDESTAL_SLOPE": ("master_pedestal_slope_mv_per_v", 1e3),
    "MASTER_PEDESTAL_CURVATURE": ("master_pedestal_curvature_mv_per_v2", 1e3),
    "CAL_PATH_OFFSET": ("cal_path_offset_mv", 1e3),
    "CAL_PATH_SLOPE": ("cal_path_slope_mv_per_v", 1e3),
    "FOLLOWER_SHIFT": ("follower_shift_mv", 1e3),
    "FOLLOWER_GAIN": ("follower_gain", 1.0),
    "FOLLOWER_CURVATURE": ("follower_curvature_per_v", 1.0),
    "SLAVE_PEDESTAL": ("slave_pedestal_mv", 1e3),
    "SLAVE_PEDESTAL_SLOPE": ("slave_pedestal_slope_mv_per_v", 1e3),
    "SLAVE_DROOP": ("slave_droop_mv_per_us", 1e6),
    "SLAVE_DROOP_SLOPE": ("slave_droop_slope_mv_per_us_v", 1e6),
    "RAMP_START_6": ("ramp_start6_mv", 1e3),
    "RAMP_SLOPE_6": ("ramp_slope6_mv_per_ns", 1e3),
    "RAMP_CURVATURE_6": ("ramp_curvature6_uv_per_ns2", 1e6),
    "RAMP_START_8": ("ramp_start8_mv", 1e3),
    "RAMP_SLOPE_8": ("ramp_slope8_mv_per_ns", 1e3),
    "RAMP_CURVATURE_8": ("ramp_curvature8_uv_per_ns2", 1e6),
    "COMPARATOR_OFFSET": ("comparator_offset_mv", 1e3),
    "COMPARATOR_OFFSET_SLOPE": ("comparator_offset_slope_mv_per_v", 1e3),
    "COMPARATOR_DELAY_6": ("comparator_delay6_ns", 1.0),
    "COMPARATOR_DELAY_SLOPE_6": ("comparator_delay_slope6_ns_per_v", 1.0),
    "COMPARATOR_DELAY_8": ("comparator_delay8_ns", 1.0),
    "COMPARATOR_DELAY_SLOPE_8": ("comparator_delay_slope8_ns_per_v", 1.0),
    "COMPARATOR_KICK_6": ("comparator_kick6_mv", 1e3),
    "COMPARATOR_KICK_SLOPE_6": ("comparator_kick_slope6_mv_per_v", 1e3),
    "COMPARATOR_KICK_8": ("comparator_kick8_mv", 1e3),
    "COMPARATOR_KICK_SLOPE_8": ("comparator_kick_slope8_mv_per_v", 1e3),
}

CODE_LINE = re.compile(r"^code (\d+) predicted (\d+) slave (\S+)$")
DIFFERING_NAMED = 10


def progress(message):
    cli.progress("model: " + message)


# Decks

def _environment():
    return cli.signoff_environment(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"))


def _expand(path, root):
    """Deck text with $ROOT filled in and the project's includes inlined."""
    lines = []
    for line in Path(path).read_text(encoding="ascii").splitlines():
        line = line.replace("$ROOT", str(root))
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith(str(root)):
            lines.extend(_expand(fields[1], root))
        else:
            lines.append(line)
    return lines


def run_deck(name, bench, schedule, environment, root):
    """Run bench/model/BENCH.sp with a schedule in its own folder; returns the folder."""
    folder = Path(environment["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "schedule.spice").write_text("\n".join(schedule) + "\n", encoding="ascii")

    # d_cosim gets its own copy of the sequencer image, under a short path
    cosim = root / "build" / "cosim" / "sequencer_cosim"
    text = _expand(root / "bench" / "model" / f"{bench}.sp", root)
    if any(str(cosim) in line for line in text):
        if not cosim.is_file():
            raise MeasureError(f"{cosim} is missing; run make cosim")
        shutil.copy(cosim, folder / "sequencer_cosim")
        text = [line.replace(str(cosim), "./sequencer_cosim") for line in text]
    deck = [
        text[0],
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        *text[1:],
    ]
    (folder / "run.sp").write_text("\n".join(deck) + "\n", encoding="ascii")

    progress(f"{name}: ngspice in {folder}")
    with open(folder / "run.log", "w", encoding="ascii", errors="replace") as log:
        finished = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT
        )
    if finished.returncode != 0:
        raise MeasureError(f"ngspice exited with {finished.returncode}", folder / "run.log")
    return folder


def _pwl(name, node, points):
    values = " ".join(f"{time:.6g} {value}" for time, value in points)
    return f"{name} {node} 0 PWL({values})"


def _steps(name, node, initial, changes):
    """A source that holds each value until the next change, with 0.1 ns edges."""
    points = [(0.0, initial)]
    value = initial
    for time, new in changes:
        if new != value:
            points += [(time, value), (time + EDGE, new)]
            value = new
    if len(points) == 1:
        return f"{name} {node} 0 {initial}"
    return _pwl(name, node, points)


def _logic(high):
    return "{vdd}" if high else "0"


# Block runs

def sampler_schedule(cycles):
    first = cycles[0]
    in_changes = [(c.start, c.level) for c in cycles if not c.cal]
    cal_changes = [(c.start, c.level) for c in cycles if c.cal]
    strobe = [(0.0, "0")]
    hold = [(0.0, "{vdd}"), (PRECHARGE, "{vdd}"), (PRECHARGE + EDGE, "0")]
    track = [(0.0, "{vdd}")]
    for c in cycles:
        strobe += [(c.start + c.STROBE, "0"), (c.start + c.STROBE + EDGE, "{vdd}"),
                   (c.start + c.STROBE + 40e-9, "{vdd}"), (c.start + c.STROBE + 40e-9 + EDGE, "0")]
        hold += [(c.start + c.HOLD, "0"), (c.start + c.HOLD + EDGE, "{vdd}"),
                 (c.start + c.HOLD_END, "{vdd}"), (c.start + c.HOLD_END + EDGE, "0")]
        track += [(c.start + c.OPEN, "{vdd}"), (c.start + c.OPEN + EDGE, "0"),
                  (c.start + c.TRACK, "0"), (c.start + c.TRACK + EDGE, "{vdd}")]
    stop = cycles[-1].start + cycles[-1].LENGTH
    return [
        "* levels and pins of the sampler cycles",
        _steps("Vin", "in_source", in_changes[0][1] if in_changes else REFERENCE_LEVEL, in_changes),
        _steps("Vcal", "vcal_source", cal_changes[0][1] if cal_changes else REFERENCE_LEVEL,
               cal_changes),
        _steps("Vselect", "select_source", _logic(first.cal),
               [(c.start, _logic(c.cal)) for c in cycles]),
        _pwl("Vstrobe", "strobe_source", strobe),
        _pwl("Vhold", "hold_source", hold),
        _pwl("Vtrack", "track_source", track),
        f".tran 0.1n {stop:.6g} 0 0.5n",
    ]


def converter_schedule(cycles):
    first = cycles[0]
    reset = [(0.0, "{vdd}")]
    track = [(0.0, "{vdd}")]
    for c in cycles:
        reset += [(c.release, "{vdd}"), (c.release + EDGE, "0"), (c.end, "0"), (c.end + EDGE, "{vdd}")]
        track += [(c.open, "{vdd}"), (c.open + EDGE, "0"), (c.end, "0"), (c.end + EDGE, "{vdd}")]
    stop = cycles[-1].start + cycles[-1].length
    return [
        "* ramp releases against each level in each mode",
        _steps("Vlevel", "level_source", first.level, [(c.start, c.level) for c in cycles]),
        _steps("Vmode", "mode_source", _logic(first.eight_bit),
               [(c.start, _logic(c.eight_bit)) for c in cycles]),
        _pwl("Vreset", "reset_source", reset),
        _pwl("Vtrack", "track_source", track),
        f".tran 0.2n {stop:.6g} 0 0.5n",
    ]


def block_parameters(environment, root):
    """Every parameter of the model from the sampler, comparator and converter
    runs, and the largest residual of each fit as figures."""
    cycles = sampler_cycles(SAMPLER_LEVELS)
    folder = run_deck("sampler", "sampler", sampler_schedule(cycles), environment, root)
    parameters, residuals = sampler_parameters(
        read_table(folder / "sampler.txt", required=("time", "held", "follower", "slave")), cycles
    )

    folder = run_deck("comparator", "comparator", ["* no schedule"], environment, root)
    flips = []
    for line in (folder / "run.log").read_text(encoding="ascii", errors="replace").splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "comparator_flip":
            flips.append((float(fields[1]), float(fields[2])))
    if len(flips) != 3:
        raise MeasureError(f"{len(flips)} comparator flips read, 3 expected", folder / "run.log")
    comparator, comparator_residuals = comparator_parameters(flips)
    parameters.update(comparator)
    residuals.update(comparator_residuals)

    cycles = converter_cycles(CONVERTER_LEVELS)
    folder = run_deck("converter", "converter", converter_schedule(cycles), environment, root)
    table = read_table(folder / "converter.txt",
                       required=("time", "ramp_pin", "ramp_node", "flip", "held"))
    droop = (parameters["SLAVE_DROOP"], parameters["SLAVE_DROOP_SLOPE"])
    converter, converter_residuals = converter_parameters(table, cycles, comparator, droop)
    parameters.update(converter)
    residuals.update(converter_residuals)
    return parameters, residuals


# Model runs

def parameter_lines(parameters):
    return ",\n".join(f"    .{name}({value:.9e})" for name, value in parameters.items()) + "\n"


def compile_model(folder, parameters, root):
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise MeasureError("iverilog is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "channel_parameters.svh").write_text(parameter_lines(parameters), encoding="ascii")
    image = folder / "model.vvp"
    sources = [root / "model" / "convert_tb.sv", root / "model" / "channel.sv",
               root / "rtl" / "sequencer.sv"]
    finished = subprocess.run(
        [iverilog, "-g2012", "-I", str(folder), "-s", "model_convert_tb", "-o", str(image),
         *map(str, sources)],
        capture_output=True, text=True,
    )
    if finished.returncode != 0:
        raise MeasureError("iverilog failed: " + (finished.stdout + finished.stderr).strip())
    return image


def run_model(image, conversions, eight_bit, name):
    """Codes of the model for (cal, level, ramp_half) conversions."""
    folder = image.parent
    listing = folder / f"{name}.txt"
    listing.write_text(
        "".join(f"{cal} {level:.6f} {int(eight_bit)} {half}\n" for cal, level, half in conversions),
        encoding="ascii",
    )
    vvp = shutil.which("vvp")
    if vvp is None:
        raise MeasureError("vvp is not on PATH")
    finished = subprocess.run([vvp, "-n", str(image), f"+conversions={listing}"],
                              capture_output=True, text=True)
    if finished.returncode != 0:
        raise MeasureError(f"vvp exited with {finished.returncode}: {finished.stderr.strip()}")
    return model_codes(finished.stdout, conversions, name)


def model_codes(output, conversions, name):
    """Codes from the model's output, each checked against the code that the
    model's own count equation predicted."""
    codes = []
    differing = []
    for line in output.splitlines():
        match = CODE_LINE.match(line.strip())
        if match:
            code, predicted = int(match.group(1)), int(match.group(2))
            if code != predicted and len(codes) < len(conversions):
                differing.append((len(codes), code, predicted))
            codes.append(code)
    if len(codes) != len(conversions):
        lines = output.strip().splitlines()
        raise MeasureError(
            f"the model gave {len(codes)} codes for {len(conversions)} conversions of {name}: "
            + (lines[-1] if lines else "no output")
        )

    # name the first few conversions whose codes differ
    if differing:
        named = []
        for index, code, predicted in differing[:DIFFERING_NAMED]:
            cal, level, half = conversions[index]
            source = "vcal" if cal else "in"
            named.append(f"conversion {index + 1} ({source} {level:.6f} V, ramp_half {half}) "
                         f"gave {code}, predicted {predicted}")
        more = len(differing) - len(named)
        raise MeasureError(
            f"{name}: {len(differing)} of {len(conversions)} codes differ from the model's own "
            "count equation: " + "; ".join(named) + (f"; and {more} more" if more else "")
        )
    return codes


# Transistor runs

def conversion_schedule(conversions, eight_bit):
    period = PERIOD[eight_bit]
    strobes = [FIRST_STROBE + index * period for index in range(len(conversions))]
    strobe = [(0.0, "0")]
    for time in strobes:
        strobe += [(time, "0"), (time + EDGE, "{vdd}"),
                   (time + STROBE_WIDTH, "{vdd}"), (time + STROBE_WIDTH + EDGE, "0")]

    # set each level, the select and ramp_half while the master tracks
    changes = [(time - LEVEL_SETUP, conversion) for time, conversion in zip(strobes, conversions)]
    in_changes = [(time, level) for time, (cal, level, _) in changes if not cal]
    cal_changes = [(time, level) for time, (cal, level, _) in changes if cal]
    first_cal, _, first_half = conversions[0]
    stop = strobes[-1] + period - 60e-9
    return [
        "* strobes, levels and pins of the conversions",
        _pwl("Vstrobe", "strobe_source", strobe),
        _steps("Vin", "in_source", in_changes[0][1] if in_changes else REFERENCE_LEVEL, in_changes),
        _steps("Vcal", "vcal_source", cal_changes[0][1] if cal_changes else REFERENCE_LEVEL,
               cal_changes),
        _steps("Vselect", "select_source", _logic(first_cal),
               [(time, _logic(cal)) for time, (cal, _, _) in changes]),
        _steps("Vhalf", "half_source", _logic(first_half),
               [(time, _logic(half)) for time, (_, _, half) in changes]),
        f"Vmode mode_source 0 {_logic(eight_bit)}",
        f".tran 0.2n {stop:.6g} 0 1n",
    ]


def transistor_codes(name, conversions, eight_bit, environment, root):
    folder = run_deck(name, "convert", conversion_schedule(conversions, eight_bit), environment, root)
    return expect_codes(folder / "conversions.txt", len(conversions))


# Figures

def phase_averages(codes, conversions):
    """Calibration from the first four codes, and the average code of each
    test level over its two conversions, one in each ramp_half phase."""
    if len(codes) != len(conversions):
        raise MeasureError(f"{len(codes)} codes for {len(conversions)} conversions")
    calibration = calibrate(*codes[:4])
    phases = {}
    for code, (cal, level, half) in zip(codes[4:], conversions[4:]):
        if not cal:
            phases.setdefault(round(level, 6), []).append((half, code))
    averages = {}
    for level, pair in phases.items():
        if sorted(half for half, _ in pair) != [0, 1]:
            raise MeasureError(
                f"{len(pair)} conversions of {level:g} V, one in each ramp_half phase expected"
            )
        averages[level] = sum(code for _, code in pair) / 2
    if not averages:
        raise MeasureError("no test conversions after the calibration")
    return calibration, averages


def phase_readings(codes, conversions):
    """Calibrated reading of each test level from its two phases' codes."""
    calibration, averages = phase_averages(codes, conversions)

    # an average sits 0.25 count below the crossing
    readings = {level: calibration.volts(average - 0.25) for level, average in averages.items()}
    return calibration, readings


def agreement_lsb(model_codes, transistor_codes, conversions):
    """Largest difference of the calibrated readings of each test level,
    both ramp_half phases averaged, in the transistors' LSB. Single codes
    would turn one clock edge between the model's crossing and the
    transistors' into a whole LSB."""
    _, model_volts = phase_readings(model_codes, conversions)
    calibration, transistor_volts = phase_readings(transistor_codes, conversions)
    return max(abs(model_volts[level] - transistor_volts[level]) / calibration.lsb
               for level in transistor_volts)


def offsets_mv(codes, conversions, bits):
    """Offset before and after calibration at each level, from the codes of
    both ramp_half phases averaged."""
    calibration, averages = phase_averages(codes, conversions)
    full = COUNTS[bits]
    results = {}
    for level in OFFSET_LEVELS:
        if round(level, 6) not in averages:
            raise MeasureError(f"no conversions of {level} V")
        average = averages[round(level, 6)]

        # an average sits 0.25 count below the crossing
        before = (average + 0.25) * FULL_SCALE / full - level
        after = calibration.volts(average - 0.25) - level
        results[level] = (before * 1e3, after * 1e3)
    return results


def sweep_levels(step):
    count = int(round((RANGE[1] - RANGE[0]) / step))
    return [RANGE[0] + index * step for index in range(count + 1)]


def calibrated_error_lsb(calibration_codes, levels, codes):
    calibration = calibrate(*calibration_codes)
    errors = [calibration.error_lsb(code, level) for code, level in zip(codes, levels)]
    return errors, calibration


def transition_levels(levels, codes):
    """Level at which each code is first reached, midway between sweep points."""
    transitions = {}
    for index in range(1, len(levels)):
        for code in range(codes[index - 1] + 1, codes[index] + 1):
            transitions.setdefault(code, (levels[index - 1] + levels[index]) / 2)
    if len(transitions) < 3:
        raise MeasureError(f"the sweep crosses {len(transitions)} code edges, at least 3 needed")
    return transitions


def inl_lsb(levels, codes, saturated=COUNTS[8] - 1):
    """Largest INL over the swept range against the line through the first
    and last code edges that the sweep crosses."""
    if levels[0] > RANGE[0] + 1e-9 or levels[-1] < RANGE[1] - 1e-9:
        raise MeasureError(
            f"the sweep runs from {levels[0]:.4f} to {levels[-1]:.4f} V, "
            f"not over the whole range of {RANGE[0]} to {RANGE[1]} V"
        )
    transitions = transition_levels(levels, codes)
    crossed = sorted(transitions)
    first, last = crossed[0], crossed[-1]
    lsb = (transitions[last] - transitions[first]) / (last - first)
    if lsb <= 0:
        raise MeasureError("the code edges do not rise with the level")

    def position(level):
        return first + (level - transitions[first]) / lsb

    worst = max(abs(position(transitions[code]) - code) for code in crossed)

    # Count a clipped end against the line
    # An INL figure covers the whole input range that the converter must
    # convert, so where the codes stick at 0 or 255 the distance by which the
    # range runs past the end code's bin on the line counts as INL.
    if min(codes) == 0:
        worst = max(worst, -position(levels[0]))
    if max(codes) == saturated:
        worst = max(worst, position(levels[-1]) - (saturated + 1))
    return worst


def model_sweeps(image, inl_step):
    """8-bit calibrated errors over the range and the INL of a dense sweep."""
    calibration_codes = run_model(image, CALIBRATION, True, "calibration8")
    levels = sweep_levels(ERROR_STEP)
    codes = run_model(image, [(0, level, 0) for level in levels], True, "error8")
    errors, calibration = calibrated_error_lsb(calibration_codes, levels, codes)
    dense = sweep_levels(inl_step)
    dense_codes = run_model(image, [(0, level, 0) for level in dense], True, "inl8")
    return {
        "calibration_codes": calibration_codes,
        "calibration": calibration,
        "levels": levels,
        "codes": codes,
        "errors": errors,
        "dense": dense,
        "dense_codes": dense_codes,
        "inl8_lsb": inl_lsb(dense, dense_codes),
    }


def _figures(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.model",
        description="Channel model from block runs, against fresh transistor conversions.",
    )
    parser.add_argument("--sweep", action="store_true",
                        help="run the block runs and the model's long sweeps only, and write them")
    arguments = parser.parse_args(argv)
    environment = _environment()
    root = Path.cwd()
    if not (root / "bench" / "model").is_dir():
        raise MeasureError("run from the project's root")

    # parameters and fit residuals from the block runs
    parameters, residuals = block_parameters(environment, root)
    figures = {PRINTED[name][0]: value * PRINTED[name][1] for name, value in parameters.items()}
    figures.update(residuals)
    image = compile_model(Path(environment["SIGNOFF_DIR"]) / "model", parameters, root)

    # long sweeps of the model
    sweeps = model_sweeps(image, SWEEP_INL_STEP if arguments.sweep else INL_STEP)
    figures["cal8_error_lsb"] = max(abs(error) for error in sweeps["errors"])
    figures["inl8_lsb"] = sweeps["inl8_lsb"]
    if arguments.sweep:
        write_sweeps(Path(environment["SIGNOFF_DIR"]), sweeps)
        return figures

    # the model against fresh transistor conversions
    for bits, tests in ((6, TEST_6), (8, TEST_8)):
        conversions = CALIBRATION + tests
        eight_bit = bits == 8
        model = run_model(image, conversions, eight_bit, f"check{bits}")
        transistors = transistor_codes(f"convert{bits}", conversions, eight_bit, environment, root)
        progress(f"{bits}-bit codes, model:       " + " ".join(map(str, model)))
        progress(f"{bits}-bit codes, transistors: " + " ".join(map(str, transistors)))
        figures[f"agree{bits}_lsb"] = agreement_lsb(model, transistors, conversions)
        if bits == 8:
            for level, (before, after) in offsets_mv(transistors, conversions, bits).items():
                tag = f"{level:g}".replace(".", "v")
                figures[f"offset8_before_{tag}_mv"] = before
                figures[f"offset8_after_{tag}_mv"] = after
    return figures


def write_sweeps(folder, sweeps):
    """The model's 8-bit calibration, errors and dense sweep, for the record."""
    with open(folder / "calibration8.txt", "w", encoding="ascii") as stream:
        stream.write("cal level ramp_half code\n")
        for (cal, level, half), code in zip(CALIBRATION, sweeps["calibration_codes"]):
            stream.write(f"{cal} {level:.6f} {half} {code}\n")
    with open(folder / "error8.txt", "w", encoding="ascii") as stream:
        stream.write("level code error_lsb\n")
        for level, code, error in zip(sweeps["levels"], sweeps["codes"], sweeps["errors"]):
            stream.write(f"{level:.6f} {code} {error:.6f}\n")
    with open(folder / "inl8.txt", "w", encoding="ascii") as stream:
        stream.write("level code\n")
        for level, code in zip(sweeps["dense"], sweeps["dense_codes"]):
            stream.write(f"{level:.6f} {code}\n")
    progress(f"sweeps written to {folder}")


def main(argv=None):
    return cli.run("model", _figures, argv)


if __name__ == "__main__":
    sys.exit(main())
