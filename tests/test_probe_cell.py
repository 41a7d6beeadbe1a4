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


TOP = (ROOT / "tests" / "cases" / "probe" / "top.spice").read_text()
BENCH = (ROOT / "tests" / "cases" / "probe" / "bench.inc").read_text()


def test_swap_wires_the_new_ports_through_the_parent():
    print("checking a swapped instance")
    child = probe_cell.probe_copy(CASE, "amp", "probe_amp", [("XM1", "gate")], ["mid"])
    name, ports = probe_cell.subckt_header(child)
    assert (name, ports) == ("probe_amp", ["inp", "out", "vdd", "vss", "gate", "mid"])
    text = probe_cell.probe_copy(TOP, "top", "probe_top", [], ["ref"], [("xamp", name, ports)])
    assert text.splitlines()[1] == ".subckt probe_top inp out bias vdd vss xamp_gate xamp_mid ref"
    assert rows(text)["xamp"] == ["xamp", "inp", "out", "vdd", "vss", "xamp_gate", "xamp_mid",
                                  "probe_amp"]
    assert rows(text)["xref"][-1] == "refgen"


def test_swaps_keep_their_order_and_instances():
    print("checking two swaps in both orders")
    amp = ("xamp", "p_amp", ["inp", "out", "vdd", "vss", "g"])
    ref = ("xref", "p_ref", ["bias", "ref", "vdd", "vss", "g"])
    text = probe_cell.probe_copy(TOP, "top", "p", [], [], [amp, ref])
    assert text.splitlines()[1].endswith("vss xamp_g xref_g")
    swapped = probe_cell.probe_copy(TOP, "top", "p", [], [], [ref, amp])
    assert swapped.splitlines()[1].endswith("vss xref_g xamp_g")
    assert rows(text)["xamp"][-2:] == ["xamp_g", "p_amp"]
    assert rows(text)["xref"][-2:] == ["xref_g", "p_ref"]


def test_deck_copy_swaps_only_the_top_level():
    print("checking a deck copy")
    swap = ("xdut", "probe_top", ["inp", "out", "bias", "vdd", "vss", "xamp_gate"])
    text = probe_cell.probe_deck(BENCH, [swap])
    words = [line.split() for line in text.splitlines() if not line.startswith("*")]
    assert ["xdut", "in", "out", "bias", "vdd", "0", "xdut_xamp_gate", "probe_top"] in words
    assert ["xload", "out", "0", "load"] in words
    assert ["C1", "a", "b", "1p"] in words
    assert ["vsup", "vdd", "0", "{vdd}"] in words


def test_quoted_parameters_stay_whole():
    print("checking quoted parameters")
    words = probe_cell.split_words("XM1 d g s b nfet W=2 ad='int((nf+1)/2) * W/nf' m=1")
    assert words == ["XM1", "d", "g", "s", "b", "nfet", "W=2", "ad='int((nf+1)/2) * W/nf'", "m=1"]
    with pytest.raises(probe_cell.ProbeError, match="unbalanced"):
        probe_cell.split_words("XM1 d g s b nfet ad='int(2")


@pytest.mark.parametrize("swap, message", [
    (("xnone", "p", ["a", "b", "c", "d", "e"]), "not found"),
    (("R1", "p", ["a", "b", "c"]), "not a subcircuit instance"),
    (("xamp", "p", ["inp", "out", "vdd", "vss"]), "no new ports"),
])
def test_bad_swaps_fail(swap, message):
    print(f"checking a bad swap: {message}")
    with pytest.raises(probe_cell.ProbeError, match=message):
        probe_cell.probe_copy(TOP, "top", "p", [], [], [swap])


def test_swap_refuses_a_net_that_exists():
    print("checking a clash of a new net with an old one")
    swap = ("xamp", "p", ["inp", "out", "vdd", "vss", "ref"])
    assert "xamp_ref" in probe_cell.probe_copy(TOP, "top", "p", [], [], [swap]).splitlines()[1]
    clash = TOP.replace("R1 ref out", "R1 xamp_ref out")
    with pytest.raises(probe_cell.ProbeError, match="already exists"):
        probe_cell.probe_copy(clash, "top", "p", [], [], [swap])


def test_command_line_chain(tmp_path):
    print("checking the command line from cell to deck")
    amp = tmp_path / "amp.spice"
    top = tmp_path / "top.spice"
    deck = tmp_path / "bench.inc"
    (tmp_path / "cell.spice").write_text(CASE)
    (tmp_path / "top_in.spice").write_text(TOP)
    (tmp_path / "bench_in.inc").write_text(BENCH)
    assert probe_cell.main([str(tmp_path / "cell.spice"), str(amp), "--cell", "amp",
                            "--name", "probe_amp", "--move", "XM1=gate"]) == 0
    assert probe_cell.main([str(tmp_path / "top_in.spice"), str(top), "--cell", "top",
                            "--name", "probe_top", "--swap", f"xamp={amp}"]) == 0
    assert probe_cell.main([str(tmp_path / "bench_in.inc"), str(deck), "--swap",
                            f"xdut={top}"]) == 0
    line = next(line for line in deck.read_text().splitlines() if line.startswith("xdut"))
    assert line.split()[-2:] == ["xdut_xamp_gate", "probe_top"]


def test_command_line_refuses_bad_requests(tmp_path):
    print("checking refused command lines")
    (tmp_path / "top.spice").write_text(TOP)
    (tmp_path / "empty.spice").write_text("* nothing here\n")
    top = str(tmp_path / "top.spice")
    out = str(tmp_path / "out.spice")
    assert probe_cell.main([top, out, "--cell", "top", "--name", "p"]) == 1
    assert probe_cell.main([top, out, "--cell", "top", "--move", "XM1=g"]) == 1
    assert probe_cell.main([top, out, "--move", "XM1=g"]) == 1
    assert probe_cell.main([top, out]) == 1
    assert probe_cell.main([top, out, "--swap", f"xamp={tmp_path / 'empty.spice'}"]) == 1
    assert probe_cell.main([top, out, "--swap", f"xamp={tmp_path / 'none.spice'}"]) == 1
