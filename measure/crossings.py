# Crossing-corner record

import argparse
import sys
from pathlib import Path

from . import cli
from .record import number, read_config, read_report, read_table, read_values, source_commit
from .table import MeasureError

CONFIG = Path("bench/crossings.toml")
RUN = Path("build/signoff/crossings")
DOC = Path("doc/crossings.md")
COMMAND = "signoff run bench/crossings.toml"


def corner_text(corner):
    passives = corner.get("res", "nominal")
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, res and cap {passives}"


def values_by_corner(values, rows, corners):
    """Figures of each row at each crossing, from values.csv."""
    table = {(name, corner): [] for name in rows for corner in corners}
    for value in values:
        corner = value.where.split()[0]
        if (value.row, corner) not in table:
            raise MeasureError(f"values.csv holds {value.row} at '{value.where}', which the configuration does not run")
        table[(value.row, corner)].append(value)
    return table


def cell(found):
    if not found:
        return "no value"
    return ", ".join(number(value.value) for value in found)


def render(corners, rows, table, by_corner, values, verdict, misses, commit):
    names = list(corners)
    netlists = sorted({value.netlist for value in values})
    lines = [
        "# Crossing corners",
        "",
        "The sign-off corners keep slow transistors cold and fast ones hot, with the passives "
        "following the transistors. The crossings below pair each process with the other end of "
        "the temperature and supply ranges, and set the passives against the transistors. Each "
        "block's shortest bench runs at each crossing, with the rows of the plan and the whole "
        "channel's conversions of 0.2, 0.475 and 0.75 V in both modes.",
        "",
        "| Crossing | Process, supply, temperature, passives |",
        "|---|---|",
    ]
    lines += [f"| {name} | {corner_text(corners[name])} |" for name in names]
    lines += [
        "",
        f"`make crossings` runs `{COMMAND}`, which judges every row below at every crossing, "
        f"and then `python3 -m measure.crossings`, which writes this file from "
        f"{RUN}/spec/table.md and values.csv. The limits are the specification's and the plan's, "
        "as each row's description says, and the status is the one that signoff gave. "
        "calmux, master_th, buffer and slave_th are extracted from their drawn layouts, the other "
        "blocks are schematics, and the wires between blocks keep their estimated loads. signoff "
        "labels a figure \"schematic\" when part of its bench is a schematic, and the netlist "
        f"column of values.csv reads \"{' and '.join(netlists) or 'none'}\" here. The sources were at commit {commit}.",
        "",
        f"signoff's verdict: SIGNOFF {verdict}.",
        "",
        "| Row | Limit | Unit | " + " | ".join(names) + " | Status |",
        "|---" * (len(names) + 4) + "|",
    ]
    for name in rows:
        row = table[name]
        cells = [cell(by_corner[(name, corner)]) for corner in names]
        lines.append(f"| {name} | {row.limit} | {row.unit} | " + " | ".join(cells) + f" | {row.status} |")

    lines += ["", "| Row | Description |", "|---|---|"]
    lines += [f"| {name} | {rows[name]['about']} |" for name in rows]

    lines += ["", "## Items that did not pass", ""]
    if misses:
        lines += [f"- `{name}` ({status}): {text}" for name, status, text in misses]
    else:
        lines.append("Every row passed at every crossing.")
    return "\n".join(lines) + "\n"


def write(config=CONFIG, run=RUN, doc=DOC):
    corners, rows = read_config(config)
    table = read_table(run / "spec" / "table.md", rows)
    values = read_values(run / "spec" / "values.csv")
    verdict, misses = read_report(run / "report.json")
    text = render(corners, rows, table, values_by_corner(values, rows, corners), values,
                  verdict, misses, source_commit())
    doc.write_text(text, encoding="utf-8")
    return verdict, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.crossings",
                                     description=f"Write doc/crossings.md from the run of `{COMMAND}`.")
    parser.add_argument("--run", type=Path, default=RUN, help=f"signoff's run folder (default {RUN})")
    parser.add_argument("--doc", type=Path, default=DOC, help=f"document to write (default {DOC})")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        verdict, misses = write(run=arguments.run, doc=arguments.doc)
    except MeasureError as error:
        print(f"measure.crossings: error: {error}", file=sys.stderr, flush=True)
        return 1
    cli.progress(f"crossings: wrote {arguments.doc}: SIGNOFF {verdict}, {len(misses)} items did not pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
