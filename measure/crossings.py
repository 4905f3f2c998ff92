# Crossing-corner runs

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import cli
from .codes import read_codes
from .table import MeasureError

CONFIG = Path("bench/crossings.toml")
OUT = Path("build/crossings")
DOC = Path("doc/crossings.md")
WORKERS = 4

CROSSINGS = ("ss_hot", "ff_hot_low", "ff_cold", "ss_cold_rc_low", "ff_hot_rc_high")

# ramp counts left after the fixed latency of about 3 counts, 10 ns each
REACH6_US = 0.61
REACH8_US = 2.53

# conversion order of the function bench
LEVELS = (0.2, 0.475, 0.75)
MODES = ((6, 63), (8, 255))


@dataclass(frozen=True)
class Run:
    bench: str
    at: tuple = ()


# Each block's shortest bench, then the whole channel
RUNS = (
    Run("bias_tb"),
    Run("ramp_tb"),
    Run("comparator_tb"),
    Run("buffer_tb"),
    Run("servo"),
    Run("window"),
    Run("settle"),
    Run("path"),
    Run("track_bw", ("vdd=1.62", "vin=0.75")),
    Run("input_cap"),
    Run("function"),
)


@dataclass
class Result:
    corner: str
    bench: str
    folder: Path
    figures: dict = field(default_factory=dict)
    error: str = ""


@dataclass(frozen=True)
class Outcome:
    text: str
    verdict: str  # held, marginal, missed or failed


# Summary line parsing

SUMMARY = re.compile(r"^(?P<bench>\S+) (?P<where>[^:]+): (?P<body>.*)$")
PAIR = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*)=(?P<value>\S+)$")


def parse_summary(text, bench):
    """Figures of one bench from what `signoff sim` prints. Returns (figures,
    error); a figure printed as none is left out, and error holds the line
    when the run failed."""
    lines = [SUMMARY.match(line) for line in text.splitlines()]
    lines = [line for line in lines if line and line["bench"] == bench]
    if not lines:
        raise MeasureError(f"no summary line for bench {bench} in the output of signoff sim")
    if len(lines) > 1:
        raise MeasureError(f"{len(lines)} summary lines for bench {bench}, one expected")

    body = lines[0]["body"]
    pairs = [PAIR.match(part.strip()) for part in body.split(", ")]
    if None in pairs:
        return {}, body

    figures = {}
    for pair in pairs:
        if pair["value"] == "none":
            continue

        # read a figure printed more than once as the range a..b
        try:
            values = tuple(float(part) for part in pair["value"].split(".."))
        except ValueError:
            values = ()
        if len(values) not in (1, 2):
            raise MeasureError(f"{bench}: '{pair['value']}' of {pair['name']} is not a number or a range")
        figures[pair["name"]] = values[0] if len(values) == 1 else values
    return figures, ""


def log_errors(error, limit=3):
    """First error lines of the run log that a failure line points to."""
    found = re.search(r"see (\S+/run\.log)", error)
    if not found or not Path(found[1]).is_file():
        return []
    lines = Path(found[1]).read_text(errors="replace").splitlines()
    wanted = [line.strip() for line in lines if re.search(r"measure failed|error", line, re.I)]
    return wanted[:limit]


# Judgement

def judge(value, low=None, high=None, margin=0.0):
    """held, marginal (held, but within margin of a limit) or missed."""
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    near_low = low is not None and value < low + margin
    near_high = high is not None and value > high - margin
    return "marginal" if near_low or near_high else "held"


@dataclass(frozen=True)
class Check:
    bench: str
    label: str
    unit: str
    figure: object  # a figure name, or a function of the figures
    limit: str
    basis: str
    low: float = None
    high: float = None
    margin: float = 0.0
    digits: int = 3

    def values(self, figures):
        if callable(self.figure):
            return (self.figure(figures),)
        if self.figure not in figures:
            raise MeasureError(f"no {self.figure} printed")
        value = figures[self.figure]
        return value if isinstance(value, tuple) else (value,)

    def outcome(self, result):
        if result.error:
            return Outcome("did not run", "failed")
        try:
            values = self.values(result.figures)
        except MeasureError as error:
            return Outcome(str(error), "failed")

        # judge both ends of a range and keep the worse
        verdicts = [judge(value, self.low, self.high, self.margin) for value in values]
        verdict = max(verdicts, key=("held", "marginal", "missed").index)
        return Outcome("..".join(f"{value:.{self.digits}g}" for value in values), verdict)


