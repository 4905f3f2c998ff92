# Crossing-corner parsing and table tests

import re
from pathlib import Path

import pytest

from measure import crossings
from measure.crossings import Outcome, Result, judge, judge_conversions, parse_summary
from measure.table import MeasureError, write_table

CONFIG = Path(__file__).parent.parent / "bench" / "crossings.toml"

BUFFER_LINE = (
    "buffer_tb ss_hot: level_top=0.69258, window_top_v=0.69258, window_bottom_v=0.25866, "
    "replica_offset_mv=-1.1572, settle_ns=40.1, sink_ua=18.331"
)


def test_summary_figures():
    text = "\n".join([BUFFER_LINE, "Not a sign-off. Schematic of bias; runs in build/x/spec"])
    figures, error = parse_summary(text, "buffer_tb")
    assert error == ""
    assert figures["window_top_v"] == pytest.approx(0.69258)
    assert figures["replica_offset_mv"] == pytest.approx(-1.1572)
    assert len(figures) == 6


def test_summary_with_at_settings():
    text = "track_bw ff_cold vdd=1.62 vin=0.75: bw_mhz=1853.5\n"
    assert parse_summary(text, "track_bw") == ({"bw_mhz": pytest.approx(1853.5)}, "")


def test_summary_none_is_left_out():
    figures, error = parse_summary("servo ss_hot: unity_hz=none, phase_margin_deg=90.7\n", "servo")
    assert error == ""
    assert figures == {"phase_margin_deg": pytest.approx(90.7)}


def test_summary_of_failed_run():
    text = "comparator_tb ff_cold: ngspice: exit code 1; see build/x/run.log\n"
    figures, error = parse_summary(text, "comparator_tb")
    assert figures == {}
    assert "exit code 1" in error


def test_summary_missing_line():
    with pytest.raises(MeasureError, match="no summary line for bench servo"):
        parse_summary(BUFFER_LINE, "servo")


def test_summary_range():
    text = "comparator_tb ss_hot: tcross=1.8599e-07..1.8229e-06, coupling_mv=1.1324\n"
    figures, error = parse_summary(text, "comparator_tb")
    assert figures["tcross"] == (pytest.approx(1.8599e-07), pytest.approx(1.8229e-06))
    assert figures["coupling_mv"] == pytest.approx(1.1324)


@pytest.mark.parametrize("value", ["0.69x", "0.1..0.2..0.3", "..0.4"])
def test_summary_garbled_value(value):
    with pytest.raises(MeasureError, match=f"'{re.escape(value)}' of window_top_v is not a number"):
        parse_summary(f"buffer_tb ss_hot: window_top_v={value}, sink_ua=18.3\n", "buffer_tb")


def test_summary_twice():
    with pytest.raises(MeasureError, match="2 summary lines"):
        parse_summary(BUFFER_LINE + "\n" + BUFFER_LINE, "buffer_tb")


@pytest.mark.parametrize(
    "value, verdict",
    [(59.9, "missed"), (60.0, "marginal"), (65.0, "marginal"), (70.5, "held")],
)
def test_judge_lower_limit(value, verdict):
    assert judge(value, low=60, margin=10) == verdict


@pytest.mark.parametrize(
    "value, verdict",
    [(0.745, "missed"), (0.73, "marginal"), (0.69, "held"), (-0.1, "held")],
)
def test_judge_upper_limit(value, verdict):
    assert judge(value, high=0.74, margin=0.02) == verdict


@pytest.mark.parametrize(
    "value, verdict",
    [(-5.5, "missed"), (-4.5, "marginal"), (1.2, "held"), (4.2, "marginal"), (5.01, "missed")],
)
def test_judge_band(value, verdict):
    assert judge(value, low=-5, high=5, margin=1) == verdict


@pytest.mark.parametrize(
    "figures, level",
    [
        ({"delay6_ns_750": 12.0, "delay6_ns_850": 13.0, "delay8_ns_750": 11.0}, 0.85),
        ({"delay6_ns_850": 13.0, "delay6_ns_150": 12.0}, 0.85),
        ({"delay6_ns_200": 12.0, "delay6_ns_750": 13.0, "delay8_ns_850": 11.0}, 0.75),
    ],
)
def test_comparator_top_takes_highest_six_bit_level(figures, level):
    assert crossings.comparator_top(figures) == pytest.approx(level)


