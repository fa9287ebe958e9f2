# ------------------------------------------------------------------------------
# lock.py   cold lock and relock on the stepped loop
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from math import ceil

import numpy as np

from model.checks import ModelError, number, whole
from model.search import BANDS, COUNT, FIRST_BAND, SETTLE, SearchResult, search
from model.transient import MARGIN, Controls, NotSettled, Pll, settle_time, tuning_curve

WINDOW    = 20          # consecutive cycles that end a lock
TOLERANCE = 10e-12      # s
PHASES    = (0.0, 0.25, 0.5, 0.75)
# The logic reads the fb count through a two-stage synchroniser, so its
# window opens and closes two periods early within each search step.
SYNCHRONISER = 2

# Restart calibration of pll_ctrl, in reference periods. After the second
# window of 32 that counts right, five test restarts of pump off, hold, ring
# stop, six wake periods and 32 periods run with the pump on, then a new
# acquisition of three periods and two windows flags lock.
ACQUIRE_DELAY     = 3
LOCK_WINDOWS      = 2
CAL_TESTS         = 5
CAL_TEST_PERIODS  = 3 + 6 + 32
CALIBRATION       = CAL_TESTS * CAL_TEST_PERIODS + ACQUIRE_DELAY + LOCK_WINDOWS * COUNT

# controls of each phase of the sequence
STARTING   = Controls(cp_en=False, preset=True, osc_en=True, div_rst=True)
SEARCHING  = Controls(cp_en=False, preset=True, osc_en=True, div_rst=False)
RESTARTING = Controls(cp_en=False, preset=False, osc_en=True, div_rst=True)
LOCKING    = Controls()
WAKING     = Controls(cp_en=False, hold=False, osc_en=True, div_rst=True)


@dataclass
class ColdLock:
    time:     float             # worst over the starting phases, s
    phase:    float             # starting phase of the worst case
    band:     int
    search:   SearchResult      # of the worst case
    by_phase: dict              # starting phase to lock time, s


@dataclass
class Relock:
    time:      float            # from the wake edge, s
    reference: float            # phase error before standby, s
    errors:    np.ndarray       # from the first cycle after the release, s
    release:   float            # wake edge to the divider's release, s


# ------------------------------------------------------------------------------
# Cold lock
# ------------------------------------------------------------------------------

def cold_lock(curves, n_ratio, start=100e-9, phases=PHASES, vctrl_start=0.0,
              acquisition=750, settle=SETTLE, count=COUNT, window=WINDOW,
              tolerance=TOLERANCE, **settings):
    """Lock time from reset, the worst over the ring's starting phases.

    settings are the keyword arguments of Pll other than the curve, the
    ratio and the restart phase. The ring starts start after reset with
    preset on. The band search of model.search then counts fb edges of
    this loop, and once a band is chosen, one cycle with preset off and
    div_rst high clears the detector before div_rst and cp_en release
    it. Lock is the first of window cycles within tolerance of the final
    value, the mean of the last window of acquisition cycles.
    """
    bands = _curves(curves, settings.get("vdd", 0.7), settings.get("margin", MARGIN))
    phases = [number("phase", phase, minimum=0.0) for phase in phases]
    if not phases:
        raise ModelError("no starting phase given")
    by_phase, searches = {}, {}
    for phase in phases:
        by_phase[phase], searches[phase] = _cold_lock_once(
            bands, n_ratio, start, phase, vctrl_start, acquisition, settle, count,
            window, tolerance, settings)

    worst = max(by_phase, key=by_phase.get)
    result = searches[worst]
    return ColdLock(by_phase[worst], worst, result.band, result, by_phase)


# The pump is off and preset holds vctrl at vmid through the search, so no
# pump or filter value bears on the band it keeps. These stand in for them.
SEARCH_LOOP = {"ip_up": 0.0, "ip_dn": 0.0, "r_zero": 9e3, "c_int": 10e-12, "c_ripple": 0.5e-12}


