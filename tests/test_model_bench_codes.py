# ------------------------------------------------------------------------------
# test_model_bench_codes.py   pump codes, lazy band search, shared loop rows
# ------------------------------------------------------------------------------

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from benches import model_bench
from benches.measure import MeasurementError
from benches.steps import model_parts
from model.search import band_search

CASES = Path(__file__).resolve().parent / "cases"

FIT = {"r_zero": 9e3, "c_int": 10e-12, "c_ripple": 0.5e-12}
LOCKS = {ratio: {"kvco": 9.7e9 * ratio / 20} for ratio in (10, 16, 20)}


def currents_at(code):
    ip = (code + 1) * 5e-6
    return {ratio: {"up_a": ip, "dn_a": ip} for ratio in LOCKS}


# ------------------------------------------------------------------------------
# Worst over the codes
# ------------------------------------------------------------------------------

def test_bandwidth_grows_with_the_code():
    table = model_parts.code_rows(LOCKS, {code: currents_at(code) for code in range(8)},
                                  {1: FIT}, 0.0, range(8))
    bandwidth = [table[code][20]["bandwidth"] for code in range(8)]
    assert np.all(np.diff(bandwidth) > 0)
    # twice the current, well over 1.3 times the bandwidth near the crossover
    assert bandwidth[3] / bandwidth[1] > 1.3


@pytest.mark.parametrize("codes", [(1, 3), (3, 1)])
def test_worst_figures_take_each_extreme_from_its_own_code(codes):
    table = {1: {10: {"bandwidth": 7e6, "margin": 61.0}, 20: {"bandwidth": 9e6, "margin": 58.0}},
             3: {10: {"bandwidth": 14e6, "margin": 55.0}, 20: {"bandwidth": 18e6, "margin": 51.5}}}
    figures = model_parts.worst_figures(table, codes)
    assert figures == {"bw_min_mhz": pytest.approx(7.0), "bw_max_mhz": pytest.approx(18.0),
                       "pm_min_deg": pytest.approx(51.5)}


def test_worst_figures_leave_out_codes_not_accepted():
    table = {1: {20: {"bandwidth": 9e6, "margin": 58.0}},
             7: {20: {"bandwidth": 30e6, "margin": 44.5}}}
    assert model_parts.worst_figures(table, (1,))["pm_min_deg"] == pytest.approx(58.0)
    assert model_parts.worst_figures(table, (1, 7))["pm_min_deg"] == pytest.approx(44.5)


def test_worst_figures_without_a_code_fail():
    table = {1: {20: {"bandwidth": 9e6, "margin": 58.0}}}
    with pytest.raises(MeasurementError, match="no pump code"):
        model_parts.worst_figures(table, ())
    with pytest.raises(MeasurementError, match=r"\[2\]"):
        model_parts.worst_figures(table, (1, 2))


def test_code_without_a_fit_takes_the_nearest_fit():
    wide = {"r_zero": 9e3, "c_int": 10e-12, "c_ripple": 1.5e-12}
    table = model_parts.code_rows(LOCKS, {code: currents_at(code) for code in range(8)},
                                  {1: FIT, 5: wide}, 0.0, range(8))
    assert table[2][20]["loop"].c_ripple == FIT["c_ripple"]
    assert table[4][20]["loop"].c_ripple == wide["c_ripple"]
    assert model_bench.nearest_code(3, [1, 5]) == 1
    assert model_bench.nearest_code(3, [5, 1]) == 1


def test_ripple_capacitor_three_times_larger_takes_margin():
    table = model_parts.code_rows(LOCKS, {1: currents_at(1)}, {1: FIT}, 50e-12, (1,))
    wide = model_parts.code_rows(LOCKS, {1: currents_at(1)},
                                 {1: {**FIT, "c_ripple": 1.5e-12}}, 50e-12, (1,))
    drawn = model_parts.worst_figures(table, (1,))["pm_min_deg"]
    faulty = model_parts.worst_figures(wide, (1,))["pm_min_deg"]
    assert drawn > 50 > faulty


def test_code_lines_name_each_code_and_its_state():
    table = model_parts.code_rows(LOCKS, {code: currents_at(code) for code in range(8)},
                                  {1: FIT}, 0.0, range(8))
    lines = model_parts.code_lines(table, {code: currents_at(code) for code in range(8)}, (1, 2))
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
    assert model_parts.searched_band(MID, ratio) == band_search(MID, ratio).band


def test_searched_band_names_the_band_it_lacks():
    with pytest.raises(model_parts.MissingBand) as gap:
        model_parts.searched_band({4: MID[4]}, 20)
    assert gap.value.band == 6


class FakeBands(model_parts.Bands):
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
        assert candidates[ratio] == model_parts.candidate_bands(MID, ratio)


def test_lazy_search_keeps_both_bands_of_a_near_tie():
    # 4 GHz midway in count distance between bands 6 and 7
    mid = dict(MID)
    target = 16 * 250e6
    mid[7] = target * (2 - mid[6] / target)
    bands = FakeBands(mid)
    assert sorted(bands.search((16,))[16]) == [6, 7]
    assert sorted(model_parts.candidate_bands(mid, 16)) == [6, 7]


