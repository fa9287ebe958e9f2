# ------------------------------------------------------------------------------
# test_divider.py   divider count, standby hold and ring start read-out
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches import divider, measure, spice
from benches.context import Context as BenchContext
from benches.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7


def hold_limit():
    with open(ROOT / "signoff" / "pll.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["max"] for row in rows if row["name"] == "divider_hold")


class Context:
    corner, temp, wire_cap, vdd = "tt", 100.0, 0.3e-15, VDD

    def __init__(self, workdir):
        self.workdir = workdir
        self.cells = BenchContext.circuits()

    def preamble(self):
        return "* preamble\n"


def fake_run(count_log, hold_log):
    def run(deck, folder, name):
        return {"divchain": count_log, "divider_hold": hold_log}[name]
    return run


# ------------------------------------------------------------------------------
# Count and hold rows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("log, expected", [("ratio_mean = 20\n", 20.0),
                                           ("fb_first = 9e-09\nratio_mean = 20.1\n", 20.1)])
def test_divider_bench_reads_the_ratio(monkeypatch, tmp_path, log, expected):
    hold = (CASES / "divider_hold_tt.log").read_text()
    monkeypatch.setattr(spice, "run", fake_run(log, hold))
    figures = divider.divider_bench(Context(tmp_path), None)
    assert figures["ratio_mean"] == expected
    assert figures["cpu_minutes"] >= 0


@pytest.mark.parametrize("log", ["", "ratio_mean = abc\n", "fb_first = 9e-09\n"])
def test_divider_bench_fails_without_a_ratio(monkeypatch, tmp_path, log):
    hold = (CASES / "divider_hold_tt.log").read_text()
    monkeypatch.setattr(spice, "run", fake_run(log, hold))
    with pytest.raises(SimulationError):
        divider.divider_bench(Context(tmp_path), None)


def test_held_nodes_on_their_rails_pass(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run("ratio_mean = 20\n", (CASES / "divider_hold_tt.log").read_text()))
    figures = divider.divider_bench(Context(tmp_path), None)
    assert 0 <= figures["hold_node_mv"] < 1
    assert figures["hold_node_mv"] <= hold_limit()


@pytest.mark.parametrize("case, node, millivolts", [("divider_hold_drift.log", "high10 div2.sb", 349.97),
                                                    ("divider_hold_flipped.log", "low10 divm.b0", 699.95)])
def test_a_node_off_its_rail_fails(case, node, millivolts):
    entries = divider.hold_nodes(BenchContext.circuits())
    worst, _, _ = divider.hold_figures((CASES / case).read_text(), entries, VDD)
    assert worst[1] == node
    assert worst[0] == pytest.approx(millivolts, abs=0.1)
    assert worst[0] > hold_limit()


def test_a_missing_node_fails():
    entries = divider.hold_nodes(BenchContext.circuits())
    with pytest.raises(SimulationError, match="hold_low5_divm_a5"):
        divider.hold_figures((CASES / "divider_hold_missing.log").read_text(), entries, VDD)


def test_every_gate_node_has_a_reset_level():
    cells = BenchContext.circuits()
    for block in ("div2", "divm"):
        nodes, held = divider.subckt_nodes(cells, block)
        assert set(held) <= set(divider.RESET_LEVELS[block])
        assert set(held) < set(nodes)
    assert "sb" in divider.subckt_nodes(cells, "div2")[1]


def test_a_gate_node_without_a_level_fails():
    cells = BenchContext.circuits().replace(".ends div2", "Nextra spare sb vss vss nmos_lvt l=20n nfin=1\n"
                                            "Nuser q spare vss vss nmos_lvt l=20n nfin=1\n.ends div2")
    with pytest.raises(SimulationError, match="spare"):
        divider.hold_nodes(cells)


def test_a_missing_subcircuit_fails():
    with pytest.raises(SimulationError, match="divm"):
        divider.hold_nodes(BenchContext.circuits().replace(".subckt divm", ".subckt other"))


def test_hold_lines_read_before_the_end():
    entries = divider.hold_nodes(BenchContext.circuits())
    lines = divider.hold_lines(entries).splitlines()
    assert len(lines) == len(entries)
    assert lines[0].endswith("at={hold_end - 1n}")
    assert any("v(xdiv2_high10.sb)" in line for line in lines)
    assert any("v(fb_low5)" in line for line in lines)


# ------------------------------------------------------------------------------
# Ring start
# ------------------------------------------------------------------------------

def square(time, rises, width):
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + width)] = VDD
    return wave


def start_waves(ratio, period, first, divider_delay, release=0.3e-9, skip=0):
    time = np.arange(0, release + 2.5 * ratio * period + 2e-9, 0.25e-12)
    en = np.where(time >= release, VDD, 0.0)
    rises = release + first + period * np.arange(3 * ratio)
    clock = square(time, rises, period / 2)
    fb_rises = [rises[ratio - 1] + divider_delay, rises[2 * ratio - 1 + skip] + divider_delay]
    fb = square(time, fb_rises, 2 * period)
    return time, en, clock, fb


@pytest.mark.parametrize("ratio, period", [(10, 400e-12), (20, 200e-12)])
def test_ring_start_delay_is_read_less_n_periods(ratio, period):
    first, divider_delay = period + 120e-12, 64e-12
    figures = divider.start_figures(*start_waves(ratio, period, first, divider_delay), VDD, ratio)
    assert figures["period_ps"] == pytest.approx(period * 1e12, abs=0.5)
    assert figures["ring_ps"] == pytest.approx(120, abs=0.5)
    assert figures["divider_ps"] == pytest.approx(64, abs=0.5)
    assert figures["delay_ps"] == pytest.approx(184, abs=0.5)


def test_ring_start_fails_on_a_lost_count():
    waves = start_waves(10, 400e-12, 520e-12, 64e-12, skip=1)
    with pytest.raises(measure.MeasurementError, match="11 clock edges"):
        divider.start_figures(*waves, VDD, 10)


def test_ring_start_fails_without_a_second_fb_edge():
    time, en, clock, fb = start_waves(10, 400e-12, 520e-12, 64e-12)
    fb = np.where(time > 6e-9, 0.0, fb)
    with pytest.raises(measure.MeasurementError, match="fb edges"):
        divider.start_figures(time, en, clock, fb, VDD, 10)


def test_ring_start_band_is_the_nearest_middle():
    middles = {7: 5.49e9, 6: 4.62e9, 5: 3.85e9, 4: 3.15e9, 3: 2.55e9, 2: 2.05e9}
    assert divider.serving_band(middles, 20) == 6
    assert divider.serving_band(middles, 10) == 3
