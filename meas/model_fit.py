# ============================================================================
# model_fit.py  Fits of the channel model's parameters to block waveforms
# ============================================================================
"""Readers and fits that turn block simulations into model parameters."""

import math
import re

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class FitError(ValueError):
    """A waveform or log that can't give the figure asked for."""


# ---------------------------------------------------------------- readers
def read_figures(text):
    """Every "name = number" line of an ngspice log, the last value of each."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return figures


def figure(figures, name):
    """One figure of a log, which must be there and finite."""
    if name not in figures or not math.isfinite(figures[name]):
        raise FitError(f"figure {name} missing or not finite")
    return figures[name]


def read_waves(path, count):
    """Time and count vectors written by ngspice's wrdata after linearize."""
    if not path.read_text().strip():
        raise FitError(f"{path}: empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise FitError(f"{path}: {problem}") from problem
    if data.shape[0] < 10 or data.shape[1] != 2 * count or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: expected {2 * count} finite columns")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise FitError(f"{path}: time is not increasing")
    return time, [data[:, 2 * k + 1] for k in range(count)]


# ---------------------------------------------------------------- waveform figures
def value_at(time, wave, instant):
    """Wave at an instant inside the record."""
    if not time[0] <= instant <= time[-1]:
        raise FitError(f"{instant:g} s is outside the record")
    return float(np.interp(instant, time, wave))


def slope(time, wave, start, stop):
    """Least-squares slope of a wave between two instants, in V/s."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 5:
        raise FitError(f"too few points from {start:g} to {stop:g} s")
    return float(np.polyfit(time[inside], wave[inside], 1)[0])


def cds_current(c_f, v_i, v_f, interval, gain=1.0):
    """CDS current of a frame, C_F (V_f - V_i) / (G dt), in A."""
    return c_f * (v_f - v_i) / (gain * interval)


def ramp_lag(time, v_in, v_out, instant, span=1e-6):
    """Delay of a first-order lag on a ramp, (in - out) / d(out)/dt, in s."""
    rate = slope(time, v_out, instant - span, instant + span)
    if abs(rate) < 1.0:
        raise FitError(f"no ramp at the output ({rate:g} V/s)")
    return (value_at(time, v_in, instant) - value_at(time, v_out, instant)) / rate


# ---------------------------------------------------------------- loop settling
def loop_response(elapsed, tau):
    """Charge on C_F over the step current after a current step into a
    first-order loop: t - tau (1 - exp(-t/tau)), zero before the step."""
    elapsed = np.maximum(elapsed, 0.0)
    return elapsed - tau * (1.0 - np.exp(-elapsed / tau))


def fit_loop(time, delta, t_step, current, c_f, stop, taus=None):
    """Integrator gain and loop time constant from the change of vint that a
    current step makes, with the frame before subtracted. The model is
    delta = offset - gain current response(t - t_step, tau) / c_f, and tau is
    chosen on a grid, with offset and gain by least squares."""
    if taus is None:
        taus = np.geomspace(0.1e-6, 20e-6, 800)
    inside = (time >= t_step - 2e-6) & (time <= stop)
    if inside.sum() < 20:
        raise FitError("too few points for the loop fit")
    t, d = time[inside], delta[inside]
    best = None
    for tau in taus:
        basis = np.column_stack([np.ones_like(t), -current * loop_response(t - t_step, tau) / c_f])
        coefficients, *_ = np.linalg.lstsq(basis, d, rcond=None)
        residual = float(np.sum((basis @ coefficients - d) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(coefficients[1]), float(tau))
    if best[2] in (taus[0], taus[-1]):
        raise FitError(f"loop time constant {best[2]:g} s at the end of the grid")
    return best[1], best[2]
