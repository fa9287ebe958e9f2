# ------------------------------------------------------------------------------
# test_model_lock.py   cold lock and relock on invented curves
# ------------------------------------------------------------------------------

from math import nan

import numpy as np
import pytest

from model.checks import ModelError
from model.lock import cold_lock, cold_search, ratio_change, relock
from model.search import band_search
from model.transient import NotSettled, Pll

VCTRL    = np.linspace(0.15, 0.55, 5)
SETTINGS = dict(ip_up=10e-6, ip_dn=10e-6, r_zero=9e3, c_int=10e-12, c_ripple=0.5e-12,
                reset_width=30e-12, divider_delay=40e-12)


def invented_curves(lowest=1.6e9, step=1.3, gain=2.0):
    # Kvco/f of gain at vmid, bands step apart
    return {band: (VCTRL, lowest * step ** band * (1 + gain * (VCTRL - 0.35)))
            for band in range(8)}


def locked(n_ratio=20, **changes):
    curves = invented_curves()
    band = band_search([curves[band][1][2] for band in range(8)], n_ratio).band
    pll = Pll(curves[band], n_ratio, **{**SETTINGS, **changes})
    pll.start_locked()
    pll.run(50)
    return pll


# ------------------------------------------------------------------------------
# Cold lock
# ------------------------------------------------------------------------------

def test_cold_lock_band_matches_search_and_fits_budget():
    curves = invented_curves()
    result = cold_lock(curves, 16, phases=(0.0, 0.5), **SETTINGS)
    expected = band_search([curves[band][1][2] for band in range(8)], 16)
    assert result.band == expected.band
    assert [band for band, _ in result.search.steps] == [band for band, _ in expected.steps]
    assert set(result.by_phase) == {0.0, 0.5}
    assert result.time == max(result.by_phase.values())
    # start, three windows and at least some acquisition
    assert 100e-9 + 480e-9 < result.time < 3e-6


def test_cold_lock_later_start_takes_longer():
    curves = invented_curves()
    early = cold_lock(curves, 20, start=100e-9, phases=(0.0,), **SETTINGS)
    late = cold_lock(curves, 20, start=300e-9, phases=(0.0,), **SETTINGS)
    assert late.time - early.time == pytest.approx(200e-9, abs=12e-9)


def test_cold_lock_garbled_curves_raise():
    curves = invented_curves()
    del curves[7]
    with pytest.raises(ModelError):
        cold_lock(curves, 16, phases=(0.0,), **SETTINGS)
    curves = invented_curves()
    curves[3] = (VCTRL, curves[3][1][::-1])
    with pytest.raises(ModelError):
        cold_lock(curves, 16, phases=(0.0,), **SETTINGS)
    with pytest.raises(ModelError):
        cold_lock(invented_curves(), 16, phases=(), **SETTINGS)


def test_cold_lock_out_of_reach_raises():
    # every band far too slow: vctrl rails and the error never settles
    with pytest.raises(NotSettled):
        cold_lock(invented_curves(lowest=0.2e9), 20, phases=(0.0,), acquisition=100,
                  **SETTINGS)


@pytest.mark.parametrize("ratio", [12, 16, 20])
def test_cold_search_keeps_the_cold_lock_band_at_each_phase(ratio):
    curves = invented_curves()
    for phase in (0.0, 0.25, 0.5, 0.75):
        whole = cold_lock(curves, ratio, phases=(phase,), **SETTINGS)
        alone = cold_search(curves, ratio, phase, **SETTINGS)
        assert alone.band == whole.band
        assert alone.steps == whole.search.steps


def test_cold_search_reads_only_the_bands_it_counts():
    curves = invented_curves()
    expected = cold_search(curves, 16, 0.5, reset_width=30e-12, divider_delay=40e-12)
    counted = {band for band, _ in expected.steps}
    partial = {band: curves[band] for band in counted}
    assert cold_search(partial, 16, 0.5, reset_width=30e-12, divider_delay=40e-12) == expected
    del partial[expected.steps[-1][0]]
    with pytest.raises(ModelError, match=f"band {expected.steps[-1][0]}"):
        cold_search(partial, 16, 0.5, reset_width=30e-12, divider_delay=40e-12)


