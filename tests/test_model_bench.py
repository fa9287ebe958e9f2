# ------------------------------------------------------------------------------
# test_model_bench.py   filter fit, pulse and delay readers, loop rows
# ------------------------------------------------------------------------------

from math import pi
from pathlib import Path

import numpy as np
import pytest

from benches import model_bench
from benches.measure import MeasurementError
from benches.steps import model_parts

CASES = Path(__file__).resolve().parent / "cases"

GRID = np.logspace(5, 9, 81)
PS   = 1e-12


def write_impedance(path, frequency, impedance, l_hold=model_bench.FILTER_HOLD):
    # as the AC deck sees it, with the holding inductor across
    measured = 1 / (1 / impedance + 1 / (2j * pi * frequency * l_hold))
    rows = [" frequency z_real z_imag"]
    rows += [f" {f:.15e} {z.real:.15e} {z.imag:.15e}" for f, z in zip(frequency, measured)]
    path.write_text("\n".join(rows) + "\n")
    return path


def pulse_wave(starts, widths, edge=5 * PS, stop=3e-9, vdd=0.7):
    time = [0.0]
    level = [0.0]
    for start, width in zip(starts, widths):
        time += [start, start + edge, start + edge + width, start + 2 * edge + width]
        level += [0.0, vdd, vdd, 0.0]
    time.append(stop)
    level.append(0.0)
    return np.array(time), np.array(level)


def write_columns(path, columns):
    names = list(columns)
    rows = [" " + " ".join(names)]
    rows += [" " + " ".join(f"{value:.15e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(rows) + "\n")
    return path


# ------------------------------------------------------------------------------
# Filter fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("r_zero, c_int, c_ripple", [
    (9e3,   10e-12, 0.5e-12),       # the filter as drawn
    (9e3,   10e-12, 1.5e-12),       # ripple capacitor three times larger
    (90e3,  1e-12,  50e-15),        # ten times the resistor, a tenth of the capacitors
    (0.9e3, 100e-12, 5e-12),        # and the other way
])
def test_fit_recovers_known_filter(tmp_path, r_zero, c_int, c_ripple):
    impedance = model_parts.filter_model(GRID, r_zero, c_int, c_ripple)
    path = write_impedance(tmp_path / "filter_ac.txt", GRID, impedance)
    fit = model_parts.fit_filter(*model_parts.read_impedance(path))
    assert fit["r_zero"] == pytest.approx(r_zero, rel=1e-4)
    assert fit["c_int"] == pytest.approx(c_int, rel=1e-4)
    assert fit["c_ripple"] == pytest.approx(c_ripple, rel=1e-4)
    assert fit["misfit"] < 1e-6


def test_fit_leaves_the_inductor_out_only_when_told(tmp_path):
    impedance = model_parts.filter_model(GRID, 9e3, 10e-12, 0.5e-12)
    path = write_impedance(tmp_path / "filter_ac.txt", GRID, impedance, l_hold=1e-3)
    with pytest.raises(MeasurementError):
        model_parts.fit_filter(*model_parts.read_impedance(path, l_hold=1e3))
    fit = model_parts.fit_filter(*model_parts.read_impedance(path, l_hold=1e-3))
    assert fit["c_ripple"] == pytest.approx(0.5e-12, rel=1e-4)


def test_fit_gives_zero_and_pole():
    fit = model_parts.fit_filter(GRID, model_parts.filter_model(GRID, 9e3, 10e-12, 0.5e-12))
    assert fit["f_zero"] == pytest.approx(1 / (2 * pi * 9e3 * 10e-12), rel=1e-4)
    assert fit["f_pole"] == pytest.approx(10.5 / 0.5 / (2 * pi * 9e3 * 10e-12), rel=1e-4)


def test_fit_keeps_a_small_parallel_load_within_its_limit():
    # 100 Mohm of leakage across vctrl, which the three values cannot hold
    impedance = 1 / (1 / model_parts.filter_model(GRID, 9e3, 10e-12, 0.5e-12) + 1e-8)
    fit = model_parts.fit_filter(GRID, impedance)
    assert fit["c_int"] == pytest.approx(10e-12, rel=0.02)
    assert fit["misfit"] < model_parts.FILTER_FIT_LIMIT


