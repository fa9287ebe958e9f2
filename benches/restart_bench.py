# ------------------------------------------------------------------------------
# restart_bench.py   restart block delays, detector release and sampler
# ------------------------------------------------------------------------------

import re
import resource
from pathlib import Path

import numpy as np

from benches import measure, spice
from benches.measure import MeasurementError
from benches.settings import TRANSISTOR_MAX_STEP, TRANSISTOR_SOLVER
from benches.spice import DECKS
from benches.steps.pll_runs import parameter_lines, run_lines
from benches.steps.tuning import REFERENCE
from benches.stimulus import clock_edges, driven, step_edges

DECK   = DECKS / "restart_block.sp"
PERIOD = 1 / REFERENCE

# Two releases, at the line's shortest and longest lag of refd behind ref.
# The logic's outputs change half a period before the edge that retimes them.
FIRST_RISE     = 0.5e-9
SHORTEST_LAG   = 50e-12
LONGEST_LAG    = 680e-12
RELEASE_EDGES  = (2, 4)
STANDBY_EDGE   = 3
REFERENCE_EDGES = 6

# Sampler offsets of fb against refd, one refd edge each, alternating in
# sign so that every reading flips the sampler's output. The sweep runs refd
# at 1 GHz to save time. The sampler's nodes settle within tens of
# picoseconds, so a low time of 0.5 ns before each refd edge reads as the
# 2 ns of the reference.
OFFSETS        = (-20e-12, 20e-12, -10e-12, 10e-12, -5e-12, 5e-12, -2e-12, 2e-12)
# refd carries the release flop's clock and the sampler's inverter beside the
# detector, and its kit driver lags fb's by this much at tt, 100 C.
DRIVER_SKEW    = 1.2e-12
SWEEP_START    = FIRST_RISE + (REFERENCE_EDGES - 0.5) * PERIOD + LONGEST_LAG
SWEEP_PERIOD   = 1e-9
FB_WIDTH       = 0.4e-9
READ_AFTER     = 0.45e-9    # early read this long after the fb edge
RAIL_SHARE     = 0.2        # a reading within this share of vdd from a rail
STOP           = SWEEP_START + (len(OFFSETS) + 0.5) * SWEEP_PERIOD
MAX_STEP       = TRANSISTOR_MAX_STEP

TRACES = ["v(ref)", "v(refd)", "v(fb)", "v(osc_en)", "v(div_rst)", "v(pfd_rst)", "v(early)"]

# Blocks whose gates load the block's outputs, and the port on each.
GATE_LOADS = (("vco", "en", "osc_en"), ("div2", "rst", "div_rst"), ("divm", "rst", "div_rst"))


# ------------------------------------------------------------------------------
# Stimulus and loads
# ------------------------------------------------------------------------------

def pulse_edges(starts, width, rise=20e-12):
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + rise, 1.0), (start + width, 1.0),
                   (start + width + rise, 0.0)]
    return points


def reference_rise(edge):
    return FIRST_RISE + edge * PERIOD


def sweep_rise(index):
    return SWEEP_START + (index + 0.5) * SWEEP_PERIOD


def delayed_edges():
    """refd, at the shortest lag up to the first release and the longest
    from the standby edge on, then the sweep's faster clock."""
    points = [(0.0, 0.0)]
    for edge in range(REFERENCE_EDGES):
        lag = SHORTEST_LAG if edge < STANDBY_EDGE else LONGEST_LAG
        rise = reference_rise(edge) + lag
        points += clock_edges(rise + 1e-12, PERIOD, rise)[1:]
    for index in range(len(OFFSETS)):
        points += clock_edges(sweep_rise(index) + 1e-12, SWEEP_PERIOD, sweep_rise(index))[1:]
    return points


