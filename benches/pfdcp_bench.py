# ------------------------------------------------------------------------------
# pfdcp_bench.py   static phase error of detector and pump at lock
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

from benches import measure, mismatch, spice
from benches.spice import DECKS, SimulationError
from benches.steps import pump
from benches.steps.pll_runs import (LOCK_PUMP_CODE, PUMP_SEEDS, RETRY_OPTIONS, CpuClock, Curves,
                                    local_lock)
from benches.steps.tuning import LOCK_RATIO, REFERENCE, WINDOW_EDGE
from model import search as band_search

DECK        = DECKS / "pfdcp.sp"
CHARGES     = "charges.txt"
PERIOD      = 1 / REFERENCE
FIRST_EDGE  = 3e-9          # the deck's first aligned ref and fb edge
CYCLES      = 5             # the row reads the last, the one before checks it
# The deck's three pumps take the three worst pump seeds, since the worst
# seed by current mismatch swaps with a near tie as the lock point moves.
SIDES       = ("l", "m", "h")
HOLDS       = {"l": "hold_low", "m": "hold_mid", "h": "hold_high"}
# The deck's own step, 0.5 ps, and largest step, 1 ps.
TRAN_LINE   = "tran 0.5p {stop:.6g} 0 1p"
WINDOW_LEAD = 0.2e-9        # a cycle's charge from 0.2 ns before its edges
WINDOW      = 1.0e-9
# A charge that still moves by more than the settling row's 1 ps a cycle is
# not static, and the bench stops instead of printing it.
SETTLED_PS  = 1.0


# ------------------------------------------------------------------------------
# Lock point at N = 20
# ------------------------------------------------------------------------------

def lock_point(ctx, curves, ratio=LOCK_RATIO):
    """Band as the search keeps it, and vctrl from two points around an estimate."""
    vmid = ctx.vdd / 2
    target = ratio * REFERENCE

    def mid(band, expected=None):
        return curves(band, vmid, expected)

    band = band_search.search(lambda code: band_search.fb_count(mid(code, target), ratio)).band
    edge = WINDOW_EDGE if target < mid(band) else ctx.vdd - WINDOW_EDGE
    f_edge = curves(band, edge, min(target, mid(band)) / 2)
    if not min(f_edge, mid(band)) <= target <= max(f_edge, mid(band)):
        raise SimulationError(f"band {band} does not reach {target / 1e9:.2f} GHz inside the window")
    estimate = edge + (target - f_edge) * (vmid - edge) / (mid(band) - f_edge)
    vctrl, slope = local_lock(curves, band, ratio, estimate)
    return band, vctrl, slope


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def cycle_window(cycle):
    start = FIRST_EDGE - WINDOW_LEAD + (cycle - 1) * PERIOD
    return start, start + WINDOW


def substitute(text, pattern, replacement):
    text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise SimulationError(f"{DECK.name} matches '{pattern}' {count} times, once expected")
    return text


def deck_text(ctx, vctrl, seeds, cycles=CYCLES):
    """The detector and pump deck with each pump at vctrl and a seed of its own,
    run only to the cycles read."""
    if len(seeds) != len(SIDES):
        raise SimulationError(f"{len(seeds)} seeds for the deck's {len(SIDES)} pumps")
    title, _, body = DECK.read_text().partition("\n")
    circuit, found, _ = body.partition("\n.control")
    if not found:
        raise SimulationError(f"{DECK.name} has no .control section")
    blocks = []
    for side, seed in zip(SIDES, seeds):
        name, block = pump.variant(ctx.cells, seed, mismatch.SIGMA_ONE_FIN)
        blocks.append(block)
        circuit = substitute(circuit, rf"^\.param\s+{HOLDS[side]}\s*=.*$",
                             f".param {HOLDS[side]} = {vctrl:.6g}")
        circuit = substitute(circuit, rf"^(Xcp_{side}\s.*\s){pump.SUBCKT}\s*$", rf"\g<1>{name}")

    stop = cycle_window(cycles)[1] + 0.1e-9
    lines = [".control", TRAN_LINE.format(stop=stop)]
    for side in SIDES:
        for cycle in range(1, cycles + 1):
            start, end = cycle_window(cycle)
            lines.append(f"meas tran charge_{side}_c{cycle} integ i(Vout_{side}) "
                         f"from={start:.6g} to={end:.6g}")
    last = cycle_window(cycles)[0]
    lines += [f"meas tran pulse_s trig v(up_m) val={ctx.vdd / 2:.6g} rise=1 td={last:.6g} "
              f"targ v(up_m) val={ctx.vdd / 2:.6g} fall=1 td={last:.6g}",
              "rusage", "quit", ".endc", ".end"]
    cells = ctx.cells + "\n* pumps with drawn offsets\n" + "\n\n".join(blocks) + "\n"
    return title + "\n" + ctx.preamble(cells) + circuit + "\n" + "\n".join(lines) + "\n"


