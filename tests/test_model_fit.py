import math

import numpy as np
import pytest
from scipy.integrate import quad

import rfmeas
from rfmeas import modelfit
from rfmeas.intercept import emf_amplitude, input_intercept_dbm, two_tone_products
from rfmeas.netlist import parent_text

FREQ = np.array([2.40e9, 2.45e9, 2.48e9])
DRIVE = 0.5  # control volts per EMF volt at the input resonance
LOAD = 1 / 2e3 + 2j * np.pi * FREQ * 200e-15
KNOWN = modelfit.ModelParameters(
    cpad=0.4e-12, rin=45.0, lin=2.5e-9, cin=1.3e-12, gm=0.09, isat=0.01, rout=110.0, lout=12e-9, cout=0.2e-12, idd=6.7e-3,
    riref=6.5e3,
)


# NETWORK FITS

def test_series_network_comes_back():
    impedance = modelfit.series_impedance(FREQ, KNOWN.rin, KNOWN.lin, KNOWN.cin)
    rin, lin, cin = modelfit.fit_series_rlc(FREQ, impedance)
    assert (rin, lin, cin) == pytest.approx((KNOWN.rin, KNOWN.lin, KNOWN.cin), rel=1e-6)


def test_parallel_network_comes_back():
    admittance = modelfit.output_admittance(FREQ, KNOWN.rout, KNOWN.lout, KNOWN.cout)
    rout, lout, cout = modelfit.fit_parallel_rlc(FREQ, admittance)
    assert (rout, lout, cout) == pytest.approx((KNOWN.rout, KNOWN.lout, KNOWN.cout), rel=1e-6)


def test_capacitive_slope_is_no_series_network():
    # a parallel resonance read as a series one: its reactance falls with frequency
    impedance = 1 / modelfit.output_admittance(FREQ, 100.0, 3e-9, 1.5e-12)
    with pytest.raises(rfmeas.MeasureError, match="non-positive"):
        modelfit.fit_series_rlc(FREQ, impedance)


def test_negative_resistance_fails():
    impedance = modelfit.series_impedance(FREQ, -5.0, KNOWN.lin, KNOWN.cin)
    with pytest.raises(rfmeas.MeasureError, match="real part"):
        modelfit.fit_series_rlc(FREQ, impedance)


def test_pad_and_series_network_come_back():
    # the wide top's input: a flat reactance and a rising real part, which no series network gives alone
    impedance = modelfit.input_impedance(FREQ, 0.96e-12, 36.0, 5.2e-9, 1.18e-12)
    with pytest.raises(rfmeas.MeasureError, match="non-positive"):
        modelfit.fit_series_rlc(FREQ, impedance)
    cpad, rin, lin, cin = modelfit.fit_input(FREQ, impedance)
    assert (cpad, rin, lin, cin) == pytest.approx((0.96e-12, 36.0, 5.2e-9, 1.18e-12), rel=1e-3)


def test_series_network_gives_no_pad_capacitance():
    impedance = modelfit.series_impedance(FREQ, KNOWN.rin, KNOWN.lin, KNOWN.cin)
    cpad, rin, lin, cin = modelfit.fit_input(FREQ, impedance)
    assert cpad == pytest.approx(0.0, abs=1e-15)
    assert (rin, lin, cin) == pytest.approx((KNOWN.rin, KNOWN.lin, KNOWN.cin), rel=1e-4)


def test_no_pad_capacitance_makes_a_series_network():
    # a negative real part stays negative whatever is taken off in parallel, and a parallel resonance's
    # reactance falls with frequency
    negative = modelfit.series_impedance(FREQ, -5.0, KNOWN.lin, KNOWN.cin)
    parallel = 1 / modelfit.output_admittance(FREQ, 100.0, 3e-9, 1.5e-12)
    for impedance in (negative, parallel):
        with pytest.raises(rfmeas.MeasureError, match="positive series elements"):
            modelfit.fit_input(FREQ, impedance)


