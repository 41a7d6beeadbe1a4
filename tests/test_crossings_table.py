# Crossings table tests

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import crossings_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"


def test_rows_and_values_are_read():
    print("checking a printout with a missed row")
    corner, bench, rows = crossings_table.read_log(CASES / "peaking@ss_hot.log")
    assert (corner, bench) == ("ss_hot", "peaking")
    assert rows == [("peaking_time", "missed", "338.5", "ns")]


def test_negative_value_and_unmeasured_row():
    print("checking a negative value and a row with no value")
    _, _, rows = crossings_table.read_log(CASES / "hold@ff_cold.log")
    assert rows[0] == ("hold_pedestal", "met", "-1.2", "mV")
    assert rows[2] == ("hold_droop", "not measured", "", "")


def test_table_is_sorted_by_corner_in_both_orders():
    print("checking the order of the table")
    first = crossings_table.read_log(CASES / "peaking@ss_hot.log")
    second = crossings_table.read_log(CASES / "hold@ff_cold.log")
    one = crossings_table.table([first, second], "T", "a run")
    other = crossings_table.table([second, first], "T", "a run")
    assert one == other
    assert one.index("ff_cold") < one.index("ss_hot")
    assert "338.5 ns" in one and "missed" in one and "a run" in one


def test_garbled_row_fails():
    print("checking a garbled row line")
    with pytest.raises(crossings_table.CrossingError):
        crossings_table.read_log(CASES / "switch@ss_rc_low.log")


def test_missing_printout_fails(tmp_path):
    print("checking a missing printout")
    out = tmp_path / "table.rst"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "crossings_table.py"),
                             str(tmp_path / "idle@ss_hot.log"), "--out", str(out), "--run", "r"])
    assert result.returncode != 0
    assert not out.exists()


def test_printout_without_rows_fails(tmp_path):
    print("checking a printout that holds no row")
    log = tmp_path / "bias@ff_cold.log"
    log.write_text("ngspice crashed\n")
    with pytest.raises(crossings_table.CrossingError):
        crossings_table.read_log(log)