def test_comparator_top_without_conversion():
    with pytest.raises(MeasureError, match="no 6-bit conversion"):
        crossings.comparator_top({"kick_mv": 0.3})


def test_ramp_reach_scales_slope():
    reach = crossings.ramp_reach("slope6_v_per_us", crossings.REACH6_US)
    assert reach({"slope6_v_per_us": 1.72}) == pytest.approx(1.0492)
    with pytest.raises(MeasureError, match="no single slope6_v_per_us"):
        reach({"slope8_v_per_us": 0.43})


def test_conversions_good():
    outcomes = judge_conversions([5, 28, 45, 20, 111, 180])
    assert outcomes == [Outcome("5, 28, 45", "held"), Outcome("20, 111, 180", "held")]


@pytest.mark.parametrize(
    "codes, six, eight",
    [
        ([5, 28, 63, 20, 111, 180], "missed", "held"),
        ([5, 45, 28, 20, 111, 180], "missed", "held"),
        ([5, 28, 45, 180, 111, 20], "held", "missed"),
        ([0, 28, 45, 20, 111, 255], "missed", "missed"),
        ([5, 28, 45, 20], "held", "missed"),
    ],
)
def test_conversions_bad(codes, six, eight):
    outcomes = judge_conversions(codes)
    assert [outcome.verdict for outcome in outcomes] == [six, eight]


def test_conversions_missing_shown():
    assert judge_conversions([5, 28, 45, 20])[1].text == "20, none, none"


def test_conversions_too_many():
    with pytest.raises(MeasureError, match="7 done pulses"):
        judge_conversions([1, 2, 3, 4, 5, 6, 7])


def test_check_outcomes():
    window = next(check for check in crossings.CHECKS if check.label == "Slave window top")
    ran = Result("ss_hot", "buffer_tb", Path("."), figures={"window_top_v": 0.7312})
    assert window.outcome(ran) == Outcome("0.731", "marginal")
    failed = Result("ss_hot", "buffer_tb", Path("."), error="ngspice: exit code 1")
    assert window.outcome(failed) == Outcome("did not run", "failed")
    silent = Result("ss_hot", "buffer_tb", Path("."), figures={"sink_ua": 18.0})
    assert window.outcome(silent) == Outcome("no window_top_v printed", "failed")


@pytest.mark.parametrize(
    "values, verdict",
    [((0.21, 0.9), "missed"), ((0.9, 0.21), "missed"), ((0.21, 0.73), "marginal"), ((0.21, 0.6), "held")],
)
def test_check_judges_worse_end_of_range(values, verdict):
    window = next(check for check in crossings.CHECKS if check.label == "Slave window top")
    result = Result("ss_hot", "buffer_tb", Path("."), figures={"window_top_v": values})
    outcome = window.outcome(result)
    assert outcome.verdict == verdict
    assert outcome.text == f"{values[0]:.3g}..{values[1]:.3g}"


def test_derived_figure_refuses_range():
    reach = next(check for check in crossings.CHECKS if check.label == "6-bit ramp after 61 counts")
    result = Result("ss_hot", "ramp_tb", Path("."), figures={"slope6_v_per_us": (1.6, 1.7)})
    assert reach.outcome(result) == Outcome("no single slope6_v_per_us printed", "failed")


def conversions_file(folder, codes):
    """A conversions file with one 10 ns done pulse per code, 1 us apart."""
    time, done, code = [0.0], [0.0], [0.0]
    for index, value in enumerate(codes):
        start = (index + 1) * 1e-6
        time += [start - 5e-9, start, start + 10e-9, start + 10.1e-9]
        done += [0.0, 1.8, 1.8, 0.0]
        code += [value, value, value, value]
    time.append(len(codes) * 1e-6 + 0.5e-6)
    done.append(0.0)
    code.append(code[-1])
    path = folder / "spec" / "function" / "ss_hot"
    path.mkdir(parents=True)
    write_table(path / "conversions.txt", {"time": time, "done": done, "code": code})