def stimulus_lines(vdd):
    release_a, release_b = (reference_rise(edge) - PERIOD / 2 for edge in RELEASE_EDGES)
    standby = reference_rise(STANDBY_EDGE) - PERIOD / 2
    sweep = [sweep_rise(index) + offset + DRIVER_SKEW for index, offset in enumerate(OFFSETS)]
    waves = {
        "ref":        clock_edges(reference_rise(REFERENCE_EDGES - 1) + 1e-12, PERIOD, FIRST_RISE),
        "refd":       delayed_edges(),
        "osc_en_in":  step_edges([(0.0, 0), (release_a, 1), (standby, 0), (release_b, 1)]),
        "div_rst_in": step_edges([(0.0, 1), (release_a, 0), (standby, 1), (release_b, 0)]),
        "fb":         pulse_edges(sweep, FB_WIDTH),
    }
    return [driven(name, vdd, edges=points) for name, points in waves.items()]


def device_lines(text):
    """Device lines of a subcircuit file, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line[:1] in ("N", "n"):
            lines.append(line)
    return lines


def gate_loads(text, port, net, prefix):
    """Copies of the devices that touch a port, their other nets tied to a
    rail, so that the port sees the block's gate and channel loads alone. A
    gate on vctrl sits at mid-supply, as in lock."""
    copies = []
    for line in device_lines(text):
        fields = line.split("$")[0].split()
        if len(fields) < 6 or port not in fields[1:4]:
            continue
        name, nets, model, sizes = fields[0], fields[1:5], fields[5], fields[6:]
        rail = "0" if model.startswith("nmos") else "vdd"
        mapped = []
        for terminal in nets:
            if terminal == port:
                mapped.append(net)
            elif terminal == "vctrl":
                mapped.append("vctrl_mid")
            elif terminal == "vdd":
                mapped.append("vdd")
            else:
                mapped.append("0" if terminal == "vss" else rail)
        copies.append(" ".join([f"N{prefix}_{name[1:]}", *mapped, model, *sizes]))
    if not copies:
        raise MeasurementError(f"no device of {prefix} touches {port}")
    return copies


def load_lines(cells):
    lines = []
    for block, port, net in GATE_LOADS:
        match = re.search(rf"^\.subckt {block} .*?^\.ends", cells, re.M | re.S | re.I)
        if match is None:
            raise MeasurementError(f"block {block} is not in the cells")
        lines += gate_loads(match.group(0), port, net, block)
    return lines


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def first_after(edges, time, before=None):
    later = edges[edges > time]
    if later.size == 0 or (before is not None and later[0] >= before):
        return None
    return float(later[0])


def release_figures(table, vdd, edge):
    """Retiming delays of one release and whether the detector arms between
    delayed edges k and k+1."""
    time, half = table["time"], vdd / 2
    ref = measure.crossings(time, table["v(ref)"], half, "rise")
    refd = measure.crossings(time, table["v(refd)"], half, "rise")
    if ref.size < edge + 2:
        raise MeasurementError(f"ref has {ref.size} rising edges, edge {edge + 1} is needed")
    start, end = ref[edge], ref[edge + 1]
    enable = first_after(measure.crossings(time, table["v(osc_en)"], half, "rise"), start, end)
    reset = first_after(measure.crossings(time, table["v(div_rst)"], half, "fall"), start, end)
    if enable is None or reset is None:
        raise MeasurementError(f"osc_en or div_rst did not follow ref edge {edge} "
                               f"within a period of {start * 1e9:.3f} ns")
    delayed = first_after(refd, start, end)
    following = first_after(refd, delayed) if delayed is not None else None
    if delayed is None or following is None:
        raise MeasurementError(f"refd has no edge k and k+1 after ref edge {edge}")
    release = first_after(measure.crossings(time, table["v(pfd_rst)"], half, "fall"), start)
    if release is None:
        raise MeasurementError(f"pfd_rst did not fall after ref edge {edge}")
    armed = delayed < release < following
    return {"osc_en_delay": enable - start,
            "div_rst_delay": reset - start,
            "pfd_rst_delay": release - delayed,
            "lag": delayed - start,
            "arm": 1 if armed else 0}


def sampler_readings(table, vdd, sweep_start):
    """Offset of each fb edge from its nearest refd edge, and the level of
    early a fixed time later: 1, 0, or None while it is between the rails."""
    time, half = table["time"], vdd / 2
    fb = measure.crossings(time, table["v(fb)"], half, "rise")
    fb = fb[fb > sweep_start]
    refd = measure.crossings(time, table["v(refd)"], half, "rise")
    if fb.size != len(OFFSETS):
        raise MeasurementError(f"{fb.size} fb edges in the sweep, {len(OFFSETS)} expected")
    readings = []
    for edge in fb:
        read = edge + READ_AFTER
        if read > time[-1] or refd.size == 0:
            raise MeasurementError(f"the record ends before early is read at {read * 1e9:.3f} ns")
        nearest = refd[np.argmin(np.abs(refd - edge))]
        level = float(np.interp(read, time, table["v(early)"]))
        if level > (1 - RAIL_SHARE) * vdd:
            value = 1
        elif level < RAIL_SHARE * vdd:
            value = 0
        else:
            value = None
        readings.append((float(edge - nearest), value))
    return readings


def sampler_error(readings):
    """Largest offset at which early reads the wrong side or no side."""
    wrong = [abs(offset) for offset, value in readings
             if value is None or value != (1 if offset < 0 else 0)]
    return max(wrong, default=0.0)


def restart_figures(table, vdd):
    releases = [release_figures(table, vdd, edge) for edge in RELEASE_EDGES]
    readings = sampler_readings(table, vdd, SWEEP_START)
    figures = {
        "sampler_error_ps":  sampler_error(readings) * 1e12,
        "arm_edge":          min(release["arm"] for release in releases),
        "osc_en_delay_ps":   max(release["osc_en_delay"] for release in releases) * 1e12,
        "div_rst_delay_ps":  max(release["div_rst_delay"] for release in releases) * 1e12,
        "pfd_rst_delay_ps":  max(release["pfd_rst_delay"] for release in releases) * 1e12,
    }
    return figures, releases, readings


def read_restart(path, vdd):
    return restart_figures(measure.read_table(path, TRACES), vdd)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def restart_bench(ctx, args):
    folder = Path(ctx.workdir)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ([f"* restart_block.inc   generated by benches/restart_bench.py for one run"]
             + parameter_lines({"vctrl_mid": ctx.vdd / 2})
             + stimulus_lines(ctx.vdd) + load_lines(ctx.cells)
             + run_lines(STOP, MAX_STEP))
    (folder / "restart_block.inc").write_text("\n".join(lines) + "\n")
    title, _, body = DECK.read_text().partition("\n")

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(title + "\n" + ctx.preamble() + body, folder, DECK.stem, solver=TRANSISTOR_SOLVER)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    figures, releases, readings = read_restart(folder / "restart_block.txt", ctx.vdd)

    print(f"* restart_block deck, schematic, {ctx.corner}, {ctx.temp:g} C, wire load "
          f"{ctx.wire_cap * 1e15:.3g} fF")
    for edge, release in zip(RELEASE_EDGES, releases):
        print(f"* release on ref edge {edge}, refd lag {release['lag'] * 1e12:.1f} ps, "
              f"osc_en {release['osc_en_delay'] * 1e12:.1f} ps, "
              f"div_rst {release['div_rst_delay'] * 1e12:.1f} ps, "
              f"pfd_rst {release['pfd_rst_delay'] * 1e12:.1f} ps after refd edge k, "
              f"{'armed between k and k+1' if release['arm'] else 'NOT armed between k and k+1'}")
    for offset, value in readings:
        side = "early" if offset < 0 else "late"
        shown = "between the rails" if value is None else f"early {value}"
        right = value is not None and value == (1 if offset < 0 else 0)
        print(f"* fb {offset * 1e12:+.1f} ps from refd ({side}), {shown}, "
              f"{'right' if right else 'WRONG'}")
    return {**figures, "cpu_minutes": cpu / 60}
