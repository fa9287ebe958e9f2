# ------------------------------------------------------------------------------
# make_restart_cases.py   ideal-edge records of the restart block deck
# ------------------------------------------------------------------------------

# Writes the restart_ cases from ideal edges placed at the restart bench's
# times; run it from the project's root with PYTHONPATH set to it.

import numpy as np
from benches import restart_bench as r

VDD = 0.7
RAMP = 10e-12


def wave(times, changes, start):
    level = np.full(times.shape, float(start))
    for time, new in changes:
        old = level.copy()
        fraction = np.clip((times - time) / RAMP, 0, 1)
        level = np.where(times >= time, old + (new - old) * fraction, old)
    return level * VDD


def clock_changes(rises, high):
    out = []
    for rise in rises:
        out += [(rise, 1), (rise + high, 0)]
    return out


def case(path, sampler_boundary=3e-12, arm_late=False, no_reset=False):
    ref_rises = [r.reference_rise(k) for k in range(r.REFERENCE_EDGES)]
    refd_rises = [rise + (r.SHORTEST_LAG if k < r.STANDBY_EDGE else r.LONGEST_LAG)
                  for k, rise in enumerate(ref_rises)]
    sweep = [r.sweep_rise(i) for i in range(len(r.OFFSETS))]
    fb_rises = [s + o for s, o in zip(sweep, r.OFFSETS)]
    a, b = (ref_rises[k] for k in r.RELEASE_EDGES)
    s = ref_rises[r.STANDBY_EDGE]
    da, db = (refd_rises[k] for k in r.RELEASE_EDGES)
    ds = refd_rises[r.STANDBY_EDGE]
    arm_a = da + 40e-12 if not arm_late else refd_rises[r.RELEASE_EDGES[0] + 1] + 40e-12
    changes = {
        "ref": clock_changes(ref_rises, r.PERIOD / 2),
        "refd": clock_changes(refd_rises, r.PERIOD / 2) + clock_changes(sweep, r.SWEEP_PERIOD / 2),
        "fb": clock_changes(fb_rises, r.FB_WIDTH),
        "osc_en": [(a + 65e-12, 1), (s + 65e-12, 0), (b + 65e-12, 1)],
        "div_rst": ([] if no_reset else [(a + 55e-12, 0)]) + [(s + 55e-12, 1), (b + 55e-12, 0)],
        "pfd_rst": [(arm_a, 0), (ds + 40e-12, 1), (db + 40e-12, 0)],
        "early": [(fb + 30e-12, 1 if fb - sw < sampler_boundary else 0)
                  for fb, sw in zip(fb_rises, sweep)],
    }
    starts = {"ref": 0, "refd": 0, "fb": 0, "osc_en": 0, "div_rst": 1, "pfd_rst": 1, "early": 1}
    points = {0.0, r.STOP}
    for items in changes.values():
        for time, _ in items:
            points |= {time - 1e-12, time, time + RAMP / 2, time + RAMP, time + RAMP + 1e-12}
    for fb in fb_rises:
        points.add(fb + r.READ_AFTER)
    times = np.array(sorted({float(f"{p:.9e}") for p in points if 0 <= p <= r.STOP}))
    columns = {name: wave(times, sorted(items), starts[name]) for name, items in changes.items()}
    names = ["time"] + [f"v({name})" for name in ("ref", "refd", "fb", "osc_en", "div_rst", "pfd_rst", "early")]
    with open(path, "w") as handle:
        handle.write(" ".join(f"{n:<16}" for n in names) + "\n")
        for i, t in enumerate(times):
            values = [t] + [columns[n[2:-1]][i] for n in names[1:]]
            handle.write(" ".join(f"{v: .9e}" for v in values) + "\n")


case("tests/cases/restart_pass.txt")
case("tests/cases/restart_sampler_late.txt", sampler_boundary=12e-12)
case("tests/cases/restart_armed_late.txt", arm_late=True)
case("tests/cases/restart_no_reset.txt", no_reset=True)
