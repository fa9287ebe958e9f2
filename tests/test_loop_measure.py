# ------------------------------------------------------------------------------
# test_loop_measure.py   known answers of the loop-cycle measurements
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches.measure import (MeasurementError, correction_sign, count_errors, cycle_windows,
                           drift_per_cycle, fb_delays, filter_charge, pulse_widths, spread,
                           step_response_error)

T_REF   = 4e-9
T_VCO   = 200e-12
N_RATIO = 20
PS      = 1e-12
DELAY   = 33 * PS


def clock(cycles, start=0.1e-9):
    return start + np.arange(cycles * N_RATIO + 40) * T_VCO


def divided(edges, release, counts, delay=DELAY):
    # fb on the counts[k]-th clock edge of each cycle after release
    index = int(np.searchsorted(edges, release, side="right")) - 1
    fb = []
    for count in counts:
        index += count
        fb.append(edges[index] + delay)
    return np.array(fb)


# ------------------------------------------------------------------------------
# count_errors
# ------------------------------------------------------------------------------

def test_count_errors_all_right():
    edges = clock(10)
    release = 0.25e-9
    fb = divided(edges, release, [N_RATIO] * 10)
    errors, counts = count_errors(release, fb, edges, N_RATIO, 10)
    assert errors == 0
    assert counts == [N_RATIO] * 10


def test_count_errors_finds_a_slipped_cycle():
    edges = clock(10)
    release = 0.25e-9
    fb = divided(edges, release, [20, 20, 21, 20, 19, 20, 20, 20, 20, 20])
    errors, counts = count_errors(release, fb, edges, N_RATIO, 10)
    assert errors == 2
    assert counts[2] == 21 and counts[4] == 19


def test_count_errors_counts_the_first_cycle_from_release():
    edges = clock(10)
    release = 0.25e-9
    fb = divided(edges, release, [10] + [20] * 9)
    errors, counts = count_errors(release, fb, edges, N_RATIO, 10)
    assert errors == 1
    assert counts[0] == 10


def test_count_errors_counts_missing_fb_edges():
    edges = clock(10)
    release = 0.25e-9
    fb = divided(edges, release, [N_RATIO] * 7)
    errors, _ = count_errors(release, fb, edges, N_RATIO, 10)
    assert errors == 3


def test_count_errors_ignores_fb_before_release():
    edges = clock(10)
    release = 0.25e-9
    fb = np.concatenate([[0.2e-9], divided(edges, release, [N_RATIO] * 10)])
    assert count_errors(release, fb, edges, N_RATIO, 10)[0] == 0


def test_count_errors_rejects_garbled_edges():
    edges = clock(10)
    with pytest.raises(MeasurementError):
        count_errors(0.25e-9, [1e-9, 0.5e-9], edges, N_RATIO, 10)
    with pytest.raises(MeasurementError):
        count_errors(0.25e-9, [1e-9, 5e-9], edges[::-1], N_RATIO, 10)
    with pytest.raises(MeasurementError):
        count_errors(math.nan, [1e-9, 5e-9], edges, N_RATIO, 10)


def test_cycle_windows_start_at_release():
    windows = cycle_windows(1e-9, [5e-9, 9e-9, 13e-9], 2)
    assert windows == [(1e-9, 5e-9), (5e-9, 9e-9)]


# ------------------------------------------------------------------------------
# fb delay and its spread
# ------------------------------------------------------------------------------

def test_fb_delays_known_delay():
    edges = clock(10)
    fb = divided(edges, 0.25e-9, [N_RATIO] * 10)
    assert np.allclose(fb_delays(fb, edges), DELAY, atol=1e-15)


def test_fb_delay_spread_known_answer():
    edges = clock(10)
    fb = divided(edges, 0.25e-9, [N_RATIO] * 10)
    fb = fb + np.array([0.0, 0.5, -0.5, 0, 0, 0, 0, 0, 0, 0.25]) * PS
    assert spread(fb_delays(fb, edges)) == pytest.approx(1.0 * PS, abs=1e-16)


def test_fb_delays_rejects_fb_before_the_clock():
    with pytest.raises(MeasurementError):
        fb_delays([0.05e-9, 4e-9], clock(2))


def test_spread_needs_two_values():
    with pytest.raises(MeasurementError):
        spread([1.0])
    with pytest.raises(MeasurementError):
        spread([1.0, math.nan])


# ------------------------------------------------------------------------------
# drift per cycle
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("drift", [0.3 * PS, -0.3 * PS, 20.8 * PS])
def test_drift_per_cycle_known_answer(drift):
    fb = 6e-9 + np.arange(5) * (T_REF + drift)
    assert drift_per_cycle(fb, T_REF) == pytest.approx(drift, abs=1e-17)


