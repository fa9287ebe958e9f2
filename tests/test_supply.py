# ------------------------------------------------------------------------------
# test_supply.py   supply-induced jitter, model and readers
# ------------------------------------------------------------------------------

from math import nan, pi, sqrt
from pathlib import Path

import pytest

from benches import model_bench, spice
from benches.measure import MeasurementError
from model.checks import ModelError
from model.loop import Loop
from model.noise import supply_jitter_ps

CASES   = Path(__file__).resolve().parent / "cases"

NOMINAL = dict(ip=10e-6, kvco=9.1e9, r_zero=9.4e3, c_int=10e-12, c_ripple=0.5e-12, n_ratio=20)
RIPPLE  = 10e-3
TONE    = 1e6
F0      = 5e9


def open_loop_ps(f_free, f_ripple=TONE, f0=F0):
    # phase amplitude f_free / f_ripple, rms over 2 pi f0
    return f_free / f_ripple / sqrt(2) / (2 * pi * f0) * 1e12


def weak(**changes):
    return Loop(**{**NOMINAL, "ip": 1e-16, **changes})


# ------------------------------------------------------------------------------
# Model, known answers
# ------------------------------------------------------------------------------

def test_weak_loop_leaves_the_open_loop_integral():
    jitter = supply_jitter_ps(weak(), RIPPLE, TONE, kvdd=1e9, to_vctrl=0)
    assert jitter["ring"] == pytest.approx(open_loop_ps(1e9 * RIPPLE), rel=1e-6)
    assert jitter["ring"] == pytest.approx(225.079, rel=1e-4)
    assert jitter["vctrl"] == 0
    assert jitter["total"] == pytest.approx(jitter["ring"], rel=1e-12)


def test_jitter_falls_with_the_tone_frequency_and_rises_with_ripple():
    slow = supply_jitter_ps(weak(), RIPPLE, TONE, kvdd=1e9, to_vctrl=0)
    fast = supply_jitter_ps(weak(), RIPPLE, 2 * TONE, kvdd=1e9, to_vctrl=0)
    large = supply_jitter_ps(weak(), 2 * RIPPLE, TONE, kvdd=1e9, to_vctrl=0)
    assert fast["total"] == pytest.approx(slow["total"] / 2, rel=1e-6)
    assert large["total"] == pytest.approx(slow["total"] * 2, rel=1e-12)


def test_output_frequency_follows_the_ratio():
    at_5ghz = supply_jitter_ps(weak(), RIPPLE, TONE, kvdd=1e9, to_vctrl=0)
    at_2g5 = supply_jitter_ps(weak(n_ratio=10), RIPPLE, TONE, kvdd=1e9, to_vctrl=0)
    given = supply_jitter_ps(weak(n_ratio=10), RIPPLE, TONE, kvdd=1e9, to_vctrl=0, f0=F0)
    assert at_2g5["total"] == pytest.approx(2 * at_5ghz["total"], rel=1e-6)
    assert given["total"] == pytest.approx(at_5ghz["total"], rel=1e-6)


def test_second_order_loop_suppresses_as_f_over_fn_squared():
    # G/N = gain / s^2 once the zero is far above and c_ripple is zero, so
    # the rejection at 1 MHz in a loop of fn = 10 MHz is 0.01 / 0.99.
    f_natural = 10e6
    gain = (2 * pi * f_natural) ** 2
    kvco = gain * NOMINAL["n_ratio"] * NOMINAL["c_int"] / NOMINAL["ip"]
    loop = Loop(**{**NOMINAL, "kvco": kvco, "r_zero": 1e-3, "c_ripple": 0.0})
    jitter = supply_jitter_ps(loop, RIPPLE, TONE, kvdd=1e9, to_vctrl=0)
    expected = (TONE / f_natural) ** 2 / (1 - (TONE / f_natural) ** 2)
    assert jitter["rejection"] == pytest.approx(expected, rel=1e-6)
    assert jitter["total"] == pytest.approx(open_loop_ps(1e9 * RIPPLE) * expected, rel=1e-6)


