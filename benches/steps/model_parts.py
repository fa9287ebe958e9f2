# ------------------------------------------------------------------------------
# model_parts.py   block figures, bands and lock points for the model
# ------------------------------------------------------------------------------

import resource
import threading
import time
from math import pi
from pathlib import Path

import numpy as np
from scipy import optimize

from benches import measure, spice
from benches.measure import MeasurementError
from benches.settings import SHUNT, TRANSISTOR_MAX_STEP, TRANSISTOR_OPTIONS, TRANSISTOR_SOLVER
from benches.spice import DECKS
from benches.steps import pump, tuning
from benches.steps.tuning import BANDS, REFERENCE, WINDOW_EDGE
from benches.stimulus import code_bits
from model.lock import PHASES, cold_search
from model.loop import Loop, bandwidth, phase_margin, sampling_delay
from model.search import COUNT, fb_count, search


RATIOS          = (10, 16, 20)
JITTER_RATIO    = 20

# Pump code by band that the transistor benches run. Code 1 (10 uA) serves
# every band because Kvco/f is nearly the same in each.
PUMP_CODES = {band: 1 for band in BANDS}

ACCEPTED_PUMP_CODES = (1,)

SHOWN_RATIOS        = (10, 20)      # per-code bandwidth and margin, printed only

# Three ngspice runs at once at most, one thread each.
WORKERS = 3

# first guess of Kvco/f for placing a point beyond the lock point
KVCO_PER_F_GUESS = 2.0
CURVE_SPREAD     = 0.03

# filter grid, around the zero (1.8 MHz) and the third pole (37 MHz)
FILTER_START     = 1e5
FILTER_STOP      = 1e9
FILTER_DECADE    = 20
FILTER_HOLD      = 1e3      # H, the inductor that sets the operating point
FILTER_FIT_LIMIT = 0.05     # largest relative misfit the three values may leave

# detector and divider decks
RESET_STOP       = 2.7e-9
RESET_MAX_STEP   = 1e-12
RESET_PERIOD     = 1e-9
DIVIDER_STOP     = 4.7e-9
DIVIDER_RATIO    = 20
DIVIDER_MAX_STEP = 2e-12     # resolves the 50 ps delay


class Cpu:
    """CPU seconds of this process and its finished children."""

    def __init__(self):
        self.start = self.now()

    @staticmethod
    def now():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def minutes(self):
        return (self.now() - self.start) / 60


# ------------------------------------------------------------------------------
# Plain decks
# ------------------------------------------------------------------------------

