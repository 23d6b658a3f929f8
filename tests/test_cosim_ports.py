import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import cosim_ports  # noqa: E402
import fine_lines  # noqa: E402

CASES = ROOT / "tests" / "cases" / "cosim_headers"


def test_order_follows_the_header_top_bit_first():
    names = cosim_ports.ports(CASES / "lines_reordered")
    assert names["inputs"][0] == "reg_wdata[15]"
    assert names["inputs"][-5:] == ["div", "clk_ring", "early", "rst", "clk_ref"]
    outputs = names["outputs"]
    assert len(outputs) == 32 + 32 + 22 + 30 + 22 + 17
    assert outputs[:8] == [f"prop{bit}_b" for bit in range(7, -1, -1)]
    assert outputs[31] == "low0"
    assert outputs[32:38] == [f"spare[{bit}]" for bit in range(5, -1, -1)]
    assert outputs[63] == "reg_rdata[0]"
    assert outputs[64] == "toff7"
    assert outputs[85] == "tout0"
    assert outputs[86] == "fine_prop[7]"
    assert outputs[94] == "fine_int[13]"
    assert outputs[107] == "fine_int[0]"
    assert outputs[113:116] == ["bias_filter_bypass", "ring_rst", "bias_en"]
    assert outputs[116] == "moff7"
    assert outputs[137] == "mout0"
    assert outputs[138:140] == ["sel3[2]", "sel3[1]"]
    assert outputs[-1] == "n[0]"


def test_line_vectors_hold_the_oscillator_order():
    lines = sum((cosim_ports.bit_names(vector) for vector in cosim_ports.LINE_VECTORS), [])
    assert lines == fine_lines.LINES
    assert all(len(cosim_ports.bit_names(vector)) <= cosim_ports.MAX_WIDTH
               for vector in cosim_ports.LAYOUT)


def test_every_bit_named_once():
    names = cosim_ports.qualified_ports(CASES / "lines_reordered")
    for side in names.values():
        assert len(side) == len(set(side))


def test_node_lists():
    mapping = {name: f"in_{index}" for index, name in
               enumerate(cosim_ports.bit_names("din")) if not name.startswith("state")}
    mapping.update({f"din.state[{bit}]": f"divider_state{bit}" for bit in range(3)})
    mapping.update({"locked": "locked_d", "status.state[3]": "sequencer3"})
    din, dout = cosim_ports.node_lists(CASES / "lines_reordered", mapping)
    din, dout = din.split(), dout.split()
    assert din[-1] == "in_0" and din[0] == "in_28"
    assert din[-8:-5] == ["divider_state2", "divider_state1", "divider_state0"]
    assert dout[32 + 32 - 17] == "locked_d"
    assert dout[32 + 32 - 24] == "sequencer3"
    assert dout[32] == "cosim_status_spare_5"
    assert dout[0] == "cosim_lines_binary_prop7_b"
    assert len(set(dout)) == len(dout)


def test_ambiguous_name_fails():
    mapping = {name: name for name in cosim_ports.bit_names("din")}
    with pytest.raises(ValueError, match="qualify"):
        cosim_ports.node_lists(CASES / "lines_reordered", mapping)


def test_unmapped_input_fails():
    with pytest.raises(KeyError):
        cosim_ports.node_lists(CASES / "lines_reordered", {"clk_ref": "ref"})


def test_unknown_name_fails():
    with pytest.raises(ValueError, match="no bit"):
        cosim_ports.node_lists(CASES / "lines_reordered", {"fine_int[14]": "x"})


def test_garbled_header_fails():
    with pytest.raises(ValueError, match="not a VL_DATA line"):
        cosim_ports.ports(CASES / "garbled")


def test_width_that_differs_from_the_wrapper_fails():
    with pytest.raises(ValueError, match="lines_middle"):
        cosim_ports.ports(CASES / "lines_wrong_width")


def test_missing_headers_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        cosim_ports.ports(tmp_path)
