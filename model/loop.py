# ------------------------------------------------------------------------------
# loop.py   linear loop, bandwidth and phase margin
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from math import degrees, exp, log10, pi, sqrt

import numpy as np
from scipy import linalg, optimize

from model.checks import ModelError, number


@dataclass(frozen=True)
class Loop:
    ip:       float             # pump current, A
    kvco:     float             # oscillator gain, Hz/V
    r_zero:   float             # ohm
    c_int:    float             # F
    c_ripple: float             # F, zero allowed
    n_ratio:  float
    f_ref:    float = 250e6     # Hz

    def __post_init__(self):
        for name in ("ip", "kvco", "r_zero", "c_int", "n_ratio", "f_ref"):
            number(name, getattr(self, name), positive=True)
        number("c_ripple", self.c_ripple, minimum=0.0)

    @property
    def c_total(self):
        return self.c_int + self.c_ripple

    @property
    def tau_zero(self):
        return self.r_zero * self.c_int

    @property
    def tau_pole(self):
        return self.r_zero * self.c_int * self.c_ripple / self.c_total

    @property
    def period(self):
        return 1.0 / self.f_ref

    @property
    def gain(self):
        # G(s)/N = gain (1 + s tau_zero) / (s^2 (1 + s tau_pole))
        return self.ip * self.kvco / (self.n_ratio * self.c_total)


def sampling_delay(loop):
    return loop.period / 2


# ------------------------------------------------------------------------------
# Transfer functions
# ------------------------------------------------------------------------------

def filter_impedance(s, loop):
    s = np.asarray(s, dtype=complex)
    return (1 + s * loop.tau_zero) / (s * loop.c_total * (1 + s * loop.tau_pole))


def open_loop(s, loop):
    s = np.asarray(s, dtype=complex)
    kd = loop.ip / (2 * pi)
    return kd * filter_impedance(s, loop) * 2 * pi * loop.kvco / s


def loop_gain(s, loop, delay=0.0):
    s = np.asarray(s, dtype=complex)
    return open_loop(s, loop) / loop.n_ratio * np.exp(-s * delay)


def closed_loop(s, loop):
    g = open_loop(s, loop)
    return g / (1 + g / loop.n_ratio)


def error_transfer(s, loop):
    return 1 / (1 + loop_gain(s, loop))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def crossover(loop):
    def excess(log_f):
        return log10(abs(complex(loop_gain(2j * pi * 10 ** log_f, loop))))

    low, high = log10(loop.f_ref) - 9, log10(loop.f_ref) + 3
    if excess(low) <= 0 or excess(high) >= 0:
        raise ModelError("loop gain does not cross unity between "
                         f"{10 ** low:g} and {10 ** high:g} Hz")
    return 10 ** optimize.brentq(excess, low, high, xtol=1e-12)


def phase_margin(loop, delay=None):
    if delay is None:
        delay = sampling_delay(loop)
    s_c = 2j * pi * crossover(loop)
    return degrees(np.angle(-loop_gain(s_c, loop, delay)))


def bandwidth(loop):
    # H/N starts at 1 and may peak, so the -3 dB point is the first fall
    # below 1/sqrt(2) on a rising frequency grid.
    def excess(f):
        return abs(complex(closed_loop(2j * pi * f, loop))) / loop.n_ratio - 1 / sqrt(2)

    grid = np.logspace(log10(loop.f_ref) - 9, log10(loop.f_ref) + 3, 2401)
    levels = np.abs(closed_loop(2j * pi * grid, loop)) / loop.n_ratio - 1 / sqrt(2)
    below = np.nonzero(levels < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("closed loop has no -3 dB point on the grid")
    index = below[0]
    return optimize.brentq(excess, grid[index - 1], grid[index], xtol=1e-9 * grid[index])


# ------------------------------------------------------------------------------
# Phase-step response
# ------------------------------------------------------------------------------

def error_step_response(loop, times, step=1.0, delay=0.0):
    """fb minus ref after the reference moves late by step at time zero.

    A delay enters as a first-order Pade term. The pump's charge reaches
    the filter at the start of each cycle, which cancels most of the
    sampling delay, so the continuous response is closest with none.
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(times < 0):
        raise ModelError("times must be finite, one-dimensional and not negative")

    integrators = np.polymul([1.0, 0.0, 0.0], [loop.tau_pole, 1.0])
    pade_poles  = [delay / 2, 1.0]
    pade_zeros  = [-delay / 2, 1.0]
    numerator   = np.polymul(integrators, pade_poles)
    denominator = np.polyadd(numerator,
                             loop.gain * np.polymul([loop.tau_zero, 1.0], pade_zeros))
    error = step_response(numerator, denominator, times)
    if not np.all(np.isfinite(error)):
        raise ModelError("step response is not finite")
    return -step * error



def step_response(numerator, denominator, times):
    """Unit step response of a proper rational transfer function."""
    denominator = np.trim_zeros(np.asarray(denominator, dtype=float), "f")
    numerator = np.asarray(numerator, dtype=float)
    order = denominator.size - 1
    if order < 1 or numerator.size > denominator.size:
        raise ModelError("transfer function must be proper and of order one or more")
    numerator = np.r_[np.zeros(denominator.size - numerator.size), numerator] / denominator[0]
    denominator = denominator / denominator[0]

    # controllable canonical form, unit step through an augmented exponential
    direct = numerator[0]
    output = numerator[1:] - direct * denominator[1:]
    augmented = np.zeros((order + 1, order + 1))
    augmented[0, :order] = -denominator[1:]
    augmented[1:order, :order - 1] += np.eye(order - 1)
    augmented[0, order] = 1.0
    return np.array([output @ linalg.expm(augmented * time)[:order, order] + direct
                     for time in times])


def sampled_step_response(loop, step, cycles):
    """fb minus ref at each ref edge after every ref edge moves late by step.

    The pump's charge ip e reaches the filter as an impulse at each ref
    edge, which holds while the pulses are short against the period.
    """
    if loop.c_ripple <= 0:
        raise ModelError("the sampled response needs a ripple capacitor")
    decay = exp(-loop.period / loop.tau_pole)
    charge = 0.0        # net charge into the filter
    across = 0.0        # vctrl minus the c_int voltage
    error = -step
    errors = []
    for _ in range(cycles):
        errors.append(error)
        charge += loop.ip * error
        across += loop.ip * error / loop.c_ripple
        area_across = across * loop.tau_pole * (1 - decay)
        area_vctrl = (charge * loop.period - loop.c_ripple * area_across) / loop.c_total + area_across
        across *= decay
        error -= loop.kvco * area_vctrl / (loop.n_ratio * loop.f_ref)
    return np.array(errors)