def run_deck(ctx, name, folder, settings, solver="sparse"):
    """Fill a plain deck through its settings include and run it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}_settings.inc").write_text("\n".join(settings) + "\n")
    title, _, body = (DECKS / f"{name}.sp").read_text().partition("\n")
    return spice.run(title + "\n" + ctx.preamble() + body, folder, name, solver=solver)


def bit_params(prefix, value, count=3):
    bits = code_bits(value, [f"{prefix}{index}" for index in range(count)])
    return ".param " + " ".join(f"{name}={level}" for name, level in bits.items())


# ------------------------------------------------------------------------------
# Filter impedance and its fit
# ------------------------------------------------------------------------------

def filter_model(frequency, r_zero, c_int, c_ripple):
    s = 2j * pi * np.asarray(frequency, dtype=float)
    c_total = c_int + c_ripple
    return (1 + s * r_zero * c_int) / (s * c_total * (1 + s * r_zero * c_int * c_ripple / c_total))


def read_impedance(path, l_hold=FILTER_HOLD):
    """Impedance at vctrl from the AC table, less the holding inductor."""
    table = measure.read_table(path, ["z_real", "z_imag"])
    if "frequency" not in table:
        raise MeasurementError(f"{path} does not start with a frequency column")
    frequency = measure._increasing("frequency", table["frequency"], minimum=10)
    if frequency[0] <= 0:
        raise MeasurementError(f"{path} has a frequency at or below zero")
    measured = table["z_real"] + 1j * table["z_imag"]
    if np.any(measured == 0):
        raise MeasurementError(f"{path} holds a zero impedance")
    admittance = 1 / measured - 1 / (2j * pi * frequency * l_hold)
    return frequency, 1 / admittance


def fit_filter(frequency, impedance):
    """r_zero, c_int and c_ripple that reproduce the impedance over the grid."""
    frequency = measure._increasing("frequency", frequency, minimum=10)
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != frequency.shape or not np.all(np.isfinite(impedance)):
        raise MeasurementError("impedance must be finite and match the frequency grid")
    if frequency[0] <= 0:
        raise MeasurementError("frequency must be positive")

    # first guesses from the two ends and the resistive part
    omega = 2 * pi * frequency
    c_total = -1 / (omega[0] * impedance[0].imag)
    c_ripple = -1 / (omega[-1] * impedance[-1].imag)
    if not 0 < c_ripple < c_total:
        raise MeasurementError("the impedance is not that of a series RC with a capacitor across")
    c_int = c_total - c_ripple
    r_zero = np.max(impedance.real) * (c_total / c_int) ** 2
    if r_zero <= 0:
        raise MeasurementError("the impedance has no resistive part")

    def residual(logs):
        ratio = np.log(filter_model(frequency, *np.exp(logs)) / impedance)
        return np.concatenate([ratio.real, ratio.imag])

    result = optimize.least_squares(residual, np.log([r_zero, c_int, c_ripple]),
                                    xtol=1e-12, ftol=1e-12, max_nfev=2000)
    if not result.success:
        raise MeasurementError(f"the filter fit did not converge: {result.message}")
    r_zero, c_int, c_ripple = np.exp(result.x)
    misfit = float(np.max(np.abs(filter_model(frequency, r_zero, c_int, c_ripple) / impedance - 1)))

    # The grid must reach past the zero and the third pole, or the fit
    # cannot tell the three values apart.
    f_zero = 1 / (2 * pi * r_zero * c_int)
    f_pole = f_zero * (c_int + c_ripple) / c_ripple
    if not (3 * frequency[0] < f_zero and f_pole < frequency[-1] / 3):
        raise MeasurementError(f"the grid {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not "
                               f"span the zero {f_zero:.3g} Hz and the pole {f_pole:.3g} Hz")
    if misfit > FILTER_FIT_LIMIT:
        raise MeasurementError(f"the fitted filter misses the impedance by {100 * misfit:.1f}%")
    return {"r_zero": float(r_zero), "c_int": float(c_int), "c_ripple": float(c_ripple),
            "f_zero": f_zero, "f_pole": f_pole, "misfit": misfit}


def filter_at(ctx, folder, vlock, band, code):
    log = run_deck(ctx, "lfilt_ac", folder, [
        f".param vlock={vlock:.6g} l_hold={FILTER_HOLD:g}",
        bit_params("b", band),
        bit_params("icp", code),
        f".csparam points_per_decade={FILTER_DECADE}",
        f".csparam fstart={FILTER_START:g}",
        f".csparam fstop={FILTER_STOP:g}",
        f".options {SHUNT}",
    ])
    held = spice.parse_figures(log, ["v(vctrl)"])["v(vctrl)"]
    if abs(held - vlock) > 1e-3:
        raise MeasurementError(f"the AC deck held vctrl at {held:.4f} V, not {vlock:.4f} V")
    return fit_filter(*read_impedance(Path(folder) / "filter_ac.txt"))


# ------------------------------------------------------------------------------
# Detector reset pulse
# ------------------------------------------------------------------------------

def pulse_widths(time, wave, level, start=0.0):
    """Widths of the high pulses that rise after start."""
    rises = measure.crossings(time, wave, level, "rise")
    falls = measure.crossings(time, wave, level, "fall")
    rises = rises[rises >= start]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise MeasurementError(f"the pulse that rises at {rise:.4g} s never falls")
        widths.append(later[0] - rise)
    return np.array(widths)


def reset_pulse(path, vdd, period, first_edge=0.5e-9):
    """Mean width of the up and dn pulses after the first clock edge."""
    table = measure.read_table(path, ["v(up)", "v(dn)"])
    time = table["time"]
    first = first_edge + period / 2
    widths = {}
    for name in ("v(up)", "v(dn)"):
        pulses = pulse_widths(time, table[name], vdd / 2, first)
        if pulses.size < 2:
            raise MeasurementError(f"{path}: {name} shows {pulses.size} pulses after the first edge")
        if np.any(pulses > period / 2):
            raise MeasurementError(f"{path}: {name} stays high for {pulses.max():.3g} s")
        widths[name] = float(np.mean(pulses))
    return {"up": widths["v(up)"], "dn": widths["v(dn)"],
            "mean": (widths["v(up)"] + widths["v(dn)"]) / 2}


def detector(ctx, folder, code):
    period = RESET_PERIOD
    run_deck(ctx, "pfd_reset", folder, [
        f".param vout={ctx.vdd / 2:.6g} period={period:.6g}",
        f".param tstop={RESET_STOP:.6g} tmax={RESET_MAX_STEP:.6g}",
        bit_params("icp", code),
        f".options method=trap {SHUNT}",
    ])
    path = Path(folder) / "pfd_reset.txt"
    table = measure.read_table(path, ["time", "v(vmid)"])
    vmid = float(np.mean(table["v(vmid)"][table["time"] >= RESET_STOP / 2]))
    return reset_pulse(path, ctx.vdd, period), vmid


# ------------------------------------------------------------------------------
# Divider delay
# ------------------------------------------------------------------------------

def trigger_delays(clock_edges, output_edges):
    """Delay of each output edge from the last clock edge before it."""
    clock = measure._increasing("clock edges", clock_edges)
    output = measure._increasing("output edges", output_edges)
    index = np.searchsorted(clock, output, side="left") - 1
    if np.any(index < 0):
        raise MeasurementError("an output edge comes before every clock edge")
    return output - clock[index]


def divider_delay(path, vdd, n_ratio):
    """Delay of the first fb edge from the clock edge that ends its count."""
    table = measure.read_table(path, ["v(rst)", "v(clk)", "v(fb)"])
    time = table["time"]
    release = measure.crossings(time, table["v(rst)"], vdd / 2, "fall")
    clock = measure.crossings(time, table["v(clk)"], vdd / 2, "rise")
    fb = measure.crossings(time, table["v(fb)"], vdd / 2, "rise")
    if release.size != 1:
        raise MeasurementError(f"{path}: rst falls {release.size} times, once expected")
    fb = fb[fb > release[0]]
    if fb.size == 0:
        raise MeasurementError(f"{path}: no fb edge after the release")
    counted = int(np.count_nonzero((clock > release[0]) & (clock < fb[0])))
    if counted != n_ratio:
        raise MeasurementError(f"{path}: the first fb edge follows {counted} clock edges, "
                               f"not {n_ratio}")
    return float(trigger_delays(clock, fb[:1])[0])


# The deck's clock source starts at vdd/2, where both clock inverters and the
# divider's clocked stages have their full gain. The operating point failed
# under every stepping method at tt and 0 C, and with mid-supply node sets at
# ss and 0 C, so it is taken with the clock held low, as between edges, and
# the transient then frees it long before the release.
DIVIDER_START = [".ic v(clk_mid)={vdd} v(clk)=0"]


def dividers(ctx, folder):
    run_deck(ctx, "divdelay", folder, [
        f".param fref={REFERENCE:.6g}",
        f".param tstop={DIVIDER_STOP:.6g} tmax={min(TRANSISTOR_MAX_STEP, DIVIDER_MAX_STEP):.6g}",
        f".options method=trap {SHUNT} {TRANSISTOR_OPTIONS}",
        *DIVIDER_START,
    ], TRANSISTOR_SOLVER)
    return divider_delay(Path(folder) / "divdelay.txt", ctx.vdd, DIVIDER_RATIO)


# ------------------------------------------------------------------------------
# Oscillator bands and lock points
# ------------------------------------------------------------------------------

def curve_points(ctx, pool, requests):
    """Frequencies of (band, vctrl, label) requests, two runs at a time."""
    futures = [pool.submit(tuning.tuning_curve, ctx, band, np.array([vctrl]), label)
               for band, vctrl, label in requests]
    return [float(future.result()[0][0]) for future in futures]


def lock_estimate(vmid, f_mid, target):
    return vmid + (target / f_mid - 1) / KVCO_PER_F_GUESS


def window_clip(vctrl, vdd):
    return float(min(max(vctrl, WINDOW_EDGE), vdd - WINDOW_EDGE))


class MissingBand(Exception):
    """The search reached a band whose vmid frequency is not measured yet."""

    def __init__(self, band):
        super().__init__(f"band {band} is not measured at vmid")
        self.band = band


def searched_band(mid, ratio, count=COUNT):
    """The logic's band search at window phase zero, over the bands in mid."""
    def count_band(band):
        if band not in mid:
            raise MissingBand(band)
        return fb_count(mid[band], ratio, REFERENCE, count)
    return search(count_band, target=count, count=count).band


