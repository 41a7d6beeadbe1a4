# Routed sequencer check tests

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import flow_bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


@pytest.fixture
def corner():
    return (CASES / "corner.log").read_text()


def test_corner_figures_are_read(corner):
    figures = flow_bench.corner_figures(corner)
    assert figures["setup_ns"] == pytest.approx(76.7363, abs=1e-4)
    assert figures["hold_ns"] == pytest.approx(0.2434, abs=1e-4)
    assert figures["antenna_violations"] == 2
    assert figures["unrouted_nets"] == 1
    assert figures["slew_violations"] == 2
    assert figures["fanout_violations"] == 1
    assert figures["capacitance_violations"] == 3


def test_negative_slack_keeps_its_sign(corner):
    figures = flow_bench.corner_figures(corner.replace("hold_ns = 0.2433", "hold_ns = -0.2433"))
    assert figures["hold_ns"] == pytest.approx(-0.2434, abs=1e-4)


def test_unconstrained_slack_fails(corner):
    with pytest.raises(flow_bench.CheckError, match="no constrained path"):
        flow_bench.corner_figures(corner.replace("setup_ns = 76.73627284131283", "setup_ns = 1e+30"))


def test_missing_slack_fails(corner):
    with pytest.raises(flow_bench.CheckError, match="hold_ns is printed 0 times"):
        flow_bench.corner_figures(corner.replace("hold_ns", "hold"))


def test_garbled_count_fails(corner):
    with pytest.raises(flow_bench.CheckError, match="no number"):
        flow_bench.corner_figures(corner.replace("unrouted_nets = 1", "unrouted_nets = many"))


def test_missing_electrical_report_fails(corner):
    with pytest.raises(flow_bench.CheckError, match="no electrical check"):
        flow_bench.corner_figures(corner.replace("== end", ""))


def test_drc_entries_are_counted():
    assert flow_bench.drc_violations((CASES / "route_drc.rpt").read_text()) == 2
    assert flow_bench.drc_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow_bench.CheckError, match="no violation entries"):
        flow_bench.drc_violations("Short on met1 between net6 and _08_\n")


def test_missing_routed_design_fails(tmp_path):
    code = flow_bench.main(["--flow", str(tmp_path / "flow"), "--work", str(tmp_path / "work")])
    assert code == 1


def test_violations_add_up(corner):
    slow = flow_bench.corner_figures(corner)
    fast = dict(slow, slew_violations=0, capacitance_violations=0, fanout_violations=4)
    figures = {"slow": slow, "fast": fast}
    # layout: 5 DRC + 2 antenna + 1 unrouted, slow: 2 + 3 + 1, fast: 4
    assert flow_bench.total_violations(5, figures) == 18
    assert flow_bench.total_violations(0, {"slow": fast, "fast": slow}) == 2 + 1 + 4 + 6
