# ============================================================================
# test_model_fit.py  Fits of the model's parameters on known waveforms
# ============================================================================

import numpy as np
import pytest

from meas.model_fit import (FitError, cds_current, figure, fit_loop, loop_response,
                            ramp_lag, read_figures, read_waves, slope)

C_F = 100e-15


# ---------------------------------------------------------------- synthetic waveforms
def loop_step(gain, tau, current=150e-12, t_step=20e-6):
    time = np.arange(0, 60e-6, 20e-9)
    delta = 1e-3 - gain * current * loop_response(time - t_step, tau) / C_F
    return time, delta


def first_order(tau, rate=2e4, start=1e-6):
    """A ramp starting at `start` through a first-order lag of tau."""
    time = np.arange(0, 20e-6, 10e-9)
    elapsed = np.maximum(time - start, 0)
    v_in = rate * elapsed
    v_out = rate * (elapsed - tau * (1 - np.exp(-elapsed / tau)))
    return time, v_in, v_out


# ---------------------------------------------------------------- loop fit
@pytest.mark.parametrize("gain, tau", [(0.99, 3.5e-6), (0.95, 1.8e-6), (1.02, 7e-6)])
def test_loop_fit_finds_gain_and_tau(gain, tau):
    time, delta = loop_step(gain, tau)
    fitted_gain, fitted_tau = fit_loop(time, delta, 20e-6, 150e-12, C_F, 58e-6)
    assert fitted_gain == pytest.approx(gain, rel=1e-3)
    assert fitted_tau == pytest.approx(tau, rel=1e-2)


def test_loop_fit_tells_taus_apart():
    time, delta = loop_step(0.99, 2e-6)
    _, fitted_tau = fit_loop(time, delta, 20e-6, 150e-12, C_F, 58e-6)
    assert fitted_tau < 3e-6


def test_loop_fit_keeps_the_sign():
    time, delta = loop_step(0.99, 3e-6)
    fitted_gain, _ = fit_loop(time, -delta, 20e-6, 150e-12, C_F, 58e-6)
    assert fitted_gain == pytest.approx(-0.99, rel=1e-3)


def test_loop_fit_rejects_a_short_record():
    time, delta = loop_step(0.99, 3e-6)
    with pytest.raises(FitError):
        fit_loop(time[:500], delta[:500], 20e-6, 150e-12, C_F, 58e-6)


def test_loop_fit_rejects_tau_at_the_grid_end():
    time, delta = loop_step(0.99, 60e-6)
    with pytest.raises(FitError):
        fit_loop(time, delta, 20e-6, 150e-12, C_F, 58e-6)


# ---------------------------------------------------------------- frame figures
def test_cds_current_and_its_sign():
    assert cds_current(C_F, 1.0, 1.078, 39e-6) == pytest.approx(200e-12)
    assert cds_current(C_F, 1.078, 1.0, 39e-6) == pytest.approx(-200e-12)
    assert cds_current(C_F, 1.0, 1.078, 39e-6, gain=5) == pytest.approx(40e-12)


def test_slope_of_a_ramp():
    time = np.linspace(0, 10e-6, 501)
    assert slope(time, 0.3 - 2e3 * time, 1e-6, 9e-6) == pytest.approx(-2e3)


def test_ramp_lag_is_the_time_constant():
    for tau in (0.25e-6, 0.5e-6):
        time, v_in, v_out = first_order(tau)
        assert ramp_lag(time, v_in, v_out, 15e-6) == pytest.approx(tau, rel=1e-3)


def test_ramp_lag_needs_a_ramp():
    time = np.linspace(0, 20e-6, 1001)
    with pytest.raises(FitError):
        ramp_lag(time, np.ones_like(time), np.ones_like(time), 10e-6)


# ---------------------------------------------------------------- readers
def test_figures_of_a_log():
    text = "c_unit = 1.0E-13\nleak_vi             =  2.893474e-01\nNote: done\nbad = x\n"
    figures = read_figures(text)
    assert figure(figures, "c_unit") == pytest.approx(1e-13)
    assert figure(figures, "leak_vi") == pytest.approx(0.2893474)
    with pytest.raises(FitError):
        figure(figures, "bad")
    with pytest.raises(FitError):
        figure(figures, "leak_vf")


def test_waves_read_back(tmp_path):
    time = np.arange(20) * 1e-6
    columns = np.column_stack([time, time * 2, time, time * 3])
    path = tmp_path / "waves.txt"
    np.savetxt(path, columns)
    read_time, (first, second) = read_waves(path, 2)
    assert np.allclose(first, 2 * read_time) and np.allclose(second, 3 * read_time)


@pytest.mark.parametrize("text", ["", "1 2 3\n" * 20, "nan 1 0 1\n" * 20,
                                  "".join(f"{k % 3} 1 {k} 1\n" for k in range(20))])
def test_waves_garbled_or_short_fail(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises((FitError, ValueError)):
        read_waves(path, 2)