def write_charges(path, log, seeds, up, cycles=CYCLES):
    """The run's charges as the table that the measurement reads, a row a seed."""
    names = [f"charge_{side}_c{cycle}" for side in SIDES for cycle in range(1, cycles + 1)]
    figures = spice.parse_figures(log, names)
    lines = ["# pfdcp charges   net pump charge a cycle in fC, positive for up",
             "seed  up_ua  " + "  ".join(f"cycle{cycle}_fc" for cycle in range(1, cycles + 1))]
    for side, seed in zip(SIDES, seeds):
        values = [figures[f"charge_{side}_c{cycle}"] * 1e15 for cycle in range(1, cycles + 1)]
        lines.append(f"{seed:<5d} {up[seed] * 1e6:.6g}  " + "  ".join(f"{value:.6g}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def read_charges(path):
    """Up current in A and charges in C of consecutive cycles, by seed."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path} does not exist")
    header, rows = None, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if header is None:
            cycles = [f"cycle{cycle}_fc" for cycle in range(1, len(fields) - 1)]
            if fields[:2] != ["seed", "up_ua"] or fields[2:] != cycles or len(cycles) < 2:
                raise measure.MeasurementError(f"{path} line {number} is no header: '{text}'")
            header = fields
            continue
        try:
            if len(fields) != len(header):
                raise ValueError
            seed, up = int(fields[0]), float(fields[1]) * 1e-6
            charges = [float(field) * 1e-15 for field in fields[2:]]
        except ValueError:
            raise measure.MeasurementError(f"{path} line {number} does not read: '{text}'") from None
        if seed in rows:
            raise measure.MeasurementError(f"{path} line {number} repeats seed {seed}")
        if not (math.isfinite(up) and up > 0 and all(map(math.isfinite, charges))):
            raise measure.MeasurementError(f"{path} line {number} holds a value that is not "
                                           f"finite or an up current that is not positive")
        rows[seed] = (up, charges)
    if not rows:
        raise measure.MeasurementError(f"{path} holds no seed")
    return rows


def static_phase(up, charges):
    """Phase error of the last cycle's net charge at the up current, and its change, in s.
    Net up charge reads as fb ahead, a negative error, as the deck writes it."""
    phase = -charges[-1] / up
    change = (charges[-2] - charges[-1]) / up
    if abs(change) > SETTLED_PS * 1e-12:
        raise measure.MeasurementError(
            f"the net charge moved by {change * 1e12:+.2f} ps in its last cycle, "
            f"more than the {SETTLED_PS:g} ps of a settled charge")
    return phase, change


def worst_phase(rows):
    """Seed, phase error and change of the seed farthest from zero, the first of equals."""
    phases = {seed: static_phase(*rows[seed]) for seed in rows}
    seed = min(phases, key=lambda key: (-abs(phases[key][0]), key))
    return seed, *phases[seed]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def pfdcp_bench(ctx, args):
    clock = CpuClock()
    workdir = ctx.workdir

    # N = 20 lock point from the transistor ring
    curves = Curves(ctx, ctx.cells, workdir / "curves")
    band, vctrl, slope = lock_point(ctx, curves)
    print(f"* N {LOCK_RATIO}: band {band}, lock at {vctrl:.4f} V, {slope / 1e9:.3f} GHz/V")
    curve_minutes = clock.minutes()

    # Worst pump seeds at the lock point. The seeds' deck with a 100 ns
    # supply ramp stopped on a timestep too small at nbias at ss, 0 C and
    # 0.665 V, so it runs with the loop bench's tighter current and charge
    # tolerances from the start rather than again after a stop.
    preamble = ctx.preamble(extra=f".options {RETRY_OPTIONS}")
    records = {row["seed"]: row for row in
               pump.measure(preamble, workdir / "pump", [vctrl], LOCK_PUMP_CODE, list(PUMP_SEEDS))}
    ranked = sorted(records, key=lambda seed: (-abs(records[seed]["mismatch"]), seed))
    seeds = ranked[:len(SIDES)]
    for seed in seeds:
        row = records[seed]
        print(f"* pump seed {seed}: up {row['up_a'] * 1e6:.3f} uA, down {row['dn_a'] * 1e6:.3f} uA, "
              f"mismatch {100 * row['mismatch']:+.2f} % at code {LOCK_PUMP_CODE}")
    pump_minutes = clock.minutes() - curve_minutes

    # detector and pumps at the lock point, one seed each
    folder = workdir / "pfdcp"
    log = spice.run(deck_text(ctx, vctrl, seeds), folder, "pfdcp")
    write_charges(folder / CHARGES, log, seeds, {seed: records[seed]["up_a"] for seed in seeds})
    rows = read_charges(folder / CHARGES)
    for seed, (up, charges) in rows.items():
        print(f"* seed {seed}: " + " ".join(f"{charge * 1e15:+.4f}" for charge in charges)
              + f" fC a cycle, {-charges[-1] / up * 1e12:+.2f} ps at {up * 1e6:.3f} uA")
    seed, phase, change = worst_phase(rows)
    pulse = spice.parse_figures(log, ["pulse_s"])["pulse_s"]
    deck_minutes = clock.minutes() - curve_minutes - pump_minutes

    print(f"* phase_error_ps: net charge of cycle {len(rows[seed][1])} over the seed's up current, "
          f"the worst of the {len(SIDES)} worst pump seeds of {PUMP_SEEDS.start} to "
          f"{PUMP_SEEDS.stop - 1}, each pump held at the lock point through 100 ohms, {ctx.corner}, "
          f"{ctx.temp:g} C, {ctx.vdd:g} V, wire load {ctx.wire_cap * 1e15:.3g} fF, schematic")
    print(f"* cpu minutes: curves {curve_minutes:.2f}, pump seeds {pump_minutes:.2f}, "
          f"detector and pumps {deck_minutes:.2f}")
    return {
        "phase_error_ps": phase * 1e12,
        "phase_change_ps": change * 1e12,
        "charge_fc": rows[seed][1][-1] * 1e15,
        "up_ua": records[seed]["up_a"] * 1e6,
        "dn_ua": records[seed]["dn_a"] * 1e6,
        "pump_seed": seed,
        "pump_mismatch_pct": 100 * records[seed]["mismatch"],
        "worst_mismatch_pct": 100 * records[ranked[0]]["mismatch"],
        "vctrl_lock_v": vctrl,
        "band": band,
        "pulse_ps": pulse * 1e12,
        "cpu_minutes": clock.minutes(),
    }
