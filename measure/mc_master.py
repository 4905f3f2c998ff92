# Master track bandwidth record over 300 mismatch samples

import argparse
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from . import cli
from .record import read_config, read_report, read_table, read_values, source_commit
from .table import MeasureError

CONFIG = Path("bench/mc_master.toml")
RUN = Path("build/signoff/mc_master")
DOC = Path("doc/mc-master.md")
COMMAND = "signoff run bench/mc_master.toml"
ROW = "track_bw"
WORST = 5

SEED = re.compile(r"^\.option\s+seed=(\d+)", re.M)


@dataclass(frozen=True)
class Sample:
    index: int
    seed: str
    bandwidth: float = None
    failure: str = ""


@dataclass(frozen=True)
class Setting:
    corner: str
    vdd: float
    vin: float
    samples: int
    limit: float

    @property
    def where(self):
        return re.compile(rf"^{self.corner} vdd={self.vdd:g} vin={self.vin:g} sample (\d+)$")

    def folder(self, run, index):
        return Path(run) / "spec" / ROW / f"{self.corner}_vdd_{self.vdd:g}_vin_{self.vin:g}_sample_{index}"


def read_setting(config):
    """Corner, supply, input, sample count and limit of the row."""
    _, rows = read_config(config)
    row = rows.get(ROW)
    if row is None:
        raise MeasureError(f"no row {ROW}", config)
    try:
        corners = row["corners"]
        at = row["at"]
        setting = Setting(corners[0], float(at["vdd"]), float(at["vin"]), int(row["samples"]), float(row["min"]))
    except (KeyError, IndexError, TypeError, ValueError):
        raise MeasureError(f"row {ROW} needs corners, at = {{vdd, vin}}, samples and min", config) from None
    if len(corners) != 1:
        raise MeasureError(f"row {ROW} names {len(corners)} corners, one expected", config)
    return setting


def sample_values(values, setting):
    """Bandwidth in MHz of each sample index of the row."""
    found = {}
    for value in values:
        if value.row != ROW:
            continue
        where = setting.where.match(value.where)
        if not where:
            raise MeasureError(f"'{value.where}' of {ROW} is not a {setting.corner} sample at vin={setting.vin:g}")
        if value.unit != "MHz":
            raise MeasureError(f"unit '{value.unit}' of {ROW}, MHz expected")
        index = int(where[1])
        if index in found:
            raise MeasureError(f"sample {index} appears twice")
        found[index] = value.value
    return found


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


def collect(values, run, setting):
    """Every sample from 1 to the row's count; one with no value is a failure."""
    extra = sorted(index for index in values if not 1 <= index <= setting.samples)
    if extra:
        raise MeasureError(f"sample {extra[0]} is outside 1 to {setting.samples}")

    collected = []
    for index in range(1, setting.samples + 1):
        folder = setting.folder(run, index)
        seed = read_seed(folder)
        if index in values:
            if seed is None:
                raise MeasureError(f"sample {index} has a value but no deck in {folder}")
            collected.append(Sample(index, seed, values[index]))
        else:
            collected.append(Sample(index, seed or "unknown", failure=failure_reason(folder)))
    return collected


def summarise(samples, limit, worst=WORST):
    """Yield against the row's limit; a sample whose run failed counts as a failure."""
    measured = [sample for sample in samples if sample.bandwidth is not None]
    failed = [sample for sample in samples if sample.bandwidth is None]
    if not measured:
        raise MeasureError("no sample gave a bandwidth")
    ordered = sorted(measured, key=lambda sample: (sample.bandwidth, sample.index))
    passing = [sample for sample in measured if sample.bandwidth >= limit]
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


def render(summary, setting, row, verdict, misses, commit):
    limit = f"{setting.limit:g} MHz"
    lines = [
        "# Master track bandwidth under mismatch",
        "",
        "The track bandwidth is lowest at the top of the input range, where the mux and master "
        "switches have the least gate drive, and on slow transistors at 1.62 V and -40 C. "
        f"This record draws {summary['run']} fixed-seed mismatch samples of the `track_bw` bench "
        f"at {setting.corner}, a {setting.vin:g} V input and {setting.vdd:g} V, each held to the "
        f"specification's {limit}. A sample whose run failed counts as a failure.",
        "",
        f"`make mc-master` runs `{COMMAND}`, which judges every sample, and then "
        f"`python3 -m measure.mc_master`, which counts the yield from {RUN}/spec/values.csv and "
        "writes this file. The sampler chain is extracted from its drawn layouts, the bias block "
        "and the comparator load are schematics, and the wires between blocks keep their estimated "
        f"loads. The sources were at commit {commit}.",
        "",
        f"signoff's verdict: SIGNOFF {verdict}, row {ROW} {row.status}.",
        "",
        "| Result | Value |",
        "|---|---|",
        f"| Samples run | {summary['run']} |",
        f"| Runs that failed | {len(summary['failed'])} |",
        f"| Samples at or above {limit} | {summary['passing']} |",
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
            f"Below {limit}: " + ", ".join(f"sample {sample.index} ({sample.bandwidth:.1f} MHz)" for sample in summary["below"]) + "."
        )
    else:
        lines.append(f"No measured sample is below {limit}.")
    lines.append("")
    if summary["failed"]:
        lines += ["| Sample | Seed | Reason the run failed |", "|---|---|---|"]
        lines += [f"| {sample.index} | {sample.seed} | {sample.failure} |" for sample in summary["failed"]]
    else:
        lines.append("Every run completed.")
    if misses:
        lines += ["", "signoff's items that did not pass:", ""]
        lines += [f"- `{name}` ({status}): {text}" for name, status, text in misses]
    return "\n".join(lines) + "\n"


def write(config=CONFIG, run=RUN, doc=DOC):
    setting = read_setting(config)
    _, rows = read_config(config)
    row = read_table(Path(run) / "spec" / "table.md", rows)[ROW]
    values = sample_values(read_values(Path(run) / "spec" / "values.csv"), setting)
    verdict, misses = read_report(Path(run) / "report.json")
    summary = summarise(collect(values, run, setting), setting.limit)
    Path(doc).write_text(render(summary, setting, row, verdict, misses, source_commit()), encoding="utf-8")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.mc_master",
                                     description=f"Write doc/mc-master.md from the run of `{COMMAND}`.")
    parser.add_argument("--run", type=Path, default=RUN, help=f"signoff's run folder (default {RUN})")
    parser.add_argument("--doc", type=Path, default=DOC, help=f"document to write (default {DOC})")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        summary = write(run=arguments.run, doc=arguments.doc)
    except MeasureError as error:
        print(f"measure.mc_master: error: {error}", file=sys.stderr, flush=True)
        return 1
    cli.progress(
        f"mc_master: wrote {arguments.doc}: yield {summary['yield_pct']:.1f} %, "
        f"{len(summary['failed'])} failed runs, worst {summary['worst'][0].bandwidth:.1f} MHz"
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