def test_fit_refuses_a_grid_short_of_the_pole():
    grid = np.logspace(5, 7, 41)
    with pytest.raises(MeasurementError, match="does not span"):
        model_parts.fit_filter(grid, model_parts.filter_model(grid, 9e3, 10e-12, 0.5e-12))


def test_fit_refuses_a_plain_capacitor():
    with pytest.raises(MeasurementError):
        model_parts.fit_filter(GRID, 1 / (2j * pi * GRID * 10e-12))


def test_fit_refuses_an_inductive_impedance():
    with pytest.raises(MeasurementError):
        model_parts.fit_filter(GRID, 2j * pi * GRID * 1e-6 + 100)


def test_fit_refuses_a_poor_match():
    # 1 kohm in series with the whole network, which the three values cannot hold
    impedance = model_parts.filter_model(GRID, 9e3, 10e-12, 0.5e-12) + 1e3
    with pytest.raises(MeasurementError, match="misses"):
        model_parts.fit_filter(GRID, impedance)


def test_garbled_ac_table_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        model_parts.read_impedance(CASES / "filter_ac_garbled.txt")


def test_ac_table_without_imaginary_part_fails():
    with pytest.raises(MeasurementError, match="z_imag"):
        model_parts.read_impedance(CASES / "filter_ac_no_imag.txt")


def test_missing_ac_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        model_parts.read_impedance(tmp_path / "filter_ac.txt")


# ------------------------------------------------------------------------------
# Reset pulse
# ------------------------------------------------------------------------------

def test_pulse_widths_known_answer():
    time, wave = pulse_wave([0.5e-9, 1.5e-9], [30 * PS, 40 * PS])
    widths = model_parts.pulse_widths(time, wave, 0.35)
    assert widths == pytest.approx([35 * PS, 45 * PS], abs=1e-15)


def test_pulse_widths_after_start():
    time, wave = pulse_wave([0.5e-9, 1.5e-9], [30 * PS, 40 * PS])
    assert model_parts.pulse_widths(time, wave, 0.35, 1e-9) == pytest.approx([45 * PS], abs=1e-15)


def test_pulse_that_never_falls_fails():
    time = np.array([0, 1e-9, 1.005e-9, 3e-9])
    wave = np.array([0, 0, 0.7, 0.7])
    with pytest.raises(MeasurementError, match="never falls"):
        model_parts.pulse_widths(time, wave, 0.35)


def test_reset_pulse_keeps_up_and_down_apart(tmp_path):
    starts = [0.5e-9, 1.5e-9, 2.5e-9]
    time_up, up = pulse_wave(starts, [25 * PS] * 3)
    time_dn, dn = pulse_wave([start + 2 * PS for start in starts], [35 * PS] * 3)
    time = np.union1d(time_up, time_dn)
    path = write_columns(tmp_path / "pfd_reset.txt",
                         {"time": time, "v(up)": np.interp(time, time_up, up),
                          "v(dn)": np.interp(time, time_dn, dn)})
    result = model_parts.reset_pulse(path, 0.7, 1e-9)
    assert result["up"] == pytest.approx(30 * PS, abs=1e-15)
    assert result["dn"] == pytest.approx(40 * PS, abs=1e-15)
    assert result["mean"] == pytest.approx(35 * PS, abs=1e-15)


def test_reset_pulse_with_an_output_stuck_high_fails(tmp_path):
    time, up = pulse_wave([0.5e-9, 1.5e-9, 2.5e-9], [25 * PS] * 3)
    dn = np.where(time > 1.2e-9, 0.7, 0.0)
    path = write_columns(tmp_path / "pfd_reset.txt", {"time": time, "v(up)": up, "v(dn)": dn})
    with pytest.raises(MeasurementError):
        model_parts.reset_pulse(path, 0.7, 1e-9)


def test_reset_pulse_without_dn_fails(tmp_path):
    time, up = pulse_wave([0.5e-9, 1.5e-9, 2.5e-9], [25 * PS] * 3)
    path = write_columns(tmp_path / "pfd_reset.txt", {"time": time, "v(up)": up})
    with pytest.raises(MeasurementError, match="v\\(dn\\)"):
        model_parts.reset_pulse(path, 0.7, 1e-9)


