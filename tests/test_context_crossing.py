# ------------------------------------------------------------------------------
# test_context_crossing.py   command benches at a crossed condition
# ------------------------------------------------------------------------------

import pytest

from benches import oscillator, run
from benches.context import Context
from benches.crossings import CROSSINGS
from benches.spice import SimulationError

SIGNOFF_NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP", "SIGNOFF_DIR")


@pytest.fixture(autouse=True)
def outside_signoff(monkeypatch):
    for name in SIGNOFF_NAMES:
        monkeypatch.delenv(name, raising=False)


def header_lines(header):
    return [line for line in header.splitlines() if line and not line.startswith("*")]


# ------------------------------------------------------------------------------
# Context
# ------------------------------------------------------------------------------

def test_slow_cold_takes_the_slow_models_at_its_own_temperature(tmp_path):
    ctx = Context(crossing="slow_cold", workdir=tmp_path, wire_scale=2)
    lines = header_lines(ctx.header)
    assert lines[0].endswith("7nm_SS.pm")
    assert lines[1:] == [".temp 0", ".param vdd=0.665", ".param res_scale=1.2",
                         ".param cap_scale=1.2"]
    assert (ctx.corner, ctx.temp, ctx.vdd) == ("slow_cold", 0, pytest.approx(0.665))
    assert ctx.wire_cap == pytest.approx(0.30e-15)


def test_fast_hot_low_is_not_the_plain_fast_corner(tmp_path):
    ctx = Context(crossing="fast_hot_low", workdir=tmp_path)
    lines = header_lines(ctx.header)
    assert lines[0].endswith("7nm_FF.pm")
    assert lines[1:] == [".temp 100", ".param vdd=0.665", ".param res_scale=0.8",
                         ".param cap_scale=0.8"]
    plain = header_lines(Context("ff", workdir=tmp_path / "ff").header)
    assert plain[1:3] == [".temp 0", ".param vdd=0.735"]


@pytest.mark.parametrize("name", sorted(CROSSINGS))
def test_every_crossing_sets_each_value_once(tmp_path, name):
    setting = CROSSINGS[name]
    ctx = Context(crossing=name, workdir=tmp_path)
    lines = header_lines(ctx.header)
    assert len(lines) == 5
    assert f".temp {setting['temp']}" in lines
    assert f".param res_scale={setting['res_scale']}" in lines
    assert f".param cap_scale={setting['cap_scale']}" in lines
    assert ctx.vdd == setting["vdd"] and ctx.temp == setting["temp"]


def test_crossing_writes_to_its_own_folder_by_default(tmp_path, monkeypatch):
    monkeypatch.setattr("benches.context.ROOT", tmp_path)
    ctx = Context(crossing="slow_small_rc")
    assert ctx.workdir == tmp_path / "build" / "crossings_benches" / "slow_small_rc"


def test_unknown_crossing_fails(tmp_path):
    with pytest.raises(SimulationError, match="nokit_cold"):
        Context(crossing="nokit_cold", workdir=tmp_path)


def test_crossing_with_a_temperature_fails(tmp_path):
    with pytest.raises(SimulationError, match="own temperature"):
        Context(temp=25, workdir=tmp_path, crossing="slow_cold")


def test_crossing_under_the_signoff_fails(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.sp", tmp_path / "cells.sp"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "0.7"), ("SIGNOFF_TEMP", "25"),
                        ("SIGNOFF_DIR", tmp_path)):
        monkeypatch.setenv(name, str(value))
    with pytest.raises(SimulationError, match="sign-off"):
        Context(crossing="slow_cold", workdir=tmp_path)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def fake_osc(ctx, args):
    return {"vdd": ctx.vdd, "temp": ctx.temp, "res_scale": float("1.2" in ctx.header),
            "wire_ff": ctx.wire_cap * 1e15}


def test_crossing_option_reaches_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(oscillator, "osc_bench", fake_osc)
    code = run.main(["osc", "--crossing", "fast_large_rc", "--wire-scale", "2",
                     "--workdir", str(tmp_path)])
    printed = capsys.readouterr().out
    assert code == 0
    assert "vdd = 0.735" in printed and "temp = 0" in printed
    assert "res_scale = 1" in printed and "wire_ff = 0.3" in printed


def test_crossing_option_with_temperature_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(oscillator, "osc_bench", fake_osc)
    code = run.main(["osc", "--crossing", "slow_cold", "--temp", "100", "--workdir", str(tmp_path)])
    assert code == 1
    assert "own temperature" in capsys.readouterr().err


def test_unknown_crossing_option_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        run.main(["osc", "--crossing", "nokit_cold", "--workdir", str(tmp_path)])
