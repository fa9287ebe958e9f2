# ------------------------------------------------------------------------------
# divider.py   divider count, standby hold and ring start
# ------------------------------------------------------------------------------

import re
import resource
from pathlib import Path

from benches import measure, spice
from benches.settings import SHUNT, TRANSISTOR_MAX_STEP, TRANSISTOR_OPTIONS, TRANSISTOR_SOLVER
from benches.spice import SimulationError
from benches.steps import tuning
from benches.stimulus import code_bits

DECK       = spice.DECKS / "divchain.sp"
HOLD_DECK  = spice.DECKS / "divider_hold.sp"
RING_DECK  = spice.DECKS / "ring_start.sp"

# chains of the hold deck: clock level when stopped, ratio m
HOLD_CHAINS = {"high10": ("high", 10), "high5": ("high", 5), "low10": ("low", 10), "low5": ("low", 5)}
HOLD_TIME   = 10e-6

# Level in reset of every node of div2 and divm that drives a gate, 1 for
# vdd. The state is 1, the counter's clock is held high, fb is low.
RESET_LEVELS = {
    "div2": {"sa": 0, "sb": 1, "state": 0, "q": 1},
    "divm": {"clkn": 0, "clki": 1, "rstb": 0, "ld": 1,
             "a0": 0, "b0": 1, "qb0": 0, "c0": 1,
             "a1": 0, "b1": 0, "qb1": 1, "c1": 0,
             "a2": 0, "b2": 0, "qb2": 1, "c2": 0,
             "a3": 0, "b3": 0, "qb3": 1, "c3": 0,
             "a4": 0, "b4": 1, "fb1": 0,
             "a5": 0, "b5": 0, "fbb": 1, "fb": 0},
}
# outputs read as nets of the deck
OUTPUT_NETS = {"div2": {"q": "half_{chain}"}, "divm": {"fb": "fb_{chain}"}}
SUPPLIES    = {"vdd", "vss", "0"}

# ring start
REFERENCE   = tuning.REFERENCE
RATIOS      = (10, 20)
RELEASE     = 0.3e-9
TAIL        = 1.5e-9


# ------------------------------------------------------------------------------
# Divider nodes
# ------------------------------------------------------------------------------

def subckt_nodes(cells, name):
    """Internal nodes of a subcircuit, and those of them that drive a gate."""
    found = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", cells,
                      flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise SimulationError(f"subcircuit {name} not found in the cells")
    ports = set(found.group(1).lower().split())
    nodes, gates = [], set()
    for line in found.group(2).splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].lower()
        if kind == "n":
            terminals = fields[1:5]
            gates.add(terminals[1].lower())
        elif kind in "cr":
            terminals = fields[1:3]
        else:
            raise SimulationError(f"{name}: element {fields[0]} is not read by the hold bench")
        for node in (terminal.lower() for terminal in terminals):
            if node not in ports and node not in SUPPLIES and node not in nodes:
                nodes.append(node)
    held = [node for node in nodes if node in gates]
    return nodes, held


def hold_nodes(cells):
    """(block, node, probe, level) for every node read by the hold deck; level
    is None for a stack node, which drives no gate."""
    entries = []
    for block, instance in (("div2", "xdiv2"), ("divm", "xdivm")):
        nodes, held = subckt_nodes(cells, block)
        levels = RESET_LEVELS[block]
        missing = [node for node in held if node not in levels]
        if missing:
            raise SimulationError(f"{block}: no reset level for held node {', '.join(missing)}")
        for chain in HOLD_CHAINS:
            for node in nodes:
                entries.append((chain, block, node, f"v({instance}_{chain}.{node})",
                                levels.get(node) if node in held else None))
            for node, net in OUTPUT_NETS[block].items():
                entries.append((chain, block, node, f"v({net.format(chain=chain)})", levels[node]))
    return entries


def probe_name(chain, block, node):
    return f"hold_{chain}_{block}_{node}"


