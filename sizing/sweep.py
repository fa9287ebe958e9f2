# ------------------------------------------------------------------------------
# sweep.py   device and stage delay tables from ngspice
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import resource
import sys
import time
from pathlib import Path

from benches import spice
from sizing import tables

# device sweep
POLARITY     = {"nmos_lvt": 1, "pmos_lvt": -1}
STACKS       = (1, 2, 4)
CHECK_FINS   = 4
VGS_STEP     = 0.01
GATE_STEP    = 0.005
DRAIN_STEP   = 0.005
DRAIN_FINS   = 64
VDS_POINTS   = (0.01, 0.025, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35,
                0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7)
SCALE_LIMIT  = 0.02

# stage delay sweep
STAGE_FINS   = (1, 2, 4, 8)
STAGE_STACKS = (1, 2)
STAGE_LOADS  = (0.5, 1, 2, 4, 8)
STAGE_STARVE = (0.25, 0.35, 0.45, 0.55)

# transient windows, in units of the estimated stage delay
WINDOW       = 10
STEPS        = 25
SELF_LOAD    = 5
SETTLED      = 0.02
ATTEMPTS     = 3


class SweepError(RuntimeError):
    pass


def grid(top, step):
    count = int(math.floor(top / step + 1e-6))
    points = [round(index * step, 6) for index in range(count + 1)]
    if top - points[-1] > 1e-6:
        points.append(round(top, 6))
    return points


def drain_points(vdd):
    points = {round(value, 6) for value in VDS_POINTS if value < vdd - 0.005}
    points |= {round(vdd / 2, 6), round(vdd, 6)}
    return sorted(points)


# ------------------------------------------------------------------------------
# Device decks
# ------------------------------------------------------------------------------

def stack_lines(name, device, drain, gate, stack, fins):
    lines = []
    top = drain
    for index in range(1, stack + 1):
        bottom = "0" if index == stack else f"{name}_m{index}"
        lines.append(f"N{name}_{index} {top} {gate} {bottom} 0 {device} l=20n nfin={fins}")
        top = bottom
    return lines


def device_deck(corner, device, vdd, copy, gate_points, data):
    polarity = POLARITY[device]
    stack, drain, fins = copy
    lines = [f"{device} stack {stack} vds {drain:g} nfin {fins}",
             spice.corner_header(corner).rstrip(),
             "Vgate g0 0 dc 0"]

    # centre copy for id, gm and cgg, copies a step above and below in vds
    # for gds and cdd
    vectors = []
    for offset, label, width in ((0, "c", fins), (DRAIN_STEP, "p", fins * DRAIN_FINS),
                                 (-DRAIN_STEP, "m", fins * DRAIN_FINS)):
        lines.append(f"Vd{label} d{label} 0 dc {polarity * (drain + offset):.6g}")
        lines += stack_lines(label, device, f"d{label}", "g0", stack, width)
        vectors.append(f"vd{label}#branch")
    vectors += [f"@nc_{level}[qg]" for level in range(1, stack + 1)]
    vectors += ["@np_1[qd]", "@nm_1[qd]"]

    # The sweep runs down from full drive, so that deep subthreshold, where
    # the inner nodes of a stack barely conduct, starts from a solved point.
    first, last = gate_points[-1] + GATE_STEP, gate_points[0] - GATE_STEP
    lines.append(".save " + " ".join(vectors))
    lines += [".control",
              "set wr_singlescale",
              f"dc vgate {polarity * first:.6g} {polarity * last:.6g} {-polarity * GATE_STEP:.6g}",
              f"wrdata {data} " + " ".join(vectors),
              "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def read_columns(path, expected_rows, expected_columns):
    if not path.is_file():
        raise SweepError(f"{path} was not written")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}: unreadable line {line[:60]!r}") from None
        if len(values) != expected_columns:
            raise SweepError(f"{path}: {len(values)} columns, expected {expected_columns}")
        rows.append(values)
    if len(rows) != expected_rows:
        raise SweepError(f"{path}: {len(rows)} rows, expected {expected_rows}")
    return rows


