# Crossing record tests

import json

import pytest

from measure import crossings
from measure.table import MeasureError

CONFIG = '''
kind = "models"
kit = "sky130"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40

[[spec]]
name = "track_bw"
figure = "track_bw.bw_mhz"
min = 200
unit = "MHz"
at = {vdd = 1.62, vin = 0.75}
about = "track bandwidth"

[[spec]]
name = "path_check"
figure = "path.path_difference_mv"
max = 4.29
unit = "mV"
about = "held level through vcal against through in"
'''

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| track bandwidth | at least 200 | 715.3 | MHz | ss_hot vdd=1.62 vin=0.75 | 715.3 | 1636 | met on the schematic |
| held level through vcal against through in | at most 4.29 | nan | mV | ff_cold | 0.117 | nan | missed on the schematic |
"""

VALUES = """row,where,value,unit,netlist
track_bw,ss_hot vdd=1.62 vin=0.75,715.3,MHz,schematic
track_bw,ff_cold vdd=1.62 vin=0.75,1636,MHz,schematic
path_check,ss_hot,0.117,mV,schematic
path_check,ff_cold,nan,mV,schematic
"""

REPORT = {"verdict": "FAIL", "checks": {"spec": {"items": [
    {"name": "track_bw", "status": "pass", "text": "715.3 MHz"},
    {"name": "path_check", "status": "fail", "text": "nan mV at ff_cold"},
]}}}


def record(tmp_path, values=VALUES, table=TABLE, report=REPORT):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    if table is not None:
        (run / "spec" / "table.md").write_text(table)
    if values is not None:
        (run / "spec" / "values.csv").write_text(values)
    if report is not None:
        (run / "report.json").write_text(json.dumps(report))
    return config, run


def test_record_shows_each_crossing_and_signoffs_status(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "source_commit", lambda: "abc1234")
    config, run = record(tmp_path)
    doc = tmp_path / "crossings.md"
    verdict, misses = crossings.write(config, run, doc)
    text = doc.read_text()
    assert verdict == "FAIL"
    assert "| track_bw | at least 200 | MHz | 715.3 | 1636 | met on the schematic |" in text
    assert "| path_check | at most 4.29 | mV | 0.117 | nan | missed on the schematic |" in text
    assert "- `path_check` (fail): nan mV at ff_cold" in text
    assert "SIGNOFF FAIL" in text and "abc1234" in text
    assert "| ss_hot | ss, 1.62 V, 125 C, res and cap nominal |" in text


def test_record_marks_a_crossing_without_value(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "source_commit", lambda: "abc1234")
    values = "\n".join(line for line in VALUES.splitlines() if not line.startswith("path_check,ff_cold")) + "\n"
    config, run = record(tmp_path, values=values)
    doc = tmp_path / "crossings.md"
    crossings.write(config, run, doc)
    assert "| path_check | at most 4.29 | mV | 0.117 | no value |" in doc.read_text()


def test_record_refuses_a_value_at_another_corner(tmp_path):
    config, run = record(tmp_path, values=VALUES + "path_check,tt,0.2,mV,schematic\n")
    with pytest.raises(MeasureError, match="path_check at 'tt'"):
        crossings.write(config, run, tmp_path / "crossings.md")


@pytest.mark.parametrize("missing", ["table", "values", "report"])
def test_record_needs_every_file(tmp_path, missing):
    config, run = record(tmp_path, **{missing: None})
    with pytest.raises(MeasureError, match="file not found"):
        crossings.write(config, run, tmp_path / "crossings.md")


def test_main_reports_a_missing_run(tmp_path, capsys):
    assert crossings.main(["--run", str(tmp_path / "none"), "--doc", str(tmp_path / "doc.md")]) == 1
    assert "file not found" in capsys.readouterr().err
    assert not (tmp_path / "doc.md").exists()
