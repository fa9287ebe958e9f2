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
STEP_SS   = 19e-12        # table step at ss, steps near 15 ps at tt
CODE_ZERO = 120e-12       # table code 0 at ss, the row's 170 less 50 for layout wire
SETTLE    = 12e-12        # fixed stage edge at ss
SWITCH_RC = 6e-12         # switch resistance times its cell at ss
PLATE_VDS = 0.01          # the tables' least drain voltage, plate at vss
SWING     = 41            # points of the node's swing, 0 to vdd
RAMP      = 165e-12       # switch gate time constant at tt, gates near their final level
LINE      = 8             # switches on a code line of minimum buffers
LEAK      = 1e-8          # plate resistor's current from a high node
WIRE      = 0.30e-15      # the sign-off's 2x wire load on every net
FINS      = (1, 2, 4)     # plain inverters the stage table covers
STAGES    = 4             # switched stages
BUFFER    = 1             # code line buffer fins
SHORT     = 1             # plate short fins

# cells of each bit on x1 to x4
PLACES    = {0: (0, 0, 0, 1), 1: (0, 1, 1, 0), 2: (1, 1, 1, 1), 3: (2, 2, 2, 2), 4: (4, 4, 4, 4)}
CELLS     = {bit: sum(places) for bit, places in PLACES.items()}
PER_NODE  = [sum(places[node] for places in PLACES.values()) for node in range(STAGES)]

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


def off_cell(corner, switch_fins):
    """What an off cell leaves on its node: the plate's wire and the drains
    of its switch and short. The cell's own gate sees no voltage."""
    return WIRE + switch_fins * drain(corner, "nmos_lvt") + SHORT * drain(corner, "pmos_lvt")


def line_load(switches, switch_fins):
    """Switch gate line at tt with the gates near their final level, on
    switches over a plate at vss and shorts held off."""
    on = tables.device("tt", "nmos_lvt").lookup("cgg", VDD["tt"], PLATE_VDS)
    off = tables.device("tt", "pmos_lvt").lookup("cgg", 0.0, PLATE_VDS)
    return switches * (switch_fins * on + SHORT * off) + WIRE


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


def output_load(corner):
    return WIRE + sum(count * gate(corner, name) for name, count in LOAD_FINS.items())


def code_zero(corner, size):
    """Rising delay at code 0 by the stage table, every cell off."""
    drive, output = size["drive_fins"], size["output_fins"]
    off = off_cell(corner, size["switch_fins"])
    delay = inverter_delay(corner, size["input_fins"],
                           WIRE + pair_gate(corner, drive) + pair_drain(corner, size["input_fins"]))
    for node, cells in enumerate(PER_NODE):
        following = output if node == STAGES - 1 else drive
        delay += inverter_delay(corner, drive, WIRE + pair_gate(corner, following)
                                + pair_drain(corner, drive) + cells * off)
    return delay + inverter_delay(corner, output, output_load(corner) + pair_drain(corner, output))


def stage_sizes(drive):
    """Cell, switch and input stage for switched stages of drive fins."""
    size = {"drive_fins": drive}

    # one cell is one step
    size["cell_fins"] = round(STEP_SS / (delay_slope("ss", drive) * cell_gate("ss")))
    switched = size["cell_fins"] * cell_gate("ss")
    size["switch_fins"] = max(1, math.ceil(switch_resistance("ss") * switched / SWITCH_RC - 1e-9))

    # input stage drives one switched stage and wire
    size["input_fins"] = fixed_stage(lambda fins: WIRE + pair_gate("ss", drive) + pair_drain("ss", fins))

    # output stage drives the detector, two flops and wire
    size["output_fins"] = fixed_stage(lambda fins: output_load("ss") + pair_drain("ss", fins))
    return size


def size_all():
    # Every off cell leaves its plate's wire on its node whatever its size,
    # so the fewest stage fins that bring code 0 under CODE_ZERO.
    for drive in FINS:
        size = stage_sizes(drive)
        if code_zero("ss", size) <= CODE_ZERO:
            break
    else:
        raise SizingError(f"no switched stage of {FINS[-1]} fins or fewer brings code 0 "
                          f"under {CODE_ZERO * 1e12:g} ps at ss")

    # Code lines of up to LINE switches take minimum buffers, and bit 4's
    # sixteen a buffer of twice the fins. Each resistor holds its line's
    # time constant under RAMP.
    size["buffer_fins"] = BUFFER
    size["buffer4_fins"] = BUFFER * math.ceil(CELLS[4] / LINE)
    size["ramp_ohm"] = math.floor(RAMP / line_load(LINE, size["switch_fins"]) / 1e3) * 1e3
    size["ramp4_ohm"] = math.floor(RAMP / line_load(CELLS[4], size["switch_fins"]) / 1e3) * 1e3

    # plate resistor, a DC path for a plate whose short is off
    size["leak_ohm"] = 10.0 ** math.ceil(math.log10(max(VDD.values()) / LEAK))
    return size


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

