# ------------------------------------------------------------------------------
# size_vco.py   ring, V-to-I and band capacitor sizes
# ------------------------------------------------------------------------------

import math
import re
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
WINDOW_EDGE     = 0.15
VCTRL_LOW       = WINDOW_EDGE
VCTRL_HIGH      = VDD - WINDOW_EDGE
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
BRANCH_RESISTOR = 5e3       # slope of each unit branch, sets the fixed resistor
# At ss, 100 C, 0.665 V and res_scale 0.8 the fixed current grows as 1/R while
# the input branches, held by their overdrive, grow by about 1.2, so the
# branches are set for that crossing and the fixed resistor for tt.
CROSSING        = ("ss", 0.665, 0.8)    # corner (tables at 100 C), vdd, res_scale
CROSSING_RATIO  = 1.95      # reference current ratio, about 1.6 in the ring
SWITCH_SHARE    = 0.1       # switch RC over the stage delay of its band
BAND7_MID       = 6.5e9     # band 7 at mid-window, typical
ENABLE_DROP     = 0.03      # across the V-to-I ground switch
ENABLE_MARGIN   = 1.2       # top current at the fast corner
# The input devices' gates draw charge from vctrl when en turns them on. A
# dummy nmos with its channel on en gives it back, and 0.8 of the nmos input
# nulled the kick at mid-window in the osc deck (design notes 8.4).
KICK_SHARE      = 0.8       # kick dummy over the nmos input
FIN_STEP        = 8         # ring devices in multiples of this
BYPASS_FINS     = 1         # shorts a switched-out capacitor, minimum size


def nmos(corner=CORNER):
    return tables.device(corner, "nmos_lvt")


def pmos(corner=CORNER):
    return tables.device(corner, "pmos_lvt")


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

def reference_current(vctrl, fixed, sizes, branch=BRANCH_RESISTOR, corner=CORNER, vdd=VDD):
    n, p = nmos(corner), pmos(corner)

    def nmos_branch(vbp):
        balance = lambda source: (sizes["nvi"] * n.lookup("id", clip(vctrl - source, 0, vdd),
                                                          clip(vbp - source, 0.01, vdd))
                                  - source / branch)
        return bisect(balance, 0.0, max(vctrl, 1e-3)) / branch

    def pmos_branch(vbp):
        balance = lambda source: (sizes["nvp"] * p.lookup("id", clip(source - vctrl, 0, vdd),
                                                          clip(source - vbp, 0.01, vdd))
                                  - (vdd - source) / branch)
        return (vdd - bisect(balance, max(vctrl, vbp), vdd)) / branch

    def diode(vbp):
        return sizes["pdiode"] * p.lookup("id", vdd - vbp, vdd - vbp, 2)

    balance = lambda vbp: diode(vbp) - (vbp / fixed + nmos_branch(vbp) - pmos_branch(vbp))
    return diode(bisect(balance, 0.0, vdd - 0.01))


def current_ratio(fixed, sizes, branch=BRANCH_RESISTOR, corner=CORNER, vdd=VDD, res_scale=1.0):
    current = lambda vctrl: reference_current(vctrl, fixed * res_scale, sizes, branch * res_scale,
                                              corner, vdd)
    return current(vdd - WINDOW_EDGE) / current(WINDOW_EDGE)


def fixed_resistor(sizes):
    ratio = lambda resistor: current_ratio(resistor, sizes)
    exact = bisect(lambda resistor: ratio(resistor) - IREF_RATIO, 1e3, 50e3, 40)
    return e24(exact), ratio(e24(exact))


def branch_resistor(fixed, sizes):
    # At mid-window the two branches nearly cancel and the fixed current alone
    # sets the bands, so the fixed resistor stays and the branches fall. The
    # largest branch that meets the crossing is kept, since smaller ones raise
    # Kvco and the enable kick at ff.
    corner, vdd, res_scale = CROSSING
    for branch in sorted(e24_values(1e3, BRANCH_RESISTOR), reverse=True):
        ratio = current_ratio(fixed, sizes, branch, corner, vdd, res_scale)
        if ratio >= CROSSING_RATIO:
            return branch, ratio
    raise SystemExit(f"no branch resistor reaches a ratio of {CROSSING_RATIO} at {corner}, "
                     f"{vdd} V and res_scale {res_scale}")


E24 = [1.0, 1.1, 1.2, 1.3, 1.5, 1.6, 1.8, 2.0, 2.2, 2.4, 2.7, 3.0,
       3.3, 3.6, 3.9, 4.3, 4.7, 5.1, 5.6, 6.2, 6.8, 7.5, 8.2, 9.1]


def e24(value):
    decade = 10 ** math.floor(math.log10(value))
    return min((abs(entry * decade - value), entry * decade) for entry in E24 + [10.0])[1]


def e24_values(low, high):
    decades = range(math.floor(math.log10(low)), math.ceil(math.log10(high)) + 1)
    values = {round(entry * 10 ** decade, 9) for decade in decades for entry in E24}
    return [value for value in values if low <= value <= high]


