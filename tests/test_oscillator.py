# ------------------------------------------------------------------------------
# test_oscillator.py   known-answer tests of the oscillator measurements
# ------------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import oscillator, spice
from benches.measure import MeasurementError, crossings
from benches.convergence import window_means
from benches.oscillator import settle_ppm
from benches.spice import SimulationError
from benches.steps import tuning
from benches.steps.tuning import wander_ppm, window_frequencies

CASES = Path(__file__).resolve().parent / "cases"

F_RING = 5e9
NS     = 1e-9


def chirp_edges(start_frequency, end_frequency, stop, settle):
    """Rising edges of a ring whose frequency moves exponentially to its end value."""
    time = np.linspace(0, stop, 2_000_001)
    frequency = end_frequency + (start_frequency - end_frequency) * np.exp(-time / settle)
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, time)


# ------------------------------------------------------------------------------
# window_frequencies
# ------------------------------------------------------------------------------

def test_window_frequencies_steady():
    rises = 0.13 * NS + np.arange(200) / F_RING

    frequencies = window_frequencies(rises, 1 * NS, 10 * NS, 3)
    assert frequencies == pytest.approx([F_RING] * 3, rel=1e-12)


def test_window_frequencies_follow_a_step():
    # 5 GHz for 10 ns, then 2.5 GHz: a swapped order or a doubled period shows
    first = np.arange(50) / F_RING
    second = first[-1] + np.arange(1, 40) * 2 / F_RING
    rises = np.concatenate([first, second])

    frequencies = window_frequencies(rises, 0.0, 9.9 * NS, 2)
    assert frequencies[0] == pytest.approx(F_RING, rel=1e-9)
    assert frequencies[1] == pytest.approx(F_RING / 2, rel=0.02)


def test_window_frequencies_of_a_wave():
    # a written 2 GHz square wave through crossings, read in two windows
    time = np.arange(0, 12 * NS, 1e-12)
    wave = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 2e9 * time + 0.4))
    rises = crossings(time, wave, 0.35, "rise")

    assert window_frequencies(rises, 1 * NS, 5 * NS, 2) == pytest.approx([2e9, 2e9], rel=1e-3)


@pytest.mark.parametrize("rises, start, width, count", [
    (np.arange(200) / F_RING, 0.0, 10 * NS, 5),          # record ends at 40 ns
    (np.arange(2) / F_RING, 0.0, 10 * NS, 1),            # two edges
    (np.arange(200)[::-1] / F_RING, 0.0, 10 * NS, 1),    # edges out of order
    (np.arange(200) / F_RING, 0.0, 0.0, 1),              # no width
    (np.arange(200) / F_RING, 0.0, 10 * NS, 0),          # no window
    (np.arange(200) / F_RING, 0.0, 10 * NS, 1.5),        # part of a window
    (np.array([0.0, np.nan, 1e-9, 2e-9]), 0.0, 3 * NS, 1),
    ("edges", 0.0, 10 * NS, 1),
])
def test_window_frequencies_reject(rises, start, width, count):
    with pytest.raises(MeasurementError):
        window_frequencies(rises, start, width, count)


# ------------------------------------------------------------------------------
# settle_ppm and wander_ppm
# ------------------------------------------------------------------------------

def test_settle_ppm_sign_and_size():
    assert settle_ppm([5.0e9, 5.0005e9]) == pytest.approx(100.0, rel=1e-6)
    assert settle_ppm([5.0005e9, 5.0e9]) == pytest.approx(-99.99, rel=1e-3)
    assert settle_ppm([4.0e9, 5.0e9, 5.0e9]) == pytest.approx(0.0, abs=1e-9)


def test_settle_ppm_sees_a_slow_state():
    # 0.1% falling with 20 ns: the windows after 2 ns still move by hundreds of ppm,
    # while a 0.5 ns state has gone
    slow = chirp_edges(1.001 * F_RING, F_RING, 12 * NS, 20 * NS)
    fast = chirp_edges(1.001 * F_RING, F_RING, 12 * NS, 0.5 * NS)

    slow_ppm = settle_ppm(window_frequencies(slow, 2 * NS, 4 * NS, 2))
    fast_ppm = settle_ppm(window_frequencies(fast, 2 * NS, 4 * NS, 2))
    expected = 1e3 * (np.exp(-6 / 20) - np.exp(-2 / 20)) * (1 - np.exp(-4 / 20)) / (4 / 20) / 1.001
    assert slow_ppm == pytest.approx(expected, rel=0.05)
    assert slow_ppm < -100
    assert abs(fast_ppm) < 5


def test_wander_ppm():
    assert wander_ppm([1.0, 1.0002, 0.9998]) == pytest.approx(200.0, rel=1e-9)
    assert wander_ppm([0.9998, 1.0, 1.0002]) == pytest.approx(200.0, rel=1e-9)


