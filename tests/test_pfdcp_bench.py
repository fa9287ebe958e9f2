# ------------------------------------------------------------------------------
# test_pfdcp_bench.py   static phase error of detector and pump
# ------------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from benches import loop, pfdcp_bench
from benches.measure import MeasurementError
from benches.spice import ROOT, SimulationError

CASES = Path(__file__).resolve().parent / "cases"

# slow_cold crossing, the last commit's 8-fin steering buffer
EIGHT_FIN_SEED = 3
EIGHT_FIN_PS   = -22.154


def row(name):
    with open(ROOT / "signoff" / "pll.toml", "rb") as handle:
        table = tomllib.load(handle)
    return next(spec for spec in table["spec"] if spec["name"] == name)


class FakeContext:
    vdd   = 0.665
    cells = """.subckt cp up upb dn dnb icp0 icp1 icp2 en nbias out vdd vss
Na out up vss vss nmos_lvt l=20n nfin=4
Nb out dn vdd vdd pmos_lvt l=20n nfin=4
.ends cp
"""

    def preamble(self, cells=None):
        return f"* preamble\n{cells}\n"


class FakeCurves(loop.Curves):
    """Straight band curves, 1 GHz apart and 4 GHz/V, no simulator."""

    def __init__(self):
        self.asked = []

    def __call__(self, band, vctrl, expected=None):
        self.asked.append((band, round(vctrl, 6)))
        return 2.0e9 + band * 1.0e9 + 4.0e9 * (vctrl - 0.3325)


# ------------------------------------------------------------------------------
# Stored cases
# ------------------------------------------------------------------------------

def test_eight_fin_case_misses_the_row():
    rows = pfdcp_bench.read_charges(CASES / "pfdcp_slow_cold_8fin.txt")
    assert len(rows) == 3
    seed, phase, change = pfdcp_bench.worst_phase(rows)
    assert seed == EIGHT_FIN_SEED
    assert phase * 1e12 == pytest.approx(EIGHT_FIN_PS, abs=0.01)
    limits = row("pfdcp_static_phase")
    assert not limits["min"] <= phase * 1e12 <= limits["max"]


def test_hundred_and_twenty_eight_fin_case_meets_the_row():
    rows = pfdcp_bench.read_charges(CASES / "pfdcp_slow_cold_128fin.txt")
    seed, phase, change = pfdcp_bench.worst_phase(rows)
    assert seed == 16
    assert phase * 1e12 == pytest.approx(-6.996, abs=0.01)
    assert abs(change) < 1e-12
    limits = row("pfdcp_static_phase")
    assert limits["min"] <= phase * 1e12 <= limits["max"]


def test_row_keeps_the_crossing_and_the_specification_limit():
    limits = row("pfdcp_static_phase")
    assert (limits["min"], limits["max"]) == (-15, 15)
    assert limits["figure"] == "pfdcp.phase_error_ps"
    assert limits["corners"] == ["ss"]
    assert limits["at"] == {"temp": 0, "vdd": 0.665, "res_scale": 1.2, "cap_scale": 1.2}


def test_known_answer_and_sign():
    # net down charge reads as fb behind, a positive error
    phase, change = pfdcp_bench.static_phase(10e-6, [-0.05e-15, -0.05e-15, -0.04e-15])
    assert phase == pytest.approx(4e-12)
    assert change == pytest.approx(-1e-12)


def test_worst_seed_is_farthest_from_zero():
    rows = {1: (10e-6, [0.0, 0.02e-15, 0.02e-15]), 2: (5e-6, [0.0, -0.03e-15, -0.03e-15]),
            3: (10e-6, [0.0, -0.06e-15, -0.06e-15])}
    seed, phase, _ = pfdcp_bench.worst_phase(rows)
    assert (seed, phase) == (2, pytest.approx(6e-12))


def test_unsettled_charge_fails():
    rows = pfdcp_bench.read_charges(CASES / "pfdcp_unsettled.txt")
    with pytest.raises(MeasurementError, match="moved by -1.66 ps"):
        pfdcp_bench.worst_phase(rows)


