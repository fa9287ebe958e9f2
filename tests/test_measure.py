# ------------------------------------------------------------------------------
# test_measure.py   known-answer tests of the measurements
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from benches.measure import (LockNotReached, MeasurementError, band_summary, coverage_scale, crossings,
                           cycle_counts, duty_cycle, kvco, lock_time, mean_power,
                           phase_errors, read_table, spur_dbc, static_phase_error,
                           worst_seed)

CASES = Path(__file__).resolve().parent / "cases"

T_REF   = 4e-9
F_REF   = 250e6
T_VCO   = 200e-12
N_RATIO = 20
PS      = 1e-12


def reference_edges(cycles, first=1e-9):
    return first + np.arange(cycles) * T_REF


def locked_record(offset, cycles=60, settle_at=25):
    # Acquisition swings far outside the window, then the error sits at the
    # offset with a zero-mean dither of 1 ps.
    errors = np.empty(cycles)
    errors[:settle_at] = offset + 40 * PS * (-1.0) ** np.arange(settle_at)
    errors[settle_at - 1] = offset + 10 * PS
    errors[settle_at:] = offset + PS * (-1.0) ** np.arange(cycles - settle_at)
    return reference_edges(cycles), errors


def slow_tail(cycles):
    times = np.arange(cycles) * T_REF
    return times, -25 * PS * np.exp(-times / 107e-9)


def edge_train(amplitude, phase=0.3, periods=20, start=0.0, frequency=F_REF, tail=None):
    ideal = start + np.arange(periods * N_RATIO + 1) * T_VCO
    shift = amplitude * np.sin(2 * np.pi * frequency * ideal + phase)
    if tail is not None:
        shift = shift + tail(ideal)
    return ideal + shift


def sideband_dbc(timing_amplitude):
    return 20 * math.log10(math.pi * timing_amplitude / T_VCO)


# ------------------------------------------------------------------------------
# read_table
# ------------------------------------------------------------------------------

def test_read_table_columns():
    table = read_table(CASES / "wrdata_rc_edge.txt", ["v(in)", "i(v1)"])

    assert sorted(table) == ["i(v1)", "time", "v(in)"]
    assert table["time"].size == 29
    assert table["time"][0] == pytest.approx(8.28e-12)
    assert table["v(in)"][3] == pytest.approx(3.5e-3)
    assert table["i(v1)"][3] == pytest.approx(-3.46534653e-06)
    assert table["v(in)"][-1] == pytest.approx(0.7)


def test_read_table_feeds_crossings():
    # the source ramps 0 to 0.7 V from 10 ps to 30 ps
    table = read_table(CASES / "wrdata_rc_edge.txt", ["V(IN)"])

    rises = crossings(table["time"], table["V(IN)"], 0.35, "rise")
    falls = crossings(table["time"], table["V(IN)"], 0.35, "fall")
    assert rises == pytest.approx([20e-12], abs=1e-17)
    assert falls.size == 0


@pytest.mark.parametrize("case, names", [
    ("absent.txt",                 ["v(in)"]),
    ("wrdata_rc_edge.txt",         ["v(mid)"]),
    ("wrdata_short_row.txt",       ["v(in)"]),
    ("wrdata_appended.txt",        ["v(in)"]),
    ("wrdata_header_only.txt",     ["v(in)"]),
    ("wrdata_no_names.txt",        ["v(in)"]),
    ("wrdata_no_singlescale.txt",  ["v(in)"]),
])
def test_read_table_rejects(case, names):
    with pytest.raises(MeasurementError):
        read_table(CASES / case, names)


@pytest.mark.parametrize("content", [
    b"",
    b" time v(in)\n 0.0 nan\n 1e-12 0.7\n",
    b" time v(in)\n 0.0 0.0\n\n 1e-12 0.7\n",
    b"\x89PNG\r\n\x1a\n\x00\xff\xfe",
])
def test_read_table_rejects_written(tmp_path, content):
    path = tmp_path / "table.txt"
    path.write_bytes(content)
    with pytest.raises(MeasurementError):
        read_table(path, ["v(in)"])


# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------

def sine_record(level_offset=0.0):
    time = np.arange(0, 5e-9, 1e-12)
    delay = 0.1234e-9
    return time, np.sin(2 * np.pi * 1e9 * (time - delay)) + level_offset, delay


def test_crossings_rise_and_fall():
    time, value, delay = sine_record()

    rises = crossings(time, value, 0.0, "rise")
    falls = crossings(time, value, 0.0, "fall")
    assert rises == pytest.approx(delay + np.arange(5) * 1e-9, abs=1e-15)
    assert falls == pytest.approx(delay + 0.5e-9 + np.arange(5) * 1e-9, abs=1e-15)


def test_crossings_off_centre_level():
    time, value, delay = sine_record()
    lead = math.asin(0.5) / (2 * np.pi * 1e9)

    rises = crossings(time, value, 0.5)
    falls = crossings(time, value, 0.5, edge="fall")
    assert rises == pytest.approx(delay + lead + np.arange(5) * 1e-9, abs=2e-14)
    assert falls == pytest.approx(delay + 0.5e-9 - lead + np.arange(5) * 1e-9, abs=2e-14)


def test_crossings_sample_on_level():
    time = np.arange(6) * 1e-12
    value = np.array([0.0, 0.35, 0.35, 0.0, 0.7, 0.7])

    assert crossings(time, value, 0.35, "rise") == pytest.approx([1e-12, 3.5e-12])
    assert crossings(time, value, 0.35, "fall") == pytest.approx([2e-12])


@pytest.mark.parametrize("time, value, edge", [
    ([0, 1, 2], [0, 1], "rise"),
    ([0], [0], "rise"),
    ([0, 1, 2], [0, np.nan, 1], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 1], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, 1, 0], "rising"),
])
def test_crossings_rejects(time, value, edge):
    with pytest.raises(MeasurementError):
        crossings(time, value, 0.5, edge)


# ------------------------------------------------------------------------------
# phase_errors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [12 * PS, -12 * PS])
def test_phase_errors_sign(shift):
    reference = reference_edges(10)

    result = phase_errors(reference, reference + shift, T_REF)
    assert result["time"] == pytest.approx(reference)
    assert result["error"] == pytest.approx(np.full(10, shift), abs=1e-18)
    assert list(result["count"]) == [1] * 10


def test_phase_errors_window_edges():
    # binary-exact times, so that the edges land on the window bounds
    reference = np.array([1.0, 5.0, 9.0])
    feedback = np.array([-1.0, 7.0])

    result = phase_errors(reference, feedback, 4.0)
    assert list(result["count"]) == [1, 0, 1]
    assert result["error"][0] == -2.0
    assert result["error"][2] == -2.0
    assert np.isnan(result["error"][1])


def test_phase_errors_missing_and_extra_edges():
    reference = reference_edges(6)
    feedback = reference + 30 * PS
    feedback = np.sort(np.concatenate([np.delete(feedback, 2), [reference[4] + 500 * PS]]))

    result = phase_errors(reference, feedback, T_REF)
    assert list(result["count"]) == [1, 1, 0, 1, 2, 1]
    assert np.isnan(result["error"][[2, 4]]).all()
    assert result["error"][[0, 1, 3, 5]] == pytest.approx(np.full(4, 30 * PS))


@pytest.mark.parametrize("reference, feedback, period", [
    ([1e-9, 5e-9], [], T_REF),
    ([], [1e-9], T_REF),
    ([1e-9, np.nan], [1e-9], T_REF),
    ([5e-9, 1e-9], [1e-9], T_REF),
    ([1e-9, 5e-9], [1e-9], 0.0),
    ([1e-9, 5e-9], [1e-9], -T_REF),
])
def test_phase_errors_rejects(reference, feedback, period):
    with pytest.raises(MeasurementError):
        phase_errors(reference, feedback, period)


# ------------------------------------------------------------------------------
# cycle_counts
# ------------------------------------------------------------------------------

def divided_edges(cycles, delay=30 * PS):
    oscillator = np.arange(cycles * N_RATIO + 5) * T_VCO
    return oscillator[::N_RATIO][:cycles] + delay, oscillator