def ramp_reach(slope_name, window_us):
    def reach(figures):
        slope = figures.get(slope_name)
        if not isinstance(slope, float):
            raise MeasureError(f"no single {slope_name} printed")
        return slope * window_us
    return reach


def comparator_top(figures):
    """Highest level, in V, that the comparator converted in 6-bit mode."""
    levels = [int(name[len("delay6_ns_"):]) for name in figures if re.fullmatch(r"delay6_ns_\d+", name)]
    if not levels:
        raise MeasureError("no 6-bit conversion completed")
    return max(levels) / 1000


def judge_conversions(codes):
    """Outcomes of the 6-bit and 8-bit conversions of the function bench, from
    its codes in bench order."""
    expected = len(LEVELS) * len(MODES)
    if len(codes) > expected:
        raise MeasureError(f"{len(codes)} done pulses, at most {expected} expected")

    outcomes = []
    for index, (bits, saturated) in enumerate(MODES):
        mode_codes = list(codes[index * len(LEVELS):(index + 1) * len(LEVELS)])
        mode_codes += [None] * (len(LEVELS) - len(mode_codes))
        done = [code for code in mode_codes if code is not None]
        in_range = all(0 < code < saturated for code in done)
        rising = all(later > earlier for earlier, later in zip(done, done[1:]))
        text = ", ".join("none" if code is None else str(code) for code in mode_codes)
        good = len(done) == len(LEVELS) and in_range and rising
        outcomes.append(Outcome(text, "held" if good else "missed"))
    return outcomes


class ConversionCheck:
    bench = "function"
    unit = ""
    basis = "Row function_corners: each conversion completes, in range and rising with the level"

    def __init__(self, mode_index):
        bits, saturated = MODES[mode_index]
        self.mode_index = mode_index
        self.label = f"{bits}-bit codes at 0.2, 0.475, 0.75 V"
        self.limit = f"1 to {saturated - 1}, rising"

    def outcome(self, result):
        if result.error:
            return Outcome("did not run", "failed")
        try:
            files = sorted(result.folder.glob("spec/function/*/conversions.txt"))
            if len(files) != 1:
                raise MeasureError(f"{len(files)} conversions files in {result.folder}, one expected")
            codes = [code for _, code in read_codes(files[0])]
            return judge_conversions(codes)[self.mode_index]
        except MeasureError as error:
            return Outcome(str(error), "failed")


