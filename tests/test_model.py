# Tests of the channel model's fits and figures

from pathlib import Path

import numpy as np
import pytest

from measure import model
from measure.model_fit import (
    ConverterCycle,
    SamplerCycle,
    comparator_parameters,
    converter_cycles,
    converter_parameters,
    sampler_cycles,
    sampler_parameters,
)
from measure.table import MeasureError

ROOT = Path(__file__).resolve().parent.parent

SAMPLER_TRUTH = {
    "MASTER_PEDESTAL": -1.5e-3,
    "MASTER_PEDESTAL_SLOPE": 4e-3,
    "MASTER_PEDESTAL_CURVATURE": -0.02,
    "CAL_PATH_OFFSET": 0.8e-3,
    "CAL_PATH_SLOPE": -2e-3,
    "FOLLOWER_SHIFT": 12e-3,
    "FOLLOWER_GAIN": 0.8,
    "FOLLOWER_CURVATURE": -0.05,
    "SLAVE_PEDESTAL": -4e-3,
    "SLAVE_PEDESTAL_SLOPE": 6e-3,
    "SLAVE_DROOP": -2e-7,
    "SLAVE_DROOP_SLOPE": 3e-7,
}


def sampler_table(cycles, truth, bend=0.0):
    """Held, follower and slave columns of an ideal chain with known terms,
    and a cubic bend of the master pedestal in volts at 0.3 V from the
    reference."""
    time = np.arange(0.0, cycles[-1].start + SamplerCycle.LENGTH, 0.5e-9)
    held = np.zeros_like(time)
    follower = np.zeros_like(time)
    slave = np.zeros_like(time)
    for cycle in cycles:
        inside = (time >= cycle.start) & (time < cycle.start + SamplerCycle.LENGTH)
        x = cycle.level - 0.45
        level = (cycle.level + truth["MASTER_PEDESTAL"] + truth["MASTER_PEDESTAL_SLOPE"] * x
                 + truth["MASTER_PEDESTAL_CURVATURE"] * x * x + bend * (x / 0.3) ** 3)
        level += truth["CAL_PATH_OFFSET"] + truth["CAL_PATH_SLOPE"] * x if cycle.cal else 0.0
        x = level - 0.45
        out = (level + truth["FOLLOWER_SHIFT"] + (truth["FOLLOWER_GAIN"] - 1) * x
               + truth["FOLLOWER_CURVATURE"] * x * x)
        opened = out + truth["SLAVE_PEDESTAL"] + truth["SLAVE_PEDESTAL_SLOPE"] * (out - 0.45)
        rate = truth["SLAVE_DROOP"] + truth["SLAVE_DROOP_SLOPE"] * (opened - 0.45)
        held[inside] = level
        follower[inside] = out
        after = inside & (time >= cycle.start + SamplerCycle.OPEN)
        slave[inside] = out
        slave[after] = opened + rate * (time[after] - cycle.start - SamplerCycle.OPEN) * 1e9
    return {"time": time, "held": held, "follower": follower, "slave": slave}


def test_sampler_parameters_recover_known_terms():
    cycles = sampler_cycles(model.SAMPLER_LEVELS)
    found, residuals = sampler_parameters(sampler_table(cycles, SAMPLER_TRUTH), cycles)
    for name, value in SAMPLER_TRUTH.items():
        assert found[name] == pytest.approx(value, rel=2e-3, abs=1e-9), name
    assert set(residuals) == {
        "master_pedestal_fit_residual_mv", "cal_path_fit_residual_mv", "follower_fit_residual_mv",
        "slave_pedestal_fit_residual_mv", "slave_droop_fit_residual_mv_per_us",
    }
    for name, value in residuals.items():
        assert 0.0 <= value < 0.01, name


def test_sampler_residual_shows_a_bend_the_quadratic_misses():
    cycles = sampler_cycles(model.SAMPLER_LEVELS)
    _, residuals = sampler_parameters(sampler_table(cycles, SAMPLER_TRUTH, bend=4e-3), cycles)
    print(f"master pedestal residual with a 4 mV cubic bend: "
          f"{residuals['master_pedestal_fit_residual_mv']:.3f} mV")
    assert residuals["master_pedestal_fit_residual_mv"] > 0.5


