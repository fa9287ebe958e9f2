# ------------------------------------------------------------------------------
# test_loop_bench.py   loop bench arithmetic with known answers
# ------------------------------------------------------------------------------

import math
import re
import subprocess
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from benches import loop, measure, spice
from benches.spice import SimulationError
from benches.stimulus import clock_edges
from benches.steps import pll_runs
from model import transient

CASES = Path(__file__).resolve().parent / "cases"
PS    = 1e-12

HEADER = """* tt
.temp 25
.param vdd=0.7
.param res_scale=0.8
.param cap_scale=1.2
"""
FILTER = """.subckt lfilt vctrl hold preset vmid nbias vdd vss
.param r_zero   = {9k*res_scale}
.param c_int    = {10p*cap_scale}
.param c_ripple = {0.5p*cap_scale}
.ends lfilt
"""


# ------------------------------------------------------------------------------
# Filter values from the netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("9k", 9e3), ("0.5p", 0.5e-12), ("1meg", 1e6),
                                         ("10P", 10e-12), ("2.5e-3", 2.5e-3), ("3", 3.0)])
def test_spice_number(text, value):
    assert loop.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["9x", "k9", "", "1..2p"])
def test_spice_number_rejects_garbled_text(text):
    with pytest.raises(measure.MeasurementError):
        loop.spice_number(text)


def test_filter_values_at_the_corner_scales():
    values = loop.filter_values(FILTER, HEADER)
    assert values["r_zero"] == pytest.approx(7.2e3)
    assert values["c_int"] == pytest.approx(12e-12)
    assert values["c_ripple"] == pytest.approx(0.6e-12)


def test_filter_values_need_scales_and_parameters():
    with pytest.raises(measure.MeasurementError):
        loop.filter_values(FILTER, HEADER.replace(".param cap_scale=1.2\n", ""))
    with pytest.raises(measure.MeasurementError):
        loop.filter_values(FILTER.replace("{10p*cap_scale}", "10p"), HEADER)


def test_filter_values_of_the_circuit():
    cells = (Path(loop.ROOT) / "circuits" / "lfilt.sp").read_text()
    values = loop.filter_values(cells, HEADER)
    assert values["r_zero"] > 0 and values["c_int"] > values["c_ripple"] > 0


# ------------------------------------------------------------------------------
# Drift correction
# ------------------------------------------------------------------------------

def fake_open_run(lock, gain, calls, ratios=None, releases=None):
    def run(ctx, cells, band, vctrl, folder, ratio, release):
        calls.append(vctrl)
        if ratios is not None:
            ratios.append(ratio)
        if releases is not None:
            releases.append(release)
        return {"vctrl": vctrl, "drift": gain * (vctrl - lock), "fb": None,
                "ref_delay": 0.0, "fb_delay": np.array([DELAY])}
    return run


DELAY = 33 * PS


def test_correct_drift_reaches_the_limit(monkeypatch):
    calls = []
    lock, gain = 0.29473, -0.2e-9 / 0.1        # 2 ps a cycle for 1 mV
    monkeypatch.setattr(pll_runs, "open_run", fake_open_run(lock, gain, calls))

    # slope from the curve 10% off, so a secant step is needed
    slope = 0.9 * -gain * loop.LOCK_RATIO * loop.REFERENCE / loop.PERIOD
    runs = loop.correct_drift(None, None, 6, lock + 2.7e-3, slope, Path("."))
    assert abs(runs[-1]["drift"]) < pll_runs.DRIFT_LIMIT
    assert abs(runs[-1]["vctrl"] - lock) < 0.2e-3
    assert 2 <= len(runs) <= pll_runs.OPEN_RUNS


def test_correct_drift_runs_at_its_ratio(monkeypatch):
    calls, ratios = [], []
    monkeypatch.setattr(pll_runs, "open_run", fake_open_run(0.3, -1e-9, calls, ratios))
    runs = loop.correct_drift(None, None, 3, 0.31, 1e9 * 1e3, Path("."), ratio=10)
    assert ratios == [10] * len(runs)
    calls, ratios = [], []
    monkeypatch.setattr(pll_runs, "open_run", fake_open_run(0.3, -1e-9, calls, ratios))
    loop.correct_drift(None, None, 6, 0.31, 1e9 * 1e3, Path("."))
    assert set(ratios) == {loop.LOCK_RATIO}