def test_cold_search_does_not_read_the_pump_or_filter():
    curves = invented_curves()
    drawn = cold_search(curves, 16, 0.25, **SETTINGS)
    other = cold_search(curves, 16, 0.25, **{**SETTINGS, "ip_up": 40e-6, "r_zero": 2e3})
    assert drawn == other


def test_cold_search_with_a_short_settle_raises():
    with pytest.raises(ModelError, match="synchroniser"):
        cold_search(invented_curves(), 16, 0.0, settle=1)
    with pytest.raises(ModelError, match="synchroniser"):
        cold_lock(invented_curves(), 16, phases=(0.0,), settle=1, **SETTINGS)


# ------------------------------------------------------------------------------
# Relock
# ------------------------------------------------------------------------------

def test_relock_without_error_is_release_and_one_cycle():
    result = relock(locked(), 0.0, 0.0)
    assert result.release == pytest.approx(6e-9)
    assert result.time == pytest.approx(10e-9)


def test_relock_restart_later_for_longer_start():
    result = relock(locked(), 0.0, 0.0, start=9e-9)
    assert result.release == pytest.approx(10e-9)
    assert result.time == pytest.approx(14e-9)


@pytest.mark.parametrize("vctrl_error, direction", [(2.5e-3, -1), (-2.5e-3, 1)])
def test_relock_error_sign_follows_held_voltage(vctrl_error, direction):
    result = relock(locked(), vctrl_error, 0.0)
    # a fast oscillator brings fb early
    assert direction * (result.errors[3] - result.errors[0]) > 0
    assert 20e-9 < result.time < 300e-9


def test_relock_first_edge_and_reference():
    pll = locked(ip_dn=11e-6, reset_width=40e-12)
    pll.run(500)
    result = relock(pll, 0.0, 50e-12)
    # the UP pulse before fb speeds the ring by a few femtoseconds
    assert result.errors[0] == pytest.approx(50e-12, abs=0.01e-12)
    assert result.reference == pytest.approx(4e-12, abs=0.1e-12)
    assert result.time > relock(pll, 0.0, 20e-12).time


def test_relock_never_settling_raises():
    with pytest.raises(NotSettled):
        relock(locked(), 50e-3, 0.0, cycles=30)
    with pytest.raises(ModelError):
        relock(locked(), nan, 0.0)


# ------------------------------------------------------------------------------
# Ratio change
# ------------------------------------------------------------------------------

def test_ratio_change_settles_within_the_band():
    pll = locked(16)
    result = ratio_change(pll, 18)
    assert result.frequencies[-1] == pytest.approx(18 * 250e6, rel=100e-6)
    assert 100e-9 < result.time < 600e-9
    assert ratio_change(pll, 16).time == pytest.approx(2e-9)


def test_ratio_change_out_of_band_raises():
    # band 3 reaches 4.9 GHz at the top of the window
    with pytest.raises(NotSettled):
        ratio_change(locked(16), 20)


# ------------------------------------------------------------------------------
# Lock windows and calibration
# ------------------------------------------------------------------------------

class Cycle:
    def __init__(self, edges):
        self.feedback = tuple(range(edges))


def test_lock_windows_end_at_the_second_good_window():
    from model.lock import ACQUIRE_DELAY, lock_windows
    good = [Cycle(1)] * 200
    assert lock_windows(good, 20) == ACQUIRE_DELAY + 2 * 32 - 1
    # a slipped cycle in the first window moves the lock a window on
    slipped = list(good)
    slipped[ACQUIRE_DELAY + 5] = Cycle(0)
    assert lock_windows(slipped, 20) == ACQUIRE_DELAY + 3 * 32 - 1
    with pytest.raises(NotSettled):
        lock_windows([Cycle(0)] * 200, 20)


def test_calibration_periods_follow_the_logic():
    from model.lock import CALIBRATION
    # five tests of pump off, hold, stop, six wake periods and 32 with the
    # pump on, then three periods and two windows of 32
    assert CALIBRATION == 5 * 41 + 3 + 64
