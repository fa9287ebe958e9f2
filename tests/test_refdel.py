# ------------------------------------------------------------------------------
# test_refdel.py   delay line code curve, glitch count and jitter
# ------------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches import measure, refdel_bench
from benches.measure import MeasurementError
from benches.steps import delay_line
from sizing import size_refdel

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
NAMES = [f"v({kind}{point})" for point in range(18) for kind in ("in", "out")]

# ideal edges of a generated curve
RISE_AT, FALL_AT, EDGE, STOP = 0.1e-9, 1.05e-9, 20e-12, 2.2e-9


def case(name):
    """A case of the four-bit prototype line, sixteen codes and two
    switched lines."""
    table = measure.read_table(CASES / name, NAMES)
    return {"curve": refdel_bench.records_from_table(table, range(16)),
            "switched": refdel_bench.records_from_table(table, (16, 17))}


@pytest.fixture
def four_bits(monkeypatch):
    monkeypatch.setattr(refdel_bench, "CODES", 16)
    monkeypatch.setattr(delay_line, "CODES", 16)


def wave(time, edges):
    points, level = [(0.0, 0.0)], 0.0
    for at, new in edges:
        points += [(at - EDGE / 2, level), (at + EDGE / 2, new)]
        level = new
    points.append((STOP, level))
    return np.interp(time, *zip(*points))


def ideal_runs(rise, fall):
    """Records of lines with ideal edges, rising and falling delays in ps,
    the last two entries the switched lines."""
    time = np.linspace(0.0, STOP, 22001)
    records = []
    for index, (up, down) in enumerate(zip(rise, fall)):
        line_in = wave(time, [(RISE_AT, VDD), (FALL_AT, 0.0)])
        line_out = wave(time, [(RISE_AT + up * 1e-12, VDD), (FALL_AT + down * 1e-12, 0.0)])
        records.append((f"point {index}", time, line_in, line_out))
    return {"curve": records[:-2], "switched": records[-2:]}