def sweep_device(corner, device, vdd, workdir):
    polarity = POLARITY[device]
    drains = drain_points(vdd)
    gate_points = grid(vdd, VGS_STEP)
    copies = [(stack, drain, 1) for stack in STACKS for drain in drains]
    checks = [round(0.05, 6), round(vdd / 2, 6), round(vdd, 6)]
    copies += [(stack, drain, CHECK_FINS) for stack in STACKS for drain in checks]

    # One small deck a copy, since a shared deck at the cold corner falls
    # into gmin stepping in deep subthreshold and reports a singular matrix.
    # Branch currents resolve only to about 6e-14 A, so the drain step copies
    # carry DRAIN_FINS fins to lift gds in deep subthreshold clear of that.
    workdir.mkdir(parents=True, exist_ok=True)
    sweep_points = round((gate_points[-1] - gate_points[0]) / GATE_STEP) + 3
    points = {}
    for copy in copies:
        stack, drain, fins = copy
        name = f"{device}_s{stack}_v{drain:g}_f{fins}"
        data = workdir / f"{name}.dat"
        data.unlink(missing_ok=True)
        deck, vectors = device_deck(corner, device, vdd, copy, gate_points, data.name)
        spice.run(deck, workdir, name)

        table = read_columns(data, sweep_points, 1 + len(vectors))
        table.sort(key=lambda row: polarity * row[0])
        gates = [polarity * row[0] for row in table]
        column = {vector: [row[1 + index] for row in table] for index, vector in enumerate(vectors)}

        # Branch currents flow into the positive node of the source, so the
        # drain current is the negated branch for nmos and the branch for pmos.
        # Gate and drain voltages are magnitudes here, so pmos charges change
        # sign against them.
        current = [-polarity * value for value in column["vdc#branch"]]
        plus = [-polarity * value for value in column["vdp#branch"]]
        minus = [-polarity * value for value in column["vdm#branch"]]
        charge = [sum(values) for values in
                  zip(*(column[f"@nc_{level}[qg]"] for level in range(1, stack + 1)))]
        drain_plus = column["@np_1[qd]"]
        drain_minus = column["@nm_1[qd]"]

        for gate in gate_points:
            at = min(range(len(gates)), key=lambda position: abs(gates[position] - gate))
            if abs(gates[at] - gate) > 1e-6 or at == 0 or at == len(gates) - 1:
                raise SweepError(f"{name}: vgs {gate:g} is not an inner point of the sweep")
            span = gates[at + 1] - gates[at - 1]
            figures = {
                "id":  current[at],
                "gm":  (current[at + 1] - current[at - 1]) / span,
                "gds": (plus[at] - minus[at]) / (2 * DRAIN_STEP * DRAIN_FINS),
                "cgg": polarity * (charge[at + 1] - charge[at - 1]) / span,
                "cdd": polarity * (drain_plus[at] - drain_minus[at]) / (2 * DRAIN_STEP * DRAIN_FINS),
            }
            for quantity, value in figures.items():
                if not math.isfinite(value) or value <= 0:
                    raise SweepError(f"{name}: vgs {gate:g} gives {quantity} = {value:g}")
            figures["gm_id"] = figures["gm"] / figures["id"]
            points[copy + (gate,)] = figures

    rows = []
    for stack in STACKS:
        for gate in gate_points:
            for drain in drains:
                figures = points[(stack, drain, 1, gate)]
                rows.append([stack, gate, drain] + [figures[name] for name in tables.QUANTITIES])

    scaling = []
    for stack in STACKS:
        for drain in checks:
            for quantity in ("id", "gm", "gds", "cgg", "cdd"):
                ratios = [points[(stack, drain, CHECK_FINS, gate)][quantity]
                          / (CHECK_FINS * points[(stack, drain, 1, gate)][quantity])
                          for gate in gate_points if gate >= 0.2]
                scaling.append([device, stack, drain, quantity, min(ratios), max(ratios)])
    return rows, scaling


def write_device(path, device, rows):
    gate_axis, drain_axis = tables.AXES[device]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["stack", gate_axis, drain_axis] + list(tables.QUANTITIES))
        for stack, gate, drain, *figures in rows:
            writer.writerow([stack, f"{gate:.4f}", f"{drain:.4f}"] + [f"{value:.6e}" for value in figures])