def test_correct_drift_keeps_the_release_of_its_caller(monkeypatch):
    releases = []
    monkeypatch.setattr(pll_runs, "open_run", fake_open_run(0.3, -1e-9, [], releases=releases))
    loop.correct_drift(None, None, 6, 0.31, 1e9 * 1e3, Path("."))
    assert set(releases) == {pll_runs.CYCLES_RELEASE}
    releases.clear()
    loop.correct_drift(None, None, 6, 0.31, 1e9 * 1e3, Path("."), release=loop.LOOP_RELEASE)
    assert set(releases) == {loop.LOOP_RELEASE}


def test_correct_drift_stops_after_its_runs(monkeypatch):
    calls = []
    monkeypatch.setattr(pll_runs, "open_run", fake_open_run(0.3, -1e-9, calls))

    # a slope of the wrong size by a factor of 1000 cannot converge in time
    runs = loop.correct_drift(None, None, 6, 0.31, 1e9 * 1e3, Path("."))
    assert len(runs) <= pll_runs.OPEN_RUNS
    assert len(calls) == len(runs)


def test_correct_drift_refuses_a_rising_drift(monkeypatch):
    monkeypatch.setattr(pll_runs, "open_run", fake_open_run(0.3, +1e-9, []))
    with pytest.raises(SimulationError):
        loop.correct_drift(None, None, 6, 0.31, 1e10, Path("."))


def test_fitted_line_through_the_runs():
    slope, lock = 9.7e9, 0.2947
    runs = []
    for vctrl in (lock + 2e-3, lock - 1e-3):
        frequency = loop.LOCK_RATIO * loop.REFERENCE + slope * (vctrl - lock)
        runs.append({"vctrl": vctrl, "drift": loop.LOCK_RATIO / frequency - loop.PERIOD})
    fitted, fitted_slope = loop.fitted_line(runs, 5e9)
    assert fitted == pytest.approx(lock, abs=1e-6)
    assert fitted_slope == pytest.approx(slope, rel=1e-3)


# ------------------------------------------------------------------------------
# Settling deck
# ------------------------------------------------------------------------------

def test_settle_lines_place_the_first_fb_edge():
    lines, release, first_ref = loop.settle_lines(20, 0.2947, 9.7e9, DELAY, 12 * PS, 0.7)
    values = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith(".param")}
    first_fb = release + loop.RELEASE_DELAY - values["cycles_start"] / loop.REFERENCE
    assert first_fb == pytest.approx(loop.SETTLE_START + loop.PERIOD, abs=1e-15)
    assert first_ref == pytest.approx(first_fb - 12 * PS)

    # N oscillator periods and the delay, plus half a period, after release
    assert first_fb - release - loop.RELEASE_DELAY == pytest.approx(20.5 / 5e9 + DELAY)
    assert values["vctrl_start"] == values["vctrl_lock"] == pytest.approx(0.2947)
    code = sum(int(values[f"bit_d{bit}"]) << bit for bit in range(5))
    assert code == loop.DELAY_CODE


def test_settle_lines_pace_the_delayed_edges():
    ref_delay = 250 * PS
    lines, _, first_ref = loop.settle_lines(20, 0.2947, 9.7e9, DELAY, ref_delay, 0.7)
    source = next(line for line in lines if line.startswith("Vpace"))
    times = np.array([float(value) for value in source[source.index("(") + 1:source.rindex(")")].split()][0::2])
    # one edge before the phase step and one after it
    for edge in (first_ref + ref_delay, first_ref + 40 * loop.PERIOD + loop.PHASE_STEP + ref_delay):
        near = times[np.abs(times - edge) < 50 * PS]
        assert near.size >= 8 and np.max(np.diff(near)) <= loop.PACE_STEP * 1.0001


def test_settle_lines_move_the_reference_once():
    lines, _, first_ref = loop.settle_lines(20, 0.2947, 9.7e9, DELAY, 12 * PS, 0.7)
    source = next(line for line in lines if line.startswith("Vref_source"))
    numbers = [float(value) for value in source[source.index("(") + 1:source.rindex(")")].split()]
    times = np.array(numbers[0::2])
    falls = times[1::4]
    steps = np.diff(falls)
    assert np.sum(~np.isclose(steps, loop.PERIOD, atol=1e-15)) == 1
    assert steps[~np.isclose(steps, loop.PERIOD, atol=1e-15)][0] == pytest.approx(
        loop.PERIOD + loop.PHASE_STEP, abs=1e-15)


@pytest.mark.parametrize("ref_delay", [0.0, 250 * PS])
def test_pace_points_surround_every_edge(ref_delay):
    points = clock_edges(60e-9, loop.PERIOD, 5.988e-9, loop.PHASE_STEP, loop.STEP_TIME, 20e-12)
    pace = loop.pace_points(points, 1.8e-9, ref_delay)
    times = np.array([time for time, _ in pace])
    assert np.all(np.diff(times) > 0)
    for time, level in points[1::2]:
        near = times[np.abs(times - time - ref_delay) < 0.2e-9]
        assert near.size >= 4
        assert np.max(np.diff(near)) <= loop.PACE_STEP * 1.0001


