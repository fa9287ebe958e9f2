# ------------------------------------------------------------------------------
# stimulus.py   drivers, clocks and loads of the bench decks
# ------------------------------------------------------------------------------

DRIVER = "INVx2_ASAP7_75t_L"
LOAD_CELL = "INVx8_ASAP7_75t_L"
TILE_LOAD_WIRE = 10.4e-15

def driven(port, vdd, level=None, edges=None):
    """A control or clock through a kit inverter, so the source is inverted."""
    # The kit inverter is the source impedance. A 100 ohm resistor before its
    # input left a node of almost no capacitance, and the ff loop stopped there
    # on a timestep too small.
    if edges is None:
        source = f"V{port}_source {port}_drive 0 {vdd - level * vdd:.4g}"
    else:
        points = " ".join(f"{time:.15g} {vdd - value * vdd:.4g}" for time, value in edges)
        source = f"V{port}_source {port}_drive 0 PWL({points})"
    return "\n".join([
        source,
        f"X{port}_driver 0 vdd_drive {port}_drive {port} {DRIVER}",
    ])


def static_controls(levels, vdd):
    """Static codes from two kit inverters, one for each level, as a register bank holds them."""
    lines = [driven("code_high", vdd, 1), driven("code_low", vdd, 0)]
    for name, level in levels.items():
        lines.append(f"R{name}_tie {'code_high' if level else 'code_low'} {name} 1")
    return lines


def step_edges(times, rise=20e-12):
    """PWL points of a 0/1 wave that changes at the given (time, level) pairs."""
    points = [(0.0, times[0][1])]
    level = times[0][1]
    for time, new in times[1:]:
        points += [(time, level), (time + rise, new)]
        level = new
    return points


def clock_edges(stop, period, delay, shift=0.0, shift_time=None, rise=20e-12):
    points = [(0.0, 0.0)]
    time = delay
    while time < stop:
        offset = shift if shift_time is not None and time >= shift_time else 0.0
        start = time + offset
        points += [(start, 0.0), (start + rise, 1.0),
                   (start + period / 2, 1.0), (start + period / 2 + rise, 0.0)]
        time += period
    return points


def code_bits(value, names):
    return {name: (value >> bit) & 1 for bit, name in enumerate(names)}


# reference delay line code, d0 the least significant bit
DELAY_BITS = 5


def delay_bits(code, prefix=""):
    return code_bits(code, [f"{prefix}d{bit}" for bit in range(DELAY_BITS)])


def tile_load(node):
    return "\n".join([
        f"Xtile1 0 vdd_drive {node} tile1 {LOAD_CELL}",
        f"Xtile2 0 vdd_drive {node} tile2 {LOAD_CELL}",
        f"Ctile_wire {node} 0 {TILE_LOAD_WIRE:.4g}",
    ])
