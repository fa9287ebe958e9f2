# ------------------------------------------------------------------------------
# size_pfd.py   phase-frequency detector sizes from the device tables
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import tables

# targets
PUMP_GATE      = 1.0e-15     # each output
WIRE           = 0.15e-15
OUTPUT_EDGE    = 12e-12      # output half-swing at ss
FIRE_EDGE      = 4.5e-12     # fire and disarm half-swing at ss
RESTORE_RATIO  = 1.5         # restore over fire current at tt
RESET_WINDOW   = (25.0, 40.0)                # ps, every corner
NOR_CANDIDATES = (1, 2, 3, 4)
DIODE_CANDIDATES = (4, 8, 12, 16)
MINIMUM        = 1

# The table model of the reset pulse counts only the diode-limited rise of
# node both, the disarm and the restore. It reads low by a constant factor,
# taken from the bench at tt with the sizes below.
BENCH_OVER_MODEL = 1.53

VDD = {"tt": 0.700, "ss": 0.665, "ff": 0.735}
N, P = "nmos_lvt", "pmos_lvt"


# ------------------------------------------------------------------------------
# Device figures
# ------------------------------------------------------------------------------

def current(corner, name, stack=1):
    vdd = VDD[corner]
    return tables.device(corner, name).lookup("id", vdd, vdd / 2, stack)


def gate(corner, name):
    return tables.gate_capacitance(corner, name, VDD[corner])


def drain(corner, name):
    return tables.drain_capacitance(corner, name, VDD[corner])


def fins_for(charge, drive, time):
    return tables.fins_for(charge, drive, time, MINIMUM)


# ------------------------------------------------------------------------------
# Output and fire stages
# ------------------------------------------------------------------------------

def output_fins():
    corner = "ss"
    load = PUMP_GATE + WIRE + 2 * (drain(corner, N) + drain(corner, P))
    return fins_for(load * VDD[corner] / 2, current(corner, P), OUTPUT_EDGE)


def fire_fins(output, nor):
    corner = "ss"
    load = (WIRE + 2 * MINIMUM * (gate(corner, N) + gate(corner, P))
            + gate(corner, N) + nor * gate(corner, P) + 4 * drain(corner, N))
    fire = fins_for(load * VDD[corner] / 2, current(corner, N, 2), FIRE_EDGE)
    restore = math.ceil(RESTORE_RATIO * fire * current("tt", N, 2) / current("tt", P) - 1e-9)
    return fire, restore


def disarm_fins(fire, restore):
    corner = "ss"
    load = WIRE + fire * gate(corner, N) + restore * gate(corner, P) + 3 * drain(corner, N)
    return fins_for(load * VDD[corner] / 2, current(corner, N), FIRE_EDGE)


# ------------------------------------------------------------------------------
# Reset pulse
# ------------------------------------------------------------------------------

def diode_limited_current(corner, nor, diode):
    # the diode drop vx where the diode and the nor stack carry one current
    vdd = VDD[corner]
    table = tables.device(corner, P)
    middle = vdd / 2
    low, high = 0.0, vdd - middle
    for _ in range(40):
        vx = (low + high) / 2
        through_diode = table.lookup("id", vx, vx) * diode
        through_stack = table.lookup("id", vdd - vx, max(vdd - vx - middle, 0.0), 2) * nor
        if through_diode > through_stack:
            high = vx
        else:
            low = vx
    return table.lookup("id", vx, vx) * diode


def reset_pulse(corner, nor, diode, disarm, fire, restore):
    vdd = VDD[corner]
    both = WIRE + 2 * (disarm * gate(corner, N) + gate(corner, P)) + 2 * drain(corner, N) + nor * drain(corner, P)
    arm = WIRE + fire * gate(corner, N) + restore * gate(corner, P) + (disarm + 1) * drain(corner, N) + drain(corner, P)
    node = (WIRE + 2 * (gate(corner, N) + gate(corner, P)) + gate(corner, N) + nor * gate(corner, P)
            + 2 * (drain(corner, N) + drain(corner, P)) + fire * drain(corner, N) + restore * drain(corner, P))
    rise = both * vdd / 2 / diode_limited_current(corner, nor, diode)
    fall = arm * vdd / 2 / (current(corner, N) * disarm)
    restore_time = node * vdd / 2 / (current(corner, P) * restore)
    return BENCH_OVER_MODEL * (rise + fall + restore_time) * 1e12


def reset_sizes(disarm, fire, restore):
    low, high = RESET_WINDOW
    best = None
    for nor in NOR_CANDIDATES:
        for diode in DIODE_CANDIDATES:
            pulses = {corner: reset_pulse(corner, nor, diode, disarm, fire, restore) for corner in VDD}
            margin = min(min(pulse - low, high - pulse) for pulse in pulses.values())
            if best is None or margin > best[0]:
                best = (margin, nor, diode, pulses)
    return best


def main():
    output = output_fins()
    nor = 3
    for _ in range(4):
        fire, restore = fire_fins(output, nor)
        disarm = disarm_fins(fire, restore)
        margin, nor, diode, pulses = reset_sizes(disarm, fire, restore)

    print("reset pulse estimate, ps")
    for corner, pulse in pulses.items():
        print(f"  {corner:<4} {pulse:6.1f}")
    print(f"  margin to {RESET_WINDOW[0]:g} to {RESET_WINDOW[1]:g} ps: {margin:.1f}")
    print()
    print(f"{'device':<34} {'nfin':>5}")
    rows = [
        ("arm pull-up stack", MINIMUM),
        ("disarm (reset pulse)", disarm),
        ("disarm (rst)", MINIMUM),
        ("fire stack", fire),
        ("restore", restore),
        ("first inverter and pass pair", MINIMUM),
        ("output inverters", output),
        ("nor pull-down", MINIMUM),
        ("nor pull-up stack", nor),
        ("reset diode", diode),
    ]
    for name, fins in rows:
        print(f"{name:<34} {fins:>5}")


if __name__ == "__main__":
    main()
