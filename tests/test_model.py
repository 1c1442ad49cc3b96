import math
from dataclasses import replace

import numpy as np
import pytest

from elastic_ohm import model

KT_300 = model.BOLTZMANN * 300.0


def parameters(**changes):
    """A converter with round numbers: 2 kOhm input, no loop unless asked for."""
    base = model.Parameters(
        celsius=300.0 - 273.15, code=15, unit_ratio=1.0, switch_loss=0.0, r_in=2000.0,
        resistor=[1 / 2000.0, 0.0], u0=0.5, cg=[0.0, 0.0, 200.0, 0.66], i0=0.45e-3,
        g_vg=1 / 100.0, c_vg=0.0, loop_dc=1e-9, gm1=0.25e-3, gm2=2e-3, gm3=3e-3, gm_ff=0.0, c_load=0.7e-12,
        f_parasitic=1e12, f_mirror=1e12, follower=0.8, sink_gm=0.1e-3, sink_gmb=0.02e-3, sink_gds=0.0,
        sink_thermal=0.0, sink_flicker=0.0, nsink_low=0.0, nsink_corner=1e4, nsink_floor=0.0,
        amplifier_thermal=0.0, amplifier_flicker=0.0)
    return replace(base, **changes)


# NOISE
def test_input_resistor_alone_gives_its_thermal_noise():
    p = parameters(sink_gm=0.0, sink_gmb=0.0)
    expected = math.sqrt(4 * KT_300 / 2000.0) / model.GM_NOMINAL_S
    assert model.input_noise(p, 1e6) == pytest.approx(expected, rel=1e-9)
    assert expected * 1e9 == pytest.approx(5.76, abs=0.01)


def test_sink_gate_term_follows_the_filter():
    filtered = parameters(nsink_low=1e-14, nsink_corner=5e3)
    open_filter = parameters(nsink_low=1e-14, nsink_corner=1e9)
    low = model.noise_terms(filtered, 1e6)["sink_gate"]
    high = model.noise_terms(open_filter, 1e6)["sink_gate"]
    assert high / low == pytest.approx(1 + (1e6 / 5e3) ** 2, rel=1e-3)


def test_agreement_is_a_magnitude_in_both_orders():
    low_by_2db = 20e-9 * 10 ** (-2 / 20)
    assert model.agreement_db(low_by_2db, 20e-9) == pytest.approx(2.0)
    assert model.agreement_db(20e-9, low_by_2db) == pytest.approx(2.0)
    assert model.agreement_db(low_by_2db, 20e-9) > 1.5
    with pytest.raises(ValueError):
        model.agreement_db(0.0, 20e-9)


# LOOP AND IMPEDANCE
def test_zvg_without_loop_is_the_open_impedance():
    assert abs(model.zvg(parameters(), 1e3)) == pytest.approx(100.0, rel=1e-6)


def nodal_amplifier(p, frequency, conductance):
    """Gain from vg to the gate by solving the three stage nodes directly."""
    s = 2j * np.pi * frequency
    c1, c2 = model.CM1_F, model.CM2_F
    matrix = np.array([
        [conductance + s * c1, 0, -s * c1],
        [-p.gm2, conductance + s * c2, -s * c2],
        [-s * c1, p.gm3 - s * c2, conductance + s * (p.c_load + c1 + c2)]])
    v1, v2, v3 = np.linalg.solve(matrix, np.array([p.gm1, p.gm_ff, 0.0]))
    return -v3


def test_feedforward_matches_the_node_equations():
    p = parameters(gm1=0.3e-3, gm2=1e-3, gm3=6e-3, gm_ff=0.4e-3, c_load=1e-12, follower=1.0)
    conductance = 1e-7
    p = replace(p, loop_dc=p.gm1 * p.gm2 * p.gm3 / conductance ** 3)
    for frequency in (3e6, 20e6, 100e6):
        assert model.amplifier(p, frequency) == pytest.approx(nodal_amplifier(p, frequency, conductance), rel=0.02)


def test_feedforward_raises_the_loop_gain_near_the_crossing():
    plain = parameters(loop_dc=1e4, gm1=0.3e-3, gm2=0.2e-3, gm3=6e-3, c_load=1e-12)
    forward = replace(plain, gm_ff=0.4e-3)
    assert abs(model.loop_gain(forward, 20e6)) > 1.05 * abs(model.loop_gain(plain, 20e6))
    assert abs(model.loop_gain(forward, 1e5)) == pytest.approx(abs(model.loop_gain(plain, 1e5)), rel=0.02)