def test_sampler_parameters_keep_signs():
    truth = {name: -value if name != "FOLLOWER_GAIN" else 1.2
             for name, value in SAMPLER_TRUTH.items()}
    cycles = sampler_cycles(model.SAMPLER_LEVELS)
    found, _ = sampler_parameters(sampler_table(cycles, truth), cycles)
    assert found["CAL_PATH_OFFSET"] == pytest.approx(-0.8e-3, rel=2e-3)
    assert found["FOLLOWER_GAIN"] == pytest.approx(1.2, rel=1e-6)
    assert found["SLAVE_DROOP"] == pytest.approx(2e-7, rel=2e-3)


def test_sampler_parameters_need_both_paths():
    cycles = sampler_cycles([(0, 0.2), (0, 0.3), (0, 0.45), (0, 0.75), (1, 0.3), (1, 0.7)])
    with pytest.raises(MeasureError, match="three levels through vcal"):
        sampler_parameters(sampler_table(cycles, SAMPLER_TRUTH), cycles)


def test_sampler_parameters_refuse_a_fit_without_residual():
    cycles = sampler_cycles([(0, 0.2), (0, 0.45), (0, 0.75), (1, 0.3), (1, 0.45), (1, 0.7)])
    with pytest.raises(MeasureError, match="four levels through in"):
        sampler_parameters(sampler_table(cycles, SAMPLER_TRUTH), cycles)


def test_sampler_parameters_refuse_a_short_record():
    cycles = sampler_cycles(model.SAMPLER_LEVELS)
    table = sampler_table(cycles, SAMPLER_TRUTH)
    cut = table["time"] < cycles[-1].start
    with pytest.raises(MeasureError, match="not recorded"):
        sampler_parameters({name: column[cut] for name, column in table.items()}, cycles)


CONVERTER_TRUTH = {
    "RAMP_START_6": 2e-3, "RAMP_SLOPE_6": 1.7e-3, "RAMP_CURVATURE_6": -1e-8,
    "RAMP_START_8": -1e-3, "RAMP_SLOPE_8": 0.45e-3, "RAMP_CURVATURE_8": -4e-10,
    "COMPARATOR_DELAY_6": 12.0, "COMPARATOR_DELAY_SLOPE_6": -0.5,
    "COMPARATOR_DELAY_8": 18.0, "COMPARATOR_DELAY_SLOPE_8": 3.0,
    "COMPARATOR_KICK_6": 0.2e-3, "COMPARATOR_KICK_SLOPE_6": 0.1e-3,
    "COMPARATOR_KICK_8": 0.3e-3, "COMPARATOR_KICK_SLOPE_8": -0.3e-3,
}