# ------------------------------------------------------------------------------
# Model against a run
# ------------------------------------------------------------------------------

def model_record(gain=1.0, cycles=120):
    # a run record made by the model, its pump scaled by gain
    curve = loop.line_curve(0.2947, 9.7e9, 20)
    pll = transient.Pll(curve, 20, gain * 9.5e-6, gain * 9.7e-6, 9e3, 10e-12, 0.5e-12,
                        reset_width=35 * PS, divider_delay=DELAY)
    pll.start_locked(vctrl=0.2947, phase_error=-3 * PS, v_int=0.2947)
    errors = transient.phase_step_response(pll, loop.PHASE_STEP, cycles)
    first = 5
    stamps = loop.STEP_TIME + loop.PHASE_STEP + (np.arange(cycles + first) - first) * loop.PERIOD
    phase = {"time": stamps, "error": np.concatenate([np.full(first, -3 * PS), errors]),
             "count": np.ones(cycles + first, dtype=int)}
    time = np.linspace(0, stamps[-1] + loop.PERIOD, 2000)
    table = {"v(vctrl)": np.full(time.size, 0.2947), "v(xlfilt.held)": np.full(time.size, 0.2947)}
    run = {"phase": phase, "table": table, "time": time, "first_moved": first,
           "counts_ok": np.ones(cycles + first, dtype=bool), "reset_width": 35 * PS}
    return run, curve


def test_model_comparison_of_its_own_response():
    run, curve = model_record()
    passives = {"r_zero": 9e3, "c_int": 10e-12, "c_ripple": 0.5e-12}
    error, reason = loop.model_comparison(run, curve, 20, 9.5e-6, 9.7e-6, passives, DELAY, 0.7)
    assert reason is None
    assert error < 1.0


@pytest.mark.parametrize("gain", [2.0, 0.5])
def test_model_comparison_catches_a_loop_gain_off_by_two(gain):
    run, curve = model_record(gain)
    passives = {"r_zero": 9e3, "c_int": 10e-12, "c_ripple": 0.5e-12}
    error, reason = loop.model_comparison(run, curve, 20, 9.5e-6, 9.7e-6, passives, DELAY, 0.7)
    assert reason is None
    assert error > 20


def test_model_comparison_of_a_run_that_lost_an_edge():
    run, curve = model_record()
    run["counts_ok"][30] = False
    passives = {"r_zero": 9e3, "c_int": 10e-12, "c_ripple": 0.5e-12}
    error, reason = loop.model_comparison(run, curve, 20, 9.5e-6, 9.7e-6, passives, DELAY, 0.7)
    assert error == loop.NOT_REACHED
    assert "not measured" in reason


# ------------------------------------------------------------------------------
# Worse of two runs
# ------------------------------------------------------------------------------

def test_worse_picks_the_larger_magnitude_in_both_orders():
    assert loop.worse([-12 * PS, 5 * PS]) == -12 * PS
    assert loop.worse([5 * PS, -12 * PS]) == -12 * PS
    assert loop.worse([3 * PS, 7 * PS]) == 7 * PS


# ------------------------------------------------------------------------------
# Ten-cycle run figures from a written table
# ------------------------------------------------------------------------------

RISE = 10 * PS


def square(time, rises, width):
    # trapezoid pulses, high for width after each rise, edges of RISE
    wave = np.zeros_like(time)
    for rise in rises:
        wave = np.maximum(wave, np.clip((time - rise) / RISE, 0, 1)
                          * np.clip((rise + width + RISE - time) / RISE, 0, 1))
    return 0.7 * wave


LINE = 240 * PS     # refd behind the ref pin


