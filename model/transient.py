# ------------------------------------------------------------------------------
# transient.py   loop stepped one reference cycle at a time
# ------------------------------------------------------------------------------

import copy
from bisect import bisect_right
from dataclasses import dataclass
from math import exp, floor, nan, sqrt

import numpy as np

from model.checks import ModelError, increasing, number, whole

MARGIN = 0.15       # control window from each rail, V


# ------------------------------------------------------------------------------
# Tuning curve
# ------------------------------------------------------------------------------

class TuningCurve:
    """Frequency of one band against vctrl, flat outside the control window."""

    def __init__(self, vctrl, frequency, vdd=0.7, margin=MARGIN):
        self.vctrl = increasing("curve vctrl", vctrl)
        self.frequency = increasing("curve frequency", frequency)
        if self.vctrl.size != self.frequency.size:
            raise ModelError(f"curve has {self.vctrl.size} voltages and "
                             f"{self.frequency.size} frequencies")
        if self.frequency[0] <= 0:
            raise ModelError("curve frequency must be positive")
        vdd = number("vdd", vdd, positive=True)
        margin = number("margin", margin, minimum=0.0)
        self.low, self.high = margin, vdd - margin
        if self.high <= self.low:
            raise ModelError("control window is empty")
        self._points = list(self.vctrl)
        self._values = list(self.frequency)

    def __call__(self, vctrl):
        vctrl = min(max(vctrl, self.low), self.high)
        points, values = self._points, self._values
        index = bisect_right(points, vctrl)
        if index == 0:
            return values[0]
        if index == len(points):
            return values[-1]
        share = (vctrl - points[index - 1]) / (points[index] - points[index - 1])
        return values[index - 1] + share * (values[index] - values[index - 1])

    def slope(self, vctrl, span=0.01):
        """Oscillator gain in Hz/V, a central difference over span inside the window."""
        low = max(vctrl - span / 2, self.low)
        high = min(vctrl + span / 2, self.high)
        if high <= low:
            raise ModelError(f"no slope at {vctrl:g} V outside the window")
        return (self(high) - self(low)) / (high - low)

    def inverse(self, frequency):
        """vctrl inside the window where the band runs at frequency."""
        low, high = self(self.low), self(self.high)
        if not low <= frequency <= high:
            raise ModelError(f"{frequency:.6g} Hz lies outside the band's "
                             f"{low:.6g} to {high:.6g} Hz in the window")
        return float(np.interp(frequency, self.frequency, self.vctrl))


def tuning_curve(curve, vdd, margin=MARGIN):
    if isinstance(curve, TuningCurve):
        return curve
    try:
        vctrl, frequency = curve
    except (TypeError, ValueError) as error:
        raise ModelError("a curve is a pair of arrays (vctrl, frequency)") from error
    return TuningCurve(vctrl, frequency, vdd, margin)


# ------------------------------------------------------------------------------
# Controls and records
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Controls:
    cp_en:   bool = True
    hold:    bool = False
    preset:  bool = False
    osc_en:  bool = True
    div_rst: bool = False


@dataclass
class CycleRecord:
    reference:   float      # ref edge, s
    feedback:    tuple      # fb edges in the cycle, s
    phase_error: float      # fb minus ref, s, NaN unless exactly one fb edge
    vctrl:       float      # at the cycle's end, V
    frequency:   float      # oscillator at the cycle's end, Hz
    charge:      float      # net pump charge into vctrl, C


# ------------------------------------------------------------------------------
# PLL
# ------------------------------------------------------------------------------

