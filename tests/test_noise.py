# ------------------------------------------------------------------------------
# test_noise.py   known-answer tests of the noise estimates
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from benches.measure import MeasurementError
from benches.spice import SimulationError
from benches.steps import noise

CASES = Path(__file__).resolve().parent / "cases"

PERIOD   = 200e-12
CHARGE   = 0.1e-15
Q_MAX    = 7e-15
CROSSING = PERIOD / 10


def ring_isf(phase):
    return 0.9 * np.sin(phase) - 0.25 * np.cos(2 * phase) + 0.15


def kicked_record(charge=CHARGE, kicks=24, start=1e-9, first=0.37e-9):
    """Crossings of an unkicked and a kicked ring, ten a period, where each
    kick moves every later crossing by its Gamma."""
    kick_times = start + noise.KICK_SPACING * PERIOD * np.arange(kicks)
    reference = first + CROSSING * np.arange(int((kick_times[-1] + 3 * PERIOD - first) / CROSSING))
    rises = first + PERIOD * np.arange(len(reference) // 10 + 1)
    phases = 2 * math.pi * (((kick_times - first) / PERIOD) % 1.0)
    shifts = -ring_isf(phases) * charge / Q_MAX * PERIOD / (2 * math.pi)
    kicked = reference.copy()
    for time, shift in zip(kick_times, shifts):
        kicked[reference > time + 0.5 * PERIOD] += shift
    return kick_times, reference, kicked, rises, phases, shifts


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("charge", [CHARGE, -CHARGE, 2 * CHARGE])
def test_isf_recovered_from_kicks(charge):
    kick_times, reference, kicked, rises, phases, shifts = kicked_record(charge)
    found = noise.lasting_shifts(kick_times, reference, kicked, PERIOD)
    assert np.allclose(found, shifts, rtol=1e-6, atol=1e-20)
    measured_phases = noise.kick_phases(kick_times, rises, PERIOD)
    assert np.allclose(measured_phases, phases)
    gamma = noise.isf_samples(found, measured_phases, PERIOD, charge, Q_MAX)
    assert np.allclose(gamma, ring_isf(phases), rtol=1e-4)
    assert gamma.min() < -0.5 and gamma.max() > 0.5


def test_isf_sign_follows_edge_direction():
    # A kick that makes the edges late is a negative phase shift.
    gamma = noise.isf_samples([10e-15, -10e-15], [1.0, 2.0], PERIOD, CHARGE, Q_MAX)
    assert gamma[0] < 0 < gamma[1]
    assert gamma[0] == pytest.approx(-2 * math.pi * 10e-15 / PERIOD * Q_MAX / CHARGE)


def test_isf_figures_of_known_curve():
    phases = 2 * math.pi * np.arange(96) / 96
    figures = noise.isf_figures(phases, 0.8 * np.sin(phases) + 0.3)
    assert figures["gamma_rms"] == pytest.approx(math.sqrt(0.8 ** 2 / 2 + 0.3 ** 2), rel=2e-3)
    assert figures["gamma_dc"] == pytest.approx(0.3, rel=1e-3)
    assert figures["largest_gap_rad"] == pytest.approx(2 * math.pi / 96)


def test_phase_gap_finds_uncovered_half():
    assert noise.phase_gap([0.1, 0.5, 1.0, 2.0, 3.0]) == pytest.approx(2 * math.pi - 2.9)


def test_golden_spacing_covers_cycle():
    phases = 2 * math.pi * ((noise.KICK_SPACING * np.arange(2 * noise.KICKS_PER_RING)) % 1.0)
    assert noise.phase_gap(phases) < noise.GAP_LIMIT


# ------------------------------------------------------------------------------
# Garbled kick records
# ------------------------------------------------------------------------------

def test_unmatched_crossings_fail():
    kick_times, reference, kicked, *_ = kicked_record()
    with pytest.raises(MeasurementError):
        noise.lasting_shifts(kick_times, reference, kicked + 0.4 * PERIOD, PERIOD)


def test_short_kicked_record_fails():
    kick_times, reference, kicked, *_ = kicked_record()
    with pytest.raises(MeasurementError):
        noise.lasting_shifts(kick_times, reference, kicked[:-1], PERIOD)


def test_crowded_kicks_fail():
    kick_times, reference, kicked, *_ = kicked_record()
    crowded = kick_times[0] + 0.5 * PERIOD * np.arange(len(kick_times))
    with pytest.raises(MeasurementError):
        noise.lasting_shifts(crowded, reference, kicked, PERIOD)


def test_record_ending_before_last_window_fails():
    kick_times, reference, kicked, *_ = kicked_record()
    keep = reference < kick_times[-1] + 0.5 * PERIOD
    with pytest.raises(MeasurementError):
        noise.lasting_shifts(kick_times, reference[keep], kicked[keep], PERIOD)


def test_nan_in_record_fails():
    kick_times, reference, kicked, *_ = kicked_record()
    kicked[5] = np.nan
    with pytest.raises(MeasurementError):
        noise.lasting_shifts(kick_times, reference, kicked, PERIOD)


def test_kick_before_first_rise_fails():
    with pytest.raises(MeasurementError):
        noise.kick_phases([0.1e-9], [0.3e-9, 0.5e-9], PERIOD)


def test_zero_charge_fails():
    with pytest.raises(MeasurementError):
        noise.isf_samples([1e-15], [1.0], PERIOD, 0.0, Q_MAX)


def test_repeated_phase_fails():
    with pytest.raises(MeasurementError):
        noise.isf_curve([0.5, 0.5, 1.0, 2.0], [1, 2, 3, 4])


# ------------------------------------------------------------------------------
# Phase noise assembly
# ------------------------------------------------------------------------------

def test_white_source_matches_closed_form():
    # L = Gamma_rms^2 S / (2 q_max^2 (2 pi f)^2) for a stationary white source.
    gamma_rms, psd = 0.6, 4e-23
    offsets = np.array([1e5, 1e6, 1e7])
    level = noise.phase_noise(offsets, Q_MAX, gamma_rms ** 2 * psd)
    expected = 10 * np.log10(gamma_rms ** 2 * psd / (2 * Q_MAX ** 2 * (2 * math.pi * offsets) ** 2))
    assert np.allclose(level, expected, atol=1e-9)
    assert level[0] - level[1] == pytest.approx(20, abs=1e-9)


def test_flicker_corner_scales_with_isf_dc():
    # The 1/f^3 corner is the device corner times (Gamma_dc / Gamma_rms)^2.
    gamma_rms, gamma_dc, psd, device_corner = 0.6, 0.15, 4e-23, 2e6
    corner = noise.flicker_corner(Q_MAX, gamma_rms ** 2 * psd,
                                  [gamma_dc * math.sqrt(psd * device_corner)])
    assert corner == pytest.approx(device_corner * (gamma_dc / gamma_rms) ** 2)
    swapped = noise.flicker_corner(Q_MAX, gamma_dc ** 2 * psd,
                                   [gamma_rms * math.sqrt(psd * device_corner)])
    assert swapped == pytest.approx(device_corner * (gamma_rms / gamma_dc) ** 2)


def test_flicker_adds_ten_db_a_decade_more():
    offsets = np.array([1e3, 1e4])
    level = noise.phase_noise(offsets, Q_MAX, 0.0, [1e-12])
    assert level[0] - level[1] == pytest.approx(30, abs=1e-9)


def test_frequency_noise_term():
    # White frequency noise S_f gives L = S_f / (2 f^2).
    level = noise.phase_noise([1e6], Q_MAX, 0.0, frequency_white=2e4)
    assert level[0] == pytest.approx(10 * math.log10(2e4 / 2 / 1e12))


def test_negative_offsets_fail():
    with pytest.raises(MeasurementError):
        noise.phase_noise([-1e6, 1e6], Q_MAX, 1e-23)


def test_no_noise_fails():
    with pytest.raises(MeasurementError):
        noise.phase_noise([1e6], Q_MAX, 0.0)


def test_split_flicker():
    white, coefficient = noise.split_flicker(3e-23 + 5e-18 / 1e5, 3e-23 + 5e-18 / 1e6)
    assert white == pytest.approx(3e-23)
    assert coefficient == pytest.approx(5e-18)


# ------------------------------------------------------------------------------
# Pump and divider
# ------------------------------------------------------------------------------

def test_gated_psd_weights_white_by_duty_and_flicker_by_its_square():
    frequency = np.logspace(3, 9, 61)
    white, coefficient = 2e-23, 1e-19
    psd, duty, found = noise.gated_psd(frequency, white + coefficient / frequency, 30e-12, 4e-9)
    assert duty == pytest.approx(0.0075)
    assert found == pytest.approx(coefficient, rel=1e-6)
    assert np.allclose(psd, duty * white + duty ** 2 * coefficient / frequency, rtol=1e-6)


def test_gated_psd_rejects_long_on_time():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasurementError):
        noise.gated_psd(frequency, np.full(61, 1e-23), 5e-9, 4e-9)


