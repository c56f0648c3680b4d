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


def load_rows(config_path, origin="project"):
    """Rows of a configuration and of the files it includes, in order, each with its origin."""
    rows = []
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    root = os.path.dirname(os.path.dirname(os.path.abspath(config_path)))
    included = config.get("include")
    if included:
        locked = included.endswith(".limits.toml")
        rows += load_rows(os.path.join(root, included), "specification" if locked else origin)
    rows += [dict(row, origin=origin) for row in config.get("spec", [])]
    return rows


def extracted_cells(config_path):
    """Names of the cells that a configuration, or a file it includes, lists with a layout."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    root = os.path.dirname(os.path.dirname(os.path.abspath(config_path)))
    names = []
    included = config.get("include")
    if included and not included.endswith(".limits.toml"):
        names += extracted_cells(os.path.join(root, included))
    names += [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    return names


def source_text(netlists, extracted):
    """signoff names a run 'schematic' while any block in it is; say which cells were extracted."""
    suffix = f", {' and '.join(extracted)} extracted" if extracted else ""
    return ", ".join(netlist + suffix if netlist == "schematic" else netlist for netlist in netlists)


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


def table(rows, values, corners=CORNERS, measured_only=False, extracted=()):
    lines = []
    for row in rows:
        measured = values.get(row["name"], [])
        if measured_only and not measured:
            continue

        # worst of the runs at each corner, a swept row having several
        cells = []
        for corner in corners:
            here = [(where, value) for where, value, _ in measured if where.split()[0] == corner]
            if here:
                cells.append(f"{worst(row, here)[1]:.4g}")
            else:
                # with every row run at every corner, a blank is a run that gave no value
                cells.append("no value" if measured_only else "")
        if measured:
            where, value = worst(row, [(w, v) for w, v, _ in measured])
            worst_text = f"{value:.4g} ({where})"
            source = source_text(sorted({netlist for _, _, netlist in measured}), extracted)
            if row.get("figure", "").startswith("model."):
                source = f"model, from block decks ({source})"
        else:
            worst_text, source = "not run", ""
        kind = "stretch" if row.get("stretch") else row.get("origin", "project")
        lines.append([row["name"], kind, limit_text(row), row.get("unit", ""), *cells,
                      worst_text, source])
    return lines


def header(corners=CORNERS):
    return ["Row", "Kind", "Limit", "Unit", *corners, "Worst", "Source"]


def render(lines, corners=CORNERS):
    out = ["| " + " | ".join(header(corners)) + " |", "|" + "---|" * len(header(corners))]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out)


def render_rst(lines, corners=CORNERS):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header(corners)] + lines:
        out.append("   * - " + (line[0] or " "))
        out += ["     - " + (cell or " ") for cell in line[1:]]
    return "\n".join(out)


def markers(kind, table_name, generator="doc/results.py"):
    if kind == "md":
        return (f"<!-- {table_name}: generated by {generator} from a signoff run; do not edit -->",
                f"<!-- {table_name} end -->")
    return (f".. {table_name}: generated by {generator} from a signoff run; do not edit",
            f".. {table_name} end")


def replace_between(path, text, kind, table_name="results", generator="doc/results.py"):
    begin, end_marker = markers(kind, table_name, generator)
    with open(path) as handle:
        content = handle.read()
    start, end = content.find(begin), content.find(end_marker)
    if start < 0 or end < start:
        raise ResultsError(f"{path}: no results markers")
    with open(path, "w") as handle:
        handle.write(content[:start + len(begin)] + "\n\n" + text + "\n\n" + content[end:])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/filter.toml")
    parser.add_argument("--values", default="build/signoff/filter/spec/values.csv")
    parser.add_argument("--markdown", help="Markdown file whose results table is replaced")
    parser.add_argument("--rst", help="reStructuredText file whose results table is replaced")
    parser.add_argument("--corners", help="columns, with commas between them (default: the locked corners)")
    parser.add_argument("--table", default="results", help="name in the table's markers")
    options = parser.parse_args()
    corners = options.corners.split(",") if options.corners else CORNERS
    try:
        lines = table(load_rows(options.config), load_values(options.values), corners,
                      measured_only=bool(options.corners), extracted=extracted_cells(options.config))
        if options.markdown:
            replace_between(options.markdown, render(lines, corners), "md", options.table)
        if options.rst:
            replace_between(options.rst, render_rst(lines, corners), "rst", options.table)
        if not (options.markdown or options.rst):
            print(render(lines, corners))
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
