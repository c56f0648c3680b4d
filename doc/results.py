# ==========================================================
# results.py  Results table of a sign-off run for the docs
# ==========================================================
import argparse
import csv
import os
import sys
import tomllib

CORNERS = ["tt", "slow_cold", "fast_hot"]


class ResultsError(Exception):
    pass


def load_rows(config_path):
    """Rows of a configuration and of the files it includes, in order."""
    rows = []
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    root = os.path.dirname(os.path.dirname(os.path.abspath(config_path)))
    included = config.get("include")
    if included:
        rows += load_rows(os.path.join(root, included))
    rows += config.get("spec", [])
    return rows


def load_values(values_path):
    """{row: [(where, value, netlist)]} from signoff's values.csv."""
    if not os.path.isfile(values_path):
        raise ResultsError(f"{values_path}: no such file")
    values = {}
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{values_path}: not a values table")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise ResultsError(f"{values_path}: row {record['row']}: value '{record['value']}'")
            values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    return values


def worst(row, measured):
    """The (where, value) pair nearest to, or furthest past, the row's limit."""
    if not measured:
        raise ResultsError(f"row {row.get('name')}: no values")
    low, high = row.get("min"), row.get("max")

    def margin(item):
        value = item[1]
        margins = []
        if low is not None:
            margins.append((value - low) / max(abs(low), 1e-12))
        if high is not None:
            margins.append((high - value) / max(abs(high), 1e-12))
        return (min(margins), item[0])

    return min(measured, key=margin)[:2]


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def table(rows, values):
    lines = []
    for row in rows:
        measured = values.get(row["name"], [])
        by_corner = {where: value for where, value, _ in measured}
        cells = [f"{by_corner[corner]:.4g}" if corner in by_corner else "" for corner in CORNERS]
        if measured:
            where, value = worst(row, [(w, v) for w, v, _ in measured])
            worst_text = f"{value:.4g} ({where})"
            source = sorted({netlist for _, _, netlist in measured})
        else:
            worst_text, source = "not run", []
        kind = "stretch" if row.get("stretch") else "binding"
        lines.append([row["name"], kind, limit_text(row), row.get("unit", ""), *cells,
                      worst_text, ", ".join(source)])
    return lines


def render(lines):
    header = ["Row", "Kind", "Limit", "Unit", *CORNERS, "Worst", "Source"]
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/filter.toml")
    parser.add_argument("--values", default="build/signoff/filter/spec/values.csv")
    options = parser.parse_args()
    try:
        print(render(table(load_rows(options.config), load_values(options.values))))
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
