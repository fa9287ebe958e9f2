# ------------------------------------------------------------------------------
# test_standby_restart.py   follower seeds, logic delays and restart from standby
# ------------------------------------------------------------------------------

import json
import re
from math import nan
from pathlib import Path

import numpy as np
import pytest

from benches import mismatch, standby
from benches.measure import MeasurementError
from benches.settings import TRANSISTOR_MAX_STEP
from benches.spice import ROOT, SimulationError
from benches.steps import restarts

CASES = Path(__file__).resolve().parent / "cases"
LFILT = (ROOT / "circuits" / "lfilt.sp").read_text()

PS     = 1e-12
NS     = 1e-9
MV     = 1e-3
VDD    = 0.7
PERIOD = standby.PERIOD
RISE   = 20 * PS


# ------------------------------------------------------------------------------
# Follower seeds
# ------------------------------------------------------------------------------

def test_follower_offset_of_single_draws():
    quiet = {name: 0.0 for name in standby.FOLLOWER_WEIGHTS}
    # a lowered input threshold in the nmos half pushes follow up by half of it
    assert standby.follower_offset({**quiet, "Nfon1": 10 * MV}) == pytest.approx(5 * MV)
    assert standby.follower_offset({**quiet, "Nfon2": 10 * MV}) == pytest.approx(-5 * MV)
    # and in the pmos half pulls it down
    assert standby.follower_offset({**quiet, "Nfop1": 10 * MV}) == pytest.approx(-5 * MV)
    assert standby.follower_offset({**quiet, "Nfomb": -4 * MV}) == pytest.approx(2 * MV)
    # devices outside the follower do not count
    assert standby.follower_offset({**quiet, "Nt1n": 30 * MV}) == 0.0
    with pytest.raises(MeasurementError, match="Nfop2"):
        standby.follower_offset({name: 0.0 for name in quiet if name != "Nfop2"})
    with pytest.raises(MeasurementError):
        standby.follower_offset({**quiet, "Nfon1": nan})


def test_follower_sigma_of_the_eight_fin_pairs():
    # eight devices of 8 fins at half weight: sqrt(8 / 4) * 15 mV / sqrt(8)
    assert standby.follower_sigma(LFILT) == pytest.approx(7.5 * MV)
    assert standby.follower_sigma(LFILT, 30 * MV) == pytest.approx(15 * MV)


def test_worst_offsets_in_both_orders():
    offsets = {1: 3 * MV, 2: -9 * MV, 3: 12 * MV, 4: -1 * MV, 5: 7 * MV, 6: -20 * MV}
    assert standby.worst_offsets(offsets, each_way=2) == [3, 5, 6, 2]
    reverse = dict(reversed(list(offsets.items())))
    assert standby.worst_offsets(reverse, each_way=2) == [3, 5, 6, 2]
    assert standby.worst_offsets(offsets, each_way=1) == [3, 6]
    # equal offsets keep the lower seed
    assert standby.worst_offsets({9: 5 * MV, 4: 5 * MV, 7: -1 * MV}, each_way=1) == [4, 7]


def test_worst_offsets_refuse_a_short_or_garbled_pool():
    with pytest.raises(MeasurementError, match="1 negative"):
        standby.worst_offsets({1: 3 * MV, 2: 4 * MV, 3: -1 * MV}, each_way=2)
    with pytest.raises(MeasurementError):
        standby.worst_offsets({1: 3 * MV, 2: nan, 3: -1 * MV, 4: -2 * MV}, each_way=1)
    with pytest.raises(MeasurementError):
        standby.worst_offsets({1: 3 * MV, 2: -1 * MV}, each_way=0)


def test_restart_seeds_hold_the_worst_draws_of_the_pool():
    seeds, offsets = standby.restart_seeds(LFILT, pool=range(1, 61), each_way=2)
    assert set(offsets) == set(range(1, 61))
    # the drawn offset of each seed, computed here from its own draws
    for seed in (1, 17, 60):
        draws = mismatch.draws(LFILT, "lfilt", seed)
        expected = sum(weight * draws[name] for name, weight in standby.FOLLOWER_WEIGHTS.items())
        assert offsets[seed] == pytest.approx(expected)
    ranked = sorted(offsets, key=lambda seed: offsets[seed])
    assert seeds == [ranked[-1], ranked[-2], ranked[0], ranked[1]]
    # a larger pool keeps the worst of the smaller one unless it finds worse
    wider, wider_offsets = standby.restart_seeds(LFILT, pool=range(1, 121), each_way=2)
    assert wider_offsets[wider[0]] >= offsets[seeds[0]]
    assert wider_offsets[wider[2]] <= offsets[seeds[2]]