def hold_lines(entries):
    return "\n".join(f".meas tran {probe_name(chain, block, node)} find {probe} at={{hold_end - 1n}}"
                     for chain, block, node, probe, _ in entries) + "\n"


def hold_figures(log, entries, vdd):
    """Worst distance of a held node from its reset rail in mV, and the stack
    nodes' worst distance from the nearer rail, with the nodes that set them."""
    values = spice.parse_figures(log, [probe_name(chain, block, node) for chain, block, node, _, _ in entries])
    held, stack = [], []
    for chain, block, node, _, level in entries:
        value = values[probe_name(chain, block, node)]
        label = f"{chain} {block}.{node}"
        if level is None:
            stack.append((1e3 * min(abs(value), abs(vdd - value)), label, value))
        else:
            held.append((1e3 * abs(value - level * vdd), label, value))
    if not held:
        raise SimulationError("the hold deck read no held node")
    return max(held), (max(stack) if stack else None), sorted(held, reverse=True)


def hold_run(ctx):
    entries = hold_nodes(ctx.cells)
    folder = Path(ctx.workdir) / "divider_hold"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "divider_hold.inc").write_text(hold_lines(entries))
    title, _, body = HOLD_DECK.read_text().partition("\n")
    log = spice.run(title + "\n" + ctx.preamble() + body, folder, HOLD_DECK.stem)
    return hold_figures(log, entries, ctx.vdd)


def count_run(ctx):
    title, _, body = DECK.read_text().partition("\n")
    log = spice.run(title + "\n" + ctx.preamble() + body, Path(ctx.workdir) / "divchain", DECK.stem)
    return spice.parse_figures(log, ["ratio_mean"])


def divider_bench(ctx, args):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures, (worst, stack, held) = spice.side_by_side([lambda: count_run(ctx), lambda: hold_run(ctx)])
    print(f"* divchain deck, div2 and divm at m = 10 on a 5.05 GHz clock, mean ratio over "
          f"20 fb periods, schematic, {ctx.corner}, {ctx.temp:g} C, wire load "
          f"{ctx.wire_cap * 1e15:.3g} fF")
    print(f"* divider_hold deck, 10 us in reset with the clock stopped high and low, m = 10 and 5: "
          f"worst held node {worst[1]} at {worst[2]:.4f} V, {worst[0]:.1f} mV from its rail")
    for distance, label, value in held[:3]:
        print(f"*   {label:<24} {value:.4f} V   {distance:.1f} mV")
    if stack:
        print(f"* stack nodes, which drive no gate, end at most {stack[0]:.0f} mV from a rail ({stack[1]})")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return {"ratio_mean": figures["ratio_mean"], "hold_node_mv": worst[0], "cpu_minutes": cpu / 60}


# ------------------------------------------------------------------------------
# Ring start
# ------------------------------------------------------------------------------

def band_middles(ctx):
    """Mid-window frequency of each band from the fastest down, to the first
    below the lowest target, as the osc bench reads a curve point."""
    middles, cpu = {}, 0.0
    for band in sorted(tuning.BANDS, reverse=True):
        expected = middles[band + 1] / tuning.BAND_SPACING_MAX if band + 1 in middles else None
        folder = Path(ctx.workdir) / "bands" / f"band{band}"
        frequency, _, seconds = tuning.curve_point(ctx, folder, band, ctx.vdd / 2, expected)
        middles[band], cpu = frequency, cpu + seconds
        if frequency < min(RATIOS) * REFERENCE:
            break
    return middles, cpu


def serving_band(middles, ratio):
    target = ratio * REFERENCE
    return min(middles, key=lambda band: (abs(middles[band] - target), band))


