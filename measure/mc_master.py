# Master track bandwidth over 300 mismatch samples

import argparse
import csv
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import cli
from .crossings import source_commit
from .table import MeasureError

CONFIG = "signoff/jelscope.toml"
OUT = Path("build/mc-master")
DOC = Path("doc/mc-master.md")
SAMPLES = 300
CORNER = "ss_cold"
VDD = 1.62
VIN = 0.75
LIMIT_MHZ = 200
WORKERS = 4
WORST = 5

ROW = "track_bw"
WHERE = re.compile(rf"^{CORNER} vdd={VDD:g} vin={VIN:g} sample (\d+)$")
SEED = re.compile(r"^\.option\s+seed=(\d+)", re.M)


@dataclass(frozen=True)
class Sample:
    index: int
    seed: str
    bandwidth: float = None
    failure: str = ""


def command(samples=SAMPLES, out=OUT):
    return [
        "signoff", "sim", CONFIG, "track_bw", "--corner", CORNER, "--samples", str(samples),
        "--at", f"vdd={VDD:g}", "--at", f"vin={VIN:g}", "--out", str(out), "-j", str(WORKERS),
    ]


def read_values(path):
    """Bandwidth in MHz of each sample index in a values.csv written by signoff."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasureError("file not found", path) from None

    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise MeasureError("no header 'row,where,value,unit,netlist'", path)

    values = {}
    for number, fields in enumerate(rows[1:], 2):
        if len(fields) != 5:
            raise MeasureError(f"line {number} has {len(fields)} fields, 5 expected", path)
        if fields[0] != ROW:
            continue
        where = WHERE.match(fields[1])
        if not where:
            raise MeasureError(f"line {number}: '{fields[1]}' is not a {CORNER} sample at vin={VIN:g}", path)
        if fields[3] != "MHz":
            raise MeasureError(f"line {number}: unit '{fields[3]}', MHz expected", path)
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasureError(f"line {number}: '{fields[2]}' is not a number", path) from None
        index = int(where[1])
        if index in values:
            raise MeasureError(f"line {number}: sample {index} appears twice", path)
        values[index] = value
    return values


def sample_folder(out, index):
    return Path(out) / "spec" / "track_bw" / f"{CORNER}_vdd_{VDD:g}_vin_{VIN:g}_sample_{index}"


def read_seed(folder):
    deck = folder / "run.sp"
    if not deck.is_file():
        return None
    found = SEED.search(deck.read_text(errors="replace"))
    if not found:
        raise MeasureError("no .option seed line", deck)
    return found[1]


def failure_reason(folder):
    """First error line of a sample's logs, or why there is none."""
    for name in ("post.log", "run.log"):
        log = folder / name
        if log.is_file():
            for line in log.read_text(errors="replace").splitlines():
                if re.search(r"error|failed|never falls", line, re.I):
                    return line.strip()
    if not folder.is_dir():
        return "no run folder"
    return "no value in values.csv"


def collect(values, out, samples=SAMPLES):
    """Every sample from 1 to samples; one with no value is a failure."""
    extra = sorted(index for index in values if not 1 <= index <= samples)
    if extra:
        raise MeasureError(f"sample {extra[0]} is outside 1 to {samples}")

    collected = []
    for index in range(1, samples + 1):
        folder = sample_folder(out, index)
        seed = read_seed(folder)
        if index in values:
            if seed is None:
                raise MeasureError(f"sample {index} has a value but no deck in {folder}")
            collected.append(Sample(index, seed, values[index]))
        else:
            collected.append(Sample(index, seed or "unknown", failure=failure_reason(folder)))
    return collected


def summarise(samples, limit=LIMIT_MHZ, worst=WORST):
    measured = [sample for sample in samples if sample.bandwidth is not None]
    failed = [sample for sample in samples if sample.bandwidth is None]
    if not measured:
        raise MeasureError("no sample gave a bandwidth")
    passing = [sample for sample in measured if sample.bandwidth >= limit]
    ordered = sorted(measured, key=lambda sample: (sample.bandwidth, sample.index))
    return {
        "run": len(samples),
        "measured": len(measured),
        "failed": failed,
        "passing": len(passing),
        "yield_pct": 100 * len(passing) / len(samples),
        "median": statistics.median(sample.bandwidth for sample in measured),
        "worst": ordered[:worst],
        "below": [sample for sample in ordered if sample.bandwidth < limit],
    }