def test_nominal_loop_rejects_less_than_its_bandwidth_suggests():
    # The zero near 1.7 MHz leaves |G/N| near 12 at 1 MHz.
    jitter = supply_jitter_ps(Loop(**NOMINAL), RIPPLE, TONE, kvdd=1e9, to_vctrl=0)
    assert 0.05 < jitter["rejection"] < 0.12


# ------------------------------------------------------------------------------
# Model, both paths
# ------------------------------------------------------------------------------

def test_vctrl_path_enters_through_kvco():
    to_vctrl = 1e-3
    jitter = supply_jitter_ps(weak(), RIPPLE, TONE, kvdd=0.0, to_vctrl=to_vctrl)
    assert jitter["ring"] == 0
    assert jitter["vctrl"] == pytest.approx(open_loop_ps(NOMINAL["kvco"] * to_vctrl * RIPPLE),
                                            rel=1e-6)
    assert jitter["total"] == pytest.approx(jitter["vctrl"], rel=1e-12)


def test_paths_in_opposite_phase_cancel_and_worst_adds():
    to_vctrl = -1e9 / NOMINAL["kvco"]
    jitter = supply_jitter_ps(weak(), RIPPLE, TONE, kvdd=1e9, to_vctrl=to_vctrl)
    assert jitter["total"] == pytest.approx(0, abs=1e-9)
    assert jitter["worst"] == pytest.approx(2 * jitter["ring"], rel=1e-9)


def test_paths_in_quadrature_add_in_power():
    to_vctrl = 0.5e9 / NOMINAL["kvco"] * 1j
    jitter = supply_jitter_ps(weak(), RIPPLE, TONE, kvdd=1e9, to_vctrl=to_vctrl)
    assert jitter["total"] == pytest.approx(sqrt(jitter["ring"] ** 2 + jitter["vctrl"] ** 2),
                                            rel=1e-9)
    assert jitter["vctrl"] == pytest.approx(jitter["ring"] / 2, rel=1e-9)


@pytest.mark.parametrize("kvdd, to_vctrl", [(2e9, 1e-2), (1e8, 1e-1)])
def test_unequal_paths_in_both_orders(kvdd, to_vctrl):
    jitter = supply_jitter_ps(Loop(**NOMINAL), RIPPLE, TONE, kvdd=kvdd, to_vctrl=to_vctrl)
    ring_larger = kvdd > NOMINAL["kvco"] * to_vctrl
    assert (jitter["ring"] > jitter["vctrl"]) == ring_larger
    assert jitter["worst"] == pytest.approx(jitter["ring"] + jitter["vctrl"], rel=1e-12)
    assert jitter["total"] == pytest.approx(jitter["worst"], rel=1e-9)


def test_a_ring_that_slows_with_supply_subtracts_from_the_vctrl_path():
    to_vctrl = 1e9 / NOMINAL["kvco"]
    rising = supply_jitter_ps(weak(), RIPPLE, TONE, kvdd=0.5e9, to_vctrl=to_vctrl)
    falling = supply_jitter_ps(weak(), RIPPLE, TONE, kvdd=-0.5e9, to_vctrl=to_vctrl)
    assert rising["total"] == pytest.approx(3 * falling["total"], rel=1e-9)
    assert rising["worst"] == pytest.approx(falling["worst"], rel=1e-12)


# ------------------------------------------------------------------------------
# Model, garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [
    {"kvdd": "fast"},
    {"kvdd": nan},
    {"to_vctrl": "small"},
    {"to_vctrl": complex(nan, 0)},
    {"to_vctrl": None},
    {"ripple": 0.0},
    {"ripple": -RIPPLE},
    {"f_ripple": 0.0},
    {"f0": -F0},
])
def test_garbled_model_input_fails(changes):
    values = dict(ripple=RIPPLE, f_ripple=TONE, kvdd=1e9, to_vctrl=1e-3)
    values.update(changes)
    with pytest.raises(ModelError):
        supply_jitter_ps(Loop(**NOMINAL), **values)


