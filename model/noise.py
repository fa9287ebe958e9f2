# ------------------------------------------------------------------------------
# noise.py   phase noise by source and integrated jitter
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from math import log10, pi, sqrt

import numpy as np

from model.checks import ModelError, number, series
from model.loop import closed_loop, error_transfer

BOLTZMANN = 1.380649e-23
SOURCES   = ("reference", "pump", "resistor", "ring", "divider")
LABEL     = ("random jitter, estimate from simulated sensitivities and device noise, "
             "not from a noisy simulation")


@dataclass(frozen=True)
class NoiseSources:
    reference:   object     # floor at the reference, dBc/Hz
    pump:        object     # current noise into vctrl, A^2/Hz, weighted by on time
    ring:        object     # open-loop oscillator phase noise, dBc/Hz
    divider:     object     # floor referred to fb, dBc/Hz
    temperature: float      # of the filter resistor, K


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

class Spectrum:
    """One-sided spectrum over offset frequency, straight lines on log axes.

    A number is flat at every offset. A pair (frequency, level) must
    cover the offsets it is read at, since the slope beyond a sweep is
    not known.
    """

    def __init__(self, name, value, decibels):
        self.name = name
        self.decibels = decibels
        if np.ndim(value) == 0:
            level = number(name, value)
            self.frequency = None
            self.log_level = self._to_log(np.array([level]))
            return
        try:
            frequency, level = value
        except (TypeError, ValueError) as error:
            raise ModelError(f"{name} is a number or a pair (frequency, level)") from error
        frequency = series(f"{name} frequency", frequency, minimum=2)
        level = series(f"{name} level", level, minimum=2)
        if frequency.size != level.size:
            raise ModelError(f"{name} has {frequency.size} frequencies and {level.size} levels")
        if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
            raise ModelError(f"{name} frequency must be positive and strictly increasing")
        self.frequency = np.log10(frequency)
        self.log_level = self._to_log(level)

    def _to_log(self, level):
        if self.decibels:
            return level / 10
        if np.any(level <= 0):
            raise ModelError(f"{self.name} must be positive")
        return np.log10(level)

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if self.frequency is None:
            return np.full(frequency.shape, 10 ** self.log_level[0])
        offsets = np.log10(frequency)
        reach = 1e-9
        if offsets.min() < self.frequency[0] - reach or offsets.max() > self.frequency[-1] + reach:
            raise ModelError(f"{self.name} covers {10 ** self.frequency[0]:.3g} to "
                             f"{10 ** self.frequency[-1]:.3g} Hz, read from "
                             f"{frequency.min():.3g} to {frequency.max():.3g} Hz")
        return 10 ** np.interp(offsets, self.frequency, self.log_level)


# ------------------------------------------------------------------------------
# Phase noise at the output
# ------------------------------------------------------------------------------

def resistor_to_vctrl(s, loop):
    # noise voltage in series with r_zero, across c_ripple
    return (loop.c_int / loop.c_total) / (1 + s * loop.tau_pole)


def phase_noise(sources, loop, frequency):
    """Single-sideband phase noise at the output by source, 1/Hz.

    reference    L_ref N^2 |H/N|^2
    pump         S_i (2 pi / ip)^2 |H|^2 / 2
    resistor     4 k T r_zero |Z_r|^2 (kvco / f)^2 |1 / (1 + G/N)|^2 / 2
    ring         L_ring |1 / (1 + G/N)|^2
    divider      L_div N^2 |H/N|^2
    """
    if not isinstance(sources, NoiseSources):
        raise ModelError("sources must be NoiseSources")
    frequency = series("frequency", frequency)
    if np.any(frequency <= 0):
        raise ModelError("offset frequencies must be positive")
    temperature = number("temperature", sources.temperature, positive=True)
    s = 2j * pi * frequency

    tracking = np.abs(closed_loop(s, loop)) ** 2
    rejection = np.abs(error_transfer(s, loop)) ** 2
    resistor = 4 * BOLTZMANN * temperature * loop.r_zero
    to_phase = np.abs(resistor_to_vctrl(s, loop)) ** 2 * (loop.kvco / frequency) ** 2

    noise = {
        "reference": Spectrum("reference", sources.reference, True)(frequency) * tracking,
        "pump":      Spectrum("pump", sources.pump, False)(frequency)
                     * (2 * pi / loop.ip) ** 2 * tracking / 2,
        "resistor":  resistor * to_phase * rejection / 2,
        "ring":      Spectrum("ring", sources.ring, True)(frequency) * rejection,
        "divider":   Spectrum("divider", sources.divider, True)(frequency) * tracking,
    }
    noise["total"] = sum(noise[name] for name in SOURCES)
    return noise


