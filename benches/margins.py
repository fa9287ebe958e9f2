# ------------------------------------------------------------------------------
# margins.py   row figures at two wire loads against limits
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

CONFIGURATIONS = (Path("signoff/pll.limits.toml"), Path("signoff/pll.toml"))
CORNERS = ("tt", "ss", "ff")


class MarginError(RuntimeError):
    pass


def read_rows(paths=CONFIGURATIONS):
    """Rows of the configuration in file order, with their limits."""
    rows = []
    for path in paths:
        try:
            table = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MarginError(f"{path}: {error}") from error
        for spec in table.get("spec", []):
            rows.append({"name": spec["name"], "about": spec.get("about", spec["name"]),
                         "unit": spec.get("unit", ""), "min": spec.get("min"),
                         "max": spec.get("max"), "stretch": spec.get("stretch", False),
                         "corners": spec.get("corners")})
    return rows


def read_values(path):
    """Figures by row and corner from a run's values.csv, every temperature kept."""
    values = {}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise MarginError(f"{path}: {error}") from error
    for line in lines:
        try:
            corner = line["where"].split()[0]
            value = float(line["value"])
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise MarginError(f"{path}: unreadable line {line}") from error
        if not math.isfinite(value):
            raise MarginError(f"{path}: {line['row']} at {line['where']} is not a number")
        values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    return values


def margin(row, value):
    """Distance to the nearer limit, positive inside."""
    distances = []
    if row["min"] is not None:
        distances.append(value - row["min"])
    if row["max"] is not None:
        distances.append(row["max"] - value)
    return min(distances) if distances else None


def worst(row, values):
    """The value nearest its limit, or the range where the row has none."""
    if not values:
        return None, None
    if row["min"] is None and row["max"] is None:
        return (min(values), max(values)), None
    value = min(values, key=lambda item: margin(row, item))
    return value, margin(row, value)


def limit_text(row):
    if row["min"] is not None and row["max"] is not None:
        text = f"{row['min']:g} to {row['max']:g}"
    elif row["min"] is not None:
        text = f"at least {row['min']:g}"
    elif row["max"] is not None:
        text = f"at most {row['max']:g}"
    else:
        return "stretch" if row["stretch"] else "none"
    return text + ", stretch" if row["stretch"] else text


def number(value):
    if value is None:
        return "not run"
    if isinstance(value, tuple):
        low, high = value
        return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
    return f"{value:.4g}"


def table(rows, single, double, corners=CORNERS):
    """Markdown table: each corner's figure at 1x and 2x, then the margins."""
    lines = ["| Row | Unit | Limit | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    for row in rows:
        cells = []
        for corner in corners:
            if row.get("corners") and corner not in row["corners"]:
                cells.append("not a corner of the row")
                continue
            first, first_margin = worst(row, single.get(row["name"], {}).get(corner, []))
            second, second_margin = worst(row, double.get(row["name"], {}).get(corner, []))
            cell = f"{number(first)} / {number(second)}"
            if first_margin is not None or second_margin is not None:
                cell += f" ({number(first_margin)} / {number(second_margin)})"
            cells.append(cell)
        lines.append(f"| {row['name']} | {row['unit']} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Row figures at 1x and 2x wire load")
    parser.add_argument("single", help="values.csv of the run at 1x")
    parser.add_argument("double", help="values.csv of the run at 2x")
    args = parser.parse_args(argv)
    try:
        text = table(read_rows(), read_values(args.single), read_values(args.double))
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
