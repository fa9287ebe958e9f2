# ------------------------------------------------------------------------------
# test_logic.py   logic bench measurements and parsers
# ------------------------------------------------------------------------------

import json
import re
from dataclasses import replace
from pathlib import Path

import pytest

from benches import logic
from benches.spice import SimulationError
from model.search import fb_count
from tb import analysis, plant
from tb.plant import Snapshot

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------

def test_curves_of_the_bench_run():
    curves = analysis.read_curves(CASES / "logic_curves_tt.txt")
    assert sorted(curves) == list(range(8))
    frequencies = analysis.vmid_frequencies(curves)
    assert all(high > low for low, high in zip(frequencies, frequencies[1:]))
    assert 2e9 < frequencies[4] < 5e9


def test_curves_known_answer(tmp_path):
    lines = [f"{band} {band + 1:.1f} {band + 2:.1f} {band + 3:.1f}" for band in range(8)]
    path = tmp_path / "curves.txt"
    path.write_text("# made up\n" + "\n".join(lines) + "\n")
    curves = analysis.read_curves(path)
    assert curves[3] == ([0.15, 0.35, 0.55], [4e9, 5e9, 6e9])
    assert analysis.vmid_frequencies(curves)[0] == 2e9


@pytest.mark.parametrize("text", [
    "0 1.0 2.0\n",                                       # two points
    "0 1.0 2.0 x\n",                                     # not a number
    "0 2.0 1.0 3.0\n",                                   # falling
    "\n".join(f"{band} 1 2 3" for band in range(7)),     # band 7 missing
    "\n".join(f"{band} 1 2 3" for band in (0, 1, 2, 3, 4, 5, 6, 6)),
])
def test_curves_garbled(tmp_path, text):
    path = tmp_path / "curves.txt"
    path.write_text(text)
    with pytest.raises(analysis.AnalysisError):
        analysis.read_curves(path)


def test_curves_missing(tmp_path):
    with pytest.raises(analysis.AnalysisError):
        analysis.read_curves(tmp_path / "none.txt")


def test_invented_curves_give_their_counts():
    counts = [14, 18, 22, 26, 30, 34, 40, 46]
    frequencies = analysis.vmid_frequencies(analysis.invented_curves(counts, 16))
    for phase in (0.0, 0.3, 0.99):
        assert [fb_count(frequency, 16, phase=phase) for frequency in frequencies] == counts


# ------------------------------------------------------------------------------
# Search windows
# ------------------------------------------------------------------------------