# ------------------------------------------------------------------------------
# Integrated jitter
# ------------------------------------------------------------------------------

def integrate(frequency, level):
    """Integral of level over frequency, trapezoids on a log axis."""
    log_f = np.log(frequency)
    area = level * frequency
    return float(np.sum((area[1:] + area[:-1]) * np.diff(log_f)) / 2)


def jitter_ps(sources, loop, f0=None, f_low=10e3, f_high=100e6, per_decade=400):
    """rms jitter by source and in total, sqrt(2 integral L df) / (2 pi f0), in ps."""
    f0 = loop.n_ratio * loop.f_ref if f0 is None else number("f0", f0, positive=True)
    f_low = number("f_low", f_low, positive=True)
    f_high = number("f_high", f_high, positive=True)
    if f_high <= f_low:
        raise ModelError("f_high must exceed f_low")
    points = max(2, int(round(per_decade * log10(f_high / f_low))) + 1)
    frequency = np.logspace(log10(f_low), log10(f_high), points)

    noise = phase_noise(sources, loop, frequency)
    return {name: sqrt(2 * integrate(frequency, level)) / (2 * pi * f0) * 1e12
            for name, level in noise.items()}


def jitter_lines(jitter):
    lines = [f"# {LABEL}"]
    for name in SOURCES:
        lines.append(f"jitter_{name}_ps = {jitter[name]:.6g}")
    lines.append(f"jitter_ps = {jitter['total']:.6g}")
    return lines


# ------------------------------------------------------------------------------
# Supply ripple
# ------------------------------------------------------------------------------

SUPPLY_PATHS = ("ring", "vctrl")


def supply_jitter_ps(loop, ripple, f_ripple, kvdd, to_vctrl, f0=None):
    """rms jitter at the output from a supply tone, by path, in ps.

    f_free   = (kvdd + kvco to_vctrl) ripple          free-running ripple, Hz
    phase    = 2 pi f_free / s  1 / (1 + G/N)         at s = j 2 pi f_ripple
    jitter   = |phase| / sqrt(2) / (2 pi f0)

    kvdd is the ring's quasi-static gain from the supply with vctrl held, and
    to_vctrl the transfer from the supply to vctrl with the pump idle. The
    loop corrects a vctrl ripple as it does one at the oscillator's input, so
    both paths share the oscillator's rejection. worst adds their magnitudes.
    """
    ripple = number("ripple", ripple, positive=True)
    f_ripple = number("f_ripple", f_ripple, positive=True)
    kvdd = number("kvdd", kvdd)
    try:
        to_vctrl = complex(to_vctrl)
    except (TypeError, ValueError) as error:
        raise ModelError("to_vctrl is not a number") from error
    if not (np.isfinite(to_vctrl.real) and np.isfinite(to_vctrl.imag)):
        raise ModelError("to_vctrl is not finite")
    f0 = loop.n_ratio * loop.f_ref if f0 is None else number("f0", f0, positive=True)

    s = 2j * pi * f_ripple
    rejection = complex(error_transfer(s, loop))
    f_free = {"ring": kvdd * ripple, "vctrl": loop.kvco * to_vctrl * ripple}

    def jitter(frequency_ripple):
        phase = 2 * pi * frequency_ripple / s * rejection
        return abs(phase) / sqrt(2) / (2 * pi * f0) * 1e12

    result = {path: jitter(f_free[path]) for path in SUPPLY_PATHS}
    result["total"] = jitter(f_free["ring"] + f_free["vctrl"])
    result["worst"] = result["ring"] + result["vctrl"]
    result["rejection"] = abs(rejection)
    return result