def test_drift_per_cycle_averages_the_wander():
    wander = np.array([0.0, 0.3, -0.3, 0.3, 0.0]) * PS
    fb = 6e-9 + np.arange(5) * T_REF + wander
    assert drift_per_cycle(fb, T_REF) == pytest.approx(0.0, abs=1e-17)


def test_drift_per_cycle_rejects_short_or_garbled_records():
    with pytest.raises(MeasurementError):
        drift_per_cycle([1e-9, 5e-9], T_REF)
    with pytest.raises(MeasurementError):
        drift_per_cycle([1e-9, 5e-9, 4e-9], T_REF)
    with pytest.raises(MeasurementError):
        drift_per_cycle([1e-9, 5e-9, 9e-9], 0.0)


# ------------------------------------------------------------------------------
# charge and correction sign
# ------------------------------------------------------------------------------

def test_filter_charge_known_answer():
    charge = filter_charge(10e-12, 0.5e-12, 0.300, 0.301, 0.300, 0.302)
    assert charge == pytest.approx(11e-15, rel=1e-9)


def test_filter_charge_sign_follows_the_voltage():
    assert filter_charge(10e-12, 0.5e-12, 0.301, 0.300, 0.301, 0.300) < 0


def test_filter_charge_rejects_garbled_values():
    with pytest.raises(MeasurementError):
        filter_charge(10e-12, 0.5e-12, math.nan, 0.3, 0.3, 0.3)
    with pytest.raises(MeasurementError):
        filter_charge(0.0, 0.5e-12, 0.3, 0.3, 0.3, 0.3)


def test_correction_sign_right_and_wrong_orders():
    assert correction_sign(40e-15, -40e-15) == (1, pytest.approx(80e-15))
    assert correction_sign(-40e-15, 40e-15) == (-1, pytest.approx(-80e-15))


def test_correction_sign_cancels_a_common_drift():
    drift = 500e-15
    assert correction_sign(drift + 20e-15, drift - 20e-15)[0] == 1
    assert correction_sign(-drift + 20e-15, -drift - 20e-15)[0] == 1


def test_correction_sign_equal_charges_are_wrong():
    assert correction_sign(1e-15, 1e-15)[0] == -1


def test_correction_sign_rejects_garbled_charges():
    with pytest.raises(MeasurementError):
        correction_sign(math.nan, 0.0)
    with pytest.raises(MeasurementError):
        correction_sign("charge", 0.0)


# ------------------------------------------------------------------------------
# pulse widths
# ------------------------------------------------------------------------------

def test_pulse_widths_known_answer():
    time = np.arange(0, 10e-9, 1e-12)
    value = np.zeros_like(time)
    for start in (1e-9, 5e-9):
        value[(time >= start) & (time < start + 35e-12)] = 0.7
    widths = pulse_widths(time, value, 0.35)
    assert np.allclose(widths, 35e-12, atol=1.5e-12)


def test_pulse_widths_drops_a_pulse_cut_by_the_window():
    time = np.arange(0, 10e-9, 1e-12)
    value = np.where((time >= 9.99e-9), 0.7, 0.0)
    assert pulse_widths(time, value, 0.35).size == 0


# ------------------------------------------------------------------------------
# step response against the model
# ------------------------------------------------------------------------------

def responses(cycles=200):
    k = np.arange(cycles)
    run = -100 * PS * np.exp(-k / 10) * np.cos(k / 6) + 5 * PS
    model = 1.1 * (run - 5 * PS) + 2 * PS
    return run, model


def test_step_response_error_known_answer():
    run, model = responses()
    assert step_response_error(run, model, 100 * PS) == pytest.approx(0.10, abs=1e-6)


def test_step_response_error_both_orders():
    run, model = responses()
    assert step_response_error(model, run, 100 * PS) == pytest.approx(
        step_response_error(run, model, 100 * PS))


def test_step_response_error_removes_own_final_means():
    run, _ = responses()
    assert step_response_error(run, run + 7 * PS, 100 * PS) == pytest.approx(0.0, abs=1e-12)


def test_step_response_error_catches_a_doubled_response():
    run, _ = responses()
    assert step_response_error(run, 2 * run, 100 * PS) == pytest.approx(1.0, abs=0.01)


def test_step_response_error_catches_a_sign_slip():
    run, _ = responses()
    assert step_response_error(run, -run, 100 * PS) == pytest.approx(2.0, abs=0.02)


def test_step_response_error_rejects_garbled_records():
    run, model = responses()
    with pytest.raises(MeasurementError):
        step_response_error(run, model[:-1], 100 * PS)
    with pytest.raises(MeasurementError):
        step_response_error(np.where(np.arange(run.size) == 3, math.nan, run), model, 100 * PS)
    with pytest.raises(MeasurementError):
        step_response_error(run, model, 0.0)
    with pytest.raises(MeasurementError):
        step_response_error(run[:5], model[:5], 100 * PS)