def candidate_bands(mid, ratio, count=COUNT, slack=2.0):
    """The search's band and, where the counts nearly tie, the other band of
    its bracket, which a window opening at another phase can choose. mid
    needs only the bands that the search visits."""
    target = ratio * REFERENCE
    chosen = searched_band(mid, ratio, count)
    below = [band for band in mid if mid[band] < target]
    above = [band for band in mid if mid[band] >= target]
    candidates = [chosen]
    if below and above:
        lower, upper = max(below), min(above)
        distance_up = count * mid[upper] / target - count
        distance_down = count - count * mid[lower] / target
        if abs(distance_up - distance_down) < slack:
            candidates += [band for band in (lower, upper) if band != chosen]
    return candidates


def planned_points(ratios, candidates, mid, vmid, vdd):
    """One vctrl point for each ratio in each candidate band, beyond the lock
    estimate as seen from vmid, so that vmid and the point bracket the lock
    point. Kvco is then the slope of the segment that holds it."""
    points = {}
    for ratio in ratios:
        for band in candidates[ratio]:
            estimate = lock_estimate(vmid, mid[band], ratio * REFERENCE)
            side = 1.0 if estimate >= vmid else -1.0
            vctrl = window_clip(estimate + side * CURVE_SPREAD, vdd)
            known = points.setdefault(band, [vmid])
            if min(abs(vctrl - other) for other in known) >= 0.01:
                known.append(vctrl)
    return {band: sorted(values) for band, values in points.items()}