def converter_table(cycles, truth, comparator, droop=(0.0, 0.0), vdd=1.8, bend=0.0):
    """Ramp, flip and held level of a chain with known terms. The kick builds
    up over the 50 ns before each crossing, and the comparator's offset is
    taken at the kicked level. bend kinks the ramp halfway through the
    mode's count, reaching bend volts at its end."""
    offset = comparator["COMPARATOR_OFFSET"]
    offset_slope = comparator["COMPARATOR_OFFSET_SLOPE"]
    time = np.arange(0.0, cycles[-1].start + cycles[-1].length, 0.2e-9)
    ramp_pin = np.full_like(time, vdd)
    ramp_node = np.zeros_like(time)
    flip = np.zeros_like(time)
    held = np.zeros_like(time)
    for cycle in cycles:
        suffix = "8" if cycle.eight_bit else "6"
        start, slope, curvature = (truth[f"RAMP_{kind}_{suffix}"]
                                   for kind in ("START", "SLOPE", "CURVATURE"))
        kick = (truth[f"COMPARATOR_KICK_{suffix}"]
                + truth[f"COMPARATOR_KICK_SLOPE_{suffix}"] * (cycle.level - 0.45))
        rate = droop[0] + droop[1] * (cycle.level - 0.45)
        release = cycle.release
        end = cycle.end
        edge = (time > release - 2e-9) & (time < end)
        ramp_pin[edge] = vdd * np.clip((release - time[edge]) / 1e-9 + 0.5, 0.0, 1.0)
        running = (time >= release) & (time < end)
        elapsed = (time[running] - release) * 1e9
        span = ConverterCycle.COUNT[cycle.eight_bit] * 1e9

        def ramp_at(elapsed):
            return (start + slope * elapsed + curvature * elapsed ** 2
                    + bend * 2 * np.maximum(elapsed / span - 0.5, 0.0))

        ramp_node[running] = ramp_at(elapsed)

        # crossing of the drooped and fully kicked level plus its offset
        fine = np.arange(0.0, 2 * span, 1e-3)
        kicked = cycle.level + rate * fine + kick
        above = ramp_at(fine) - kicked - offset - offset_slope * (kicked - 0.45)
        index = int(np.argmax(above >= 0))
        crossing = fine[index - 1] - above[index - 1] * 1e-3 / (above[index] - above[index - 1])
        inside = (time >= cycle.start) & (time < end)
        elapsed_all = (time[inside] - release) * 1e9
        build = np.clip((elapsed_all - crossing + 50.0) / 50.0, 0.0, 1.0)
        held[inside] = cycle.level + rate * np.maximum(elapsed_all, 0.0) + kick * build

        delay = (truth[f"COMPARATOR_DELAY_{suffix}"]
                 + truth[f"COMPARATOR_DELAY_SLOPE_{suffix}"] * (cycle.level - 0.45))
        flipped = release + (crossing + delay) * 1e-9
        flip[running] = vdd * np.clip((time[running] - flipped) / 1e-9 + 0.5, 0.0, 1.0)
    return {"time": time, "ramp_pin": ramp_pin, "ramp_node": ramp_node, "flip": flip,
            "held": held}


COMPARATOR = {"COMPARATOR_OFFSET": 2e-3, "COMPARATOR_OFFSET_SLOPE": 0.03}
NO_OFFSET = {"COMPARATOR_OFFSET": 0.0, "COMPARATOR_OFFSET_SLOPE": 0.0}


@pytest.mark.parametrize("droop", [(0.0, 0.0), (-4e-7, 2e-7)])
def test_converter_parameters_recover_known_terms(droop):
    cycles = converter_cycles(model.CONVERTER_LEVELS)
    table = converter_table(cycles, CONVERTER_TRUTH, COMPARATOR, droop)
    found, residuals = converter_parameters(table, cycles, COMPARATOR, droop)
    for name in ("RAMP_START", "RAMP_SLOPE", "COMPARATOR_DELAY", "COMPARATOR_KICK"):
        for suffix in ("6", "8"):
            key = f"{name}_{suffix}"
            assert found[key] == pytest.approx(CONVERTER_TRUTH[key], rel=2e-3, abs=3e-6), key
    for suffix in ("6", "8"):
        key = f"COMPARATOR_DELAY_SLOPE_{suffix}"
        assert found[key] == pytest.approx(CONVERTER_TRUTH[key], abs=0.02), key
        key = f"COMPARATOR_KICK_SLOPE_{suffix}"
        assert found[key] == pytest.approx(CONVERTER_TRUTH[key], abs=2e-5), key
    for suffix in ("6", "8"):
        assert residuals[f"ramp_fit_residual{suffix}_mv"] < 0.01
        assert residuals[f"comparator_delay_fit_residual{suffix}_ns"] < 0.01
        assert residuals[f"comparator_kick_fit_residual{suffix}_mv"] < 0.01


def test_converter_residual_shows_a_ramp_kink_the_quadratic_misses():
    cycles = converter_cycles(model.CONVERTER_LEVELS)
    table = converter_table(cycles, CONVERTER_TRUTH, NO_OFFSET, bend=20e-3)
    _, residuals = converter_parameters(table, cycles, NO_OFFSET)
    print("ramp residuals with a 20 mV kink halfway through the count: "
          f"{residuals['ramp_fit_residual6_mv']:.3f} mV (6-bit), "
          f"{residuals['ramp_fit_residual8_mv']:.3f} mV (8-bit)")
    assert residuals["ramp_fit_residual6_mv"] > 0.3
    assert residuals["ramp_fit_residual8_mv"] > 0.3


