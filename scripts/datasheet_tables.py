"""Electrical characteristics of a signoff run, as the datasheet's include or the README's results table."""
import argparse
import csv
import fnmatch
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/jalon_clamp.toml"
PENDING = "signoff/pending"
OUT = "doc/datasheet_rows.rst"
HEADER = ["row", "where", "value", "unit", "netlist"]

# benches whose figures come from the Python model rather than from a simulated netlist
MODEL_BENCHES = {"model"}


class TableError(Exception):
    pass


def load_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}")


def load_config(path, root=ROOT):
    """Rows, corners and cells of a configuration, with its included files; the included rows first."""
    data = load_toml(path)
    config = {"name": data.get("name", path.stem), "rows": [], "corners": [], "cells": [], "layouts": set(),
              "locked": set()}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        part = load_config(root / name, root)
        config["rows"] += part["rows"]
        config["corners"] += part["corners"]
        config["locked"] |= {row["name"] for row in part["rows"]}
    config["rows"] += data.get("spec", [])
    config["corners"] += [corner["name"] for corner in data.get("corner", [])]
    library = data.get("library", {})
    config["cells"] = library.get("cells", [])
    config["layouts"] = {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    if library.get("layout"):
        config["layouts"] |= set(config["cells"])
    for row in config["rows"]:
        if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
            raise TableError(f"a row of {path} has no name, figure or limit: {row}")
    return config


def read_pending(path):
    """The keys of signoff/pending."""
    if not path.is_file():
        raise TableError(f"no pending list at {path}")
    keys = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.append(line.split()[0])
    return keys


def is_pending(config, row, keys):
    return any(fnmatch.fnmatchcase(f"{config['name']}:spec:{row['name']}", key) for key in keys)


def read_values(path, config):
    """Records of values.csv by row name, each (value, where, netlist), checked against the configuration."""
    if not path.is_file():
        raise TableError(f"no values file at {path}")
    rows = {row["name"]: row for row in config["rows"]}
    records = {}
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path} does not start with the header {','.join(HEADER)}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise TableError(f"{path}, line {number}: {len(fields)} fields instead of {len(HEADER)}")
        name, where, text, unit, netlist = (field.strip() for field in fields)
        if name not in rows:
            raise TableError(f"{path}, line {number}: the row {name!r} is not in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}, line {number}: the value {text!r} is not a number")
        if not math.isfinite(value):
            raise TableError(f"{path}, line {number}: the value {text!r} is not finite")
        if unit != rows[name].get("unit", ""):
            raise TableError(f"{path}, line {number}: unit {unit!r}, and the row {name} is in {rows[name].get('unit', '')!r}")
        if netlist not in ("configured", "layout", "schematic"):
            raise TableError(f"{path}, line {number}: unknown netlist {netlist!r}")
        corner = where.split(",")[0].split()[0] if where.strip() else ""
        if corner not in config["corners"]:
            raise TableError(f"{path}, line {number}: {where!r} names no corner of the configuration")
        records.setdefault(name, []).append((value, where, netlist))
    return records


def margin(row, value):
    """Distance to the nearer limit, negative outside, and that limit."""
    found = []
    if "min" in row:
        found.append((value - row["min"], row["min"]))
    if "max" in row:
        found.append((row["max"] - value, row["max"]))
    return min(found)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + f" {row.get('unit', '')}".rstrip()


def source(config, row, netlists):
    """Model, schematic or extracted, as the run's netlist column says."""
    if row["figure"].split(".")[0] in MODEL_BENCHES:
        return "model"
    names = set()
    for netlist in netlists:
        if netlist == "schematic":
            names.add("schematic")
        elif netlist == "layout" or set(config["cells"]) <= config["layouts"]:
            names.add("extracted")
        else:
            names.add("configured netlist")
    return ", ".join(sorted(names))