def test_gated_psd_rejects_negative_psd():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasurementError):
        noise.gated_psd(frequency, np.full(61, -1e-23), 30e-12, 4e-9)


def test_edge_jitter_known_answer():
    # 1 fF slewed by 10 uA to 0.35 V takes 35 ps; 2e-24 A^2/Hz over it.
    jitter = noise.edge_jitter(2e-24, 1e-15, 10e-6, 0.7)
    assert jitter == pytest.approx(math.sqrt(1e-24 * 35e-12) / 10e-6)
    assert noise.edge_jitter(2e-24, 1e-15, 20e-6, 0.7) == pytest.approx(jitter / 2 ** 1.5)


def test_sampled_floor_known_answer():
    # 1 ps rms an edge at 250 MHz
    assert noise.sampled_floor(1e-12, 250e6) == pytest.approx(-140.06, abs=0.01)


# ------------------------------------------------------------------------------
# Deck output
# ------------------------------------------------------------------------------

def test_rows_read_from_log():
    rows = noise.figure_rows((CASES / "noise_rows.log").read_text(), "gain", 3, 2)
    assert rows.shape == (3, 2)
    assert rows[2, 1] == pytest.approx(-4.5e-3)


def test_missing_row_fails():
    with pytest.raises(SimulationError):
        noise.figure_rows((CASES / "noise_rows.log").read_text(), "gain", 4, 2)