def lock_point(curve, target):
    """Lock vctrl and Kvco of a band curve at the target frequency."""
    vctrl, frequency = curve
    if not frequency[0] <= target <= frequency[-1]:
        return None
    return float(np.interp(target, frequency, vctrl)), measure.kvco(vctrl, frequency, target)


class Bands:
    """Measured points of the band curves, added to as the model needs them."""

    def __init__(self, ctx, pool, vmid):
        self.ctx, self.pool, self.vmid = ctx, pool, vmid
        self.points = {}
        self.runs = 0

    def measure(self, wanted):
        requests = []
        for band, values in wanted.items():
            known = self.points.setdefault(band, {})
            for vctrl in values:
                vctrl = round(float(vctrl), 6)
                if vctrl not in known:
                    self.runs += 1
                    requests.append((band, vctrl, f"curve{self.runs}"))
        for (band, vctrl, _), frequency in zip(requests, curve_points(self.ctx, self.pool, requests)):
            if not np.isfinite(frequency) or frequency <= 0:
                raise MeasurementError(f"band {band} at {vctrl:.3f} V reads {frequency} Hz")
            self.points[band][vctrl] = frequency

    def curve(self, band):
        vctrl = np.array(sorted(self.points[band]))
        frequency = np.array([self.points[band][value] for value in vctrl])
        if vctrl.size < 2 or not np.all(np.diff(frequency) > 0):
            raise MeasurementError(f"band {band} does not rise with vctrl: "
                                   + ", ".join(f"{volts:.3f} V {hertz / 1e9:.4f} GHz"
                                               for volts, hertz in zip(vctrl, frequency)))
        return vctrl, frequency

    def mid(self):
        return {band: self.points[band][round(self.vmid, 6)] for band in BANDS}

    def known_mid(self):
        key = round(self.vmid, 6)
        return {band: values[key] for band, values in self.points.items() if key in values}

    def search_curve(self, band):
        """A band's curve as the cold lock's search reads it, at vmid alone.
        A band measured at vmid only gets a line through that point."""
        mid = self.known_mid()
        if band not in mid:
            raise MissingBand(band)
        if len(self.points[band]) >= 2:
            return self.curve(band)
        vctrl = self.vmid + np.array([-CURVE_SPREAD, CURVE_SPREAD])
        return vctrl, mid[band] * (1 + KVCO_PER_F_GUESS * (vctrl - self.vmid))

    def search(self, ratios):
        """Candidate bands of each ratio, measuring at vmid only the bands
        that the searches visit, one round of runs for each search step."""
        while True:
            missing = set()
            for ratio in ratios:
                try:
                    searched_band(self.known_mid(), ratio)
                except MissingBand as gap:
                    missing.add(gap.band)
            if not missing:
                return {ratio: candidate_bands(self.known_mid(), ratio) for ratio in ratios}
            self.measure({band: [self.vmid] for band in sorted(missing)})

    def lock(self, band, target):
        """Lock point in a band, with one more point toward the target if the
        measured ones do not reach it."""
        vdd = self.ctx.vdd
        if len(self.points[band]) < 2:
            estimate = lock_estimate(self.vmid, self.known_mid()[band], target)
            side = 1.0 if estimate >= self.vmid else -1.0
            self.measure({band: [window_clip(estimate + side * CURVE_SPREAD, vdd)]})
        for _ in range(3):
            vctrl, frequency = self.curve(band)
            found = lock_point((vctrl, frequency), target)
            if found is not None:
                return found
            if target > frequency[-1]:
                reach = vctrl[-1] + (target / frequency[-1] - 1) / KVCO_PER_F_GUESS + CURVE_SPREAD
            else:
                reach = vctrl[0] - (1 - target / frequency[0]) / KVCO_PER_F_GUESS - CURVE_SPREAD
            further = window_clip(reach, vdd)
            if any(abs(further - value) < 1e-3 for value in vctrl):
                break
            self.measure({band: [further]})
        raise MeasurementError(f"band {band} does not reach {target / 1e9:.3f} GHz "
                               f"inside the control window")

    def model_curves(self):
        """A curve for every band. A band that is only counted runs at vmid
        under preset, so the model reads it there alone, and the nearest
        measured band's curve, scaled to its mid frequency, gives it the
        shape the model's curve type needs."""
        mid = self.mid()
        measured = [band for band in BANDS if len(self.points[band]) >= 2]
        curves = {}
        for band in BANDS:
            if band in measured:
                curves[band] = self.curve(band)
                continue
            nearest = min(measured, key=lambda other: (abs(other - band), other))
            vctrl, frequency = self.curve(nearest)
            curves[band] = (vctrl, frequency * mid[band] / mid[nearest])
        return curves, measured


