# Code reading, cal6, sine and function tests

import math
from pathlib import Path

import numpy as np
import pytest

from measure import cal6, function, sine
from measure.codes import find_codes, read_codes
from measure.table import MeasureError, write_table

SPACING = 800e-9
WIDTH = 10e-9
EDGE = 100e-12


def conversion_columns(codes, vdd=1.8, bias=0.0, glitch=3.0, end=None, seed=11, rises=None):
    """Columns of a conversions file: a 10 ns done pulse for each code, the
    code settling 3 ns before it with a glitch across the rising edge, small
    ripple, and an uneven time step."""
    if rises is None:
        rises = [SPACING * (index + 1) for index in range(len(codes))]
    end = rises[-1] + SPACING / 2 if end is None else end

    # place the done pulses
    done_time, done_value = [0.0], [0.0]
    for rise in rises:
        done_time += [rise - EDGE / 2, rise + EDGE / 2, rise + WIDTH - EDGE / 2, rise + WIDTH + EDGE / 2]
        done_value += [0.0, vdd, vdd, 0.0]

    # switch the code just before each pulse
    code_time, code_value, previous = [0.0], [0.0], 0.0
    for rise, code in zip(rises, codes):
        code_time += [rise - 3e-9 - EDGE, rise - 3e-9, rise + 1e-9, rise + 1e-9 + EDGE]
        code_value += [previous, code + glitch, code + glitch, code + bias]
        previous = code + bias

    # sample on an uneven grid that keeps the breakpoints
    random = np.random.default_rng(seed)
    steps = random.uniform(20e-12, 2e-9, int(end / 1e-9) + 10)
    grid = np.concatenate([np.cumsum(steps), done_time, code_time])
    time = np.unique(np.clip(np.concatenate([[0.0], grid]), 0, end))
    done = np.interp(time, done_time, done_value)
    code = np.interp(time, code_time, code_value) + 0.05 * np.sin(2 * np.pi * time / 7e-9)
    return {"time": time, "done": done, "code": code}


def conversion_file(path, codes, **options):
    write_table(path, conversion_columns(codes, **options))
    return path


def run_command(module, path, capsys, *options):
    status = module.main([str(path), *options])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


# reading codes

@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
def test_codes_and_times(vdd):
    codes = [5, 40, 17, 63, 0, 255]
    columns = conversion_columns(codes, vdd=vdd)
    results = find_codes(columns["time"], columns["done"], columns["code"])
    assert [code for _, code in results] == codes
    for index, (time, _) in enumerate(results):
        assert time == pytest.approx(SPACING * (index + 1), abs=1e-12)


def test_code_near_integer_is_rounded():
    columns = conversion_columns([12, 30], bias=0.15)
    assert [code for _, code in find_codes(**columns)] == [12, 30]


def test_code_between_integers_fails():
    columns = conversion_columns([12, 30], bias=0.3)
    with pytest.raises(MeasureError, match="more than 0.2 from an integer"):
        find_codes(**columns)


def test_code_ripple_without_glitch():
    columns = conversion_columns([12, 30], glitch=0.0)
    assert [code for _, code in find_codes(**columns)] == [12, 30]


def test_code_changing_across_falling_edge():
    codes = [12, 30]
    columns = conversion_columns(codes)
    for index in range(len(codes)):
        fall = SPACING * (index + 1) + WIDTH
        columns["code"][np.abs(columns["time"] - fall) < 2e-9] += 7
    assert [code for _, code in find_codes(**columns)] == codes


def test_no_pulse():
    columns = conversion_columns([12])
    columns["done"][:] = 0.0
    assert find_codes(**columns) == []


def test_pulse_cut_off_by_the_end(capsys):
    columns = conversion_columns([12, 30], end=2 * SPACING + 3e-9)
    assert [code for _, code in find_codes(**columns)] == [12]
    assert "does not fall" in capsys.readouterr().err


def test_done_high_at_start_is_no_pulse():
    columns = conversion_columns([12, 30])
    columns["done"][columns["time"] < 50e-9] = 1.8
    assert [code for _, code in find_codes(**columns)] == [12, 30]


