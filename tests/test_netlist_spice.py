# Gate netlist to SPICE tests

import copy
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import netlist_spice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "netlist"


@pytest.fixture
def netlist():
    return json.loads((CASES / "two_cells.json").read_text())


@pytest.fixture
def cell_pins():
    return netlist_spice.read_cell_pins((CASES / "cells.spice").read_text())


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


def test_continuation_lines_are_joined(cell_pins):
    assert cell_pins["sky130_fd_sc_hd__nand2_1"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_pins_follow_kit_order(netlist, cell_pins):
    text = netlist_spice.convert(netlist, cell_pins, "pair")
    assert ".subckt pair a b y vdd vss" in text
    rows = {row[-1]: row for row in instances(text)}
    assert rows["sky130_fd_sc_hd__nand2_1"][1:-1] == ["a", "b", "vss", "vss", "vdd", "vdd", "middle"]
    assert rows["sky130_fd_sc_hd__inv_1"][1:-1] == ["middle", "vss", "vss", "vdd", "vdd", "y"]


def test_open_output_gets_own_node(netlist, cell_pins):
    text = netlist_spice.convert(netlist, cell_pins, "pair")
    rows = {row[-1]: row for row in instances(text)}
    tie = rows["sky130_fd_sc_hd__conb_1"]
    assert tie[5] == "n6"
    assert tie[6].startswith("open_")


def vector_input(netlist, **declared):
    """Turn ports a and b of the case into one two-bit input port a."""
    netlist = copy.deepcopy(netlist)
    module = netlist["modules"]["pair"]
    port = {"direction": "input", "bits": [2, 3], **declared}
    module["ports"] = {"a": port, "y": module["ports"]["y"]}
    module["netnames"]["a"] = dict(port)
    del module["netnames"]["b"]
    return netlist


def test_vector_port_lists_each_bit(netlist, cell_pins):
    text = netlist_spice.convert(vector_input(netlist), cell_pins, "pair")
    assert ".subckt pair a_0 a_1 y vdd vss" in text
    rows = {row[-1]: row for row in instances(text)}
    assert rows["sky130_fd_sc_hd__nand2_1"][1:3] == ["a_0", "a_1"]


def test_vector_port_keeps_declared_index(netlist, cell_pins):
    text = netlist_spice.convert(vector_input(netlist, offset=3), cell_pins, "pair")
    assert ".subckt pair a_3 a_4 y vdd vss" in text
    text = netlist_spice.convert(vector_input(netlist, upto=1), cell_pins, "pair")
    assert ".subckt pair a_1 a_0 y vdd vss" in text
    rows = {row[-1]: row for row in instances(text)}
    assert rows["sky130_fd_sc_hd__nand2_1"][1:3] == ["a_1", "a_0"]


def test_swapped_pins_change_nodes(netlist, cell_pins):
    swapped = copy.deepcopy(netlist)
    nand = swapped["modules"]["pair"]["cells"]["$abc$1"]["connections"]
    nand["A"], nand["B"] = nand["B"], nand["A"]
    rows = {row[-1]: row for row in instances(netlist_spice.convert(swapped, cell_pins, "pair"))}
    assert rows["sky130_fd_sc_hd__nand2_1"][1:3] == ["b", "a"]


def test_unknown_cell_fails(netlist, cell_pins):
    netlist["modules"]["pair"]["cells"]["$abc$2"]["type"] = "sky130_fd_sc_hd__buf_8"
    with pytest.raises(netlist_spice.NetlistError, match="not in the kit library"):
        netlist_spice.convert(netlist, cell_pins, "pair")


def test_open_input_fails(netlist, cell_pins):
    del netlist["modules"]["pair"]["cells"]["$abc$1"]["connections"]["B"]
    with pytest.raises(netlist_spice.NetlistError, match="not connected"):
        netlist_spice.convert(netlist, cell_pins, "pair")


def test_constant_input_fails(netlist, cell_pins):
    netlist["modules"]["pair"]["cells"]["$abc$1"]["connections"]["B"] = ["1"]
    with pytest.raises(netlist_spice.NetlistError, match="constant"):
        netlist_spice.convert(netlist, cell_pins, "pair")


def test_ports_sharing_a_net_fail(netlist, cell_pins):
    netlist["modules"]["pair"]["ports"]["z"] = {"direction": "output", "bits": [4]}
    with pytest.raises(netlist_spice.NetlistError, match="share one net"):
        netlist_spice.convert(netlist, cell_pins, "pair")


def test_missing_top_fails(netlist, cell_pins):
    with pytest.raises(netlist_spice.NetlistError, match="not in the netlist"):
        netlist_spice.convert(netlist, cell_pins, "nokit_top")


def test_garbled_input_fails(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text('{"modules": {"pair": ')
    out = tmp_path / "out.spice"
    code = netlist_spice.main([str(broken), str(CASES / "cells.spice"), str(out), "--top", "pair"])
    assert code == 1
    assert not out.exists()


def test_empty_library_fails():
    with pytest.raises(netlist_spice.NetlistError, match="no .subckt"):
        netlist_spice.read_cell_pins("* nothing here\n")


def wire_caps(text):
    return {row[1]: row[3] for row in (line.split() for line in text.splitlines()) if row and row[0].startswith("cw")}


def test_spef_caps_go_to_their_nets(netlist, cell_pins):
    caps = netlist_spice.read_spef((CASES / "two_cells.spef").read_text())
    assert caps == pytest.approx({"a": 1.5e-15, "middle": 4e-15, "y": 0.2e-15})
    text = netlist_spice.convert(netlist, cell_pins, "pair", caps)
    assert wire_caps(text) == {"a": "1.5f", "middle": "4f", "y": "0.2f"}
    assert all(row[2] == "vss" for row in (line.split() for line in text.splitlines()) if row[0].startswith("cw"))


def test_spef_unit_is_applied():
    text = (CASES / "two_cells.spef").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert netlist_spice.read_spef(text)["middle"] == pytest.approx(4e-18)


def test_spef_net_unknown_to_netlist_fails(netlist, cell_pins):
    with pytest.raises(netlist_spice.NetlistError, match="not in the netlist"):
        netlist_spice.convert(netlist, cell_pins, "pair", {"stray": 1e-15})


@pytest.mark.parametrize("old, new, message", [
    ("*D_NET *3 0.004", "*D_NET *3 four", "unreadable net capacitance"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 XF", "unreadable capacitance unit"),
    ("1 y 0.0002\n*END", "1 y 0.0002\n", "no \\*END"),
    ("*D_NET *4 0.0002", "*D_NET *1 0.0002", "appears twice"),
])
def test_garbled_spef_fails(old, new, message):
    text = (CASES / "two_cells.spef").read_text()
    assert old in text
    with pytest.raises(netlist_spice.NetlistError, match=message):
        netlist_spice.read_spef(text.replace(old, new))


def test_truncated_spef_fails(tmp_path):
    spef = tmp_path / "cut.spef"
    spef.write_text((CASES / "two_cells.spef").read_text()[:200])
    out = tmp_path / "out.spice"
    code = netlist_spice.main([str(CASES / "two_cells.json"), str(CASES / "cells.spice"), str(out),
                               "--top", "pair", "--spef", str(spef)])
    assert code == 1
    assert not out.exists()


def test_port_order_is_kept(netlist, cell_pins):
    text = netlist_spice.convert(netlist, cell_pins, "pair", port_order=["y", "b", "a"])
    assert ".subckt pair y b a vdd vss" in text
    with pytest.raises(netlist_spice.NetlistError, match="do not match"):
        netlist_spice.convert(netlist, cell_pins, "pair", port_order=["y", "a"])


def test_fill_and_tap_cells_are_left_out(netlist, cell_pins):
    cells = netlist["modules"]["pair"]["cells"]
    cells["FILLER_0"] = {"type": "sky130_fd_sc_hd__fill_2", "connections": {}}
    cells["TAP_1"] = {"type": "sky130_fd_sc_hd__tapvpwrvgnd_1", "connections": {}}
    rows = instances(netlist_spice.convert(netlist, cell_pins, "pair"))
    assert len(rows) == 3
