# ------------------------------------------------------------------------------
# make_loop_cases.py   ideal-edge cycles tables through the restart block
# ------------------------------------------------------------------------------

# Writes the loop_cycles_refd, _armed_late and _ring_early cases; run it
# from the project's root.

import numpy as np
from pathlib import Path

PS, NS = 1e-12, 1e-9
RISE = 20 * PS
VDD = 0.7
PERIOD = 4 * NS
LINE = 240 * PS            # refd behind the pin
ENABLE, RELEASE, PULSE = 0.2 * NS, 1.0 * NS, 0.4 * NS
REF_FIRST = RELEASE + PERIOD + 50 * PS - LINE
STOP = REF_FIRST + 2 * PERIOD + 0.5 * NS


def pulses(starts, width):
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + RISE, 1.0), (start + width, 1.0), (start + width + RISE, 0.0)]
    return points


def steps(pairs):
    points = [(0.0, pairs[0][1])]
    level = pairs[0][1]
    for time, new in pairs[1:]:
        points += [(time, level), (time + RISE, new)]
        level = new
    return points


def write(name, armed=RELEASE + LINE + 40 * PS, ring=True):
    periodic = REF_FIRST + np.arange(3) * PERIOD
    pin = pulses([ENABLE, RELEASE, *periodic], PULSE)
    pin = pulses([ENABLE, RELEASE], PULSE) + pulses(periodic, PERIOD / 2)[1:]
    refd = [(0.0, 0.0)] + [(time + LINE, level) for time, level in pin[1:]]
    fb = pulses(periodic + LINE + 3 * PS, 0.8 * NS)
    clock = pulses(np.arange(ENABLE + 0.1 * NS, STOP, 0.2 * NS), 0.1 * NS)
    osc_on = steps([(0.0, 0), (ENABLE + 60 * PS, 1)]) if ring else [(0.0, 1.0)]
    hold = steps([(0.0, 1), (RELEASE + 50 * PS, 0)])
    prst = steps([(0.0, 1), (armed, 0)])
    waves = {"v(ref)": pin, "v(xpll.refd)": refd, "v(fb)": fb, "v(clk_out)": clock,
             "v(xpll.osc_on)": osc_on, "v(xpll.div_hold)": hold, "v(xpll.pfd_rst)": prst}
    time = sorted({round(t, 15) for points in waves.values() for t, _ in points if t <= STOP} | {STOP})
    time = np.array(time)
    columns = {}
    for key, points in waves.items():
        t, v = zip(*points)
        columns[key] = VDD * np.interp(time, t, v)
    columns["v(xpll.vctrl)"] = 0.30 + 1e-3 * time / STOP
    columns["v(xpll.xlfilt.held)"] = 0.30 + 1e-3 * time / STOP
    columns["i(vpll)"] = np.full(time.size, -1e-3)
    lines = ["time " + " ".join(columns)]
    for row in zip(time, *columns.values()):
        lines.append(" ".join(f"{value:.15g}" for value in row))
    Path(name).mkdir(parents=True, exist_ok=True)
    Path(name, "cycles.txt").write_text("\n".join(lines) + "\n")


base = Path("tests/cases")
write(base / "loop_cycles_refd")
write(base / "loop_cycles_armed_late", armed=REF_FIRST + LINE + 30 * PS)
write(base / "loop_cycles_ring_early", ring=False)