def cold_search(curves, n_ratio, phase=0.0, start=100e-9, vctrl_start=0.0, settle=SETTLE,
                count=COUNT, **settings):
    """The band search of a cold lock at one starting phase, alone.

    The arguments are those of cold_lock, and the search is the same one.
    Preset holds vctrl at vmid, so each band is read there alone, and
    curves need hold only the bands that the search counts. The pump and
    filter settings may be left out.
    """
    vdd, margin = settings.get("vdd", 0.7), settings.get("margin", MARGIN)

    def band_curve(band):
        try:
            curve = curves[band]
        except (KeyError, IndexError, TypeError) as error:
            raise ModelError(f"curves give no curve for band {band}") from error
        return tuning_curve(curve, vdd, margin)

    phase = number("phase", phase, minimum=0.0)
    _, _, result = _search_from_reset(band_curve, n_ratio, start, phase, vctrl_start, settle,
                                      count, {**SEARCH_LOOP, **settings})
    return result


def _search_from_reset(band_curve, n_ratio, start, phase, vctrl_start, settle, count, settings):
    """A pll from reset through its band search, the reset time and the search."""
    if whole("settle", settle, minimum=0) < SYNCHRONISER:
        raise ModelError(f"settle must cover the {SYNCHRONISER} synchroniser periods")
    pll = Pll(band_curve(FIRST_BAND), n_ratio, restart_phase=phase,
              start_delay=number("start", start, minimum=0.0), **settings)
    pll.reset(vctrl_start)
    reset_time = pll.time
    pll.run(max(1, ceil(start * pll.f_ref)), STARTING)

    def count_band(band):
        pll.select(band_curve(band))
        pll.run(settle - SYNCHRONISER, SEARCHING)
        fb_edges = sum(len(record.feedback) for record in pll.run(count, SEARCHING))
        pll.run(SYNCHRONISER, SEARCHING)
        return fb_edges

    return pll, reset_time, search(count_band, target=count, settle=settle, count=count)


def _cold_lock_once(bands, n_ratio, start, phase, vctrl_start, acquisition, settle, count,
                    window, tolerance, settings):
    pll, reset_time, result = _search_from_reset(bands.__getitem__, n_ratio, start, phase,
                                                 vctrl_start, settle, count, settings)
    pll.select(bands[result.band])
    pll.step(RESTARTING)

    records = pll.run(whole("acquisition", acquisition, minimum=2 * window), LOCKING)
    errors = np.array([record.phase_error for record in records])
    try:
        first = settle_time(errors, window, tolerance)
        counted = lock_windows(records, n_ratio)
    except NotSettled as error:
        raise NotSettled(f"no cold lock at N = {n_ratio}, starting phase {phase:g}, "
                         f"band {result.band}: {error}") from error

    # The calibration starts once the windows count right. Its last test
    # restarts from within one delay step and settles within the final
    # acquisition, as a wake's relock does.
    settled = max(records[first].reference, records[counted].reference)
    return settled + CALIBRATION / pll.f_ref - reset_time, result


def lock_windows(records, n_ratio, delay=ACQUIRE_DELAY, windows=LOCK_WINDOWS, count=COUNT):
    """Index of the cycle that ends the logic's run of good windows: windows
    of count cycles from delay cycles after the restart, each holding count
    fb edges of the divided clock."""
    good = 0
    for start in range(delay, len(records) - count + 1, count):
        edges = sum(len(record.feedback) for record in records[start:start + count])
        good = good + 1 if edges == count else 0
        if good == windows:
            return start + count - 1
    raise NotSettled(f"no {windows} windows of {count} fb edges in {len(records)} cycles")


def _curves(curves, vdd, margin):
    try:
        bands = [tuning_curve(curves[band], vdd, margin) for band in range(BANDS)]
    except (KeyError, IndexError, TypeError) as error:
        raise ModelError(f"curves must give bands 0 to {BANDS - 1}") from error
    if len(curves) != BANDS:
        raise ModelError(f"curves hold {len(curves)} bands, not {BANDS}")
    return bands