def runs_text(config, row, wheres):
    """How many corners and samples the run covered, against what the row asks for."""
    corners = list(dict.fromkeys(where.split(",")[0].split()[0] for where in wheres))
    samples = len(wheres) // len(corners) if any(re.search(r"\bsample \d+$", where) for where in wheres) else 0
    text = corners[0] if len(corners) == 1 else f"{len(corners)} corners"
    if samples:
        text += f", {samples} samples" + " each" * (len(corners) > 1)
    wanted = row.get("corners") or (["tt"] if row.get("samples") else config["corners"])
    missing = [corner for corner in wanted if corner not in corners]
    if missing or samples < row.get("samples", 0):
        asked = wanted[0] if len(wanted) == 1 else f"{len(wanted)} corners"
        if row.get("samples"):
            asked += f", {row['samples']} samples"
        text += f" (row: {asked})"
    return text


def summarize(config, records, pending):
    """One line of the tables for every row of the configuration, in its order."""
    lines = []
    for row in config["rows"]:
        line = {"name": row["name"], "leaf": config["name"], "about": row.get("about", ""), "unit": row.get("unit", ""),
                "limit": limit_text(row), "stretch": bool(row.get("stretch")),
                "pending": is_pending(config, row, pending), "locked": row["name"] in config["locked"]}
        found = records.get(row["name"], [])
        if not found:
            line.update(measured=False, status="not measured")
            lines.append(line)
            continue

        # least margin, and the first such record where several tie
        value, where, _ = min(found, key=lambda record: margin(row, record[0])[0])
        distance, bound = margin(row, value)
        values = [record[0] for record in found]
        line.update(measured=True, worst=value, where=where, least=min(values), greatest=max(values),
                    margin=distance, percent=100 * distance / abs(bound) if bound else None,
                    status="met" if distance >= 0 else "missed",
                    source=source(config, row, {record[2] for record in found}),
                    runs=runs_text(config, row, [record[1] for record in found]))
        lines.append(line)
    return lines


def figure_text(line):
    text = f"{line['worst']:.5g} {line['unit']}".rstrip()
    if line["least"] != line["greatest"]:
        text += f" ({line['least']:.5g} to {line['greatest']:.5g})"
    return text


def margin_text(line):
    return f"{line['margin']:.4g} {line['unit']}".rstrip()


def percent_text(line):
    return "" if line["percent"] is None else f"{line['percent']:.1f} %"


def status_text(line):
    text = line["status"] + " (stretch)" * line["stretch"]
    return text + ", pending" * (line["pending"] and line["status"] != "met")


def readme_table(lines):
    """The README's results table, in Markdown."""
    out = ["| Row | Figure | Limit | Worst corner | Met | Source |", "|---|---|---|---|---|---|"]
    for line in lines:
        name = line["name"] + " (stretch)" * line["stretch"]
        if not line["measured"]:
            met = "no, pending" if line["pending"] else "no"
            out.append(f"| {name} | not measured | {line['limit']} | | {met} | |")
            continue
        if line["status"] == "met":
            met = "yes"
        elif line["stretch"]:
            met = "no (stretch, printed)"
        else:
            met = "no, pending" if line["pending"] else "no"
        out.append(f"| {name} | {figure_text(line)} | {line['limit']} | {line['where']} | {met} | {line['source']} |")
    return "\n".join(out) + "\n"


def leaf_table(lines):
    """The README's table of the drawn leaves, each signed off in its own configuration."""
    out = ["| Leaf | Row | Figure | Limit | Source |", "|---|---|---|---|---|"]
    for line in lines:
        if line["measured"]:
            figure = figure_text(line) + f" ({status_text(line)})" * (line["status"] != "met")
        else:
            figure = status_text(line)
        out.append(f"| {line['leaf']} | {line['name']} | {figure} | {line['limit']} | {line.get('source', '')} |")
    return "\n".join(out) + "\n"


def rst_cell(text):
    return text.replace("\\", "\\\\").replace("*", "\\*").replace("`", "\\`").replace("|", "\\|")