DEVICE  = re.compile(r"^(N\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+l=20n\s+nfin=(\d+)", re.M)
ELEMENT = re.compile(r"^([CR]\S+)\s+(\S+)\s+(\S+)\s+\{([0-9.]+)(f|k|meg|g)\*", re.M)
UNIT    = {"f": 1e-15, "k": 1e3, "meg": 1e6, "g": 1e9}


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
    if one([name for name in devices if re.fullmatch(r"N\d+h\d+", name)], "shorts") != SHORT:
        raise SizingError(f"{Path(path).name}: shorts are not {SHORT} fin")

    counts = {bit: 0 for bit in CELLS}
    places = {bit: [0] * STAGES for bit in CELLS}
    for name in switches:
        line = devices[name].group(3)
        bit = int(line[1:]) if re.fullmatch(r"g\d", line) else -1
        if bit not in counts:
            raise SizingError(f"{Path(path).name}: {name} is switched by {line}")
        counts[bit] += 1
        stage = int(re.match(r"N(\d+)s", name).group(1))
        if 1 <= stage <= STAGES:
            places[bit][stage - 1] += 1
    if counts != CELLS:
        raise SizingError(f"{Path(path).name}: cells by bit {counts}, binary needs {CELLS}")
    for bit, drawn_places in places.items():
        if tuple(drawn_places) != PLACES[bit]:
            raise SizingError(f"{Path(path).name}: bit {bit} has {tuple(drawn_places)} cells "
                              f"on x1 to x{STAGES}, {PLACES[bit]} expected")
    plates = sorted(devices[name].group(2) for name in cells)
    if plates != sorted(devices[name].group(2) for name in switches):
        raise SizingError(f"{Path(path).name}: {len(cells)} cells and {len(switches)} switches "
                          f"on other plates")

    missing = [f"Rg{bit}" for bit in CELLS if f"Rg{bit}" not in elements]
    if missing:
        raise SizingError(f"{Path(path).name}: gate ramp {', '.join(missing)} missing")
    ramp = {bit: float(elements[f"Rg{bit}"].group(4)) * UNIT[elements[f"Rg{bit}"].group(5)]
            for bit in CELLS}
    ramps = {ramp[bit] for bit in CELLS if CELLS[bit] <= LINE}
    if len(ramps) != 1:
        raise SizingError(f"{Path(path).name}: the gate ramps of bits 0 to 3 differ")
    drawn["ramp_ohm"] = ramps.pop()
    drawn["ramp4_ohm"] = ramp[4]
    drawn["buffer_fins"] = one([f"Nc{bit}{stage}{kind}" for bit in CELLS if CELLS[bit] <= LINE
                                for stage in "ab" for kind in "np"] + ["Nc4an", "Nc4ap"],
                               "code line buffers")
    drawn["buffer4_fins"] = one(["Nc4bn", "Nc4bp"], "bit 4 line drivers")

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
    try:
        size = size_all()
    except (SizingError, tables.TableError) as error:
        sys.exit(f"size_refdel: {error}")
    print(f"{'stage fins':<10} {'cell fins':>10} {'switch fins':>12} {'code 0 ss ps':>13}")
    for drive in FINS:
        trial = stage_sizes(drive)
        print(f"{drive:<10} {trial['cell_fins']:>10} {trial['switch_fins']:>12} "
              f"{code_zero('ss', trial) * 1e12:>13.1f}")
    print()

    drive = size["drive_fins"]
    print(f"{'corner':<8} {'ps/fF':>8} {'cell aF/fin':>12} {'step ps':>8} {'switch kOhm':>12} "
          f"{'off cell fF':>12} {'code 0 ps':>10}")
    for corner in VDD:
        step = delay_slope(corner, drive) * cell_gate(corner) * size["cell_fins"]
        print(f"{corner:<8} {delay_slope(corner, drive) * 1e-3:>8.2f} "
              f"{cell_gate(corner) * 1e18:>12.1f} {step * 1e12:>8.1f} "
              f"{switch_resistance(corner) * 1e-3:>12.2f} "
              f"{off_cell(corner, size['switch_fins']) * 1e15:>12.3f} "
              f"{code_zero(corner, size) * 1e12:>10.1f}")
    print()

    print(f"{'code line':<10} {'switches':>9} {'load fF':>8} {'kOhm':>6} {'tau ps':>7}")
    for bit, cells in CELLS.items():
        ohm = size["ramp4_ohm"] if cells > LINE else size["ramp_ohm"]
        load = line_load(cells, size["switch_fins"])
        print(f"{'bit ' + str(bit):<10} {cells:>9} {load * 1e15:>8.2f} {ohm * 1e-3:>6.0f} "
              f"{ohm * load * 1e12:>7.1f}")
    print()
    print(f"{'size':<32} {'value':>8}")
    rows = [
        ("N1n..N4p switched stages, fins", size["drive_fins"]),
        ("N1c1.. cell capacitor, fins", size["cell_fins"]),
        ("N1s1.. cell switch, fins", size["switch_fins"]),
        ("N1h1.. plate short, fins", SHORT),
        ("Ninn Ninp input stage, fins", size["input_fins"]),
        ("Noutn Noutp output, fins", size["output_fins"]),
        ("Nc0an..Nc3bp buffers, fins", size["buffer_fins"]),
        ("Nc4bn Nc4bp bit 4 driver, fins", size["buffer4_fins"]),
        ("Rg0..Rg3 gate ramp, kOhm", size["ramp_ohm"] * 1e-3),
        ("Rg4 gate ramp, kOhm", size["ramp4_ohm"] * 1e-3),
        ("R1l1.. plate resistor, MOhm", size["leak_ohm"] * 1e-6),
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