def test_converter_parameters_refuse_a_missing_flip():
    cycles = converter_cycles(model.CONVERTER_LEVELS)
    table = converter_table(cycles, CONVERTER_TRUTH, NO_OFFSET)
    table["flip"] = np.zeros_like(table["flip"])
    with pytest.raises(MeasureError, match="0 flips"):
        converter_parameters(table, cycles, NO_OFFSET)


def test_converter_parameters_need_four_levels():
    cycles = converter_cycles([(0, 0.2), (0, 0.5), (0, 0.8), (1, 0.2), (1, 0.5), (1, 0.8)])
    with pytest.raises(MeasureError, match="four levels"):
        converter_parameters(converter_table(cycles, CONVERTER_TRUTH, NO_OFFSET), cycles,
                             NO_OFFSET)


def test_comparator_offset_is_a_line_in_the_level():
    # -1 mV at the reference, 4 mV/V, so 0.15 and 0.8 V are no longer thrown away
    flips = [(level, level - 1e-3 + 4e-3 * (level - 0.45)) for level in (0.15, 0.45, 0.8)]
    for order in (flips, list(reversed(flips))):
        found, residuals = comparator_parameters(order)
        assert found["COMPARATOR_OFFSET"] == pytest.approx(-1e-3)
        assert found["COMPARATOR_OFFSET_SLOPE"] == pytest.approx(4e-3)
        assert residuals["comparator_offset_fit_residual_mv"] == pytest.approx(0.0, abs=1e-9)

    # an offset that bends shows in the residual
    bent = [(0.15, 0.1502), (0.45, 0.4490), (0.8, 0.8004)]
    found, residuals = comparator_parameters(bent)
    print(f"bent offset: {found['COMPARATOR_OFFSET'] * 1e3:.3f} mV, "
          f"{found['COMPARATOR_OFFSET_SLOPE'] * 1e3:.3f} mV/V, "
          f"residual {residuals['comparator_offset_fit_residual_mv']:.3f} mV")
    assert found["COMPARATOR_OFFSET_SLOPE"] == pytest.approx(0.409e-3, rel=0.01)
    assert residuals["comparator_offset_fit_residual_mv"] == pytest.approx(0.86, abs=0.01)


def test_comparator_offset_needs_three_levels():
    with pytest.raises(MeasureError, match="three levels"):
        comparator_parameters([(0.15, 0.15), (0.8, 0.8)])
    with pytest.raises(MeasureError, match="same level"):
        comparator_parameters([(0.15, 0.15), (0.45, 0.45), (0.45, 0.451)])


def ideal_codes(levels, full_scale, counts, shift=0.0, bow=0.0):
    """Codes of a ramp converter with a bow that peaks mid-range, in volts."""
    codes = []
    for level in levels:
        x = (level - 0.2) / 0.55
        seen = level + shift + bow * 4 * x * (1 - x)
        codes.append(int(np.floor(seen / full_scale * counts)))
    return codes


def test_inl_of_a_straight_converter_is_small():
    levels = model.sweep_levels(0.05e-3)
    codes = ideal_codes(levels, 1.1, 256)
    assert model.inl_lsb(levels, codes) < 0.02


def test_inl_finds_a_known_bow():
    levels = model.sweep_levels(0.05e-3)
    lsb = 1.1 / 256
    codes = ideal_codes(levels, 1.1, 256, bow=2 * lsb)
    assert model.inl_lsb(levels, codes) == pytest.approx(2.0, abs=0.05)
    codes = ideal_codes(levels, 1.1, 256, bow=-0.5 * lsb)
    assert model.inl_lsb(levels, codes) == pytest.approx(0.5, abs=0.05)


def test_inl_counts_a_converter_that_saturates_inside_the_range():
    # straight, but stuck at 255 from 0.6575 V, 21.5 LSB below the top of the range
    levels = model.sweep_levels(model.INL_STEP)
    lsb = 1.1 / 256
    shift = 255 * lsb - 0.6575
    codes = [min(code, 255) for code in ideal_codes(levels, 1.1, 256, shift=shift)]
    assert codes[-1] == 255 and codes.index(255) < len(codes) - 1
    inl = model.inl_lsb(levels, codes)
    print(f"INL of a converter saturated from 0.6575 V: {inl:.2f} LSB")
    assert inl == pytest.approx((0.75 - 0.6575) / lsb - 1, abs=0.1)