# ------------------------------------------------------------------------------
# Bands the search can keep
# ------------------------------------------------------------------------------

class SearchCurves:
    """Band curves as the cold lock's search reads them, from measured points."""

    def __init__(self, bands):
        self.bands = bands

    def __getitem__(self, band):
        return self.bands.search_curve(band)


def search_settings(ctx, vmid, reset, divider):
    """The loop settings that the cold lock's search reads."""
    return {"f_ref": REFERENCE, "vdd": ctx.vdd, "vmid": vmid, "reset_width": reset["mean"],
            "divider_delay": divider}


def cold_searches(bands, ratios, settings, phases=PHASES):
    """Band that the cold lock's search keeps at each ratio and starting
    phase, measuring at vmid the bands it counts that are not measured yet,
    one round of runs for each search step."""
    while True:
        kept, missing = {}, set()
        for ratio in ratios:
            for phase in phases:
                try:
                    kept[ratio, phase] = cold_search(SearchCurves(bands), ratio, phase,
                                                     **settings).band
                except MissingBand as gap:
                    missing.add(gap.band)
        if not missing:
            return {ratio: {phase: kept[ratio, phase] for phase in phases} for ratio in ratios}
        bands.measure({band: [bands.vmid] for band in sorted(missing)})


def band_choices(candidates, cold, mid, count=COUNT):
    """Bands judged at each ratio, in order, each with its reasons: the
    count's band at window phase zero, both bands of a near tie, and each
    band that the cold lock's search keeps at some starting phase."""
    choices = {}
    for ratio, kept in candidates.items():
        target = ratio * REFERENCE
        reasons = {kept[0]: ["kept by the count at window phase zero"]}
        if len(kept) > 1:
            pair = sorted(kept)
            distances = " and ".join(f"{count * abs(mid[band] / target - 1):.2f}" for band in pair)
            for band in pair:
                reasons.setdefault(band, []).append(
                    f"near tie of bands {pair[0]} and {pair[1]}, {distances} counts from {count}")
        if ratio not in cold:
            raise MeasurementError(f"N {ratio}: no cold lock search")
        by_band = {}
        for phase, band in cold[ratio].items():
            by_band.setdefault(band, []).append(phase)
        for band, found in sorted(by_band.items()):
            phases = ", ".join(f"{phase:g}" for phase in found)
            reasons.setdefault(band, []).append(f"kept by the cold lock's search at phase {phases}")
        choices[ratio] = reasons
    return choices