def row(name):
    with open(ROOT / "signoff" / "pll.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(entry for entry in rows if entry["name"] == name)


# ------------------------------------------------------------------------------
# Code curve
# ------------------------------------------------------------------------------

def test_curve_reads_every_code(four_bits):
    figures = refdel_bench.curve_figures(case("refdel_curve.txt"), VDD)
    assert figures["delay_min_ps"] == pytest.approx(114.3, abs=0.05)
    assert figures["delay_max_ps"] == pytest.approx(323.9, abs=0.05)
    assert figures["step_min_ps"] == pytest.approx(10.9, abs=0.05)
    assert figures["step_max_ps"] == pytest.approx(15.1, abs=0.05)
    assert figures["fall_step_min_ps"] > 0
    assert figures["glitch_edges"] == 0


def test_five_bit_curve():
    rise = [92.2 + 18.0 * code + (1.5 if code & 1 else 0.0) for code in range(32)] + [92.0, 380.0]
    fall = [90.7 + 16.6 * code for code in range(32)] + [90.0, 350.0]
    figures = refdel_bench.curve_figures(ideal_runs(rise, fall), VDD)
    assert len(figures["rise"]) == 32
    assert figures["delay_min_ps"] == pytest.approx(92.2, abs=0.05)
    assert figures["delay_max_ps"] == pytest.approx(92.2 + 18.0 * 31 + 1.5, abs=0.05)
    assert figures["step_min_ps"] == pytest.approx(16.5, abs=0.05)
    assert figures["step_max_ps"] == pytest.approx(19.5, abs=0.05)
    assert figures["fall_step_min_ps"] == pytest.approx(16.6, abs=0.05)
    assert figures["glitch_edges"] == 0


def test_nonmonotonic_curve_fails_its_row(four_bits):
    figures = refdel_bench.curve_figures(case("refdel_curve_nonmonotonic.txt"), VDD)
    assert figures["step_min_ps"] == pytest.approx(210.0 - 213.5, abs=0.05)
    assert figures["step_min_ps"] < row("refdel_step_min")["min"]


def test_rows_hold_the_limits():
    assert row("refdel_step_min")["min"] == 5
    assert row("refdel_step_max")["max"] == 30
    assert row("refdel_delay_min")["max"] == 170
    # restart delay plus three steps, one corner each
    for corner, limit in (("ss", 378), ("tt", 371), ("ff", 270)):
        cover = row(f"refdel_cover_{corner}")
        assert cover["min"] == limit and cover["corners"] == [corner]
        assert cover["figure"] == "refdel.delay_max_ps"
    assert row("refdel_glitch")["max"] == 0


def test_missing_edge_is_an_error(four_bits):
    with pytest.raises(MeasurementError, match="point 15 out: 0 rise"):
        refdel_bench.curve_figures(case("refdel_curve_missing_edge.txt"), VDD)


def test_extra_edges_are_counted(four_bits):
    figures = refdel_bench.curve_figures(case("refdel_curve_glitch.txt"), VDD)
    assert figures["glitch_edges"] == 2


def test_garbled_table_is_an_error():
    with pytest.raises(MeasurementError, match="not a number"):
        case("refdel_curve_garbled.txt")


def test_a_missing_code_is_an_error(four_bits):
    runs = case("refdel_curve.txt")
    runs["curve"] = runs["curve"][:15]
    with pytest.raises(MeasurementError, match="15 codes measured"):
        refdel_bench.curve_figures(runs, VDD)


def test_the_four_bit_curve_is_short_of_codes():
    with pytest.raises(MeasurementError, match="16 codes measured, 32 expected"):
        refdel_bench.curve_figures(case("refdel_curve.txt"), VDD)


def test_code_ties_follow_the_bits():
    assert refdel_bench.CODES == 32 and refdel_bench.JITTER_CODE == 16
    assert delay_line.code_lines(5) == ("high", "low", "high", "low", "low")
    text = delay_line.settings(delay_line.code_lines(16))
    assert "Rd4_tie high d4 1" in text and "Rd3_tie low d3 1" in text and "Rd0_tie low d0 1" in text


def test_switched_lines_cross_the_widest_and_the_carry():
    lines = {name: nets for name, (_, nets) in refdel_bench.SWITCHED.items()}
    assert lines["wide"] == ("toggle",) * 5
    assert lines["carry"] == ("toggle",) * 4 + ("toggle_inverse",)


def test_steps_of_a_single_code_are_an_error():
    with pytest.raises(MeasurementError):
        refdel_bench.code_steps([1e-10])


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------

def test_jitter_adds_the_stages_in_power():
    log = (CASES / "refdel_noise.log").read_text()
    figures = delay_line.noise_rows(log)
    rising, falling, per_edge = delay_line.line_jitter_from(figures, VDD)
    by_hand = []
    for current, capacitance, noise in zip(figures["current"], figures["capacitance"], figures["noise"]):
        slew = capacitance * VDD / 2 / current
        by_hand.append(math.sqrt(noise ** 2 / 2 * slew) / current)
    assert per_edge == pytest.approx(by_hand)
    assert rising == pytest.approx(math.sqrt(sum(value ** 2 for value in by_hand[:6])))
    assert falling == pytest.approx(math.sqrt(sum(value ** 2 for value in by_hand[6:])))
    assert 1e-14 < rising < 1e-11 and 1e-14 < falling < 1e-11


def test_missing_stage_noise_is_an_error():
    with pytest.raises(MeasurementError, match="noise of stages 3 missing"):
        delay_line.noise_rows((CASES / "refdel_noise_missing.log").read_text())


def test_held_stages_copy_the_drawn_line():
    text = size_refdel.subcircuit()
    lines = delay_line.held_stages(text, 4, 4)
    heads = [line for line in lines if line.startswith(".subckt held_stage")]
    assert len(heads) == 4 and all(line.endswith(" in x g0 g1 g2 g3 g4 vdd") for line in heads)
    cells = [line for line in lines if line.split()[0][2:3] == "c" and line.split()[2] == "x"]
    assert len(cells) == 31
    assert all(line.split()[1] == line.split()[3] and "cell" in line.split()[1] for line in cells)
    assert not any(" x1 " in f" {line} " or " vss " in f" {line} " for line in lines)


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def test_netlist_matches_the_sizes():
    assert size_refdel.differences(size_refdel.size_all(), size_refdel.read_netlist()) == []


def replaced(tmp_path, start, old, new):
    lines = size_refdel.NETLIST.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(start))
    assert old in lines[index]
    lines[index] = lines[index].replace(old, new)
    path = tmp_path / "refdel.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_uneven_cell_is_caught(tmp_path):
    fins = size_refdel.size_all()["cell_fins"]
    path = replaced(tmp_path, "N3c2 ", f"nfin={fins}", f"nfin={fins + 4}")
    with pytest.raises(size_refdel.SizingError, match="cells differ"):
        size_refdel.read_netlist(path)