def test_blank_row_fails():
    # ngspice prints an empty value when a vector is missing from the plot.
    with pytest.raises(SimulationError):
        noise.figure_rows((CASES / "noise_rows_blank.log").read_text(), "gain", 3, 2)


def test_garbled_row_fails():
    with pytest.raises(SimulationError):
        noise.figure_rows((CASES / "noise_rows_garbled.log").read_text(), "gain", 3, 2)


def test_nan_row_fails():
    with pytest.raises(SimulationError):
        noise.figure_rows("gain_0 = 1e-3 nan\ngain_1 = 1e-3 2e-3\n", "gain", 2, 2)


def test_single_figure_missing_fails():
    with pytest.raises(SimulationError):
        noise.figure_row("kvco_isf = 9e9\n", "frequency_noise", 2)


def synthetic_rings(period=PERIOD, step=0.25e-12):
    """Waveforms of an unkicked and two kicked five-node rings, whose kicks
    move every later edge by the known Gamma at the kick's own phase."""
    first = noise.kick_schedule(period)
    offset = (noise.KICKS_PER_RING * noise.KICK_SPACING) % 1.0 * period
    kicks = {"one": first, "two": first + offset}
    time = np.arange(0, kicks["two"][-1] + 2 * period, step)
    table, phases = {"time": time}, {}
    for ring, scale in (("ref", 0), ("one", 1), ("two", 2)):
        shift = np.zeros_like(time)
        if scale:
            total, phases[ring] = 0.0, []
            for kick in kicks[ring]:
                phase = 2 * math.pi * (((kick - total) / period) % 1.0)
                delay = -ring_isf(phase) * scale * noise.KICK_CHARGE / Q_MAX * period / (2 * math.pi)
                shift[time > kick + 0.5 * period] += delay
                total += delay
                phases[ring].append(phase)
        for k in range(1, noise.STAGES + 1):
            angle = 2 * math.pi * (time - shift) / period - 2 * math.pi * 0.6 * (k - 1)
            table[f"v(x{ring}.r{k})"] = 0.35 + 0.35 * np.sin(angle)
    return table, kicks, phases


def test_kick_response_recovers_isf_of_both_rings():
    table, kicks, phases = synthetic_rings()
    period, _, samples = noise.kick_response(table, kicks, 0.7)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    for ring in ("one", "two"):
        found, per_charge = samples[ring]
        assert np.allclose(np.cos(found), np.cos(phases[ring]), atol=1e-4)
        assert np.allclose(per_charge * Q_MAX, ring_isf(np.array(phases[ring])), rtol=2e-3, atol=2e-3)


