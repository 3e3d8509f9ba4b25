# ---------------------------------------------------------------------------
# table.py    crossing results as a reStructuredText table
# ---------------------------------------------------------------------------
"""python3 crossings/table.py CONFIG VALUES_CSV

Prints one line for each row, corner and point of CONFIG, with the figure
that signoff wrote to VALUES_CSV. A point with no figure is listed as failed
and makes the exit status non-zero, as does a missed limit.
"""

import csv
import itertools
import sys
import tomllib
from pathlib import Path


class TableError(Exception):
    pass


def points(spec):
    at = spec.get("at", {})
    names = sorted(at)
    values = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    for combination in itertools.product(*values):
        yield " ".join(f"{name}={value}" for name, value in zip(names, combination))


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    if not parts:
        raise TableError(f"row {spec['name']} has no limit")
    return " and ".join(parts)


def meets(spec, value):
    if "min" in spec and not value >= spec["min"]:
        return False
    if "max" in spec and not value <= spec["max"]:
        return False
    return True


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} lacks the columns row, where and value")
        values = {}
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: '{line['value']}' for {line['row']} is not a number")
            values[line["row"], line["where"].strip()] = value
    return values


def entries(config, values):
    corners = [corner["name"] for corner in config.get("corner", [])]
    specs = config.get("spec", [])
    if not corners or not specs:
        raise TableError("the configuration has no corners or no rows")
    for corner in corners:
        for spec in specs:
            bench, figure = spec["figure"].split(".", 1)
            for point in points(spec):
                where = f"{corner} {point}".strip()
                value = values.get((spec["name"], where))
                if value is None:
                    status = "no figure"
                else:
                    status = "met" if meets(spec, value) else "missed"
                yield {
                    "corner": corner,
                    "bench": bench,
                    "figure": f"{figure} {point}".strip(),
                    "value": "" if value is None else f"{value:.4g} {spec.get('unit', '')}".strip(),
                    "limit": f"{limit_text(spec)} {spec.get('unit', '')}".strip(),
                    "status": status,
                }


COLUMNS = ("corner", "bench", "figure", "value", "limit", "status")


def render(rows):
    widths = [max(len(column), *(len(row[column]) for row in rows)) for column in COLUMNS]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(column.ljust(width) for column, width in zip(COLUMNS, widths)), rule]
    for row in rows:
        lines.append("  ".join(row[column].ljust(width) for column, width in zip(COLUMNS, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        config_path = Path(argv[0])
        if not config_path.is_file():
            raise TableError(f"{config_path} is missing")
        config = tomllib.loads(config_path.read_text())
        rows = list(entries(config, read_values(argv[1])))
    except (TableError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    print(render(rows))
    return 0 if all(row["status"] == "met" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
