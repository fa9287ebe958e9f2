# ------------------------------------------------------------------------------
# test_crossings.py   crossed-corner figures, limits and table
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from benches import spice
from benches.crossings import (CROSSINGS, FIGURES, assess, collect, condition, judge,
                               leakage_drift)

CASES = Path(__file__).resolve().parent / "cases"


def context(vdd=0.665, cap_scale=1.0, **figures):
    return {"vdd": vdd, "cap_scale": cap_scale, "res_scale": 1.0, "figures": figures}


def result(deck, name, **figures):
    return {"deck": deck, "condition": name, "figures": figures, "error": None, "cpu_s": 1.0}


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

def test_crossed_header_sets_its_own_temperature_supply_and_passives():
    setting = condition("fast_large_rc")
    header = spice.corner_header(setting["corner"], setting["temp"], setting["vdd"],
                                 {"res_scale": setting["res_scale"], "cap_scale": setting["cap_scale"]})
    assert "7nm_FF.pm" in header
    assert ".temp 0\n" in header
    assert ".param vdd=0.735\n" in header
    assert ".param res_scale=1.2\n" in header and ".param cap_scale=1.2\n" in header


def test_header_without_overrides_is_the_plain_corner():
    header = spice.corner_header("ss")
    assert "7nm_SS.pm" in header and ".temp 100\n" in header
    assert ".param vdd=0.665\n" in header and ".param res_scale=1.2\n" in header


def test_passives_run_against_the_transistors():
    assert CROSSINGS["slow_small_rc"]["corner"] == "ss"
    assert CROSSINGS["slow_small_rc"]["res_scale"] < 1 < CROSSINGS["fast_large_rc"]["res_scale"]
    assert CROSSINGS["fast_large_rc"]["corner"] == "ff"
    assert CROSSINGS["fast_hot_low"]["vdd"] == pytest.approx(0.665)
    assert condition("tt")["vdd"] == pytest.approx(0.7)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_vco_points_are_named_by_level_and_give_the_tuning_ratio():
    figures, error = collect("vco", (CASES / "crossing_vco.log").read_text())
    assert error is None
    assert figures["freq_ghz_low"] == pytest.approx(3.0)
    assert figures["freq_ghz_mid"] == pytest.approx(4.5)
    assert figures["freq_ghz_high"] == pytest.approx(6.0)
    assert figures["tune_ratio"] == pytest.approx(2.0)
    assert figures["duty_pct_mid"] == pytest.approx(56.0)


def test_vco_with_two_points_fails():
    figures, error = collect("vco", (CASES / "crossing_vco_two_points.log").read_text())
    assert error is not None and "freq_ghz_low" in error
    assert "tune_ratio" not in figures


def test_vco_with_a_garbled_frequency_fails():
    figures, error = collect("vco", (CASES / "crossing_vco_garbled.log").read_text())
    assert "freq_ghz_low" in error and "tune_ratio" in error
    assert "tune_ratio" not in figures


def test_empty_log_lists_every_figure():
    figures, error = collect("divchain", "")
    assert figures == {} and "ratio_mean" in error


def test_simulation_error_is_kept_with_the_figures_printed():
    figures, error = collect("divchain", "ratio_mean = 20.0\n", "deck: 'error:' in the ngspice log")
    assert figures == {"ratio_mean": 20.0}
    assert error.startswith("deck:")


def test_every_deck_lists_figures():
    assert all(FIGURES[deck] for deck in FIGURES)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, expected", [(47.4, "miss"), (23.0, "miss"), (33.2, "ok")])
def test_reset_pulse_window(value, expected):
    assert judge("pfd", "reset_pulse_ps", context(pfd={"reset_pulse_ps": value}))[0] == expected


def test_held_low_limit_follows_the_supply():
    figures = {"rst_up_max_mv": 340.0}
    assert judge("pfd", "rst_up_max_mv", context(0.665, pfd=figures))[0] == "miss"
    assert judge("pfd", "rst_up_max_mv", context(0.735, pfd=figures))[0] == "ok"


@pytest.mark.parametrize("turn_on, pulse, expected", [(30.0, 23.0, "miss"), (23.0, 30.0, "ok")])
def test_turn_on_against_the_reset_pulse_of_the_same_condition(turn_on, pulse, expected):
    state = context(pfd={"reset_pulse_ps": pulse}, cp={"up_turn_on_ps": turn_on})
    assert judge("cp", "up_turn_on_ps", state)[0] == expected


def test_turn_on_without_a_reset_pulse_cannot_be_judged():
    assert judge("cp", "up_turn_on_ps", context(cp={"up_turn_on_ps": 13.0}))[0] == "unjudged"


def test_leakage_drift_limit():
    assert leakage_drift(context(cap_scale=1.0)) == pytest.approx(0.2381, rel=1e-3)
    assert leakage_drift(context(cap_scale=0.8)) == pytest.approx(0.2976, rel=1e-3)


@pytest.mark.parametrize("value, expected", [(19.9999, "ok"), (20.08, "miss"), (19.92, "miss")])
def test_one_lost_count_misses(value, expected):
    assert judge("divchain", "ratio_mean", context(divchain={"ratio_mean": value}))[0] == expected


@pytest.mark.parametrize("value, expected", [(5.7, "ok"), (6.7, "miss"), (4.7, "miss")])
def test_divm_first_edge_counts_m_cycles(value, expected):
    assert judge("divm", "first_edge_5f", context(divm={"first_edge_5f": value}))[0] == expected


@pytest.mark.parametrize("value, expected", [(50.2, "ok"), (830.0, "miss")])
def test_stored_up_after_reset_misses(value, expected):
    assert judge("pfd", "rst_first_up_ps", context(pfd={"rst_first_up_ps": value}))[0] == expected


def test_figure_without_limit_is_printed_unjudged():
    assert judge("pfd", "power_uw", context(pfd={"power_uw": 12.0}))[0] == "none"


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("plain, crossed, where", [
    (33.2, 47.4, "within its limit at ss"),
    (47.4, 33.2, "also missed at ss"),
])
def test_miss_says_whether_the_plain_corner_missed(plain, crossed, where):
    results = [result("pfd", "ss", reset_pulse_ps=plain), result("pfd", "slow_cold", reset_pulse_ps=crossed)]
    rows, misses, failures = assess(results, ["pfd"], ["ss", "slow_cold"])
    assert len(misses) == 1
    name = "slow_cold" if crossed > 40 else "ss"
    assert misses[0].startswith(f"pfd reset_pulse_ps at {name}: 47.4 against 25 to 40")
    if name == "slow_cold":
        assert misses[0].endswith(where)
    row = next(row for row in rows if row[1] == "reset_pulse_ps")
    assert row[3:] == ([f"{plain:.4g}", "47.4 miss"] if crossed > 40 else ["47.4 miss", "33.2"])


def test_failed_deck_is_listed_with_its_reason():
    failed = {"deck": "vco", "condition": "fast_hot_low", "figures": {}, "cpu_s": 2.0,
              "error": "vco: 'timestep too small' in the ngspice log"}
    rows, misses, failures = assess([failed], ["vco"], ["fast_hot_low"])
    assert failures == ["vco at fast_hot_low: vco: 'timestep too small' in the ngspice log"]
    assert next(row for row in rows if row[1] == "tune_ratio")[3] == "failed"