def test_cell_off_its_node_is_caught(tmp_path):
    path = replaced(tmp_path, "N2c3 ", " x2 ", " x3 ")
    with pytest.raises(size_refdel.SizingError, match="N2c3 is not an nmos gate on x2"):
        size_refdel.read_netlist(path)


def test_cell_sizes_follow_the_tables():
    size = size_refdel.size_all()
    assert size["cell_fins"] == round(size_refdel.STEP_SS / (
        size_refdel.delay_slope("ss", size["drive_fins"]) * size_refdel.cell_gate("ss")))
    # The cell's gate grows from ss to ff, against an ideal capacitor's cap_scale.
    assert size_refdel.cell_gate("ff") > 1.3 * size_refdel.cell_gate("ss")


def test_stages_are_the_fewest_fins_under_code_zero():
    size = size_refdel.size_all()
    assert size_refdel.code_zero("ss", size) <= size_refdel.CODE_ZERO
    for fins in size_refdel.FINS:
        if fins < size["drive_fins"]:
            assert size_refdel.code_zero("ss", size_refdel.stage_sizes(fins)) > size_refdel.CODE_ZERO


def test_bits_are_binary_and_spread():
    assert size_refdel.CELLS == {0: 1, 1: 2, 2: 4, 3: 8, 4: 16}
    assert size_refdel.PER_NODE == [7, 8, 8, 8]


def test_code_lines_settle_as_bit_3():
    size = size_refdel.size_all()
    switch = size["switch_fins"]
    eight = size["ramp_ohm"] * size_refdel.line_load(8, switch)
    sixteen = size["ramp4_ohm"] * size_refdel.line_load(16, switch)
    assert eight <= size_refdel.RAMP and sixteen <= size_refdel.RAMP
    assert size["buffer4_fins"] == 2 * size["buffer_fins"]


def test_wrong_bit_weights_are_caught(tmp_path):
    path = replaced(tmp_path, "N4s8", " g0 ", " g1 ")
    with pytest.raises(size_refdel.SizingError, match="cells by bit"):
        size_refdel.read_netlist(path)


def test_misplaced_bit_is_caught(tmp_path):
    lines = size_refdel.NETLIST.read_text().splitlines()
    swap = {"N1s7 ": (" g2 ", " g1 "), "N2s8 ": (" g1 ", " g2 "),
            "N1h7 ": (" g2 ", " g1 "), "N2h8 ": (" g1 ", " g2 ")}
    for number, line in enumerate(lines):
        for start, (old, new) in swap.items():
            if line.startswith(start):
                lines[number] = line.replace(old, new)
    path = tmp_path / "refdel.sp"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(size_refdel.SizingError, match="bit 1 has"):
        size_refdel.read_netlist(path)


def test_bit_4_ramp_is_checked(tmp_path):
    size = size_refdel.size_all()
    path = replaced(tmp_path, "Rg4 ", f"{{{size['ramp4_ohm'] * 1e-3:g}k*", f"{{{size['ramp_ohm'] * 1e-3:g}k*")
    wrong = size_refdel.differences(size, size_refdel.read_netlist(path))
    assert len(wrong) == 1 and wrong[0].startswith("ramp4_ohm")


def test_plate_without_resistor_is_caught(tmp_path):
    lines = size_refdel.NETLIST.read_text().splitlines()
    lines = [line for line in lines if not line.startswith("R3l2 ")]
    path = tmp_path / "refdel.sp"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(size_refdel.SizingError, match="N3c2 has no resistor"):
        size_refdel.read_netlist(path)
