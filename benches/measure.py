# ------------------------------------------------------------------------------
# measure.py   edge, phase, spur and power measurements
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")


class MeasurementError(ValueError):
    pass


class LockNotReached(MeasurementError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _series(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name} has {array.size} points, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array


def _increasing(name, values, minimum=1):
    array = _series(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name} is not strictly increasing")
    return array


def _scalar(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a number") from error
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is not finite")
    if positive and number <= 0:
        raise MeasurementError(f"{name} must be positive, not {number:g}")
    return number


def _count(name, value, minimum):
    try:
        whole = int(value) == value and not isinstance(value, bool)
    except (TypeError, ValueError, OverflowError):
        whole = False
    if not whole or value < minimum:
        raise MeasurementError(f"{name} must be a whole number of at least {minimum}")
    return int(value)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _same_length(**arrays):
    lengths = {name: array.size for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        listed = ", ".join(f"{name} {size}" for name, size in lengths.items())
        raise MeasurementError(f"lengths differ ({listed})")


# ------------------------------------------------------------------------------
# ngspice tables
# ------------------------------------------------------------------------------

def read_table(path, names):
    if isinstance(names, str):
        names = [names]
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path} is not text") from error
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path} is empty")

    header = lines[0].split()
    if any(_is_number(token) for token in header):
        raise MeasurementError(f"{path} has no header of vector names (set wr_vecnames)")
    lowered = [name.lower() for name in header]
    if len(set(lowered)) != len(lowered):
        raise MeasurementError(f"{path} repeats a vector name (set wr_singlescale)")

    columns = {}
    for name in names:
        if name.lower() not in lowered:
            raise MeasurementError(f"{path} has no vector {name}")
        columns[name] = lowered.index(name.lower())

    rows = [line.split() for line in lines[1:]]
    if not rows:
        raise MeasurementError(f"{path} has a header but no rows")
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path} line {number} has {len(fields)} fields, the header {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        number, field = next(((number, field) for number, fields in enumerate(rows, start=2)
                              for field in fields if not _is_number(field)), (0, "?"))
        raise MeasurementError(f"{path} line {number} holds '{field}', not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds NaN or infinite values")

    table = {header[0]: data[:, 0]}
    for name, column in columns.items():
        table[name] = data[:, column]
    return table


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def window_mean(time, value, start, stop):
    """Time average of a sampled wave over start to stop."""
    time = _increasing("time", time, minimum=2)
    value = _series("value", value, minimum=2)
    _same_length(time=time, value=value)
    start, stop = _scalar("start", start), _scalar("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record "
                               f"{time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start))


def crossings(time, value, level, edge="rise"):
    if edge not in EDGES:
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = _increasing("time", time, minimum=2)
    value = _series("value", value, minimum=2)
    _same_length(time=time, value=value)
    level = _scalar("level", level)

    # A sample at the level counts as high, so rises and falls alternate.
    high = value >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def duty_cycle(rise_edges, fall_edges):
    rises = _increasing("rise edges", rise_edges, minimum=2)
    falls = _increasing("fall edges", fall_edges, minimum=1)

    # full cycles only
    following = np.searchsorted(falls, rises, side="right")
    between = following[1:] - following[:-1]
    if np.any(between != 1):
        raise MeasurementError("rise and fall edges do not alternate")
    high = falls[following[:-1]] - rises[:-1]
    period = np.diff(rises)
    return float(np.mean(high) / np.mean(period))


# ------------------------------------------------------------------------------
# Phase and lock
# ------------------------------------------------------------------------------

def phase_errors(ref_edges, fb_edges, period):
    reference = _increasing("reference edges", ref_edges)
    feedback = _increasing("feedback edges", fb_edges)
    period = _scalar("period", period, positive=True)

    first = np.searchsorted(feedback, reference - period / 2, side="left")
    last = np.searchsorted(feedback, reference + period / 2, side="left")
    counts = last - first

    error = np.full(reference.size, np.nan)
    single = counts == 1
    error[single] = feedback[first[single]] - reference[single]
    return {"time": reference, "error": error, "count": counts}


def cycle_counts(fb_edges, vco_edges):
    feedback = _increasing("feedback edges", fb_edges, minimum=2)
    oscillator = _increasing("oscillator edges", vco_edges)
    if oscillator[0] > feedback[0]:
        raise MeasurementError("the oscillator record starts after the first feedback edge")

    return np.diff(np.searchsorted(oscillator, feedback, side="left"))


def lock_time(times, errors, counts_ok, window=20, tolerance=3e-12, start=0.0):
    times = _increasing("times", times)
    errors = np.asarray(errors, dtype=float)
    good = np.asarray(counts_ok)
    if good.dtype != bool:
        raise MeasurementError("counts_ok must be boolean, not counts")
    if errors.ndim != 1 or good.ndim != 1:
        raise MeasurementError("errors and counts_ok must be one-dimensional")
    _same_length(times=times, errors=errors, counts_ok=good)
    if np.any(good & ~np.isfinite(errors)):
        raise MeasurementError("an error is NaN where its count is marked right")
    window = _count("window", window, 2)
    tolerance = _scalar("tolerance", tolerance, positive=True)
    start = _scalar("start", start)
    if start > times[-1]:
        raise MeasurementError(f"start {start:g} s lies after the record")

    first = int(np.searchsorted(times, start, side="left"))
    for begin in range(first, times.size - window + 1):
        end = begin + window
        if not np.all(good[begin:end]):
            continue
        run = errors[begin:end]
        if np.max(np.abs(run - np.mean(run))) <= tolerance:
            return float(times[end - 1] - start)
    raise LockNotReached(
        f"no {window} cycles after {start:g} s hold within {tolerance:g} s of their mean")


def static_phase_error(errors, window=20, agreement=1e-12):
    window = _count("window", window, 1)
    agreement = _scalar("agreement", agreement, positive=True)
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 * window:
        raise MeasurementError(f"at least {2 * window} errors are needed")
    tail = _series("last errors", errors[-2 * window:])

    mean = float(np.mean(tail[window:]))
    previous = float(np.mean(tail[:window]))
    drift = mean - previous
    return {"mean": mean, "previous": previous, "drift": drift,
            "settled": bool(abs(drift) <= agreement)}


# ------------------------------------------------------------------------------
# Spur
# ------------------------------------------------------------------------------

def spur_dbc(edge_times, f_ref):
    edges = _increasing("edge times", edge_times, minimum=3)
    f_ref = _scalar("f_ref", f_ref, positive=True)

    span = edges[-1] - edges[0]
    step = span / (edges.size - 1)
    periods = span * f_ref
    if periods < 4 - step * f_ref / 2:
        raise MeasurementError(f"record spans {periods:.2f} reference periods, at least 4 needed")
    if abs(periods - round(periods)) > step * f_ref / 2:
        raise MeasurementError(f"record spans {periods:.3f} reference periods, not a whole number")
    if f_ref >= 1 / (2 * step):
        raise MeasurementError("f_ref lies above half the edge rate")

    # Line and tone are fitted together, because over a finite record a sine
    # is not orthogonal to the straight line and would lose part of itself.
    index = np.arange(edges.size)
    offset = (edges - edges[0]) / step - index
    angle = 2 * np.pi * f_ref * (edges - edges[0])
    basis = np.column_stack([np.ones(edges.size), index, np.cos(angle), np.sin(angle)])
    solution, _, rank, _ = np.linalg.lstsq(basis, offset, rcond=None)
    if rank < 4:
        raise MeasurementError("edge times cannot separate the line from the reference tone")

    slope = 1 + solution[1]
    theta = 2 * np.pi * math.hypot(solution[2], solution[3]) / slope

    # floor at the floating-point resolution of the edge times
    resolution = 2 * np.pi * np.finfo(float).eps * np.max(np.abs(edges)) / (step * slope)
    return float(20 * math.log10(max(theta, resolution) / 2))


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def mean_power(time, current, vdd, t_start, t_stop):
    time = _increasing("time", time, minimum=2)
    current = _series("current", current, minimum=2)
    _same_length(time=time, current=current)
    vdd = _scalar("vdd", vdd, positive=True)
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    if t_stop <= t_start:
        raise MeasurementError("t_stop must lie after t_start")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasurementError(
            f"window {t_start:g} to {t_stop:g} s lies outside the record "
            f"{time[0]:g} to {time[-1]:g} s")

    inside = (time > t_start) & (time < t_stop)
    window = np.concatenate([[t_start], time[inside], [t_stop]])
    samples = np.interp(window, time, current)
    charge = np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(window))
    mean_current = charge / (t_stop - t_start)
    if mean_current < 0:
        raise MeasurementError(
            f"mean supply current is negative ({mean_current:g} A), check its sign")
    return float(vdd * mean_current)


# ------------------------------------------------------------------------------
# Oscillator curves
# ------------------------------------------------------------------------------

def _tuning_curve(label, vctrl, frequency):
    vctrl = _series(f"vctrl of {label}", vctrl, minimum=2)
    frequency = _series(f"frequency of {label}", frequency, minimum=2)
    _same_length(vctrl=vctrl, frequency=frequency)
    order = np.argsort(vctrl, kind="stable")
    vctrl, frequency = vctrl[order], frequency[order]
    if np.any(np.diff(vctrl) <= 0):
        raise MeasurementError(f"{label} repeats a vctrl value")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"frequency of {label} does not increase with vctrl")
    if frequency[0] <= 0:
        raise MeasurementError(f"{label} has a frequency at or below zero")
    return vctrl, frequency


