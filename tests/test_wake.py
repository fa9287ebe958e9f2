# ------------------------------------------------------------------------------
# test_wake.py   wake bench measurements and the logic wrapper
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import measure, wake
from benches.measure import MeasurementError
from benches.steps import restarts

CASES = Path(__file__).resolve().parent / "cases"

PS     = 1e-12
NS     = 1e-9
PERIOD = 4 * NS
VDD    = 0.7
RELEASE = 34.01 * NS     # just after the ref edge at 34 ns

# reference edges of the logic's sequence
PUMP_OFF  = wake.PUMP_EDGE
HOLD_OPEN = PUMP_OFF + 1
RING_STOP = PUMP_OFF + 2
HELD      = PUMP_OFF + 2.5      # div_rst rises on the rising edge after
WAKE_EDGE = wake.WAKE_EDGE
RELEASED  = wake.RELEASE_EDGE
LINE      = 230 * PS           # delayed reference at the detector


# ------------------------------------------------------------------------------
# Edge lists
# ------------------------------------------------------------------------------

def wake_edges(errors, n_ratio=10, release=RELEASE, start=2 * NS, counts=None):
    """ref rises every period from start, fb edges at the given errors after
    the ref edges that follow the releasing one, clock edges evenly between."""
    ref = start + PERIOD * np.arange(40)
    releasing = ref[ref < release][-1]
    fb = releasing + PERIOD * np.arange(1, len(errors) + 1) + np.asarray(errors)
    clock, previous = [], release
    for index, edge in enumerate(fb):
        count = n_ratio if counts is None else counts[index]
        clock += list(np.linspace(previous, edge, count + 1)[1:])
        previous = edge
    return ref, fb, np.array(clock)


def test_cycle_phases_of_known_edges():
    errors = np.linspace(-60, 40, 20) * PS
    ref, fb, clock = wake_edges(errors)
    result = wake.cycle_phases(ref, fb, clock, RELEASE, 10, PERIOD)
    assert result["reason"] is None
    assert np.allclose(result["errors"], errors, atol=1e-15)
    assert result["counts"] == [10] * 20


def test_cycle_phases_sign_of_a_late_edge():
    ref, fb, clock = wake_edges([+30 * PS] * 20)
    assert wake.cycle_phases(ref, fb, clock, RELEASE, 10, PERIOD)["errors"][0] > 0
    ref, fb, clock = wake_edges([-30 * PS] * 20)
    assert wake.cycle_phases(ref, fb, clock, RELEASE, 10, PERIOD)["errors"][0] < 0


def test_cycle_phases_first_edge_as_the_standby_bench_reads_it():
    errors = [-120 * PS, -80 * PS] + [0.0] * 18
    ref, fb, clock = wake_edges(errors)
    ours = wake.cycle_phases(ref, fb, clock, RELEASE, 10, PERIOD)["errors"][0]
    theirs = restarts.restart_figures(ref, fb, clock, RELEASE, 10, PERIOD)["phase"]
    assert ours == pytest.approx(theirs)


def test_cycle_phases_wrong_count_is_a_reason():
    counts = [10] * 20
    counts[5] = 11
    ref, fb, clock = wake_edges([0.0] * 20, counts=counts)
    result = wake.cycle_phases(ref, fb, clock, RELEASE, 10, PERIOD)
    assert "cycle 5 counts 11" in result["reason"]


def test_cycle_phases_first_count_from_the_release_is_free():
    counts = [9] + [10] * 19
    ref, fb, clock = wake_edges([0.0] * 20, counts=counts)
    assert wake.cycle_phases(ref, fb, clock, RELEASE, 10, PERIOD)["reason"] is None


def test_cycle_phases_missing_edges_are_a_reason():
    ref, fb, clock = wake_edges([0.0] * 12)
    result = wake.cycle_phases(ref, fb, clock, RELEASE, 10, PERIOD)
    assert "12 fb edges" in result["reason"]
    assert result["errors"].size == 12
    result = wake.cycle_phases(ref, [], [], RELEASE, 10, PERIOD)
    assert "0 fb edges" in result["reason"]


