# Loop-probe copy tests

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import probe_cell  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "probe" / "amp.spice").read_text()


def rows(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "xX"}


def test_gate_moves_to_new_port():
    print("checking a moved gate")
    text = probe_cell.probe_copy(CASE, "amp", "probe_amp", [("XM2", "gate")], [])
    assert ".subckt probe_amp inp out vdd vss gate" in text
    assert rows(text)["XM2"][1:5] == ["out", "gate", "vdd", "vdd"]
    assert rows(text)["XM1"][1:5] == ["mid", "inp", "tail", "vss"]


def test_continuation_is_kept_with_its_device():
    print("checking continuation lines")
    text = probe_cell.probe_copy(CASE, "amp", "probe_amp", [("XM1", "gate")], [])
    assert rows(text)["XM1"][-2:] == ["pd=4.58", "ps=4.58"]
    assert "PININFO" not in text


def test_ports_follow_the_order_given():
    print("checking port order")
    text = probe_cell.probe_copy(CASE, "amp", "p", [("XM2", "g2"), ("XM1", "g1")], ["mid"])
    assert text.splitlines()[1] == ".subckt p inp out vdd vss g2 g1 mid"
    swapped = probe_cell.probe_copy(CASE, "amp", "p", [("XM1", "g1"), ("XM2", "g2")], ["mid"])
    assert swapped.splitlines()[1] == ".subckt p inp out vdd vss g1 g2 mid"


def test_only_the_named_gate_moves():
    print("checking that other pins stay")
    text = probe_cell.probe_copy(CASE, "amp", "p", [("XM3", "gate")], [])
    assert rows(text)["XM3"][1:5] == ["tail", "gate", "vss", "vss"]
    assert rows(text)["XC1"][1:3] == ["mid", "out"]


@pytest.mark.parametrize("moves, exposed, message", [
    ([("XM9", "gate")], [], "not found"),
    ([("XC1", "gate")], [], "not a transistor"),
    ([("XM1", "g"), ("XM1", "h")], [], "moved twice"),
    ([("XM1", "out")], [], "already exists"),
    ([("XM1", "g")], ["nowhere"], "not found"),
    ([("XM1", "g")], ["inp"], "already a port"),
])
def test_bad_requests_fail(moves, exposed, message):
    print(f"checking a bad request: {message}")
    with pytest.raises(probe_cell.ProbeError, match=message):
        probe_cell.probe_copy(CASE, "amp", "p", moves, exposed)


def test_missing_or_garbled_netlist_fails(tmp_path):
    print("checking missing and garbled netlists")
    with pytest.raises(probe_cell.ProbeError, match="not found"):
        probe_cell.probe_copy(CASE, "other", "p", [("XM1", "g")], [])
    with pytest.raises(probe_cell.ProbeError, match="no .ends"):
        probe_cell.probe_copy(CASE.replace(".ends", ""), "amp", "p", [("XM1", "g")], [])
    with pytest.raises(probe_cell.ProbeError, match="continuation"):
        probe_cell.probe_copy("+ stray\n" + CASE, "amp", "p", [("XM1", "g")], [])
    assert probe_cell.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice"),
                            "--cell", "amp", "--name", "p", "--move", "XM1=g"]) == 1
