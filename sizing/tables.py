# ------------------------------------------------------------------------------
# tables.py   device and stage delay table lookup
# ------------------------------------------------------------------------------

import csv
import math
from bisect import bisect_right
from pathlib import Path

ROOT          = Path(__file__).resolve().parent.parent
TABLE_ROOT    = ROOT / "build" / "tables"

DEVICES       = ("nmos_lvt", "pmos_lvt")
AXES          = {"nmos_lvt": ("vgs", "vds"), "pmos_lvt": ("vsg", "vsd")}
QUANTITIES    = ("id", "gm", "gds", "gm_id", "cgg", "cdd")
STAGE_KEYS    = ("nfin", "stack", "load_ff", "vstarve")
STAGE_FIGURES = ("rise_ps", "fall_ps", "delay_ps")

# Requests within EDGE of a table's end count as on it, so that a corner's
# vdd matches the last grid point despite rounding.
EDGE          = 1e-9

_cache = {}


class TableError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: table not found (make tables)")

    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise TableError(f"{path}: empty file")
        header = [name.strip() for name in header]
        missing = [name for name in columns if name not in header]
        if missing:
            raise TableError(f"{path}: missing column {', '.join(missing)}")
        positions = [header.index(name) for name in columns]

        rows = []
        for line_number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(header):
                raise TableError(f"{path}: line {line_number} has {len(fields)} fields, "
                                 f"the header has {len(header)}")
            try:
                values = [float(fields[position]) for position in positions]
            except ValueError:
                raise TableError(f"{path}: line {line_number} is not numeric") from None
            if not all(math.isfinite(value) for value in values):
                raise TableError(f"{path}: line {line_number} holds a value that is not finite")
            rows.append(values)

    if not rows:
        raise TableError(f"{path}: no data rows")
    return rows


def cached(path, reader):
    path = Path(path)
    try:
        stamp = path.stat()
    except FileNotFoundError:
        raise TableError(f"{path}: table not found (make tables)") from None
    key = (str(path.resolve()), stamp.st_mtime_ns, stamp.st_size)
    if key not in _cache:
        _cache[key] = reader(path)
    return _cache[key]


def grid(path, keys, points, label):
    axes = [sorted({point[index] for point in points}) for index in range(len(keys))]
    expected = math.prod(len(axis) for axis in axes)
    if len(points) != expected:
        raise TableError(f"{path}: {label} has {len(points)} distinct points, "
                         f"a full grid over {', '.join(keys)} needs {expected}")
    return axes


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def bracket(axis, value, name, path):
    if value < axis[0] - EDGE or value > axis[-1] + EDGE:
        raise TableError(f"{path}: {name} = {value:g} is outside the table "
                         f"({axis[0]:g} to {axis[-1]:g})")
    if len(axis) == 1:
        return 0, 0, 0.0
    upper = min(max(bisect_right(axis, value), 1), len(axis) - 1)
    lower = upper - 1
    weight = (value - axis[lower]) / (axis[upper] - axis[lower])
    return lower, upper, min(max(weight, 0.0), 1.0)


def interpolate(values, axes, point, names, path):
    brackets = [bracket(axis, value, name, path) for axis, value, name in zip(axes, point, names)]
    total = 0.0
    for vertex in range(2 ** len(brackets)):
        index = []
        weight = 1.0
        for position, (lower, upper, fraction) in enumerate(brackets):
            if vertex >> position & 1:
                index.append(upper)
                weight *= fraction
            else:
                index.append(lower)
                weight *= 1.0 - fraction
        if weight:
            total += weight * values[tuple(index)]
    return total


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

class DeviceTable:

    def __init__(self, path, name, rows):
        self.path = Path(path)
        self.name = name
        self.gate_axis, self.drain_axis = AXES[name]
        self.stacks = {}

        by_stack = {}
        for row in rows:
            stack, gate, drain = row[0], row[1], row[2]
            if stack != int(stack) or stack < 1:
                raise TableError(f"{self.path}: stack {stack:g} is not a whole count")
            points = by_stack.setdefault(int(stack), {})
            if (gate, drain) in points:
                raise TableError(f"{self.path}: stack {int(stack)} repeats "
                                 f"{self.gate_axis} = {gate:g}, {self.drain_axis} = {drain:g}")
            points[(gate, drain)] = dict(zip(QUANTITIES, row[3:]))

        for stack, points in by_stack.items():
            axes = grid(self.path, (self.gate_axis, self.drain_axis), list(points), f"stack {stack}")
            values = {}
            for quantity in QUANTITIES:
                values[quantity] = {(i, j): points[(gate, drain)][quantity]
                                    for i, gate in enumerate(axes[0])
                                    for j, drain in enumerate(axes[1])}
            self.stacks[stack] = (axes, values)

    def _stack(self, stack):
        if stack not in self.stacks:
            raise TableError(f"{self.path}: stack {stack} is not in the table "
                             f"({', '.join(str(key) for key in sorted(self.stacks))})")
        return self.stacks[stack]

    def lookup(self, quantity, vgs, vds, stack=1):
        if quantity not in QUANTITIES:
            raise TableError(f"{self.path}: no quantity {quantity!r} (one of {', '.join(QUANTITIES)})")
        axes, values = self._stack(stack)
        return interpolate(values[quantity], axes, (vgs, vds),
                           (self.gate_axis, self.drain_axis), self.path)

    def vgs_for(self, gm_id, vds, stack=1):
        axes, values = self._stack(stack)
        gate_axis = axes[0]
        curve = [self._gm_id_at(values, axes, index, vds) for index in range(len(gate_axis))]

        # Leakage bends gm/id down near zero gate drive, so the curve is read
        # from the top and the first crossing is the inversion branch.
        for index in range(len(curve) - 1, 0, -1):
            high, low = curve[index], curve[index - 1]
            if min(high, low) <= gm_id <= max(high, low):
                if high == low:
                    return gate_axis[index]
                fraction = (gm_id - low) / (high - low)
                return gate_axis[index - 1] + fraction * (gate_axis[index] - gate_axis[index - 1])
        raise TableError(f"{self.path}: gm_id = {gm_id:g} /V is outside the table at "
                         f"{self.drain_axis} = {vds:g}, stack {stack} "
                         f"({min(curve):.4g} to {max(curve):.4g})")

    def _gm_id_at(self, values, axes, gate_index, vds):
        lower, upper, fraction = bracket(axes[1], vds, self.drain_axis, self.path)
        low = values["gm_id"][(gate_index, lower)]
        high = values["gm_id"][(gate_index, upper)]
        return low + fraction * (high - low)

    def id_density(self, gm_id, vds, stack=1):
        return self.lookup("id", self.vgs_for(gm_id, vds, stack), vds, stack)