CHECKS = (
    Check("bias_tb", "Reference vref", "V", "vref_v", "0.36 to 0.54 V",
          "Budgets: a 0.09 V move of the 0.45 V reference moves the window 0.02 V", 0.36, 0.54, 0.02),
    Check("ramp_tb", "6-bit ramp after 61 counts", "V", ramp_reach("slope6_v_per_us", REACH6_US), "≥ 0.74 V",
          "Budgets: the ramp reaches the window's top after the latency", low=0.74, margin=0.05),
    Check("ramp_tb", "8-bit ramp after 253 counts", "V", ramp_reach("slope8_v_per_us", REACH8_US), "≥ 0.74 V",
          "Budgets: the ramp reaches the window's top after the latency", low=0.74, margin=0.05),
    Check("ramp_tb", "Slope ratio, 6-bit to 8-bit", "", "ratio", "3.92 to 4.08",
          "Blocks: four equal legs against one, within 2 %", 3.92, 4.08, 0.02, digits=4),
    Check("ramp_tb", "6-bit ramp bow", "mV", "bow6_mv", "≤ 0.86 mV",
          "Budgets: ramp bow under 0.05 LSB6", high=0.86, margin=0.1),
    Check("comparator_tb", "Highest level converted", "V", comparator_top, "≥ 0.74 V",
          "Budgets: comparator reaches the window's top, 0.85 V planned", low=0.74, margin=0.1),
    Check("comparator_tb", "Coupling onto the slave", "mV", "coupling_mv", "≤ 1 mV",
          "Budgets: comparator coupling within the droop budget", high=1.0, margin=0.2),
    Check("buffer_tb", "Slave window top", "V", "window_top_v", "≤ 0.74 V",
          "Budgets: slave window within 0.20 to 0.74 V", high=0.74, margin=0.02),
    Check("buffer_tb", "Slave window bottom", "V", "window_bottom_v", "≥ 0.20 V",
          "Budgets: slave window within 0.20 to 0.74 V, sink keeps 0.15 V", low=0.20, margin=0.02),
    Check("buffer_tb", "Replica offset from vref", "mV", "replica_offset_mv", "-5 to 5 mV",
          "Budgets: servo error, a tenth of the window's 50 mV margin", -5.0, 5.0, 1.0),
    Check("buffer_tb", "nfet follower sink", "uA", "sink_ua", "≥ 5 uA",
          "Slews 0.55 V onto the 1 pF slave in 110 ns, before its earliest opening 120 ns after the strobe", low=5.0, margin=5.0),
    Check("servo", "Servo phase margin", "degrees", "phase_margin_deg", "≥ 60 degrees",
          "Row servo_stability (budget 70 degrees)", low=60.0, margin=10.0),
    Check("window", "Slave window margin to the converted range", "mV", "window_margin_mv", "≥ 0 mV",
          "Row slave_window, nominal here", low=0.0, margin=10.0),
    Check("settle", "Settling margin to the slave's earliest opening", "ns", "settle_margin_ns", "≥ 0 ns",
          "Row slave_settling", low=0.0, margin=5.0),
    Check("path", "Held level, vcal path against in", "mV", "path_difference_mv", "≤ 4.29 mV",
          "Row path_check", high=4.29, margin=0.5),
    Check("track_bw", "Track bandwidth, 0.75 V, 1.62 V", "MHz", "bw_mhz", "≥ 200 MHz",
          "Row track_bw (budget 600 MHz)", low=200.0, margin=400.0, digits=4),
    Check("input_cap", "Input capacitance", "fF", "cin_ff", "≤ 150 fF",
          "Row input_cap", high=150.0, margin=10.0),
    Check("function", "Good conversions", "", "good_conversions", "6 of 6",
          "Row function_corners", low=6.0, digits=1),
    ConversionCheck(0),
    ConversionCheck(1),
)


# Simulation

def command(corner, run, out):
    arguments = ["signoff", "sim", str(CONFIG), run.bench, "--corner", corner]
    for setting in run.at:
        arguments += ["--at", setting]
    return arguments + ["--out", str(out), "-j", "1"]


def simulate(corner, run):
    folder = OUT / corner / run.bench
    arguments = command(corner, run, folder)
    cli.progress(f"crossings: start {run.bench} at {corner}")
    try:
        finished = subprocess.run(arguments, capture_output=True, text=True)
    except OSError as error:
        return Result(corner, run.bench, folder, error=f"signoff could not start ({error.strerror})")

    # keep what signoff printed beside its runs
    if folder.is_dir():
        (folder / "signoff.log").write_text(finished.stdout + finished.stderr)

    result = Result(corner, run.bench, folder)
    try:
        result.figures, result.error = parse_summary(finished.stdout, run.bench)
    except MeasureError as error:
        result.error = str(error)
    if finished.returncode != 0 and not result.error:
        last = (finished.stdout + finished.stderr).strip().splitlines()
        result.error = f"signoff sim exit code {finished.returncode}: {last[-1] if last else 'no output'}"
    state = "failed: " + result.error if result.error else "done"
    cli.progress(f"crossings: {run.bench} at {corner} {state}")
    return result


def simulate_all(corners, runs, workers=WORKERS):
    jobs = [(corner, run) for corner in corners for run in runs]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: simulate(*job), jobs))
    return {(result.corner, result.bench): result for result in results}


# Document

def source_commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--", "netlist", "layout", "rtl", "bench", "signoff"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"git could not name the commit ({error})") from None
    commit = head.stdout.strip()
    return commit + (" with uncommitted changes" if status.stdout.strip() else "")


