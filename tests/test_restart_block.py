# ------------------------------------------------------------------------------
# test_restart_block.py   restart block bench read-out and loads
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from benches import restart_bench, spice
from benches.measure import MeasurementError
from benches.spice import ROOT

CASES = Path(__file__).resolve().parent / "cases"
VDD   = 0.7


def row(name):
    with open(ROOT / "signoff" / "pll.toml", "rb") as handle:
        table = tomllib.load(handle)
    return next(spec for spec in table["spec"] if spec["name"] == name)


def passes(name, value):
    spec = row(name)
    return spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf"))


# ------------------------------------------------------------------------------
# Stored cases
# ------------------------------------------------------------------------------

def test_clean_case_passes_both_rows():
    figures, releases, readings = restart_bench.read_restart(CASES / "restart_pass.txt", VDD)
    assert len(readings) == len(restart_bench.OFFSETS)
    assert figures["sampler_error_ps"] == pytest.approx(2.0, abs=0.01)
    assert figures["arm_edge"] == 1
    assert figures["osc_en_delay_ps"] == pytest.approx(65.0, abs=0.5)
    assert figures["div_rst_delay_ps"] == pytest.approx(55.0, abs=0.5)
    assert figures["pfd_rst_delay_ps"] == pytest.approx(40.0, abs=0.5)
    assert [release["lag"] * 1e12 for release in releases] == pytest.approx([120, 360], abs=0.5)
    assert passes("sampler_error", figures["sampler_error_ps"])
    assert passes("restart_block_arm", figures["arm_edge"])


def test_sampler_wrong_at_ten_picoseconds_fails_its_row():
    figures, _, readings = restart_bench.read_restart(CASES / "restart_sampler_late.txt", VDD)
    assert figures["sampler_error_ps"] == pytest.approx(10.0, abs=0.01)
    assert not passes("sampler_error", figures["sampler_error_ps"])
    assert figures["arm_edge"] == 1


def test_detector_armed_after_the_next_delayed_edge_fails_its_row():
    figures, releases, _ = restart_bench.read_restart(CASES / "restart_armed_late.txt", VDD)
    assert [release["arm"] for release in releases] == [0, 1]
    assert figures["arm_edge"] == 0
    assert not passes("restart_block_arm", figures["arm_edge"])


def test_a_reset_that_never_falls_is_an_error():
    with pytest.raises(MeasurementError, match="did not follow ref edge"):
        restart_bench.read_restart(CASES / "restart_no_reset.txt", VDD)


def test_missing_record_is_an_error(tmp_path):
    with pytest.raises(MeasurementError):
        restart_bench.read_restart(tmp_path / "restart_block.txt", VDD)


# ------------------------------------------------------------------------------
# Sampler readings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("readings, error", [
    ([(-20e-12, 1), (20e-12, 0)], 0.0),
    ([(-20e-12, 1), (5e-12, 1), (20e-12, 0)], 5e-12),
    ([(-10e-12, 0), (2e-12, 1)], 10e-12),
    ([(-2e-12, None), (20e-12, 0)], 2e-12),
])
def test_sampler_error_is_the_largest_wrong_offset(readings, error):
    assert restart_bench.sampler_error(readings) == pytest.approx(error)


def test_every_reading_between_the_rails_counts_as_wrong():
    readings = [(offset, None) for offset in restart_bench.OFFSETS]
    assert restart_bench.sampler_error(readings) == pytest.approx(20e-12)


# ------------------------------------------------------------------------------
# Loads and deck
# ------------------------------------------------------------------------------

def test_gate_loads_copy_every_device_on_the_port():
    text = (ROOT / "circuits" / "vco.sp").read_text()
    lines = restart_bench.gate_loads(text, "en", "osc_en", "vco")
    names = {line.split()[0] for line in lines}
    assert {"Nvco_vsw", "Nvco_kick", "Nvco_enn", "Nvco_enp", "Nvco_bpoff"} <= names
    kick = next(line for line in lines if line.startswith("Nvco_kick"))
    assert kick.split()[1:5] == ["osc_en", "vctrl_mid", "osc_en", "0"]
    assert all(" en " not in f" {line} " for line in lines)


def test_a_block_without_the_port_is_an_error():
    with pytest.raises(MeasurementError):
        restart_bench.gate_loads(".subckt x a b\nNa a b 0 0 nmos_lvt nfin=1\n.ends x", "en", "osc_en", "x")


def test_loads_need_every_block():
    with pytest.raises(MeasurementError, match="divm"):
        restart_bench.load_lines((ROOT / "circuits" / "vco.sp").read_text()
                                 + (ROOT / "circuits" / "div2.sp").read_text())


def test_bench_fails_when_the_simulation_writes_no_record(monkeypatch, tmp_path):
    class Context:
        corner, temp, vdd, wire_cap, workdir = "tt", 100.0, VDD, 0.3e-15, tmp_path
        cells = "\n".join((ROOT / "circuits" / f"{name}.sp").read_text()
                          for name in ("vco", "div2", "divm"))

        def preamble(self, cells=None):
            return "* preamble\n"

    monkeypatch.setattr(spice, "run", lambda deck, folder, name, solver="sparse": "")
    with pytest.raises(MeasurementError):
        restart_bench.restart_bench(Context(), None)
    assert (tmp_path / "restart_block.inc").is_file()