def test_cycle_counts_right_ratio():
    feedback, oscillator = divided_edges(8)

    assert list(cycle_counts(feedback, oscillator)) == [N_RATIO] * 7


def test_cycle_counts_short_and_long_cycles():
    feedback, oscillator = divided_edges(8)
    oscillator = np.delete(oscillator, 2 * N_RATIO + 7)
    feedback[5] += T_VCO

    assert list(cycle_counts(feedback, oscillator)) == [20, 20, 19, 20, 21, 19, 20]


@pytest.mark.parametrize("feedback, oscillator", [
    ([1e-9], np.arange(40) * T_VCO),
    ([1e-9, 5e-9], []),
    ([5e-9, 1e-9], np.arange(40) * T_VCO),
    ([1e-9, 5e-9], 2e-9 + np.arange(40) * T_VCO),
    ([1e-9, 5e-9], [0, np.nan, 1e-9]),
])
def test_cycle_counts_rejects(feedback, oscillator):
    with pytest.raises(MeasurementError):
        cycle_counts(feedback, oscillator)


# ------------------------------------------------------------------------------
# lock_time
# ------------------------------------------------------------------------------

def test_lock_time_settles_to_offset():
    times, errors = locked_record(12 * PS, settle_at=25)
    good = np.ones(times.size, dtype=bool)

    assert lock_time(times, errors, good) == pytest.approx(times[25 + 19])
    assert lock_time(times, errors, good, start=times[3]) == pytest.approx(
        times[25 + 19] - times[3])


@pytest.mark.parametrize("early, late", [(2.5 * PS, 0.1 * PS), (0.1 * PS, 2.5 * PS)])
def test_lock_time_first_window(early, late):
    times = reference_edges(70)
    dither = (-1.0) ** np.arange(70)
    errors = np.where(np.arange(70) < 30, 5 * PS + early * dither, 12 * PS + late * dither)
    errors[30:40] = 60 * PS

    good = np.ones(70, dtype=bool)
    assert lock_time(times, errors, good) == pytest.approx(times[19])
    assert lock_time(times, errors, good, start=times[15]) == pytest.approx(
        times[59] - times[15])


def test_lock_time_needs_right_counts():
    times, errors = locked_record(12 * PS, settle_at=10, cycles=60)
    good = np.ones(60, dtype=bool)
    good[20] = False

    assert lock_time(times, errors, good) == pytest.approx(times[21 + 19])


def test_lock_time_not_reached():
    times = reference_edges(60)
    errors = 12 * PS + 3.5 * PS * (-1.0) ** np.arange(60)

    with pytest.raises(LockNotReached):
        lock_time(times, errors, np.ones(60, dtype=bool))
    with pytest.raises(MeasurementError):
        lock_time(times, errors, np.ones(60, dtype=bool))


@pytest.mark.parametrize("change", ["integer counts", "short errors", "nan marked good",
                                    "start after record", "window of one"])
def test_lock_time_rejects(change):
    times, errors = locked_record(12 * PS)
    good = np.ones(times.size, dtype=bool)
    arguments = {"times": times, "errors": errors, "counts_ok": good}
    if change == "integer counts":
        arguments["counts_ok"] = np.full(times.size, N_RATIO)
    elif change == "short errors":
        arguments["errors"] = errors[:-1]
    elif change == "nan marked good":
        arguments["errors"] = np.where(np.arange(times.size) == 40, np.nan, errors)
    elif change == "start after record":
        arguments["start"] = times[-1] + T_REF
    elif change == "window of one":
        arguments["window"] = 1
    with pytest.raises(MeasurementError):
        lock_time(**arguments)


# ------------------------------------------------------------------------------
# static_phase_error
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [12 * PS, -12 * PS])
def test_static_phase_error_offset(offset):
    _, errors = locked_record(offset, cycles=80)

    result = static_phase_error(errors)
    assert result["mean"] == pytest.approx(offset, abs=1e-15)
    assert result["previous"] == pytest.approx(offset, abs=1e-15)
    assert result["settled"] is True