# ------------------------------------------------------------------------------
# Bands judged at each ratio
# ------------------------------------------------------------------------------

TIE_MID = {0: 2.0e9, 1: 2.48e9, 2: 2.9e9, 3: 3.15e9, 4: 3.4e9, 5: 3.6e9}
KVCO_PER_F = 2.0


class BenchContext:
    vdd = 0.7

    def __init__(self, workdir):
        self.workdir = workdir


def judged_blocks(monkeypatch, tmp_path, mid, ratios=(10, 16)):
    """lock_points over invented straight band curves, with Kvco/f of 2 at vmid."""
    requested = []

    def curve_points(ctx, pool, requests):
        requested.extend((band, vctrl) for band, vctrl, _ in requests)
        return [mid[band] * (1 + KVCO_PER_F * (vctrl - 0.35)) for band, vctrl, _ in requests]

    monkeypatch.setattr(model_parts, "detector", lambda ctx, folder, code: (
        {"up": 34e-12, "dn": 36e-12, "mean": 35e-12}, 0.35))
    monkeypatch.setattr(model_parts, "dividers", lambda ctx, folder: 50e-12)
    monkeypatch.setattr(model_parts, "curve_points", curve_points)
    with ThreadPoolExecutor(2) as pool:
        blocks = model_bench.lock_points(BenchContext(tmp_path), pool, model_bench.Parts(),
                                         ratios, every_band=False)
    return blocks, requested


def reasons_of(blocks, ratio, band):
    return " | ".join(blocks["choices"][ratio][band])


def test_near_tie_judges_both_bands_and_names_each_reason(monkeypatch, tmp_path):
    # 4 GHz lies 1.60 counts above band 6 and 1.76 below band 7
    mid = {**TIE_MID, 6: 3.8e9, 7: 4.22e9}
    blocks, _ = judged_blocks(monkeypatch, tmp_path, mid)
    assert list(blocks["choices"][16]) == [6, 7]
    assert blocks["locks"][16]["band"] == 6
    for band in (6, 7):
        tie = "near tie of bands 6 and 7, 1.60 and 1.76 counts from 32"
        assert tie in reasons_of(blocks, 16, band)
        lock = blocks["judged"][16, band]
        assert lock["band"] == band
        assert mid[band] * (1 + KVCO_PER_F * (lock["vctrl"] - 0.35)) == pytest.approx(4e9, rel=1e-9)
        assert lock["kvco"] == pytest.approx(KVCO_PER_F * mid[band], rel=1e-6)
    assert "kept by the count at window phase zero" in reasons_of(blocks, 16, 6)
    assert "kept by the count at window phase zero" not in reasons_of(blocks, 16, 7)
    # the loop rows hold N = 16 in both bands, and the tie shows in the lines
    rows = model_parts.judged_rows(blocks, (10, 16))
    assert {key for key in rows if key[0] == 16} == {(16, 6), (16, 7)}
    lines = model_parts.band_lines(blocks["choices"])
    assert lines[1].startswith("* N 16: bands judged 6 (kept by the count at window phase zero")
    assert "; 7 (near tie of bands 6 and 7" in lines[1]


def test_clear_band_is_judged_alone(monkeypatch, tmp_path):
    mid = {**TIE_MID, 6: 3.8e9, 7: 4.22e9}
    blocks, _ = judged_blocks(monkeypatch, tmp_path, mid)
    # 2.5 GHz lies in band 1 with no near tie and every cold lock there
    assert list(blocks["choices"][10]) == [1]
    assert set(blocks["cold"][10].values()) == {1}
    assert reasons_of(blocks, 10, 1) == ("kept by the count at window phase zero | kept by the "
                                         "cold lock's search at phase 0, 0.25, 0.5, 0.75")


def test_cold_lock_band_other_than_the_phase_zero_band_is_judged(monkeypatch, tmp_path):
    # The count at window phase zero reads 30 and 34 and keeps band 6 on the
    # tie, while the cold lock's windows read 29 and 33 and keep band 7.
    mid = {**TIE_MID, 6: 3.72e9, 7: 4.2e9}
    blocks, requested = judged_blocks(monkeypatch, tmp_path, mid)
    assert blocks["locks"][16]["band"] == 6
    assert blocks["cold"][16] == {phase: 7 for phase in model_parts.PHASES}
    assert list(blocks["choices"][16]) == [6, 7]
    assert ("kept by the cold lock's search at phase 0, 0.25, 0.5, 0.75"
            in reasons_of(blocks, 16, 7))
    assert "cold lock" not in reasons_of(blocks, 16, 6)
    assert (16, 7) in blocks["judged"]
    # Only bands that a search counts are measured.
    assert {band for band, _ in requested} < set(range(8))