def test_input_far_off_the_model_fails():
    impedance = modelfit.series_impedance(FREQ, KNOWN.rin, KNOWN.lin, KNOWN.cin)
    impedance[1] += 5.0
    with pytest.raises(rfmeas.MeasureError, match="ohm off the impedance"):
        modelfit.fit_input(FREQ, impedance)


def test_input_fit_needs_three_frequencies():
    impedance = modelfit.input_impedance(FREQ[:2], KNOWN.cpad, KNOWN.rin, KNOWN.lin, KNOWN.cin)
    with pytest.raises(rfmeas.MeasureError, match="at least 3"):
        modelfit.fit_input(FREQ[:2], impedance)


def test_garbled_admittance_fails():
    admittance = modelfit.output_admittance(FREQ, KNOWN.rout, KNOWN.lout, KNOWN.cout)
    admittance[1] = np.nan
    with pytest.raises(rfmeas.MeasureError, match="NaN"):
        modelfit.fit_parallel_rlc(FREQ, admittance)


def test_too_few_frequencies_fail():
    impedance = modelfit.series_impedance(FREQ[:2], KNOWN.rin, KNOWN.lin, KNOWN.cin)
    with pytest.raises(rfmeas.MeasureError, match="at least 3"):
        modelfit.fit_series_rlc(FREQ[:2], impedance)


# TRANSCONDUCTANCE

def test_gm_comes_back_from_the_gain():
    gain = modelfit.model_gain(FREQ, KNOWN, LOAD)
    gm = modelfit.fit_transconductance(
        FREQ, gain, KNOWN.cpad, KNOWN.rin, KNOWN.lin, KNOWN.cin, KNOWN.rout, KNOWN.lout, KNOWN.cout, LOAD
    )
    assert gm == pytest.approx(KNOWN.gm, rel=1e-9)


def test_gain_doubles_with_gm():
    doubled = modelfit.ModelParameters(**{**KNOWN.__dict__, "gm": 2 * KNOWN.gm})
    ratio = modelfit.model_gain(FREQ, doubled, LOAD) / modelfit.model_gain(FREQ, KNOWN, LOAD)
    assert np.allclose(ratio, 2.0)


def test_gain_is_inverting():
    # at the input resonance the control voltage lags the EMF by 90 degrees; the drain current inverts it
    gain = modelfit.model_gain(np.array([2.45e9]), KNOWN, np.array([1 / 2e3]))
    control = modelfit.control_per_emf(2.45e9, KNOWN.cpad, KNOWN.rin, KNOWN.lin, KNOWN.cin)
    total = modelfit.output_admittance(2.45e9, KNOWN.rout, KNOWN.lout, KNOWN.cout) + 1 / 2e3
    assert gain[0] == pytest.approx(-2 * KNOWN.gm * control / total)


def test_control_voltage_against_nodal_analysis():
    # source, pad and gate nodes solved directly, with cpad at the pad and the series network to the gate
    omega = 2 * np.pi * FREQ
    for index, w in enumerate(omega):
        source = 1 / modelfit.RS
        series = 1 / (KNOWN.rin + 1j * w * KNOWN.lin)
        nodes = np.array([
            [source + 1j * w * KNOWN.cpad + series, -series],
            [-series, series + 1j * w * KNOWN.cin],
        ])
        pad, gate = np.linalg.solve(nodes, [source, 0.0])
        control = modelfit.control_per_emf(FREQ[index], KNOWN.cpad, KNOWN.rin, KNOWN.lin, KNOWN.cin)
        assert control == pytest.approx(gate, rel=1e-9)
        impedance = modelfit.input_impedance(FREQ[index], KNOWN.cpad, KNOWN.rin, KNOWN.lin, KNOWN.cin)
        assert impedance == pytest.approx(modelfit.RS * pad / (1 - pad), rel=1e-9)


# TANH LAW

def test_tanh_fundamental_small_and_large():
    assert modelfit.tanh_fundamental([1e-4])[0] == pytest.approx(1.0, abs=1e-8)
    # a hard limiter's fundamental is 4/pi of its level
    assert modelfit.tanh_fundamental([200.0])[0] * 200.0 == pytest.approx(4 / math.pi, rel=1e-2)