def test_the_bench_pool_reaches_three_sigma_each_way():
    seeds, offsets = standby.restart_seeds(LFILT)
    sigma = standby.follower_sigma(LFILT)
    assert offsets[seeds[0]] >= 3 * sigma
    assert offsets[seeds[standby.SEEDS_EACH_WAY]] <= -3 * sigma


# ------------------------------------------------------------------------------
# Logic delays
# ------------------------------------------------------------------------------

def test_read_delays_maps_the_corners():
    path = CASES / "logic_delays.json"
    slow = standby.read_delays(path, "ss")
    fast = standby.read_delays(path, "ff")
    typical = standby.read_delays(path, "tt")
    assert set(slow) == {"hold", "osc_en", "div_rst", "cp_en"}
    assert slow["hold"]["fall"] == pytest.approx(110 * PS)
    assert slow["osc_en"]["rise"] == pytest.approx(95 * PS)
    assert fast["div_rst"]["fall"] == pytest.approx(55 * PS)
    assert typical["div_rst"]["fall"] == pytest.approx(80 * PS)
    assert typical["hold"]["rise"] == pytest.approx(80 * PS)


def test_read_delays_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        standby.read_delays(tmp_path / "logic_delays.json", "ss")
    with pytest.raises(MeasurementError, match="not JSON"):
        standby.read_delays(CASES / "logic_delays_garbled.json", "ss")
    no_fast = CASES / "logic_delays_no_fast.json"
    assert standby.read_delays(no_fast, "ss")["cp_en"]["rise"] == pytest.approx(98 * PS)
    for corner in ("ff", "tt"):
        with pytest.raises(MeasurementError, match="no fast hold rise_ns"):
            standby.read_delays(no_fast, corner)
    with pytest.raises(MeasurementError, match="is not a number"):
        standby.read_delays(CASES / "logic_delays_text_value.json", "ss")
    with pytest.raises(MeasurementError, match="no flow corner"):
        standby.read_delays(CASES / "logic_delays.json", "nokit")


def test_read_delays_needs_the_falling_launch_of_the_retimed_controls(tmp_path):
    table = json.loads((CASES / "logic_delays.json").read_text())
    path = tmp_path / "logic_delays.json"
    table["launching_edge"]["osc_en"]["rise"] = "rise"
    path.write_text(json.dumps(table))
    with pytest.raises(MeasurementError, match="osc_en rise leaves on the rise edge"):
        standby.read_delays(path, "ss")
    del table["launching_edge"]
    path.write_text(json.dumps(table))
    with pytest.raises(MeasurementError, match="no launching edge"):
        standby.read_delays(path, "ss")


# ------------------------------------------------------------------------------
# Restart from standby
# ------------------------------------------------------------------------------

def level(time, changes, start):
    """A 0/1 wave with 20 ps ramps at the given times, in volts."""
    wave = np.full(time.size, float(start))
    value = start
    for moment in changes:
        value = 1 - value
        ramp = np.clip((time - moment) / RISE + 0.5, 0.0, 1.0)
        wave = np.where(time >= moment - RISE / 2, value * ramp + (1 - value) * (1 - ramp), wave)
    return wave * VDD


def clock(time, rises, high):
    return level(time, sorted([*rises, *(np.asarray(rises) + high)]), 0)


