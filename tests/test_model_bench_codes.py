# ------------------------------------------------------------------------------
# test_model_bench_codes.py   pump codes, lazy band search, shared loop rows
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches import model_bench
from benches.measure import MeasurementError
from model.search import band_search

FIT = {"r_zero": 9e3, "c_int": 10e-12, "c_ripple": 0.5e-12}
LOCKS = {ratio: {"kvco": 9.7e9 * ratio / 20} for ratio in (10, 16, 20)}


def currents_at(code):
    ip = (code + 1) * 5e-6
    return {ratio: {"up_a": ip, "dn_a": ip} for ratio in LOCKS}


# ------------------------------------------------------------------------------
# Worst over the codes
# ------------------------------------------------------------------------------

def test_bandwidth_grows_with_the_code():
    table = model_bench.code_rows(LOCKS, {code: currents_at(code) for code in range(8)},
                                  {1: FIT}, 0.0, range(8))
    bandwidth = [table[code][20]["bandwidth"] for code in range(8)]
    assert np.all(np.diff(bandwidth) > 0)
    # twice the current, well over 1.3 times the bandwidth near the crossover
    assert bandwidth[3] / bandwidth[1] > 1.3


@pytest.mark.parametrize("codes", [(1, 3), (3, 1)])
def test_worst_figures_take_each_extreme_from_its_own_code(codes):
    table = {1: {10: {"bandwidth": 7e6, "margin": 61.0}, 20: {"bandwidth": 9e6, "margin": 58.0}},
             3: {10: {"bandwidth": 14e6, "margin": 55.0}, 20: {"bandwidth": 18e6, "margin": 51.5}}}
    figures = model_bench.worst_figures(table, codes)
    assert figures == {"bw_min_mhz": pytest.approx(7.0), "bw_max_mhz": pytest.approx(18.0),
                       "pm_min_deg": pytest.approx(51.5)}


def test_worst_figures_leave_out_codes_not_accepted():
    table = {1: {20: {"bandwidth": 9e6, "margin": 58.0}},
             7: {20: {"bandwidth": 30e6, "margin": 44.5}}}
    assert model_bench.worst_figures(table, (1,))["pm_min_deg"] == pytest.approx(58.0)
    assert model_bench.worst_figures(table, (1, 7))["pm_min_deg"] == pytest.approx(44.5)


def test_worst_figures_without_a_code_fail():
    table = {1: {20: {"bandwidth": 9e6, "margin": 58.0}}}
    with pytest.raises(MeasurementError, match="no pump code"):
        model_bench.worst_figures(table, ())
    with pytest.raises(MeasurementError, match=r"\[2\]"):
        model_bench.worst_figures(table, (1, 2))


def test_code_without_a_fit_takes_the_nearest_fit():
    wide = {"r_zero": 9e3, "c_int": 10e-12, "c_ripple": 1.5e-12}
    table = model_bench.code_rows(LOCKS, {code: currents_at(code) for code in range(8)},
                                  {1: FIT, 5: wide}, 0.0, range(8))
    assert table[2][20]["loop"].c_ripple == FIT["c_ripple"]
    assert table[4][20]["loop"].c_ripple == wide["c_ripple"]
    assert model_bench.nearest_code(3, [1, 5]) == 1
    assert model_bench.nearest_code(3, [5, 1]) == 1


def test_ripple_capacitor_three_times_larger_takes_margin():
    table = model_bench.code_rows(LOCKS, {1: currents_at(1)}, {1: FIT}, 50e-12, (1,))
    wide = model_bench.code_rows(LOCKS, {1: currents_at(1)},
                                 {1: {**FIT, "c_ripple": 1.5e-12}}, 50e-12, (1,))
    drawn = model_bench.worst_figures(table, (1,))["pm_min_deg"]
    faulty = model_bench.worst_figures(wide, (1,))["pm_min_deg"]
    assert drawn > 50 > faulty


