# ------------------------------------------------------------------------------
# size_refdel.py   reference delay line sizes from the device tables
# ------------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import tables

NETLIST   = Path(__file__).resolve().parent.parent / "circuits" / "refdel.sp"

# targets
STEP_SS   = 28e-12        # table step at ss, 2 ps under the row's 30
SETTLE    = 12e-12        # fixed stage edge at ss
SWITCH_RC = 6e-12         # switch resistance times its cell at ss
PLATE_VDS = 0.01          # the tables' least drain voltage, plate at vss
SWING     = 41            # points of the node's swing, 0 to vdd
RAMP      = 150e-12       # switch gate time constant at tt, bit 3
LEAK      = 1e-9          # plate resistor's current from a high node
DRIVE     = 1             # switched stage fins, least fixed load
WIRE      = 0.30e-15      # the sign-off's 2x wire load on every net
FINS      = (1, 2, 4)     # plain inverters the stage table covers
STAGES    = 4             # switched stages
CELLS     = {0: 1, 1: 2, 2: 4, 3: 8}

VDD       = {"tt": 0.700, "ss": 0.665, "ff": 0.735}

# Gate fins on out, from the detector and the kit netlist: detector ref
# 3 nmos and 1 pmos, flop clock 2 and 2, flop data 3 and 3.
LOAD_FINS = {"nmos_lvt": 8, "pmos_lvt": 6}


class SizingError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Device figures
# ------------------------------------------------------------------------------

def gate(corner, name):
    return tables.gate_capacitance(corner, name, VDD[corner])


def drain(corner, name):
    return tables.drain_capacitance(corner, name, VDD[corner])


def inverter_delay(corner, fins, load):
    # The table's stage is two devices in series, so a plain inverter of
    # fins is read as a stage of twice the fins.
    load_ff = max(load * 1e15, 0.5)
    return tables.stage_delay(corner, 2 * fins, 1, load_ff)["delay_ps"] * 1e-12


def delay_slope(corner, fins):
    """Delay per farad of load on a plain inverter, between 1 and 2 fF."""
    return (inverter_delay(corner, fins, 2e-15) - inverter_delay(corner, fins, 1e-15)) / 1e-15


def cell_gate(corner):
    """Gate capacitance of one fin of cell, plate at vss, averaged over the
    node's swing from vss to vdd. Below threshold it is the overlap alone."""
    vdd = VDD[corner]
    table = tables.device(corner, "nmos_lvt")
    points = [vdd * index / (SWING - 1) for index in range(SWING)]
    values = [table.lookup("cgg", vgs, PLATE_VDS) for vgs in points]
    return sum((values[index] + values[index + 1]) / 2 for index in range(SWING - 1)) / (SWING - 1)


def switch_resistance(corner):
    vdd = VDD[corner]
    return 0.05 / tables.device(corner, "nmos_lvt").lookup("id", vdd, 0.05)


def pair_gate(corner, fins):
    return fins * (gate(corner, "nmos_lvt") + gate(corner, "pmos_lvt"))


def pair_drain(corner, fins):
    return fins * (drain(corner, "nmos_lvt") + drain(corner, "pmos_lvt"))


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def fixed_stage(load_of):
    """Fewest fins whose edge settles within SETTLE at ss."""
    for fins in FINS:
        if inverter_delay("ss", fins, load_of(fins)) <= SETTLE:
            return fins
    raise SizingError(f"no inverter of {FINS[-1]} fins or fewer settles in {SETTLE * 1e12:g} ps")


def size_all():
    size = {"drive_fins": DRIVE}

    # one cell is one step, on a stage of DRIVE fins
    size["cell_fins"] = round(STEP_SS / (delay_slope("ss", DRIVE) * cell_gate("ss")))
    switched = size["cell_fins"] * cell_gate("ss")
    size["switch_fins"] = max(1, math.ceil(switch_resistance("ss") * switched / SWITCH_RC - 1e-9))

    # input stage drives one switched stage and wire
    size["input_fins"] = fixed_stage(lambda fins: WIRE + pair_gate("ss", DRIVE) + pair_drain("ss", fins))

    # output stage drives the detector, two flops and wire
    load = WIRE + sum(count * gate("ss", name) for name, count in LOAD_FINS.items())
    size["output_fins"] = fixed_stage(lambda fins: load + pair_drain("ss", fins))

    # switch gate line of bit 3, eight switches, eight shorts and wire
    line = CELLS[3] * (size["switch_fins"] * gate("tt", "nmos_lvt") + gate("tt", "pmos_lvt")) + WIRE
    size["ramp_ohm"] = round(RAMP / line, -4)

    # plate resistor, a DC path for a plate whose short is off
    size["leak_ohm"] = 10.0 ** math.ceil(math.log10(max(VDD.values()) / LEAK))
    return size


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

DEVICE  = re.compile(r"^(N\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+l=20n\s+nfin=(\d+)", re.M)
ELEMENT = re.compile(r"^([CR]\S+)\s+(\S+)\s+(\S+)\s+\{([0-9.]+)([fkg])\*", re.M)
UNIT    = {"f": 1e-15, "k": 1e3, "g": 1e9}


def subcircuit(path=NETLIST):
    text = Path(path).read_text()
    found = re.search(r"^\.subckt refdel .*?^\.ends refdel", text, re.M | re.S)
    if not found:
        raise SizingError(f"{Path(path).name}: no subcircuit refdel")
    return found.group(0)


def stage_lines(text, stage):
    """The drawn lines of one switched stage, its driver, cells and wire."""
    pattern = re.compile(rf"^(N{stage}[nphsc]|R{stage}l|Cw{stage}c|Cwx{stage}\s).*$", re.M)
    return [match.group(0).split("$")[0].rstrip() for match in pattern.finditer(text)]


