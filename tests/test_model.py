import math

import numpy as np
import pytest

from pump import model
from pump.model import ModelError

U = 1e-6
F = 1e-15


def textbook_impedance(frequency, c1=700e-12, r=5e3, c2=50e-12):
    s = 2j * math.pi * frequency
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


# loop filter and spur

def test_filter_impedance_at_the_reference_is_the_architectures_194_ohm():
    assert abs(model.loop_filter_impedance(model.FREF)) == pytest.approx(194, abs=1)


@pytest.mark.parametrize("frequency", [1e3, 45.5e3, 157e3, 682e3, 16.368e6])
def test_filter_impedance_matches_the_textbook_form(frequency):
    assert model.loop_filter_impedance(frequency) == pytest.approx(textbook_impedance(frequency), rel=1e-9)


def test_filter_impedance_is_capacitive_far_below_the_zero():
    impedance = model.loop_filter_impedance(100.0)
    assert abs(impedance) == pytest.approx(1 / (2 * math.pi * 100.0 * 750e-12), rel=1e-3)
    assert math.degrees(math.atan2(impedance.imag, impedance.real)) == pytest.approx(-90, abs=0.5)


@pytest.mark.parametrize("charge, expected", [(30 * F, -70.7), (15 * F, -76.7), (-30 * F, -70.7)])
def test_spur_of_a_known_charge_in_the_architectures_filter(charge, expected):
    impedance = model.loop_filter_impedance(model.FREF)
    assert model.spur_dbc(charge, impedance) == pytest.approx(expected, abs=0.2)


def test_spur_scales_with_charge_impedance_and_gain():
    base = model.spur_dbc(10 * F, 194.0)
    assert model.spur_dbc(20 * F, 194.0) - base == pytest.approx(6.02, abs=0.01)
    assert model.spur_dbc(10 * F, 388.0) - base == pytest.approx(6.02, abs=0.01)
    assert model.spur_dbc(10 * F, 194.0, kvco=25e6) - base == pytest.approx(-6.02, abs=0.01)


def test_spur_of_no_charge_fails():
    with pytest.raises(ModelError):
        model.spur_dbc(0.0, 194.0)


# phase noise

def test_phase_noise_of_a_known_current_noise():
    # 2 pi 96 x 22.9 pA / 400 uA = 34.53 urad/rtHz, single-sided 10 log10(x^2 / 2)
    assert model.pll_phase_noise_dbc_hz(22.9e-12, 400e-6, 96) == pytest.approx(-92.25, abs=0.02)


def test_phase_noise_scales_with_noise_current_and_divider():
    base = model.pll_phase_noise_dbc_hz(20e-12, 400e-6, 96)
    assert model.pll_phase_noise_dbc_hz(40e-12, 400e-6, 96) - base == pytest.approx(6.02, abs=0.01)
    assert model.pll_phase_noise_dbc_hz(20e-12, 800e-6, 96) - base == pytest.approx(-6.02, abs=0.01)
    assert model.pll_phase_noise_dbc_hz(20e-12, 400e-6, 192) - base == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("noise, icp", [(0.0, 400e-6), (-1e-12, 400e-6), (20e-12, 0.0)])
def test_phase_noise_refuses_nonpositive_inputs(noise, icp):
    with pytest.raises(ModelError):
        model.pll_phase_noise_dbc_hz(noise, icp)


# fits on synthetic data

def test_master_fit_recovers_a_line():
    codes = [1, 4, 7]
    fit = model.MasterFit.fit(codes, [12.5 * U * c + 0.2 * U for c in codes])
    assert fit.slope == pytest.approx(12.5 * U)
    assert fit.offset == pytest.approx(0.2 * U, abs=1e-12)
    assert fit(4) == pytest.approx(50.2 * U)
    assert fit.residual == pytest.approx(0, abs=1e-9)


def test_master_fit_reports_the_worst_residual():
    fit = model.MasterFit.fit([1, 2, 3, 4], [10 * U, 20 * U, 30 * U, 41 * U])
    line = fit.slope * np.array([1, 2, 3, 4]) + fit.offset
    expected = np.max(np.abs(line - np.array([10, 20, 30, 41]) * U) / (np.array([10, 20, 30, 41]) * U))
    assert fit.residual == pytest.approx(expected)


@pytest.mark.parametrize("codes, currents", [([4], [50 * U]), ([1, 4], [12 * U, 0.0]), ([1, 4], [12 * U, math.nan])])
def test_master_fit_refuses_bad_data(codes, currents):
    with pytest.raises(ModelError):
        model.MasterFit.fit(codes, currents)


