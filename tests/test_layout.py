# Core layout script tests

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import boadex_wta_core as layout  # noqa: E402

CASES = ROOT / "tests" / "cases" / "layout"


def test_touching_rectangles_merge():
    print("checking shape merging")
    shapes = layout.clusters([(0, 0, 10, 10), (10, 0, 20, 10), (30, 0, 40, 10)])
    assert sorted(shapes) == [(0, 0, 20, 10), (30, 0, 40, 10)]


def test_merging_follows_a_chain_in_any_order():
    print("checking chained shapes")
    chain = [(40, 0, 50, 10), (0, 0, 10, 10), (20, 0, 30, 10), (10, 5, 20, 6), (30, 5, 40, 6)]
    assert layout.clusters(chain) == [(0, 0, 50, 10)]


def test_device_terminals_are_sorted_by_contact():
    print("checking terminal classes")
    device = layout.Device("one", layout.NFET, {"nf": 1}, CASES / "nfet_one.mag")
    assert device.sd == [(-86, -56, -44, 56), (44, -56, 86, 56)]
    assert device.gate == [(-26, 74, 26, 116)]
    assert device.guard == (-186, -156, -144, 156)
    assert device.bbox == (-200, -200, 200, 200)
    assert device.well == "p"


def test_finger_count_must_match():
    print("checking finger count")
    with pytest.raises(SystemExit):
        layout.Device("one", layout.NFET, {"nf": 2}, CASES / "nfet_one.mag")


def test_gate_below_the_strips_is_refused():
    print("checking gate side")
    with pytest.raises(SystemExit):
        layout.Device("one", layout.NFET, {"nf": 1}, CASES / "nfet_gate_below.mag")


def test_missing_layout_fails():
    print("checking a missing cell")
    with pytest.raises(FileNotFoundError):
        layout.Device("one", layout.NFET, {"nf": 1}, CASES / "absent.mag")


def test_nets_share_a_track_only_apart():
    print("checking track packing")
    spans = {"a": (0, 100), "b": (200, 300), "c": (50, 250)}
    tracks, count = layout.assign_tracks(spans)
    assert count == 2
    assert tracks["a"] == tracks["b"] != tracks["c"]
    spans = {"b": (200, 300), "a": (0, 100), "c": (50, 250)}
    assert layout.assign_tracks(spans)[0]["a"] == layout.assign_tracks(spans)[0]["b"]


def test_supplies_take_the_first_tracks():
    print("checking supply tracks")
    tracks, _ = layout.assign_tracks({"n1": (0, 50), "vss": (0, 900), "vdd": (0, 900)})
    assert {tracks["vdd"], tracks["vss"]} == {0, 1}
    assert tracks["n1"] == 2


def test_comparator_nodes_are_not_neighbours():
    print("checking comparator node spacing")
    tracks, count = layout.assign_tracks({"c0": (0, 500), "c1": (100, 600)})
    assert abs(tracks["c0"] - tracks["c1"]) > 1
    assert count == 3
    tracks, count = layout.assign_tracks({"c0": (0, 500), "w1": (100, 600)})
    assert count == 2


def test_verticals_avoid_each_other():
    print("checking vertical slots")
    first = layout.Vertical("a", 1000, 0, 4)
    second = layout.Vertical("b", 1000, 2, 6)
    third = layout.Vertical("c", 1000, 5, 8)
    layout.allocate([first, second, third], {}, 100)
    assert first.x != second.x
    assert abs(first.x - 1000) <= layout.SLOT_PITCH and abs(second.x - 1000) <= layout.SLOT_PITCH
    assert third.x in (first.x, second.x) and third.x != second.x
