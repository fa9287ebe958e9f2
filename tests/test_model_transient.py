# ------------------------------------------------------------------------------
# test_model_transient.py   known answers of the stepped loop
# ------------------------------------------------------------------------------

from math import floor, isnan, nan

import numpy as np
import pytest

from model.checks import ModelError
from model.loop import Loop, error_step_response, sampled_step_response
from model.transient import (Controls, NotSettled, Pll, TuningCurve, phase_step_response,
                             settle_time)

KVCO    = 9.7e9
N_RATIO = 20
F_OUT   = N_RATIO * 250e6
PS      = 1e-12


def linear_curve(centre=F_OUT, kvco=KVCO, vmid=0.35):
    vctrl = np.array([0.15, 0.35, 0.55])
    return vctrl, centre + kvco * (vctrl - vmid)


def make_pll(**changes):
    settings = dict(curve=linear_curve(), n_ratio=N_RATIO, ip_up=10e-6, ip_dn=10e-6,
                    r_zero=9e3, c_int=10e-12, c_ripple=0.5e-12, reset_width=30e-12,
                    divider_delay=40e-12)
    settings.update(changes)
    return Pll(**settings)


def nominal_loop(**changes):
    values = dict(ip=10e-6, kvco=KVCO, r_zero=9e3, c_int=10e-12, c_ripple=0.5e-12,
                  n_ratio=N_RATIO)
    values.update(changes)
    return Loop(**values)


# ------------------------------------------------------------------------------
# Against the linear loop
# ------------------------------------------------------------------------------

def test_small_step_matches_sampled_linear_loop():
    pll = make_pll()
    pll.start_locked()
    errors = phase_step_response(pll, 10 * PS, 200)
    expected = sampled_step_response(nominal_loop(), 10 * PS, 200)
    assert errors[0] == pytest.approx(-10 * PS, abs=1e-16)
    assert np.max(np.abs(errors - expected)) < 0.01 * 10 * PS
    assert abs(errors[-1]) < 0.01 * PS


def test_small_step_near_continuous_loop_at_low_bandwidth():
    pll = make_pll(ip_up=2.5e-6, ip_dn=2.5e-6)
    pll.start_locked()
    errors = phase_step_response(pll, 10 * PS, 400)
    loop = nominal_loop(ip=2.5e-6)
    expected = error_step_response(loop, np.arange(400) * loop.period, 10 * PS)
    assert np.max(np.abs(errors - expected)) < 0.04 * 10 * PS


def test_step_sign_and_size():
    early = make_pll()
    early.start_locked()
    late = early.copy()
    assert phase_step_response(early, -20 * PS, 1)[0] == pytest.approx(20 * PS, abs=1e-15)
    assert phase_step_response(late, 20 * PS, 1)[0] == pytest.approx(-20 * PS, abs=1e-15)


def test_reference_moved_past_its_window_raises():
    pll = make_pll()
    pll.start_locked()
    pll.shift_reference(-2.5e-9)
    with pytest.raises(ModelError):
        pll.step()


def test_late_reference_slows_the_oscillator():
    pll = make_pll()
    pll.start_locked()
    start = pll.frequency()
    pll.shift_reference(50 * PS)
    record = pll.step()
    assert record.charge < 0
    assert record.frequency < start


# ------------------------------------------------------------------------------
# Detector and pump
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ip_up, ip_dn", [(10e-6, 11e-6), (11e-6, 10e-6)])
def test_mismatch_offset_both_orders(ip_up, ip_dn):
    pll = make_pll(ip_up=ip_up, ip_dn=ip_dn, reset_width=40e-12)
    pll.start_locked()
    errors = [record.phase_error for record in pll.run(600)]
    # late fb: ip_up (e + w) = ip_dn w, early fb: ip_up w = ip_dn (w - e)
    if ip_dn > ip_up:
        expected = 40e-12 * (ip_dn / ip_up - 1)
    else:
        expected = -40e-12 * (ip_up / ip_dn - 1)
    assert np.mean(errors[-20:]) == pytest.approx(expected, abs=0.05 * PS)


def test_leakage_offset():
    pll = make_pll(leakage=10e-9)
    pll.start_locked()
    errors = [record.phase_error for record in pll.run(600)]
    # ip e + leakage T = 0
    assert np.mean(errors[-20:]) == pytest.approx(-10e-9 * 4e-9 / 10e-6, abs=0.05 * PS)


def test_net_charge_in_lock_is_zero_and_reset_pulse_counts():
    pll = make_pll(ip_up=10e-6, ip_dn=12e-6)
    pll.start_locked()
    pll.run(600)
    record = pll.step()
    assert abs(record.charge) < 1e-19
    assert record.phase_error == pytest.approx(30e-12 * 0.2, abs=0.05 * PS)


def test_cold_acquisition_slips_cycles_and_locks():
    pll = make_pll(curve=linear_curve(centre=F_OUT * 1.2))
    pll.start_locked(vctrl=0.35)
    records = pll.run(800)
    errors = np.array([record.phase_error for record in records])
    assert any(len(record.feedback) != 1 for record in records[:100])
    assert pll.vctrl == pytest.approx(0.35 - 0.2 * F_OUT / KVCO, abs=1e-4)
    assert settle_time(errors) < 700


