# Tests of the channel model's fits and figures

from pathlib import Path

import numpy as np
import pytest

from measure import model
from measure.model_fit import (
    SamplerCycle,
    comparator_offset,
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


def sampler_table(cycles, truth):
    """Held, follower and slave columns of an ideal chain with known terms."""
    time = np.arange(0.0, cycles[-1].start + SamplerCycle.LENGTH, 0.5e-9)
    held = np.zeros_like(time)
    follower = np.zeros_like(time)
    slave = np.zeros_like(time)
    for cycle in cycles:
        inside = (time >= cycle.start) & (time < cycle.start + SamplerCycle.LENGTH)
        x = cycle.level - 0.45
        level = (cycle.level + truth["MASTER_PEDESTAL"] + truth["MASTER_PEDESTAL_SLOPE"] * x
                 + truth["MASTER_PEDESTAL_CURVATURE"] * x * x)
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
    found = sampler_parameters(sampler_table(cycles, SAMPLER_TRUTH), cycles)
    for name, value in SAMPLER_TRUTH.items():
        assert found[name] == pytest.approx(value, rel=2e-3, abs=1e-9), name


def test_sampler_parameters_keep_signs():
    truth = {name: -value if name != "FOLLOWER_GAIN" else 1.2
             for name, value in SAMPLER_TRUTH.items()}
    cycles = sampler_cycles(model.SAMPLER_LEVELS)
    found = sampler_parameters(sampler_table(cycles, truth), cycles)
    assert found["CAL_PATH_OFFSET"] == pytest.approx(-0.8e-3, rel=2e-3)
    assert found["FOLLOWER_GAIN"] == pytest.approx(1.2, rel=1e-6)
    assert found["SLAVE_DROOP"] == pytest.approx(2e-7, rel=2e-3)


def test_sampler_parameters_need_both_paths():
    cycles = sampler_cycles([(0, 0.2), (0, 0.45), (0, 0.75), (1, 0.45)])
    with pytest.raises(MeasureError, match="two levels through vcal"):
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


def converter_table(cycles, truth, offset, droop=(0.0, 0.0), vdd=1.8):
    """Ramp, flip and held level of a chain with known terms. The kick builds
    up over the 50 ns before each crossing."""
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
        ramp_node[running] = start + slope * elapsed + curvature * elapsed ** 2

        # crossing of the drooped and fully kicked level
        roots = np.roots([curvature, slope - rate, start - cycle.level - kick - offset])
        crossing = min(root.real for root in roots if root.real > 0)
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


@pytest.mark.parametrize("droop", [(0.0, 0.0), (-4e-7, 2e-7)])
def test_converter_parameters_recover_known_terms(droop):
    cycles = converter_cycles(model.CONVERTER_LEVELS)
    offset = 2e-3
    table = converter_table(cycles, CONVERTER_TRUTH, offset, droop)
    found = converter_parameters(table, cycles, offset, droop)
    for name in ("RAMP_START", "RAMP_SLOPE", "COMPARATOR_DELAY", "COMPARATOR_KICK"):
        for suffix in ("6", "8"):
            key = f"{name}_{suffix}"
            assert found[key] == pytest.approx(CONVERTER_TRUTH[key], rel=2e-3, abs=3e-6), key
    for suffix in ("6", "8"):
        key = f"COMPARATOR_DELAY_SLOPE_{suffix}"
        assert found[key] == pytest.approx(CONVERTER_TRUTH[key], abs=0.02), key
        key = f"COMPARATOR_KICK_SLOPE_{suffix}"
        assert found[key] == pytest.approx(CONVERTER_TRUTH[key], abs=2e-5), key
    assert found["COMPARATOR_OFFSET"] == offset


def test_converter_parameters_refuse_a_missing_flip():
    cycles = converter_cycles(model.CONVERTER_LEVELS)
    table = converter_table(cycles, CONVERTER_TRUTH, 0.0)
    table["flip"] = np.zeros_like(table["flip"])
    with pytest.raises(MeasureError, match="0 flips"):
        converter_parameters(table, cycles, 0.0)


def test_converter_parameters_need_four_levels():
    cycles = converter_cycles([(0, 0.2), (0, 0.5), (0, 0.8), (1, 0.2), (1, 0.5), (1, 0.8)])
    with pytest.raises(MeasureError, match="four levels"):
        converter_parameters(converter_table(cycles, CONVERTER_TRUTH, 0.0), cycles, 0.0)


def test_comparator_offset_is_taken_at_the_reference():
    flips = [(0.15, 0.1502), (0.45, 0.4490), (0.8, 0.8004)]
    assert comparator_offset(flips) == pytest.approx(-1e-3)
    assert comparator_offset(list(reversed(flips))) == pytest.approx(-1e-3)
    with pytest.raises(MeasureError):
        comparator_offset([(0.15, 0.15), (0.8, 0.8)])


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
    assert model.inl_lsb(model.transition_levels(levels, codes)) < 0.02


def test_inl_finds_a_known_bow():
    levels = model.sweep_levels(0.05e-3)
    lsb = 1.1 / 256
    codes = ideal_codes(levels, 1.1, 256, bow=2 * lsb)
    assert model.inl_lsb(model.transition_levels(levels, codes)) == pytest.approx(2.0, abs=0.05)
    codes = ideal_codes(levels, 1.1, 256, bow=-0.5 * lsb)
    assert model.inl_lsb(model.transition_levels(levels, codes)) == pytest.approx(0.5, abs=0.05)


def test_inl_needs_code_edges():
    with pytest.raises(MeasureError, match="code edges"):
        model.transition_levels([0.2, 0.3, 0.4], [10, 10, 11])


def test_agreement_of_equal_codes_is_zero():
    codes = [21, 22, 40, 41, 17, 24, 31]
    assert model.agreement_lsb(codes, codes) == 0.0


def test_agreement_counts_one_code_as_one_lsb():
    transistors = [20, 21, 40, 41, 17, 24, 31]
    shifted = list(transistors)
    shifted[5] += 1
    assert model.agreement_lsb(shifted, transistors) == pytest.approx(1.0)
    assert model.agreement_lsb(transistors, shifted) == pytest.approx(1.0)

    # a calibration half a count apart moves every reading by half an LSB
    moved = list(transistors)
    moved[0] += 1
    moved[2] += 1
    assert model.agreement_lsb(moved, transistors) == pytest.approx(0.5)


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


def test_model_refuses_a_garbled_conversion_list(tmp_path):
    image = model.compile_model(tmp_path, {"REFERENCE_LEVEL": 0.45}, ROOT)
    with pytest.raises(MeasureError, match="0 codes for 1 conversions"):
        model.run_model(image, [(0, float("nan"), 0)], False, "garbled")