def test_inl_counts_a_converter_stuck_at_zero_inside_the_range():
    # straight, but code 0 up to 0.25 V
    levels = model.sweep_levels(model.INL_STEP)
    lsb = 1.1 / 256
    codes = [max(code, 0) for code in ideal_codes(levels, 1.1, 256, shift=lsb - 0.25)]
    assert codes[0] == 0
    inl = model.inl_lsb(levels, codes)
    print(f"INL of a converter stuck at 0 up to 0.25 V: {inl:.2f} LSB")
    assert inl == pytest.approx(0.05 / lsb - 1, abs=0.1)


def test_inl_needs_the_whole_range():
    levels = [level for level in model.sweep_levels(model.INL_STEP) if level <= 0.7]
    with pytest.raises(MeasureError, match="not over the whole range"):
        model.inl_lsb(levels, ideal_codes(levels, 1.1, 256))


def test_inl_needs_code_edges():
    with pytest.raises(MeasureError, match="code edges"):
        model.transition_levels([0.2, 0.3, 0.4], [10, 10, 11])


def phase_codes(conversions, crossing_counts):
    """Codes of a chain whose crossing sits at the given count for each
    conversion, the ramp_half phase releasing half a count later."""
    return [int(np.floor(crossing_counts(level) + 0.5 * half))
            for _, level, half in conversions]


def test_agreement_of_equal_codes_is_zero():
    conversions = model.CALIBRATION + model.TEST_6
    codes = phase_codes(conversions, lambda level: level / (1.1 / 64) + 2.3)
    assert model.agreement_lsb(codes, codes, conversions) == 0.0


def test_agreement_resolves_a_fraction_of_a_code():
    # The model crosses 0.1 count after the transistors at 0.5 V, just past
    # a clock edge, so a single code would differ by a whole LSB.
    conversions = model.CALIBRATION + model.TEST_6
    transistors = phase_codes(conversions, lambda level: level / (1.1 / 64) + 2.86)
    model_codes = phase_codes(
        conversions, lambda level: level / (1.1 / 64) + 2.86 + (0.1 if level == 0.5 else 0.0)
    )
    single = [index for index, (model_code, transistor_code) in
              enumerate(zip(model_codes, transistors)) if model_code != transistor_code]
    assert len(single) == 1
    agreement = model.agreement_lsb(model_codes, transistors, conversions)
    print(f"one code apart in one phase: {agreement:.3f} LSB")
    assert agreement == pytest.approx(0.5, abs=0.01)


def test_agreement_counts_a_whole_code_as_one_lsb():
    conversions = model.CALIBRATION + model.TEST_8
    transistors = phase_codes(conversions, lambda level: level / (1.1 / 256) + 3.2)
    shifted = phase_codes(
        conversions, lambda level: level / (1.1 / 256) + 3.2 + (1.0 if level == 0.75 else 0.0)
    )
    assert model.agreement_lsb(shifted, transistors, conversions) == pytest.approx(1.0, abs=0.01)
    assert model.agreement_lsb(transistors, shifted, conversions) == pytest.approx(1.0, abs=0.01)


def test_agreement_needs_both_phases_of_every_level():
    conversions = model.CALIBRATION + [(0, 0.2, 0), (0, 0.5, 0), (0, 0.5, 1)]
    codes = [17, 18, 40, 41, 11, 28, 29]
    with pytest.raises(MeasureError, match="1 conversions of 0.2 V"):
        model.agreement_lsb(codes, codes, conversions)
    with pytest.raises(MeasureError, match="6 codes for 7 conversions"):
        model.agreement_lsb(codes[:-1], codes, conversions)


