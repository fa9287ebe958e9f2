# ------------------------------------------------------------------------------
# size_vco.py   ring, V-to-I and band capacitor sizes
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import tables
from sizing import size_obuf

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

CORNER          = "tt"
VDD             = 0.700
VCTRL_LOW       = 0.15
VCTRL_HIGH      = VDD - 0.15
WIRE            = 0.15e-15
BANDS           = 8
BAND_STEP       = 1.26
# The capacitor bypasses raised the fixed share from 0.23 with the ring kept.
PARASITIC_SHARE = 0.25      # fixed wire, switch and bypass load on the band-7 node
MILLER          = 1.5       # next-stage gate swings against its output
MIRROR          = 2.7       # ring starve current over the unit converter's current
# The converter's noise moves every stage together, so it is built wider than
# the unit. Each copy adds its signal current in step and its noise in power.
VTOI_COPIES     = 2.5       # converter width over the unit
IREF_RATIO      = 2.1       # reference current, top over bottom of the window
BRANCH_RESISTOR = 5e3       # slope of each unit branch
SWITCH_SHARE    = 0.1       # switch RC over the stage delay of its band
BAND7_MID       = 6.5e9     # band 7 at mid-window, typical
ENABLE_DROP     = 0.03      # across the V-to-I ground switch
ENABLE_MARGIN   = 1.2       # top current at the fast corner
FIN_STEP        = 8         # ring devices in multiples of this
BYPASS_FINS     = 1         # shorts a switched-out capacitor, minimum size


def nmos():
    return tables.device(CORNER, "nmos_lvt")


def pmos():
    return tables.device(CORNER, "pmos_lvt")


def round_up(value, step):
    return step * math.ceil(value / step - 1e-9)


def bisect(function, low, high, count=60):
    value_low = function(low)
    for _ in range(count):
        middle = (low + high) / 2
        value = function(middle)
        if (value > 0) == (value_low > 0):
            low, value_low = middle, value
        else:
            high = middle
    return (low + high) / 2


def clip(value, low, high):
    return min(max(value, low), high)


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

def fin_capacitance():
    # gate of the next stage and own drain, per fin of each polarity
    gate = MILLER * (nmos().lookup("cgg", VDD / 2, VDD / 2) + pmos().lookup("cgg", VDD / 2, VDD / 2))
    drain = nmos().lookup("cdd", VDD / 2, VDD / 2) + pmos().lookup("cdd", VDD / 2, VDD / 2)
    return gate + drain


def tap_gate():
    return MILLER * (nmos().lookup("cgg", VDD / 2, VDD / 2) + pmos().lookup("cgg", VDD / 2, VDD / 2))


def switch_fins(capacitance, line):
    # line j first switches in at band j - 1
    frequency = BAND7_MID / BAND_STEP ** (BANDS - line)
    stage_delay = 1 / (2 * 5 * frequency)
    on_resistance = 0.05 / nmos().lookup("id", VDD, 0.05)
    return max(2, math.ceil(on_resistance * capacitance / (SWITCH_SHARE * stage_delay)))


def off_switch_load(capacitances):
    # A switched-out capacitor left floating drifts through the switch's leakage
    # and clamps below ground for tens of nanoseconds after enable. A bypass
    # pmos on the same line shorts it instead, so its bottom plate follows the
    # ring node and adds the switch, bypass and wire to the node directly.
    load = 0.0
    for line, capacitance in enumerate(capacitances, start=1):
        bottom = (WIRE + switch_fins(capacitance, line) * nmos().lookup("cdd", 0.0, 0.05)
                  + BYPASS_FINS * pmos().lookup("cdd", 0.0, 0.05))
        load += bottom + BYPASS_FINS * pmos().lookup("cdd", 0.0, VDD / 2)
    return load


def inverter_fins(fixed_load):
    intrinsic = fixed_load * (1 - PARASITIC_SHARE) / PARASITIC_SHARE
    return round_up(intrinsic / fin_capacitance(), FIN_STEP)


def starve_fins(inverter):
    # a stacked pair carries less than one device at full gate drive
    single = nmos().lookup("id", VDD, VDD / 2, 1)
    pair = nmos().lookup("id", VDD, VDD / 2, 2)
    return FIN_STEP * round(inverter * single / pair / FIN_STEP)


def band_capacitors(node):
    # line j switches in at band 7 - m with m = 8 - j, smallest first
    steps = [node * (BAND_STEP - 1) * BAND_STEP ** (m - 1) for m in range(1, BANDS)]
    return [round(step * 1e15, 1) * 1e-15 for step in reversed(steps)]


# ------------------------------------------------------------------------------
# V-to-I converter
# ------------------------------------------------------------------------------