def band_lines(choices):
    return [f"* N {ratio}: bands judged " + "; ".join(
                f"{band} ({', '.join(reasons)})" for band, reasons in kept.items())
            for ratio, kept in choices.items()]


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

def ratio_of(key):
    """Ratio of a row's key, a ratio or a (ratio, band) pair."""
    return key[0] if isinstance(key, tuple) else key


def row_label(key):
    return f"N {key[0]} band {key[1]}" if isinstance(key, tuple) else f"N {key}"


def loop_rows(locks, currents, fit, divider):
    """Bandwidth and margin of each lock point at one pump code, keyed as
    the locks are, by ratio or by (ratio, band)."""
    rows = {}
    for key, lock in locks.items():
        ip = (currents[key]["up_a"] + currents[key]["dn_a"]) / 2
        loop = Loop(ip=ip, kvco=lock["kvco"], r_zero=fit["r_zero"], c_int=fit["c_int"],
                    c_ripple=fit["c_ripple"], n_ratio=ratio_of(key), f_ref=REFERENCE)
        # The divider's delay adds to the detector's sampling delay.
        delay = sampling_delay(loop) + divider
        rows[key] = {"loop": loop, "bandwidth": bandwidth(loop),
                     "margin": phase_margin(loop, delay)}
    return rows


def row_figures(rows):
    return {"bw_min_mhz": min(row["bandwidth"] for row in rows.values()) / 1e6,
            "bw_max_mhz": max(row["bandwidth"] for row in rows.values()) / 1e6,
            "pm_min_deg": min(row["margin"] for row in rows.values())}


def nearest_code(code, codes):
    return min(codes, key=lambda other: (abs(other - code), other))


def code_rows(locks, currents, fits, divider, codes):
    """Loop rows of each code, with the filter fitted at that code or, for a
    code not fitted, at the nearest fitted one."""
    return {code: loop_rows(locks, currents[code], fits[nearest_code(code, list(fits))], divider)
            for code in codes}


def worst_figures(table, codes):
    """Bandwidth and margin figures, the worst over the codes given."""
    if not codes:
        raise MeasurementError("no pump code to judge the loop at")
    missing = [code for code in codes if code not in table]
    if missing:
        raise MeasurementError(f"no loop rows at pump codes {missing}")
    figures = [row_figures(table[code]) for code in codes]
    return {"bw_min_mhz": min(figure["bw_min_mhz"] for figure in figures),
            "bw_max_mhz": max(figure["bw_max_mhz"] for figure in figures),
            "pm_min_deg": min(figure["pm_min_deg"] for figure in figures)}


def pump_currents(ctx, folder, locks):
    """Nominal up and down currents at each lock point, one run a code."""
    by_code = {}
    for ratio, lock in locks.items():
        by_code.setdefault(lock["code"], []).append(ratio)
    currents = {}
    for code, ratios in sorted(by_code.items()):
        points = [locks[ratio]["vctrl"] for ratio in ratios]
        rows = pump.measure(ctx.preamble(), Path(folder) / f"code{code}", points, code, [0],
                            sigma_one_fin=0.0)
        for ratio, row in zip(ratios, rows):
            currents[ratio] = row
    return currents


def code_names(codes):
    codes = list(codes)
    return ("code " if len(codes) == 1 else "codes ") + ", ".join(map(str, codes))


def code_currents(ctx, folder, locks, code):
    """Nominal up and down currents at every lock point at one code, keyed
    as the locks are."""
    keys = sorted(locks)
    rows = pump.measure(ctx.preamble(), Path(folder) / f"code{code}",
                        [locks[key]["vctrl"] for key in keys], code, [0], sigma_one_fin=0.0)
    return dict(zip(keys, rows))