def write_cycles(path, slip=None, charge_volts=1e-3):
    time = np.arange(0, 43e-9, 2 * PS)
    release = 2.0e-9
    clock = 0.1e-9 + np.arange(220) * 200 * PS
    first = int(np.searchsorted(clock, release))
    counts = [20] * 10
    if slip is not None:
        counts[slip] = 21
    fb = clock[first - 1 + np.cumsum(counts)] + DELAY
    # periodic refd 5 ps before fb, after the start and release pulses
    refd = np.concatenate([[loop.CYCLES_ENABLE + LINE, release - 50 * PS + LINE], fb - 5 * PS])
    widths = np.where(np.arange(refd.size) < 2, loop.PIN_PULSE, 2e-9)
    columns = {
        "v(ref)": np.max([square(time, [edge - LINE], width) for edge, width in zip(refd, widths)], axis=0),
        "v(xpll.refd)": np.max([square(time, [edge], width) for edge, width in zip(refd, widths)], axis=0),
        "v(fb)": square(time, fb, 0.8e-9),
        "v(clk_out)": square(time, clock, 100 * PS - RISE),
        "v(xpll.osc_on)": square(time, [loop.CYCLES_ENABLE + 50 * PS], 1.0),
        "v(xpll.div_hold)": 0.7 - square(time, [release - RISE / 2], 1.0),
        "v(xpll.pfd_rst)": 0.7 - square(time, [release + LINE], 1.0),
        "v(xpll.vctrl)": 0.30 + charge_volts * time / time[-1],
        "v(xpll.xlfilt.held)": 0.30 + charge_volts * time / time[-1],
        "i(vpll)": np.full(time.size, -1e-3),
    }
    lines = ["time " + " ".join(columns)]
    for row in zip(time, *columns.values()):
        lines.append(" ".join(f"{value:.15g}" for value in row))
    path.mkdir(parents=True, exist_ok=True)
    (path / "cycles.txt").write_text("\n".join(lines) + "\n")


PASSIVES = {"r_zero": 9e3, "c_int": 10e-12, "c_ripple": 0.5e-12}


def test_cycles_figures_known_answers(tmp_path):
    write_cycles(tmp_path)
    table, edges = loop.read_cycles(tmp_path, 0.7)
    figures = loop.cycles_figures(table, edges, PASSIVES, 0.7)
    assert figures["count_errors"] == 0
    assert np.allclose(figures["delays"], DELAY, atol=0.05 * PS)
    assert figures["charge"] * 1e15 == pytest.approx(10.5 * (1 - 2e-9 / 42.998e-9), rel=1e-3)
    assert figures["power"] == pytest.approx(0.7e-3, rel=1e-6)
    assert figures["spur"] < -100
    assert figures["pin_to_fb"] == pytest.approx(LINE + 5 * PS, abs=0.05 * PS)


def test_cycles_spur_and_power_start_on_the_second_periodic_refd_edge(tmp_path):
    write_cycles(tmp_path)
    table, edges = loop.read_cycles(tmp_path, 0.7)
    # neither the start nor the release pulse counts as a reference period
    assert edges["delayed"].size == edges["ref"].size + 2
    assert np.all(edges["ref"] > edges["release"] + loop.PERIOD / 2)
    fb = edges["fb"][edges["fb"] > edges["release"]]
    assert np.allclose(fb[:edges["ref"].size] - edges["ref"], 5 * PS, atol=0.05 * PS)


def test_cycles_figures_count_a_slipped_cycle(tmp_path):
    write_cycles(tmp_path, slip=4)
    table, edges = loop.read_cycles(tmp_path, 0.7)
    figures = loop.cycles_figures(table, edges, PASSIVES, 0.7)
    assert figures["count_errors"] == 1
    assert figures["counts"][4] == 21


def test_cycles_figures_sign_of_the_charge(tmp_path):
    write_cycles(tmp_path / "up", charge_volts=1e-3)
    write_cycles(tmp_path / "down", charge_volts=-1e-3)
    charges = [loop.cycles_figures(*loop.read_cycles(tmp_path / name, 0.7), PASSIVES, 0.7)["charge"]
               for name in ("up", "down")]
    assert measure.correction_sign(*charges)[0] == 1
    assert measure.correction_sign(*charges[::-1])[0] == -1


def test_read_cycles_refuses_a_table_without_the_supply_current():
    with pytest.raises(measure.MeasurementError):
        loop.read_cycles(CASES / "loop_cycles_no_current", 0.7)


def test_read_cycles_refuses_a_missing_table(tmp_path):
    with pytest.raises(measure.MeasurementError):
        loop.read_cycles(tmp_path, 0.7)


# ------------------------------------------------------------------------------
# Open-loop top level
# ------------------------------------------------------------------------------

def test_open_subcircuit_holds_the_detector_and_drops_the_pump():
    top = pll_runs.open_subcircuit((Path(loop.ROOT) / "circuits" / "pll.sp").read_text())
    lines = [line.split() for line in top.splitlines() if line.strip()]
    assert lines[0][:2] == [".subckt", "pll_open"]
    assert lines[-1] == [".ends", "pll_open"]
    pfd = [fields for fields in lines if fields[-1] == "pfd"]
    assert len(pfd) == 1 and pfd[0][1:4] == ["refd", "fb", "vdd"]
    assert not [fields for fields in lines if fields[-1] == "cp"]
    for block in ("vco", "obuf", "div2", "divm", "lfilt", "bias", "refdel"):
        assert len([fields for fields in lines if fields[-1] == block]) == 1