def reference_current(vctrl, fixed, sizes):
    n, p = nmos(), pmos()

    def nmos_branch(vbp):
        balance = lambda source: (sizes["nvi"] * n.lookup("id", clip(vctrl - source, 0, VDD),
                                                          clip(vbp - source, 0.01, VDD))
                                  - source / BRANCH_RESISTOR)
        return bisect(balance, 0.0, max(vctrl, 1e-3)) / BRANCH_RESISTOR

    def pmos_branch(vbp):
        balance = lambda source: (sizes["nvp"] * p.lookup("id", clip(source - vctrl, 0, VDD),
                                                          clip(source - vbp, 0.01, VDD))
                                  - (VDD - source) / BRANCH_RESISTOR)
        return (VDD - bisect(balance, max(vctrl, vbp), VDD)) / BRANCH_RESISTOR

    def diode(vbp):
        return sizes["pdiode"] * p.lookup("id", VDD - vbp, VDD - vbp, 2)

    balance = lambda vbp: diode(vbp) - (vbp / fixed + nmos_branch(vbp) - pmos_branch(vbp))
    return diode(bisect(balance, 0.0, VDD - 0.01))


def fixed_resistor(sizes):
    ratio = lambda resistor: (reference_current(VCTRL_HIGH, resistor, sizes)
                              / reference_current(VCTRL_LOW, resistor, sizes))
    exact = bisect(lambda resistor: ratio(resistor) - IREF_RATIO, 1e3, 50e3, 40)
    return e24(exact), ratio(e24(exact))


def e24(value):
    series = [1.0, 1.1, 1.2, 1.3, 1.5, 1.6, 1.8, 2.0, 2.2, 2.4, 2.7, 3.0,
              3.3, 3.6, 3.9, 4.3, 4.7, 5.1, 5.6, 6.2, 6.8, 7.5, 8.2, 9.1]
    decade = 10 ** math.floor(math.log10(value))
    return min((abs(entry * decade - value), entry * decade) for entry in series + [10.0])[1]


def scaled(sizes, copies):
    return {name: round(fins * copies) for name, fins in sizes.items()}


def enable_fins(current):
    on_resistance = 0.05 / nmos().lookup("id", VDD, 0.05)
    return round_up(current * on_resistance / ENABLE_DROP, 2)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def ring_sizes():
    # the node load and the inverter fins depend on each other
    node = 8e-15
    for _ in range(4):
        capacitors = band_capacitors(node)
        fixed = (WIRE + off_switch_load(capacitors) + tap_gate()
                 + nmos().lookup("cdd", 0.0, VDD / 2) + pmos().lookup("cdd", 0.0, VDD / 2))
        inverter = inverter_fins(fixed)
        node = inverter * fin_capacitance() + fixed
    return node, fixed, inverter, capacitors


def main():
    node, fixed, inverter, capacitors = ring_sizes()
    starve = starve_fins(inverter)

    # unit converter, then its copies with the nmos branch at full current
    diode = round_up(starve / MIRROR, 4)
    unit = {"pdiode": diode, "nvi": diode // 3, "nvp": diode // 6}
    fixed_r, ratio = fixed_resistor(unit)
    low_current = VTOI_COPIES * reference_current(VCTRL_LOW, fixed_r, unit)
    top_current = VTOI_COPIES * reference_current(VCTRL_HIGH, fixed_r, unit)
    sizes = scaled(unit, VTOI_COPIES)
    sizes["pmirror"] = sizes["ndiode"] = sizes["pdiode"]
    tap_nmos, tap_pmos = size_obuf.inverter(size_obuf.INPUT_FINS)

    rows = [
        ("ring inverter", inverter),
        ("ring starve, stack 2", starve),
        ("pmos diode, stack 2", sizes["pdiode"]),
        ("pmos mirror, stack 2", sizes["pmirror"]),
        ("nmos diode, stack 2", sizes["ndiode"]),
        ("nmos input", sizes["nvi"]),
        ("pmos input", sizes["nvp"]),
        ("enable switch", enable_fins(ENABLE_MARGIN * top_current)),
        ("tap inverter", "1 1"),
        ("tap dummy load", f"{tap_nmos} {tap_pmos}"),
        ("capacitor bypass", BYPASS_FINS),
        ("decoder, reset, enable", 1),
    ]
    print(f"node capacitance, band 7      {node * 1e15:6.2f} fF")
    print(f"fixed share of the node       {fixed / node:6.2f}")
    print()
    print(f"{'device':<24} {'nfin':>5}")
    for name, value in rows:
        print(f"{name:<24} {value:>5}")
    print()
    print(f"{'resistor':<24} {'value':>7}")
    print(f"{'nmos and pmos branch':<24} {BRANCH_RESISTOR / VTOI_COPIES / 1e3:>6.3g}k")
    print(f"{'fixed current':<24} {fixed_r / VTOI_COPIES / 1e3:>6.3g}k")
    print(f"reference current {low_current * 1e6:.1f} to {top_current * 1e6:.1f} uA, "
          f"ratio {ratio:.2f}, ring mirror {starve / sizes['pdiode']:.2f}")
    print()
    print(f"{'line':<6} {'capacitor':>10} {'switch':>7}")
    for line, capacitance in enumerate(capacitors, start=1):
        print(f"g{line:<5} {capacitance * 1e15:>8.1f}fF {switch_fins(capacitance, line):>7}")


if __name__ == "__main__":
    main()
