# Logic testbench runner tests

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402



def test_figures_are_read():
    text = "logic_tb: start\ncases = 185\nchecks = 7912\nfailures = 3\n"
    assert logic_bench.parse_figures(text, ("cases", "failures")) == {"cases": 185, "failures": 3}


def test_missing_figure_fails():
    with pytest.raises(logic_bench.BenchError, match="no line for failures"):
        logic_bench.parse_figures("cases = 185\n", ("cases", "failures"))


def test_garbled_figure_fails():
    with pytest.raises(logic_bench.BenchError, match="no integer"):
        logic_bench.parse_figures("cases = 185\nfailures = x\n", ("cases", "failures"))


def test_repeated_figure_fails():
    with pytest.raises(logic_bench.BenchError, match="twice"):
        logic_bench.parse_figures("failures = 0\nfailures = 0\n", ("failures",))


def rtl_copy(tmp_path, old, new, top="boadex_seq"):
    """Copy the RTL with one line changed."""
    folder = tmp_path / "rtl"
    folder.mkdir()
    for source in (ROOT / "logic").glob("*.sv"):
        shutil.copy(source, folder)
    path = folder / f"{top}.sv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return folder


def run_rtl(tmp_path, capsys, folder):
    code = logic_bench.main(["--rtl", str(folder), "--views", "rtl", "--work", str(tmp_path / "work")])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = int(value)
    return code, figures


def test_design_passes(tmp_path, capsys):
    code, figures = run_rtl(tmp_path, capsys, ROOT / "logic")
    assert code == 0
    assert figures["failures"] == 0
    assert figures["reset_unknowns"] == 0
    assert figures["cases"] > 100


def test_early_release_is_caught(tmp_path, capsys):
    folder = rtl_copy(tmp_path, "parameter int AMP_RELEASE = 28", "parameter int AMP_RELEASE = 27")
    code, figures = run_rtl(tmp_path, capsys, folder)
    assert code == 0
    assert figures["failures"] > 0
    assert figures["reset_unknowns"] == 0


def test_latch_left_unforced_is_unknown(tmp_path, capsys):
    folder = rtl_copy(tmp_path, "assign force_dummy = clear | ~unmask;", "assign force_dummy = clear;",
                      top="boadex_held")
    code, figures = run_rtl(tmp_path, capsys, folder)
    assert code == 0
    assert figures["reset_unknowns"] > 0


def test_compile_error_fails(tmp_path, capsys):
    folder = rtl_copy(tmp_path, "endmodule", "endmodul")
    code, figures = run_rtl(tmp_path, capsys, folder)
    assert code == 1
    assert "failures" not in figures


def test_missing_netlist_fails(tmp_path):
    code = logic_bench.main(["--netlists", str(tmp_path / "none"), "--views", "gate",
                             "--work", str(tmp_path / "work")])
    assert code == 1