def search_trace(bands, frequencies, n_ratio, offset=1234):
    """Snapshots of a search through bands, with fb edges at each band's rate."""
    period = analysis.PERIOD_PS
    trace = [Snapshot(0, 4, n_ratio // 2, 1, 0, 0, 1, 1, 1, ())]
    time = period
    for band in bands:
        fb_period = n_ratio / frequencies[band] * 1e12
        edge = time + offset
        for index in range(analysis.STEP):
            start = time + index * period
            edges = []
            while edge < start + period:
                if edge >= start:
                    edges.append(int(round(edge)))
                edge += fb_period
            trace.append(Snapshot(start, band, n_ratio // 2, 1, 0, 0, 1, 1, 0, tuple(edges)))
        time += analysis.STEP * period
    trace.append(Snapshot(time, bands[-1], n_ratio // 2, 1, 0, 0, 1, 1, 1, ()))
    return trace


def test_search_windows_known_answer():
    counts = [14, 18, 22, 26, 30, 34, 40, 46]
    curves = analysis.invented_curves(counts, 16)
    trace = search_trace([4, 6, 5], analysis.vmid_frequencies(curves), 16)
    assert analysis.search_segments(trace) == [(1, 120)]
    windows = analysis.search_windows(trace, 1, 120, curves)
    assert [(window["band"], window["count"]) for window in windows] == [(4, 30), (6, 40), (5, 34)]
    assert all(window["steady"] for window in windows)
    expected = analysis.model_search(curves, 16, [window["phase"] for window in windows])
    assert expected.band == 4 and expected.cycles == 120


def test_search_windows_phase():
    # 31.5 fb periods in a window: the phase decides between 31 and 32
    frequencies = [31.5 * 16 * 250e6 / 32] * 8
    curves = {band: ([0.15, 0.35, 0.55], [f * 0.8, f, f * 1.2]) for band, f in enumerate(frequencies)}
    for offset, count in ((100, 32), (3000, 31)):
        trace = search_trace([4], frequencies, 16, offset=offset)
        window = analysis.search_windows(trace, 1, 40, curves)[0]
        assert window["count"] == count
        assert fb_count(frequencies[4], 16, phase=window["phase"]) == count


def test_search_windows_band_change_inside_a_step():
    counts = [14, 18, 22, 26, 30, 34, 40, 46]
    curves = analysis.invented_curves(counts, 16)
    trace = search_trace([4, 6], analysis.vmid_frequencies(curves), 16)
    trace[50] = replace(trace[50], band=7)
    windows = analysis.search_windows(trace, 1, 80, curves)
    assert [window["steady"] for window in windows] == [True, False]


# ------------------------------------------------------------------------------
# Edge rules and band rule
# ------------------------------------------------------------------------------

def test_misplaced_edges():
    period, half = analysis.PERIOD_PS, analysis.HALF_PS
    changes = [(10 * period + half, "div_rst", 0), (10 * period + half, "hold", 1),
               (11 * period, "div_rst", 1), (12 * period, "hold", 0)]
    assert analysis.misplaced_edges(changes) == changes[2:]
    assert analysis.misplaced_edges(changes, quiet=[(11 * period, 12 * period)]) == []


def test_pump_rises_on_rising_edges_and_the_rest_moves_on_falling_edges():
    # osc_en, div_rst and delay_code leave the falling-edge bank, the IP
    # retimes the first two
    period, half = analysis.PERIOD_PS, analysis.HALF_PS
    right = [(10 * period, "cp_en", 1), (10 * period + half, "osc_en", 1),
             (11 * period + half, "cp_en", 0), (11 * period + half, "osc_en", 0),
             (12 * period + half, "div_rst", 0), (12 * period + half, "delay_code", 5)]
    wrong = [(12 * period + half, "cp_en", 1), (12 * period, "osc_en", 1),
             (13 * period, "cp_en", 0), (13 * period, "osc_en", 0),
             (14 * period, "div_rst", 1), (14 * period, "delay_code", 6)]
    assert analysis.misplaced_edges(right + wrong) == wrong


def test_in_band_both_sides():
    # band at 32 counts for m = 8: m = 9 is 12.5% away, m = 10 is 25%
    assert analysis.in_band(32, 8, 9)
    assert not analysis.in_band(32, 8, 10)
    assert analysis.in_band(36, 8, 9)
    assert not analysis.in_band(27, 8, 9)


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def test_latch_count_known_answer():
    statistics = {"modules": {"\\a": {"num_cells_by_type": {"$_DLATCH_P_": 2, "$_DFF_P_": 5}},
                              "\\b": {"num_cells_by_type": {"$_SR_NN_": 1, "$_AND_": 3}}}}
    assert logic.latch_count(json.dumps(statistics)) == 3


@pytest.mark.parametrize("text", ["", "{", json.dumps({"modules": {}}), json.dumps({"cells": 3})])
def test_latch_count_garbled(text):
    with pytest.raises(SimulationError):
        logic.latch_count(text)


def test_synthesis_finds_a_latch(tmp_path):
    assert logic.synthesis(tmp_path, CASES / "logic_latch.sv", "latch_case") == 1


def test_synthesis_refuses_a_loop(tmp_path):
    # read_slang turns an incomplete always_comb into a loop, not a latch
    with pytest.raises(SimulationError):
        logic.synthesis(tmp_path, CASES / "logic_comb_loop.sv", "loop_case")


def test_reset_test_finds_an_unreset_output(tmp_path):
    # three band bits at both edges of every checked period of 16 seeds
    unknown = logic.reset_test(tmp_path, (logic.RESET_TEST, CASES / "logic_unreset.sv"))
    assert unknown % 3 == 0
    assert 3 * 16 * 2 * 350 <= unknown <= 3 * 16 * 2 * 400


def test_figure_parser():
    assert logic.figure("a = 1\nunknown_outputs = 12\n", "unknown_outputs", "x") == 12
    for text in ("", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 2\n"):
        with pytest.raises(SimulationError):
            logic.figure(text, "unknown_outputs", "x")


def results_xml(failed=()):
    cases = "".join(f'<testcase name="{name}">{"<failure/>" if name in failed else ""}</testcase>'
                    for name in ("one", "two", "three"))
    return f"<testsuites><testsuite>{cases}</testsuite></testsuites>"


def test_results_known_answer():
    records = "\n".join(json.dumps({"case": name, "checks": checks, "failed": failed})
                        for name, checks, failed in (("one", 10, []), ("two", 5, ["a", "b"]),
                                                     ("three", 7, [])))
    assert logic.read_results(records, results_xml({"two"}), ("one", "two", "three")) == (2, 22, [])

    # a crash with no failed check, and a case that never ran
    assert logic.read_results(records, results_xml({"two", "three"}), ("one", "two", "three", "four")) \
        == (4, 22, ["four"])


@pytest.mark.parametrize("records, xml", [("{", results_xml()), ('{"case": "one"}', results_xml()),
                                          ("", "<testsuites")])
def test_results_garbled(records, xml):
    with pytest.raises(SimulationError):
        logic.read_results(records, xml, ("one",))


# ------------------------------------------------------------------------------
# Accepted pump codes
# ------------------------------------------------------------------------------

def rtl_with(tmp_path, line):
    path = tmp_path / "pll_ctrl.sv"
    path.write_text(f"module pll_ctrl;\n    localparam logic [2:0]  PUMP_CODE = 3'd1;\n{line}\nendmodule\n")
    return path


def test_accepted_pump_codes_of_the_rtl():
    codes = analysis.accepted_pump_codes(Path(logic.RTL))
    assert codes and all(0 <= code < 8 for code in codes)


@pytest.mark.parametrize("mask, codes", [("8'b0000_0010", [1]), ("8'b1000_0011", [0, 1, 7]),
                                         ("8'b01100000", [5, 6])])
def test_accepted_pump_codes_known_answer(tmp_path, mask, codes):
    path = rtl_with(tmp_path, f"    localparam logic [7:0]  ACCEPTED_PUMP_CODES = {mask};")
    assert analysis.accepted_pump_codes(path) == codes


@pytest.mark.parametrize("line", [
    "    localparam logic [7:0]  ACCEPTED_PUMP_CODES = 8'h02;",          # not binary
    "    localparam logic [7:0]  ACCEPTED_PUMP_CODES = 8'b0010;",        # four digits
    "    localparam logic [7:0]  ACCEPTED_PUMP_CODES = 8'b0000_0000;",   # no code
    "    localparam logic [7:0]  ACCEPTED_PUMP_CODES = 8'b0000_0010;\n"
    "    localparam logic [7:0]  ACCEPTED_PUMP_CODES = 8'b0000_0110;",   # twice
    "    localparam logic [7:0]  PUMP_CODES = 8'b0000_0010;",            # other name
])
def test_accepted_pump_codes_garbled(tmp_path, line):
    with pytest.raises(analysis.AnalysisError):
        analysis.accepted_pump_codes(rtl_with(tmp_path, line))


def test_accepted_pump_codes_missing_file(tmp_path):
    with pytest.raises(analysis.AnalysisError):
        analysis.accepted_pump_codes(tmp_path / "none.sv")


def test_new_cases_are_counted():
    for name in ("ratio_write_rejected", "unused_address_rejected", "pump_code_rejected", "wake_sequence",
                 "calibration_ends", "calibration_out_of_range", "drift_over_wakes",
                 "standby_during_calibration", "ratio_write_during_calibration", "sampler_read_once"):
        assert name in logic.CASES


# ------------------------------------------------------------------------------
# Restart calibration
# ------------------------------------------------------------------------------

def test_binary_search_keeps_the_largest_code_not_past_the_delay():
    for delay in range(plant.line_delay(0) - 40, plant.line_delay(plant.CODES - 1) + 40):
        trials, code = plant.expected_search(delay)
        assert trials[0] == 16 and len(trials) == 5
        assert code == plant.calibrated_code(delay)
        inside = plant.line_delay(0) <= delay < plant.line_delay(plant.CODES - 1) + plant.LINE_STEP
        if inside and code > 0:
            assert 0 <= delay - plant.line_delay(code) < plant.LINE_STEP


def test_binary_search_known_answer():
    assert plant.expected_search(230) == ([16, 8, 4, 6, 7], 6)
    assert plant.expected_search(plant.line_delay(0) - 48) == ([16, 8, 4, 2, 1], 0)
    assert plant.expected_search(plant.line_delay(31) + 48) == ([16, 24, 28, 30, 31], 31)

    # either side of the carry into bit 4
    assert plant.expected_search(plant.line_delay(16) - 1) == ([16, 8, 12, 14, 15], 15)
    assert plant.expected_search(plant.line_delay(16)) == ([16, 24, 20, 18, 17], 16)


def rtl_constant(name):
    found = re.findall(rf"^\s*localparam\s+logic\s*\[\d+:0\]\s*{name}\s*=\s*([^;]+);",
                       logic.RTL.read_text(), flags=re.MULTILINE)
    assert len(found) == 1, name
    return found[0].strip()


def test_bench_counts_match_the_rtl():
    from tb import test_pll_ctrl as bench
    assert rtl_constant("CODE_RESET") == "5'd16"
    assert rtl_constant("CODE_LAST") == f"5'd{plant.CODES - 1}"
    assert rtl_constant("CAL_TESTS") == f"3'd{bench.CAL_TESTS}"
    assert rtl_constant("READ_EDGES") == f"3'd{bench.READ_EDGES}"
    assert rtl_constant("WAKE_CYCLES") == f"9'd{bench.WAKE_CYCLES}"
    assert rtl_constant("CAL_SETTLE_CYCLES") == "9'd32"
    assert bench.CAL_LENGTH == 5 * (3 + 6 + 32) + 3 + 2 * 32 == 272
    assert bench.RESET_CODES["delay_code"] == 16


def test_restart_fields_match_the_rtl():
    # the plant's decode of RESTART from bit 0 up, five-bit codes first
    text = logic.RTL.read_text()
    found = re.findall(r"ADDR_RESTART:\s*reg_rdata\s*<=\s*\{([^}]*)\};", text)
    assert len(found) == 1
    assert [field.strip() for field in found[0].split(",")] == \
        ["19'd0", "at_limit", "reading_valid", "reading", "code_pending", "code"]
    assert re.search(r"^\s*logic \[4:0\]\s+code, code_pending;", text, flags=re.MULTILINE)
    assert re.search(r"^\s*output logic \[4:0\]\s+delay_code,", text, flags=re.MULTILINE)