def test_open_subcircuit_keeps_the_restart_block():
    top = pll_runs.open_subcircuit((Path(loop.ROOT) / "circuits" / "pll.sp").read_text())
    assert "Xrestart" in top and "restart" in top.split()


def test_open_subcircuit_refuses_a_top_level_without_the_pump():
    top = (Path(loop.ROOT) / "circuits" / "pll.sp").read_text()
    without = "\n".join(line for line in top.splitlines() if not line.startswith("Xcp "))
    with pytest.raises(SimulationError):
        pll_runs.open_subcircuit(without)


def test_open_deck_instances_pll_open():
    class Context:
        def preamble(self, cells=None, extra=""):
            return "* preamble\n" + extra
    text = pll_runs.deck_text("loop_cycles.sp", Context(), "", open_loop=True)
    instances = [line.split() for line in text.splitlines() if line.startswith("Xpll ")]
    assert len(instances) == 1 and instances[0][-1] == "pll_open"
    assert ".subckt pll_open" in text
    closed = pll_runs.deck_text("loop_cycles.sp", Context(), "")
    assert [line.split()[-1] for line in closed.splitlines() if line.startswith("Xpll ")] == ["pll"]


def test_cycles_deck_clamps_vctrl_until_the_release():
    text = (spice.DECKS / "loop_cycles.sp").read_text()
    clamp = [line for line in text.splitlines() if line.startswith("Bclamp ")]
    assert len(clamp) == 1 and "xpll.vctrl" in clamp[0] and "{vctrl_start}" in clamp[0]
    control = [line for line in text.splitlines() if line.startswith("Vclamp ")]
    assert len(control) == 1 and "{release} 1 {release + 20p} 0" in control[0]


def start_table(vctrl, held):
    return {"v(xpll.vctrl)": np.array([vctrl, 0.1]), "v(xpll.xlfilt.held)": np.array([held, 0.1])}


def test_check_start_takes_a_filter_at_its_start():
    loop.check_start(start_table(0.3928, 0.3931), 0.3927, Path("open_0"))


@pytest.mark.parametrize("vctrl, held", [(0.3889, 0.3927), (0.3927, 0.0267)])
def test_check_start_refuses_a_filter_the_operating_point_moved(vctrl, held):
    # the pseudo-transient fallback's point at tt: held at 27 mV
    with pytest.raises(SimulationError, match="operating point"):
        loop.check_start(start_table(vctrl, held), 0.3927, Path("open_0"))


def test_cycles_runs_carry_their_own_shunt():
    lines = loop.cycles_lines(6, 20, 0.39, 13e-9, 1e-9, 1e-9, 5e-9, 0.7)
    options = [line for line in lines if line.startswith(".options")]
    assert len(options) == 1 and pll_runs.CYCLES_SHUNT in options[0]


@pytest.mark.parametrize("lag", [0.0, 0.15e-9, 0.3e-9])
def test_run_lengths_hold_the_last_edge(lag):
    # the first fb edge lags the release by a period, up to a ring period
    # and the divider's delay
    first_fb = loop.LOOP_RELEASE + loop.PERIOD + lag
    open_stop = loop.LOOP_RELEASE + loop.OPEN_CYCLES * loop.PERIOD + loop.LOOP_MARGIN
    closed_stop = loop.LOOP_RELEASE + loop.CLOSED_CYCLES * loop.PERIOD + loop.LOOP_MARGIN
    assert first_fb + (loop.OPEN_CYCLES - 1) * loop.PERIOD < open_stop
    last_pulse_end = first_fb + (loop.CLOSED_CYCLES - 1) * loop.PERIOD + loop.REF_OFFSET + 0.1e-9
    assert last_pulse_end < closed_stop

    # spur and power read whole periods from the second reference edge
    second_ref = first_fb + loop.PERIOD + loop.REF_OFFSET
    assert int((closed_stop - second_ref) / loop.PERIOD) == loop.CLOSED_CYCLES - 2


# ------------------------------------------------------------------------------
# Settling run's start against its own settled value
# ------------------------------------------------------------------------------

SETTLE_RELEASE = 1.5e-9


def settling_held(offset, settled=0.4165, tau=60e-9, stop=loop.SETTLE_STOP, ripple=0.0):
    """Held node starting offset away from where the run settles, decaying
    with tau, with a ripple of one reference period on top."""
    time = np.arange(0, stop + 1e-12, 5 * PS)
    held = settled + offset * np.exp(-np.clip(time - SETTLE_RELEASE, 0, None) / tau)
    held += ripple * np.sin(2 * np.pi * time / loop.PERIOD)
    return time, held