def test_zvg_falls_with_the_loop_gain():
    p = parameters(loop_dc=1e4)
    at_1mhz = abs(model.loop_gain(p, 1e6))
    assert abs(model.zvg(p, 1e6)) == pytest.approx(100.0 / abs(1 + model.loop_gain(p, 1e6)), rel=1e-9)
    assert 10 < at_1mhz < 1e3


# DISTORTION
def test_second_harmonic_of_a_square_law_without_loop():
    # V_GS = 200 Ohm * d + 0.66 with a curvature a2: HD2 of the output current
    # is g_R * F' * a2 * (g_R A)^2 / 2 over g_R A, with F' = gm * Z_a.
    a2 = 1e5
    p = parameters(cg=[0.0, a2, 200.0, 0.66])
    amplitude = 0.5
    current = amplitude / 2000.0
    gm_za = (1 / 200.0) * 100.0
    expected = gm_za * a2 * current ** 2 / 2 / 2000.0 / current
    spectrum = np.abs(model.harmonics(p, 1e6, 2 * amplitude))
    assert spectrum[0] == pytest.approx(current, rel=1e-6)
    assert spectrum[1] / spectrum[0] == pytest.approx(expected, rel=1e-3)


def test_loop_gain_holds_the_harmonic_down():
    p = parameters(cg=[0.0, 1e5, 200.0, 0.66], loop_dc=1e4)
    weak = parameters(cg=[0.0, 1e5, 200.0, 0.66], loop_dc=1e-9)
    fin = 1e6
    ratio = abs(1 + model.loop_gain(p, 2 * fin))
    assert model.thd_db(weak, fin, 1.0) - model.thd_db(p, fin, 1.0) == pytest.approx(20 * math.log10(ratio), abs=0.05)


# TRIM YIELD
def test_nominal_part_trims_to_zero_error():
    errors = model.trim_errors(1.0, 10, seed=1, sigma=0.0)
    assert np.allclose(errors, 0.0, atol=1e-9)


def test_switch_loss_scales_with_the_trim_legs():
    # code 15 puts 15 of 80 LSB through switches
    errors = model.trim_errors(1.0, 5, seed=1, switch_loss=0.01, sigma=0.0)
    assert np.allclose(errors, 15 / 80 * 1.0, rtol=1e-6)


def test_quantisation_error_at_a_range_end():
    # ratio 0.8125 gives code 0, exactly on target
    assert model.trim_errors(0.8125, 3, seed=1, sigma=0.0) == pytest.approx([0.0] * 3, abs=1e-9)
    # a ratio half an LSB off lands 0.625 % from target at most
    errors = model.trim_errors(1.0 + 0.5 / 80, 3, seed=1, sigma=0.0)
    assert 0.5 < errors[0] < 0.7


def test_yield_counts_the_limit_inclusive():
    assert model.trim_yield([0.2, 1.0, 1.2, 0.9]) == pytest.approx(0.75)


def test_unit_sigma_from_the_model_card():
    assert 0.002 < model.UNIT_SIGMA < 0.004


# FIT
def test_flicker_fit_recovers_a_known_spectrum():
    frequency = np.logspace(3, 8, 51)
    density = np.sqrt(4e-22 + 1e-16 / frequency)
    thermal, flicker = model._flicker_fit(frequency, density)
    assert thermal == pytest.approx(4e-22, rel=1e-6)
    assert flicker == pytest.approx(1e-16, rel=1e-6)


def test_low_pass_fit_recovers_the_corner():
    frequency = np.logspace(3, 8, 51)
    density = np.sqrt(1e-12 / (1 + (frequency / 5e3) ** 2) + 1e-20)
    low, corner, floor = model._low_pass_fit(frequency, density)
    assert corner == pytest.approx(5e3, rel=1e-3)
    assert low == pytest.approx(1e-12, rel=1e-3)


def test_fit_refuses_a_garbled_sweep():
    runs = model.BlockRuns(celsius=27, code=15, unit_ratio=1.0, sweep=np.full((6, 10), np.nan),
                           loop=np.ones((3, 10)), z_open=np.ones((3, 10)), amplifier_noise=np.ones((2, 10)),
                           nsink_noise=np.ones((2, 10)), finger={}, finger_channel_noise=np.ones((2, 10)))
    with pytest.raises(model.FitError):
        model.fit(runs)