def code_lines(table, currents, accepted, ratios=SHOWN_RATIOS):
    lines = []
    for code in sorted(table):
        keys = [key for key in sorted(table[code]) if ratio_of(key) in ratios]
        ip = {key: (currents[code][key]["up_a"] + currents[code][key]["dn_a"]) / 2 for key in keys}
        parts = [f"{row_label(key)} ip {ip[key] * 1e6:.2f} uA "
                 f"bandwidth {table[code][key]['bandwidth'] / 1e6:.3f} MHz "
                 f"margin {table[code][key]['margin']:.2f} deg" for key in keys]
        state = "accepted" if code in accepted else "not accepted"
        lines.append(f"* code {code} ({(code + 1) * 5} uA nominal, {state}): " + ", ".join(parts))
    return lines


# ------------------------------------------------------------------------------
# Block fits for the loop rows
# ------------------------------------------------------------------------------

class Parts:
    """Run seconds of each part of a bench, for the profile it prints."""

    def __init__(self):
        self.seconds = {}
        self.guard = threading.Lock()

    def run(self, name, function, *args):
        start = time.perf_counter()
        try:
            return function(*args)
        finally:
            with self.guard:
                self.seconds[name] = self.seconds.get(name, 0.0) + time.perf_counter() - start

    def submit(self, pool, name, function, *args):
        return pool.submit(self.run, name, function, *args)

    def line(self):
        return "* run seconds by part: " + ", ".join(
            f"{name} {seconds:.0f}" for name, seconds in sorted(self.seconds.items(),
                                                                  key=lambda item: -item[1]))


def lock_points(ctx, pool, parts, ratios, every_band):
    """Detector, divider delay, the bands that the search can keep at each
    ratio and the lock points in each. With every_band each band is
    measured at vmid, as the cold lock needs, and otherwise only those that
    the searches visit. Returns choices, each ratio's judged bands with
    their reasons, judged, the lock points by (ratio, band), locks, the
    lock point by ratio in the band kept at window phase zero, and cold,
    the band the cold lock's search keeps by ratio and starting phase."""
    detector_job = parts.submit(pool, "detector", detector, ctx, ctx.workdir / "pfd_reset",
                                PUMP_CODES[0])
    divider_job = parts.submit(pool, "divider", dividers, ctx, ctx.workdir / "divdelay")
    # The detector drives only the pump's switch gates, which no code
    # changes, so the first code of the table serves as its load.
    reset, vmid = detector_job.result()
    bands = Bands(ctx, pool, vmid)
    start = time.perf_counter()
    if every_band:
        bands.measure({band: [vmid] for band in BANDS})
    candidates = bands.search(ratios)
    divider = divider_job.result()
    cold = cold_searches(bands, ratios, search_settings(ctx, vmid, reset, divider))
    mid = bands.known_mid()
    choices = band_choices(candidates, cold, mid)
    bands.measure(planned_points(ratios, choices, mid, vmid, ctx.vdd))
    # Every lock is read again from the final curves, so that a point
    # added for one lock serves each lock of its band.
    for ratio in ratios:
        for band in choices[ratio]:
            bands.lock(band, ratio * REFERENCE)
    judged = {}
    for ratio in ratios:
        for band in choices[ratio]:
            vctrl, kvco = bands.lock(band, ratio * REFERENCE)
            judged[ratio, band] = {"ratio": ratio, "band": band, "vctrl": vctrl, "kvco": kvco}
    locks = {ratio: judged[ratio, candidates[ratio][0]] for ratio in ratios}
    parts.seconds["curves"] = time.perf_counter() - start
    print(f"* reset pulse up {reset['up'] * 1e12:.2f} ps, dn {reset['dn'] * 1e12:.2f} ps, "
          f"vmid {vmid:.4f} V, divider delay {divider * 1e12:.2f} ps")
    print("* band frequencies at vmid: "
          + " ".join(f"{band}: {frequency / 1e9:.3f}" for band, frequency in sorted(mid.items()))
          + " GHz")
    for line in band_lines(choices):
        print(line)
    return {"reset": reset, "vmid": vmid, "divider": divider, "bands": bands, "locks": locks,
            "judged": judged, "choices": choices, "cold": cold}


