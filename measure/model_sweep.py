# 8-bit records from the channel model

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cli
from .calibration import calibrate
from .record import source_commit
from .model import inl_lsb
from .table import MeasureError

CONFIG = Path("bench/model_sweep.toml")
OUT = Path("build/model-sweep")
DOC = Path("doc/model-sweep.md")
PLOT = Path("doc/plots/transfer8.png")
CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")

# parameters quoted in the record
QUOTED = [
    ("follower_gain", "Follower pair gain", "", 4),
    ("follower_shift_mv", "Follower pair shift at 0.45 V", "mV", 2),
    ("master_pedestal_mv", "Master pedestal at 0.45 V", "mV", 2),
    ("slave_pedestal_mv", "Slave pedestal at 0.45 V", "mV", 2),
    ("ramp_slope8_mv_per_ns", "Ramp slope, 8-bit", "mV/ns", 4),
    ("ramp_curvature8_uv_per_ns2", "Ramp curvature, 8-bit", "uV/ns²", 5),
    ("comparator_delay8_ns", "Comparator delay, 8-bit, at 0.45 V", "ns", 2),
    ("comparator_delay_slope8_ns_per_v", "Comparator delay slope, 8-bit", "ns/V", 2),
    ("slave_droop_mv_per_us", "Slave droop at 0.45 V", "mV/us", 4),
]


def command(corner, out=OUT):
    return ["signoff", "sim", str(CONFIG), "sweep", "--corner", corner,
            "--out", str(out / corner), "-j", "1"]


def run_folder(corner, out=OUT):
    return out / corner / "spec" / "sweep" / corner


def simulate(corner):
    arguments = command(corner)
    cli.progress("model_sweep: " + " ".join(arguments))
    finished = subprocess.run(arguments, capture_output=True, text=True)
    cli.progress(f"model_sweep: {corner} finished with exit code {finished.returncode}")
    return finished


def read_figures(path):
    """Figures that the sweep printed, from its command log."""
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise MeasureError("file not found", path) from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"'{line.strip()}' has no number", path) from None
    for name in ("cal8_error_lsb", "inl8_lsb"):
        if name not in figures:
            raise MeasureError(f"no figure {name}", path)
    return figures


def read_columns(path, names):
    """Whitespace columns under a header line, as lists of floats."""
    try:
        lines = Path(path).read_text(encoding="ascii").split("\n")
    except FileNotFoundError:
        raise MeasureError("file not found", path) from None
    if not lines or lines[0].split() != list(names):
        raise MeasureError(f"header is not '{' '.join(names)}'", path)
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"line {number} has {len(fields)} fields", path)
        try:
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError:
            raise MeasureError(f"line {number} is not numbers", path) from None
    if not columns[names[0]]:
        raise MeasureError("no data rows", path)
    return columns


def corner_record(folder):
    """Figures, calibration and dense sweep of one corner's run."""
    figures = read_figures(folder / "command.log")
    calibration_rows = read_columns(folder / "calibration8.txt", ("cal", "level", "ramp_half", "code"))
    codes = [int(code) for code in calibration_rows["code"]]
    if len(codes) != 4:
        raise MeasureError(f"{len(codes)} calibration codes, 4 expected", folder / "calibration8.txt")
    calibration = calibrate(*codes)
    dense = read_columns(folder / "inl8.txt", ("level", "code"))
    levels = dense["level"]
    dense_codes = [int(code) for code in dense["code"]]
    errors = [calibration.error_lsb(code, level) for code, level in zip(dense_codes, levels)]

    # check the printed INL against the written sweep
    inl = inl_lsb(levels, dense_codes)
    if abs(inl - figures["inl8_lsb"]) > 1e-3:
        raise MeasureError(f"INL {inl:.4f} LSB from inl8.txt, {figures['inl8_lsb']:.4f} printed", folder)
    return {"figures": figures, "calibration": calibration, "levels": levels, "errors": errors,
            "codes": dense_codes}