def read_device(path, name):
    if name not in AXES:
        raise TableError(f"{path}: unknown device {name!r} (one of {', '.join(DEVICES)})")
    columns = ("stack",) + AXES[name] + QUANTITIES
    return DeviceTable(path, name, read_rows(path, columns))


def device(corner, name):
    if name not in AXES:
        raise TableError(f"unknown device {name!r} (one of {', '.join(DEVICES)})")
    path = Path(TABLE_ROOT) / corner / f"{name}.csv"
    return cached(path, lambda found: read_device(found, name))


# ------------------------------------------------------------------------------
# Stage delay
# ------------------------------------------------------------------------------

class StageTable:

    def __init__(self, path, rows):
        self.path = Path(path)
        self.stacks = {}

        by_stack = {}
        for row in rows:
            nfin, stack, load, vstarve = row[:4]
            if stack != int(stack) or stack < 1 or nfin <= 0:
                raise TableError(f"{self.path}: nfin {nfin:g}, stack {stack:g} is not a valid stage")
            points = by_stack.setdefault(int(stack), {})
            key = (1.0 / nfin, load, vstarve)
            if key in points:
                raise TableError(f"{self.path}: nfin {nfin:g}, stack {int(stack)}, "
                                 f"load_ff {load:g}, vstarve {vstarve:g} is repeated")
            points[key] = dict(zip(STAGE_FIGURES, row[4:]))

        # Delay goes nearly as a + b/nfin, so it interpolates in 1/nfin.
        for stack, points in by_stack.items():
            axes = grid(self.path, ("nfin", "load_ff", "vstarve"), list(points), f"stack {stack}")
            values = {}
            for figure in STAGE_FIGURES:
                values[figure] = {(i, j, k): points[(inverse, load, vstarve)][figure]
                                  for i, inverse in enumerate(axes[0])
                                  for j, load in enumerate(axes[1])
                                  for k, vstarve in enumerate(axes[2])}
            self.stacks[stack] = (axes, values)

    def delay(self, nfin, stack, load_ff, vstarve=None):
        if stack not in self.stacks:
            raise TableError(f"{self.path}: stack {stack} is not in the table "
                             f"({', '.join(str(key) for key in sorted(self.stacks))})")
        axes, values = self.stacks[stack]
        fins = [1.0 / inverse for inverse in axes[0]]
        if nfin < min(fins) - EDGE or nfin > max(fins) + EDGE:
            raise TableError(f"{self.path}: nfin = {nfin:g} is outside the table "
                             f"({min(fins):g} to {max(fins):g})")
        # The top vstarve row of every table is the corner's vdd.
        if vstarve is None:
            vstarve = axes[2][-1]
        point = (1.0 / nfin, load_ff, vstarve)
        names = ("1/nfin", "load_ff", "vstarve")
        return {figure: interpolate(values[figure], axes, point, names, self.path)
                for figure in STAGE_FIGURES}


def read_stage_delay(path):
    return StageTable(path, read_rows(path, STAGE_KEYS + STAGE_FIGURES))


def stage_delay(corner, nfin, stack, load_ff, vstarve=None):
    path = Path(TABLE_ROOT) / corner / "stage_delay.csv"
    return cached(path, read_stage_delay).delay(nfin, stack, load_ff, vstarve)


# ------------------------------------------------------------------------------
# Sizing helpers
# ------------------------------------------------------------------------------

def gate_capacitance(corner, name, vdd):
    return device(corner, name).lookup("cgg", vdd / 2, vdd / 2)


def drain_capacitance(corner, name, vdd):
    return device(corner, name).lookup("cdd", vdd / 2, vdd / 2)


def fins_for(charge, drive, time, minimum=1):
    """Fins that move a charge within a time at a drive current per fin."""
    return max(minimum, math.ceil(charge / (drive * time) - 1e-9))