def test_slow_tail_looks_locked_while_moving():
    times, errors = slow_tail(200)
    good = np.ones(times.size, dtype=bool)

    locked = lock_time(times, errors, good)
    last = int(round(locked / T_REF))
    run = errors[last - 19:last + 1]
    assert times[last - 19] == pytest.approx(92e-9)
    assert np.max(np.abs(run - run.mean())) <= 3 * PS

    result = static_phase_error(errors[:last + 1])
    assert result["mean"] == pytest.approx(run.mean())
    assert result["drift"] == pytest.approx(8.44 * PS, abs=0.05 * PS)
    assert result["settled"] is False


def test_slow_tail_settles_later():
    _, errors = slow_tail(400)

    result = static_phase_error(errors)
    assert abs(result["mean"]) < 0.02 * PS
    assert result["settled"] is True


@pytest.mark.parametrize("errors", [
    np.full(39, 12 * PS),
    np.concatenate([np.full(30, 12 * PS), [np.nan], np.full(20, 12 * PS)]),
    np.full((2, 40), 12 * PS),
])
def test_static_phase_error_rejects(errors):
    with pytest.raises(MeasurementError):
        static_phase_error(errors)


# ------------------------------------------------------------------------------
# Lock from edges
# ------------------------------------------------------------------------------

def test_lock_from_edges():
    cycles = 150
    reference = reference_edges(cycles)
    elapsed = reference - reference[0]
    error = 12 * PS + 100 * PS * np.exp(-elapsed / 60e-9) * np.cos(2 * np.pi * elapsed / 150e-9)
    feedback = reference + error

    # oscillator edges spread evenly between feedback edges, one cycle short at 120
    oscillator = [feedback[0] - 0.5 * T_VCO]
    for index in range(cycles - 1):
        edges = N_RATIO - 1 if index == 120 else N_RATIO
        step = (feedback[index + 1] - feedback[index]) / edges
        oscillator.extend(feedback[index] - 0.5 * T_VCO + step * np.arange(1, edges + 1))
    oscillator = np.array(oscillator)

    phase = phase_errors(reference, feedback, T_REF)
    counts = cycle_counts(feedback, oscillator)
    good = (phase["count"][:-1] == 1) & (counts == N_RATIO)
    assert list(np.flatnonzero(~good)) == [120]
    assert phase["error"] == pytest.approx(error, abs=1e-18)

    locked = lock_time(phase["time"][:-1], phase["error"][:-1], good, start=reference[0])
    expected = lock_time(reference[:-1], error[:-1], np.ones(cycles - 1, dtype=bool),
                         start=reference[0])
    assert locked == pytest.approx(expected)
    assert 100e-9 < locked < 400e-9

    result = static_phase_error(phase["error"][:120])
    assert result["mean"] == pytest.approx(12 * PS, abs=0.05 * PS)
    assert result["settled"] is True


# ------------------------------------------------------------------------------
# spur_dbc
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [0.0, 0.3, np.pi / 2, 2.0])
def test_spur_known_modulation(phase):
    level = spur_dbc(edge_train(2 * PS, phase), F_REF)

    assert sideband_dbc(2 * PS) == pytest.approx(-30.06, abs=0.01)
    assert level == pytest.approx(sideband_dbc(2 * PS), abs=0.5)


def test_spur_doubles_with_amplitude():
    assert spur_dbc(edge_train(4 * PS), F_REF) == pytest.approx(sideband_dbc(4 * PS), abs=0.5)
    assert spur_dbc(edge_train(0.2 * PS, periods=4), F_REF) == pytest.approx(
        sideband_dbc(0.2 * PS), abs=0.5)


def test_spur_beside_harmonic():
    harmonic = lambda time: 2 * PS * np.sin(2 * np.pi * 2 * F_REF * time + 1.0)

    level = spur_dbc(edge_train(2 * PS, tail=harmonic), F_REF)
    assert level == pytest.approx(sideband_dbc(2 * PS), abs=0.5)


