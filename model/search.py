# ------------------------------------------------------------------------------
# search.py   band search of pll_ctrl
# ------------------------------------------------------------------------------

from math import ceil
from typing import NamedTuple

from model.checks import ModelError, number, whole

BANDS      = 8
FIRST_BAND = 4
SETTLE     = 8
COUNT      = 32


class SearchResult(NamedTuple):
    band:   int
    steps:  list        # (band, count) of each counted window, in order
    cycles: int         # reference cycles the search took


# ------------------------------------------------------------------------------
# Search rules
# ------------------------------------------------------------------------------

def search(count_band, target=COUNT, settle=SETTLE, count=COUNT):
    """The search, given count_band(band) -> fb edges in one counted window.

    Binary steps: bands 4, then 4 +- 2, then +- 1. A count below target
    keeps the tested band as the lower end of the bracket and steps up; a
    count at or above target makes it the upper end and steps down.

    After three steps the bracket is the last kept band and the last
    band that stepped down, and these are neighbours whenever both exist,
    so both counts are already known. At the ends the bracket is formed
    as follows.
      Every step counted at or above target: the bracket is (0, 1), and a
      fourth window counts band 0, which no binary step reached.
      Every step counted below target: band 7 is kept, since nothing
      faster exists, and no fourth window is counted.
    The kept band is the one whose count is nearer target, the lower band
    on a tie.
    """
    steps = []
    lower = upper = None
    code = 0
    for bit in (4, 2, 1):
        band = code | bit
        counted = count_band(band)
        steps.append((band, counted))
        if counted < target:
            code = band
            lower = (band, counted)
        else:
            upper = (band, counted)

    if upper is None:
        chosen = lower[0]
    else:
        if lower is None:
            counted = count_band(0)
            steps.append((0, counted))
            lower = (0, counted)
        if upper[1] - target < target - lower[1]:
            chosen = upper[0]
        else:
            chosen = lower[0]

    return SearchResult(chosen, steps, len(steps) * (settle + count))


# ------------------------------------------------------------------------------
# Counting at vmid
# ------------------------------------------------------------------------------

def fb_count(frequency, n_ratio, f_ref=250e6, count=COUNT, phase=0.0):
    """fb edges in count reference cycles, the first phase fb periods in.

    The window is half open, so an fb edge at its opening counts and one
    at its close does not.
    """
    edges = count * frequency / (n_ratio * f_ref) - phase
    return max(0, ceil(edges))


def band_search(frequency_at_vmid, n_ratio, f_ref=250e6, settle=SETTLE, count=COUNT,
                phase=0.0):
    """Band search with every band's frequency at vmid given, in Hz.

    phase is the delay from the opening of a counted window to its first
    fb edge, in fb periods from 0 to 1, either one value for every window
    or one for each window in the order counted.
    """
    frequencies = _band_frequencies(frequency_at_vmid)
    n_ratio = whole("n_ratio", n_ratio, minimum=1)
    f_ref = number("f_ref", f_ref, positive=True)
    settle = whole("settle", settle, minimum=0)
    count = whole("count", count, minimum=1)
    phases = _phases(phase)
    windows = []

    def count_band(band):
        index = len(windows)
        if index >= len(phases) and len(phases) > 1:
            raise ModelError(f"phase gives {len(phases)} windows, more were counted")
        window_phase = phases[0] if len(phases) == 1 else phases[index]
        windows.append(band)
        return fb_count(frequencies[band], n_ratio, f_ref, count, window_phase)

    return search(count_band, target=count, settle=settle, count=count)


def _band_frequencies(frequency_at_vmid):
    try:
        values = [frequency_at_vmid[band] for band in range(BANDS)]
    except (KeyError, IndexError, TypeError) as error:
        raise ModelError(f"frequency_at_vmid must give bands 0 to {BANDS - 1}") from error
    if len(frequency_at_vmid) != BANDS:
        raise ModelError(f"frequency_at_vmid holds {len(frequency_at_vmid)} bands, not {BANDS}")
    values = [number(f"frequency of band {band}", value, positive=True)
              for band, value in enumerate(values)]
    if any(high <= low for low, high in zip(values, values[1:])):
        raise ModelError("band frequencies at vmid do not rise with the band")
    return values


def _phases(phase):
    values = list(phase) if hasattr(phase, "__len__") else [phase]
    if not values:
        raise ModelError("phase is empty")
    values = [number("phase", value) for value in values]
    if any(not 0 <= value < 1 for value in values):
        raise ModelError("phase must lie from 0 to 1 fb period")
    return values