# ------------------------------------------------------------------------------
# Operating points of the frozen decks
# ------------------------------------------------------------------------------

def test_operating_point_reads_node_voltages_only():
    levels = noise.read_operating_point(CASES / "op_held_ring.raw")
    assert levels == {"v(vdd)": 0.665, "v(xvco.t3)": 0.619392, "v(xvco.t3x)": 2.11082e-06,
                      "v(n.xvco.n3dn#t)": 0.6649997}
    noise.check_nodes(levels, 0.665, "case")


def test_operating_point_off_the_rails_fails():
    levels = noise.read_operating_point(CASES / "op_far_off_rail.raw")
    with pytest.raises(SimulationError, match=r"v\(xvco.t3\) at 3.53e\+21 V"):
        noise.check_nodes(levels, 0.665, "device_noise instant 17")


@pytest.mark.parametrize("name, message", [("op_garbled.raw", "not a number"),
                                           ("op_short.raw", "one point of 6"),
                                           ("noise_rows.log", "not an ASCII raw file"),
                                           ("op_missing.raw", "does not exist")])
def test_broken_operating_point_file_fails(name, message):
    with pytest.raises(SimulationError, match=message):
        noise.read_operating_point(CASES / name)


@pytest.mark.parametrize("levels", [{"v(a)": 0.0, "v(b)": 0.7, "v(c)": 0.35},
                                    {"v(a)": -0.05, "v(b)": 0.75}])
def test_check_nodes_passes_levels_between_the_rails(levels):
    noise.check_nodes(levels, 0.7, "case")


@pytest.mark.parametrize("levels", [{"v(a)": -2.99e17, "v(b)": 0.3}, {"v(a)": 0.3, "v(b)": 0.81},
                                    {"v(a)": -0.11, "v(b)": 0.3}, {"v(a)": 0.3, "v(b)": float("nan")},
                                    {}])
def test_check_nodes_fails_a_broken_operating_point(levels):
    with pytest.raises(SimulationError):
        noise.check_nodes(levels, 0.7, "case")