def restart_record(path, n_ratio=10, phase=30 * PS, offset=20 * MV, hold_delay=110 * PS,
                   start_delay=95 * PS, release_delay=105 * PS, ring=True, line=240 * PS,
                   arm_delay=60 * PS, early=None, stale=False):
    """A wrdata record of a restart with every edge placed: ref from 0.5 ns
    and refd a line delay later, hold falling after the wake edge, osc_on and
    div_hold after the release edge, pfd_rst after the releasing edge's
    delayed edge, fb one period after the release edge plus the line delay
    plus phase, the sampler's reading and the detector's pulses."""
    stop = restarts.FULL_STOP
    time = np.arange(0.0, stop, 1 * PS)
    rises = restarts.FIRST_RISE + PERIOD * np.arange(int(stop / PERIOD) + 1)
    hold = restarts.WAKE + hold_delay
    start = standby.RELEASE_EDGE + start_delay
    release = standby.RELEASE_EDGE + release_delay
    armed = standby.RELEASE_EDGE + line + arm_delay
    first = standby.RELEASE_EDGE + PERIOD + line + phase
    fb = first + PERIOD * np.arange(3) if ring else np.array([])
    tick = PERIOD / n_ratio
    clocks = first - 30 * PS - (n_ratio - 1) * tick + tick * np.arange(3 * n_ratio + 2)
    clocks = clocks[clocks > release] if ring else np.array([])
    delayed = standby.RELEASE_EDGE + line + PERIOD * np.arange(1, 4)
    reset = 30 * PS
    up = [(edge, max(edge, fb_edge) + reset) for edge, fb_edge in zip(delayed, fb)]
    dn = [(fb_edge, max(edge, fb_edge) + reset) for edge, fb_edge in zip(delayed, fb)]
    if stale:
        up[0] = (standby.RELEASE_EDGE + line, fb[0] + reset)
    reading = (phase < 0) if early is None else early

    held = np.full(time.size, 0.3)
    vctrl = held + offset * np.where(time < hold, 1.0, np.exp(-(time - hold) / (6 * NS)))
    columns = {"v(ref)": clock(time, rises, PERIOD / 2),
               "v(refd)": clock(time, rises + line, PERIOD / 2),
               "v(fb)": clock(time, fb, 2 * tick),
               "v(clk_out)": clock(time, clocks, tick / 2),
               "v(div_hold)": level(time, [release], 1),
               "v(osc_on)": level(time, [start], 0),
               "v(hold)": level(time, [hold], 1),
               "v(vctrl)": vctrl, "v(xlfilt.held)": held,
               "v(up)": pulses(time, up if ring else []),
               "v(dn)": pulses(time, dn if ring else []),
               "v(early)": level(time, [first + 60 * PS], 0) if reading and ring
               else np.zeros(time.size),
               "v(pfd_rst)": level(time, [armed], 1)}
    rows = [" time " + " ".join(columns)]
    table = np.column_stack([time, *columns.values()])
    rows += [" " + " ".join(f"{value:.15e}" for value in row) for row in table]
    path.write_text("\n".join(rows) + "\n")
    return {"hold": hold, "start": start, "release": release, "clocks": clocks, "armed": armed}


def pulses(time, spans):
    wave = np.zeros(time.size)
    for begin, end in spans:
        wave = np.maximum(wave, level(time, [begin, end], 0) / VDD)
    return wave * VDD


@pytest.mark.parametrize("n_ratio, phase", [(10, 30 * PS), (20, -45 * PS)])
def test_read_restart_known_edges(tmp_path, n_ratio, phase):
    path = tmp_path / "standby_restart.txt"
    placed = restart_record(path, n_ratio, phase)
    result = restarts.read_restart(path, VDD, n_ratio, 0.0)
    assert result["reason"] is None
    assert result["phase"] == pytest.approx(phase, abs=0.1 * PS)
    assert result["pin_delay"] == pytest.approx(240 * PS + phase, abs=0.1 * PS)
    assert result["line_delay"] == pytest.approx(240 * PS, abs=0.1 * PS)
    assert result["counts"] == [n_ratio, n_ratio]
    assert result["release"] == pytest.approx(placed["release"], abs=0.1 * PS)
    assert result["delays"]["hold"] == pytest.approx(110 * PS, abs=0.1 * PS)
    assert result["delays"]["osc_en"] == pytest.approx(95 * PS, abs=0.1 * PS)
    assert result["delays"]["div_rst"] == pytest.approx(105 * PS, abs=0.1 * PS)
    assert result["offset"] == pytest.approx(20 * MV, rel=1e-3)
    decayed = 20 * MV * np.exp(-(placed["start"] - placed["hold"]) / (6 * NS))
    assert result["residual"] == pytest.approx(decayed, rel=1e-3)
    assert result["first_clock"] == pytest.approx(placed["clocks"][0] - placed["release"],
                                                  abs=0.1 * PS)
    assert result["early"] == (phase < 0)
    assert result["arm_edge"] == 1
    assert result["armed_after"] == pytest.approx(60 * PS, abs=0.1 * PS)
    assert len(result["up_widths"]) == 3 and len(result["dn_widths"]) == 3
    assert max(result["up_widths"] + result["dn_widths"]) == pytest.approx(abs(phase) + 30 * PS,
                                                                         abs=0.2 * PS)