def test_cycle_phases_refuses_garbled_edges():
    ref, fb, clock = wake_edges([0.0] * 20)
    with pytest.raises(MeasurementError):
        wake.cycle_phases(ref[::-1], fb, clock, RELEASE, 10, PERIOD)
    with pytest.raises(MeasurementError):
        wake.cycle_phases(ref, fb, clock, 1 * NS, 10, PERIOD)


# ------------------------------------------------------------------------------
# Release step, model difference, growth
# ------------------------------------------------------------------------------

def hold_release(step, hold_close=30 * NS):
    time = np.linspace(0, 40 * NS, 4001)
    vctrl = np.where(time < hold_close, 0.3, 0.3 + step)
    return time, vctrl


def test_release_step_of_a_known_step():
    time, vctrl = hold_release(+1.5e-3)
    assert wake.release_step(time, vctrl, 30 * NS) == pytest.approx(1.5e-3)
    time, vctrl = hold_release(-0.7e-3)
    assert wake.release_step(time, vctrl, 30 * NS) == pytest.approx(-0.7e-3)


def test_release_step_needs_the_record_around_it():
    time, vctrl = hold_release(1e-3)
    with pytest.raises(MeasurementError):
        wake.release_step(time, vctrl, 39.9 * NS)
    with pytest.raises(MeasurementError):
        wake.release_step(time, vctrl[:-1], 30 * NS)


def test_model_difference_in_both_orders():
    transistor = np.array([10, 8, 5, 1]) * PS
    model = np.array([10, 6, 9, 1]) * PS
    value, index = wake.model_difference(transistor, model)
    assert (value, index) == (pytest.approx(-4 * PS), 2)
    value, index = wake.model_difference(model, transistor)
    assert (value, index) == (pytest.approx(4 * PS), 2)


def test_model_difference_refuses_missing_cycles():
    with pytest.raises(MeasurementError):
        wake.model_difference(np.zeros(20), np.zeros(19))
    model = np.zeros(20)
    model[3] = np.nan
    with pytest.raises(MeasurementError):
        wake.model_difference(np.zeros(20), model)


def test_growth_reason():
    falling = np.linspace(-80, -5, 20) * PS
    assert wake.growth_reason(falling, falling) is None
    growing = np.linspace(-20, -200, 20) * PS
    assert "grows" in wake.growth_reason(growing, falling)
    # a model that swings as far excuses the swing
    assert wake.growth_reason(growing, growing) is None


# ------------------------------------------------------------------------------
# Sequence of the controls
# ------------------------------------------------------------------------------

def controls(ref_first=6 * NS, **moves):
    edge = lambda index: ref_first + index * PERIOD
    found = {"cp_en_fall": [edge(PUMP_OFF)], "hold_rise": [edge(HOLD_OPEN)],
             "osc_en_fall": [edge(RING_STOP)], "hold_fall": [edge(WAKE_EDGE)],
             "osc_en_rise": [0.2 * NS, edge(RELEASED) + 5 * PS],
             "cp_en_rise": [0.02 * NS, edge(RELEASED) + 8 * PS],
             "div_rst_fall": [2 * NS, edge(RELEASED)], "div_rst_rise": [edge(HELD)]}
    found.update(moves)
    return {name: np.array(values) for name, values in found.items()}


def test_sequence_edges():
    # standby write on the first edge, wake write as STANDBY is reached
    assert (wake.ENTRY_EDGES, wake.STANDBY_EDGES) == (0, 0)
    assert (wake.PUMP_EDGE, wake.WAKE_EDGE, wake.RELEASE_EDGE) == (0.5, 3.5, 10)
    assert wake.stop_time(6 * NS) == pytest.approx(6 * NS + 30 * PERIOD + wake.STOP_MARGIN)