def band_summary(curves):
    if len(curves) < 2:
        raise MeasurementError("at least two band curves are needed")
    bands = {}
    for band, curve in curves.items():
        try:
            vctrl, frequency = curve
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"band {band} is not a pair of vctrl and frequency") from error
        bands[band] = _tuning_curve(f"band {band}", vctrl, frequency)

    low = max(vctrl[0] for vctrl, _ in bands.values())
    high = min(vctrl[-1] for vctrl, _ in bands.values())
    if low > high:
        raise MeasurementError("band curves share no vctrl range")
    middle = (low + high) / 2
    centre = {band: float(np.interp(middle, *curve)) for band, curve in bands.items()}
    order = sorted(bands, key=lambda band: centre[band])

    f_low = {band: float(bands[band][1][0]) for band in order}
    f_high = {band: float(bands[band][1][-1]) for band in order}
    overlaps = [((f_high[slower] - f_low[faster]) / f_low[faster] * 100, (slower, faster))
                for slower, faster in zip(order[:-1], order[1:])]
    overlap_pct, worst_pair = min(overlaps, key=lambda item: item[0])

    fmin = min(f_low.values())
    fmax = max(f_high.values())
    return {"fmin": fmin, "fmax": fmax, "span_ratio": fmax / fmin,
            "overlap_pct": overlap_pct,
            "ratios": {band: f_high[band] / f_low[band] for band in order},
            "order": order, "worst_pair": worst_pair}


