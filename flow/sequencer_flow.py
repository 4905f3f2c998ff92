#!/usr/bin/env python3
"""Sequencer stock OpenROAD flow"""

import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = Path("build/flow")
CONFIG = "../../flow/config.mk"
SDC = "flow/sequencer.sdc"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
STAGE_TIMEOUT = 900
REPORT_TIMEOUT = 300

TIMING = """\
read_liberty %(liberty)s
read_db %(results)s/6_final.odb
read_spef %(results)s/6_final.spef
set ::clock_tree_built 1
read_sdc %(sdc)s
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Read the SPEF again, because OpenSTA times a load set after it wrongly
read_spef %(results)s/6_final.spef

# Check the constraints between two marker lines
puts "check_setup begin"
set clean [check_setup -verbose]
puts "check_setup returned $clean"

report_checks -path_delay min_max -fields {slew cap}
puts "worst setup [worst_slack -max] hold [worst_slack -min]"
"""

SETUP_BEGIN = "check_setup begin"
SETUP_END = re.compile(r"^check_setup returned (.*)$")
SETUP_PROBLEM = re.compile(r"^Warning: There (?:is|are) \d+ .+\.$")
LISTED = 5

CHECKS = """\
read_db %(results)s/6_final.odb

# Check the routed layout
drt::check_drc -output_file %(run)s/final_drc.rpt
set antennas [check_antennas -report_file %(run)s/final_antennas.rpt]

# Count signal nets that join pins but have no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}
puts "found antennas $antennas unrouted $unrouted"
"""


class SetupError(Exception):
    """check_setup reported a problem, or its section could not be read."""


def check_setup(text):
    """Read the check_setup section of a timing log, and raise SetupError
    unless check_setup printed nothing and returned 1."""
    lines = text.splitlines()
    begins = [index for index, line in enumerate(lines) if line.strip() == SETUP_BEGIN]
    ends = [index for index, line in enumerate(lines) if SETUP_END.match(line.strip())]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise SetupError(
            f"no check_setup section in the log ({len(begins)} start and {len(ends)} end markers)"
        )

    # Group each warning with the pins and ports listed under it
    problems, unread = [], []
    for line in lines[begins[0] + 1:ends[0]]:
        if not line.strip():
            continue
        if SETUP_PROBLEM.match(line):
            problems.append((line[len("Warning: "):].rstrip("."), []))
        elif line.startswith("  ") and problems:
            problems[-1][1].append(line.strip())
        else:
            unread.append(line)

    # Name every problem and every line that could not be read
    messages = []
    for problem, objects in problems:
        shown = ", ".join(objects[:LISTED])
        if len(objects) > LISTED:
            shown += f" and {len(objects) - LISTED} more"
        messages.append(f"check_setup: {problem}" + (f": {shown}" if shown else ""))
    messages += [f"check_setup printed a line the flow does not read: {line!r}" for line in unread]
    returned = SETUP_END.match(lines[ends[0]].strip()).group(1)
    if returned not in ("0", "1"):
        messages.append(f"check_setup returned {returned!r}, not 0 or 1")
    elif returned == "0" and not messages:
        messages.append("check_setup returned 0 but printed no problem")
    elif returned == "1" and problems:
        messages.append("check_setup returned 1 although it printed problems")
    if messages:
        raise SetupError("\n".join(messages))


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def run(command, log, cwd=".", timeout=STAGE_TIMEOUT):
    """Run a command into a log and return its output, or None on failure."""
    env = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=output,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            progress(f"{command[0]} timed out after {timeout} s, see {log}")
            return None
    text = Path(log).read_text(errors="replace")
    if code != 0:
        sys.stderr.write("".join(text.splitlines(keepends=True)[-20:]))
        progress(f"{command[0]} exited with code {code}, see {log}")
        return None
    return text


def make(*targets, log):
    command = ["make", "-f", os.environ["FLOW_HOME"] + "/Makefile",
               f"DESIGN_CONFIG={CONFIG}", *targets]
    return run(command, log, cwd=RUN)


def openroad(script, name):
    path = RUN / f"{name}.tcl"
    path.write_text(script)
    return run(["openroad", "-no_init", "-no_splash", "-exit", str(path)],
               RUN / f"{name}.log", timeout=REPORT_TIMEOUT)


def slack(results, liberty, corner):
    """Return the worst of setup and hold slack at one corner, or None."""
    script = TIMING % {"liberty": liberty, "results": results, "sdc": SDC}
    text = openroad(script, f"timing_{corner}")
    if text is None:
        return None

    # Refuse the corner when its constraints leave anything unchecked
    try:
        check_setup(text)
    except SetupError as error:
        for line in str(error).splitlines():
            progress(f"{corner} corner: {line}")
        progress(f"{corner} corner fails check_setup, so its slack is not taken")
        return None

    found = re.findall(r"^worst setup (\S+) hold (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        progress(f"no worst slack in the {corner} timing log")
        return None
    setup, hold = (float(value) for value in found[0])
    if not all(math.isfinite(value) and abs(value) < 1e3 for value in (setup, hold)):
        progress(f"{corner} corner has no constrained path (setup {setup}, hold {hold})")
        return None
    progress(f"{corner} corner: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    return min(setup, hold)


def violations(results):
    """Return DRC, antenna and unrouted-net counts summed, or None."""
    text = openroad(CHECKS % {"results": results, "run": RUN}, "checks")
    if text is None:
        return None
    found = re.findall(r"^found antennas (\d+) unrouted (\d+)$", text, re.MULTILINE)
    report = RUN / "final_drc.rpt"
    if len(found) != 1 or not report.is_file():
        progress("the checks left no counts or no DRC report")
        return None
    drc = len(re.findall(r"^violation type:", report.read_text(), re.MULTILINE))
    antennas, unrouted = (int(value) for value in found[0])
    progress(f"DRC errors {drc}, antenna violations {antennas}, unrouted nets {unrouted}")
    return drc + antennas + unrouted


def main():
    os.chdir(ROOT)
    if "FLOW_HOME" not in os.environ:
        progress("FLOW_HOME must point at OpenROAD-flow-scripts' flow folder")
        return 1

    # Start from an empty run folder
    shutil.rmtree(RUN, ignore_errors=True)
    RUN.mkdir(parents=True)

    # Run the flow stage by stage
    begin = time.monotonic()
    for stage in STAGES:
        progress(f"running {stage}")
        start = time.monotonic()
        if make(stage, log=RUN / f"make_{stage}.log") is None:
            progress(f"stage {stage} failed")
            return 1
        progress(f"{stage} took {time.monotonic() - start:.0f} s")

    # Ask the flow for its corners and results
    names = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR")
    text = make(*(f"print-{name}" for name in names), log=RUN / "make_print.log")
    settings = {name: value for name, value in re.findall(r"^(\w+): (.+)$", text or "", re.MULTILINE)
                if name in names}
    if len(settings) != len(names):
        progress("the flow did not print its corners and results folder")
        return 1
    results = RUN / settings["RESULTS_DIR"]

    # Time each corner on its own
    figures = {}
    for corner in ("slow", "fast"):
        libraries = settings[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            progress(f"expected one {corner} Liberty file, got {libraries}")
            return 1
        figures[f"slack_{corner}_ns"] = slack(results, libraries[0], corner)

    figures["violations"] = violations(results)
    progress(f"finished in {time.monotonic() - begin:.0f} s")
    if None in figures.values():
        return 1

    print(f"slack_slow_ns = {figures['slack_slow_ns']:.3f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.3f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
