# Flow script's check_setup reader

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "sequencer_flow.py"


def load_flow():
    specification = importlib.util.spec_from_file_location("sequencer_flow", SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


flow = load_flow()

BEFORE = "[INFO ODB-0128] Design: sequencer\n"
AFTER = (
    "Startpoint: rst_n (input port clocked by clk)\n"
    "                           0.43   slack (MET)\n"
    "worst setup 0.652 hold 0.430\n"
)


def timing_log(*section, returned="1"):
    lines = ["check_setup begin", *section, f"check_setup returned {returned}"]
    return BEFORE + "\n".join(lines) + "\n" + AFTER


def refused(text, match):
    with pytest.raises(flow.SetupError, match=match) as caught:
        flow.check_setup(text)
    print(caught.value)


def test_clean_check_setup_accepted():
    print("clean check_setup section")
    flow.check_setup(timing_log())


def test_unconstrained_endpoint_refused():
    text = timing_log(
        "Warning: There is 1 unconstrained endpoint.",
        "  slave_track",
        returned="0",
    )
    refused(text, "There is 1 unconstrained endpoint: slave_track")


def test_every_problem_named():
    objects = [f"  code[{bit}]" for bit in range(8)] + ["  done"]
    text = timing_log(
        "Warning: There are 9 output ports missing set_output_delay.",
        *objects,
        "Warning: There are 2 unclocked register/latch pins.",
        "  done$_DFF_PN0_/CLK",
        "  armed$_DFFE_PN0P_/CLK",
        "Warning: There is 1 combinational loop in the design.",
        "Warning: There is 1 generated clock not connected to a clock source.",
        "  half",
        returned="0",
    )
    with pytest.raises(flow.SetupError) as caught:
        flow.check_setup(text)
    message = str(caught.value)
    print(message)
    assert "9 output ports missing set_output_delay: code[0], code[1], code[2], code[3], code[4] and 4 more" in message
    assert "unclocked register/latch pins: done$_DFF_PN0_/CLK, armed$_DFFE_PN0P_/CLK" in message
    assert "1 combinational loop" in message
    assert "generated clock" in message


def test_problem_with_return_of_one_refused():
    text = timing_log("Warning: There are 5 input ports missing set_input_delay.", "  strobe")
    refused(text, "missing set_input_delay")


@pytest.mark.parametrize(
    "text",
    [
        "",
        BEFORE + AFTER,
        BEFORE + "check_setup begin\n" + AFTER,
        BEFORE + "check_setup returned 1\n" + AFTER,
        BEFORE + "check_setup returned 1\ncheck_setup begin\n" + AFTER,
        timing_log() + timing_log(),
    ],
    ids=["empty log", "no markers", "no end", "no start", "end before start", "two sections"],
)
def test_missing_section_refused(text):
    refused(text, "no check_setup section")


def test_unread_line_refused():
    text = timing_log("Error: unknown clock clk_fast.")
    refused(text, "does not read: 'Error: unknown clock clk_fast.'")


def test_objects_without_warning_refused():
    refused(timing_log("  slave_track"), "does not read: '  slave_track'")


def test_silent_failure_refused():
    refused(timing_log(returned="0"), "returned 0 but printed no problem")


def test_unread_return_value_refused():
    refused(timing_log(returned="x"), "returned 'x', not 0 or 1")