def test_stale_operating_points_are_cleared(tmp_path):
    (tmp_path / "op_3.raw").write_text("old")
    (tmp_path / "op.raw").write_text("old")
    (tmp_path / "device_noise.log").write_text("kept")
    noise.clear_operating_points(tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["device_noise.log"]
    with pytest.raises(SimulationError, match="does not exist"):
        noise.checked_operating_point(tmp_path / "op_3.raw", 0.7, "case")


@pytest.mark.parametrize("deck", ["device_noise", "tuning_noise"])
def test_frozen_ring_decks_find_every_operating_point_by_source_stepping(deck):
    lines = [line.strip() for line in (noise.DECKS / f"{deck}.sp").read_text().splitlines()]
    control = lines[lines.index(".control"):]
    steps = [index for index, line in enumerate(control) if line == "optran 0 0 1 1p 1n 0"]
    resets = [index for index, line in enumerate(control) if line == "reset"]
    first = min(index for index, line in enumerate(control) if line in ("op", "reset"))
    assert steps and not any(line.startswith(".nodeset") for line in lines)
    assert all(index + 1 in steps for index in resets)
    assert control[first] == "reset" or min(steps) < first
    assert "write op" in "\n".join(lines)


def test_readouts_are_left_out_of_the_rail_check():
    levels = {"v(xvco.t3)": 0.62, "v(fout)": 7.64e9}
    with pytest.raises(SimulationError, match="fout"):
        noise.check_nodes(levels, 0.665, "tuning_noise")
    noise.check_nodes(levels, 0.665, "tuning_noise", readouts=["fout"])
    with pytest.raises(SimulationError, match="no node voltages"):
        noise.check_nodes({"v(fout)": 7.64e9}, 0.665, "tuning_noise", readouts=["fout"])


def test_a_readout_missing_from_the_operating_point_fails():
    with pytest.raises(SimulationError, match="readouts wsum are missing"):
        noise.checked_operating_point(CASES / "op_held_ring.raw", 0.665, "case", readouts=["wsum"])


@pytest.mark.parametrize("deck, readouts", [("device_noise", ["wsum"]), ("tuning_noise", ["fout"]),
                                            ("pump_noise", ["sense"]),
                                            ("divider_noise", ["sfall", "srise"])])
def test_each_noise_deck_writes_its_operating_point_with_its_readouts(deck, readouts):
    text = (noise.DECKS / f"{deck}.sp").read_text()
    assert "set filetype=ascii" in text and "write op" in text
    sources = [line.split()[1] for line in text.splitlines() if line.startswith("B")]
    assert sources == readouts


# ------------------------------------------------------------------------------
# Operating point grid and the stored divergence
# ------------------------------------------------------------------------------

def stored_case(name):
    """Condition, lock point and held node values of one frozen instant."""
    case = {}
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, value = line.split()
            case[key] = value if key == "corner" else float(value)
    return case


def frozen_case(case, folder, decks=None):
    ctx = noise.condition_context(case["corner"], case["temp"], case["vdd"], case["res_scale"],
                                  case["cap_scale"], folder, case["wire_scale"])
    values = {name: np.full(noise.SNAPSHOTS, case[name])
              for name in ("r1", "r2", "r3", "r4", "r5", "vbp", "vbn")}
    weights = np.zeros((noise.SNAPSHOTS, noise.STAGES))
    return noise.frozen_instants(ctx, int(case["band"]), case["vctrl"], values, weights,
                                 folder / "stages", analyses=False)


def old_start_deck(folder):
    """The stage noise deck as it was before source stepping: default
    operating point, taps and buffer from mid-supply."""
    text = (noise.DECKS / "device_noise.sp").read_text().replace("  optran 0 0 1 1p 1n 0\n", "")
    middle = " ".join(f"v({node})={{vdd/2}}" for node in
                      ["tap", "xvco.t2", "xvco.t3", "xvco.t4", "xvco.t5", "xvco.t2x", "xvco.t3x",
                       "xvco.t4x", "xvco.t5x", "xbuf.mid", "xbuf.tile", "xbuf.divider", "out", "div"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "device_noise.sp").write_text(
        text.replace(".options rshunt=1e12", f".nodeset {middle}\n.options rshunt=1e12", 1))
    return folder


def test_stored_divergence_lands_within_the_rails(tmp_path):
    case = stored_case("noise_op_divergence.txt")
    _, _, farthest = frozen_case(case, tmp_path)
    assert farthest <= noise.NODE_SLACK


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: the case was stored on the ring of design note 9.7, and since the ring's "
    "first stage resets high (design note 10.3) the old start no longer diverges on it, so "
    "this case no longer shows the old method's failure; the new method's test on it stands"))
def test_stored_divergence_still_diverges_from_the_old_start(tmp_path, monkeypatch):
    case = stored_case("noise_op_divergence.txt")
    monkeypatch.setattr(noise, "DECKS", old_start_deck(tmp_path / "old"))
    with pytest.raises(SimulationError, match="the operating point put"):
        frozen_case(case, tmp_path)


def test_grid_covers_72_conditions():
    conditions = noise.grid_conditions()
    assert len(conditions) == len(set(conditions)) == 72
    assert {condition[2] for condition in conditions} == {0.665, 0.735}
    assert {condition[1] for condition in conditions} == {0, 50, 100}
    assert {condition[3:] for condition in conditions} == {(0.8, 0.8), (0.8, 1.2), (1.2, 0.8), (1.2, 1.2)}


def test_grid_context_sets_supply_and_rc(tmp_path):
    ctx = noise.condition_context("ss", 50, 0.735, 1.2, 0.8, tmp_path, 2.0)
    assert ctx.vdd == 0.735
    for line in [".temp 50", ".param vdd=0.735", ".param res_scale=1.2", ".param cap_scale=0.8"]:
        assert line in ctx.header.splitlines()


def test_grid_fails_on_one_failed_condition(tmp_path, monkeypatch, capsys):
    def point(condition, workdir, wire_scale):
        return noise.condition_label(*condition), condition != ("ff", 50, 0.735, 0.8, 1.2)
    monkeypatch.setattr(noise, "grid_point", point)
    assert noise.main(["--grid", "--workers", "1", "--workdir", str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 74 and lines[-1] == "noise_grid_failed = 1"