# ------------------------------------------------------------------------------
# Stage delay decks
# ------------------------------------------------------------------------------

def stage_subcircuit(nfin, stack):
    lines = [".subckt stage in out vdd vss bias_n bias_p"]
    top = "vdd"
    for index in range(1, stack + 1):
        lines.append(f"Np{index} p{index} bias_p {top} vdd pmos_lvt l=20n nfin={nfin}")
        top = f"p{index}"
    lines.append(f"Npi out in {top} vdd pmos_lvt l=20n nfin={nfin}")
    bottom = "vss"
    for index in range(1, stack + 1):
        lines.append(f"Nn{index} n{index} bias_n {bottom} vss nmos_lvt l=20n nfin={nfin}")
        bottom = f"n{index}"
    lines.append(f"Nni out in {bottom} vss nmos_lvt l=20n nfin={nfin}")
    lines.append(".ends stage")
    return lines


def stage_deck(corner, vdd, nfin, stack, load_ff, vstarve, scale):
    start = scale
    second = start + WINDOW * scale
    stop = second + WINDOW * scale
    half = vdd / 2

    # s0 shapes the source edge, s1 drives the stage under test, s3 loads it
    lines = [f"stage nfin {nfin} stack {stack} load {load_ff} fF vstarve {vstarve:g}",
             spice.corner_header(corner).rstrip(),
             ".options method=trap"]
    lines += stage_subcircuit(nfin, stack)
    lines += [f"Vsupply vdd 0 {vdd:.6g}",
              f"Vbias_n bias_n 0 {vstarve:.6g}",
              f"Vbias_p bias_p 0 {vdd - vstarve:.6g}",
              f"Vin in 0 pwl(0 0 {start:.4e} 0 {2 * start:.4e} {vdd:.6g} "
              f"{second:.4e} {vdd:.6g} {second + start:.4e} 0)"]
    nodes = ["in", "s0", "s1", "s2", "s3"]
    for index in range(4):
        lines.append(f"X{index} {nodes[index]} {nodes[index + 1]} vdd 0 bias_n bias_p stage")
        lines.append(f"Cload{index} {nodes[index + 1]} 0 {load_ff:g}f")

    # Nodesets put the first solution next to the answer, since gmin
    # stepping from zero can pass through a singular matrix.
    levels = {"s0": vdd, "s1": 0, "s2": vdd, "s3": 0}
    nodesets = []
    for index, node in enumerate(nodes[1:]):
        nodesets.append(f"v({node})={levels[node]:.6g}")
        nodesets += [f"v(x{index}.p{level})={vdd:.6g}" for level in range(1, stack + 1)]
        nodesets += [f"v(x{index}.n{level})=0" for level in range(1, stack + 1)]
    lines.append(".nodeset " + " ".join(nodesets))
    lines += [f".tran {scale / STEPS:.4e} {stop:.4e} 0 {scale / STEPS:.4e}",
              f".meas tran fall_delay trig v(s1) val={half:.6g} rise=1 targ v(s2) val={half:.6g} fall=1",
              f".meas tran rise_delay trig v(s1) val={half:.6g} fall=1 targ v(s2) val={half:.6g} rise=1",
              f".meas tran low_end find v(s2) at={second:.4e}",
              f".meas tran high_end find v(s2) at={stop - 0.01 * scale:.4e}",
              ".end"]
    return "\n".join(lines) + "\n"


def stage_scale(nmos, pmos, vdd, nfin, stack, load_ff, vstarve):
    # Upper bound on one stage delay: the starve stack and the inverter
    # device are taken as one longer stack, all gates at vstarve.
    series = {1: 2, 2: 4}[stack]
    drive = min(table.lookup("id", vstarve, vdd / 2, series) for table in (nmos, pmos))
    self_load = SELF_LOAD * sum(table.lookup(name, vdd, vdd / 2)
                                for table in (nmos, pmos) for name in ("cgg", "cdd"))
    charge = (load_ff * 1e-15 + nfin * self_load) * vdd / 2
    return charge / (nfin * drive)


