# ------------------------------------------------------------------------------
# cpu_table.py   CPU minutes of every bench in a sign-off run
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

CONFIGURATIONS = (Path("signoff/pll.limits.toml"), Path("signoff/pll.toml"))
COLUMNS        = ("row", "where", "value")
FIGURE         = "cpu_minutes"
CORES          = 2


class TableError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_configuration(paths=CONFIGURATIONS):
    """Bench names in file order, and the rows that read each bench's CPU minutes."""
    benches, rows = [], {}
    for path in paths:
        try:
            table = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from error
        for entry in table.get("bench", []):
            if "name" not in entry:
                raise TableError(f"{path}: a bench has no name")
            if entry["name"] not in benches:
                benches.append(entry["name"])
        for spec in table.get("spec", []):
            bench, _, figure = str(spec.get("figure", "")).partition(".")
            if figure == FIGURE:
                rows[spec["name"]] = bench
    return benches, rows


def read_values(path):
    """Every line of a run's values.csv as (row, where, value)."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                raise TableError(f"{path}: no column {', '.join(missing)}")
            lines = list(reader)
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    values = []
    for number, line in enumerate(lines, start=2):
        row, where, text = (line.get(name) for name in COLUMNS)
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise TableError(f"{path}, line {number}: '{text}' is not a number") from None
        if not row or not where or not math.isfinite(value) or None in line:
            raise TableError(f"{path}, line {number}: unreadable line {dict(line)}")
        values.append((row, where, value))
    return values


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def cpu_minutes(benches, rows, values):
    """Minutes by bench and condition, and the benches that gave none."""
    minutes = {bench: {} for bench in benches}
    for row, where, value in values:
        bench = rows.get(row)
        if bench is None:
            continue
        if value < 0:
            raise TableError(f"{row} at {where} is {value:g}, negative CPU minutes")
        found = minutes.setdefault(bench, {})
        if where in found and found[where] != value:
            raise TableError(f"{bench} at {where} gives {found[where]:g} and {value:g} minutes")
        found[where] = value
    read = set(rows.values())
    missing = {}
    for bench in minutes:
        if not minutes[bench]:
            missing[bench] = ("the run gave no figure" if bench in read
                              else f"no row reads {bench}.{FIGURE}")
    return {bench: found for bench, found in minutes.items() if found}, missing


def table(minutes, missing, source):
    lines = [f"CPU minutes of each bench at each condition, from {source}", ""]
    width = max([len("Bench")] + [len(bench) for bench in [*minutes, *missing]])
    where_width = max([len("Where")] + [len(where) for found in minutes.values() for where in found])
    lines.append(f"{'Bench':<{width}}  {'Where':<{where_width}}  {'Minutes':>8}")
    for bench, found in minutes.items():
        for where, value in found.items():
            lines.append(f"{bench:<{width}}  {where:<{where_width}}  {value:8.1f}")
    lines += ["", f"{'Bench':<{width}}  {'Sum':>8}"]
    for bench, found in minutes.items():
        lines.append(f"{bench:<{width}}  {sum(found.values()):8.1f}")
    total = sum(sum(found.values()) for found in minutes.values())
    lines += ["", f"All {len(minutes)} benches with a figure: {total:.1f} CPU minutes, "
                  f"{total / CORES:.1f} over {CORES} cores"]
    for bench, reason in missing.items():
        lines.append(f"{bench}: no {FIGURE} figure, not counted ({reason})")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU minutes of every bench in a sign-off run")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--config", nargs="+", default=[str(path) for path in CONFIGURATIONS],
                        help="the configuration files of the run")
    args = parser.parse_args(argv)
    try:
        benches, rows = read_configuration(args.config)
        minutes, missing = cpu_minutes(benches, rows, read_values(args.values))
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    print(table(minutes, missing, args.values), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
