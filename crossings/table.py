# ---------------------------------------------------------------------------
# table.py    crossing results as reStructuredText tables
# ---------------------------------------------------------------------------
"""python3 crossings/table.py CONFIG SPEC_FOLDER [ROW ...]

Prints two tables from what `signoff sim` left in SPEC_FOLDER: each row of
CONFIG with signoff's own limit, worst figure and verdict (table.md), then
every figure that signoff recorded at each corner and point (values.csv).
Named ROWs restrict both tables to those rows of CONFIG, for a run of some
of its benches. No limit is judged here. A row of CONFIG (or a named ROW)
that table.md lacks, a named ROW that CONFIG lacks, or a file that is
missing or cannot be read, is an error. The exit status is non-zero when
any verdict is other than met.
"""

import csv
import sys
import tomllib
from pathlib import Path


class TableError(Exception):
    pass


def read_values(path):
    """Figures of values.csv in file order, as dictionaries."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} lacks the columns row, where and value")
        values = []
        for line in reader:
            try:
                float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: '{line['value']}' for {line['row']} is not a number")
            values.append(line)
    return values


def read_verdicts(path):
    """Signoff's table.md as a dictionary from the row's words to its cells."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise TableError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    needed = {"Row", "Limit", "Worst", "Where", "Status"}
    if not needed <= set(header):
        raise TableError(f"{path} lacks the columns {', '.join(sorted(needed))}")
    verdicts = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: a line has {len(cells)} cells, not {len(header)}")
        entry = dict(zip(header, cells))
        verdicts[entry["Row"]] = entry
    return verdicts


def summary(config, verdicts, only=()):
    """One line for each row of the configuration, in its order, or for
    each row named in only."""
    specs = config.get("spec", [])
    if not specs:
        raise TableError("the configuration has no rows")
    if only:
        names = {spec["name"] for spec in specs}
        unknown = [name for name in only if name not in names]
        if unknown:
            raise TableError(f"the configuration has no row {', '.join(unknown)}")
        specs = [spec for spec in specs if spec["name"] in only]
    rows = []
    for spec in specs:
        words = spec.get("about", spec["name"])
        entry = verdicts.get(words)
        if entry is None:
            raise TableError(f"table.md has no line for row {spec['name']}")
        unit = entry.get("Unit", "")
        rows.append({
            "row": spec["name"],
            "limit": f"{entry['Limit']} {unit}".strip(),
            "worst": f"{entry['Worst']} {unit}".strip(),
            "where": entry["Where"],
            "status": entry["Status"],
        })
    return rows


def figures(values, only=()):
    if only:
        values = [line for line in values if line["row"] in only]
    return [{
        "row": line["row"],
        "where": line["where"].strip(),
        "value": f"{float(line['value']):.4g} {line.get('unit') or ''}".strip(),
        "netlist": line.get("netlist") or "",
    } for line in values]


def render(rows, columns):
    widths = [max([len(column)] + [len(row[column]) for row in rows]) for column in columns]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(column.ljust(width) for column, width in zip(columns, widths)), rule]
    for row in rows:
        lines.append("  ".join(row[column].ljust(width)
                               for column, width in zip(columns, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    only = tuple(argv[2:])
    try:
        config_path = Path(argv[0])
        if not config_path.is_file():
            raise TableError(f"{config_path} is missing")
        config = tomllib.loads(config_path.read_text())
        folder = Path(argv[1])
        rows = summary(config, read_verdicts(folder / "table.md"), only)
        points = figures(read_values(folder / "values.csv"), only)
    except (TableError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    print(render(rows, ("row", "limit", "worst", "where", "status")))
    print()
    print(render(points, ("row", "where", "value", "netlist")))
    return 0 if all(row["status"].startswith("met") for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
