# ------------------------------------------------------------------------------
# test_standby.py   held-voltage, restart and relock measurements
# ------------------------------------------------------------------------------

from math import nan
from pathlib import Path

import numpy as np
import pytest

from benches import measure, standby
from benches.measure import MeasurementError
from benches.steps import restarts

CASES = Path(__file__).resolve().parent / "cases"

PS     = 1e-12
NS     = 1e-9
ENTRY  = 10 * NS
WAKE   = ENTRY + 10e-6
VDD    = 0.7
PERIOD = 4 * NS


def hold_waves(droop=-2e-3, offset=1e-3, step=0.2e-3, vlock=0.3, settle=4.5 * NS,
               stop=WAKE + 80 * NS):
    """Held voltage opening with a step, then drooping linearly; vctrl at the
    follower's offset while held, then sharing back into C1 at release."""
    time = np.concatenate([np.linspace(0, ENTRY, 11), np.linspace(ENTRY + 0.1 * NS, WAKE, 200),
                           np.linspace(WAKE + 0.1 * NS, stop, 400)])
    held = np.full(time.size, vlock)
    holding = (time > ENTRY) & (time <= WAKE)
    held[holding] = vlock + step + droop * (time[holding] - ENTRY) / (WAKE - ENTRY)
    vctrl = held.copy()
    vctrl[holding] += offset
    after = time > WAKE
    final = vlock + step + droop + offset / 21
    held[after] = final - (offset / 21) * np.exp(-(time[after] - WAKE) / settle)
    vctrl[after] = final + (offset * 20 / 21) * np.exp(-(time[after] - WAKE) / settle)
    return time, held, vctrl


def write_hold(path, time, held, vctrl, hold):
    rows = [" time v(vctrl) v(xlfilt.held) v(hold)"]
    rows += [f" {t:.15e} {c:.15e} {h:.15e} {g:.15e}" for t, c, h, g in zip(time, vctrl, held, hold)]
    path.write_text("\n".join(rows) + "\n")
    return path


def hold_level(time, entry=ENTRY, wake=WAKE):
    return np.where((time > entry) & (time <= wake), VDD, 0.0)


# ------------------------------------------------------------------------------
# Held voltage
# ------------------------------------------------------------------------------

def test_window_mean_of_a_ramp_and_a_step():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.window_mean(time, time, 0.5, 2.5) == pytest.approx(1.5)
    step = np.array([0.0, 0.0, 1.0, 1.0])
    # half the window before the step's ramp, half after
    assert measure.window_mean(time, step, 0.0, 3.0) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        measure.window_mean(time, time, 2.0, 4.0)
    with pytest.raises(MeasurementError):
        measure.window_mean(time, time, 2.0, 1.0)


@pytest.mark.parametrize("droop, offset, step", [(-2e-3, 1e-3, 0.2e-3), (1.5e-3, -4e-3, -0.1e-3)])
def test_hold_figures_known_droop_and_release_error(droop, offset, step):
    time, held, vctrl = hold_waves(droop, offset, step)
    result = restarts.hold_figures(time, held, vctrl, ENTRY, WAKE)
    assert result["droop"] == pytest.approx(droop, abs=2e-6)
    assert result["release_error"] == pytest.approx(step + droop + offset / 21, abs=2e-6)
    assert result["before"] == pytest.approx(0.3)


def test_hold_figures_refuse_edges_that_leave_no_room():
    time, held, vctrl = hold_waves()
    # hold closing before the held voltage has been read after it opened
    with pytest.raises(MeasurementError, match="no room"):
        restarts.hold_figures(time, held, vctrl, ENTRY, ENTRY + 2 * NS)
    # hold opening before the record gives a voltage before standby
    with pytest.raises(MeasurementError, match="no room"):
        restarts.hold_figures(time, held, vctrl, time[0], WAKE)


def test_hold_figures_unsettled_or_short_record_fails():
    time, held, vctrl = hold_waves(settle=40 * NS)
    with pytest.raises(MeasurementError, match="still moves"):
        restarts.hold_figures(time, held, vctrl, ENTRY, WAKE)
    time, held, vctrl = hold_waves(stop=WAKE + 50 * NS)
    with pytest.raises(MeasurementError, match="ends"):
        restarts.hold_figures(time, held, vctrl, ENTRY, WAKE)
    time, held, vctrl = hold_waves()
    held[300] = nan
    with pytest.raises(MeasurementError):
        restarts.hold_figures(time, held, vctrl, ENTRY, WAKE)


def test_read_hold_checks_the_hold_edges(tmp_path):
    time, held, vctrl = hold_waves()
    path = write_hold(tmp_path / "standby_hold.txt", time, held, vctrl, hold_level(time))
    assert restarts.read_hold(path, VDD, ENTRY, WAKE)["droop"] == pytest.approx(-2e-3, abs=2e-6)

    # hold that never falls
    write_hold(path, time, held, vctrl, hold_level(time, wake=2 * WAKE))
    with pytest.raises(MeasurementError, match="falls 0 times"):
        restarts.read_hold(path, VDD, ENTRY, WAKE)

    # hold opening 1 us late
    write_hold(path, time, held, vctrl, hold_level(time, entry=ENTRY + 1e-6))
    with pytest.raises(MeasurementError, match="not at"):
        restarts.read_hold(path, VDD, ENTRY, WAKE)


def test_read_hold_without_the_hold_column_fails():
    with pytest.raises(MeasurementError, match="v\\(hold\\)"):
        restarts.read_hold(CASES / "standby_hold_no_hold.txt", VDD, ENTRY, WAKE)


# ------------------------------------------------------------------------------
# Restart
# ------------------------------------------------------------------------------