# ------------------------------------------------------------------------------
# Ring gain from the supply
# ------------------------------------------------------------------------------

def test_supply_gain_from_two_runs():
    assert model_bench.supply_gain(4.99e9, 5.01e9, 10e-3) == pytest.approx(1e9, rel=1e-9)
    assert model_bench.supply_gain(4.99e9, 5.01e9, 5e-3) == pytest.approx(2e9, rel=1e-9)


def test_supply_gain_keeps_its_sign():
    assert model_bench.supply_gain(5.01e9, 4.99e9, 10e-3) == pytest.approx(-1e9, rel=1e-9)


@pytest.mark.parametrize("low, high, step", [
    (4.99e9, 5.01e9, 0.0),
    (4.99e9, 5.01e9, -10e-3),
    ("slow", 5.01e9, 10e-3),
    (0.0, 5.01e9, 10e-3),
    (4.99e9, nan, 10e-3),
])
def test_supply_gain_rejects_garbled_input(low, high, step):
    with pytest.raises(MeasurementError):
        model_bench.supply_gain(low, high, step)


# ------------------------------------------------------------------------------
# Supply to vctrl transfer
# ------------------------------------------------------------------------------

def test_transfer_read_with_its_sign_and_phase():
    value = model_bench.read_supply_transfer(CASES / "supply_ac.txt", 1e6)
    assert value == pytest.approx(5.155197092040391e-04 + 5.611413460458996e-05j, rel=1e-12)


@pytest.mark.parametrize("name", [
    "supply_ac_wrong_frequency.txt",
    "supply_ac_two_rows.txt",
    "supply_ac_no_imag.txt",
    "supply_ac_nan.txt",
    "supply_ac_garbled.txt",
    "supply_ac_missing.txt",
])
def test_transfer_rejects_bad_tables(name):
    with pytest.raises(MeasurementError):
        model_bench.read_supply_transfer(CASES / name, 1e6)


def test_transfer_asked_at_another_frequency_fails():
    with pytest.raises(MeasurementError):
        model_bench.read_supply_transfer(CASES / "supply_ac.txt", 2e6)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_stepped_oscillator_deck_moves_every_supply():
    deck = (spice.DECKS / "supply_osc.sp").read_text()
    assert ".include supply_osc_settings.inc" in deck
    assert ".param    vsupply = {vdd + vdd_step}" in deck
    body = deck.split(".param    vsupply", 1)[1]
    assert "{vdd}" not in body and "{vdd*" not in body
    assert "wrdata osc.txt v(clk_out)" in deck


def test_ac_deck_drives_the_supplies_and_nothing_at_vctrl():
    deck = (spice.DECKS / "supply_ac.sp").read_text()
    assert "Vpll      vdd        0  dc {vdd} ac 1" in deck
    assert "Vdrive    vdd_drive  0  dc {vdd} ac 1" in deck
    assert "Itest" not in deck
    assert deck.count(" ac ") == 2


def test_report_lines_name_both_paths():
    supply = {"f_low": 4.98e9, "f_high": 5.0e9, "kvdd": 1e9, "to_vctrl": 5e-4 + 5e-5j}
    lock = {"band": 6, "vctrl": 0.36, "kvco": 9.1e9}
    jitter = supply_jitter_ps(Loop(**NOMINAL), RIPPLE, TONE, supply["kvdd"], supply["to_vctrl"])
    lines = model_bench.supply_lines(supply, jitter, lock)
    assert all(line.startswith("* ") for line in lines)
    assert "kvdd 1.0000 GHz/V" in lines[0]
    assert "vctrl ripple 5.025 uV" in lines[1]