def start_figures(time, en, clock, fb, vdd, ratio):
    """Release, first counted edge and first fb edge, in seconds."""
    release = measure.crossings(time, en, vdd / 2, "rise")
    if release.size != 1:
        raise measure.MeasurementError(f"{release.size} enable edges, one needed")
    release = release[0]
    clock_rises = measure.crossings(time, clock, vdd / 2, "rise")
    clock_rises = clock_rises[clock_rises > release]
    fb_rises = measure.crossings(time, fb, vdd / 2, "rise")
    fb_rises = fb_rises[fb_rises > release]
    if fb_rises.size < 2:
        raise measure.MeasurementError(f"{fb_rises.size} fb edges after release, two needed")
    counted = clock_rises[(clock_rises > fb_rises[0]) & (clock_rises <= fb_rises[1])]
    if counted.size != ratio:
        raise measure.MeasurementError(f"{counted.size} clock edges between the first two fb edges, {ratio} expected")
    if clock_rises.size < ratio or clock_rises[ratio - 1] >= fb_rises[0] or \
            (clock_rises.size > ratio and clock_rises[ratio] < fb_rises[0]):
        raise measure.MeasurementError(f"the first fb edge does not follow clock edge {ratio}")
    periods = fb_rises[1] - fb_rises[0]
    return {
        "delay_ps": 1e12 * (fb_rises[0] - release - periods),
        "ring_ps": 1e12 * (clock_rises[0] - release - periods / ratio),
        "divider_ps": 1e12 * (fb_rises[0] - clock_rises[ratio - 1]),
        "period_ps": 1e12 * periods / ratio,
    }


def ring_start_run(ctx, band, ratio, frequency):
    folder = Path(ctx.workdir) / f"ring_start_n{ratio}"
    folder.mkdir(parents=True, exist_ok=True)
    bits = {**code_bits(band, ["b0", "b1", "b2"]), **code_bits(ratio // 2, ["m0", "m1", "m2", "m3"])}
    stop = RELEASE + 2.2 * ratio / frequency + TAIL
    (folder / "ring_start.inc").write_text("\n".join([
        ".param " + " ".join(f"{name}={value}" for name, value in bits.items()),
        f".param vtune={ctx.vdd / 2:.6g} release={RELEASE:.6g}",
        f".param tstop={stop:.6g} tmax={TRANSISTOR_MAX_STEP:.6g}",
        f".options method=trap {SHUNT} {TRANSISTOR_OPTIONS}",
    ]) + "\n")
    title, _, body = RING_DECK.read_text().partition("\n")
    spice.run(title + "\n" + ctx.preamble() + body, folder, RING_DECK.stem, solver=TRANSISTOR_SOLVER)
    names = ["v(en)", "v(clk_div)", "v(fb)"]
    table = measure.read_table(folder / "ring_start.txt", names)
    return start_figures(table["time"], *(table[name] for name in names), ctx.vdd, ratio)


def ring_start(ctx):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    middles, _ = band_middles(ctx)
    bands = {ratio: serving_band(middles, ratio) for ratio in RATIOS}
    results = spice.side_by_side([
        (lambda ratio=ratio: ring_start_run(ctx, bands[ratio], ratio, middles[bands[ratio]]))
        for ratio in RATIOS])
    figures = {}
    for ratio, result in zip(RATIOS, results):
        print(f"* N {ratio}: band {bands[ratio]} at {ctx.vdd / 2:.4f} V, ring period "
              f"{result['period_ps']:.2f} ps, first fb edge less N periods {result['delay_ps']:+.1f} ps "
              f"(ring {result['ring_ps']:+.1f}, divider {result['divider_ps']:.1f})")
        figures[f"delay_n{ratio}_ps"] = result["delay_ps"]
        figures[f"ring_n{ratio}_ps"] = result["ring_ps"]
    figures["delay_spread_ps"] = figures[f"delay_n{RATIOS[1]}_ps"] - figures[f"delay_n{RATIOS[0]}_ps"]
    print(f"* ring_start deck, schematic, {ctx.corner}, {ctx.temp:g} C, wire load "
          f"{ctx.wire_cap * 1e15:.3g} fF, maximum step {TRANSISTOR_MAX_STEP * 1e12:g} ps")
    figures["cpu_minutes"] = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before) / 60
    return figures


def ring_start_bench(ctx, args):
    return ring_start(ctx)
