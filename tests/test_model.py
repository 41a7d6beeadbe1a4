# Model of errors and noise tests

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import boadex_model as model  # noqa: E402
import model_bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
CHANNEL = ["idark_pa", "cin_input_pf", "base_small", "base_large"]


def test_enc_terms_textbook_values():
    print("checking the three ENC terms against hand values")
    # 1 nV/rtHz on 10 pF, 1/f of 1e-12 V^2, 1 nA of shot noise, CR-RC with tau = 1 us
    shot = 2 * model.Q_E * 1e-9
    white, flicker, parallel = model.enc_terms(1e-18, 1e-12, shot, 10e-12, 1e-6)
    assert white == pytest.approx(59.985, rel=1e-3)
    assert flicker == pytest.approx(119.97, rel=1e-3)
    assert parallel == pytest.approx(107.38, rel=1e-3)
    assert model.enc_total((white, flicker, parallel)) == pytest.approx(171.9, rel=1e-3)


def test_enc_terms_follow_tau_apart():
    print("checking that the white and parallel terms move apart with tau")
    short = model.enc_terms(1e-18, 0, 1e-26, 10e-12, 1e-6)
    long = model.enc_terms(1e-18, 0, 1e-26, 10e-12, 4e-6)
    assert long[0] == pytest.approx(short[0] / 2, rel=1e-9)
    assert long[2] == pytest.approx(short[2] * 2, rel=1e-9)


def test_form_factors_match_the_shaper_integrals():
    print("checking the CR-RC form factors by integration")
    frequency = np.logspace(-2, 12, 200001)
    tau = 1e-6
    shaper = model.shaper_power(frequency, tau)
    assert model._integrate(shaper, frequency) * model.E**2 == pytest.approx(model.F_WHITE / tau, rel=1e-3)
    assert model._integrate(shaper / frequency, frequency) * model.E**2 == pytest.approx(model.F_FLICKER, rel=1e-3)
    parallel = model._integrate(shaper / (2 * math.pi * frequency) ** 2, frequency) * model.E**2
    assert parallel == pytest.approx(model.F_PARALLEL * tau, rel=1e-3)


def test_flat_densities_come_back():
    print("checking the reduction of flat input-referred spectra")
    frequency = np.logspace(2, 9, 141)
    omega2 = (2 * math.pi * frequency) ** 2
    white_c2 = (4e-9 * 3.6e-12) ** 2
    flicker_c2 = 1.4e-12 * 3.6e-12**2
    parallel = 1.1e-27
    result = model.effective_densities(frequency, white_c2 * omega2, flicker_c2 * omega2 / frequency,
                                       np.full(frequency.size, parallel), 180e-9)
    assert result == pytest.approx((white_c2, flicker_c2, parallel), rel=1e-6)


def test_autocorrelation_at_zero_is_enc_squared():
    print("checking the shaped noise variance against the ENC")
    white_c2, parallel, tau = (4e-9 * 3.6e-12) ** 2, 1.1e-27, 180e-9
    terms = model.enc_terms(white_c2 / 3.6e-12**2, 0, parallel, 3.6e-12, tau)
    variance = model.output_autocorrelation([0.0], white_c2, 0, parallel, tau, f_low=1e2, f_high=1e11)[0]
    assert math.sqrt(variance) == pytest.approx(model.enc_total(terms), rel=2e-2)


def test_pulse_shape_and_fit():
    print("checking the pulse shape and its fit")
    t = np.linspace(0, 1e-6, 2001)
    assert np.max(model.pulse_shape(t, 150e-9, 20e-9)) == pytest.approx(1, rel=1e-3)
    assert model.peaking_time(150e-9, 20e-9, decay=1e-12) == pytest.approx(170e-9, rel=1e-3)
    pulse = 0.2 * model.pulse_shape(t, 170e-9, 15e-9)
    tau, delay, amplitude, residual = model.fit_shape(t, pulse)
    assert tau == pytest.approx(170e-9, rel=1e-2)
    assert delay == pytest.approx(15e-9, abs=1e-9)
    assert amplitude == pytest.approx(0.2, rel=1e-2)
    assert residual < 1e-3


def test_gain_curve_and_held_peak():
    print("checking the gain curve and the held peak")
    gain = model.gain_curve(750, 0.046, 5000, 0.330)
    assert float(model.amplitude(750, gain)) == pytest.approx(0.046)
    assert float(model.amplitude(5000, gain)) == pytest.approx(0.330)
    transfer = model.hold_transfer([0.02, 0.16, 0.30], [0.017, 0.136, 0.255])
    held = float(model.held_peak(3000, gain, transfer, 0.0025, 0.028))
    rise = float(model.amplitude(3000, gain)) + 0.0025 - 0.028
    assert held == pytest.approx(0.85 * rise, rel=1e-2)
    with pytest.raises(model.ModelError):
        model.hold_transfer([0.02, 0.02, 0.30], [0.017, 0.017, 0.255])


@pytest.mark.parametrize("sign", [1, -1])
def test_nonlinearity_takes_the_largest_deviation(sign):
    print(f"checking the nonlinearity with a bump of sign {sign}")
    q = np.array([750, 1500, 2250, 3000, 3750, 4500, 5000], dtype=float)
    held = 0.05 * q / 1000
    held[3] += sign * 0.002
    slope, offset = np.polyfit(q, held, 1)
    expected = 100 * np.max(np.abs(held - slope * q - offset)) / (slope * 5000)
    assert model.nonlinearity_pct(q, held) == pytest.approx(expected)
    assert 0.6 < model.nonlinearity_pct(q, held) < 0.8