def test_model_codes_refuse_a_code_unlike_the_prediction():
    conversions = model.CALIBRATION + [(0, 0.5, 0), (0, 0.5, 1)]
    output = "\n".join([
        "code 19 predicted 19 slave 0.300000",
        "code 20 predicted 20 slave 0.300000",
        "code 42 predicted 42 slave 0.700000",
        "code 43 predicted 43 slave 0.700000",
        "code 30 predicted 31 slave 0.500000",
        "code 31 predicted 31 slave 0.500000",
        "model_convert_tb: 6 conversions",
    ])
    with pytest.raises(MeasureError) as error:
        model.model_codes(output, conversions, "check6")
    print(error.value)
    assert "1 of 6 codes differ" in str(error.value)
    assert "conversion 5 (in 0.500000 V, ramp_half 0) gave 30, predicted 31" in str(error.value)
    assert model.model_codes(output.replace("predicted 31 slave 0.500000\ncode 31",
                                            "predicted 30 slave 0.500000\ncode 31"),
                             conversions, "check6") == [19, 20, 42, 43, 30, 31]


def test_offsets_from_averaged_codes():
    conversions = model.CALIBRATION + model.TEST_8
    lsb = 1.1 / 256

    # codes of a chain whose crossing sits exactly at level / lsb + 3 counts
    def pair(level):
        crossing = level / lsb + 3
        return [int(np.floor(crossing)), int(np.floor(crossing + 0.5))]

    codes = pair(0.3) + pair(0.7) + pair(0.2) + pair(0.5) + pair(0.75)
    offsets = model.offsets_mv(codes, conversions, 8)
    for level, (before, after) in offsets.items():
        assert before == pytest.approx(3 * lsb * 1e3, abs=0.5 * lsb * 1e3), level
        assert abs(after) < 0.5 * lsb * 1e3, level


def test_offsets_need_both_phases():
    conversions = model.CALIBRATION + model.TEST_8[:-1]
    codes = [70, 70, 163, 164, 47, 48, 116, 117, 174]
    with pytest.raises(MeasureError, match="1 conversions of 0.75 V"):
        model.offsets_mv(codes, conversions, 8)


def test_conversion_schedule_places_strobes_and_levels():
    conversions = model.CALIBRATION + [(0, 0.2, 0)]
    lines = model.conversion_schedule(conversions, False)
    strobe = next(line for line in lines if line.startswith("Vstrobe"))
    assert "2.033e-07 0 2.034e-07 {vdd}" in strobe
    assert "3.8033e-06 0 3.8034e-06 {vdd}" in strobe
    select = next(line for line in lines if line.startswith("Vselect"))
    assert select.startswith("Vselect select_source 0 PWL(0 {vdd} 3.6533e-06 {vdd} 3.6534e-06 0")
    assert lines[-1] == ".tran 0.2n 4.6433e-06 0 1n"


def test_model_with_nominal_parameters_converts_as_its_equation(tmp_path):
    image = model.compile_model(tmp_path, {"REFERENCE_LEVEL": 0.45}, ROOT)
    codes = model.run_model(image, [(1, 0.3, 0), (1, 0.3, 1), (0, 0.75, 0), (0, 1.3, 0)],
                            False, "nominal")

    # 0.3 V crosses at 17.45 counts, plus 0.115 for delays, plus a latency of 2
    assert codes == [19, 20, 45, 63]
    codes = model.run_model(image, [(0, 1.3, 0)], True, "saturated")
    assert codes == [255]


def test_model_comparator_offset_follows_its_slope(tmp_path):
    image = model.compile_model(tmp_path, {"REFERENCE_LEVEL": 0.45, "COMPARATOR_OFFSET_SLOPE": 0.1},
                                ROOT)
    codes = model.run_model(image, [(0, 0.3, 0), (0, 0.45, 0), (0, 0.75, 0)], False, "sloped")

    # -15 mV at 0.3 V and +30 mV at 0.75 V move the crossings by -0.87 and +1.75 counts
    assert codes == [18, 28, 47]


def test_model_refuses_a_garbled_conversion_list(tmp_path):
    image = model.compile_model(tmp_path, {"REFERENCE_LEVEL": 0.45}, ROOT)
    with pytest.raises(MeasureError, match="0 codes for 1 conversions"):
        model.run_model(image, [(0, float("nan"), 0)], False, "garbled")