def test_read_restart_stale_up_and_late_arming(tmp_path):
    path = tmp_path / "standby_restart.txt"
    # armed before the delayed releasing edge, which then sets UP until fb
    restart_record(path, arm_delay=-200 * PS, stale=True)
    result = restarts.read_restart(path, VDD, 10, 0.0)
    assert result["arm_edge"] == 0
    assert standby.first_pulse([result]) > PERIOD / 2
    # armed a whole period late misses the first comparison
    restart_record(path, arm_delay=PERIOD + 10 * PS)
    assert restarts.read_restart(path, VDD, 10, 0.0)["arm_edge"] == 0


def test_read_restart_test_run_needs_one_fb_edge(tmp_path):
    path = tmp_path / "standby_restart.txt"
    restart_record(path, phase=-20 * PS)
    result = restarts.read_restart(path, VDD, 10, 0.0, fb_needed=1)
    assert result["reason"] is None
    assert result["counts"] == [10]
    assert np.isnan(result["interval_error"])
    assert result["pin_delay"] == pytest.approx(220 * PS, abs=0.1 * PS)


def test_read_restart_negative_offset_and_swapped_delays(tmp_path):
    path = tmp_path / "standby_restart.txt"
    restart_record(path, offset=-15 * MV, start_delay=130 * PS, release_delay=60 * PS)
    result = restarts.read_restart(path, VDD, 10, 0.0)
    assert result["offset"] == pytest.approx(-15 * MV, rel=1e-3)
    assert result["residual"] < 0
    assert result["delays"]["osc_en"] == pytest.approx(130 * PS, abs=0.1 * PS)
    assert result["delays"]["div_rst"] == pytest.approx(60 * PS, abs=0.1 * PS)


def test_read_restart_without_a_ring_gives_a_reason(tmp_path):
    path = tmp_path / "standby_restart.txt"
    restart_record(path, ring=False)
    result = restarts.read_restart(path, VDD, 10, 0.0)
    assert "0 fb edges" in result["reason"]
    assert np.isnan(result["phase"])


def test_read_restart_wrong_count_gives_a_reason(tmp_path):
    path = tmp_path / "standby_restart.txt"
    restart_record(path, n_ratio=10)
    assert "not 12" in restarts.read_restart(path, VDD, 12, 0.0)["reason"]


def test_read_restart_missing_column_or_control_edge_fails(tmp_path):
    path = tmp_path / "standby_restart.txt"
    restart_record(path, release_delay=40 * NS)
    with pytest.raises(MeasurementError, match="div_hold falls 0 times"):
        restarts.read_restart(path, VDD, 10, 0.0)
    # a hold deck's record has no ref, fb or clock column
    with pytest.raises(MeasurementError, match="no vector v\\(ref\\)"):
        restarts.read_restart(CASES / "standby_hold_no_hold.txt", VDD, 10, 0.0)


def test_restart_run_failure_comes_back_as_a_reason(tmp_path, monkeypatch):
    def fails(*args, **kwargs):
        raise SimulationError("timestep too small twice")

    class Context:
        cells = LFILT
        vdd = VDD

    monkeypatch.setattr(restarts, "run_deck", fails)
    lock = {"band": 3, "code": 1, "vctrl": 0.3, "kvco": 3e9}
    delays = standby.read_delays(CASES / "logic_delays.json", "ss")
    result = standby.restart_run(Context(), lock, 10, 0.4 * MV, 1, delays, tmp_path, 8)
    assert "timestep too small" in result["reason"]
    assert np.isnan(result["phase"])


def test_worst_restart_in_both_orders():
    good = {"reason": None, "phase": -20 * PS}
    worse = {"reason": None, "phase": 35 * PS}
    failed = {"reason": "0 fb edges", "phase": nan}
    assert standby.worst_restart({1: good, 2: worse}) == 2
    assert standby.worst_restart({2: worse, 1: good}) == 2
    assert standby.worst_restart({1: good, 3: failed, 2: worse}) == 3
    assert standby.worst_restart({3: failed, 1: good}) == 3
    with pytest.raises(MeasurementError):
        standby.worst_restart({})