def test_code_lines_name_each_code_and_its_state():
    table = model_bench.code_rows(LOCKS, {code: currents_at(code) for code in range(8)},
                                  {1: FIT}, 0.0, range(8))
    lines = model_bench.code_lines(table, {code: currents_at(code) for code in range(8)}, (1, 2))
    assert len(lines) == 8
    assert lines[1].startswith("* code 1 (10 uA nominal, accepted): N 10 ip 10.00 uA")
    assert "not accepted" in lines[0] and "not accepted" not in lines[2]


def test_accepted_codes_are_a_set_of_register_codes_with_code_one():
    codes = model_bench.ACCEPTED_PUMP_CODES
    assert 1 in codes
    assert list(codes) == sorted(set(codes))
    assert set(codes) <= set(model_bench.ALL_PUMP_CODES) == set(range(8))


# ------------------------------------------------------------------------------
# Band search over measured bands only
# ------------------------------------------------------------------------------

MID = {band: 0.8e9 * 1.28 ** band for band in range(8)}


@pytest.mark.parametrize("ratio", [10, 12, 14, 16, 18, 20])
def test_searched_band_matches_the_model_search(ratio):
    assert model_bench.searched_band(MID, ratio) == band_search(MID, ratio).band


def test_searched_band_names_the_band_it_lacks():
    with pytest.raises(model_bench.MissingBand) as gap:
        model_bench.searched_band({4: MID[4]}, 20)
    assert gap.value.band == 6


class FakeBands(model_bench.Bands):
    """Bands whose runs return a fixed curve, counting each request."""

    def __init__(self, mid):
        super().__init__(ctx=None, pool=None, vmid=0.35)
        self.frequencies = mid
        self.requested = []

    def measure(self, wanted):
        for band, values in wanted.items():
            for vctrl in values:
                self.requested.append(band)
                self.points.setdefault(band, {})[round(float(vctrl), 6)] = self.frequencies[band]


def test_lazy_search_measures_only_visited_bands_and_agrees():
    bands = FakeBands(MID)
    candidates = bands.search((10, 16, 20))
    assert sorted(set(bands.requested)) == sorted(bands.requested)
    assert set(bands.requested) < set(range(8))
    for ratio in (10, 16, 20):
        assert candidates[ratio] == model_bench.candidate_bands(MID, ratio)


def test_lazy_search_keeps_both_bands_of_a_near_tie():
    # 4 GHz midway in count distance between bands 6 and 7
    mid = dict(MID)
    target = 16 * 250e6
    mid[7] = target * (2 - mid[6] / target)
    bands = FakeBands(mid)
    assert sorted(bands.search((16,))[16]) == [6, 7]
    assert sorted(model_bench.candidate_bands(mid, 16)) == [6, 7]


# ------------------------------------------------------------------------------
# Divider deck start
# ------------------------------------------------------------------------------

def test_divider_deck_takes_its_operating_point_with_the_clock_low(monkeypatch, tmp_path):
    seen = {}

    def run_deck(ctx, name, folder, settings):
        seen["settings"] = settings
        raise MeasurementError("stopped after the settings")

    monkeypatch.setattr(model_bench, "run_deck", run_deck)
    with pytest.raises(MeasurementError, match="stopped"):
        model_bench.dividers(None, tmp_path)
    assert ".ic v(clk_mid)={vdd} v(clk)=0" in seen["settings"]
    assert not any("noopiter" in line for line in seen["settings"])


def test_parallel_runs_stay_within_three():
    assert 1 <= model_bench.WORKERS <= 3


def test_parts_add_the_seconds_of_each_part_and_keep_failures():
    parts = model_bench.Parts()
    assert parts.run("pump", lambda value: value * 2, 3) == 6
    parts.run("pump", lambda: None)
    with pytest.raises(ValueError):
        parts.run("filter", int, "not a number")
    assert sorted(parts.seconds) == ["filter", "pump"]
    assert parts.line().startswith("* run seconds by part: ")