def measure_stage(corner, vdd, nfin, stack, load_ff, vstarve, scale, workdir):
    name = f"stage_n{nfin}_s{stack}_l{load_ff:g}_v{vstarve:g}"
    for attempt in range(ATTEMPTS):
        deck = stage_deck(corner, vdd, nfin, stack, load_ff, vstarve, scale)
        try:
            log = spice.run(deck, workdir, name)
        except spice.SimulationError:
            # A window too short for the edge leaves a measure without a
            # crossing, so that case alone is retried on a longer window.
            text = (workdir / f"{name}.log").read_text()
            if "error: measure" not in text.lower() or attempt == ATTEMPTS - 1:
                raise
            scale *= 4
            continue
        figures = spice.parse_figures(log, ["fall_delay", "rise_delay", "low_end", "high_end"])
        if figures["low_end"] < SETTLED * vdd and figures["high_end"] > (1 - SETTLED) * vdd:
            fall = figures["fall_delay"] * 1e12
            rise = figures["rise_delay"] * 1e12
            if fall <= 0 or rise <= 0:
                raise SweepError(f"{name}: delay not positive (rise {rise:g}, fall {fall:g} ps)")
            return [nfin, stack, load_ff, vstarve, rise, fall, (rise + fall) / 2], attempt
        scale *= 4
    raise SweepError(f"{name}: output did not settle in {ATTEMPTS} windows")


def sweep_stages(corner, vdd, nmos, pmos, workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    rows = []
    retries = 0
    for nfin in STAGE_FINS:
        for stack in STAGE_STACKS:
            for load_ff in STAGE_LOADS:
                for vstarve in STAGE_STARVE + (vdd,):
                    scale = stage_scale(nmos, pmos, vdd, nfin, stack, load_ff, vstarve)
                    row, attempt = measure_stage(corner, vdd, nfin, stack, load_ff, vstarve,
                                                 scale, workdir)
                    rows.append(row)
                    retries += attempt
    print(f"stage_retries = {retries}")
    return rows


def write_stages(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(list(tables.STAGE_KEYS) + list(tables.STAGE_FIGURES))
        for nfin, stack, load_ff, vstarve, *figures in rows:
            writer.writerow([nfin, stack, f"{load_ff:g}", f"{vstarve:.4f}"]
                            + [f"{value:.4f}" for value in figures])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(corner, out):
    vdd = float(spice.corners()[corner]["vdd"])
    out.mkdir(parents=True, exist_ok=True)
    runs = out / "runs"
    started = time.monotonic()

    scaling = []
    for device in tables.DEVICES:
        rows, checks = sweep_device(corner, device, vdd, runs / device)
        write_device(out / f"{device}.csv", device, rows)
        scaling += checks

    with open(out / "fin_scaling.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "stack", "vds", "quantity", "ratio_min", "ratio_max"])
        for device, stack, drain, quantity, low, high in scaling:
            writer.writerow([device, stack, f"{drain:.4f}", quantity, f"{low:.5f}", f"{high:.5f}"])
    worst = max(abs(ratio - 1) for row in scaling for ratio in row[4:])
    print(f"fin_scaling_error_pct = {100 * worst:.4f}")
    if worst > SCALE_LIMIT:
        raise SweepError(f"figures per fin at nfin {CHECK_FINS} are off by {100 * worst:.2f}%")

    nmos = tables.read_device(out / "nmos_lvt.csv", "nmos_lvt")
    pmos = tables.read_device(out / "pmos_lvt.csv", "pmos_lvt")
    write_stages(out / "stage_delay.csv", sweep_stages(corner, vdd, nmos, pmos, runs / "stage"))
    tables.read_stage_delay(out / "stage_delay.csv")

    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


def main():
    parser = argparse.ArgumentParser(description="Sweep device and stage delay tables at one corner.")
    parser.add_argument("--corner", required=True, choices=sorted(spice.corners()))
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args()
    try:
        run(args.corner, args.out)
    except (spice.SimulationError, SweepError, tables.TableError) as error:
        sys.exit(f"sweep: {error}")


if __name__ == "__main__":
    main()