def render(summary, commit, arguments):
    lines = [
        "# Master track bandwidth under mismatch",
        "",
        "The track bandwidth is lowest at the top of the input range, where the mux and master "
        "switches have the least gate drive, and on slow transistors at 1.62 V and -40 C. "
        f"This record draws {summary['run']} fixed-seed mismatch samples of the `track_bw` bench "
        f"at ss_cold, a {VIN:g} V input and {VDD:g} V, and counts each sample against the {LIMIT_MHZ} MHz "
        "of row 1. A sample whose run failed counts as a failure.",
        "",
        "You rebuild it with `make mc-master`, which runs `python3 -m measure.mc_master`. That runs",
        "",
        "```",
        " ".join(arguments),
        "```",
        "",
        "and reads each sample's figure from build/mc-master/spec/values.csv. Every figure is from "
        "the sampler chain extracted from its drawn layouts, the bias block and the comparator "
        f"load as schematics, and estimated wire loads between the blocks, at commit {commit}.",
        "",
        "| Result | Value |",
        "|---|---|",
        f"| Samples run | {summary['run']} |",
        f"| Runs that failed | {len(summary['failed'])} |",
        f"| Samples at or above {LIMIT_MHZ} MHz | {summary['passing']} |",
        f"| Yield | {summary['yield_pct']:.1f} % |",
        f"| Median of {summary['measured']} measured samples | {summary['median']:.1f} MHz |",
        "",
        f"The {len(summary['worst'])} lowest samples are listed below, and the seed is the one in each run's deck.",
        "",
        "| Sample | Seed | Bandwidth (MHz) |",
        "|---|---|---|",
    ]
    lines += [f"| {sample.index} | {sample.seed} | {sample.bandwidth:.1f} |" for sample in summary["worst"]]

    lines += ["", "## Failures", ""]
    if summary["below"]:
        lines.append(
            f"Below {LIMIT_MHZ} MHz: " + ", ".join(f"sample {sample.index} ({sample.bandwidth:.1f} MHz)" for sample in summary["below"]) + "."
        )
    else:
        lines.append(f"No measured sample is below {LIMIT_MHZ} MHz.")
    lines.append("")
    if summary["failed"]:
        lines += ["| Sample | Seed | Reason the run failed |", "|---|---|---|"]
        lines += [f"| {sample.index} | {sample.seed} | {sample.failure} |" for sample in summary["failed"]]
    else:
        lines.append("Every run completed.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.mc_master", description="Run 300 mismatch samples of the master's track bandwidth and write doc/mc-master.md.")
    parser.add_argument("--doc", type=Path, default=DOC, help=f"document to write (default {DOC})")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        commit = source_commit()
        sim = command()
        cli.progress("mc_master: " + " ".join(sim))
        finished = subprocess.run(sim, text=True, capture_output=True)
        sys.stdout.write(finished.stdout)
        sys.stderr.write(finished.stderr)
        cli.progress(f"mc_master: signoff sim exit code {finished.returncode}")

        values = read_values(OUT / "spec" / "values.csv")
        summary = summarise(collect(values, OUT))
    except (MeasureError, OSError) as error:
        print(f"measure.mc_master: error: {error}", file=sys.stderr, flush=True)
        return 1

    arguments.doc.write_text(render(summary, commit, sim), encoding="utf-8")
    cli.progress(
        f"mc_master: wrote {arguments.doc}: yield {summary['yield_pct']:.1f} %, "
        f"{len(summary['failed'])} failed runs, worst {summary['worst'][0].bandwidth:.1f} MHz"
    )
    return 0 if summary["passing"] == summary["run"] else 1


if __name__ == "__main__":
    sys.exit(main())