def read_netlist(path=NETLIST):
    """Sizes as drawn. Every cell and every switched stage must agree."""
    text = subcircuit(path)
    devices = {match.group(1): match for match in DEVICE.finditer(text)}
    elements = {match.group(1): match for match in ELEMENT.finditer(text)}

    def fins(name):
        if name not in devices:
            raise SizingError(f"{Path(path).name}: device {name} not found")
        return int(devices[name].group(7))

    def one(names, label):
        values = {fins(name) for name in names}
        if len(values) != 1:
            raise SizingError(f"{Path(path).name}: {label} differ ({', '.join(map(str, sorted(values)))} fins)")
        return values.pop()

    drawn = {
        "drive_fins":  one([f"N{k}{kind}" for k in range(1, STAGES + 1) for kind in "np"], "stage drivers"),
        "input_fins":  one(["Ninn", "Ninp"], "input devices"),
        "output_fins": one(["Noutn", "Noutp"], "output devices"),
    }

    cells = [name for name in devices if re.fullmatch(r"N\d+c\d+", name)]
    if not cells:
        raise SizingError(f"{Path(path).name}: no cells")
    drawn["cell_fins"] = one(cells, "cells")
    for name in cells:
        drain, gate_node, source = devices[name].group(2, 3, 4)
        stage = re.match(r"N(\d+)c", name).group(1)
        if gate_node != f"x{stage}" or drain != source or devices[name].group(6) != "nmos_lvt":
            raise SizingError(f"{Path(path).name}: {name} is not an nmos gate on x{stage} over one plate")
    switches = [name for name in devices if re.fullmatch(r"N\d+s\d+", name)]
    drawn["switch_fins"] = one(switches, "switches")
    one([name for name in devices if re.fullmatch(r"N\d+h\d+", name)], "shorts")

    counts = {bit: 0 for bit in CELLS}
    for name in switches:
        line = devices[name].group(3)
        bit = int(line[1:]) if re.fullmatch(r"g\d", line) else -1
        if bit not in counts:
            raise SizingError(f"{Path(path).name}: {name} is switched by {line}")
        counts[bit] += 1
    if counts != CELLS:
        raise SizingError(f"{Path(path).name}: cells by bit {counts}, binary needs {CELLS}")
    plates = sorted(devices[name].group(2) for name in cells)
    if plates != sorted(devices[name].group(2) for name in switches):
        raise SizingError(f"{Path(path).name}: {len(cells)} cells and {len(switches)} switches "
                          f"on other plates")

    ramps = {float(elements[f"Rg{bit}"].group(4)) for bit in CELLS if f"Rg{bit}" in elements}
    if len(ramps) != 1 or any(f"Rg{bit}" not in elements for bit in CELLS):
        raise SizingError(f"{Path(path).name}: the four gate ramps are missing or differ")
    drawn["ramp_ohm"] = ramps.pop() * 1e3

    leaks = {}
    for name in cells:
        stage, index = re.match(r"N(\d+)c(\d+)", name).groups()
        element = elements.get(f"R{stage}l{index}")
        if element is None or element.group(2) != devices[name].group(2) or element.group(3) != "vss":
            raise SizingError(f"{Path(path).name}: plate of {name} has no resistor R{stage}l{index} to vss")
        leaks[element.group(1)] = float(element.group(4)) * UNIT[element.group(5)]
    if len(set(leaks.values())) != 1:
        raise SizingError(f"{Path(path).name}: plate resistors differ")
    drawn["leak_ohm"] = leaks.popitem()[1]
    return drawn


def differences(size, drawn):
    rows = []
    for key, value in size.items():
        if not math.isclose(value, drawn[key], rel_tol=0.005):
            rows.append(f"{key}: sized {value:g}, drawn {drawn[key]:g}")
    return rows


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main():
    size = size_all()
    print(f"{'corner':<8} {'ps/fF 1 fin':>12} {'cell aF/fin':>12} {'step ps':>8} {'switch kOhm':>12}")
    for corner in VDD:
        step = delay_slope(corner, DRIVE) * cell_gate(corner) * size["cell_fins"]
        print(f"{corner:<8} {delay_slope(corner, DRIVE) * 1e-3:>12.2f} "
              f"{cell_gate(corner) * 1e18:>12.1f} {step * 1e12:>8.1f} "
              f"{switch_resistance(corner) * 1e-3:>12.2f}")
    print()
    print(f"{'size':<32} {'value':>8}")
    rows = [
        ("N1n..N4p switched stages, fins", size["drive_fins"]),
        ("N1c1.. cell capacitor, fins", size["cell_fins"]),
        ("N1s1.. cell switch, fins", size["switch_fins"]),
        ("Ninn Ninp input stage, fins", size["input_fins"]),
        ("Noutn Noutp output, fins", size["output_fins"]),
        ("Rg0..Rg3 gate ramp, kOhm", size["ramp_ohm"] * 1e-3),
        ("R1l1.. plate resistor, GOhm", size["leak_ohm"] * 1e-9),
    ]
    for name, value in rows:
        print(f"{name:<32} {value:>8.4g}")

    try:
        drawn = read_netlist()
    except SizingError as error:
        sys.exit(f"size_refdel: {error}")
    wrong = differences(size, drawn)
    if wrong:
        sys.exit("size_refdel: the netlist differs from the sizes\n  " + "\n  ".join(wrong))
    print(f"\n{NETLIST.name} matches")


if __name__ == "__main__":
    main()