def restart_edges(n_ratio=20, phase=80 * PS, release=12.53 * NS, skip=None, extra=None,
                  oscillator_period=None):
    """Reference rising every period from 0.5 ns, a ring started at the
    release and fb one ring period after every n-th clock edge's count."""
    reference = 0.5 * NS + PERIOD * np.arange(6)
    releasing = reference[reference < release][-1]
    first = releasing + PERIOD + phase
    period = oscillator_period or PERIOD / n_ratio
    # clock edges placed so the n-th after the release falls just before fb
    start = first - 30 * PS - (n_ratio - 1) * period
    clock = start + period * np.arange(3 * n_ratio)
    clock = clock[clock > release - period / 2]
    fb = np.array([first, first + n_ratio * period])
    if skip is not None:
        clock = np.delete(clock, np.searchsorted(clock, fb[0]) + skip)
    if extra is not None:
        fb = np.sort(np.append(fb, extra))
    return reference, fb, clock, release


def test_restart_phase_known_answer_both_signs():
    for phase in (80 * PS, -60 * PS):
        reference, fb, clock, release = restart_edges(phase=phase)
        result = restarts.restart_figures(reference, fb, clock, release, 20, PERIOD)
        assert result["phase"] == pytest.approx(phase, abs=0.01 * PS)
        assert result["counts"][1] == 20
        assert result["reason"] is None


def test_restart_interval_against_the_drift():
    # a ring 0.2% slow gives a second fb edge 8 ps late
    slow = PERIOD / 20 * 1.002
    reference, fb, clock, release = restart_edges(oscillator_period=slow)
    assert restarts.restart_figures(reference, fb, clock, release, 20, PERIOD,
                                   drift=8 * PS)["reason"] is None
    late = restarts.restart_figures(reference, fb, clock, release, 20, PERIOD, drift=-8 * PS)
    assert late["interval_error"] == pytest.approx(16 * PS, abs=0.01 * PS)
    assert late["reason"] is None
    assert "beyond" in late["note"]


def test_restart_wrong_count_or_missing_edge_gives_a_reason():
    reference, fb, clock, release = restart_edges(n_ratio=10)
    assert restarts.restart_figures(reference, fb, clock, release, 10, PERIOD)["reason"] is None
    result = restarts.restart_figures(reference, fb, clock, release, 12, PERIOD)
    assert "not 12" in result["reason"]

    # an extra fb edge half way between
    reference, fb, clock, release = restart_edges(extra=18.5 * NS)
    assert "clock edges" in restarts.restart_figures(reference, fb, clock, release, 20,
                                                    PERIOD)["reason"]

    reference, fb, clock, release = restart_edges()
    result = restarts.restart_figures(reference, fb[:1], clock, release, 20, PERIOD)
    assert "1 fb edges" in result["reason"]
    assert np.isnan(result["phase"])

    # a ring that never started
    result = restarts.restart_figures(reference, [], [], release, 20, PERIOD)
    assert "0 fb edges and 0 clock edges" in result["reason"]


def test_restart_garbled_edges_fail():
    reference, fb, clock, release = restart_edges()
    with pytest.raises(MeasurementError):
        restarts.restart_figures(reference, fb, clock[::-1], release, 20, PERIOD)
    with pytest.raises(MeasurementError):
        restarts.restart_figures(reference, [fb[0], nan], clock, release, 20, PERIOD)
    with pytest.raises(MeasurementError, match="before the release"):
        restarts.restart_figures(reference, fb, clock, 0.1 * NS, 20, PERIOD)


def test_restart_first_clock():
    reference, fb, clock, release = restart_edges(phase=-100 * PS)
    result = restarts.restart_figures(reference, fb, clock, release, 20, PERIOD)
    expected = clock[clock > release][0] - release
    assert result["first_clock"] == pytest.approx(expected)


# ------------------------------------------------------------------------------
# Relock
# ------------------------------------------------------------------------------

def test_worst_relock_in_both_orders():
    assert standby.worst_relock({0.0: 200e-9, 15e-12: 250e-9}) == (15e-12, 250e-9)
    assert standby.worst_relock({15e-12: 250e-9, 0.0: 200e-9}) == (15e-12, 250e-9)
    assert standby.worst_relock({0.0: 200e-9, -15e-12: None}) == (-15e-12, None)
    with pytest.raises(MeasurementError):
        standby.worst_relock({})


VCTRL = np.linspace(0.15, 0.55, 5)
CURVE = (VCTRL, 4.0e9 * (1 + 2.0 * (VCTRL - 0.35)))
SETTINGS = dict(r_zero=9e3, c_int=10e-12, c_ripple=0.5e-12, f_ref=250e6, vdd=0.7, vmid=0.35,
                reset_width=30e-12, divider_delay=50e-12)
CURRENTS = {"up_a": 10e-6, "dn_a": 10e-6}


def test_model_relock_grows_with_the_errors():
    (_, small), times, notes = standby.model_relock(CURVE, 16, CURRENTS, SETTINGS, 0.2e-3, 20e-12)
    (_, large), _, _ = standby.model_relock(CURVE, 16, CURRENTS, SETTINGS, 2.5e-3, 150e-12)
    assert set(times) == {0.0, 15e-12, -15e-12}
    assert small == max(times.values())
    assert not notes
    assert small < large < 600e-9
    # release 6 ns after the wake, and one cycle at least after it
    assert small >= 10e-9


def test_model_relock_that_never_settles_is_reported():
    (shift, time), _, notes = standby.model_relock(CURVE, 16, CURRENTS, SETTINGS, 20e-3, 0.0,
                                                       cycles=30)
    assert time is None
    assert notes and "no relock" in notes[0]