def loop_jobs(ctx, pool, parts, blocks, codes, fit_codes):
    """Pump currents at every judged lock point for each code, and the
    filter's AC fit at the jitter ratio's lock point for each fit code,
    started on the pool. Over 0.25 to 0.45 V at tt the fitted r_zero moved
    by 1.5% and the capacitors by under 0.1%, so one lock point serves every
    ratio and band. The AC deck holds the pump idle, and fits at codes 1, 2
    and 3 agreed to five digits at ss and 0 C, so the benches fit at the
    first accepted code."""
    top = blocks["locks"][JITTER_RATIO]
    return {
        "currents": {code: parts.submit(pool, "pump", code_currents, ctx, ctx.workdir / "pump",
                                        blocks["judged"], code) for code in codes},
        "fits": {code: parts.submit(pool, "filter", filter_at, ctx,
                                    ctx.workdir / f"lfilt_ac_code{code}", top["vctrl"],
                                    top["band"], code) for code in fit_codes},
    }


def loop_results(jobs):
    return ({code: job.result() for code, job in jobs["currents"].items()},
            {code: job.result() for code, job in jobs["fits"].items()})


def judged_rows(blocks, ratios=RATIOS):
    """Lock points of the row ratios in every band judged there."""
    return {(ratio, band): blocks["judged"][ratio, band]
            for ratio in ratios for band in blocks["choices"][ratio]}


def loop_report(blocks, currents, fits, codes, accepted):
    """Printed lines and figures of the loop rows over the accepted codes
    and every band judged at each row ratio."""
    locks, divider = blocks["locks"], blocks["divider"]
    judged = judged_rows(blocks)
    table = code_rows(judged, currents, fits, divider, codes)
    for code, fit in sorted(fits.items()):
        print(f"* filter fit at code {code}, N {JITTER_RATIO}, vctrl {locks[JITTER_RATIO]['vctrl']:.4f} V: "
              f"r_zero {fit['r_zero'] / 1e3:.3f} kOhm, c_int {fit['c_int'] * 1e12:.3f} pF, "
              f"c_ripple {fit['c_ripple'] * 1e12:.4f} pF, zero {fit['f_zero'] / 1e6:.3f} MHz, "
              f"third pole {fit['f_pole'] / 1e6:.2f} MHz")
    for key, lock in judged.items():
        print(f"* {row_label(key)}: vctrl {lock['vctrl']:.4f} V, "
              f"kvco {lock['kvco'] / 1e9:.3f} GHz/V, "
              + ", ".join(f"code {code} bandwidth {table[code][key]['bandwidth'] / 1e6:.3f} MHz "
                          f"margin {table[code][key]['margin']:.2f} deg" for code in accepted))
    for line in worst_band_lines(table, accepted):
        print(line)
    shown = [code for code in codes if code not in fits]
    if shown:
        print(f"* {code_names(shown)} {'uses' if len(shown) == 1 else 'use'} the filter "
              f"fitted at {code_names(sorted(fits))}")
    for line in code_lines(table, currents, accepted):
        print(line)
    figures = worst_figures(table, accepted)
    figures["kvco_per_f"] = locks[JITTER_RATIO]["kvco"] / (JITTER_RATIO * REFERENCE)
    return table, figures


def worst_band_lines(table, accepted):
    """The band that sets each figure, at each ratio judged in more than one."""
    lines = []
    ratios = sorted({ratio_of(key) for code in accepted for key in table[code]})
    for ratio in ratios:
        rows = [(code, key, table[code][key]) for code in accepted for key in table[code]
                if isinstance(key, tuple) and key[0] == ratio]
        if len({key for _, key, _ in rows}) < 2:
            continue
        low = min(rows, key=lambda row: row[2]["bandwidth"])
        high = max(rows, key=lambda row: row[2]["bandwidth"])
        margin = min(rows, key=lambda row: row[2]["margin"])
        lines.append(f"* N {ratio}, worst over its bands: least bandwidth "
                     f"{low[2]['bandwidth'] / 1e6:.3f} MHz in band {low[1][1]}, greatest "
                     f"{high[2]['bandwidth'] / 1e6:.3f} MHz in band {high[1][1]}, least margin "
                     f"{margin[2]['margin']:.2f} deg in band {margin[1][1]}")
    return lines
