# ------------------------------------------------------------------------------
# test_model_noise.py   known answers of the noise model
# ------------------------------------------------------------------------------

from math import log10, nan, pi, sqrt

import pytest

from model.checks import ModelError
from model.loop import Loop
from model.noise import (LABEL, NoiseSources, jitter_lines, jitter_ps,
                         phase_noise, resistor_to_vctrl)

NOMINAL = dict(ip=10e-6, kvco=9.7e9, r_zero=9e3, c_int=10e-12, c_ripple=0.5e-12, n_ratio=20)
F0      = 5e9
QUIET   = -400.0            # dBc/Hz, a source that is switched off


def sources(**changes):
    values = dict(reference=QUIET, pump=1e-60, ring=QUIET, divider=QUIET, temperature=1e-30)
    values.update(changes)
    return NoiseSources(**values)


def jitter_of(level, bandwidth, f0=F0):
    return sqrt(2 * level * bandwidth) / (2 * pi * f0) * 1e12


# ------------------------------------------------------------------------------
# Integrals with closed forms
# ------------------------------------------------------------------------------

def test_white_ring_noise_outside_a_weak_loop():
    weak = Loop(**{**NOMINAL, "ip": 1e-16})
    jitter = jitter_ps(sources(ring=-130.0), weak)
    assert jitter["ring"] == pytest.approx(jitter_of(1e-13, 100e6 - 10e3), rel=1e-3)
    assert jitter["total"] == pytest.approx(jitter["ring"], rel=1e-9)


def test_ring_noise_falling_as_one_over_f_squared():
    weak = Loop(**{**NOMINAL, "ip": 1e-16})
    level_at_1mhz = 1e-10
    a = level_at_1mhz * 1e12
    ring = ([1e3, 1e9], [10 * log10(a / 1e6), 10 * log10(a / 1e18)])
    jitter = jitter_ps(sources(ring=ring), weak)
    area = a * (1 / 10e3 - 1 / 100e6)
    assert jitter["ring"] == pytest.approx(sqrt(2 * area) / (2 * pi * F0) * 1e12, rel=1e-3)


def test_reference_floor_over_second_order_noise_bandwidth():
    loop = Loop(**{**NOMINAL, "c_ripple": 0.0})
    omega_n = sqrt(loop.ip * loop.kvco / (loop.n_ratio * loop.c_int))
    zeta = omega_n * loop.r_zero * loop.c_int / 2
    noise_bandwidth = omega_n / 2 * (zeta + 1 / (4 * zeta))
    jitter = jitter_ps(sources(reference=-150.0), loop, f_low=1.0, f_high=1e12)
    expected = jitter_of(1e-15 * loop.n_ratio ** 2, noise_bandwidth)
    assert jitter["reference"] == pytest.approx(expected, rel=5e-3)


# ------------------------------------------------------------------------------
# Shaping, scaling and sign
# ------------------------------------------------------------------------------

def test_reference_passes_in_band_and_ring_is_rejected():
    loop = Loop(**NOMINAL)
    noise = phase_noise(sources(reference=-150.0, ring=-100.0), loop, [1e3, 1e9])
    assert noise["reference"][0] == pytest.approx(1e-15 * 400, rel=1e-3)
    assert noise["reference"][1] < 1e-3 * noise["reference"][0]
    assert noise["ring"][0] < 1e-6 * 1e-10
    assert noise["ring"][1] == pytest.approx(1e-10, rel=1e-3)


def test_pump_and_resistor_scale_as_their_psd():
    loop = Loop(**NOMINAL)
    one = jitter_ps(sources(pump=1e-24, temperature=300.0), loop)
    two = jitter_ps(sources(pump=2e-24, temperature=600.0), loop)
    assert two["pump"] / one["pump"] == pytest.approx(sqrt(2), rel=1e-9)
    assert two["resistor"] / one["resistor"] == pytest.approx(sqrt(2), rel=1e-9)
    larger = jitter_ps(sources(pump=1e-24), Loop(**{**NOMINAL, "ip": 20e-6}))
    assert larger["pump"] < one["pump"]


def test_total_adds_in_power():
    jitter = jitter_ps(sources(reference=-150.0, pump=1e-24, ring=-120.0, divider=-155.0,
                               temperature=300.0), Loop(**NOMINAL))
    power = sum(jitter[name] ** 2 for name in ("reference", "pump", "resistor", "ring", "divider"))
    assert jitter["total"] == pytest.approx(sqrt(power), rel=1e-9)


def test_resistor_transfer_against_nodal_solution():
    loop = Loop(**NOMINAL)
    s = 2j * pi * 7e6
    # noise source between vctrl's branch and r_zero, solved for vctrl
    y_ripple = s * loop.c_ripple
    z_branch = loop.r_zero + 1 / (s * loop.c_int)
    vctrl = (1 / z_branch) / (y_ripple + 1 / z_branch)
    assert complex(resistor_to_vctrl(s, loop)) == pytest.approx(vctrl, rel=1e-12)


def test_lines_say_estimate():
    jitter = jitter_ps(sources(ring=-120.0), Loop(**NOMINAL))
    lines = jitter_lines(jitter)
    assert "estimate" in lines[0] and lines[0] == f"# {LABEL}"
    assert lines[-1].startswith("jitter_ps = ")
    assert len(lines) == 7


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [
    dict(ring=([1e5, 1e9], [-100, -150])),          # misses 10 kHz
    dict(ring=([1e3, 1e9], [-100, nan])),
    dict(ring=([1e9, 1e3], [-100, -150])),
    dict(ring=([], [])),
    dict(pump=([1e3, 1e9], [1e-24, -1e-24])),
    dict(pump="noisy"),
    dict(temperature=0.0),
])
def test_garbled_sources_raise(changes):
    with pytest.raises(ModelError):
        jitter_ps(sources(**changes), Loop(**NOMINAL))


def test_garbled_call_raises():
    with pytest.raises(ModelError):
        jitter_ps(dict(ring=-120.0), Loop(**NOMINAL))
    with pytest.raises(ModelError):
        jitter_ps(sources(), Loop(**NOMINAL), f_low=1e8, f_high=1e6)
