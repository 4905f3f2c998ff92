# Tests of the stress measure

import struct

import numpy as np
import pytest

from measure import stress
from measure.table import MeasureError

NETLIST = """* two blocks
.subckt master_th sample held strobe hold_request vdd vss
XMSW held gate sample vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XMPG gate control top top sky130_fd_pr__pfet_01v8 w=2 l=0.15
XCB top bottom sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends master_th
.subckt calmux in vcal cal hold_request out vdd vss
XMSW out in_gate in vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
.ends calmux
.subckt sampler in vcal cal strobe hold_request vdd vss
Xmux in vcal cal hold_request sample vdd vss calmux
Xmaster sample held strobe hold_request vdd vss master_th
.ends sampler
"""
DECK_LINE = "xsampler in vcal cal strobe hold_request vdd 0 sampler".split()


def write_raw(path, names, rows):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = b"".join(struct.pack("<" + "d" * len(row), *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode("ascii") + data)


def circuits():
    return stress.read_subcircuits(NETLIST)


def test_nets_resolve_through_the_sampler():
    names = stress.resolver(circuits(), DECK_LINE)
    assert names["master_th"]("top") == "xsampler.xmaster.top"
    assert names["master_th"]("sample") == "xsampler.sample"
    assert names["master_th"]("vss") == "0"
    assert names["calmux"]("in") == "in"


def test_largest_stress_names_the_device():
    names = stress.resolver(circuits(), DECK_LINE)
    vectors = {
        "time": np.array([0.0, 1e-9]),
        "xsampler.held": np.array([1.0, 1.0]),
        "xsampler.xmaster.gate": np.array([0.0, 2.2]),
        "xsampler.sample": np.array([0.5, 0.5]),
        "xsampler.xmaster.control": np.array([0.5, 0.5]),
        "xsampler.xmaster.top": np.array([1.8, 2.5]),
        "xsampler.xmaster.bottom": np.array([0.0, 0.7]),
        "xsampler.xmux.in_gate": np.array([0.0, 2.4]),
        "in": np.array([0.5, 0.5]),
        "xsampler.out": np.array([0.5, 0.5]),
    }
    vectors["xsampler.out"] = vectors["xsampler.sample"]
    value, where, substrate = stress.largest_stress(circuits(), names, vectors, 1.8)
    assert value == pytest.approx(2.0)
    assert "xmpg" in where
    assert substrate == pytest.approx(2.4)


def test_unsaved_net_is_refused():
    names = stress.resolver(circuits(), DECK_LINE)
    with pytest.raises(MeasureError, match="was not saved"):
        stress.largest_stress(circuits(), names, {"time": np.zeros(2)}, 1.8)


def test_mos_with_three_nets_is_refused():
    text = NETLIST.replace("XMPG gate control top top", "XMPG gate control top")
    with pytest.raises(MeasureError, match="3 nets"):
        stress.devices(stress.read_subcircuits(text)["master_th"], "master_th")


def test_missing_block_is_refused():
    text = NETLIST.replace(".subckt calmux", ".subckt othermux")
    with pytest.raises(MeasureError):
        stress.resolver(stress.read_subcircuits(text), DECK_LINE)


def test_raw_file_round_trip(tmp_path):
    path = tmp_path / "stress.raw"
    write_raw(path, ["time", "v(top)"], [(0.0, 1.0), (1e-9, 2.0)])
    vectors = stress.read_raw(path)
    assert list(vectors["top"]) == [1.0, 2.0]


def test_truncated_raw_file_is_refused(tmp_path):
    path = tmp_path / "stress.raw"
    write_raw(path, ["time", "v(top)"], [(0.0, 1.0), (1e-9, 2.0)])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError, match="values"):
        stress.read_raw(path)


def test_missing_raw_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        stress.read_raw(tmp_path / "stress.raw")


def test_ascii_raw_file_is_refused(tmp_path):
    path = tmp_path / "stress.raw"
    path.write_text("Title: test\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n0\t0\n")
    with pytest.raises(MeasureError, match="no binary section"):
        stress.read_raw(path)