def coverage_scale(curves, low=2.5e9, high=5.0e9, overlap_min=10.0):
    """Range of a factor on every band's frequency over which low to high
    stays covered by bands overlapping their neighbours by overlap_min.

    Overlap is a ratio, so no scale changes it. Bands are taken in runs
    whose neighbours overlap enough, and the run with the widest span sets
    the range. A low end above the high end means no factor covers.
    """
    summary = band_summary(curves)
    low, high = _scalar("low", low), _scalar("high", high)
    if not 0 < low < high:
        raise MeasurementError(f"the range {low:g} to {high:g} Hz is not a range")
    order = summary["order"]
    f_low = {band: float(np.asarray(curves[band][1], dtype=float)[0]) for band in order}
    f_high = {band: float(np.asarray(curves[band][1], dtype=float)[-1]) for band in order}

    # runs of bands that overlap enough
    runs, run = [], [order[0]]
    for slower, faster in zip(order[:-1], order[1:]):
        if (f_high[slower] - f_low[faster]) / f_low[faster] * 100 >= overlap_min:
            run.append(faster)
        else:
            runs.append(run)
            run = [faster]
    runs.append(run)

    spans = [(max(f_high[band] for band in run), min(f_low[band] for band in run)) for run in runs]
    top, bottom = max(spans, key=lambda span: span[0] / span[1])
    return high / top, low / bottom


def kvco(vctrl, frequency, at_frequency):
    vctrl, frequency = _tuning_curve("curve", vctrl, frequency)
    at_frequency = _scalar("at_frequency", at_frequency)
    if not frequency[0] <= at_frequency <= frequency[-1]:
        raise MeasurementError(
            f"{at_frequency:g} Hz lies outside the curve, {frequency[0]:g} to {frequency[-1]:g} Hz")

    # at a knot the segment above is taken
    segment = min(int(np.searchsorted(frequency, at_frequency, side="right")) - 1,
                  frequency.size - 2)
    return float((frequency[segment + 1] - frequency[segment])
                 / (vctrl[segment + 1] - vctrl[segment]))