class Pll:
    """Phase-domain PLL with a three-state detector and a switched pump.

    One step runs from a falling reference edge through the rising edge
    to the next falling edge, so a cycle's fb edge is found whether it is
    early or late. Controls take effect at the falling edge that opens
    the step, except div_rst, which switches just after the rising edge.
    """

    def __init__(self, curve, n_ratio, ip_up, ip_dn, r_zero, c_int, c_ripple,
                 f_ref=250e6, vdd=0.7, vmid=0.35, reset_width=30e-12,
                 divider_delay=40e-12, preset_time=None, leakage=0.0,
                 restart_phase=0.0, start_delay=0.0, substeps=16, margin=MARGIN):
        self.vdd           = number("vdd", vdd, positive=True)
        self.margin        = number("margin", margin, minimum=0.0)
        self.curve         = tuning_curve(curve, self.vdd, self.margin)
        self.n_ratio       = whole("n_ratio", n_ratio, minimum=1)
        self.ip_up         = number("ip_up", ip_up, minimum=0.0)
        self.ip_dn         = number("ip_dn", ip_dn, minimum=0.0)
        self.r_zero        = number("r_zero", r_zero, positive=True)
        self.c_int         = number("c_int", c_int, positive=True)
        self.c_ripple      = number("c_ripple", c_ripple, positive=True)
        self.f_ref         = number("f_ref", f_ref, positive=True)
        self.vmid          = number("vmid", vmid, positive=True)
        self.reset_width   = number("reset_width", reset_width, minimum=0.0)
        self.divider_delay = number("divider_delay", divider_delay, minimum=0.0)
        self.leakage       = number("leakage", leakage)
        self.restart_phase = number("restart_phase", restart_phase, minimum=0.0)
        self.start_delay   = number("start_delay", start_delay, minimum=0.0)
        if preset_time is None:
            preset_time = self.r_zero * self.c_int
        self.preset_time   = number("preset_time", preset_time, positive=True)
        self.substeps      = whole("substeps", substeps, minimum=1)
        if self.restart_phase >= 1:
            raise ModelError("restart_phase must lie from 0 to 1 oscillator period")

        self.period   = 1 / self.f_ref
        self.c_total  = self.c_int + self.c_ripple
        self.tau_pole = self.r_zero * self.c_int * self.c_ripple / self.c_total

        # state at the falling edge that opens the next step
        self.time           = 0.0
        self.next_reference = self.period / 2
        self.v_int          = self.vmid
        self.vctrl          = self.vmid
        self.phase          = 0.0           # oscillator, cycles
        self.ring_start     = 0.0           # ring runs from this time
        self.running        = True
        self.divider_target = float(self.n_ratio)     # phase of next division
        self.pending        = []            # fb edges still in the divider
        self.up             = False
        self.dn             = False
        self.reset_end      = None
        self.controls       = Controls()

    def copy(self):
        return copy.deepcopy(self)

    def select(self, curve):
        self.curve = tuning_curve(curve, self.vdd, self.margin)

    def frequency(self, vctrl=None):
        if not self.running:
            return 0.0
        return self.curve(self.vctrl if vctrl is None else vctrl)

    def lock_point(self):
        return self.curve.inverse(self.n_ratio * self.f_ref)

    def shift_reference(self, delay):
        """Move every later ref edge by delay (positive is later)."""
        self.next_reference += number("delay", delay)

    def start_locked(self, vctrl=None, phase_error=0.0, v_int=None):
        """Set the loop running with its next fb edge phase_error after ref."""
        vctrl = self.lock_point() if vctrl is None else number("vctrl", vctrl)
        self.vctrl = vctrl
        self.v_int = vctrl if v_int is None else number("v_int", v_int)
        self.up = self.dn = False
        self.reset_end = None
        self.pending = []
        self.running = True
        self.ring_start = self.time
        self.controls = Controls()

        crossing = self.next_reference + number("phase_error", phase_error) - self.divider_delay
        if crossing <= self.time:
            raise ModelError("the first fb edge would fall before the step")
        self.divider_target = float(self.n_ratio)
        self.phase = self.divider_target - self.curve(vctrl) * (crossing - self.time)

    def reset(self, vctrl=0.0):
        """Ring stopped, divider and detector held, pump off, filter at vctrl."""
        self.vctrl = self.v_int = number("vctrl", vctrl, minimum=0.0)
        self._hold_divider()
        self.running = False
        self.phase = 0.0
        self.controls = Controls(cp_en=False, osc_en=False, div_rst=True)

    def standby(self, vctrl_error=0.0):
        """Ring stopped, divider and detector held, C1 held and moved by vctrl_error."""
        self.v_int += number("vctrl_error", vctrl_error)
        self.vctrl = self.v_int
        self._hold_divider()
        self.running = False
        self.controls = Controls(cp_en=False, hold=True, osc_en=False, div_rst=True)

    def place_first_edge(self, reference, phase_error):
        """Set the divider so its next fb edge falls phase_error after reference.

        The oscillator is taken at its present frequency until then.
        """
        crossing = reference + number("phase_error", phase_error) - self.divider_delay
        if self.divider_target is None or not self.running or crossing <= self.time:
            raise ModelError("the first fb edge cannot be placed")
        self.divider_target = self.phase + self.frequency() * (crossing - self.time)

    # --------------------------------------------------------------------------
    # Filter and oscillator over one interval
    # --------------------------------------------------------------------------

    def _filter(self, v_int, vctrl, current, duration, controls):
        if controls.preset:
            return self.vmid + (v_int - self.vmid) * exp(-duration / self.preset_time), self.vmid
        if controls.hold:
            return v_int, v_int

        # charge on both capacitors and the voltage across r_zero
        charge = self.c_int * v_int + self.c_ripple * vctrl + current * duration
        across_final = current * self.r_zero * self.c_int / self.c_total
        across = across_final + (vctrl - v_int - across_final) * exp(-duration / self.tau_pole)
        v_int = (charge - self.c_ripple * across) / self.c_total
        vctrl = v_int + across
        return min(max(v_int, 0.0), self.vdd), min(max(vctrl, 0.0), self.vdd)

    def _advance(self, end, current, controls):
        """State at end with the pump current constant, and any division time."""
        duration = end - self.time
        v_int, vctrl = self._filter(self.v_int, self.vctrl, current, duration, controls)
        f_start = self.frequency()
        f_end = self.frequency(vctrl)
        phase = self.phase + (f_start + f_end) * duration / 2

        crossing = None
        if self.divider_target is not None and self.running and phase >= self.divider_target:
            # frequency taken linear over the interval
            a = (f_end - f_start) / (2 * duration)
            b = f_start
            c = self.phase - self.divider_target
            root = sqrt(max(b * b - 4 * a * c, 0.0))
            elapsed = 0.0 if c >= 0 else -2 * c / (b + root)
            crossing = self.time + min(max(elapsed, 0.0), duration)
        return v_int, vctrl, phase, crossing

    def _pump(self, controls):
        if not controls.cp_en or controls.preset or controls.hold:
            return 0.0
        return self.ip_up * self.up - self.ip_dn * self.dn

    # --------------------------------------------------------------------------
    # Edges
    # --------------------------------------------------------------------------

    def _reference_edge(self, detector_free):
        if detector_free and self.reset_end is None:
            self.up = True
            if self.dn:
                self.reset_end = self.time + self.reset_width

    def _feedback_edge(self):
        if self.reset_end is None:
            self.dn = True
            if self.up:
                self.reset_end = self.time + self.reset_width

    def _hold_divider(self):
        self.divider_target = None
        self.pending = []
        self.up = self.dn = False
        self.reset_end = None

    # --------------------------------------------------------------------------
    # One reference cycle
    # --------------------------------------------------------------------------

    def step(self, controls=None):
        controls = Controls() if controls is None else controls
        previous = self.controls
        reference = self.next_reference
        if reference < self.time:
            raise ModelError("the ref edge was moved before the step's start")
        end = reference + self.period / 2
        longest = self.period / self.substeps
        feedback = []
        charge = 0.0
        reference_done = False

        # falling-edge controls
        if controls.osc_en and not previous.osc_en:
            self.ring_start = self.time + self.start_delay
        if not controls.osc_en:
            self.running = False
        if controls.hold and not previous.hold:
            self.vctrl = self.v_int
        if controls.preset:
            self.vctrl = self.vmid

        while self.time < end:
            target = end
            if not reference_done:
                target = min(target, reference)
            if self.reset_end is not None:
                target = min(target, self.reset_end)
            if self.pending:
                target = min(target, self.pending[0])
            if controls.osc_en and not self.running:
                target = min(target, max(self.ring_start, self.time))
            target = min(target, self.time + longest)

            # interval at constant pump current
            pump = self._pump(controls)
            if target > self.time:
                v_int, vctrl, phase, crossing = self._advance(target, pump + self.leakage, controls)
                if crossing is not None:
                    edge = crossing + self.divider_delay
                    if edge < target:
                        target = edge
                        v_int, vctrl, phase, _ = self._advance(target, pump + self.leakage, controls)
                    self.pending.append(edge)
                    self.pending.sort()
                    self.divider_target += self.n_ratio
                charge += pump * (target - self.time)
                self.v_int, self.vctrl, self.phase, self.time = v_int, vctrl, phase, target

            # events at this time
            if controls.osc_en and not self.running and self.time >= self.ring_start:
                self.running = True
                self.phase = floor(self.phase) + self.restart_phase
            if self.reset_end is not None and self.time >= self.reset_end:
                self.up = self.dn = False
                self.reset_end = None
            while self.pending and self.pending[0] <= self.time:
                self.pending.pop(0)
                feedback.append(self.time)
                self._feedback_edge()
            if not reference_done and self.time >= reference:
                reference_done = True
                if controls.div_rst:
                    self._hold_divider()
                elif previous.div_rst:
                    # release just after the edge, which the detector misses
                    self.divider_target = floor(self.phase) + self.n_ratio
                else:
                    self._reference_edge(detector_free=True)

        self.controls = controls
        self.next_reference = reference + self.period
        error = feedback[0] - reference if len(feedback) == 1 else nan
        return CycleRecord(reference, tuple(feedback), error, self.vctrl,
                           self.frequency(), charge)

    def run(self, cycles, controls=None):
        return [self.step(controls) for _ in range(whole("cycles", cycles, minimum=0))]


