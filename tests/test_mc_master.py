# Master Monte Carlo record tests

import json

import pytest

from measure import mc_master
from measure.mc_master import Sample, Setting, collect, read_setting, sample_values, summarise
from measure.record import Value
from measure.table import MeasureError

SETTING = Setting("ss_cold", 1.62, 0.75, 5, 200.0)

CONFIG = '''
kind = "models"
kit = "sky130"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "track_bw"
figure = "track_bw.bw_mhz"
min = 200
unit = "MHz"
at = {vdd = 1.62, vin = 0.75}
samples = 5
corners = ["ss_cold"]
reason = "least gate drive"
about = "track bandwidth under mismatch"
'''


def value(index, bandwidth, name="track_bw", where=None, unit="MHz"):
    where = where or f"ss_cold vdd=1.62 vin=0.75 sample {index}"
    return Value(name, where, bandwidth, unit, "extracted")


def sample_decks(run, indices, seed_offset=0):
    for index in indices:
        folder = SETTING.folder(run, index)
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f"* run\n.option seed={index + seed_offset} reltol=1e-4\n.temp -40\n")


def test_setting_read_from_the_row(tmp_path):
    config = tmp_path / "mc.toml"
    config.write_text(CONFIG)
    assert read_setting(config) == SETTING


def test_setting_needs_samples(tmp_path):
    config = tmp_path / "mc.toml"
    config.write_text(CONFIG.replace("samples = 5\n", ""))
    with pytest.raises(MeasureError, match="needs corners, at"):
        read_setting(config)


def test_values_keep_the_row():
    values = [value(1, 745.5), value(2, 700.2), value(1, 745.5, name="other")]
    assert sample_values(values, SETTING) == {1: 745.5, 2: 700.2}


@pytest.mark.parametrize(
    "values, message",
    [
        ([value(1, 700.2, where="tt vdd=1.62 vin=0.75 sample 1")], "is not a ss_cold sample"),
        ([value(1, 700.2, where="ss_cold vdd=1.62 vin=0.9 sample 1")], "is not a ss_cold sample"),
        ([value(1, 700.2, unit="kHz")], "unit 'kHz'"),
        ([value(1, 700.2), value(1, 701.0)], "sample 1 appears twice"),
    ],
)
def test_values_refuse_garbled(values, message):
    with pytest.raises(MeasureError, match=message):
        sample_values(values, SETTING)


def test_collect_counts_missing_sample_as_failure(tmp_path):
    sample_decks(tmp_path, [1, 2, 3, 4], seed_offset=10)
    folder = SETTING.folder(tmp_path, 3)
    (folder / "post.log").write_text("bandwidth: track_bw.txt, 173 points\nmeasure.bandwidth: error: gain never falls 3 dB\n")

    samples = collect({1: 700.0, 2: 650.0, 4: 800.0}, tmp_path, SETTING)
    assert [sample.index for sample in samples] == [1, 2, 3, 4, 5]
    assert samples[0].seed == "11"
    assert samples[2].bandwidth is None and "never falls" in samples[2].failure
    assert samples[4].failure == "no run folder" and samples[4].seed == "unknown"


def test_collect_refuses_value_without_deck(tmp_path):
    sample_decks(tmp_path, [1])
    with pytest.raises(MeasureError, match="sample 2 has a value but no deck"):
        collect({1: 700.0, 2: 650.0}, tmp_path, SETTING)


def test_collect_refuses_deck_without_seed(tmp_path):
    folder = SETTING.folder(tmp_path, 1)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run\n.temp -40\n")
    with pytest.raises(MeasureError, match="no .option seed line"):
        collect({1: 700.0}, tmp_path, SETTING)


def test_collect_refuses_extra_sample(tmp_path):
    with pytest.raises(MeasureError, match="sample 7 is outside 1 to 5"):
        collect({7: 700.0}, tmp_path, SETTING)


def samples_of(values):
    return [Sample(index, str(index), value, "" if value is not None else "crashed")
            for index, value in enumerate(values, 1)]


@pytest.mark.parametrize("values", [
    [650.0, 180.0, 720.0, None, 199.9, 905.0, 610.0, 640.0],
    [640.0, 610.0, 905.0, 199.9, None, 720.0, 180.0, 650.0],
])
def test_summary_in_either_order(values):
    summary = summarise(samples_of(values), 200.0)
    assert summary["run"] == 8
    assert len(summary["failed"]) == 1
    assert summary["passing"] == 5
    assert summary["yield_pct"] == pytest.approx(62.5)
    assert summary["median"] == pytest.approx(640.0)
    assert [sample.bandwidth for sample in summary["worst"]] == [180.0, 199.9, 610.0, 640.0, 650.0]
    assert [sample.bandwidth for sample in summary["below"]] == [180.0, 199.9]


def test_summary_ties_keep_index_order():
    summary = summarise(samples_of([700.0, 650.0, 650.0]), 200.0, worst=2)
    assert [sample.index for sample in summary["worst"]] == [2, 3]


def test_summary_with_no_value():
    with pytest.raises(MeasureError, match="no sample gave a bandwidth"):
        summarise(samples_of([None, None]), 200.0)


def test_record_names_failures(tmp_path, monkeypatch):
    monkeypatch.setattr(mc_master, "source_commit", lambda: "abc1234")
    config = tmp_path / "mc.toml"
    config.write_text(CONFIG)
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n"
        "| track bandwidth under mismatch | at least 200 | 180 | MHz | ss_cold vdd=1.62 vin=0.75 sample 2 | 180 | 720 | missed |\n"
    )
    rows = [(1, 650.0), (2, 180.0), (4, 720.0), (5, 610.0)]
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        + "".join(f"track_bw,ss_cold vdd=1.62 vin=0.75 sample {index},{bandwidth},MHz,extracted\n" for index, bandwidth in rows)
    )
    (run / "report.json").write_text(json.dumps({"verdict": "FAIL", "checks": {"spec": {"items": [
        {"name": "track_bw", "status": "fail", "text": "180 MHz (at least 200)"}]}}}))
    sample_decks(run, [1, 2, 3, 4, 5])

    doc = tmp_path / "mc-master.md"
    mc_master.write(config, run, doc)
    text = doc.read_text()
    assert "| Samples run | 5 |" in text
    assert "| Runs that failed | 1 |" in text
    assert "| Yield | 60.0 % |" in text
    assert "| 2 | 2 | 180.0 |" in text
    assert "| 3 | 3 | no value in values.csv |" in text
    assert "sample 2 (180.0 MHz)" in text
    assert "SIGNOFF FAIL, row track_bw missed" in text and "abc1234" in text


def test_main_reports_a_missing_run(tmp_path, capsys):
    assert mc_master.main(["--run", str(tmp_path / "none"), "--doc", str(tmp_path / "doc.md")]) == 1
    assert "file not found" in capsys.readouterr().err