def read_corners(path=CONFIG):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read ({error})", path) from None
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    missing = [name for name in CROSSINGS if name not in corners]
    if missing:
        raise MeasureError(f"no corner {', '.join(missing)}", path)
    return corners


def corner_text(corner):
    passives = corner.get("res", "nominal")
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, res and cap {passives}"


def cell(outcome):
    if outcome.verdict == "held":
        return outcome.text
    return f"{outcome.text} ({outcome.verdict})"


def render(results, corners, commit, crossings=CROSSINGS):
    lines = [
        "# Crossing corners",
        "",
        "The sign-off corners keep slow transistors cold and fast ones hot, with the passives "
        "following the transistors. The crossings below pair each process with the other end of "
        "the temperature and supply ranges, and set the passives against the transistors. Each "
        "block's shortest bench runs once at each crossing, and the whole channel converts 0.2, "
        "0.475 and 0.75 V in both modes in the `function` bench. The design review named 0.2 V at "
        "the fast crossings and 0.75 V at the slow ones.",
        "",
        "| Crossing | Process, supply, temperature, passives |",
        "|---|---|",
    ]
    lines += [f"| {name} | {corner_text(corners[name])} |" for name in crossings]
    lines += [
        "",
        "`make crossings` runs `python3 -m measure.crossings`, which runs "
        "`signoff sim bench/crossings.toml BENCH --corner CROSSING --out build/crossings/CROSSING/BENCH -j 1` "
        "for every bench and crossing, four at a time, and writes this file. `track_bw` runs with "
        "`--at vdd=1.62 --at vin=0.75`, and every other bench at the crossing's own supply. "
        "Every figure is from calmux, master_th, buffer and slave_th extracted from their drawn "
        "layouts, the other blocks as schematics, and estimated wire loads between the blocks, "
        f"at commit {commit}.",
        "",
        "A figure is marked marginal when it holds its limit by less than the margin given, and "
        "failed when its bench did not run or did not print it. The limits are rows of the "
        "specification where one applies, and otherwise the budgets of the architecture.",
        "",
        "| Bench | Figure | Limit | Marginal within | " + " | ".join(crossings) + " | Basis |",
        "|---" * (5 + len(crossings)) + "|",
    ]

    for check in CHECKS:
        unit = f" ({check.unit})" if check.unit else ""
        margin = f"{check.margin:g}" if getattr(check, "margin", 0) else ""
        cells = [cell(check.outcome(results[(name, check.bench)])) for name in crossings]
        lines.append(
            f"| {check.bench} | {check.label}{unit} | {check.limit} | {margin} | " + " | ".join(cells) + f" | {check.basis} |"
        )

    failures = [results[key] for key in sorted(results) if results[key].error]
    if failures:
        lines += ["", "## Runs that failed", ""]
        for result in failures:
            lines.append(f"- `{result.bench}` at {result.corner}: {result.error}")
            lines += [f"  - {line}" for line in log_errors(result.error)]
    return "\n".join(lines) + "\n"


def tally(results, crossings=CROSSINGS):
    counts = {"held": 0, "marginal": 0, "missed": 0, "failed": 0}
    for check in CHECKS:
        for name in crossings:
            counts[check.outcome(results[(name, check.bench)]).verdict] += 1
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.crossings", description="Run the crossing corners and write doc/crossings.md.")
    parser.add_argument("--doc", type=Path, default=DOC, help=f"document to write (default {DOC})")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        corners = read_corners()
        commit = source_commit()
        results = simulate_all(CROSSINGS, RUNS)
        text = render(results, corners, commit)
    except MeasureError as error:
        print(f"measure.crossings: error: {error}", file=sys.stderr, flush=True)
        return 1

    arguments.doc.write_text(text, encoding="utf-8")
    counts = tally(results)
    cli.progress(f"crossings: wrote {arguments.doc}: " + ", ".join(f"{count} {verdict}" for verdict, count in counts.items()))
    return 1 if counts["missed"] or counts["failed"] else 0


if __name__ == "__main__":
    sys.exit(main())