# ------------------------------------------------------------------------------
# Phase step and settling
# ------------------------------------------------------------------------------

class NotSettled(ModelError):
    pass


def phase_step_response(pll, step, cycles):
    """Phase errors of cycles after every ref edge moves late by step.

    The first error is that of the first moved edge. The pll is advanced.
    """
    pll.shift_reference(step)
    return np.array([record.phase_error for record in pll.run(cycles)])


def settle_time(errors, window=20, tolerance=10e-12, reference=None):
    """Index of the first of window consecutive errors within tolerance.

    The errors are held against reference, or else against their final
    value, the mean of the last window errors. A missing error (NaN) is
    never within tolerance.
    """
    errors = np.asarray(errors, dtype=float)
    window = whole("window", window, minimum=1)
    tolerance = number("tolerance", tolerance, positive=True)
    if errors.ndim != 1 or errors.size < window:
        raise ModelError(f"settle_time needs at least {window} errors")
    if reference is None:
        tail = errors[-window:]
        if np.any(np.isnan(tail)):
            raise NotSettled("the last cycles hold missing fb edges")
        reference = float(np.mean(tail))
    reference = number("reference", reference)

    inside = np.abs(errors - reference) <= tolerance
    inside[np.isnan(errors)] = False
    run = 0
    for index, ok in enumerate(inside):
        run = run + 1 if ok else 0
        if run == window:
            return index - window + 1
    raise NotSettled(f"no {window} consecutive cycles within "
                     f"{tolerance * 1e12:g} ps of {reference * 1e12:.3f} ps")