def test_two_fb_edges_give_no_error():
    pll = make_pll(curve=linear_curve(centre=3 * F_OUT, kvco=1e6))
    pll.start_locked(vctrl=0.35)
    record = pll.run(4, Controls(cp_en=False))[-1]
    assert len(record.feedback) >= 2
    assert isnan(record.phase_error)


# ------------------------------------------------------------------------------
# Controls
# ------------------------------------------------------------------------------

def test_divider_restart_counts_n_cycles_from_release():
    frequency = 4.9e9
    pll = make_pll(curve=linear_curve(centre=frequency, kvco=1e6))
    pll.run(2, Controls(cp_en=False, osc_en=False, div_rst=True))
    ring_start = pll.time
    starting = pll.step(Controls(cp_en=False, osc_en=True, div_rst=True))
    assert starting.feedback == ()
    release = pll.step(Controls(cp_en=False))
    assert release.feedback == ()
    record = pll.step(Controls(cp_en=False))
    # whole cycles from the ring's start to the release, then N more
    cycles = floor(frequency * (release.reference - ring_start)) + N_RATIO
    fb = ring_start + cycles / frequency + 40e-12
    assert record.feedback == (pytest.approx(fb, abs=1e-15),)


def test_hold_keeps_vctrl_against_leakage():
    pll = make_pll(leakage=-1e-9)
    pll.start_locked()
    held = pll.v_int
    records = pll.run(10, Controls(cp_en=False, hold=True, osc_en=False, div_rst=True))
    assert all(record.vctrl == held for record in records)
    free = make_pll(leakage=-1e-9)
    free.start_locked()
    record = free.run(10, Controls(cp_en=False))[-1]
    assert record.vctrl == pytest.approx(held - 1e-9 * 40e-9 / 10.5e-12, rel=1e-3)


def test_preset_pulls_to_vmid():
    pll = make_pll(preset_time=100e-9)
    pll.start_locked(vctrl=0.25)
    records = pll.run(25, Controls(cp_en=False, preset=True))
    assert records[-1].vctrl == 0.35
    assert pll.v_int == pytest.approx(0.35 - 0.1 * np.exp(-1.0), rel=1e-6)


# ------------------------------------------------------------------------------
# Settling measurement
# ------------------------------------------------------------------------------

def test_settle_time_known_answer():
    errors = np.r_[np.full(10, 50 * PS), np.full(5, 5 * PS), 20 * PS, np.full(30, 1 * PS)]
    assert settle_time(errors) == 16
    assert settle_time(errors, window=5) == 10
    assert settle_time(errors, reference=50 * PS, tolerance=1 * PS, window=5) == 0
    assert settle_time(errors, reference=5 * PS, tolerance=15 * PS, window=6) == 10


def test_settle_time_missing_edge_breaks_a_run():
    errors = np.r_[np.zeros(15), nan, np.zeros(25)]
    assert settle_time(errors) == 16


def test_settle_time_never_settled_raises():
    ringing = 30 * PS * (-1.0) ** np.arange(60)
    with pytest.raises(NotSettled):
        settle_time(ringing)
    with pytest.raises(NotSettled):
        settle_time(np.r_[np.zeros(30), nan])
    with pytest.raises(ModelError):
        settle_time(np.zeros(5))


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("curve", [
    ([], []),
    ([0.1, 0.3, 0.5], [1e9, nan, 3e9]),
    ([0.1, 0.3, 0.5], [3e9, 2e9, 1e9]),
    ([0.3, 0.1, 0.5], [1e9, 2e9, 3e9]),
    ([0.1, 0.3], [1e9, 2e9, 3e9]),
    "curve",
])
def test_garbled_curve_raises(curve):
    with pytest.raises(ModelError):
        make_pll(curve=curve)


@pytest.mark.parametrize("changes", [dict(n_ratio=20.5), dict(c_int=0.0), dict(ip_up=nan),
                                     dict(restart_phase=1.0)])
def test_garbled_settings_raise(changes):
    with pytest.raises(ModelError):
        make_pll(**changes)


def test_curve_is_flat_outside_the_window():
    curve = TuningCurve(*linear_curve())
    assert curve(0.05) == curve(0.15)
    assert curve(0.69) == curve(0.55)
    assert curve(0.45) == pytest.approx(F_OUT + 0.1 * KVCO)
    with pytest.raises(ModelError):
        curve.inverse(F_OUT * 2)


def test_curve_slope_and_inverse():
    vctrl = np.array([0.15, 0.35, 0.55])
    curve = TuningCurve(vctrl, np.array([4e9, 5e9, 7e9]))
    assert curve.slope(0.25) == pytest.approx(5e9)
    assert curve.slope(0.45) == pytest.approx(10e9)
    assert curve.slope(0.55) == pytest.approx(10e9)
    assert curve.inverse(6e9) == pytest.approx(0.45)