def test_read_codes_from_file(tmp_path):
    path = conversion_file(tmp_path / "conversions.txt", [7, 8, 9])
    assert [code for _, code in read_codes(path)] == [7, 8, 9]


def test_read_codes_needs_code_column(tmp_path):
    path = tmp_path / "conversions.txt"
    columns = conversion_columns([7])
    write_table(path, {"time": columns["time"], "done": columns["done"]})
    with pytest.raises(MeasureError, match="conversions.txt: no column 'code'"):
        read_codes(path)


# cal6

CALIBRATION_CODES = [10, 10, 34, 35]


def test_cal6_exact_figures():
    figures = cal6.cal6_figures(CALIBRATION_CODES + [4, 22, 37])
    lsb = 0.4 / 24.5
    assert figures["lsb_mv"] == pytest.approx(lsb * 1e3)
    assert figures["error_0v2_lsb"] == pytest.approx(0.375)
    assert figures["error_0v5_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["error_0v75_lsb"] == pytest.approx(0.3125)
    assert figures["error_lsb"] == pytest.approx(0.375)
    assert "path_difference_lsb" not in figures
    assert figures["offset_before_mv"] == pytest.approx((22.5 * 1.1 / 64 - 0.5) * 1e3)
    assert figures["offset_after_mv"] == pytest.approx(0.0, abs=1e-9)


def test_cal6_offset_sign():
    figures = cal6.cal6_figures(CALIBRATION_CODES + [4, 23, 37])
    lsb_mv = 400 / 24.5
    assert figures["offset_after_mv"] == pytest.approx(lsb_mv)
    assert figures["offset_before_mv"] == pytest.approx((23.5 * 1.1 / 64 - 0.5) * 1e3)


@pytest.mark.parametrize(
    "level_codes, worst",
    [([6, 22, 37], 2.375), ([4, 24, 37], 2.0), ([4, 22, 39], 1.6875)],
)
def test_cal6_worst_level_in_every_place(level_codes, worst):
    figures = cal6.cal6_figures(CALIBRATION_CODES + level_codes)
    assert figures["error_lsb"] == pytest.approx(worst)


# Signed errors at 0.2 and 0.75 V, each case with the larger magnitude on the
# negative side in one order and on the positive side in the other. A measure
# that took the largest signed error would report the smaller or the wrong one.
@pytest.mark.parametrize(
    "level_codes, low_error, high_error, worst",
    [
        ([4, 22, 30], 0.375, -7.3125, 7.3125),
        ([2, 22, 38], -1.625, 0.6875, 1.625),
        ([4, 22, 35], 0.375, -2.3125, 2.3125),
        ([6, 22, 37], 2.375, -0.3125, 2.375),
        ([3, 22, 39], -0.625, 1.6875, 1.6875),
        ([4, 20, 37], 0.375, -0.3125, 2.0),
    ],
)
def test_cal6_errors_of_both_signs(level_codes, low_error, high_error, worst):
    figures = cal6.cal6_figures(CALIBRATION_CODES + level_codes)
    assert figures["error_0v2_lsb"] == pytest.approx(abs(low_error))
    assert figures["error_0v75_lsb"] == pytest.approx(abs(high_error))
    assert figures["error_lsb"] == pytest.approx(worst)


def test_cal6_command(tmp_path, capsys):
    path = conversion_file(tmp_path / "conversions.txt", CALIBRATION_CODES + [4, 22, 30])
    status, figures, errors = run_command(cal6, path, capsys)
    assert status == 0
    assert figures["error_lsb"] == pytest.approx(7.3125, rel=1e-5)
    assert figures["error_0v75_lsb"] == pytest.approx(7.3125, rel=1e-5)
    assert "10 10 34 35 4 22 30" in errors


def test_cal6_command_with_missing_conversion(tmp_path, capsys):
    path = conversion_file(tmp_path / "conversions.txt", CALIBRATION_CODES + [6, 22])
    status, figures, errors = run_command(cal6, path, capsys)
    assert status == 1
    assert figures == {}
    assert "conversions.txt: 6 conversions found, 7 expected" in errors


def test_cal6_command_with_extra_conversion(tmp_path, capsys):
    path = conversion_file(tmp_path / "conversions.txt", CALIBRATION_CODES + [6, 22, 37, 22])
    status, figures, errors = run_command(cal6, path, capsys)
    assert status == 1
    assert figures == {}
    assert "8 conversions found, 7 expected" in errors


# sine

def quantised_channel(levels, lsb=0.0168, start=-0.055, ramp_half=0):
    return [math.floor((level - start) / lsb + 0.5 * ramp_half) for level in levels]


def sine_codes(amplitude=0.2, offset=0.45, phase=0.7):
    calibration = [
        quantised_channel([level], ramp_half=half)[0] for level in (0.3, 0.7) for half in (0, 1)
    ]
    angles = 2 * np.pi * np.arange(8) / 8
    return calibration + quantised_channel(offset + amplitude * np.sin(angles + phase))


def test_fit_of_exact_sine():
    angles = 2 * np.pi * np.arange(8) / 8
    offset, cosine, sine_term, residuals = sine.fit_sine(0.45 + 0.2 * np.sin(angles + 0.7))
    assert offset == pytest.approx(0.45)
    assert np.hypot(cosine, sine_term) == pytest.approx(0.2)
    assert np.allclose(residuals, 0, atol=1e-12)


def test_fit_residual_uses_every_point():
    # an alternating error is orthogonal to the fit, so it is the residual
    angles = 2 * np.pi * np.arange(8) / 8
    error = 0.004 * (-1.0) ** np.arange(8)
    _, _, _, residuals = sine.fit_sine(0.45 + 0.2 * np.cos(angles) + error)
    assert np.allclose(residuals, error, atol=1e-12)


def test_sine_through_known_quantiser():
    codes = sine_codes()
    figures, volts = sine.sine_figures(codes)

    # rebuild the figures by hand from the calibration formula and the DFT
    low, high = (codes[0] + codes[1]) / 2, (codes[2] + codes[3]) / 2
    lsb = 0.4 / (high - low)
    expected = np.array([0.3 + (code + 0.5 - (low + 0.25)) * lsb for code in codes[4:]])
    angles = 2 * np.pi * np.arange(8) / 8
    cosine = 2 * np.mean(expected * np.cos(angles))
    sine_term = 2 * np.mean(expected * np.sin(angles))
    amplitude = np.hypot(cosine, sine_term)
    residual = expected - np.mean(expected) - cosine * np.cos(angles) - sine_term * np.sin(angles)

    assert np.allclose(volts, expected)
    assert figures["amplitude_v"] == pytest.approx(amplitude)
    assert figures["offset_v"] == pytest.approx(np.mean(expected))
    assert figures["amplitude_error_pct"] == pytest.approx(100 * abs(amplitude - 0.2) / 0.2)
    assert figures["residual_lsb_rms"] == pytest.approx(np.sqrt(np.mean(residual ** 2)) / lsb)
    print(figures)

    # a 6-bit capture of an exact sine is close
    assert figures["amplitude_error_pct"] < 3
    assert 0.1 < figures["residual_lsb_rms"] < 0.6
    assert figures["offset_v"] == pytest.approx(0.45, abs=0.01)


def test_half_amplitude_sine():
    figures, _ = sine.sine_figures(sine_codes(amplitude=0.1))
    assert figures["amplitude_error_pct"] == pytest.approx(50, abs=3)


def test_sine_command_and_plot(tmp_path, capsys):
    pytest.importorskip("matplotlib")
    from matplotlib.image import imread

    path = conversion_file(tmp_path / "conversions.txt", sine_codes())
    picture = tmp_path / "sine.png"
    assert sine.main([str(path), "--plot", str(picture)]) == 0
    captured = capsys.readouterr()
    names = [line.split(" = ")[0] for line in captured.out.splitlines()]
    assert names == ["amplitude_error_pct", "residual_lsb_rms", "amplitude_v", "offset_v"]
    height, width = imread(picture).shape[:2]
    assert (width, height) == (600, 400)


def test_sine_command_with_calibration_only(tmp_path, capsys):
    path = conversion_file(tmp_path / "conversions.txt", sine_codes()[:4])
    status, figures, errors = run_command(sine, path, capsys)
    assert status == 1
    assert figures == {}
    assert "4 conversions found, 12 expected" in errors


# function

DECK = Path(__file__).resolve().parent.parent / "bench" / "function.sp"
GOOD_CODES = [14, 30, 46, 53, 118, 183]
REAL_CODES = [17, 30, 43, 59, 109, 161]

# done edges of the function bench at ss_cold, 792 ns after each 6-bit
# strobe and 2712 ns after each 8-bit one
DONE_TIMES = [995.3e-9, 1895.3e-9, 2795.3e-9, 5815.3e-9, 8665.3e-9, 11515.3e-9]


def bench_windows():
    return function.conversion_windows(function.deck_parameters(DECK))


def test_strobe_windows_from_deck():
    windows = bench_windows()
    starts = [203.3e-9, 1103.3e-9, 2003.3e-9, 3103.3e-9, 5953.3e-9, 8803.3e-9]
    assert [start for start, _ in windows] == pytest.approx(starts, abs=1e-15)
    assert windows[-1][1] == pytest.approx(11653.3e-9, abs=1e-15)
    for time, (start, end) in zip(DONE_TIMES, windows):
        assert start < time < end


def test_deck_expressions_and_continuations(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(
        "* title\n.param first=0.1u period6=1e-6\n+ period8=3000n\n"
        ".param t0={first} t1={first+period6} t2={first+2*period6}\n"
        ".PARAM t3={t2 + period6 + 200n} t4={t3+period8} t5={(t4+period8)/1}\n"
    )
    windows = function.conversion_windows(function.deck_parameters(deck))
    assert [start for start, _ in windows] == pytest.approx(
        [0.1e-6, 1.1e-6, 2.1e-6, 3.3e-6, 6.3e-6, 9.3e-6], abs=1e-15
    )


def test_deck_without_a_strobe(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param t0=1u t1=2u t2=3u t3=4u period8=1u\n")
    with pytest.raises(MeasureError, match="no .param t4, t5"):
        function.conversion_windows(function.deck_parameters(deck))


def test_deck_with_unknown_name(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param t0={first+1n} t1=2u t2=3u t3=4u t4=5u t5=6u period8=1u\n")
    with pytest.raises(MeasureError, match="param t0=.first.1n. uses first, which no .param sets"):
        function.conversion_windows(function.deck_parameters(deck))


def test_deck_with_circular_names(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param t0={t5-6u} t1=2u t2=3u t3=4u t4=5u t5={t0+6u} period8=1u\n")
    with pytest.raises(MeasureError, match="param t0 depends on itself"):
        function.conversion_windows(function.deck_parameters(deck))


def test_deck_with_unused_unknown_name():
    expressions = function.deck_parameters(DECK)
    expressions["swing"] = "{vdd/2}"
    assert function.conversion_windows(expressions) == bench_windows()


def test_all_good():
    assert function.good_conversions(GOOD_CODES) == 6


@pytest.mark.parametrize(
    "codes, good",
    [
        ([0, 30, 46] + GOOD_CODES[3:], 5),
        ([14, 30, 63] + GOOD_CODES[3:], 5),
        (GOOD_CODES[:3] + [53, 118, 255], 5),
        (GOOD_CODES[:3] + [53, 118, 200], 6),
        ([14, 40, 35] + GOOD_CODES[3:], 4),
        ([14, 30, 30] + GOOD_CODES[3:], 4),
        (GOOD_CODES[:3] + [118, 53, 183], 4),
        ([53, 118, 183] + GOOD_CODES[3:], 4),
    ],
)
def test_bad_codes(codes, good):
    assert function.good_conversions(codes) == good


@pytest.mark.parametrize("count, good", [(5, 5), (3, 3), (0, 0)])
def test_missing_conversions_are_not_good(count, good):
    codes = GOOD_CODES[:count] + [None] * (len(GOOD_CODES) - count)
    assert function.good_conversions(codes) == good


def test_wrong_number_of_codes_fails():
    with pytest.raises(MeasureError, match="7 conversion codes, 6 expected"):
        function.good_conversions(GOOD_CODES + [200])


def test_pulses_assigned_by_time():
    pulses = list(zip(DONE_TIMES, REAL_CODES))
    assert function.assign_pulses(pulses, bench_windows()) == REAL_CODES


def test_lost_first_pulse_leaves_its_own_conversion_missing(capsys):
    pulses = list(zip(DONE_TIMES, REAL_CODES))[1:]
    codes = function.assign_pulses(pulses, bench_windows())
    assert codes == [None] + REAL_CODES[1:]
    assert function.good_conversions(codes) == 5
    errors = capsys.readouterr().err
    print(errors)
    assert "6-bit 0.2 V: code None, bad, no done pulse" in errors
    for name, code in zip(function.conversion_names()[1:], REAL_CODES[1:]):
        assert f"{name}: code {code}, good" in errors


def test_lost_middle_pulse_leaves_its_own_conversion_missing():
    pulses = [pulse for index, pulse in enumerate(zip(DONE_TIMES, REAL_CODES)) if index != 4]
    codes = function.assign_pulses(pulses, bench_windows())
    assert codes == REAL_CODES[:4] + [None] + REAL_CODES[5:]
    assert function.good_conversions(codes) == 5


def test_second_pulse_in_a_window_fails():
    pulses = sorted(list(zip(DONE_TIMES, REAL_CODES)) + [(1500e-9, 25)])
    with pytest.raises(MeasureError, match="2 done pulses in the 6-bit 0.475 V conversion, 1103.3 to 2003.3 ns"):
        function.assign_pulses(pulses, bench_windows())


@pytest.mark.parametrize("time", [100e-9, 11700e-9])
def test_pulse_outside_every_window_fails(time):
    pulses = sorted(list(zip(DONE_TIMES, REAL_CODES)) + [(time, 25)])
    with pytest.raises(MeasureError, match=f"done pulse at {time * 1e9:.1f} ns .code 25. is outside every conversion"):
        function.assign_pulses(pulses, bench_windows())


def test_function_command(tmp_path, capsys):
    path = conversion_file(tmp_path / "conversions.txt", GOOD_CODES[:5], rises=DONE_TIMES[:5])
    status, figures, errors = run_command(function, path, capsys, "--deck", str(DECK))
    assert status == 0
    assert figures == {"good_conversions": 5}
    assert "8-bit 0.75 V: code None, bad, no done pulse" in errors


def test_function_command_with_lost_first_pulse(tmp_path, capsys):
    path = conversion_file(tmp_path / "conversions.txt", REAL_CODES[1:], rises=DONE_TIMES[1:])
    status, figures, errors = run_command(function, path, capsys, "--deck", str(DECK))
    assert status == 0
    assert figures == {"good_conversions": 5}
    assert "6-bit 0.2 V: code None, bad, no done pulse" in errors
    assert "6-bit 0.475 V: code 30, good" in errors


def test_function_command_with_extra_pulse(tmp_path, capsys):
    rises = sorted(DONE_TIMES + [7000e-9])
    codes = REAL_CODES[:4] + [90] + REAL_CODES[4:]
    path = conversion_file(tmp_path / "conversions.txt", codes, rises=rises)
    status, figures, errors = run_command(function, path, capsys, "--deck", str(DECK))
    assert status == 1
    assert figures == {}
    assert "2 done pulses in the 8-bit 0.475 V conversion, 5953.3 to 8803.3 ns" in errors


def test_function_command_without_deck(tmp_path, capsys):
    path = conversion_file(tmp_path / "conversions.txt", GOOD_CODES, rises=DONE_TIMES)
    deck = tmp_path / "function.sp"
    status, figures, errors = run_command(function, path, capsys, "--deck", str(deck))
    assert status == 1
    assert figures == {}
    assert f"{deck}: deck not found" in errors


def test_function_command_with_garbled_file(tmp_path, capsys):
    path = tmp_path / "conversions.txt"
    columns = conversion_columns(GOOD_CODES, rises=DONE_TIMES)
    write_table(path, columns)
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:20]
    path.write_text("\n".join(lines) + "\n")
    status, figures, errors = run_command(function, path, capsys, "--deck", str(DECK))
    assert status == 1
    assert figures == {}
    assert "conversions.txt: line 41 has 2 fields, the header has 3" in errors
