# Records of sign-off runs

import csv
import json
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .table import MeasureError

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SOURCES = ("netlist", "layout", "rtl", "bench", "signoff", "measure", "model", "Makefile")


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    limit: str
    unit: str
    status: str


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def _text(path):
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasureError("file not found", path) from None


def read_config(path):
    """Corners and rows of a sign-off configuration, by name."""
    try:
        config = tomllib.loads(_text(path))
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"cannot read ({error})", path) from None
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    rows = {row["name"]: row for row in config.get("spec", [])}
    if not corners:
        raise MeasureError("no [[corner]]", path)
    if not rows:
        raise MeasureError("no [[spec]] row", path)
    missing = [name for name, row in rows.items() if not row.get("about")]
    if missing:
        raise MeasureError("no about for row " + ", ".join(missing), path)
    return corners, rows


def read_table(path, rows):
    """Limit, unit and status of each configured row from signoff's table.md,
    whose rows are named by their about."""
    lines = [line.strip() for line in _text(path).splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError("no table", path)

    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if cells[0] != TABLE_HEADER:
        raise MeasureError("no header '" + " | ".join(TABLE_HEADER) + "'", path)
    by_about = {}
    for number, fields in enumerate(cells[2:], 3):
        if len(fields) != len(TABLE_HEADER):
            raise MeasureError(f"line {number} has {len(fields)} cells, {len(TABLE_HEADER)} expected", path)
        by_about[fields[0]] = fields

    table = {}
    for name, row in rows.items():
        fields = by_about.get(row["about"])
        if fields is None:
            raise MeasureError(f"no line for row {name}", path)
        table[name] = Row(name, row["about"], fields[1], fields[3], fields[7])
    return table


def read_values(path):
    """Every figure that signoff judged, in file order."""
    path = Path(path)
    rows = list(csv.reader(_text(path).splitlines()))
    if not rows or rows[0] != VALUES_HEADER:
        raise MeasureError("no header '" + ",".join(VALUES_HEADER) + "'", path)

    values = []
    for number, fields in enumerate(rows[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise MeasureError(f"line {number} has {len(fields)} fields, {len(VALUES_HEADER)} expected", path)
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasureError(f"line {number}: '{fields[2]}' is not a number", path) from None
        values.append(Value(fields[0], fields[1], value, fields[3], fields[4]))
    return values


def read_report(path):
    """Verdict and the spec items that did not pass, from report.json."""
    try:
        report = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"cannot read ({error})", path) from None
    try:
        verdict = report["verdict"]
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise MeasureError("no verdict or spec check", path) from None
    misses = [(item["name"], item["status"], item["text"]) for item in items if item.get("status") != "pass"]
    return verdict, misses


def source_commit():
    """Commit of the sources, marked when they differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"git could not name the commit ({error})") from None
    commit = head.stdout.strip()
    return commit + (" with uncommitted changes" if status.stdout.strip() else "")


def number(value, digits=4):
    return f"{value:.{digits}g}"
