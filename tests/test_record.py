# Sign-off record reader tests

import json

import pytest

from measure.record import read_config, read_report, read_table, read_values
from measure.table import MeasureError

CONFIG = '''
kind = "models"
kit = "sky130"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125

[[spec]]
name = "vref"
figure = "bias_tb.vref_v"
min = 0.36
max = 0.54
unit = "V"
about = "reference within its budget"

[[spec]]
name = "path_check"
figure = "path.path_difference_mv"
max = 4.29
unit = "mV"
about = "held level through vcal against through in"
'''

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference within its budget | at least 0.36, at most 0.54 | 0.405 | V | ss_hot | 0.405 | 0.405 | met on the schematic |
| held level through vcal against through in | at most 4.29 | 0.117 | mV | ss_hot | 0.117 | 0.117 | met on the schematic |
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_config_gives_corners_and_rows(tmp_path):
    corners, rows = read_config(write(tmp_path, "c.toml", CONFIG))
    assert list(corners) == ["ss_hot"]
    assert list(rows) == ["vref", "path_check"]


def test_config_row_needs_about(tmp_path):
    text = CONFIG.replace('about = "reference within its budget"\n', "")
    with pytest.raises(MeasureError, match="no about for row vref"):
        read_config(write(tmp_path, "c.toml", text))


def test_table_found_by_about(tmp_path):
    _, rows = read_config(write(tmp_path, "c.toml", CONFIG))
    table = read_table(write(tmp_path, "table.md", TABLE), rows)
    assert table["vref"].limit == "at least 0.36, at most 0.54"
    assert table["path_check"].status == "met on the schematic"


def test_table_missing_row(tmp_path):
    _, rows = read_config(write(tmp_path, "c.toml", CONFIG))
    text = "\n".join(line for line in TABLE.splitlines() if "vcal" not in line)
    with pytest.raises(MeasureError, match="no line for row path_check"):
        read_table(write(tmp_path, "table.md", text), rows)


def test_table_garbled_line(tmp_path):
    _, rows = read_config(write(tmp_path, "c.toml", CONFIG))
    text = TABLE.replace("| 0.117 | mV |", "| 0.117 |", 1)
    with pytest.raises(MeasureError, match="line 4 has 7 cells"):
        read_table(write(tmp_path, "table.md", text), rows)


def test_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="table.md: file not found"):
        read_table(tmp_path / "table.md", {})


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no header"),
        ("row,where,value,unit,netlist\nvref,ss_hot,0.4o5,V,schematic\n", "'0.4o5' is not a number"),
        ("row,where,value,unit,netlist\nvref,ss_hot,0.405\n", "line 2 has 3 fields"),
    ],
)
def test_values_refuse_garbled(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_values(write(tmp_path, "values.csv", text))


def test_report_lists_what_did_not_pass(tmp_path):
    report = {"verdict": "FAIL", "checks": {"spec": {"items": [
        {"name": "vref", "status": "pass", "text": "0.405 V"},
        {"name": "path_check", "status": "fail", "text": "5.1 mV (at most 4.29) at ff_cold"},
    ]}}}
    verdict, misses = read_report(write(tmp_path, "report.json", json.dumps(report)))
    assert verdict == "FAIL"
    assert misses == [("path_check", "fail", "5.1 mV (at most 4.29) at ff_cold")]


def test_report_without_spec_check(tmp_path):
    with pytest.raises(MeasureError, match="no verdict or spec check"):
        read_report(write(tmp_path, "report.json", json.dumps({"verdict": "PASS", "checks": {}})))