def rst_table(lines):
    out = [".. list-table::", "   :header-rows: 1", "   :widths: 12 30 10 12 10 8 6 10 8 8", ""]
    header = ["Row", "Characteristic", "Limit", "Worst", "Worst at", "Margin", "Margin (%)", "Runs", "Status", "Source"]
    out.append(f"   * - {header[0]}")
    out += [f"     - {name}" for name in header[1:]]
    for line in lines:
        if line["measured"]:
            cells = [figure_text(line), line["where"], margin_text(line), percent_text(line), line["runs"],
                     status_text(line), line["source"]]
        else:
            cells = ["not measured", "", "", "", "", status_text(line), ""]
        out.append(f"   * - {rst_cell(line['name'])}")
        out += [f"     - {rst_cell(cell)}" if cell else "     -" for cell in [line["about"], line["limit"], *cells]]
    return out


def datasheet_rows(lines, leaves, values_path, command, commit, date):
    """The include of doc/datasheet.rst: the run, the specification's rows, the project's own and the leaves'."""
    out = [
        f".. Generated by scripts/datasheet_tables.py from {values_path}; do not edit.",
        "",
        f"Every figure below comes from one run, ``{command}`` on commit {commit} ({date}).",
        "Worst is the corner, and the mismatch sample where there are samples, with the least margin to",
        "the limit. The margin is taken to the nearer limit, and its percentage is of that limit.",
        "A stretch row is printed and gates nothing. A row marked pending is listed in signoff/pending.",
        "",
        "The rows of the specification, with the rows for the main function:",
        "",
    ]
    out += rst_table([line for line in lines if line["locked"]])
    out += ["", "The project's own rows, on the release, the regulating loop and the HBM network:", ""]
    out += rst_table([line for line in lines if not line["locked"]])
    if leaves:
        out += ["", "The drawn leaves, each in its own configuration of the same run:", ""]
        out += rst_table([dict(line, name=f"{line['leaf']}: {line['name']}") for line in leaves])
    return "\n".join(out) + "\n"


def read_leaves(pairs, pending):
    """Lines of the leaves' rows, from CONFIG=VALUES pairs."""
    lines = []
    for pair in pairs:
        config_path, equals, values_path = pair.partition("=")
        if not equals or not config_path or not values_path:
            raise TableError(f"--leaf takes CONFIG=VALUES, not {pair!r}")
        config = load_config(pathlib.Path(config_path))
        lines += summarize(config, read_values(pathlib.Path(values_path), config), pending)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=pathlib.Path, help="spec/values.csv of the run")
    parser.add_argument("--config", type=pathlib.Path, default=ROOT / CONFIG)
    parser.add_argument("--pending", type=pathlib.Path, default=ROOT / PENDING)
    parser.add_argument("--leaf", action="append", default=[], metavar="CONFIG=VALUES",
                        help="a drawn leaf's configuration and the values.csv of its run")
    parser.add_argument("--readme", action="store_true", help="print the README's results tables instead")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / OUT)
    parser.add_argument("--command", help="the command of the run")
    parser.add_argument("--commit", help="the commit that the run built")
    parser.add_argument("--date", help="the run's date, YYYY-MM-DD")
    args = parser.parse_args(argv)

    try:
        config = load_config(args.config)
        pending = read_pending(args.pending)
        lines = summarize(config, read_values(args.values, config), pending)
        leaves = read_leaves(args.leaf, pending)
        if args.readme:
            sys.stdout.write(readme_table(lines) + ("\n" + leaf_table(leaves) if leaves else ""))
            return 0
        if not (args.command and args.commit and args.date):
            raise TableError("the datasheet names its run: give --command, --commit and --date")
        if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
            raise TableError(f"--commit {args.commit!r} is not a commit hash")
        if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", args.date):
            raise TableError(f"--date {args.date!r} is not YYYY-MM-DD")
        try:
            shown = args.values.resolve().relative_to(ROOT)
        except ValueError:
            shown = args.values
        args.out.write_text(datasheet_rows(lines, leaves, shown, args.command, args.commit, args.date))
    except TableError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
