#!/usr/bin/env python3
"""Sequencer logic bench"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"
SOURCES = ["tb/sequencer_tb.sv", "model/channel.sv", "rtl/sequencer.sv"]

# Each top prints one figure
BENCHES = [
    ("sequencer_tb", "failures"),
    ("sequencer_reset_tb", "reset_unknown_outputs"),
]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def progress(message):
    print(f"logic: {message}", flush=True)


def compile_bench(iverilog, top):
    output = BUILD / f"{top}.vvp"
    command = [iverilog, "-g2012", "-o", str(output), "-s", top, *SOURCES]
    progress("compiling " + top)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        progress(f"compile of {top} failed with exit code {result.returncode}")
        return None
    return output


def run_bench(vvp, image, top, figure):
    """Run one top, forward its messages, and return its figure or None."""
    progress("running " + top)
    process = subprocess.Popen([vvp, "-n", str(image)], cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    values = []
    for line in process.stdout:
        match = FIGURE.match(line)
        if match and match.group(1) == figure:
            values.append(match.group(2))
            continue

        # Keep the figure lines of this script the only ones on stdout
        if match:
            sys.stderr.write(line)
        else:
            print("  " + line.rstrip(), flush=True)
    process.wait()

    if process.returncode != 0:
        progress(f"{top} exited with code {process.returncode}")
        return None
    if len(values) != 1:
        progress(f"{top} printed {len(values)} lines for {figure} instead of one")
        return None
    if not re.fullmatch(r"\d+", values[0]):
        progress(f"{top} printed a {figure} that is not a count: {values[0]}")
        return None
    return int(values[0])


def main():
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if not iverilog or not vvp:
        progress("iverilog and vvp must both be on PATH")
        return 1
    BUILD.mkdir(parents=True, exist_ok=True)

    # Compile and run each top, keeping only figures that a finished run printed
    figures = {}
    for top, figure in BENCHES:
        image = compile_bench(iverilog, top)
        if image is None:
            continue
        value = run_bench(vvp, image, top, figure)
        if value is not None:
            figures[figure] = value

    for _, figure in BENCHES:
        if figure in figures:
            print(f"{figure} = {figures[figure]}", flush=True)
    missing = [figure for _, figure in BENCHES if figure not in figures]
    if missing:
        progress("no result for " + ", ".join(missing))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