def test_conversion_check_reads_run_folder(tmp_path):
    conversions_file(tmp_path, [6, 29, 46, 21, 113, 62])
    result = Result("ss_hot", "function", tmp_path, figures={"good_conversions": 4})
    assert crossings.ConversionCheck(0).outcome(result) == Outcome("6, 29, 46", "held")
    assert crossings.ConversionCheck(1).outcome(result) == Outcome("21, 113, 62", "missed")


def test_conversion_check_without_file(tmp_path):
    result = Result("ss_hot", "function", tmp_path, figures={"good_conversions": 6})
    outcome = crossings.ConversionCheck(0).outcome(result)
    assert outcome.verdict == "failed"
    assert "0 conversions files" in outcome.text


def test_conversion_check_garbled_file(tmp_path):
    path = tmp_path / "spec" / "function" / "ss_hot"
    path.mkdir(parents=True)
    (path / "conversions.txt").write_text(" time done code\n 0 0 0\n 1e-9 1.8e+ 12\n")
    result = Result("ss_hot", "function", tmp_path, figures={"good_conversions": 6})
    outcome = crossings.ConversionCheck(1).outcome(result)
    assert outcome.verdict == "failed"
    assert "not a finite number" in outcome.text


def fake_results(folder, failing=("ff_cold", "comparator_tb")):
    figures = {
        "bias_tb": {"vref_v": 0.455},
        "ramp_tb": {"slope6_v_per_us": 1.7, "slope8_v_per_us": 0.43, "ratio": 3.99, "bow6_mv": 0.3},
        "comparator_tb": {"delay6_ns_750": 10.0, "delay6_ns_850": 10.0, "coupling_mv": 0.4},
        "buffer_tb": {"window_top_v": 0.69, "window_bottom_v": 0.26, "replica_offset_mv": -1.1,
                      "sink_ua": 21.0, "settle_ns": 30.0},
        "servo": {"phase_margin_deg": 90.0},
        "window": {"window_margin_mv": 95.0},
        "settle": {"settle_margin_ns": 22.0},
        "path": {"path_difference_mv": 1.2},
        "track_bw": {"bw_mhz": 1200.0},
        "input_cap": {"cin_ff": 110.0},
        "function": {"good_conversions": 6},
    }
    results = {}
    for corner in crossings.CROSSINGS:
        for run in crossings.RUNS:
            result = Result(corner, run.bench, folder / corner / run.bench, figures=dict(figures[run.bench]))
            if (corner, run.bench) == failing:
                result.figures, result.error = {}, "ngspice: exit code 1"
            results[(corner, run.bench)] = result
    return results


def test_render_shows_every_case(tmp_path):
    for corner in crossings.CROSSINGS:
        conversions_file(tmp_path / corner / "function", [6, 29, 46, 21, 113, 180])
    results = fake_results(tmp_path)
    corners = crossings.read_corners(CONFIG)
    text = crossings.render(results, corners, "abc1234")

    table = [line for line in text.splitlines() if line.startswith("| ") and "Basis" not in line]
    rows = [line for line in table if line.split("|")[1].strip() in {run.bench for run in crossings.RUNS}]
    assert len(rows) == len(crossings.CHECKS)
    assert "abc1234" in text and "schematic" in text
    assert "did not run (failed)" in text
    assert "`comparator_tb` at ff_cold: ngspice: exit code 1" in text

    counts = crossings.tally(results)
    assert counts["failed"] == 2
    assert counts["missed"] == 0
    assert sum(counts.values()) == len(crossings.CHECKS) * len(crossings.CROSSINGS)


def test_render_needs_every_run(tmp_path):
    results = fake_results(tmp_path)
    del results[("ss_hot", "servo")]
    with pytest.raises(KeyError):
        crossings.render(results, crossings.read_corners(CONFIG), "abc1234")


def test_corners_must_all_be_configured(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text('[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.62\ntemp = 125\n')
    with pytest.raises(MeasureError, match="no corner ff_hot_low"):
        crossings.read_corners(path)
