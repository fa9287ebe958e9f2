# ------------------------------------------------------------------------------
# analysis.py   tuning curves, search windows and output edge rules
# ------------------------------------------------------------------------------

import re
from pathlib import Path

from model.search import COUNT, SETTLE, band_search

PERIOD_PS   = 4000
HALF_PS     = PERIOD_PS // 2
VCTRL       = (0.15, 0.35, 0.55)
VMID        = 0.35
BANDS       = 8
# The count lags fb by the two synchroniser stages, so a window opens two
# periods before the end of its eight settling periods.
SYNC_DELAY  = 2
WINDOW_OPEN = SETTLE - SYNC_DELAY
STEP        = SETTLE + COUNT


class AnalysisError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------

def read_curves(path):
    """Bands from a file of lines 'band f1 f2 f3' in GHz at the VCTRL points."""
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"{path} is missing")
    curves = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        try:
            band = int(fields[0])
            values = [float(field) * 1e9 for field in fields[1:]]
        except (ValueError, IndexError) as error:
            raise AnalysisError(f"{path.name} line {number}: {line!r} is not 'band f1 f2 f3'") from error
        if len(values) != len(VCTRL):
            raise AnalysisError(f"{path.name} line {number}: {len(values)} frequencies, "
                                f"{len(VCTRL)} expected")
        if band in curves or not 0 <= band < BANDS:
            raise AnalysisError(f"{path.name} line {number}: band {band} repeated or out of range")
        if any(value <= 0 for value in values) or any(b <= a for a, b in zip(values, values[1:])):
            raise AnalysisError(f"{path.name} line {number}: frequencies must be positive and rise")
        curves[band] = (list(VCTRL), values)
    if sorted(curves) != list(range(BANDS)):
        raise AnalysisError(f"{path.name} holds bands {sorted(curves)}, not 0 to {BANDS - 1}")
    return curves


def invented_curves(counts, n_ratio, tuning=1.3, f_ref=250e6):
    """Curves whose vmid frequency gives exactly counts[band] fb edges in a window."""
    if len(counts) != BANDS:
        raise AnalysisError(f"{len(counts)} counts given, {BANDS} expected")
    curves = {}
    for band, count in enumerate(counts):
        middle = count * n_ratio * f_ref / COUNT
        curves[band] = (list(VCTRL), [middle / tuning, middle, middle * tuning])
    return curves


def vmid_frequencies(curves):
    return [curves[band][1][list(curves[band][0]).index(VMID)] for band in range(BANDS)]


# ------------------------------------------------------------------------------
# Search windows
# ------------------------------------------------------------------------------

def searching(snapshot):
    return bool(snapshot.preset and snapshot.osc_en and not snapshot.div_rst and not snapshot.cp_en)


def search_segments(trace):
    """(first index, periods) of every run of search periods in the trace."""
    segments, start = [], None
    for index, snapshot in enumerate(trace):
        if searching(snapshot) and start is None:
            start = index
        elif not searching(snapshot) and start is not None:
            segments.append((start, index - start))
            start = None
    if start is not None:
        segments.append((start, len(trace) - start))
    return segments


def feedback_edges(trace):
    return sorted(edge for snapshot in trace for edge in snapshot.feedback)


def search_windows(trace, start, periods, curves):
    """Band, counted fb edges and model phase of each step of one search."""
    edges = feedback_edges(trace)
    frequencies = vmid_frequencies(curves)
    windows = []
    for first in range(start, start + periods, STEP):
        band = trace[first].band
        opening = trace[first].time + WINDOW_OPEN * PERIOD_PS
        closing = opening + COUNT * PERIOD_PS
        inside = [edge for edge in edges if opening <= edge < closing]
        n_ratio = 2 * trace[first].m
        fb_period = n_ratio / frequencies[band] * 1e12
        phase = (inside[0] - opening) / fb_period if inside else 0.0
        windows.append({"band": band, "count": len(inside), "phase": min(max(phase, 0.0), 0.999999),
                        "steady": all(trace[index].band == band
                                      for index in range(first, min(first + STEP, start + periods)))})
    return windows


def model_search(curves, n_ratio, phases=()):
    """The model's search on the same curves, with the windows' phases when given."""
    phases = list(phases) + [0.0] * (4 - len(phases))
    return band_search(vmid_frequencies(curves), n_ratio, phase=phases)


# ------------------------------------------------------------------------------
# Output edges
# ------------------------------------------------------------------------------

def launching_phase(name, value):
    """Phase in the period of the edge that moves an output to value: cp_en
    rising on rising edges, everything else on falling edges."""
    if name == "cp_en" and int(value) == 1:
        return 0
    return HALF_PS


def misplaced_edges(changes, quiet=()):
    """Output changes off their clock edge. Changes inside a quiet interval
    (reset) are skipped."""
    wrong = []
    for time, name, value in changes:
        if any(low <= time <= high for low, high in quiet):
            continue
        if time % PERIOD_PS != launching_phase(name, value):
            wrong.append((time, name, value))
    return wrong


def in_band(band_count, band_ratio, new_ratio):
    """The logic's rule: the band's vmid frequency lies within an eighth of the new target."""
    return abs(band_count * band_ratio - COUNT * new_ratio) <= COUNT * new_ratio / 8


# ------------------------------------------------------------------------------
# Register constants
# ------------------------------------------------------------------------------

def accepted_pump_codes(path):
    """Codes set in the 8-bit mask ACCEPTED_PUMP_CODES of the RTL, bit k for code k."""
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"{path} is missing")
    found = re.findall(r"^\s*localparam\s+logic\s*\[7:0\]\s*ACCEPTED_PUMP_CODES\s*=\s*(\S+?)\s*;",
                       path.read_text(), flags=re.MULTILINE)
    if len(found) != 1:
        raise AnalysisError(f"{path.name}: {len(found)} definitions of ACCEPTED_PUMP_CODES")
    match = re.fullmatch(r"8'b([01_]+)", found[0])
    digits = match.group(1).replace("_", "") if match else ""
    if len(digits) != 8:
        raise AnalysisError(f"{path.name}: ACCEPTED_PUMP_CODES = {found[0]} is no 8-bit binary mask")
    mask = int(digits, 2)
    if mask == 0:
        raise AnalysisError(f"{path.name}: ACCEPTED_PUMP_CODES accepts no code")
    return [code for code in range(8) if mask >> code & 1]