# ------------------------------------------------------------------------------
# Divider delay
# ------------------------------------------------------------------------------

def test_trigger_delays_known_answer():
    clock = np.arange(30) * 200 * PS
    output = clock[[20, 25]] + 49 * PS
    assert model_parts.trigger_delays(clock, output) == pytest.approx([49 * PS] * 2, abs=1e-16)


def test_output_before_every_clock_fails():
    with pytest.raises(MeasurementError, match="before every clock"):
        model_parts.trigger_delays([1e-9, 2e-9], [0.5e-9])


def divider_table(tmp_path, count, delay=49 * PS):
    # rst falls at 0.3 ns, clock rises every 200 ps from 0.05 ns
    time = np.arange(0, 4.8e-9, 1 * PS)
    rst = np.where(time < 0.3e-9, 0.7, 0.0)
    clock = np.where(((time - 0.05e-9) % 200e-12) < 100e-12, 0.7, 0.0)
    clock[time < 0.05e-9] = 0.0
    edge = 0.25e-9 + count * 200e-12 + delay
    fb = np.where(time > edge, 0.7, 0.0)
    return write_columns(tmp_path / "divdelay.txt",
                         {"time": time, "v(rst)": rst, "v(clk)": clock, "v(fb)": fb})


def test_divider_delay_known_answer(tmp_path):
    path = divider_table(tmp_path, 20)
    assert model_parts.divider_delay(path, 0.7, 20) == pytest.approx(49 * PS, abs=1.5 * PS)


def test_divider_delay_with_a_lost_count_fails(tmp_path):
    path = divider_table(tmp_path, 19)
    with pytest.raises(MeasurementError, match="19 clock edges"):
        model_parts.divider_delay(path, 0.7, 20)


# ------------------------------------------------------------------------------
# Bands and loop rows
# ------------------------------------------------------------------------------

MID = {band: 1.25e9 * 1.26 ** band for band in range(8)}


def test_candidate_bands_clear_case():
    # 4 GHz sits near the middle of band 5
    mid = dict(MID)
    mid[5] = 4.0e9
    assert model_parts.candidate_bands(mid, 16) == [5]


def test_candidate_bands_near_tie_takes_both():
    mid = {band: 1.0e9 * 1.3 ** band for band in range(8)}
    target = 20 * 250e6
    lower = max(band for band in range(8) if mid[band] < target)
    # place the target midway between two bands in count distance
    mid[lower + 1] = target * (2 - mid[lower] / target)
    candidates = model_parts.candidate_bands(mid, 20)
    assert sorted(candidates) == [lower, lower + 1]


def test_lock_point_inside_and_outside():
    curve = (np.array([0.3, 0.35, 0.4]), np.array([4.6e9, 4.9e9, 5.3e9]))
    vctrl, kvco = model_parts.lock_point(curve, 5e9)
    assert vctrl == pytest.approx(0.3625)
    assert kvco == pytest.approx(8e9)
    assert model_parts.lock_point(curve, 5.5e9) is None


@pytest.mark.parametrize("order", [(10, 16, 20), (20, 16, 10)])
def test_row_figures_pick_extremes_in_both_orders(order):
    rows = {10: {"bandwidth": 9e6, "margin": 58.0},
            16: {"bandwidth": 14e6, "margin": 61.0},
            20: {"bandwidth": 6.5e6, "margin": 52.0}}
    figures = model_parts.row_figures({ratio: rows[ratio] for ratio in order})
    assert figures == {"bw_min_mhz": pytest.approx(6.5), "bw_max_mhz": pytest.approx(14.0),
                       "pm_min_deg": pytest.approx(52.0)}


