# ------------------------------------------------------------------------------
# state.py   node voltages carried from one run into the next
# ------------------------------------------------------------------------------

# ngspice keeps one largest step for a whole transient, so a stretch that holds
# no edge a row reads runs as its own deck at a coarse step. Its node voltages
# at the end become .ic lines of the next deck, run without uic, so that the
# operating point of that deck honours them and the run goes on from the state
# the first one left.

from pathlib import Path

import numpy as np

from benches.measure import MeasurementError

RAW_HEADER_LIMIT = 1 << 24
# Internal nodes of the kit's devices carry '#' in their names. They are not
# netlist nodes, so no .ic can name them, and the operating point solves them.
INTERNAL_MARK = "#"
IC_PER_LINE   = 6


def read_final_voltages(path):
    """Node voltages at the last point of a binary ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n", 0, RAW_HEADER_LIMIT)
    if marker < 0:
        raise MeasurementError(f"{path} is not a binary ngspice raw file")
    try:
        header = data[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path} has a header that is not text") from error

    fields = {}
    variables = []
    reading = False
    for line in header:
        if reading:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(variables):
                raise MeasurementError(f"{path}: variable line '{line.strip()}' is out of order")
            variables.append((parts[1], parts[2]))
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            reading = True
        else:
            fields[key.strip()] = value.strip()

    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path} does not give its variable and point counts") from error
    if fields.get("Flags", "") != "real":
        raise MeasurementError(f"{path} holds flags '{fields.get('Flags', '')}', real expected")
    if count != len(variables) or count < 2 or variables[0][0] != "time":
        raise MeasurementError(f"{path} lists {len(variables)} of {count} variables, time first")
    body = data[marker + len(b"Binary:\n"):]
    if points < 1 or len(body) != 8 * count * points:
        raise MeasurementError(f"{path} holds {len(body)} bytes of data, "
                               f"{8 * count * points} expected for {points} points")

    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values[-1])):
        raise MeasurementError(f"{path} holds NaN or infinite values at its last point")
    time = values[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path} has time going backwards")

    voltages = {}
    for index, (name, kind) in enumerate(variables[1:], start=1):
        if kind != "voltage":
            continue
        if not (name.startswith("v(") and name.endswith(")")):
            raise MeasurementError(f"{path}: voltage '{name}' is not written as v(node)")
        node = name[2:-1].lower()
        if INTERNAL_MARK in node:
            continue
        voltages[node] = float(values[-1, index])
    if not voltages:
        raise MeasurementError(f"{path} holds no node voltages")
    return float(time[-1]), voltages


def ic_lines(voltages, skip=()):
    """.ic lines that start every given node at its carried voltage."""
    skip = {name.lower() for name in skip}
    nodes = [node for node in sorted(voltages) if node not in skip]
    if not nodes:
        raise MeasurementError("no node voltage to carry")
    lines = []
    for start in range(0, len(nodes), IC_PER_LINE):
        chunk = nodes[start:start + IC_PER_LINE]
        lines.append(".ic " + " ".join(f"v({node})={voltages[node]:.12g}" for node in chunk))
    return lines


def shifted(points, start):
    """PWL points of a wave from start on, with start as the new time zero."""
    if not points:
        raise MeasurementError("no PWL points to shift")
    times = np.array([time for time, _ in points], dtype=float)
    levels = np.array([level for _, level in points], dtype=float)
    if np.any(np.diff(times) < 0):
        raise MeasurementError("PWL times go backwards")
    at_start = float(np.interp(start, times, levels))
    later = [(time - start, level) for time, level in points if time > start]
    return [(0.0, at_start)] + later


def join_tables(first, second, offset):
    """One record of two runs, the second's times moved on by offset and its
    points up to the first's end left out."""
    if set(first) != set(second) or "time" not in first:
        raise MeasurementError("the two records hold different vectors")
    end = float(first["time"][-1])
    if abs(end - offset) > 1e-15:
        raise MeasurementError(f"the first record ends at {end * 1e9:.6f} ns, "
                               f"not at {offset * 1e9:.6f} ns")
    later = second["time"] + offset > end
    if not np.any(later):
        raise MeasurementError("the second record holds no point after the first's end")
    joined = {name: np.concatenate([first[name], second[name][later]]) for name in first}
    joined["time"] = np.concatenate([first["time"], second["time"][later] + offset])
    return joined


def write_table(path, table, names):
    """A record in the form wrdata writes with one time column and names."""
    columns = [table["time"]] + [table[name] for name in names]
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.15e}" for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(lines) + "\n")
