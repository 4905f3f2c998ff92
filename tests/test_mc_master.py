# Master Monte Carlo record tests

import pytest

from measure import mc_master
from measure.mc_master import Sample, collect, read_values, summarise
from measure.table import MeasureError

HEADER = "row,where,value,unit,netlist\n"


def values_file(folder, rows, header=HEADER):
    path = folder / "values.csv"
    path.write_text(header + "".join(row + "\n" for row in rows))
    return path


def row(index, value, name="track_bw", where=None, unit="MHz"):
    where = where or f"ss_cold vdd=1.62 vin=0.75 sample {index}"
    return f"{name},{where},{value},{unit},schematic"


def sample_decks(out, indices, seed_offset=0):
    for index in indices:
        folder = mc_master.sample_folder(out, index)
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f"* run\n.param MC_MM_SWITCH=1\n.option seed={index + seed_offset} \n.temp -40\n")


def test_read_values_keeps_the_row(tmp_path):
    path = values_file(tmp_path, [
        row(1, 745.5), row(2, 700.2),
        row(1, 745.5, name="track_bw_0v9"), row(2, 700.2, name="track_bw_0v9"),
    ])
    assert read_values(path) == {1: pytest.approx(745.5), 2: pytest.approx(700.2)}


@pytest.mark.parametrize(
    "rows, message",
    [
        ([row(1, "7o0.2")], "line 2: '7o0.2' is not a number"),
        ([row(1, 700.2, where="tt vdd=1.62 vin=0.75 sample 1")], "is not a ss_cold sample"),
        ([row(1, 700.2, where="ss_cold vdd=1.62 vin=0.9 sample 1")], "is not a ss_cold sample"),
        ([row(1, 700.2, unit="kHz")], "unit 'kHz'"),
        ([row(1, 700.2), row(1, 701.0)], "sample 1 appears twice"),
        (["track_bw,ss_cold vdd=1.62 vin=0.75 sample 1,700.2"], "line 2 has 3 fields"),
    ],
)
def test_read_values_refuses_garbled(tmp_path, rows, message):
    with pytest.raises(MeasureError, match=message):
        read_values(values_file(tmp_path, rows))


def test_read_values_needs_header(tmp_path):
    with pytest.raises(MeasureError, match="no header"):
        read_values(values_file(tmp_path, [row(1, 700.2)], header=""))


def test_read_values_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="values.csv: file not found"):
        read_values(tmp_path / "values.csv")


def test_collect_counts_missing_sample_as_failure(tmp_path):
    sample_decks(tmp_path, [1, 2, 3, 4], seed_offset=10)
    folder = mc_master.sample_folder(tmp_path, 3)
    (folder / "post.log").write_text("bandwidth: track_bw.txt, 173 points\nmeasure.bandwidth: error: gain never falls 3 dB\n")

    samples = collect({1: 700.0, 2: 650.0, 4: 800.0}, tmp_path, samples=5)
    assert [sample.index for sample in samples] == [1, 2, 3, 4, 5]
    assert samples[0].seed == "11"
    assert samples[2].bandwidth is None and "never falls" in samples[2].failure
    assert samples[4].failure == "no run folder" and samples[4].seed == "unknown"


def test_collect_refuses_value_without_deck(tmp_path):
    sample_decks(tmp_path, [1])
    with pytest.raises(MeasureError, match="sample 2 has a value but no deck"):
        collect({1: 700.0, 2: 650.0}, tmp_path, samples=2)


def test_collect_refuses_deck_without_seed(tmp_path):
    folder = mc_master.sample_folder(tmp_path, 1)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run\n.temp -40\n")
    with pytest.raises(MeasureError, match="no .option seed line"):
        collect({1: 700.0}, tmp_path, samples=1)


def test_collect_refuses_extra_sample(tmp_path):
    with pytest.raises(MeasureError, match="sample 7 is outside 1 to 5"):
        collect({7: 700.0}, tmp_path, samples=5)


def samples_of(values):
    return [Sample(index, str(index), value, "" if value is not None else "crashed")
            for index, value in enumerate(values, 1)]


@pytest.mark.parametrize("values", [
    [650.0, 180.0, 720.0, None, 199.9, 905.0, 610.0, 640.0],
    [640.0, 610.0, 905.0, 199.9, None, 720.0, 180.0, 650.0],
])
def test_summary_in_either_order(values):
    summary = summarise(samples_of(values))
    assert summary["run"] == 8
    assert len(summary["failed"]) == 1
    assert summary["passing"] == 5
    assert summary["yield_pct"] == pytest.approx(62.5)
    assert summary["median"] == pytest.approx(640.0)
    assert [sample.bandwidth for sample in summary["worst"]] == [180.0, 199.9, 610.0, 640.0, 650.0]
    assert [sample.bandwidth for sample in summary["below"]] == [180.0, 199.9]


def test_summary_ties_keep_index_order():
    summary = summarise(samples_of([700.0, 650.0, 650.0]), worst=2)
    assert [sample.index for sample in summary["worst"]] == [2, 3]


def test_summary_with_no_value():
    with pytest.raises(MeasureError, match="no sample gave a bandwidth"):
        summarise(samples_of([None, None]))


def test_render_names_failures(tmp_path):
    summary = summarise(samples_of([650.0, 180.0, None, 720.0, 610.0, 905.0]))
    text = mc_master.render(summary, "abc1234", mc_master.command())
    assert "| Samples run | 6 |" in text
    assert "| Runs that failed | 1 |" in text
    assert "| Yield | 66.7 % |" in text
    assert "| 2 | 2 | 180.0 |" in text
    assert "| 3 | 3 | crashed |" in text
    assert "sample 2 (180.0 MHz)" in text
    assert "--samples 300" in text and "abc1234" in text and "schematic" in text