def test_loop_rows_known_answer():
    locks = {20: {"kvco": 9.7e9}}
    currents = {20: {"up_a": 10.2e-6, "dn_a": 9.8e-6}}
    fit = {"r_zero": 9e3, "c_int": 10e-12, "c_ripple": 0.5e-12}
    row = model_parts.loop_rows(locks, currents, fit, 0.0)[20]
    assert row["loop"].ip == pytest.approx(10e-6)
    assert row["bandwidth"] == pytest.approx(9.81e6, rel=0.01)
    assert row["margin"] == pytest.approx(60.2, abs=0.3)
    delayed = model_parts.loop_rows(locks, currents, fit, 100e-12)[20]
    assert delayed["margin"] < row["margin"] - 0.2


# ------------------------------------------------------------------------------
# Phase noise plot
# ------------------------------------------------------------------------------

def test_phase_noise_plot_is_written(tmp_path):
    from benches import plots
    frequency = np.logspace(4, 8, 41)
    levels = {"ring": 1e-9 / frequency ** 2 * 1e6, "reference": np.full(41, 1e-13)}
    levels["total"] = levels["ring"] + levels["reference"]
    plots.phase_noise(frequency, levels, "tt", tmp_path / "phase_noise.png")
    assert (tmp_path / "phase_noise.png").stat().st_size > 1000


# ------------------------------------------------------------------------------
# Ratio change
# ------------------------------------------------------------------------------

class FakeBands:
    def curve(self, band):
        return np.array([0.15, 0.35, 0.55]), np.array([3.6e9, 4.5e9, 5.4e9])


HOP_SETTINGS = {"r_zero": 9e3, "c_int": 10e-12, "c_ripple": 0.5e-12, "f_ref": 250e6,
                "vdd": 0.7, "vmid": 0.35, "reset_width": 35e-12, "divider_delay": 50e-12}
HOP_CURRENTS = {(ratio, band): {"up_a": 10e-6, "dn_a": 10e-6}
                for ratio in (16, 18, 20) for band in (5, 6, 7)}


def cold_ends(bands):
    """Cold lock searches ending in the given band of each ratio at every phase."""
    return {ratio: {phase: band for phase in (0.0, 0.25, 0.5, 0.75)}
            for ratio, band in bands.items()}


def test_ratio_hop_needs_a_shared_band(capsys):
    cold = cold_ends({16: 5, 18: 6, 20: 7})
    assert model_bench.ratio_hops(FakeBands(), (16, 18, 20), cold, HOP_CURRENTS,
                                  HOP_SETTINGS) is None
    printed = capsys.readouterr().out
    assert "N 16 to 18 from band 5: the cold lock at N 18 ends in band 6" in printed
    assert "is a search and is not modelled" in printed
    assert "no neighbouring ratios share a band" in printed


def test_ratio_hop_within_a_band_settles(capsys):
    cold = cold_ends({16: 5, 18: 6, 20: 6})
    time = model_bench.ratio_hops(FakeBands(), (16, 18, 20), cold, HOP_CURRENTS, HOP_SETTINGS)
    assert 50e-9 < time < 2e-6
    printed = capsys.readouterr().out
    assert "N 18 to 20 in band 6" in printed and "N 20 to 18 in band 6" in printed
    assert "N 16 to 18 from band 5" in printed


def test_ratio_hop_is_modelled_in_the_cold_lock_band_only(capsys):
    # N = 16 ends in band 6 at one phase and band 7 at the others, N = 18 in
    # band 7 alone, so only band 7 holds a ratio change both ways
    cold = cold_ends({16: 7, 18: 7})
    cold[16][0.0] = 6
    time = model_bench.ratio_hops(FakeBands(), (16, 18), cold, HOP_CURRENTS, HOP_SETTINGS)
    assert time is not None
    printed = capsys.readouterr().out
    assert "N 16 to 18 in band 7" in printed and "N 18 to 16 in band 7" in printed
    assert "N 16 to 18 from band 6: the cold lock at N 18 ends in band 7" in printed
    assert "in band 6:" not in printed


def test_ratio_hop_without_the_currents_of_its_band_fails():
    cold = cold_ends({16: 7, 18: 7})
    currents = {key: row for key, row in HOP_CURRENTS.items() if key[1] != 7}
    with pytest.raises(KeyError):
        model_bench.ratio_hops(FakeBands(), (16, 18), cold, currents, HOP_SETTINGS)