@pytest.mark.parametrize("function", [settle_ppm, wander_ppm])
@pytest.mark.parametrize("values", [[5e9], [], [5e9, np.nan], [5e9, -1.0], [[5e9, 5e9]], "5e9"])
def test_window_figures_reject(function, values):
    with pytest.raises(MeasurementError):
        function(values)


# ------------------------------------------------------------------------------
# read_point
# ------------------------------------------------------------------------------

def write_record(folder, time, wave, name="v(clk_out)"):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f" time {name}"] + [f" {stamp:.15e} {value:.15e}" for stamp, value in zip(time, wave)]
    (folder / "osc.txt").write_text("\n".join(lines) + "\n")


def clock_wave(frequency, duty, stop, slow_until=0.0):
    # trapezoid edges of 10 ps, at half the frequency before slow_until
    time = np.arange(0, stop, 1e-12)
    phase = np.where(time < slow_until, time * frequency / 2,
                     slow_until * frequency / 2 + (time - slow_until) * frequency)
    fraction = phase - np.floor(phase)
    edge = 10e-12 * frequency
    high = np.clip(np.minimum(fraction / edge, (duty - fraction) / edge + 1), 0, 1)
    return time, 0.7 * high


def test_read_point_after_settle(tmp_path):
    # half the frequency before 1.5 ns, which must not be read
    time, wave = clock_wave(4e9, 0.4, 4e-9, slow_until=1.5e-9)
    write_record(tmp_path, time, wave)

    frequency, duty = tuning.read_point(tmp_path, 0.7, settle=1.5e-9)
    assert frequency == pytest.approx(4e9, rel=1e-4)
    assert duty == pytest.approx(0.4, abs=0.005)


def test_read_point_duty_both_ways(tmp_path):
    for duty in (0.3, 0.7):
        time, wave = clock_wave(3e9, duty, 4e-9)
        write_record(tmp_path / f"duty{duty}", time, wave)
        assert tuning.read_point(tmp_path / f"duty{duty}", 0.7, settle=1e-9)[1] == pytest.approx(
            duty, abs=0.005)