@pytest.mark.parametrize("offset", [2e-3, -0.7e-3, 0.0])
def test_start_offset_of_a_start_off_by_a_known_amount(offset):
    time, held = settling_held(offset, ripple=0.2e-3)
    # the mean of the decay over the first cycle after the release
    first = offset * 60e-9 / loop.PERIOD * (1 - np.exp(-loop.PERIOD / 60e-9))
    assert loop.start_offset(time, held, SETTLE_RELEASE) == pytest.approx(first, abs=2e-6)


def test_start_offset_needs_no_lock_point():
    # the same start against two settled values gives their difference
    time, high = settling_held(0.0, settled=0.4165)
    _, low = settling_held(0.0, settled=0.4160)
    start = np.where(time < 100e-9, high, low)
    assert loop.start_offset(time, start, SETTLE_RELEASE) == pytest.approx(0.5e-3, abs=1e-6)
    assert loop.start_offset(time, np.where(time < 100e-9, low, high),
                             SETTLE_RELEASE) == pytest.approx(-0.5e-3, abs=1e-6)


def test_start_offset_reads_the_last_cycles_only():
    # a step 25 cycles before the end lies outside the 20 settled cycles
    time, held = settling_held(0.0)
    held = np.where(time > time[-1] - 25 * loop.PERIOD, held + 1e-3, held)
    assert loop.start_offset(time, held, SETTLE_RELEASE) == pytest.approx(-1e-3, abs=1e-6)
    held = np.where(time > time[-1] - 15 * loop.PERIOD, held + 1e-3, held)
    assert loop.start_offset(time, held, SETTLE_RELEASE) == pytest.approx(-1.75e-3, abs=1e-6)


def test_start_offset_refuses_short_or_garbled_records():
    time, held = settling_held(1e-3, stop=60e-9)
    with pytest.raises(measure.MeasurementError):
        loop.start_offset(time, held, SETTLE_RELEASE)
    time, held = settling_held(1e-3)
    with pytest.raises(measure.MeasurementError):
        loop.start_offset(time, held[:-1], SETTLE_RELEASE)
    with pytest.raises(measure.MeasurementError):
        loop.start_offset(time[::-1], held, SETTLE_RELEASE)
    with pytest.raises(measure.MeasurementError):
        loop.start_offset(time, np.where(time > 300e-9, np.nan, held), SETTLE_RELEASE)


def test_settle_figures_give_the_start_offset(tmp_path, monkeypatch):
    time, held = settling_held(-1.2e-3, tau=20e-9, stop=loop.SETTLE_STOP)
    ref = 2.0e-9 + np.arange(130) * loop.PERIOD
    fb = ref + 3 * PS
    # the pin leads refd by the line, which no figure may read
    table = {"time": time, "v(ref)": square(time, ref - LINE, 2e-9),
             "v(refd)": square(time, ref, 2e-9), "v(fb)": square(time, fb, 60 * PS),
             "v(vctrl)": held, "v(xlfilt.held)": held,
             "v(up)": square(time, ref, 30 * PS), "v(dn)": square(time, fb, 30 * PS)}
    monkeypatch.setattr(measure, "read_table", lambda path, names: table)
    run = loop.settle_figures(tmp_path, 0.7, SETTLE_RELEASE, 0)
    first = -1.2e-3 * 20e-9 / loop.PERIOD * (1 - np.exp(-loop.PERIOD / 20e-9))
    assert run["start_offset"] == pytest.approx(first, abs=2e-6)
    assert run["static"] == pytest.approx(3 * PS, abs=0.1 * PS)


# ------------------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------------------

def test_correct_drift_stops_at_the_first_run_under_the_limit(monkeypatch):
    calls = []
    monkeypatch.setattr(pll_runs, "open_run", fake_open_run(0.3, -1e-9, calls))
    runs = loop.correct_drift(None, None, 6, 0.3 + 0.1e-3, 1e9 * 1e3, Path("."))
    assert len(runs) == len(calls) == 1


def test_correct_drift_runs_no_point_twice(monkeypatch):
    calls = []
    lock, gain = 0.29473, -0.2e-9 / 0.1
    monkeypatch.setattr(pll_runs, "open_run", fake_open_run(lock, gain, calls))
    slope = 0.5 * -gain * loop.LOCK_RATIO * loop.REFERENCE / loop.PERIOD
    runs = loop.correct_drift(None, None, 6, lock + 2.7e-3, slope, Path("."))
    assert len(set(calls)) == len(calls) == len(runs)
    assert all(abs(run["drift"]) >= pll_runs.DRIFT_LIMIT for run in runs[:-1])


