# ------------------------------------------------------------------------------
# test_power.py   known answers of the power bench's averaging
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from benches import power
from benches.measure import MeasurementError

CASES  = Path(__file__).parent / "cases"
DECK   = Path(__file__).parent.parent / "benches" / "decks" / "power.sp"
T_REF  = 4e-9
VDD    = 0.7
STEP   = 10e-12
CYCLES = 6

# peak supply current of each column, all different
PEAKS = {name: (index + 1) * 10e-6 for index, name in enumerate(power.SUPPLIES)}


def pulse_table(duty=0.25, sign=-1.0, cycles=CYCLES):
    """Each supply draws its peak for the first quarter of every cycle."""
    time = np.arange(0, cycles * T_REF + STEP / 2, STEP)
    phase = np.mod(time + STEP / 4, T_REF) < duty * T_REF
    table = {"time": time}
    for name, column in power.SUPPLIES.items():
        table[column] = sign * PEAKS[name] * phase
    return table


# ------------------------------------------------------------------------------
# supply_powers
# ------------------------------------------------------------------------------

def test_each_supply_gets_its_own_mean_over_whole_cycles():
    powers = power.supply_powers(pulse_table(), VDD, T_REF, 5 * T_REF)
    for name, peak in PEAKS.items():
        assert powers[name] == pytest.approx(VDD * peak / 4, rel=0.02)


def test_a_longer_duty_gives_a_larger_mean():
    quarter = power.supply_powers(pulse_table(0.25), VDD, T_REF, 5 * T_REF)
    half = power.supply_powers(pulse_table(0.5), VDD, T_REF, 5 * T_REF)
    for name in PEAKS:
        assert half[name] == pytest.approx(2 * quarter[name], rel=0.02)


def test_a_part_cycle_would_read_high():
    whole = power.supply_powers(pulse_table(), VDD, T_REF, 3 * T_REF)
    part = power.supply_powers(pulse_table(), VDD, T_REF, 2.5 * T_REF)
    assert part["vco"] > 1.3 * whole["vco"]


def test_a_current_into_the_supply_fails():
    with pytest.raises(MeasurementError):
        power.supply_powers(pulse_table(sign=1.0), VDD, T_REF, 5 * T_REF)


def test_a_window_outside_the_record_fails():
    with pytest.raises(MeasurementError):
        power.supply_powers(pulse_table(), VDD, T_REF, (CYCLES + 1) * T_REF)
    with pytest.raises(MeasurementError):
        power.supply_powers(pulse_table(), VDD, -T_REF, 2 * T_REF)


def test_a_missing_column_fails():
    table = pulse_table()
    del table["i(vcp)"]
    with pytest.raises(MeasurementError):
        power.supply_powers(table, VDD, T_REF, 5 * T_REF)


# ------------------------------------------------------------------------------
# whole_cycles
# ------------------------------------------------------------------------------

def test_window_starts_on_the_second_ref_edge_after_release():
    ref = 2e-9 + np.arange(11) * T_REF
    start, stop = power.whole_cycles(ref, 1.5e-9, 42.6e-9, T_REF)
    assert start == pytest.approx(6e-9)
    assert stop == pytest.approx(42e-9)


def test_window_skips_ref_edges_before_the_release():
    ref = 2e-9 + np.arange(11) * T_REF
    start, stop = power.whole_cycles(ref, 3e-9, 42.6e-9, T_REF)
    assert start == pytest.approx(10e-9)
    assert stop == pytest.approx(42e-9)


def test_window_ending_on_a_cycle_keeps_that_cycle():
    ref = np.arange(5) * T_REF
    start, stop = power.whole_cycles(ref, -1e-9, 4 * T_REF, T_REF)
    assert (stop - start) / T_REF == pytest.approx(3)


def test_too_few_ref_edges_fail():
    with pytest.raises(MeasurementError):
        power.whole_cycles(np.array([2e-9]), 1e-9, 42e-9, T_REF)
    with pytest.raises(MeasurementError):
        power.whole_cycles(np.array([]), 1e-9, 42e-9, T_REF)


def test_no_whole_cycle_fails():
    ref = 2e-9 + np.arange(3) * T_REF
    with pytest.raises(MeasurementError):
        power.whole_cycles(ref, 1e-9, 6e-9 + 0.9 * T_REF, T_REF)


# ------------------------------------------------------------------------------
# Table and deck
# ------------------------------------------------------------------------------

def test_a_table_without_the_pump_supply_fails():
    with pytest.raises(MeasurementError):
        power.read_supplies(CASES / "power_no_cp.txt")


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        power.read_supplies(tmp_path / "power.txt")


def test_the_deck_writes_every_column_read():
    written = re.search(r"^wrdata power\.txt (.+)$", DECK.read_text(), re.MULTILINE).group(1).split()
    for column in [*power.SIGNALS, *power.SUPPLIES.values()]:
        assert column in written


def test_every_block_sits_once_on_its_own_supply():
    text = DECK.read_text()
    for block in power.BLOCKS:
        instances = [line.split() for line in text.splitlines()
                     if line.startswith("X") and line.split()[-1] == block]
        assert len(instances) == 1
        assert f"vdd_{block}" in instances[0]
        assert re.search(rf"^V{block}\s+vdd_{block}\s+0\s+\{{vdd\}}", text, re.MULTILINE | re.IGNORECASE)


def instances(text):
    """Block instances of a netlist, continuation lines joined, by block."""
    found = {}
    for line in text.replace("\n+", " ").splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].startswith("X"):
            found[fields[-1]] = fields[1:-1]
    return found


def test_the_deck_wires_every_block_as_the_top_level():
    top = instances((Path(__file__).parent.parent / "circuits" / "pll.sp").read_text())
    deck = instances(DECK.read_text())
    assert set(power.BLOCKS) == set(top)
    for block, nodes in top.items():
        local = [{"vdd": f"vdd_{block}", "vss": "0"}.get(node, node) for node in nodes]
        assert deck[block] == local, block


def test_the_window_reads_refd_periods_after_the_release_pulse():
    time = np.arange(0, 20e-9, 5e-12)

    def pulses(rises, width):
        wave = np.zeros_like(time)
        for rise in rises:
            wave = np.maximum(wave, np.clip((time - rise) / 10e-12, 0, 1)
                              * np.clip((rise + width + 10e-12 - time) / 10e-12, 0, 1))
        return VDD * wave

    line = 0.24e-9
    pin = [0.2e-9, 2.0e-9, 5.8e-9, 9.8e-9, 13.8e-9]
    table = {"time": time, "v(ref)": pulses(pin, 0.4e-9),
             "v(refd)": pulses([edge + line for edge in pin], 0.4e-9),
             "v(fb)": pulses([6.05e-9, 10.05e-9, 14.05e-9], 0.8e-9),
             "v(clk_out)": pulses(np.arange(0.3e-9, 20e-9, 0.2e-9), 0.1e-9),
             "v(osc_on)": VDD - pulses([-1.0], 0.26e-9 + 1.0),
             "v(div_hold)": pulses([-1.0], 2.05e-9 + 1.0),
             "v(pfd_rst)": pulses([-1.0], 2.3e-9 + 1.0)}
    edges = power.restart_edges(table, VDD)
    assert edges["ref"] == pytest.approx([edge + line + 5e-12 for edge in pin[2:]], abs=1e-12)
    start, end = power.whole_cycles(edges["ref"], edges["release"], time[-1])
    assert start == pytest.approx(pin[3] + line + 5e-12, abs=1e-12)