@pytest.mark.xfail(strict=True, reason=(
    "Over 20 reference periods a tone at twice the reference correlates with the "
    "fitted line, and through it leaks into the reference tone about 56 dB below "
    "its own level, so a lone harmonic at -30 dBc reads near -86 dBc."))
def test_spur_ignores_harmonic():
    level = spur_dbc(edge_train(2 * PS, frequency=2 * F_REF), F_REF)

    assert level < -100


def test_spur_without_modulation():
    level = spur_dbc(edge_train(0.0, start=500e-9), F_REF)

    assert math.isfinite(level)
    assert level < -150


def test_spur_on_slow_tail_at_limit():
    tail = lambda time: -25 * PS * np.exp(-time / 107e-9)
    amplitude = 2 * 10 ** (-35 / 20) * T_VCO / (2 * np.pi)

    level = spur_dbc(edge_train(amplitude, start=92e-9, tail=tail), F_REF)
    assert level == pytest.approx(-35.0, abs=0.5)


@pytest.mark.xfail(strict=True, reason=(
    "The straight-line fit leaves the curvature of a settling tail, which leaks "
    "about -88 dBc into the reference tone just after lock, so a spur near -77 dBc "
    "reads more than 0.5 dB off. Measure small spurs on a settled record."))
def test_spur_small_on_slow_tail():
    tail = lambda time: -25 * PS * np.exp(-time / 107e-9)
    amplitude = 2 * 10 ** (-77 / 20) * T_VCO / (2 * np.pi)

    level = spur_dbc(edge_train(amplitude, start=92e-9, tail=tail), F_REF)
    assert level == pytest.approx(-77.0, abs=0.5)


@pytest.mark.parametrize("edges, f_ref", [
    (edge_train(2 * PS, periods=3), F_REF),
    (edge_train(2 * PS)[:-10], F_REF),
    (np.where(np.arange(401) == 7, np.nan, edge_train(2 * PS)), F_REF),
    (edge_train(2 * PS)[::-1], F_REF),
    (edge_train(2 * PS), 0.0),
    (edge_train(2 * PS), 2.5e9),
    ([1e-9, 2e-9], F_REF),
])
def test_spur_rejects(edges, f_ref):
    with pytest.raises(MeasurementError):
        spur_dbc(edges, f_ref)


# ------------------------------------------------------------------------------
# mean_power
# ------------------------------------------------------------------------------

def test_mean_power_ramp_between_samples():
    time = np.arange(10001) * 1e-12
    current = 1e-3 + 1e5 * time
    t_start, t_stop = 2.3456e-9, 7.8912e-9

    expected = 0.7 * (1e-3 + 1e5 * (t_start + t_stop) / 2)
    assert mean_power(time, current, 0.7, t_start, t_stop) == pytest.approx(expected, rel=1e-9)