def test_stopped_lines_place_the_controls_at_the_logic_delays():
    delays = standby.read_delays(CASES / "logic_delays.json", "ss")
    lock = {"band": 5, "code": 1, "vctrl": 0.31}
    text = "\n".join(restarts.stopped_lines(lock, 20, 9, 0.3104, delays, VDD, restarts.FULL_STOP))
    assert re.search(r"^\.param vheld\s+= 0\.3104$", text, re.MULTILINE)
    assert re.search(r"^\.param stopped_part\s+= 1$", text, re.MULTILINE)
    assert ".ic v(xlfilt.held)={vheld}" in text
    assert f".param stop_time  = {standby.SPLIT:.9g}" in text
    assert f".param max_step   = {standby.STOPPED_STEP:.9g}" in text
    hold = restarts.WAKE + 110 * PS
    # osc_en and div_rst leave the logic on the falling edge before the release
    start = standby.RELEASE_EDGE - PERIOD / 2 + 95 * PS
    release = standby.RELEASE_EDGE - PERIOD / 2 + 105 * PS
    # code 9 on the delay line, bits 0 and 3 high, through inverting drivers
    assert "Vd0_source d0_drive 0 0" in text and "Vd1_source d1_drive 0 0.7" in text
    assert "Vd3_source d3_drive 0 0" in text and "Vd4_source d4_drive 0 0.7" in text
    # the kit driver inverts, so each PWL steps the other way
    assert f"{hold:.15g} 0 {hold + RISE:.15g} 0.7" in text
    assert f"{start:.15g} 0.7 {start + RISE:.15g} 0" in text
    assert f"{release:.15g} 0 {release + RISE:.15g} 0.7" in text
    assert "Vcp_en_source cp_en_drive 0 0.7" in text


def test_started_lines_carry_the_nodes_and_shift_the_controls():
    delays = standby.read_delays(CASES / "logic_delays.json", "ss")
    lock = {"band": 5, "code": 1, "vctrl": 0.31}
    voltages = {"vctrl": 0.3101, "xlfilt.held": 0.3104, "xvco.r2": 0.7}
    text = "\n".join(restarts.started_lines(lock, 20, 8, voltages, delays, VDD,
                                           restarts.FULL_STOP))
    assert re.search(r"^\.param stopped_part\s+= 0$", text, re.MULTILINE)
    assert ".ic v(vctrl)=0.3101 v(xlfilt.held)=0.3104 v(xvco.r2)=0.7" in text
    assert "{vheld}" not in text
    stop = standby.RELEASE_EDGE + 3 * PERIOD + restarts.RESTART_MARGIN
    assert f".param stop_time  = {stop - standby.SPLIT:.9g}" in text
    assert f".param max_step   = {TRANSISTOR_MAX_STEP:.9g}" in text
    # hold fell before the split, so its driver's source sits high from zero
    assert "Vhold_source hold_drive 0 PWL(0 0.7)" in text
    # osc_en and div_rst left the logic on the falling edge before the split,
    # so they sit at their new levels from zero and the IP's flops take them
    assert pwl(text, "osc_en") == pytest.approx([0, 0], abs=1e-18)
    assert pwl(text, "div_rst") == pytest.approx([0, 0.7], abs=1e-18)
    # the releasing ref edge lands half a nanosecond after the new zero
    edge = standby.RELEASE_EDGE - standby.SPLIT
    assert pwl(text, "ref")[:6] == pytest.approx([0, 0.7, edge, 0.7, edge + RISE, 0], abs=1e-18)


def pwl(text, port):
    """The numbers of one driver's PWL source."""
    line = next(line for line in text.splitlines() if line.startswith(f"V{port}_source "))
    return [float(value) for value in line.partition("PWL(")[2].rstrip(")").split()]


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

LINE = [120 * PS + 15 * PS * code for code in range(32)]


@pytest.mark.parametrize("pin_delay, code", [(200 * PS, 5), (121 * PS, 0), (345 * PS, 15),
                                             (269.9 * PS, 9), (270 * PS, 10),
                                             (590 * PS, 31), (584 * PS, 30)])
def test_calibrate_keeps_the_longest_line_delay_under_the_restart_delay(pin_delay, code):
    found, readings, at_limit = standby.calibrate(pin_delay, LINE)
    assert found == code
    assert [trial for trial, _ in readings][0] == 16
    assert len(readings) == 5
    assert LINE[found] <= pin_delay
    assert at_limit == (code in (0, 31))


def test_calibrate_outside_the_line_gives_the_nearest_code():
    assert standby.calibrate(100 * PS, LINE)[0::2] == (0, True)
    assert standby.calibrate(700 * PS, LINE)[0::2] == (31, True)
    with pytest.raises(MeasurementError):
        standby.calibrate(200 * PS, LINE[:16])
    with pytest.raises(MeasurementError):
        standby.calibrate(nan, LINE)