@pytest.mark.parametrize("case, message", [
    ("pfdcp_garbled.txt", "does not read"),
    ("pfdcp_no_current.txt", "no header"),
    ("pfdcp_short_row.txt", "does not read"),
    ("pfdcp_nan.txt", "not finite"),
    ("pfdcp_header_only.txt", "no seed"),
    ("pfdcp_repeated_seed.txt", "repeats seed 16"),
    ("pfdcp_absent.txt", "does not exist"),
])
def test_broken_tables_fail(case, message):
    with pytest.raises(MeasurementError, match=message):
        pfdcp_bench.read_charges(CASES / case)


def test_one_cycle_fails(tmp_path):
    path = tmp_path / "charges.txt"
    path.write_text("seed  up_ua  cycle1_fc\n3  7.27  0.16\n")
    with pytest.raises(MeasurementError, match="no header"):
        pfdcp_bench.read_charges(path)


def test_written_table_reads_back(tmp_path):
    log = "".join(f"charge_{side}_c{cycle} = {index * 1e-17 + cycle * 1e-18:e}\n"
                  for index, side in enumerate(pfdcp_bench.SIDES)
                  for cycle in range(1, pfdcp_bench.CYCLES + 1))
    path = tmp_path / "charges.txt"
    pfdcp_bench.write_charges(path, log, [3, 16, 9], {3: 6.1e-6, 16: 6.5e-6, 9: 6.3e-6})
    rows = pfdcp_bench.read_charges(path)
    assert list(rows) == [3, 16, 9]
    assert rows[16][0] == pytest.approx(6.5e-6)
    assert rows[16][1][-1] == pytest.approx(1e-17 + pfdcp_bench.CYCLES * 1e-18)


def test_missing_cycle_in_the_log_fails(tmp_path):
    log = "charge_l_c1 = 8.26e-17\n"
    with pytest.raises(SimulationError, match="charge_l_c2"):
        pfdcp_bench.write_charges(tmp_path / "charges.txt", log, [3, 16, 9],
                                  {3: 6.1e-6, 16: 6.5e-6, 9: 6.3e-6})


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_holds_each_pump_at_the_lock_point_with_its_seed():
    text = pfdcp_bench.deck_text(FakeContext(), 0.3865, [3, 16, 9])
    for name in ("hold_low", "hold_mid", "hold_high"):
        assert re.search(rf"^\.param {name} = 0\.3865$", text, re.MULTILINE)
    for side, seed in zip(pfdcp_bench.SIDES, [3, 16, 9]):
        assert re.search(rf"^Xcp_{side} .* cp_seed{seed}$", text, re.MULTILINE)
        assert f".subckt cp_seed{seed} " in text
    assert text.count(".control") == 1
    assert "tran 0.5p 1.99e-08 0 1p" in text
    assert len(re.findall(r"^meas tran charge_\w_c\d", text, re.MULTILINE)) == 3 * pfdcp_bench.CYCLES
    assert "meas tran charge_m_c5 integ i(Vout_m) from=1.88e-08 to=1.98e-08" in text
    assert "print" not in text.split(".control")[1]


def test_deck_needs_three_seeds():
    with pytest.raises(SimulationError, match="2 seeds"):
        pfdcp_bench.deck_text(FakeContext(), 0.3865, [3, 16])


def test_deck_without_hold_fails(tmp_path, monkeypatch):
    deck = tmp_path / "pfdcp.sp"
    deck.write_text("title\nVout_m hold_m 0 0.3\n.control\ntran 1p 1n\n.endc\n.end\n")
    monkeypatch.setattr(pfdcp_bench, "DECK", deck)
    with pytest.raises(SimulationError, match="0 times"):
        pfdcp_bench.deck_text(FakeContext(), 0.3865, [3, 16, 9])


# ------------------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------------------

def test_lock_point_from_straight_curves():
    curves = FakeCurves()
    band, vctrl, slope = pfdcp_bench.lock_point(FakeContext(), curves)
    # 5 GHz: band 3 at vmid, or band 2 at 0.5825 V
    assert band in (2, 3)
    expected = 0.3325 + (5.0e9 - 2.0e9 - band * 1.0e9) / 4.0e9
    assert vctrl == pytest.approx(expected, abs=1e-9)
    assert slope == pytest.approx(4.0e9)
    assert len(set(curves.asked)) <= 7