def recorded_blocks(monkeypatch, tmp_path, case):
    """lock_points as the model bench runs it, each curve point read from a
    recorded run. A point the run did not measure fails."""
    recorded = {int(band): points for band, points in case["points"].items()}

    def recorded_point(band, vctrl):
        # the deck's settings hold vctrl to six digits
        found = [hertz for volts, hertz in recorded[band] if abs(volts - vctrl) < 2e-6]
        assert len(found) == 1, f"band {band} at {vctrl} V was not measured in the run"
        return found[0]

    def curve_points(ctx, pool, requests):
        return [recorded_point(band, vctrl) for band, vctrl, _ in requests]

    context = BenchContext(tmp_path)
    context.vdd = case["vdd"]
    reset = case["reset_width"]
    monkeypatch.setattr(model_parts, "detector", lambda ctx, folder, code: (
        {"up": reset, "dn": reset, "mean": reset}, case["vmid"]))
    monkeypatch.setattr(model_parts, "dividers", lambda ctx, folder: case["divider_delay"])
    monkeypatch.setattr(model_parts, "curve_points", curve_points)
    ratios = tuple(range(10, 21, 2))
    with ThreadPoolExecutor(2) as pool:
        return model_bench.lock_points(context, pool, model_bench.Parts(), ratios, every_band=True)


def test_slow_cold_case_judges_both_bands_of_each_near_tie(monkeypatch, tmp_path):
    case = json.loads((CASES / "model_bands_ss_0c.json").read_text())
    blocks = recorded_blocks(monkeypatch, tmp_path, case)
    assert {ratio: list(bands) for ratio, bands in blocks["choices"].items()} == {
        10: [4, 5], 12: [5], 14: [6], 16: [6, 7], 18: [7], 20: [7]}
    assert "near tie of bands 4 and 5, 4.07 and 3.64 counts from 32" in reasons_of(blocks, 10, 5)
    assert "near tie of bands 6 and 7, 3.77 and 3.61 counts from 32" in reasons_of(blocks, 16, 7)
    # the cold lock's search keeps the phase-zero band at every ratio here
    for ratio, kept in blocks["cold"].items():
        assert set(kept.values()) == {blocks["locks"][ratio]["band"]}
    assert blocks["judged"][16, 6]["vctrl"] == pytest.approx(0.3922, abs=1e-4)
    assert blocks["judged"][16, 7]["vctrl"] == pytest.approx(0.2858, abs=1e-4)
    assert blocks["judged"][16, 7]["kvco"] == pytest.approx(9.857e9, rel=1e-3)


def test_second_band_runs_its_own_noise_and_supply_decks(tmp_path):
    context = BenchContext(tmp_path)
    assert model_bench.band_context(context, 6, 6) is context
    second = model_bench.band_context(context, 7, 6)
    assert second.workdir == tmp_path / "band7" and second.workdir.is_dir()
    assert context.workdir == tmp_path and second.vdd == context.vdd


def test_rows_by_ratio_keep_every_band():
    rows = {(16, 6): "six", (16, 7): "seven", (20, 7): "seven"}
    assert model_bench.by_ratio(rows) == {16: {6: "six", 7: "seven"}, 20: {7: "seven"}}


def test_band_choices_without_a_cold_search_fail():
    with pytest.raises(MeasurementError, match="N 16: no cold lock search"):
        model_parts.band_choices({16: [6]}, {}, {6: 3.9e9})


# ------------------------------------------------------------------------------
# Pump codes run at each point
# ------------------------------------------------------------------------------

def test_pump_codes_run_the_accepted_codes_at_every_point():
    for corner in ("tt", "ss", "ff", "slow_cold"):
        for temp in (0, 100):
            codes = model_bench.pump_codes(corner, temp)
            assert codes[:len(model_bench.ACCEPTED_PUMP_CODES)] == model_bench.ACCEPTED_PUMP_CODES
            assert len(set(codes)) == len(codes)


def test_rejected_codes_run_where_the_datasheet_reasons_hold():
    # code 0 at the least bandwidth, codes 2 to 7 at the greatest
    assert model_bench.pump_codes("ss", 0) == (1, 0)
    assert model_bench.pump_codes("ff", 100.0) == (1, 2, 3, 4, 5, 6, 7)
    assert model_bench.pump_codes("tt", 0) == (1,)
    rejected = set(model_bench.ALL_PUMP_CODES) - set(model_bench.ACCEPTED_PUMP_CODES)
    run = {code for point in model_bench.REJECTED_CODE_POINTS.values() for code in point}
    assert run == rejected


# ------------------------------------------------------------------------------
# Divider deck start
# ------------------------------------------------------------------------------

def test_divider_deck_takes_its_operating_point_with_the_clock_low(monkeypatch, tmp_path):
    seen = {}

    def run_deck(ctx, name, folder, settings, solver="sparse"):
        seen["settings"] = settings
        raise MeasurementError("stopped after the settings")

    monkeypatch.setattr(model_parts, "run_deck", run_deck)
    with pytest.raises(MeasurementError, match="stopped"):
        model_parts.dividers(None, tmp_path)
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