def fake_ngspice(state, pause=0.05):
    def run(command, **options):
        with state["lock"]:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        time.sleep(pause)
        with state["lock"]:
            state["now"] -= 1
        return subprocess.CompletedProcess(command, 0, "Total analysis time (seconds) = 1\n", "")
    return run


def test_side_by_side_holds_ngspice_to_its_slots(tmp_path, monkeypatch):
    state = {"lock": threading.Lock(), "now": 0, "most": 0}
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice(state))
    monkeypatch.setattr(spice, "write_spiceinit", lambda folder, solver="sparse": None)
    results = spice.side_by_side(
        lambda index=index: (index, spice.run("* deck\n.end\n", tmp_path / f"run{index}"))
        for index in range(8))
    assert [index for index, _ in results] == list(range(8))
    assert state["most"] == spice.RUNS_AT_ONCE == 3


def test_side_by_side_raises_the_first_failure_after_all_end():
    ended = []

    def job(index):
        time.sleep(0.01 * (4 - index))
        ended.append(index)
        if index in (1, 3):
            raise SimulationError(f"job {index}")
        return index

    with pytest.raises(SimulationError, match="job 1"):
        spice.side_by_side(lambda index=index: job(index) for index in range(4))
    assert sorted(ended) == [0, 1, 2, 3]
    assert spice.side_by_side([]) == []


# ------------------------------------------------------------------------------
# Restart sequence through the new top level
# ------------------------------------------------------------------------------

def pll_ports():
    text = (Path(loop.ROOT) / "circuits" / "pll.sp").read_text()
    joined = text.replace("\n+", " ")
    line = next(line for line in joined.splitlines() if line.startswith(".subckt pll "))
    return line.split()[2:]


def test_reference_points_give_two_pulses_then_the_clock():
    points = pll_runs.reference_points(30e-9, loop.CYCLES_ENABLE, loop.LOOP_RELEASE, 4.8e-9)
    times = np.array([time for time, _ in points])
    levels = np.array([level for _, level in points])
    assert np.all(np.diff(times) >= 0)
    rises = times[1:][(levels[1:] == 1) & (levels[:-1] == 0)] - 20e-12
    assert rises[:3] == pytest.approx([loop.CYCLES_ENABLE, loop.LOOP_RELEASE, 4.8e-9])
    assert np.allclose(np.diff(rises[2:]), loop.PERIOD)


def test_reference_points_refuse_a_clock_inside_the_release_pulse():
    with pytest.raises(SimulationError):
        pll_runs.reference_points(30e-9, loop.CYCLES_ENABLE, loop.LOOP_RELEASE, loop.LOOP_RELEASE + 0.1e-9)


def test_logic_levels_are_set_before_the_edges_that_retime_them():
    lines = "\n".join(loop.cycles_lines(6, 20, 0.3, 45e-9, loop.LOOP_RELEASE, loop.LOOP_RELEASE,
                                         4.8e-9, 0.7)).splitlines()
    sources = {line.split()[0]: line for line in lines if line.startswith("V")}

    def pwl(name):
        text = sources[name]
        numbers = [float(value) for value in text[text.index("(") + 1:text.rindex(")")].split()]
        return list(zip(numbers[0::2], numbers[1::2]))

    # the kit driver inverts: a source at 0 V puts the level high
    enable = [time for time, volts in pwl("Vosc_en_source") if volts == 0]
    release = [time for time, volts in pwl("Vdiv_rst_source") if volts == 0.7]
    assert enable[0] + 20e-12 < loop.CYCLES_ENABLE
    assert loop.CYCLES_ENABLE + loop.PIN_PULSE < release[0] < release[0] + 20e-12 < loop.LOOP_RELEASE
    assert any(line.startswith("Xref_driver 0 vdd_drive ref_drive ref ") for line in lines)


def test_cycles_deck_instances_the_top_level_with_every_port():
    text = (spice.DECKS / "loop_cycles.sp").read_text()
    instance = next(line.split() for line in text.splitlines() if line.startswith("Xpll "))
    assert len(instance) - 2 == len(pll_ports())
    assert instance[1 + pll_ports().index("early")] == "early"
    assert re.search(r"^Cw_early\s+early\s+0\s+\{wire_cap\}", text, re.MULTILINE)
    for bit in range(4):
        assert re.search(rf"^Xd{bit}\s+0 vdd_drive d{bit}s\s+d{bit}\s", text, re.MULTILINE)
    assert not re.search(r"^V(ref|en|rst)\s", text, re.MULTILINE)