def test_sequence_in_order():
    times, reason = wake.sequence(controls(), 6 * NS)
    assert reason is None
    assert times["release"] == pytest.approx(6 * NS + RELEASED * PERIOD)
    assert times["hold_close"] == pytest.approx(6 * NS + WAKE_EDGE * PERIOD)
    assert times["ring_start"] == pytest.approx(6 * NS + RELEASED * PERIOD + 5 * PS)


def test_sequence_out_of_order_is_a_reason():
    # pump back before the wake edge
    _, reason = wake.sequence(controls(cp_en_rise=[0.02 * NS, 6 * NS + (WAKE_EDGE - 1) * PERIOD]),
                              6 * NS)
    assert "order" in reason or "pump does not start" in reason
    # no release on wake
    _, reason = wake.sequence(controls(div_rst_fall=[2 * NS]), 6 * NS)
    assert "release is seen 1 times" in reason
    # release a period late, with the ring and the pump
    late = 6 * NS + (RELEASED + 1) * PERIOD
    _, reason = wake.sequence(controls(div_rst_fall=[2 * NS, late], osc_en_rise=[0.2 * NS, late],
                                       cp_en_rise=[0.02 * NS, late]), 6 * NS)
    assert "7.50 periods" in reason


def test_sequence_ring_started_on_the_wake_edge_is_a_reason():
    # the old sequence, ring started as hold closes
    _, reason = wake.sequence(controls(osc_en_rise=[0.2 * NS,
                                                    6 * NS + WAKE_EDGE * PERIOD + 10 * PS]),
                              6 * NS)
    assert reason == "the ring does not start on the edge that releases the dividers"


def test_sequence_pump_a_period_after_the_release_is_a_reason():
    _, reason = wake.sequence(controls(cp_en_rise=[0.02 * NS, 6 * NS + (RELEASED + 1) * PERIOD]),
                              6 * NS)
    assert reason == "the pump does not start on the edge that releases the dividers"


def test_sequence_release_soon_after_the_wake_edge_is_a_reason():
    # all three a period early, so the follower's offset has not decayed
    early = 6 * NS + (RELEASED - 1) * PERIOD
    _, reason = wake.sequence(controls(div_rst_fall=[2 * NS, early], osc_en_rise=[0.2 * NS, early],
                                       cp_en_rise=[0.02 * NS, early]), 6 * NS)
    assert "5.50 periods, not 6.5" in reason


def test_sequence_release_on_the_wrong_reference_edge_is_a_reason():
    # the whole wake a period late keeps its own spacing
    moved = {"hold_fall": [6 * NS + (WAKE_EDGE + 1) * PERIOD]}
    late = 6 * NS + (RELEASED + 1) * PERIOD
    _, reason = wake.sequence(controls(**moved, div_rst_fall=[2 * NS, late],
                                       osc_en_rise=[0.2 * NS, late], cp_en_rise=[0.02 * NS, late]),
                              6 * NS)
    assert "not on the reference edge" in reason


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_garbled_record_fails():
    with pytest.raises(MeasurementError):
        measure.read_table(CASES / "wake_garbled.txt", wake.TRACES)
    with pytest.raises(MeasurementError):
        measure.read_table(CASES / "wake_missing.txt", wake.TRACES)


def test_analysis_time_from_the_log():
    assert wake.analysis_seconds("Total analysis time (seconds) = 312.958\n") == 312.958
    with pytest.raises(MeasurementError):
        wake.analysis_seconds("ngspice-45 done\n")


def correct_runs(folder, names):
    """Two open-loop runs in lock, each leaving its log under folder."""
    runs = []
    for index, name in enumerate(names):
        (folder / f"open_{index}").mkdir(parents=True)
        log = folder / f"open_{index}" / name
        log.write_text(f"Total analysis time (seconds) = {60 * (index + 1)}\n")
        runs.append({"vctrl": 0.4 + 1e-3 * index, "drift": 0.0, "ref_delay": 10 * PS,
                     "fb": 6 * NS + 50 * PS + PERIOD * np.arange(4)})
    return runs