# ------------------------------------------------------------------------------
# Relock
# ------------------------------------------------------------------------------

def wake(pll, vctrl_error, phase_error, start=5e-9):
    """A copy of a locked pll after standby, woken up to its release.

    The held voltage returns vctrl_error away from its value in lock. The
    ring starts from its reset state on the wake edge, a falling ref edge,
    and div_rst and cp_en release at the first rising edge at least start
    later. The first fb edge falls phase_error after its ref edge. Returns
    the pll, the wake time and the release time.
    """
    held = pll.copy()
    held.standby(vctrl_error)

    woken = held.time
    held.start_delay = 0.0
    release = held.next_reference
    waking = 0
    while release - woken < start:
        release += held.period
        waking += 1
    held.run(waking, WAKING)
    held.step(LOCKING)
    held.place_first_edge(release + held.period, phase_error)
    return held, woken, release


def relock(pll, vctrl_error, phase_error, start=5e-9, reference=None, cycles=150,
           window=WINDOW, tolerance=TOLERANCE):
    """Relock time of a locked pll after standby, counted from the wake edge.

    The held voltage returns vctrl_error away from its value in lock. The
    wake edge is a falling ref edge, where osc_en rises and hold closes.
    div_rst and cp_en release at the first rising edge at least start
    later, and the first fb edge falls phase_error after its ref edge,
    which stands for the restart phase and the frequency error over the
    first division together. Relock ends at the first of window cycles
    within tolerance of reference, the phase error before standby, which
    is measured on a copy of the pll when not given.
    """
    vctrl_error = number("vctrl_error", vctrl_error)
    phase_error = number("phase_error", phase_error)
    start = number("start", start, minimum=0.0)
    if reference is None:
        before = pll.copy()
        errors = [record.phase_error for record in before.run(2 * window)][-window:]
        if np.any(np.isnan(errors)):
            raise ModelError("the pll is not in lock before standby")
        reference = float(np.mean(errors))

    held, woken, release = wake(pll, vctrl_error, phase_error, start)
    records = held.run(whole("cycles", cycles, minimum=window), LOCKING)
    errors = np.array([record.phase_error for record in records])
    try:
        first = settle_time(errors, window, tolerance, reference=reference)
    except NotSettled as error:
        raise NotSettled(f"no relock within {cycles} cycles: {error}") from error
    return Relock(records[first].reference - woken, reference, errors, release - woken)


# ------------------------------------------------------------------------------
# Ratio change within a band
# ------------------------------------------------------------------------------

@dataclass
class RatioChange:
    time:        float          # from the write, s
    frequencies: np.ndarray     # oscillator at each cycle's end, Hz


def ratio_change(pll, n_ratio, cycles=150, window=WINDOW, tolerance=100e-6):
    """Settling of the output frequency after a ratio write to a locked pll.

    The new ratio takes effect at the divider's next division, and the
    band stays. The time runs from the falling edge of the write to the
    first of window cycles whose end frequency lies within tolerance
    (relative) of n_ratio f_ref.
    """
    changed = pll.copy()
    changed.n_ratio = whole("n_ratio", n_ratio, minimum=1)
    tolerance = number("tolerance", tolerance, positive=True)
    write = changed.time
    records = changed.run(whole("cycles", cycles, minimum=window), LOCKING)
    frequencies = np.array([record.frequency for record in records])

    target = changed.n_ratio * changed.f_ref
    try:
        first = settle_time(frequencies / target - 1, window, tolerance, reference=0.0)
    except NotSettled as error:
        raise NotSettled(f"not within {tolerance * 1e6:g} ppm of N = {n_ratio} for {window} "
                         f"cycles in {cycles} cycles") from error
    return RatioChange(records[first].reference - write, frequencies)
