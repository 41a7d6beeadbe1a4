# Area estimate tests

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import area_estimate  # noqa: E402

CASES = ROOT / "tests" / "cases" / "area"
SIZES = {"sky130_fd_sc_hd__inv_1": 1.38 * 2.72, "sky130_fd_sc_hd__nand2_1": 1.84 * 2.72}


def test_device_areas():
    print("checking MOS, MIM and resistor areas of a known cell")
    name, areas = area_estimate.read_cell(CASES / "tiny.spice", {})
    assert name == "tiny"
    # 4 x 0.5 gate and three 2 um diffusions, then two copies of 2 x 1 with two 2 um diffusions
    assert areas["mos"] == pytest.approx(4 * 0.5 + 3 * 2 * 0.29 + 2 * (2 * 1 + 2 * 2 * 0.29))
    assert areas["mim"] == pytest.approx(100)
    assert areas["resistor"] == pytest.approx(7)
    assert areas["cells"] == 0


def test_lef_sizes_and_gate_netlist():
    print("checking standard cell sizes from a LEF")
    sizes = area_estimate.read_lef_sizes(CASES / "cells.lef")
    assert sizes == pytest.approx(SIZES)
    _, areas = area_estimate.read_cell(CASES / "gates.spice", sizes)
    assert areas["cells"] == pytest.approx((1.38 + 1.84) * 2.72)


def test_copies_through_the_levels():
    print("checking the instance count through two levels")
    children = area_estimate.read_levels([CASES / "levels.spice"])
    counts = area_estimate.count_instances("top", children, {"tiny": {}, "gates": {}})
    assert counts == {"tiny": 2, "gates": 2}


def test_factors_apply_by_kind():
    print("checking the layout factors")
    cells = {"one": {"mos": 10.0, "mim": 100.0, "resistor": 1.0, "cells": 0.0}}
    factors = {"mos": 4.0, "mim": 1.5, "resistor": 3.0, "cells": 2.0}
    [(name, count, areas, total)] = area_estimate.estimate(cells, {"one": 3}, factors)
    assert (name, count, areas["mim"]) == ("one", 3, 300.0)
    assert total == pytest.approx(3 * (40 + 150 + 3))


def test_bounding_box_with_a_rotated_cell():
    print("checking the bounding box of paint and a rotated placed cell")
    width, height = area_estimate.magic_bounding_box(CASES / "block.mag")
    assert (width, height) == pytest.approx((5.0, 0.5))


def test_table_totals_and_drawn_area():
    print("checking the table")
    cells = {"a": {"mos": 10.0, "mim": 0.0, "resistor": 0.0, "cells": 0.0},
             "b": {"mos": 0.0, "mim": 20.0, "resistor": 0.0, "cells": 0.0}}
    factors = dict.fromkeys(area_estimate.KINDS, 1.0)
    text = area_estimate.table(area_estimate.estimate(cells, {"a": 1, "b": 2}, factors), factors, {"b": (5.0, 2.0)})
    assert "drawn 5.0 x 2.0 um, 10" in text
    assert "   * - Total\n     - \n     - 10\n     - 40" in text
    assert "1 for poly resistors" in text and "     - 20\n" in text


@pytest.mark.parametrize("case", ["tiny_garbled.spice", "tiny_unknown.spice", "tiny_multiplier.spice", "tiny_source.spice",
                                  "absent.spice"])
def test_bad_netlist_fails(case):
    print(f"checking that {case} fails")
    with pytest.raises(area_estimate.AreaError):
        area_estimate.read_cell(CASES / case, {})


def test_bad_layout_fails():
    print("checking a placed cell without its transform and a missing layout")
    with pytest.raises(area_estimate.AreaError):
        area_estimate.magic_bounding_box(CASES / "block_no_transform.mag")
    with pytest.raises(area_estimate.AreaError):
        area_estimate.magic_bounding_box(CASES / "absent.mag")


def test_unknown_cell_in_levels_fails():
    print("checking a level that places a cell with no netlist")
    children = area_estimate.read_levels([CASES / "levels.spice"])
    with pytest.raises(area_estimate.AreaError):
        area_estimate.count_instances("top", children, {"tiny": {}})


def test_command_exits_non_zero_on_a_missing_netlist():
    print("checking the exit status of the command")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "area_estimate.py"), "--top", "top",
                             "--levels", str(CASES / "levels.spice"), "--cells", str(CASES / "tiny.spice"),
                             str(CASES / "absent.spice"), "--lef", str(CASES / "cells.lef")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "absent.spice" in result.stderr
