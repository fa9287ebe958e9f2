# ------------------------------------------------------------------------------
# size_div2.py   divide-by-2 sizes from the device tables
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import tables

# targets
FASTEST   = {"tt": 8.5e9, "ss": 7.0e9, "ff": 10.0e9}   # highest oscillator frequency
SETTLE    = 0.25          # share of a clk half period for one transition
WIRE      = 0.15e-15      # wire load on every net
NEXT_GATE = {"nmos_lvt": 1, "pmos_lvt": 2}   # divm clock gate on q
MINIMUM   = 1
# The keeper holds sb high in reset with clk stopped high. It conducts only
# while sa and state are both low, so it never opposes the evaluate stack and
# needs no more than the minimum to beat leakage.
KEEPER    = MINIMUM

VDD = {"tt": 0.700, "ss": 0.665, "ff": 0.735}

# Stack 3 is not tabulated, so the three-stack pull-up is sized with the
# four-stack current, which is the conservative side.
STACK_TABLE = {1: 1, 2: 2, 3: 4}


# ------------------------------------------------------------------------------
# Device figures
# ------------------------------------------------------------------------------

def current(corner, name, stack=1):
    vdd = VDD[corner]
    return tables.device(corner, name).lookup("id", vdd, vdd / 2, STACK_TABLE[stack])


def gate(corner, name):
    return tables.gate_capacitance(corner, name, VDD[corner])


def drain(corner, name):
    return tables.drain_capacitance(corner, name, VDD[corner])


# ------------------------------------------------------------------------------
# Nodes
# ------------------------------------------------------------------------------

def loads(corner, size):
    n, p = "nmos_lvt", "pmos_lvt"
    return {
        "sa":    WIRE + size["eval"] * gate(corner, n) + KEEPER * gate(corner, p)
                 + size["arm"] * drain(corner, p) + 2 * MINIMUM * drain(corner, n),
        "sb":    WIRE + size["latch_p"] * gate(corner, p) + size["latch_n"] * gate(corner, n)
                 + (MINIMUM + KEEPER) * drain(corner, p) + size["eval"] * drain(corner, n),
        "state": WIRE + size["arm"] * gate(corner, p) + MINIMUM * gate(corner, n)
                 + KEEPER * gate(corner, p)
                 + size["driver"] * (gate(corner, n) + gate(corner, p))
                 + size["latch_p"] * drain(corner, p) + (size["latch_n"] + MINIMUM) * drain(corner, n),
        "q":     WIRE + NEXT_GATE[n] * gate(corner, n) + NEXT_GATE[p] * gate(corner, p)
                 + size["driver"] * (drain(corner, n) + drain(corner, p)),
    }


# transition: node, device that drives it, stack depth, size key
TRANSITIONS = [
    ("sa",    "pmos_lvt", 3, "arm"),
    ("sb",    "nmos_lvt", 2, "eval"),
    ("state", "pmos_lvt", 1, "latch_p"),
    ("state", "nmos_lvt", 2, "latch_n"),
    ("q",     "nmos_lvt", 1, "driver"),
    ("q",     "pmos_lvt", 1, "driver"),
]


def required(corner, size):
    budget = SETTLE * 0.5 / FASTEST[corner]
    capacitance = loads(corner, size)
    need = {}
    for node, name, stack, key in TRANSITIONS:
        charge = capacitance[node] * VDD[corner] / 2
        fins = math.ceil(charge / (current(corner, name, stack) * budget) - 1e-9)
        need[key] = max(need.get(key, MINIMUM), fins)
    return need


def size_all():
    size = {"arm": MINIMUM, "eval": MINIMUM, "latch_p": MINIMUM, "latch_n": MINIMUM, "driver": MINIMUM}
    for _ in range(10):
        need = {}
        for corner in VDD:
            for key, fins in required(corner, size).items():
                need[key] = max(need.get(key, MINIMUM), fins)
        if need == size:
            break
        size = need
    return size


def main():
    size = size_all()
    print(f"{'corner':<8} {'half period ps':>15} {'budget ps':>10}")
    for corner in VDD:
        half = 0.5 / FASTEST[corner]
        print(f"{corner:<8} {half * 1e12:>15.1f} {SETTLE * half * 1e12:>10.1f}")
    print()
    print(f"{'device':<28} {'nfin':>5}")
    rows = [
        ("Np1 Np2 Np3 input stack", size["arm"]),
        ("Nn1 input pull-down", MINIMUM),
        ("Np4 precharge", MINIMUM),
        ("Nn3 Nn4 evaluate", size["eval"]),
        ("Np5 latch pull-up", size["latch_p"]),
        ("Nn5 Nn6 latch pull-down", size["latch_n"]),
        ("Nn8 Np8 output driver", size["driver"]),
        ("Nn2 Nn7 reset", MINIMUM),
        ("Np6 Np7 keeper", KEEPER),
    ]
    for name, fins in rows:
        print(f"{name:<28} {fins:>5}")


if __name__ == "__main__":
    main()