# ------------------------------------------------------------------------------
# Mismatch seeds
# ------------------------------------------------------------------------------

def worst_seed(mismatch_by_seed):
    if not mismatch_by_seed:
        raise MeasurementError("no seeds given")
    magnitude = {seed: abs(_scalar(f"mismatch of seed {seed}", value))
                 for seed, value in mismatch_by_seed.items()}
    return min(magnitude, key=lambda seed: (-magnitude[seed], seed))


# ------------------------------------------------------------------------------
# Loop cycles
# ------------------------------------------------------------------------------

def cycle_windows(release, fb_edges, cycles):
    """(start, end) of each counted cycle, the first from the release to fb."""
    release = _scalar("release", release)
    feedback = _increasing("feedback edges", fb_edges)
    cycles = _count("cycles", cycles, 1)
    feedback = feedback[feedback > release][:cycles]
    starts = np.concatenate([[release], feedback[:-1]])
    return list(zip(starts, feedback))


def count_errors(release, fb_edges, clock_edges, n_ratio, cycles):
    """Cycles whose clock count is not n_ratio, a missing fb edge counted as one."""
    clock = _increasing("clock edges", clock_edges)
    n_ratio = _count("n_ratio", n_ratio, 1)
    cycles = _count("cycles", cycles, 1)
    windows = cycle_windows(release, fb_edges, cycles)
    counts = [int(np.count_nonzero((clock > start) & (clock <= end))) for start, end in windows]
    wrong = sum(count != n_ratio for count in counts)
    return wrong + cycles - len(windows), counts


def fb_delays(fb_edges, clock_edges):
    """Delay of each fb edge from the last clock edge before it."""
    feedback = _increasing("feedback edges", fb_edges)
    clock = _increasing("clock edges", clock_edges)
    index = np.searchsorted(clock, feedback, side="left") - 1
    if np.any(index < 0):
        raise MeasurementError("an fb edge comes before the first clock edge")
    return feedback - clock[index]


def spread(values):
    values = _series("values", values, minimum=2)
    return float(np.max(values) - np.min(values))


def drift_per_cycle(fb_edges, period):
    """Mean fb period less the reference period."""
    feedback = _increasing("feedback edges", fb_edges, minimum=3)
    period = _scalar("period", period, positive=True)
    return float((feedback[-1] - feedback[0]) / (feedback.size - 1) - period)


def filter_charge(c_int, c_ripple, held_start, held_end, vctrl_start, vctrl_end):
    """Net charge into the filter between two times, from its voltages."""
    c_int = _scalar("c_int", c_int, positive=True)
    c_ripple = _scalar("c_ripple", c_ripple, positive=True)
    held = _scalar("held_end", held_end) - _scalar("held_start", held_start)
    vctrl = _scalar("vctrl_end", vctrl_end) - _scalar("vctrl_start", vctrl_start)
    return c_int * held + c_ripple * vctrl


def correction_sign(charge_early, charge_late):
    """+1 when the early reference draws more charge up than the late one."""
    difference = _scalar("charge_early", charge_early) - _scalar("charge_late", charge_late)
    return (1 if difference > 0 else -1), difference


def pulse_widths(time, value, level, start=None, stop=None):
    """Width of each whole high pulse within the window."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    low = time[0] if start is None else _scalar("start", start)
    high = time[-1] if stop is None else _scalar("stop", stop)
    rises = rises[(rises >= low) & (rises <= high)]
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size and after[0] <= high:
            widths.append(after[0] - rise)
    return np.array(widths)


def step_response_error(run_errors, model_errors, step, window=20):
    """Largest gap between two phase-step responses, each less its own final
    mean, as a share of the step."""
    run = _series("run errors", run_errors, minimum=window)
    model = _series("model errors", model_errors, minimum=window)
    _same_length(run=run, model=model)
    step = _scalar("step", step)
    if step == 0:
        raise MeasurementError("step must not be zero")
    window = _count("window", window, 1)
    run = run - np.mean(run[-window:])
    model = model - np.mean(model[-window:])
    return float(np.max(np.abs(model - run)) / abs(step))
