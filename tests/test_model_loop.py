# ------------------------------------------------------------------------------
# test_model_loop.py   known answers of the linear loop
# ------------------------------------------------------------------------------

from math import atan, degrees, nan, pi, sqrt

import numpy as np
import pytest

from model.checks import ModelError
from model.loop import (Loop, bandwidth, closed_loop, crossover, error_step_response,
                        loop_gain, open_loop, phase_margin, sampled_step_response,
                        step_response)

# first transistor loop at 5 GHz
NOMINAL = dict(ip=10e-6, kvco=9.7e9, r_zero=9e3, c_int=10e-12, c_ripple=0.5e-12, n_ratio=20)


def second_order(**changes):
    return Loop(**{**NOMINAL, "c_ripple": 0.0, **changes})


def closed_form(loop):
    omega_n = sqrt(loop.ip * loop.kvco / (loop.n_ratio * loop.c_int))
    zeta = omega_n * loop.r_zero * loop.c_int / 2
    a = 1 + 2 * zeta ** 2
    omega_3db = omega_n * sqrt(a + sqrt(a ** 2 + 1))
    gain, tau = omega_n ** 2, loop.r_zero * loop.c_int
    omega_c = sqrt((gain ** 2 * tau ** 2 + sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2)
    return omega_3db / (2 * pi), omega_c / (2 * pi), degrees(atan(omega_c * tau))


# ------------------------------------------------------------------------------
# Second-order loop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [{}, {"ip": 20e-6}, {"ip": 5e-6}, {"r_zero": 4.5e3},
                                     {"n_ratio": 10}])
def test_second_order_closed_form(changes):
    loop = second_order(**changes)
    f_3db, f_c, margin = closed_form(loop)
    assert bandwidth(loop) == pytest.approx(f_3db, rel=1e-6)
    assert crossover(loop) == pytest.approx(f_c, rel=1e-6)
    assert phase_margin(loop, delay=0.0) == pytest.approx(margin, abs=1e-6)


def test_sampling_delay_takes_exactly_omega_c_half_period():
    for loop in (second_order(), Loop(**NOMINAL)):
        omega_c = 2 * pi * crossover(loop)
        loss = degrees(omega_c * loop.period / 2)
        assert phase_margin(loop, delay=0.0) - phase_margin(loop) == pytest.approx(loss, abs=1e-9)
        assert phase_margin(loop) < phase_margin(loop, delay=0.0)


def test_ripple_pole_costs_its_phase():
    loop = Loop(**NOMINAL)
    omega_c = 2 * pi * crossover(loop)
    assert abs(complex(loop_gain(1j * omega_c, loop))) == pytest.approx(1.0, rel=1e-9)
    expected = degrees(atan(omega_c * loop.tau_zero) - atan(omega_c * loop.tau_pole))
    assert phase_margin(loop, delay=0.0) == pytest.approx(expected, abs=1e-9)
    # first-cut loop of the plan: about 7 MHz and 60 degrees after the delay
    assert 6e6 < crossover(loop) < 8e6
    assert 55 < phase_margin(loop) < 65


def test_gain_doubles_with_pump_current():
    s = 2j * pi * np.array([1e5, 1e6, 1e7])
    ratio = open_loop(s, Loop(**{**NOMINAL, "ip": 20e-6})) / open_loop(s, Loop(**NOMINAL))
    assert np.allclose(ratio, 2.0)


def test_closed_loop_tends_to_n_inside_and_g_outside():
    loop = Loop(**NOMINAL)
    assert abs(complex(closed_loop(2j * pi * 1e3, loop))) == pytest.approx(20, rel=1e-3)
    far = 2j * pi * 2e9
    assert abs(complex(closed_loop(far, loop))) == pytest.approx(
        abs(complex(open_loop(far, loop))), rel=1e-3)


# ------------------------------------------------------------------------------
# Step responses
# ------------------------------------------------------------------------------

def test_step_response_known_answers():
    times = np.linspace(0, 5, 11)
    assert np.allclose(step_response([1], [1, 1], times), 1 - np.exp(-times), atol=1e-12)
    assert np.allclose(step_response([1, 0], [2, 2], times), 0.5 * np.exp(-times), atol=1e-12)
    # critically damped, a repeated pole
    assert np.allclose(step_response([1], [1, 2, 1], times),
                       1 - (1 + times) * np.exp(-times), atol=1e-12)
    with pytest.raises(ModelError):
        step_response([1, 0, 0], [1, 1], times)


def test_continuous_step_approaches_sampled_at_low_bandwidth():
    loop = Loop(**{**NOMINAL, "ip": 2.5e-6})
    step = 10e-12
    sampled = sampled_step_response(loop, step, 400)
    continuous = error_step_response(loop, np.arange(400) * loop.period, step)
    assert sampled[0] == -step
    assert np.max(np.abs(sampled - continuous)) < 0.04 * step
    assert abs(sampled[-1]) < 1e-3 * step


def test_step_response_sign_and_final_value():
    loop = Loop(**NOMINAL)
    errors = error_step_response(loop, np.arange(300) * loop.period, 100e-12)
    assert errors[0] == pytest.approx(-100e-12)
    assert abs(errors[-1]) < 1e-14
    # type-2 loop overshoots past zero
    assert np.max(errors) > 1e-12


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [{"ip": nan}, {"ip": -10e-6}, {"kvco": 0.0},
                                     {"c_ripple": -1e-12}, {"r_zero": "nine"},
                                     {"n_ratio": float("inf")}])
def test_garbled_loop_raises(changes):
    with pytest.raises(ModelError):
        Loop(**{**NOMINAL, **changes})


def test_negative_times_raise():
    with pytest.raises(ModelError):
        error_step_response(Loop(**NOMINAL), [-1e-9, 0.0], 1e-12)