def test_settle_deck_compares_refd_with_fb():
    text = (spice.DECKS / "loop_settle.sp").read_text()
    pfd = next(line.split() for line in text.splitlines() if line.startswith("Xpfd "))
    assert pfd[1:3] == ["refd", "fb"]
    refdel = next(line.split() for line in text.splitlines() if line.startswith("Xrefdel "))
    assert refdel[1] == "ref" and refdel[7] == "refd" and refdel[-1] == "refdel"
    # the restart block's loads on refd: one flop clock, held in reset, and
    # the inverter before the sampler's D
    loads = [line.split() for line in text.splitlines() if line.startswith("Xload_")]
    flops = [fields for fields in loads if fields[-1] == "DFFASRHQNx1_ASAP7_75t_L"]
    inverters = [fields for fields in loads if fields[-1] == "INVx1_ASAP7_75t_L"]
    assert sum(fields[3] == "refd" for fields in flops) == 1
    assert all(fields[5] == "0" for fields in flops)
    assert [fields[3] for fields in inverters] == ["refd"]


def test_full_loop_deck_instances_the_top_level():
    class Context:
        vdd = 0.7

        def preamble(self, cells=None, extra=""):
            return f"* preamble\n.include {Path(loop.ROOT) / 'circuits' / 'pll.sp'}\n" + extra
    deck = loop.loop_deck(Context(), "", 6, 0.3, [], {})
    instance = next(line.split() for line in deck.splitlines() if line.startswith("Xpll "))
    assert len(instance) - 2 == len(pll_ports())
    assert "v(xpll.refd)" in next(line for line in deck.splitlines() if line.startswith("wrdata"))
    source = next(line for line in deck.splitlines() if line.startswith("Vref_source"))
    numbers = [float(value) for value in source[source.index("(") + 1:source.rindex(")")].split()]
    falls = [time for time, volts in zip(numbers[0::2], numbers[1::2])][1::4]
    # the ring's start pulse, then the clock from the release on
    assert falls[0] == pytest.approx(loop.CYCLES_ENABLE)
    assert falls[1] == pytest.approx(loop.RELEASE_TIME)


def test_stored_run_reads_the_periodic_refd_edges():
    table, edges = loop.read_cycles(CASES / "loop_cycles_refd", 0.7)
    assert edges["delayed"].size == 5 and edges["ref"].size == 3
    assert edges["ref"] - edges["pin"][2:] == pytest.approx([LINE] * 3, abs=0.05 * PS)
    loop.check_restart(edges, loop.CYCLES_ENABLE, loop.LOOP_RELEASE)
    fb = edges["fb"][edges["fb"] > edges["release"]]
    assert loop.pin_delay(edges["pin"][edges["pin"] > edges["release"] + loop.PERIOD / 2], fb) \
        == pytest.approx(LINE + 3 * PS, abs=0.05 * PS)


def test_stored_run_armed_after_the_first_periodic_edge_fails():
    _, edges = loop.read_cycles(CASES / "loop_cycles_armed_late", 0.7)
    with pytest.raises(SimulationError, match="pfd_rst"):
        loop.check_restart(edges, loop.CYCLES_ENABLE, loop.LOOP_RELEASE)
    # the open-loop runs hold the detector and do not ask
    loop.check_restart(edges, loop.CYCLES_ENABLE, loop.LOOP_RELEASE, armed=False)


def test_stored_run_with_a_ring_running_before_its_edge_fails():
    _, edges = loop.read_cycles(CASES / "loop_cycles_ring_early", 0.7)
    with pytest.raises(SimulationError, match="osc_on"):
        loop.check_restart(edges, loop.CYCLES_ENABLE, loop.LOOP_RELEASE, armed=False)


def test_release_on_the_wrong_pulse_fails():
    _, edges = loop.read_cycles(CASES / "loop_cycles_refd", 0.7)
    with pytest.raises(SimulationError):
        loop.check_restart(edges, loop.CYCLES_ENABLE, loop.LOOP_RELEASE + loop.PERIOD)


RUSAGE_ALL = """Total iterations = 179814
Transient iterations = 179162
Transient timepoints = 63368
Accepted timepoints = 63368
Rejected timepoints = 0
Transient iterations for the last time point = 0
"""


def test_step_usage_reads_points_rejected_and_iterations():
    assert loop.step_usage(RUSAGE_ALL) == {"points": 63368, "rejected": 0, "iterations": 179162}


def test_step_usage_without_rusage_all_fails():
    with pytest.raises(measure.MeasurementError, match="Rejected timepoints"):
        loop.step_usage(RUSAGE_ALL.replace("Rejected timepoints = 0\n", ""))


def test_settling_deck_prints_rusage_all():
    text = (spice.DECKS / "loop_settle.sp").read_text()
    assert "\nrusage all\n" in text