def test_ratio_curve_passes_its_points_and_is_linear_between():
    curve = model.RatioCurve.fit([0.6, 1.5, 2.4], [7.9, 8.0, 8.3])
    assert curve(0.6) == pytest.approx(7.9)
    assert curve(2.4) == pytest.approx(8.3)
    assert curve(1.05) == pytest.approx(7.95)
    assert curve(1.95) == pytest.approx(8.15)


def test_ratio_curve_is_held_flat_just_past_its_ends_and_refuses_more():
    curve = model.RatioCurve.fit(np.linspace(0.6, 2.4, 10), np.linspace(7.9, 8.1, 10))
    assert curve(2.41) == pytest.approx(8.1)
    assert curve(0.59) == pytest.approx(7.9)
    with pytest.raises(ModelError, match="outside"):
        curve(2.5)
    with pytest.raises(ModelError, match="outside"):
        curve(0.5)


@pytest.mark.parametrize("vctrl, ratio", [
    ([1.5], [8.0]), ([0.6, 2.4, 1.5], [8.0, 8.0, 8.0]), ([0.6, 0.6], [8.0, 8.0]), ([0.6, 2.4], [8.0, -8.0]),
    ([0.6, 2.4], [8.0]),
])
def test_ratio_curve_refuses_bad_sweeps(vctrl, ratio):
    with pytest.raises(ModelError):
        model.RatioCurve.fit(vctrl, ratio)


def test_noise_fit_recovers_white_and_flicker():
    frequencies = np.array([25e3, 50e3, 100e3, 200e3, 400e3])
    density = 36e-24 + 4e-18 / frequencies
    fit = model.NoiseFit.fit(frequencies, density)
    assert fit.white == pytest.approx(36e-24, rel=1e-6)
    assert fit.flicker == pytest.approx(4e-18, rel=1e-6)
    assert fit(100e3) == pytest.approx(76e-24, rel=1e-6)


def test_noise_fit_recovers_a_filtered_line():
    frequencies = np.array([25e3, 50e3, 100e3, 200e3, 400e3])
    corner = 13e3
    density = (1e-20 + 2e-16 / frequencies) / (1 + (frequencies / corner) ** 2)
    fit = model.NoiseFit.fit(frequencies, density, corner)
    assert fit.white == pytest.approx(1e-20, rel=1e-6)
    assert fit.flicker == pytest.approx(2e-16, rel=1e-6)
    assert fit(100e3) == pytest.approx((1e-20 + 2e-21) / (1 + (100 / 13) ** 2), rel=1e-6)


@pytest.mark.parametrize("white, flicker", [(50e-24, 0.0), (0.0, 3e-18)])
def test_noise_fit_keeps_both_parts_nonnegative(white, flicker):
    frequencies = np.array([25e3, 50e3, 100e3, 200e3, 400e3])
    density = (white + flicker / frequencies) * (1 + 0.01 * np.array([1, -1, 1, -1, 1]))
    fit = model.NoiseFit.fit(frequencies, density)
    assert fit.white >= 0 and fit.flicker >= 0
    assert fit(100e3) == pytest.approx(white + flicker / 100e3, rel=0.02)


@pytest.mark.parametrize("density", [[1e-22, 0.0, 1e-22], [1e-22, -1e-22, 1e-22], [1e-22, math.nan, 1e-22]])
def test_noise_fit_refuses_bad_densities(density):
    with pytest.raises(ModelError):
        model.NoiseFit.fit([25e3, 50e3, 100e3], density)


def test_total_noise_adds_power():
    fits = {"a": model.NoiseFit(9e-24, 0.0), "b": model.NoiseFit(16e-24, 0.0)}
    assert model.total_noise(fits, 100e3) == pytest.approx(5e-12)


# pump currents and trim

def pump(up_gain=1.0, dn_gain=1.0, tilt=0.0):
    vctrl = np.linspace(0.6, 2.4, 37)
    masters = model.MasterFit.fit([1, 4, 7], [12.5 * U, 50 * U, 87.5 * U])
    return model.Pump(masters, masters,
                      model.RatioCurve.fit(vctrl, 8 * up_gain * (1 + tilt * (vctrl - 1.5))),
                      model.RatioCurve.fit(vctrl, 8 * dn_gain * np.ones_like(vctrl)))


def test_up_current_follows_master_ratio_and_trim_units():
    die = pump(tilt=0.01)
    assert die.up(1.5) == pytest.approx(400 * U)
    assert die.up(2.4) == pytest.approx(400 * U * 1.009)
    assert die.up(1.5, code=0) == pytest.approx(400 * U * 56 / 64)
    assert die.up(1.5, code=15) == pytest.approx(400 * U * 71 / 64)
    assert die.up(1.5, range_code=7) == pytest.approx(700 * U)
    assert die.dn(0.6, range_code=1) == pytest.approx(100 * U)


