# ------------------------------------------------------------------------------
# test_pump.py   pump measurement without the simulator
# ------------------------------------------------------------------------------

import pytest

from benches import spice
from benches.steps import pump

CELL = """.subckt cp up upb dn dnb icp0 icp1 icp2 en nbias out vdd vss
Na out up vss vss nmos_lvt l=20n nfin=4
.ends cp
"""


def rows(table):
    return [{"seed": seed, "vctrl": vctrl, "up_a": 1.0, "dn_a": 1.0, "mismatch": value}
            for seed, values in table.items() for vctrl, value in values.items()]


def fake_log(seeds, points, up=20e-6, down=19e-6):
    lines = []
    for seed in seeds:
        for point in range(points):
            lines.append(f"up_s{seed}_p{point}             =  {up:e} from= 1e-6 to= 2e-6")
            lines.append(f"dn_s{seed}_p{point} = {down:e}")
    return "\n".join(lines) + "\nTotal analysis time (seconds) = 1\n"


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def test_summary_known_answer():
    result = pump.summary(rows({1: {0.2: 0.01, 0.5: 0.03}, 2: {0.2: 0.03, 0.5: -0.01}}))
    assert result["points"] == [0.2, 0.5]
    assert list(result["mean"]) == pytest.approx([0.02, 0.01])
    assert list(result["sigma"]) == pytest.approx([0.0141421, 0.0282843], rel=1e-5)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_seed_in_both_orders(order):
    table = {1: {0.2: 0.02, 0.5: -0.05}, 2: {0.2: 0.04, 0.5: 0.03}}
    result = pump.summary(rows({seed: table[seed] for seed in order}))
    assert result["worst_seed"] == 1
    assert result["worst_mismatch"] == pytest.approx(-0.05)


def test_summary_of_nothing_fails():
    with pytest.raises(ValueError):
        pump.summary([])


# ------------------------------------------------------------------------------
# Deck and parsing
# ------------------------------------------------------------------------------

def test_variant_is_renamed_and_drawn():
    name, block = pump.variant(CELL, 4, 15e-3)
    assert name == "cp_seed4"
    assert block.splitlines()[0].startswith(".subckt cp_seed4 up upb")
    assert block.splitlines()[-1] == ".ends cp_seed4"
    assert "delvtrand=" in block


def test_deck_drives_pins_through_kit_inverters():
    text = pump.deck("* header", "cells.sp", {3: "cp_seed3"}, [0.15, 0.35], 5)
    assert "Xup3 upon upoff dnoff dnon" in text
    assert "Xdn3 upoff upon dnon dnoff" in text
    assert "Xicp0 0 vdd low icp0 INVx1_ASAP7_75t_L" in text
    assert "Xicp1 0 vdd high icp1 INVx1_ASAP7_75t_L" in text
    assert "Xicp2 0 vdd low icp2 INVx1_ASAP7_75t_L" in text


def test_measure_signs_and_mismatch(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, workdir, name: fake_log([1, 2], 2))
    result = pump.measure(CELL, tmp_path, [0.15, 0.35], 3, [1, 2])
    assert len(result) == 4
    assert result[0]["up_a"] == pytest.approx(20e-6)
    assert result[0]["dn_a"] == pytest.approx(19e-6)
    assert result[0]["mismatch"] == pytest.approx(1 / 19.5)


def test_measure_fails_on_missing_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, workdir, name: fake_log([1], 1))
    with pytest.raises(spice.SimulationError):
        pump.measure(CELL, tmp_path, [0.15, 0.35], 3, [1])


def test_measure_fails_on_wrong_sign(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, workdir, name: fake_log([1], 1, down=-19e-6))
    with pytest.raises(spice.SimulationError):
        pump.measure(CELL, tmp_path, [0.15], 3, [1])


def test_measure_fails_without_the_pump(tmp_path):
    with pytest.raises(spice.SimulationError):
        pump.measure("* no cells here\n", tmp_path, [0.15], 3, [1])


def test_measure_rejects_bad_code(tmp_path):
    with pytest.raises(ValueError):
        pump.measure(CELL, tmp_path, [0.15], 8, [1])


# ------------------------------------------------------------------------------
# Deck timing
# ------------------------------------------------------------------------------

def test_deck_places_each_point_and_window_by_its_timing():
    timing = pump.Timing(0.1e-6, 0.3e-6, 0.05e-6)
    text = pump.deck("* header", "cells.sp", {3: "cp_seed3"}, [0.15, 0.35], 1, timing)
    assert "tran 1n 0.7e-06 0 5n" in text or "tran 1n 7e-07 0 5n" in text
    assert "Vout out 0 pwl(0 0.15 4e-07 0.15 4.01e-07 0.35)" in text
    assert "avg i(Vup3) from=3.5e-07 to=4e-07" in text
    assert "avg i(Vup3) from=6.5e-07 to=7e-07" in text
    assert "Vdd   vdd  0 pwl(0 0 1e-07 {vdd})" in text


def test_deck_takes_the_shorter_timing_unless_told():
    text = pump.deck("* header", "cells.sp", {3: "cp_seed3"}, [0.35], 1)
    assert pump.TIMING.ramp + pump.TIMING.step <= pump.REFERENCE_TIMING.ramp + pump.REFERENCE_TIMING.step
    end = pump.TIMING.ramp + pump.TIMING.step
    assert f"to={end:.6g}" in text
