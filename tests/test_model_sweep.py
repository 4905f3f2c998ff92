# Tests of the model's 8-bit record

import pytest

from measure import model_sweep
from measure.table import MeasureError


def test_figures_are_read_from_the_command_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model: sampler: ngspice\ncal8_error_lsb = 1.1\ninl8_lsb = 0.7\nfollower_gain = 0.8\n")
    figures = model_sweep.read_figures(log)
    assert figures == {"cal8_error_lsb": 1.1, "inl8_lsb": 0.7, "follower_gain": 0.8}


def test_a_log_without_the_inl_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("cal8_error_lsb = 1.1\n")
    with pytest.raises(MeasureError, match="inl8_lsb"):
        model_sweep.read_figures(log)
    with pytest.raises(MeasureError, match="not found"):
        model_sweep.read_figures(tmp_path / "missing.log")


def test_garbled_columns_fail(tmp_path):
    path = tmp_path / "inl8.txt"
    path.write_text("level code\n0.2 46\n0.2001 x\n")
    with pytest.raises(MeasureError, match="line 3"):
        model_sweep.read_columns(path, ("level", "code"))
    path.write_text("code level\n46 0.2\n")
    with pytest.raises(MeasureError, match="header"):
        model_sweep.read_columns(path, ("level", "code"))


def test_code_errors_average_each_code_and_drop_the_ends():
    levels = [0.1 * index for index in range(12)]
    codes = [0, 0, 1, 1, 1, 2, 2, 2, 3, 3, 3, 4]
    errors = [0.0, 0.0, 0.5, 0.0, -0.5, 1.0, 1.0, 1.0, -0.2, -0.4, -0.6, 9.0]
    middles, means = model_sweep.code_errors(levels, errors, codes)
    assert middles == pytest.approx([0.3, 0.6, 0.9])
    assert means == pytest.approx([0.0, 1.0, -0.4])