def test_tanh_fundamental_against_quadrature():
    for x in (0.3, 1.0, 2.5):
        exact, _ = quad(lambda t: math.tanh(x * math.sin(t)) * math.sin(t), 0, 2 * math.pi)
        assert modelfit.tanh_fundamental([x])[0] == pytest.approx(exact / math.pi / x, rel=1e-9)


def test_tanh_intercept_against_two_tones():
    # two small tones through the tanh law itself, read as a simulator output would be
    drive = DRIVE
    emf = emf_amplitude(-30.0)
    step = 2e-12
    time = np.arange(0.0, 106e-9, step)
    control = drive * emf * (np.cos(2 * np.pi * 2.44e9 * time) + np.cos(2 * np.pi * 2.45e9 * time))
    current = KNOWN.isat * np.tanh(KNOWN.gm * control / KNOWN.isat)
    products = two_tone_products(time, current, 2.44e9, 2.45e9, 5e-9)
    simulated = input_intercept_dbm(-30.0, products)
    assert modelfit.tanh_intercept_dbm(KNOWN.isat, KNOWN.gm, drive) == pytest.approx(simulated, abs=0.1)


def test_saturation_comes_back_from_a_sweep():
    drive = DRIVE
    power = np.array([-40.0, -24.0, -20.0, -16.0, -12.0, -8.0, -4.0])
    gain = 19.5 + modelfit.tanh_compression_db(power, KNOWN.isat, KNOWN.gm, drive)
    isat, rms = modelfit.fit_saturation(power, gain, KNOWN.gm, drive)
    assert isat == pytest.approx(KNOWN.isat, rel=1e-3)
    assert rms < 1e-3


def test_sweep_short_of_compression_fails():
    drive = DRIVE
    power = np.array([-40.0, -30.0, -25.0, -20.0])
    gain = 19.5 + modelfit.tanh_compression_db(power, KNOWN.isat, KNOWN.gm, drive)
    with pytest.raises(rfmeas.MeasureError, match="short of 1 dB"):
        modelfit.fit_saturation(power, gain, KNOWN.gm, drive)


def test_expanding_sweep_fails():
    # gain that rises with drive is no compression, whatever its size
    power = np.array([-40.0, -24.0, -16.0, -8.0])
    gain = np.array([19.5, 19.8, 20.6, 21.5])
    with pytest.raises(rfmeas.MeasureError, match="short of 1 dB"):
        modelfit.fit_saturation(power, gain, KNOWN.gm, DRIVE)


def test_model_card_names_every_parameter():
    card = KNOWN.card()
    assert card.startswith(".model lerret lerret_tank ")
    for name in ("cpad", "rin", "lin", "cin", "gm", "isat", "rout", "lout", "cout", "idd", "riref"):
        assert f" {name}=" in card


def test_emf_of_minus_40_dbm():
    assert emf_amplitude(-40.0) == pytest.approx(6.3246e-3, rel=1e-4)


# PARENT NETLIST

def test_parent_drops_cell_includes(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "core.spice").write_text(".subckt core a b\nR1 a b 1k\n.ends core\n")
    (tmp_path / "ind.spice").write_text(".subckt ind a b\nL1 a b 1n\n.ends ind\n")
    (tmp_path / "top.spice").write_text(
        "* top\n.include ind.spice\n.include cells/core.spice\n.include ind.spice\n"
        ".subckt top a\nX1 a 0 core\nX2 a 0 ind\n.ends top\n"
    )
    text = parent_text(tmp_path / "top.spice", ["core"])
    assert ".subckt ind a b" in text
    assert text.count(".subckt ind ") == 1
    assert ".subckt core" not in text
    assert ".subckt top a" in text


def test_parent_with_missing_include_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".include gone.spice\n")
    with pytest.raises(rfmeas.MeasureError, match="missing"):
        parent_text(tmp_path / "top.spice", ["core"])