def scaled(sizes, copies):
    return {name: round(fins * copies) for name, fins in sizes.items()}


def enable_fins(current):
    on_resistance = 0.05 / nmos().lookup("id", VDD, 0.05)
    return round_up(current * on_resistance / ENABLE_DROP, 2)


# ------------------------------------------------------------------------------
# Check of the schematic
# ------------------------------------------------------------------------------

SCHEMATIC = tables.ROOT / "circuits" / "vco.sp"


def schematic_values(path=SCHEMATIC):
    """nfin of every device and the value of every R and C, by instance name."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: schematic not found")
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0][0] not in "NRC":
            continue
        if fields[0][0] == "N":
            found = re.search(r"\bnfin=(\d+)", line)
            values[fields[0]] = int(found.group(1)) if found else None
        else:
            found = re.fullmatch(r"\{([0-9.]+)([kf])\*(res|cap)_scale\}", fields[3]) if len(fields) > 3 else None
            values[fields[0]] = (found.group(1) + found.group(2)) if found else None
    return values


def expected_values(sizes, capacitors, branch, fixed):
    expected = {"Nvin": sizes["nvi"], "Nvip": sizes["nvp"], "Nvsw": sizes["enable"],
                "Nkick": sizes["kick"],
                "Rvin": kilohms(branch), "Rvip": kilohms(branch), "Rfix": kilohms(fixed)}
    for name in ("Npda", "Npdb"):
        expected[name] = sizes["pdiode"]
    for name in ("Npma", "Npmb"):
        expected[name] = sizes["pmirror"]
    for name in ("Nnda", "Nndb"):
        expected[name] = sizes["ndiode"]
    for stage in range(1, 6):
        expected[f"N{stage}ip"] = expected[f"N{stage}in"] = sizes["inverter"]
        for name in ("spa", "spb", "sna", "snb"):
            expected[f"N{stage}{name}"] = sizes["starve"]
        for line, capacitance in enumerate(capacitors, start=1):
            expected[f"C{stage}b{line}"] = f"{capacitance * 1e15:.1f}f"
            expected[f"N{stage}b{line}"] = switch_fins(capacitance, line)
            expected[f"N{stage}p{line}"] = BYPASS_FINS
    return expected


def kilohms(value):
    return f"{value / VTOI_COPIES / 1e3:.4g}k"


def check_schematic(expected, path=SCHEMATIC):
    found = schematic_values(path)
    wrong = [f"{name} {found.get(name, 'missing')} against {value}"
             for name, value in expected.items() if found.get(name) != value]
    if wrong:
        raise SystemExit(f"{path} departs from the sizes: " + ", ".join(wrong))
    return len(expected)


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
    fixed_r, _ = fixed_resistor(unit)
    branch, crossing_ratio = branch_resistor(fixed_r, unit)
    ratio = current_ratio(fixed_r, unit, branch)
    low_current = VTOI_COPIES * reference_current(VCTRL_LOW, fixed_r, unit, branch)
    top_current = VTOI_COPIES * reference_current(VCTRL_HIGH, fixed_r, unit, branch)
    sizes = scaled(unit, VTOI_COPIES)
    sizes["pmirror"] = sizes["ndiode"] = sizes["pdiode"]
    sizes["enable"] = enable_fins(ENABLE_MARGIN * top_current)
    sizes["kick"] = round(KICK_SHARE * sizes["nvi"])
    sizes["inverter"], sizes["starve"] = inverter, starve
    tap_nmos, tap_pmos = size_obuf.inverter(size_obuf.INPUT_FINS)

    rows = [
        ("ring inverter", inverter),
        ("ring starve, stack 2", starve),
        ("pmos diode, stack 2", sizes["pdiode"]),
        ("pmos mirror, stack 2", sizes["pmirror"]),
        ("nmos diode, stack 2", sizes["ndiode"]),
        ("nmos input", sizes["nvi"]),
        ("pmos input", sizes["nvp"]),
        ("enable switch", sizes["enable"]),
        ("enable kick dummy", sizes["kick"]),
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
    print(f"{'nmos and pmos branch':<24} {kilohms(branch):>7}")
    print(f"{'fixed current':<24} {kilohms(fixed_r):>7}")
    print(f"reference current {low_current * 1e6:.1f} to {top_current * 1e6:.1f} uA, "
          f"ratio {ratio:.2f}, ring mirror {starve / sizes['pdiode']:.2f}")
    corner, vdd, res_scale = CROSSING
    print(f"ratio {crossing_ratio:.2f} at {corner}, {vdd} V and res_scale {res_scale}, "
          f"at least {CROSSING_RATIO}")
    print()
    print(f"{'line':<6} {'capacitor':>10} {'switch':>7}")
    for line, capacitance in enumerate(capacitors, start=1):
        print(f"g{line:<5} {capacitance * 1e15:>8.1f}fF {switch_fins(capacitance, line):>7}")

    count = check_schematic(expected_values(sizes, capacitors, branch, fixed_r))
    print()
    print(f"{SCHEMATIC.name} holds these sizes on its {count} sized devices")


if __name__ == "__main__":
    main()