def test_mean_power_whole_periods():
    time = np.arange(10001) * 1e-12
    current = 2e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * time)

    assert mean_power(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(1.4e-3, rel=1e-6)


def test_mean_power_supply_sign():
    table = read_table(CASES / "wrdata_rc_edge.txt", ["i(v1)"])

    with pytest.raises(MeasurementError):
        mean_power(table["time"], table["i(v1)"], 0.7, 10e-12, 30e-12)
    assert mean_power(table["time"], -table["i(v1)"], 0.7, 10e-12, 30e-12) > 0


@pytest.mark.parametrize("time, current, t_start, t_stop", [
    ([0, 1e-9, 2e-9], [1e-3, 1e-3, 1e-3], -1e-10, 1e-9),
    ([0, 1e-9, 2e-9], [1e-3, 1e-3, 1e-3], 1e-9, 3e-9),
    ([0, 1e-9, 2e-9], [1e-3, 1e-3, 1e-3], 1.5e-9, 0.5e-9),
    ([0, 1e-9, 2e-9], [1e-3, 1e-3], 0.5e-9, 1.5e-9),
    ([0, 1e-9, 2e-9], [1e-3, np.nan, 1e-3], 0.5e-9, 1.5e-9),
    ([0, 2e-9, 1e-9], [1e-3, 1e-3, 1e-3], 0.5e-9, 1.5e-9),
])
def test_mean_power_rejects(time, current, t_start, t_stop):
    with pytest.raises(MeasurementError):
        mean_power(time, current, 0.7, t_start, t_stop)


# ------------------------------------------------------------------------------
# band_summary and kvco
# ------------------------------------------------------------------------------

VCTRL = np.linspace(0.15, 0.55, 9)


def linear_band(f_low, ratio=1.6):
    return VCTRL, f_low * (1 + (ratio - 1) * (VCTRL - VCTRL[0]) / (VCTRL[-1] - VCTRL[0]))


def three_bands(first_overlap, second_overlap):
    slow = 2.0e9
    middle = 1.6 * slow / (1 + first_overlap)
    fast = 1.6 * middle / (1 + second_overlap)
    return {7: linear_band(fast), 5: linear_band(slow), 2: linear_band(middle)}


@pytest.mark.parametrize("first, second, pair", [(0.20, 0.12, (2, 7)), (0.12, 0.20, (5, 2))])
def test_band_summary_least_overlap(first, second, pair):
    result = band_summary(three_bands(first, second))

    assert result["order"] == [5, 2, 7]
    assert result["overlap_pct"] == pytest.approx(12.0)
    assert result["worst_pair"] == pair
    assert result["fmin"] == pytest.approx(2.0e9)
    fmax = 2.0e9 * 1.6 ** 3 / (1 + first) / (1 + second)
    assert result["fmax"] == pytest.approx(fmax)
    assert result["span_ratio"] == pytest.approx(fmax / 2.0e9)
    assert result["ratios"] == pytest.approx({5: 1.6, 2: 1.6, 7: 1.6})


def test_band_summary_gap_and_code_order():
    curves = {0: linear_band(3.0e9), 1: linear_band(2.0e9, ratio=1.4)}

    result = band_summary(curves)
    assert result["order"] == [1, 0]
    assert result["overlap_pct"] == pytest.approx((2.8 - 3.0) / 3.0 * 100)
    assert result["ratios"] == pytest.approx({1: 1.4, 0: 1.6})


@pytest.mark.parametrize("change", ["nan", "one point", "falling", "one band",
                                     "no bands", "not a pair", "lengths"])
def test_band_summary_rejects(change):
    curves = three_bands(0.2, 0.2)
    vctrl, frequency = curves[2]
    if change == "nan":
        curves[2] = (vctrl, np.where(np.arange(9) == 4, np.nan, frequency))
    elif change == "one point":
        curves[2] = (vctrl[:1], frequency[:1])
    elif change == "falling":
        curves[2] = (vctrl, frequency[::-1])
    elif change == "one band":
        curves = {2: curves[2]}
    elif change == "no bands":
        curves = {}
    elif change == "not a pair":
        curves[2] = frequency
    elif change == "lengths":
        curves[2] = (vctrl, frequency[:-1])
    with pytest.raises(MeasurementError):
        band_summary(curves)


def test_coverage_scale_known_span():
    low, high = coverage_scale(three_bands(0.2, 0.2))
    fmax = 2.0e9 * 1.6 ** 3 / 1.2 / 1.2
    assert low == pytest.approx(5.0e9 / fmax)
    assert high == pytest.approx(2.5e9 / 2.0e9)


@pytest.mark.parametrize("first, second", [(0.05, 0.20), (0.20, 0.05)])
def test_coverage_scale_drops_a_thin_overlap(first, second):
    curves = three_bands(first, second)
    low, high = coverage_scale(curves)

    # the run of two bands that overlap by 20% sets the range
    kept = [5, 2] if second < 0.1 else [2, 7]
    top = max(curves[band][1][-1] for band in kept)
    bottom = min(curves[band][1][0] for band in kept)
    assert low == pytest.approx(5.0e9 / top)
    assert high == pytest.approx(2.5e9 / bottom)
    assert high / low == pytest.approx(top / bottom / 2)


def test_coverage_scale_empty_when_no_run_spans_two():
    low, high = coverage_scale(three_bands(0.05, 0.05))
    assert low > high
    assert low / high == pytest.approx(2 / 1.6)


@pytest.mark.parametrize("low, high", [(5e9, 2.5e9), (0.0, 5e9), (np.nan, 5e9)])
def test_coverage_scale_rejects(low, high):
    with pytest.raises(MeasurementError):
        coverage_scale(three_bands(0.2, 0.2), low, high)


@pytest.mark.parametrize("at_frequency, slope", [
    (2.2e9, 5e9), (2.5e9, 10e9), (3.0e9, 10e9), (3.8e9, 5e9), (4.0e9, 5e9), (2.0e9, 5e9)])
def test_kvco_segments(at_frequency, slope):
    vctrl = [0.1, 0.2, 0.3, 0.4]
    frequency = [2.0e9, 2.5e9, 3.5e9, 4.0e9]

    assert kvco(vctrl, frequency, at_frequency) == pytest.approx(slope)
    assert kvco(vctrl[::-1], frequency[::-1], at_frequency) == pytest.approx(slope)


@pytest.mark.parametrize("vctrl, frequency, at_frequency", [
    ([0.1, 0.2, 0.3], [2e9, 3e9, 4e9], 4.5e9),
    ([0.1, 0.2, 0.3], [2e9, 3e9, 4e9], 1.5e9),
    ([0.1, 0.2, 0.3], [4e9, 3e9, 2e9], 3.5e9),
    ([0.1, 0.2, 0.3], [2e9, np.nan, 4e9], 3.5e9),
    ([0.1], [2e9], 2e9),
    ([0.1, 0.1, 0.3], [2e9, 3e9, 4e9], 3.5e9),
])
def test_kvco_rejects(vctrl, frequency, at_frequency):
    with pytest.raises(MeasurementError):
        kvco(vctrl, frequency, at_frequency)


# ------------------------------------------------------------------------------
# duty_cycle
# ------------------------------------------------------------------------------

def test_duty_cycle_partial_cycles_dropped():
    rises = 7 * PS + np.arange(10) * T_VCO
    falls = np.concatenate([[rises[0] - 0.7 * T_VCO], rises + 0.3 * T_VCO])

    assert duty_cycle(rises, falls) == pytest.approx(0.30)
    assert duty_cycle(falls, rises) == pytest.approx(0.70)


def test_duty_cycle_from_waveform():
    time = np.arange(0, 2e-9, 0.5e-12)
    phase = (time / T_VCO) % 1
    # trapezoid with 20 ps edges, high for 80 ps between the half-swing points
    value = np.clip(np.minimum(phase * T_VCO - 10 * PS, 90 * PS - phase * T_VCO) / (20 * PS) + 0.5,
                    0, 1) * 0.7

    rises = crossings(time, value, 0.35, "rise")
    falls = crossings(time, value, 0.35, "fall")
    assert duty_cycle(rises, falls) == pytest.approx(0.40, abs=1e-6)


@pytest.mark.parametrize("rises, falls", [
    ([0, 200e-12, 400e-12], [60e-12, 100e-12, 260e-12]),
    ([0, 200e-12, 400e-12], [60e-12]),
    ([0], [60e-12]),
    ([0, 200e-12], []),
    ([0, np.nan, 400e-12], [60e-12, 260e-12]),
])
def test_duty_cycle_rejects(rises, falls):
    with pytest.raises(MeasurementError):
        duty_cycle(rises, falls)


# ------------------------------------------------------------------------------
# worst_seed
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("mismatch, seed", [
    ({1: 0.02, 2: -0.05, 3: 0.03}, 2),
    ({1: -0.05, 2: 0.02}, 1),
    ({1: 0.02, 2: -0.05}, 2),
    ({4: 0.03, 2: -0.03}, 2),
    ({2: 0.03, 4: -0.03}, 2),
])
def test_worst_seed(mismatch, seed):
    assert worst_seed(mismatch) == seed


@pytest.mark.parametrize("mismatch", [{}, {1: 0.02, 2: float("nan")}, {1: "large"}])
def test_worst_seed_rejects(mismatch):
    with pytest.raises(MeasurementError):
        worst_seed(mismatch)