@pytest.mark.parametrize("code", [-1, 16, 7.5])
def test_up_fraction_refuses_a_code_outside_the_dac(code):
    with pytest.raises(ModelError):
        model.up_fraction(code)


@pytest.mark.parametrize("up_gain, dn_gain, code", [
    (1.00, 1.00, 8), (0.97, 1.00, 10), (1.03, 1.00, 6), (1.10, 1.00, 2), (0.88, 1.00, 15), (1.14, 1.00, 0),
])
def test_model_trims_by_the_testers_rule(up_gain, dn_gain, code):
    assert pump(up_gain, dn_gain).trim_code() == code


# charge per cycle

def test_charge_terms_of_the_architectures_budget():
    # 2 % of 400 uA over 0.6 ns, 2 x 0.3 pF x (2 mV + 8 uA / 1.5 mS), 10 ps of skew
    terms = model.charge_at_zero(iup=404 * U, idn=396 * U, width=0.6e-9, skew=10e-12, c_up=0.3e-12, c_dn=0.3e-12,
                                 offset=2e-3, gm=1.5e-3, injection=2 * F)
    assert terms.mismatch == pytest.approx(4.8 * F)
    assert terms.steering == pytest.approx(4.4 * F)
    assert terms.skew == pytest.approx(4.0 * F)
    assert terms.injection == pytest.approx(2.0 * F)
    assert terms.total == pytest.approx(15.2 * F)


def test_charge_terms_change_sign_with_their_causes():
    terms = model.charge_at_zero(iup=396 * U, idn=404 * U, width=0.6e-9, skew=-10e-12, c_up=0.3e-12, c_dn=0.1e-12,
                                 offset=0.0, gm=2e-3)
    assert terms.mismatch == pytest.approx(-4.8 * F)
    assert terms.steering == pytest.approx(0.4e-12 * -4e-3)
    assert terms.skew == pytest.approx(-4.0 * F)


def test_dump_step_needs_a_positive_gm():
    assert model.dump_step(1e-3, 3e-6, 1.5e-3) == pytest.approx(3e-3)
    with pytest.raises(ModelError):
        model.dump_step(1e-3, 3e-6, 0.0)


def test_charge_against_offset_takes_the_leading_current_and_the_lagging_node():
    # lead: UP current, DN node lags; lag: DN current, UP node lags
    lead = model.charge_against_offset(1e-9, 1 * F, iup=410 * U, idn=390 * U, c_up=0.2e-12, c_dn=0.5e-12, c_vx=10e-12)
    lag = model.charge_against_offset(-1e-9, 1 * F, iup=410 * U, idn=390 * U, c_up=0.2e-12, c_dn=0.5e-12, c_vx=10e-12)
    assert lead == pytest.approx(1 * F + 410 * U * 1e-9 * (1 - 0.5 / 10.5))
    assert lag == pytest.approx(1 * F - 390 * U * 1e-9 * (1 - 0.2 / 10.2))


@pytest.mark.parametrize("c_up, c_dn, worst", [(0.2e-12, 0.5e-12, 0.5 / 10.5), (0.5e-12, 0.2e-12, 0.5 / 10.5)])
def test_linearity_error_is_the_worse_lagging_node_in_either_order(c_up, c_dn, worst):
    error = model.linearity_error_pct([50e-12, -50e-12, 2e-9, -2e-9], 400 * U, 400 * U, c_up, c_dn, 10e-12)
    assert error == pytest.approx(worst * 100)


def test_linearity_refuses_a_zero_offset():
    with pytest.raises(ModelError):
        model.linearity_error_pct([0.0], 400 * U, 400 * U, 0.3e-12, 0.3e-12, 10e-12)


# agreement with the transistors

@pytest.mark.parametrize("model_up, model_dn, where", [(404 * U, 398 * U, "up"), (398 * U, 404 * U, "dn")])
def test_worst_error_in_either_order(model_up, model_dn, where):
    error, point = model.worst_error_pct({"up": model_up, "dn": model_dn}, {"up": 400 * U, "dn": 400 * U})
    assert error == pytest.approx(1.0)
    assert point == where


def test_worst_error_divides_by_the_transistor_reading():
    error, _ = model.worst_error_pct({"up": 440 * U}, {"up": 400 * U})
    assert error == pytest.approx(10.0)


@pytest.mark.parametrize("predicted, measured", [
    ({"up": 400 * U}, {"up": 400 * U, "dn": 400 * U}),
    ({"up": 400 * U, "dn": 400 * U}, {"up": 400 * U}),
    ({"up": 400 * U}, {"up": 0.0}),
    ({"up": math.nan}, {"up": 400 * U}),
    ({}, {}),
])
def test_worst_error_refuses_missing_or_unusable_points(predicted, measured):
    with pytest.raises(ModelError):
        model.worst_error_pct(predicted, measured)