def test_sampler_disagreements_and_first_pulse():
    def run(phase, early, widths=(40 * PS,)):
        return {"reason": None, "phase": phase, "early": early, "up_widths": list(widths),
                "dn_widths": list(widths)}
    agreed = [run(-20 * PS, True), run(30 * PS, False), run(3 * PS, True)]
    assert standby.sampler_disagreements(agreed) == 0
    assert standby.sampler_disagreements(agreed + [run(-20 * PS, False)]) == 1
    assert standby.sampler_disagreements([run(20 * PS, None)]) == 1
    assert standby.first_pulse(agreed) == pytest.approx(40 * PS)
    assert standby.first_pulse([run(0.0, True, ())]) == PERIOD
    failed = {**run(0.0, True), "reason": "0 fb edges"}
    assert standby.first_pulse(agreed + [failed]) == PERIOD


# ------------------------------------------------------------------------------
# Stopped part's start
# ------------------------------------------------------------------------------

def vctrl_record(path, start, later=0.3890):
    time = np.linspace(0.0, 2e-9, 5)
    vctrl = np.array([start, later, later, later, later])
    rows = [" time v(vctrl)"] + [f" {moment:.6e} {value:.6e}" for moment, value in zip(time, vctrl)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_start_error_reads_vctrl_at_time_zero(tmp_path):
    assert restarts.start_error(vctrl_record(tmp_path / "low.txt", 0.0142), 0.3890) == \
        pytest.approx(0.0142 - 0.3890)
    assert restarts.start_error(vctrl_record(tmp_path / "high.txt", 0.4010), 0.3890) == \
        pytest.approx(0.0120)
    with pytest.raises(MeasurementError):
        restarts.start_error(tmp_path / "missing.txt", 0.3890)


def test_stopped_lines_clamp_vctrl_only_when_asked():
    delays = standby.read_delays(CASES / "logic_delays.json", "ss")
    lock = {"band": 5, "code": 1, "vctrl": 0.31}
    plain = "\n".join(restarts.stopped_lines(lock, 20, 9, 0.3104, delays, VDD, restarts.FULL_STOP))
    clamped = "\n".join(restarts.stopped_lines(lock, 20, 9, 0.3104, delays, VDD, restarts.FULL_STOP,
                                              clamp_vctrl=True))
    assert "Bclamp_vctrl" not in plain and "Bclamp_xlfilt_middle" not in plain
    assert "Bclamp_vctrl 0 vctrl i = {100m}*v(clamp)*({vheld} - v(vctrl))" in clamped
    assert "Bclamp_xlfilt_middle 0 xlfilt.middle i = {100m}*v(clamp)*({vheld} - v(xlfilt.middle))" \
        in clamped


def restart_parts_calls(monkeypatch, tmp_path, starts):
    """The stopped parts that restart_parts runs when each run of the stopped
    part starts vctrl at the next of starts, as (folder, clamped)."""
    calls, starts = [], list(starts)

    class Started(Exception):
        pass

    def run_deck(ctx, name, cells, folder, lines):
        folder = Path(folder)
        if folder.name == "started":
            raise Started
        calls.append((folder.name, any(line.startswith("Bclamp_vctrl") for line in lines)))
        folder.mkdir(parents=True, exist_ok=True)
        vctrl_record(folder / "standby_restart.txt", starts.pop(0))
        (folder / "standby_stopped.raw").write_text("")

    monkeypatch.setattr(restarts, "run_deck", run_deck)
    monkeypatch.setattr(restarts.state, "read_final_voltages", lambda raw: (standby.SPLIT, {"vctrl": 0.389}))
    delays = standby.read_delays(CASES / "logic_delays.json", "ss")

    class Context:
        vdd = VDD

    lock = {"band": 5, "code": 1, "vctrl": 0.389}
    try:
        restarts.restart_parts(Context(), "", lock, 20, 9, 0.389, delays, tmp_path, restarts.TEST_STOP)
    except Started:
        pass
    return calls


def test_restart_parts_run_a_far_start_again_clamped(monkeypatch, tmp_path):
    # a follower offset of 20 mV is no reason to clamp
    assert restart_parts_calls(monkeypatch, tmp_path / "near", [0.369]) == [("stopped", False)]
    assert restart_parts_calls(monkeypatch, tmp_path / "far", [0.0142, 0.389]) == \
        [("stopped", False), ("stopped", True)]
    with pytest.raises(MeasurementError, match="with the clamp"):
        restart_parts_calls(monkeypatch, tmp_path / "stuck", [0.0142, 0.0150])