@pytest.mark.parametrize("order", ["channel first", "dummy first"])
def test_worst_cell_in_both_orders(order):
    print(f"checking the worse cell with the {order}")
    small = [(1.0, 1e-3)]
    large = [(0.5, 4e-3), (1.0, 1e-3)]
    parts = (small, large) if order == "channel first" else (large, small)
    cell, threshold, shifter = model.threshold_spread(parts[0], parts[1], [(1.0, 1.5e-3)])
    assert cell == pytest.approx(math.sqrt(5) * 1e-3)
    assert threshold == pytest.approx(math.sqrt(1 + 5 + 2.25) * 1e-3)
    assert shifter == pytest.approx(1.5e-3)


@pytest.mark.parametrize("ratio,expected", [(1.02, 0.0), (2.0, 0.0)])
def test_misidentification_without_noise(ratio, expected):
    print(f"checking a noiseless record at ratio {ratio}")
    rng = np.random.default_rng(1)
    result = model.misidentification_pct(rng, ratio, 3000, 0.0, (0.0, 0.0, 1e-40), 180e-9, 20e-9,
                                         count=200)
    assert result == expected


def test_misidentification_of_equal_pulses_is_a_coin():
    print("checking equal pulses with noise")
    rng = np.random.default_rng(2)
    result = model.misidentification_pct(rng, 1.0, 3000, 0.0, ((4e-9 * 3.6e-12) ** 2, 0.0, 1e-27),
                                         180e-9, 20e-9, count=4000)
    assert 45 < result < 55
    with pytest.raises(model.ModelError):
        model.misidentification_pct(rng, 0.9, 3000, 0.0, (0.0, 0.0, 1e-27), 180e-9, 20e-9)


def test_wins_counted_after_a_quiet_spell():
    print("checking the win count")
    assert model.count_wins([0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 0, 0, 0, 0, 1], 3) == 2
    assert model.count_wins([0, 0, 0], 1) == 0


def test_figures_are_read():
    print("checking a good printout")
    figures = model.read_figures((CASES / "channel_good.log").read_text(), CHANNEL)
    assert figures["base_small"] == pytest.approx(0.898791)
    assert figures["cin_input_pf"] == pytest.approx(0.583231)


def test_figures_split_by_gmin_notes_are_read():
    print("checking a printout whose figures ngspice split with gmin-stepping notes")
    figures = model_bench.check_log(CASES / "channel_notes.log", CHANNEL)
    assert figures["idark_pa"] == pytest.approx(601.734)
    assert figures["cin_input_pf"] == pytest.approx(0.583231)


def test_missing_figure_fails():
    print("checking a printout without a figure")
    with pytest.raises(model.ModelError, match="cin_input_pf"):
        model.read_figures((CASES / "channel_missing.log").read_text(), CHANNEL)


def test_garbled_figure_fails():
    print("checking a printout with a value that is not a number")
    with pytest.raises(model.ModelError, match="base_small"):
        model.read_figures((CASES / "channel_garbled.log").read_text(), CHANNEL)


def test_simulator_error_fails():
    print("checking a printout with a simulator error")
    with pytest.raises(model.ModelError, match="no such vector"):
        model_bench.check_log(CASES / "channel_error.log", CHANNEL)


def test_fingers_are_joined_and_dummies_left_out():
    print("checking the device groups of an extracted cell")
    netlist = (CASES / "wta_core.spice").read_text()
    groups = model_bench.mos_groups(model_bench.devices(netlist, "boadex_wta_core"),
                                    lambda nets: (nets[0] in {"n0", "s0", "n4", "s4"} or nets[2] in {"n0", "s0", "n4", "s4"})
                                    and len({nets[0], nets[1], nets[2]}) > 1)
    sizes = sorted((len(group[1]), group[2]) for group in groups)
    assert sizes == [(1, 4.0), (2, 8.0)]
    assert model_bench.resistor_instance(netlist, "in0", "s0") == "x4"
    assert model_bench.resistor_size(netlist, "boadex_wta_core", "x4") == (0.35, 5.0)
    with pytest.raises(model.ModelError):
        model_bench.resistor_instance(netlist, "in1", "s1")


@pytest.mark.parametrize("charge", [750, 3000, 5000])
def test_detector_pulse_carries_its_charge(charge):
    print(f"checking the charge of the model testbench's {charge} e- pulse")
    text = model_bench.detector_pulse(charge, 6.0)
    arguments = text[len("exp("):-1].split()
    scale = {"u": 1e-6, "n": 1e-9}
    v1, v2 = float(arguments[0]), float(arguments[1])
    td1, tau1, td2, tau2 = (float(a[:-1]) * scale[a[-1]] for a in arguments[2:])
    assert v1 == 0 and td1 == pytest.approx(6e-6) and td2 == pytest.approx(6e-6)
    time = np.linspace(td1, td1 + 2e-6, 400001)
    # ngspice's exp(): a rise from td1 with tau1 and a fall from td2 with tau2
    current = v2 * (1 - np.exp(-(time - td1) / tau1)) - v2 * (1 - np.exp(-(time - td2) / tau2))
    electrons = model._integrate(current, time) / model_bench.QE_PC
    assert electrons == pytest.approx(charge, rel=1e-3)


def test_bench_without_signoff_fails(tmp_path):
    print("checking the testbench outside signoff")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_false_wins_fall_with_the_dummy_level():
    print("checking that a higher dummy level gives fewer false wins")
    noise = ((4e-9 * 3.6e-12) ** 2, 0.0, 1e-27)
    low = model.false_wins_per_us(np.random.default_rng(3), 300, 0.0, 0.0, noise, 180e-9, chips=4)
    high = model.false_wins_per_us(np.random.default_rng(3), 600, 0.0, 0.0, noise, 180e-9, chips=4)
    assert low > 0
    assert high < low / 3