def render(records, commit):
    lines = [
        "# 8-bit records from the channel model",
        "",
        "The real-number model in model/channel.sv takes every parameter from short block runs "
        "of the transistors at a corner, drawn blocks extracted, and converts through the "
        "sequencer's RTL in Icarus. These records are too long for transistor runs. At each corner "
        "the model is calibrated at 0.3 and 0.7 V in both ramp_half phases, then converts every "
        "level from 0.2 to 0.75 V, one conversion each with ramp_half low, in steps of 0.05 mV.",
        "",
        "You rebuild this file and doc/plots/transfer8.png with `make model-sweep`, which runs "
        "`python3 -m measure.model_sweep`. It runs, for each corner,",
        "",
        "```",
        " ".join(command("CORNER")),
        "```",
        "",
        f"at commit {commit}. The calibrated error is the largest over the levels, and it "
        "includes quantization. The INL is taken from the code edges of the same sweep against "
        "the line through the first and last edge. Where the codes stick at 0 or 255 inside the "
        "range, the span by which the range runs past the end code's bin on that line counts "
        "as INL.",
        "",
        "| Corner | Calibrated 8-bit error (LSB) | 8-bit INL (LSB) | Calibrated LSB (mV) |",
        "|---|---|---|---|",
    ]
    for corner, record in records.items():
        figures = record["figures"]
        worst = max(abs(error) for error in record["errors"])
        lines.append(
            f"| {corner} | {worst:.3f} | {figures['inl8_lsb']:.3f} | "
            f"{record['calibration'].lsb * 1e3:.3f} |"
        )
    lines += [
        "",
        "The calibrated error at 5 mV steps, which the `model` bench prints in CI as "
        "cal8_error_lsb, is "
        + ", ".join(f"{record['figures']['cal8_error_lsb']:.3f} LSB at {corner}"
                    for corner, record in records.items())
        + ".",
        "",
        "## Parameters",
        "",
        "| Parameter | Unit | " + " | ".join(records) + " |",
        "|---|---|" + "---|" * len(records),
    ]
    for name, label, unit, digits in QUOTED:
        values = []
        for record in records.values():
            if name not in record["figures"]:
                raise MeasureError(f"no parameter {name} in a sweep run")
            values.append(f"{record['figures'][name]:.{digits}f}")
        lines.append(f"| {label} | {unit} | " + " | ".join(values) + " |")
    return "\n".join(lines) + "\n"


def code_errors(levels, errors, codes):
    """Mean level and mean calibrated error over each code's input span."""
    spans = {}
    for level, error, code in zip(levels, errors, codes):
        spans.setdefault(code, []).append((level, error))
    middles = []
    means = []

    # leave out the end codes, which the sweep covers only in part
    for code in sorted(spans)[1:-1]:
        points = spans[code]
        middles.append(sum(level for level, _ in points) / len(points))
        means.append(sum(error for _, error in points) / len(points))
    return middles, means


def plot(records, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 3.4), dpi=100)
    for corner, record in records.items():
        middles, means = code_errors(record["levels"], record["errors"], record["codes"])
        axes.plot(middles, means, linewidth=1.0, label=corner)
    axes.set_xlabel("Input level (V)")
    axes.set_ylabel("Calibrated error (LSB)")
    axes.set_title("8-bit transfer error from the model, averaged over each code", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.model_sweep",
        description="Run the model's 8-bit sweeps at every corner and write the record.",
    )
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--plot", type=Path, default=PLOT)
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        commit = source_commit()
        with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
            finished = dict(zip(CORNERS, pool.map(simulate, CORNERS)))
        records = {}
        for corner in CORNERS:
            if finished[corner].returncode != 0:
                last = (finished[corner].stdout + finished[corner].stderr).strip().splitlines()
                raise MeasureError(f"{corner}: {last[-1] if last else 'no output'}")
            records[corner] = corner_record(run_folder(corner))
        arguments.doc.write_text(render(records, commit), encoding="utf-8")
        plot(records, arguments.plot)
    except (MeasureError, OSError) as error:
        print(f"measure.model_sweep: error: {error}", file=sys.stderr, flush=True)
        return 1
    cli.progress(f"model_sweep: wrote {arguments.doc} and {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