@pytest.mark.parametrize("names", [("loop_cycles.log", "loop_cycles.log"),
                                   ("loop_open.log", "loop_open.log")])
def test_correct_at_counts_every_open_loop_log(monkeypatch, tmp_path, names):
    runs = correct_runs(tmp_path, names)
    monkeypatch.setattr(wake, "correct_drift", lambda *args, **kwargs: runs)
    opened = wake.correct_at(SimpleNamespace(cells=None), 6, 10, 0.4, 5e9, tmp_path)
    assert opened["seconds"] == pytest.approx(180.0)
    assert opened["runs"] == 2
    assert opened["ref_first"] == pytest.approx(6 * NS + 40 * PS)


def test_correct_at_without_logs_fails(monkeypatch, tmp_path):
    runs = correct_runs(tmp_path, ("loop_cycles.log",))
    (tmp_path / "open_0" / "loop_cycles.log").unlink()
    monkeypatch.setattr(wake, "correct_drift", lambda *args, **kwargs: runs)
    with pytest.raises(MeasurementError):
        wake.correct_at(SimpleNamespace(cells=None), 6, 10, 0.4, 5e9, tmp_path)


def test_pump_table():
    assert wake.pump_table({band: 1 for band in range(8)}) == 0o11111111
    assert wake.pump_table({7: 5, 0: 2}) == (5 << 21) | 2
    with pytest.raises(MeasurementError):
        wake.pump_table({8: 1})


# ------------------------------------------------------------------------------
# Model from the same state
# ------------------------------------------------------------------------------

def model_pll():
    curve = (np.array([0.25, 0.35, 0.45]), np.array([4.5e9, 5.0e9, 5.5e9]))
    return wake.model_pll(curve, 20, {"up_a": 10e-6, "dn_a": 10e-6},
                          {"r_zero": 9e3, "c_int": 10e-12, "c_ripple": 0.5e-12, "f_ref": 250e6,
                           "vdd": 0.7, "vmid": 0.35, "reset_width": 30e-12,
                           "divider_delay": 40e-12})


def test_model_errors_start_at_the_given_phase():
    errors = wake.model_errors(model_pll(), 0.0, -50 * PS)
    assert errors.size == 20
    assert errors[0] == pytest.approx(-50 * PS, abs=0.5 * PS)
    assert abs(errors[-1]) < abs(errors[0])


def test_model_errors_follow_the_sign_of_the_held_error():
    # a held voltage too high makes a fast ring, whose fb edges come early
    high = wake.model_errors(model_pll(), +1e-3, 0.0)
    low = wake.model_errors(model_pll(), -1e-3, 0.0)
    assert high[3] < -5 * PS and low[3] > 5 * PS


