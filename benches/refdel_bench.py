# ------------------------------------------------------------------------------
# refdel_bench.py   reference delay line code curve and jitter
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from benches import measure
from benches.measure import MeasurementError
from benches.steps.delay_line import CODES, SWITCHED, edge_delays, line_jitter, one_edge, run_curve


JITTER_CODE = 16


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def records_from_table(table, points):
    """(label, time, in, out) of each point of a table that holds several."""
    return [(f"point {point}", table["time"], table[f"v(in{point})"], table[f"v(out{point})"])
            for point in points]


def code_steps(delays):
    """Differences between neighbouring codes. A fall is a negative step."""
    delays = measure._series("delays", delays, minimum=2)
    return np.diff(delays)


def extra_edges(records, vdd):
    """Out crossings beyond one rise and one fall, on the lines whose code
    changes while an edge travels in them."""
    extra = 0
    for label, time, line_in, line_out in records:
        one_edge(time, line_in, vdd / 2, "rise", f"{label} in")
        one_edge(time, line_in, vdd / 2, "fall", f"{label} in")
        rises = measure.crossings(time, line_out, vdd / 2, "rise").size
        falls = measure.crossings(time, line_out, vdd / 2, "fall").size
        if rises < 1 or falls < 1:
            raise MeasurementError(f"{label} out: {rises} rises and {falls} falls, "
                                   f"at least one of each expected")
        extra += rises + falls - 2
    return extra


def curve_figures(runs, vdd):
    """Figures of the code curve from the runs of run_curve, the records of
    every code under "curve" and of the switched lines under "switched"."""
    curve, switched = runs["curve"], runs["switched"]
    if len(curve) != CODES:
        raise MeasurementError(f"{len(curve)} codes measured, {CODES} expected")
    rise, fall = edge_delays(curve, vdd)
    steps = code_steps(rise)
    return {
        "rise": rise, "fall": fall, "steps": steps,
        "step_min_ps":  float(np.min(steps)) * 1e12,
        "step_max_ps":  float(np.max(steps)) * 1e12,
        "delay_min_ps": float(rise[0]) * 1e12,
        "delay_max_ps": float(rise[-1]) * 1e12,
        "fall_step_min_ps": float(np.min(code_steps(fall))) * 1e12,
        "glitch_edges": extra_edges(switched, vdd),
    }


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def refdel_bench(ctx, args):
    runs, cpu = run_curve(ctx, Path(ctx.workdir) / "refdel")
    figures = curve_figures(runs, ctx.vdd)
    jitter, _, noise = line_jitter(ctx, JITTER_CODE, Path(ctx.workdir) / "refdel_noise")

    print(f"* refdel decks, in to out at vdd/2, one line a code, schematic, {ctx.corner}, "
          f"{ctx.temp:g} C, wire load {ctx.wire_cap * 1e15:.3g} fF")
    print(f"{'code':>4} {'rise ps':>9} {'fall ps':>9} {'step ps':>9}")
    for code in range(CODES):
        step = f"{figures['steps'][code - 1] * 1e12:9.1f}" if code else f"{'':>9}"
        print(f"{code:>4} {figures['rise'][code] * 1e12:9.1f} {figures['fall'][code] * 1e12:9.1f} {step}")
    for name, (codes, _) in SWITCHED.items():
        print(f"* line {name} switches between codes {codes} with an edge in flight and at rest")
    print(f"* rising edge jitter at code {JITTER_CODE}, white noise of held stages, "
          f"{jitter * 1e15:.1f} fs rms")
    return {
        "step_min_ps":      figures["step_min_ps"],
        "step_max_ps":      figures["step_max_ps"],
        "delay_min_ps":     figures["delay_min_ps"],
        "delay_max_ps":     figures["delay_max_ps"],
        "fall_step_min_ps": figures["fall_step_min_ps"],
        "glitch_edges":     figures["glitch_edges"],
        "jitter_fs":        jitter * 1e15,
        "cpu_minutes":      (cpu + noise["cpu_s"]) / 60,
    }
