# ------------------------------------------------------------------------------
# size_divm.py   programmable divider sizes from the device tables
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import tables

# targets
FASTEST      = {"tt": 4.25e9, "ss": 3.5e9, "ff": 5.0e9}   # half the highest oscillator frequency
SETTLE       = 0.25       # share of a clk half period for one transition
CLOCK_EDGE   = 6e-12      # clki half-swing time, sharp for the dynamic stages
WIRE         = 0.15e-15
FLOPS        = 6
CLOCKED      = 4          # clocked gates a flop, one fin each
DETECTOR_PIN = {"nmos_lvt": 3, "pmos_lvt": 1}   # pfd fb input
OUTPUT_EDGE  = 3.5e-12    # fb half-swing time, as the kit inverter on ref
RACE_RATIO   = 3          # fb flop evaluate over its output pull-down
HOLD_RATIO   = 2          # count flop evaluate over the next-state gate
MINIMUM      = 1
# Next-state nodes that no code holds in reset, clki high, get a pull-down on
# rst. It only beats leakage, and its drain adds to the node's load.
RESET_HELD   = {"bit 1", "bit 2", "bit 3", "fb flop"}
RESET_FINS   = MINIMUM

VDD = {"tt": 0.700, "ss": 0.665, "ff": 0.735}

# Pull-up paths of the next-state gates, clock device included. Depths beyond
# the table's four-stack are scaled from it as 1/depth.
DEEPEST_PULL_UP = {"bit 0": 3, "bit 1": 4, "bit 2": 5, "bit 3": 4, "decode": 4, "fb flop": 2}
GATE_FANOUT     = {"bit 0": 3, "bit 1": 2, "bit 2": 2, "bit 3": 1, "decode": 1}


# ------------------------------------------------------------------------------
# Device figures
# ------------------------------------------------------------------------------

def current(corner, name, stack=1):
    vdd = VDD[corner]
    table = tables.device(corner, name)
    if stack in (1, 2, 4):
        return table.lookup("id", vdd, vdd / 2, stack)
    if stack == 3:
        return table.lookup("id", vdd, vdd / 2, 4)
    return table.lookup("id", vdd, vdd / 2, 4) * 4 / stack


def gate(corner, name):
    return tables.gate_capacitance(corner, name, VDD[corner])


def drain(corner, name):
    return tables.drain_capacitance(corner, name, VDD[corner])


def fins_for(charge, drive, time):
    return tables.fins_for(charge, drive, time, MINIMUM)


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

def logic_fins(corner):
    n, p = "nmos_lvt", "pmos_lvt"
    budget = SETTLE * 0.5 / FASTEST[corner]
    need = {}
    for name, depth in DEEPEST_PULL_UP.items():
        # input node of the flop: one evaluate gate, a few drains
        load = WIRE + gate(corner, n) + (depth + 2) * drain(corner, p)
        if name in RESET_HELD:
            load += RESET_FINS * drain(corner, n)
        need[name] = fins_for(load * VDD[corner] / 2, current(corner, p, depth), budget)
    # state bit inverters drive the next-state gates
    for name, fanout in GATE_FANOUT.items():
        load = WIRE + 4 * fanout * (gate(corner, n) + gate(corner, p))
        need[f"{name} inverter"] = fins_for(load * VDD[corner] / 2, current(corner, n), budget)
    return need


def clock_fins(corner):
    n, p = "nmos_lvt", "pmos_lvt"
    load = WIRE + FLOPS * CLOCKED / 2 * (gate(corner, n) + gate(corner, p))
    time = CLOCK_EDGE
    buffer = fins_for(load * VDD[corner] / 2, current(corner, p), time)
    gate_load = WIRE + buffer * (gate(corner, n) + gate(corner, p))
    nor_pull_up = fins_for(gate_load * VDD[corner] / 2, current(corner, p, 2), time)
    return {"clock buffer": buffer, "clock gate pull-up": nor_pull_up}


def output_fins(corner):
    n, p = "nmos_lvt", "pmos_lvt"
    load = WIRE + DETECTOR_PIN[n] * gate(corner, n) + DETECTOR_PIN[p] * gate(corner, p)
    return {"fb driver": fins_for(load * VDD[corner] / 2, current(corner, p), OUTPUT_EDGE),
            "fb flop evaluate": RACE_RATIO * MINIMUM,
            "count flop evaluate": HOLD_RATIO * MINIMUM}


def size_all():
    size = {}
    for corner in VDD:
        for part in (logic_fins(corner), clock_fins(corner), output_fins(corner)):
            for key, fins in part.items():
                size[key] = max(size.get(key, MINIMUM), fins)
    return size


def main():
    size = size_all()
    print(f"{'stage':<28} {'nfin':>5}")
    for name, fins in size.items():
        print(f"{name:<28} {fins:>5}")
    print(f"{'reset pull-downs of a':<28} {RESET_FINS:>5}")
    print(f"{'all other devices':<28} {MINIMUM:>5}")


if __name__ == "__main__":
    main()