# ------------------------------------------------------------------------------
# Wrapper in plain Icarus
# ------------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_wrapper_goes_through_standby_and_wake(tmp_path):
    codes = {band: 1 for band in range(8)}
    codes[6] = 3
    wake.compile_wrapper(tmp_path, wake.wrapper_defines(6, 20, codes, 9),
                         extra=[CASES / "wake_driver.sv"])
    result = subprocess.run(["vvp", "-n", str(tmp_path / "pll_ctrl_wake")], capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    rows = []
    for line in result.stdout.splitlines():
        match = re.match(r"([0-9.]+) codes (\d{3}) (\d{4}) (\d{3}) controls (\d) (\d) (\d) (\d) (\d)",
                         line)
        if match:
            rows.append((float(match.group(1)), match.group(2), match.group(3), match.group(4),
                         *[int(match.group(index)) for index in range(5, 10)]))
    assert rows, result.stdout
    settled = [row for row in rows if row[0] > 0.1]
    # codes of the lock point throughout
    assert all(row[1:4] == ("110", "1010", "011") for row in settled)
    # cp_en, hold, preset, osc_en, div_rst after each change
    states = [row[4:] for row in rows if row[0] >= 2.0]
    times = [row[0] for row in rows if row[0] >= 2.0]
    assert states == [(1, 0, 0, 1, 0),      # in lock, dividers released at 2 ns
                      (0, 0, 0, 1, 0),      # pump off
                      (0, 1, 0, 1, 0),      # hold
                      (0, 1, 0, 0, 1),      # ring stopped and dividers held
                      (0, 0, 0, 0, 1),      # wake, hold closed, ring still stopped
                      (0, 0, 0, 1, 0),      # ring and release issued for the IP's flops
                      (1, 0, 0, 1, 0)]      # pump on the rising edge that they take
    # driver reference rises at 6 ns + k 4 ns, falls 2 ns later
    assert all((time - 8.0) % 4.0 == pytest.approx(0.0) for time in times[1:6])
    assert (times[-1] - 6.0) % 4.0 == pytest.approx(0.0)
    assert times[-1] - times[4] == pytest.approx((wake.WAKE_CYCLES + 0.5) * 4.0)
    assert times[-1] - times[5] == pytest.approx(2.0)


# ------------------------------------------------------------------------------
# Whole record
# ------------------------------------------------------------------------------

def square(time, rises, falls, start=0):
    """0/VDD wave with 10 ps edges at the given times."""
    edges = sorted([(edge, 1) for edge in rises] + [(edge, 0) for edge in falls])
    points_t, points_v = [0.0], [start * VDD]
    level = start
    for edge, new in edges:
        points_t += [edge - 5 * PS, edge + 5 * PS]
        points_v += [level * VDD, new * VDD]
        level = new
    points_t.append(time[-1])
    points_v.append(level * VDD)
    return np.interp(time, points_t, points_v)


def synthetic_record(ratio=10, ref_first=6 * NS):
    """A wake with known phase errors, held error and offset left."""
    edge = lambda index: ref_first + index * PERIOD
    end = RELEASED + 21
    time = np.arange(0, edge(end), 1 * PS)
    release = edge(RELEASED) + 20 * PS
    errors = np.linspace(-100, -10, 20) * PS
    ref_rises = [edge(index) for index in range(end)]
    stopped = int(RING_STOP) + 1
    fb_rises = [edge(index) + LINE for index in range(stopped)] + [
        edge(RELEASED + 1 + index) + LINE + errors[index] for index in range(20)]
    clock = list(edge(0) + np.arange(stopped * ratio) * PERIOD / ratio)
    previous = release
    for fb in fb_rises[stopped:]:
        clock += list(np.linspace(previous, fb, ratio + 1)[1:] - 1 * PS)
        previous = fb
    hold_close = edge(WAKE_EDGE)

    # The follower's offset lifts vctrl 0.2 mV as hold closes and has
    # decayed to 0.05 mV over the held node before the release.
    vctrl = np.select([time < hold_close, time < edge(RELEASED - 2)], [0.301, 0.3012], 0.30045)
    held = np.select([time < hold_close, time < edge(RELEASED - 3)], [0.3005, 0.3008], 0.3004)
    # the detector's pulses of the first three comparisons after the release
    compared = [edge(RELEASED + 1 + index) + LINE for index in range(3)]
    ends = [max(rise, fb) + 30 * PS for rise, fb in zip(compared, fb_rises[stopped:])]
    table = {"time": time,
             "v(ref)": square(time, ref_rises, [rise + PERIOD / 2 for rise in ref_rises]),
             "v(xpll.refd)": square(time, [rise + LINE for rise in ref_rises],
                                    [rise + LINE + PERIOD / 2 for rise in ref_rises]),
             "v(fb)": square(time, fb_rises, [rise + PERIOD / 2 for rise in fb_rises]),
             "v(clk_out)": square(time, clock, [rise + PERIOD / (2 * ratio) for rise in clock]),
             "v(xpll.div_hold)": square(time, [edge(HELD)], [2 * NS, release], start=1),
             "v(xpll.osc_on)": square(time, [0.2 * NS, release + 5 * PS], [edge(RING_STOP)]),
             "v(hold)": square(time, [edge(HOLD_OPEN)], [hold_close]),
             "v(cp_en)": square(time, [20 * PS, release + 8 * PS], [edge(PUMP_OFF)]),
             "v(xpll.vctrl)": vctrl, "v(xpll.xlfilt.held)": held,
             "v(xpll.up)": square(time, compared, ends),
             "v(xpll.dn)": square(time, fb_rises[stopped:stopped + 3], ends),
             "v(early)": np.zeros(time.size)}
    return table, errors, edge


def test_wake_figures_of_a_synthetic_record():
    ratio, ref_first = 10, 6 * NS
    table, errors, edge = synthetic_record(ratio, ref_first)
    result = wake.wake_figures(table, VDD, ratio, ref_first, 0.3)
    assert result["reason"] is None
    assert np.allclose(result["errors"], errors, atol=0.5 * PS)
    assert result["counts"][1:] == [ratio] * 19
    assert result["step"] == pytest.approx(0.2e-3)
    # the held node over the period before the release, not since hold closed
    assert result["held_error"] == pytest.approx(0.4e-3, abs=1e-6)
    assert result["offset_left"] == pytest.approx(0.05e-3, abs=1e-6)
    # fb comes first, so dn lasts from it to the delayed edge and the reset
    assert result["dn_widths"] == pytest.approx([30 * PS - errors[index] for index in range(3)],
                                                abs=0.5 * PS)
    assert result["up_widths"] == pytest.approx([30 * PS] * 3, abs=0.5 * PS)


def test_wake_figures_held_error_sign():
    ratio, ref_first = 10, 6 * NS
    table, _, _ = synthetic_record(ratio, ref_first)
    assert wake.wake_figures(table, VDD, ratio, ref_first, 0.3010)["held_error"] == pytest.approx(
        -0.6e-3, abs=1e-6)


def test_wake_figures_of_the_old_sequence_fail():
    ratio, ref_first = 10, 6 * NS
    table, _, edge = synthetic_record(ratio, ref_first)
    time = table["time"]
    # the pump back on the wake edge
    moved = dict(table, **{"v(cp_en)": square(time, [20 * PS, edge(WAKE_EDGE - 0.1)],
                                               [edge(PUMP_OFF)])})
    assert "order" in wake.wake_figures(moved, VDD, ratio, ref_first, 0.3)["reason"]
    # the ring started as hold closes
    moved = dict(table, **{"v(xpll.osc_on)": square(time, [0.2 * NS, edge(WAKE_EDGE) + 10 * PS],
                                                [edge(RING_STOP)])})
    assert "ring does not start" in wake.wake_figures(moved, VDD, ratio, ref_first, 0.3)["reason"]


# ------------------------------------------------------------------------------
# Chains of the two ratios
# ------------------------------------------------------------------------------

def test_side_runs_give_holds_then_pump_and_filter(monkeypatch, tmp_path):
    order = []
    monkeypatch.setattr(restarts, "hold_run", lambda ctx, lock, seed, folder: order.append(
        ("hold", lock["ratio"], seed)) or {"release_error": 0.1e-3 * (seed or 0)})
    monkeypatch.setattr(wake, "pump_currents", lambda ctx, folder, locks: order.append("pump") or 1)
    monkeypatch.setattr(wake, "filter_at", lambda ctx, folder, *values: order.append("fit") or 2)
    locks = {ratio: {"ratio": ratio, "vctrl": 0.4, "band": 6, "code": 1} for ratio in wake.RATIOS}
    run, holds, pump, fit = wake.side_runs(None, locks, tmp_path)
    run()
    cases = [None, *wake.SEEDS]
    assert order == [("hold", ratio, seed) for ratio in wake.RATIOS for seed in cases] + ["pump", "fit"]
    assert sorted(holds[10].result(), key=lambda seed: seed or 0) == cases
    assert (pump.result(), fit.result()) == (1, 2)


def test_side_runs_pass_a_failed_hold_to_its_chain(monkeypatch, tmp_path):
    def hold(ctx, lock, seed, folder):
        if lock["ratio"] == 10:
            raise wake.SimulationError("hold deck stopped")
        return {"release_error": 0.0}
    monkeypatch.setattr(restarts, "hold_run", hold)
    monkeypatch.setattr(wake, "pump_currents", lambda ctx, folder, locks: 1)
    monkeypatch.setattr(wake, "filter_at", lambda ctx, folder, *values: 2)
    locks = {ratio: {"ratio": ratio, "vctrl": 0.4, "band": 6, "code": 1} for ratio in wake.RATIOS}
    run, holds, _, _ = wake.side_runs(None, locks, tmp_path)
    run()
    with pytest.raises(wake.SimulationError):
        holds[10].result()
    assert holds[20].result()[None] == {"release_error": 0.0}


@pytest.mark.parametrize("errors, worst", [({None: 0.1e-3, 1: -0.6e-3, 2: 0.4e-3}, 1),
                                           ({None: 0.1e-3, 1: 0.4e-3, 2: -0.6e-3}, 2)])
def test_chain_starts_the_wake_at_the_worst_release_error(monkeypatch, tmp_path, errors, worst):
    started = {}
    monkeypatch.setattr(wake, "correct_at", lambda ctx, band, ratio, vctrl, slope, folder: {
        "vctrl": vctrl + 1e-3, "ref_first": 2.5e-9})

    def wake_run(ctx, lock, ratio, codes, delay_code, vctrl_start, ref_first, folder):
        started.update(vctrl=vctrl_start, ref_first=ref_first, code=delay_code)
        return "table", 60.0
    monkeypatch.setattr(wake, "wake_run", wake_run)
    monkeypatch.setattr(wake, "calibrated_code", lambda *args: {"code": 5})
    holds = wake.Future()
    holds.set_result({seed: {"release_error": value} for seed, value in errors.items()})
    line = wake.Future()
    line.set_result([120e-12 + 15e-12 * code for code in range(32)])
    lock = {"band": 6, "vctrl": 0.4, "kvco": 10e9}
    opened, hold, table, seconds, calibration = wake.chain(None, lock, 20, holds, {}, line, {},
                                                           tmp_path)
    assert hold["seed"] == worst
    assert started["vctrl"] == pytest.approx(0.4 + 1e-3 - 0.6e-3)
    assert started["code"] == 5 and calibration == {"code": 5}
    # the pin moves by the line's difference between the loop bench's code 16 and code 5
    assert started["ref_first"] == pytest.approx(2.5e-9 + 165e-12)
    assert opened["ref_first"] == started["ref_first"] and (table, seconds) == ("table", 60.0)


def test_grid_line_sets_one_breakpoint_off_the_lattice_in_each_still_half_period():
    ref_first = 1.8e-9
    line = wake.grid_line(ref_first)
    assert line.startswith("Vgrid grid 0 PWL(0 0 ")
    values = [float(value) for value in line[len("Vgrid grid 0 PWL("):-1].split()]
    times = values[2::2]
    assert all(level == 0 for level in values[3::2])
    still = range(int(2 * (wake.WAKE_EDGE - 1)) + 1, 2 * wake.RELEASE_EDGE + 1)
    assert len(times) == len(still)
    for half, time in zip(still, times):
        corner = ref_first + half * wake.PERIOD / 2
        assert corner - wake.PERIOD / 2 < time < corner
        # off the whole-picosecond lattice of the drivers and the 2 ps step
        assert abs(time * 1e12 - round(time * 1e12)) > 0.1
