# Datasheet plot reader tests

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402

CASES = ROOT / "tests" / "cases" / "plots"
LINEARITY = [CASES / "linearity" / corner / "run.log" for corner in ("tt", "slow", "fast")]


def test_misidentification_and_false_wins():
    print("checking the model's misidentification figures")
    misid, false_wins = datasheet_plots.read_misid(CASES / "model" / "tt" / "run.log")
    assert misid == {1.02: 41.5, 1.05: 30.2, 1.1: 16.0, 1.2: 3.25, 1.5: 0.05, 2.0: 0.0}
    assert false_wins == {100: 0.012, 600: 0.0345}


@pytest.mark.parametrize("case", ["model_garbled.log", "model_missing.log", "absent.log"])
def test_bad_model_log_fails(case):
    print(f"checking that {case} fails")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_misid(CASES / case)


def test_model_log_outside_a_corner_folder_fails():
    print("checking that a model log must sit in a corner's folder")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_misid_corners([CASES / "model" / "other" / "run.log"])


def test_model_logs_by_corner():
    print("checking the model's records by corner")
    records = datasheet_plots.read_misid_corners([CASES / "model" / "tt" / "run.log"])
    assert list(records) == ["tt"]
    assert records["tt"][0][1.2] == 3.25


def test_held_peaks_by_corner_and_channel():
    print("checking the held peaks of the linearity printouts")
    held = datasheet_plots.read_held(LINEARITY)
    channels, nonlinearity = held["slow"]
    assert nonlinearity == {0: 0.33, 1: 0.25}
    assert held["fast"][1] == {0: 0.32, 1: 0.36}
    assert channels[0][0] == pytest.approx(320 + 0.061 * 750, abs=0.1)
    assert channels[1][-1] == pytest.approx(330 + 0.061 * 5000, abs=0.1)
    assert held["fast"][0][0][3] == pytest.approx(280 + 0.070 * 3000, abs=0.1)


def test_held_needs_every_corner_and_step(tmp_path):
    print("checking a missing corner and a missing step")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_held(LINEARITY[:2])
    broken = tmp_path / "tt" / "run.log"
    broken.parent.mkdir()
    broken.write_text(LINEARITY[0].read_text().replace("held_mv_ch1_q2250", "held_mv_ch1_q2200"))
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_held([broken, *LINEARITY[1:]])


def test_enc_by_corner_and_temperature():
    print("checking ENC from a values table")
    enc = datasheet_plots.read_enc(CASES / "values.csv")
    assert enc["tt"] == {0.0: 210.228, 70.0: 248.267}
    assert enc["fast"][70.0] == 265.462 and enc["slow"][0.0] == 203.658


@pytest.mark.parametrize("case", ["values_missing.csv", "values_garbled.csv", "absent.csv"])
def test_bad_enc_table_fails(case):
    print(f"checking that {case} fails")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_enc(CASES / case)


def test_pulses_by_supply():
    print("checking the pulses and their corners")
    pulses = datasheet_plots.read_pulses(CASES)
    time, millivolts = pulses["slow"]
    peak = max(millivolts)
    assert peak == pytest.approx(183.0)
    assert time[millivolts.index(peak)] - 12e-6 == pytest.approx(300e-9)
    time, millivolts = pulses["fast"]
    assert time[millivolts.index(max(millivolts))] - 12e-6 == pytest.approx(225e-9)


def test_pulses_need_every_corner(tmp_path):
    print("checking a missing corner and an unknown supply")
    shutil.copy(CASES / "pulse_1800.dat", tmp_path)
    shutil.copy(CASES / "pulse_1700.dat", tmp_path)
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_pulses(tmp_path)
    shutil.copy(CASES / "pulse_1900.dat", tmp_path / "pulse_1650.dat")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_pulses(tmp_path)


def test_wakeup_signals():
    print("checking the wake-up waveforms")
    time, signals = datasheet_plots.read_wakeup(CASES / "wakeup.dat")
    assert time[0] == -1.0 and time[-1] == 11.0
    assert signals["dummy"][0] == 0.928 and signals["out3"][0] == pytest.approx(0.803)
    assert signals["rst_csa"][5] == 1.8 and signals["rst_csa"][6] == 0.0
    assert signals["ready"][9] == 0.0 and signals["ready"][10] == 1.8


def test_garbled_waveform_fails(tmp_path):
    print("checking a short row and an unreadable number")
    lines = (CASES / "wakeup.dat").read_text().splitlines()
    short = tmp_path / "short.dat"
    short.write_text("\n".join(lines[:5] + [lines[5].rsplit(" ", 2)[0]] + lines[6:]) + "\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_wakeup(short)
    word = tmp_path / "word.dat"
    words = lines[5].split()
    word.write_text("\n".join(lines[:5] + [" ".join(words[:3] + ["0.8x"] + words[4:])] + lines[6:]) + "\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_wakeup(word)