@pytest.mark.parametrize("case", ["too_few_edges", "wrong_vector", "garbled", "absent"])
def test_read_point_rejects(tmp_path, case):
    time, wave = clock_wave(4e9, 0.5, 4e-9)
    if case == "too_few_edges":
        write_record(tmp_path, time[time < 2.0e-9], wave[time < 2.0e-9])
    elif case == "wrong_vector":
        write_record(tmp_path, time, wave, name="v(tap)")
    elif case == "garbled":
        write_record(tmp_path, time, wave)
        text = (tmp_path / "osc.txt").read_text().splitlines()
        text[500] = " 5.0e-10 high"
        (tmp_path / "osc.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError):
        tuning.read_point(tmp_path, 0.7, settle=1.5e-9)


# ------------------------------------------------------------------------------
# window_means of the convergence test
# ------------------------------------------------------------------------------

def test_window_means_ramp_and_step():
    time = np.linspace(0, 4e-9, 4001)
    ramp = time / 4e-9
    step = np.where(time < 2e-9, 0.1, 0.3)

    assert window_means(time, ramp, 0.0, 2e-9, 2) == pytest.approx([0.25, 0.75], abs=1e-3)
    assert window_means(time, step, 0.0, 2e-9, 2) == pytest.approx([0.1, 0.3], abs=1e-3)


def test_window_means_reject_empty_window():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(MeasurementError):
        window_means(time, np.ones_like(time), 0.0, 2e-9, 3)


# ------------------------------------------------------------------------------
# Settle source
# ------------------------------------------------------------------------------

FILTER_TEXT = """.subckt lfilt vctrl hold preset vmid nbias vdd vss

.param r_zero   = {9k*res_scale}
.param c_int    = {10p*cap_scale}
.param c_ripple = {0.5p*cap_scale}
"""


def test_filter_network_reads_the_schematic(tmp_path):
    path = tmp_path / "lfilt.sp"
    path.write_text(FILTER_TEXT)

    assert tuning.filter_network(path) == {
        "r_zero": "{9k*res_scale}", "c_int": "{10p*cap_scale}", "c_ripple": "{0.5p*cap_scale}"}
    assert set(tuning.filter_network()) == {"r_zero", "c_int", "c_ripple"}


@pytest.mark.parametrize("case", ["absent", "no_c_int", "two_r_zero", "bare_value"])
def test_filter_network_rejects(tmp_path, case):
    path = tmp_path / "lfilt.sp"
    if case == "no_c_int":
        path.write_text(FILTER_TEXT.replace(".param c_int", "* c_int"))
    elif case == "two_r_zero":
        path.write_text(FILTER_TEXT + ".param r_zero   = {8k*res_scale}\n")
    elif case == "bare_value":
        path.write_text(FILTER_TEXT.replace("{0.5p*cap_scale}", "0.5p"))
    with pytest.raises(SimulationError):
        tuning.filter_network(path)


class FakeContext:
    def __init__(self, workdir):
        self.workdir = workdir
        self.vdd = 0.7

    def preamble(self):
        return "* preamble\n"


def test_settle_run_sits_behind_the_filter_network(tmp_path, monkeypatch):
    # a 4 GHz clock written in place of the run, read in two windows
    written = {}

    def fake_run(deck, folder, name, solver="sparse"):
        written["deck"] = deck
        written["settings"] = (Path(folder) / "osc_settings.inc").read_text()
        write_record(Path(folder), *clock_wave(4e9, 0.5, 8e-9))
        return ""

    monkeypatch.setattr(spice, "run", fake_run)
    windows, _ = oscillator.settle_run(FakeContext(tmp_path), 5, 0.35)

    assert windows == pytest.approx([4e9, 4e9], rel=1e-4)
    assert ".param filter_source=1" in written["settings"]
    assert ".param r_zero = {9k*res_scale}" in written["settings"]
    assert ".param vtune=0.35" in written["settings"]
    assert written["deck"].startswith("oscillator at one band and control voltage\n* preamble\n")


def test_curve_point_keeps_the_stiff_source(tmp_path, monkeypatch):
    written = {}

    def fake_run(deck, folder, name, solver="sparse"):
        written["settings"] = (Path(folder) / "osc_settings.inc").read_text()
        write_record(Path(folder), *clock_wave(4e9, 0.5, 4e-9))
        return ""

    monkeypatch.setattr(spice, "run", fake_run)
    oscillator.curve_point(FakeContext(tmp_path), tmp_path / "point", 5, 0.35)
    assert ".param filter_source=0" in written["settings"]


def source_deck(filter_source):
    """The osc deck's control source alone, with a 0.28 fC kick on vctrl at 1 ns."""
    deck = tuning.OSC_DECK.read_text()
    source = deck[deck.index("Vtune "):deck.index(".endif")] + ".endif\n"
    values = tuning.filter_network()
    return "\n".join([
        "control source",
        ".param res_scale=1 cap_scale=1 vtune=0.35",
        f".param filter_source={filter_source}",
        *(f".param {name} = {value}" for name, value in values.items()),
        source,
        "Ikick vctrl 0 pulse(0 28u 1n 1p 1p 9p)",
        ".control",
        "tran 1p 61n 0 10p",
        "meas tran early find v(vctrl) at=2.01n",
        "meas tran late find v(vctrl) at=60n",
        ".endc",
        ".end",
    ]) + "\n"


def kick_response(tmp_path, filter_source):
    folder = tmp_path / f"source{filter_source}"
    folder.mkdir()
    (folder / "source.sp").write_text(source_deck(filter_source))
    result = subprocess.run(["ngspice", "-b", "source.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    figures = {}
    for name in ("early", "late"):
        line = [line for line in result.stdout.splitlines() if line.strip().startswith(name)]
        assert line, f"{name} missing from the ngspice log:\n{result.stdout}{result.stderr}"
        figures[name] = (float(line[0].split("=")[1].split()[0]) - 0.35) * 1e3
    return figures


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_kick_stays_on_the_filter_network(tmp_path):
    # The 0.28 fC kick first lands on c_ripple and then shares into c_int,
    # where the 1 MOhm feed holds it for microseconds. The 1 kOhm source
    # takes it back within a few nanoseconds.
    network = kick_response(tmp_path, 1)
    stiff = kick_response(tmp_path, 0)

    # in mV, 1 ns after the kick
    charge, c_ripple, c_int, r_zero = 0.28e-15, 0.5e-12, 10e-12, 9e3
    settled = -charge / (c_ripple + c_int) * 1e3
    tau = r_zero * c_ripple * c_int / (c_ripple + c_int)
    assert network["early"] == pytest.approx(
        settled + (-charge / c_ripple * 1e3 - settled) * np.exp(-1e-9 / tau), rel=0.03)
    assert network["late"] == pytest.approx(settled, rel=0.03)
    assert stiff["early"] == pytest.approx(-charge / 1e-12 * 1e3 * np.exp(-1.0), rel=0.03)
    assert abs(stiff["late"]) < 1e-6



@pytest.mark.parametrize("name", ["osc", "supply_osc", "ring_convergence"])
def test_ring_decks_hold_the_divider_until_the_enable(name):
    # the divider's reset source is inverted by its driver, as the enable's is
    deck = (tuning.OSC_DECK.parent / f"{name}.sp").read_text()
    lines = {line.split()[0]: line for line in deck.splitlines() if line.startswith("V")}
    enable = lines["Ven_source"].split("pwl(")[1].split()
    reset = lines["Vdiv_rst_source"].split("pwl(")[1].split()
    assert enable[1] != "0" and reset[1] == "0"
    assert [enable[0], enable[2], enable[4]] == [reset[0], reset[2], reset[4]]
