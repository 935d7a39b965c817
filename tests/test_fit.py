import numpy as np
import pytest

from rajo import fit

F = np.logspace(0, np.log10(3e9), 1500)


TRUE = {"a0": 7.8e3, "fp1": 3.6e3, "fp2": 7.4e7, "fp3": 1.7e8, "fz": 3.1e7, "fzf": -3.2e8}


def test_open_loop_recovers_poles_and_zeros():
    got = fit.fit_open_loop(F, fit.response(F, **TRUE))
    for key, value in TRUE.items():
        assert got[key] == pytest.approx(value, rel=1e-2), key


def test_open_loop_right_half_plane_zero():
    # nulling resistor shorted: the zero of the Miller capacitor moves into the right half plane
    shorted = dict(TRUE, fp2=6.1e7, fp3=2.6e8, fz=-6.6e7, fzf=-5.6e8)
    got = fit.fit_open_loop(F, fit.response(F, **shorted))
    for key, value in shorted.items():
        assert got[key] == pytest.approx(value, rel=1e-2), key


def test_open_loop_fits_near_the_crossover():
    # a pole that the model leaves out must not spoil the band where the gain of -2 loop crosses unity
    a = fit.response(F, **TRUE)/(1 + 1j*F/2e9)
    got = fit.fit_open_loop(F, a)
    fu = fit.first_crossing(F, np.abs(a), 1.0)
    band = (F > fu/20) & (F < fu/2)
    error = np.log(fit.response(F[band], **got)/a[band])
    assert np.max(np.abs(error.real))*20/np.log(10) < 0.05
    assert np.max(np.abs(np.degrees(error.imag))) < 0.3
    assert got["a0"] == pytest.approx(7.8e3, rel=1e-3)


def test_open_loop_without_crossover_fails():
    with pytest.raises(ValueError):
        fit.fit_open_loop(F, np.full(F.size, 10.0 + 0j))


def test_input_capacitance():
    y = 2j*np.pi*F*0.25e-12 + 1e-9
    assert fit.fit_input_capacitance(F, y) == pytest.approx(0.25e-12, rel=1e-6)


def test_static_polynomial():
    vod = np.linspace(-0.5, 0.5, 401)
    vid = 20e-6 + vod/8e3 + 3e-6*vod**2 - 9e-6*vod**3 + 7e-6*vod**5
    got = fit.fit_static(vod, vid, 8e3, 0.45)
    assert got["vos"] == pytest.approx(20e-6, rel=1e-6)
    assert got["a0_static"] == pytest.approx(8e3, rel=1e-6)
    assert got["c2"] == pytest.approx(3e-6, rel=1e-4)
    assert got["c3"] == pytest.approx(-9e-6, rel=1e-4)
    assert got["c5"] == pytest.approx(7e-6, rel=1e-3)


def test_cm_shift():
    vod = np.linspace(-0.5, 0.5, 101)
    vcm = 0.6 - 2e-3 + 0.04*vod**2
    got = fit.fit_cm_shift(vod, vcm, 1.2, 0.45)
    assert got["cm0"] == pytest.approx(-2e-3, rel=1e-6)
    assert got["cm2"] == pytest.approx(0.04, rel=1e-6)


def test_cm_loop_one_pole():
    loop = 45/(1 + 1j*F/4.4e4)
    got = fit.fit_cm_loop(F, loop)
    assert got["acm"] == pytest.approx(45, rel=1e-3)
    assert got["fcm"] == pytest.approx(4.4e4, rel=1e-2)
    assert got["fu_cm"] == pytest.approx(4.4e4*np.sqrt(45**2 - 1), rel=1e-2)


def test_cm_loop_below_one_fails():
    with pytest.raises(ValueError):
        fit.fit_cm_loop(F, 0.5/(1 + 1j*F/1e5))


def ramp(t, start, rate, frm, to):
    return np.clip(frm + rate*(t - start), min(frm, to), max(frm, to))


def test_slew_rate_both_edges():
    t = np.linspace(0, 0.25e-6, 5001)
    fall = ramp(t, 0.1e-6, -16e6, 0.2, -0.9)
    rise = ramp(t, 0.1e-6, 12e6, -0.2, 0.9)
    got = fit.slew_rate(t, fall, t, rise, start=0.1e-6)
    assert got["sr_down"] == pytest.approx(16e6, rel=1e-3)
    assert got["sr_up"] == pytest.approx(12e6, rel=1e-3)
    assert got["sr"] == pytest.approx(14e6, rel=1e-3)


def test_slew_rate_wrong_direction_fails():
    t = np.linspace(0, 0.25e-6, 5001)
    rise = ramp(t, 0.1e-6, 12e6, -0.2, 0.9)
    with pytest.raises(ValueError):
        fit.slew_rate(t, rise, t, rise, start=0.1e-6)
