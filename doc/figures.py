#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import sys

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
BEGIN = "<!-- figures begin -->"
END = "<!-- figures end -->"


def fail(message):
    sys.exit(f"figures: {message}")


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        fail(f"{path} line {line}: {text!r} is not a number")
    if not math.isfinite(value):
        fail(f"{path} line {line}: value not finite")
    return value


def read_csv(path, header, refuse=fail):
    # The lines after a header that must read exactly as given
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        refuse(f"cannot read {path}: {error.strerror}")
    if not lines or lines[0] != header:
        refuse(f"{path}: header must be {','.join(header)}")
    return lines[1:]


def read_values(folder):
    path = os.path.join(folder, "values.csv")
    lines = read_csv(path, VALUES_HEADER)

    # Rows keep the order of their first line.
    rows = {}
    for line, fields in enumerate(lines, start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER) or not fields[0] or not fields[1]:
            fail(f"{path} line {line}: expected {len(VALUES_HEADER)} fields with row and where set")
        name, where, value, unit, _ = fields
        entry = rows.setdefault(name, {"unit": unit, "lines": []})
        if unit != entry["unit"]:
            fail(f"{path} line {line}: row {name} in {unit}, earlier lines in {entry['unit']}")
        entry["lines"].append((where, number(value, path, line)))
    if not rows:
        fail(f"{path}: no values")
    return rows


def cells(text):
    # A pipe escaped as \| stays inside its cell.
    if not (text.startswith("|") and text.endswith("|")):
        return None
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", text[1:-1])]


def read_table(folder):
    path = os.path.join(folder, "table.md")
    try:
        with open(path) as handle:
            lines = handle.read().rstrip("\n").split("\n")
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    if cells(lines[0].strip()) != TABLE_HEADER:
        fail(f"{path}: header must be | {' | '.join(TABLE_HEADER)} |")
    rule = cells(lines[1].strip()) if len(lines) > 1 else None
    if not rule or len(rule) != len(TABLE_HEADER) or not all(re.fullmatch(r":?-+:?", cell) for cell in rule):
        fail(f"{path} line 2: not the rule line of the table")

    rows = []
    for line, text in enumerate(lines[2:], start=3):
        fields = cells(text.strip())
        if not fields or len(fields) != len(TABLE_HEADER):
            fail(f"{path} line {line}: not a table line of {len(TABLE_HEADER)} cells")
        row = dict(zip(TABLE_HEADER, fields), line=line)
        for column in ("Worst", "Least", "Greatest"):
            row[column] = number(row[column], path, line) if row[column] else None
        rows.append(row)
    return rows


def close(table_value, value):
    # table.md prints five significant figures
    return table_value is not None and abs(table_value - value) <= 1e-4 * max(abs(table_value), abs(value))


def read_folder(folder):
    if not os.path.isdir(folder):
        fail(f"{folder} is not a folder")
    values = read_values(folder)
    table = read_table(folder)

    # MATCH ROWS
    # values.csv gives names, table.md the limits, both in the same order. A row with no
    # value is absent from values.csv, so each name is checked against the range printed
    # in its table line to keep the two files from slipping out of step.
    rows, unmeasured = [], []
    position = 0
    for name, entry in values.items():
        while position < len(table) and table[position]["Worst"] is None:
            unmeasured.append(table[position])
            position += 1
        found = [value for _, value in entry["lines"]]
        line = table[position] if position < len(table) else None
        if (line is None or line["Unit"] != entry["unit"]
                or not close(line["Least"], min(found)) or not close(line["Greatest"], max(found))):
            fail(f"{folder}: row {name} of values.csv is not found in table.md")
        rows.append(dict(entry, name=name, limit=line["Limit"]))
        position += 1
    for line in table[position:]:
        if line["Worst"] is not None:
            fail(f"{folder}/table.md line {line['line']}: a value but no row in values.csv")
        unmeasured.append(line)
    return rows, unmeasured


def figure(value):
    if value == 0:
        return "0"
    value = float(f"{value:.3e}")
    magnitude = math.floor(math.log10(abs(value)))
    if -3 <= magnitude < 5:
        return f"{value:.{max(0, 3 - magnitude)}f}"
    return f"{value:.3e}"


def typical(lines):
    # "tt", or "tt" and the row's parameters, but no mismatch sample
    found = [value for where, value in lines if where.split()[0] == "tt" and "sample" not in where.split()]
    if not found:
        return ""
    low, high = figure(min(found)), figure(max(found))
    return low if low == high else f"{low} to {high}"


def render(folders, model_rows, run):
    text = [f"This table was generated by doc/figures.py from a sign-off run ({run}) and must not be edited by hand.",
            "",
            "| Row | Limit | Min | Typ | Max | Unit | Source |",
            "|---|---|---|---|---|---|---|"]
    missing, named = [], set()
    for source, (rows, unmeasured) in folders:
        for row in rows:
            found = [value for _, value in row["lines"]]
            origin = "model" if row["name"] in model_rows else source
            named.add(row["name"])
            text.append(f"| {row['name']} | {row['limit']} | {figure(min(found))} | {typical(row['lines'])} "
                        f"| {figure(max(found))} | {row['unit']} | {origin} |")
        for line in unmeasured:
            status = line["Status"] or "no status"
            missing.append(f"- {source}: {line['Row']} ({line['Limit']} {line['Unit']}), {status}")

    # NO VALUE
    model_missing = [name for name in model_rows if name not in named]
    if missing or model_missing:
        text += ["", "These rows have no value in this run:", ""] + missing
        if model_missing:
            text.append(f"- model rows named for the table: {', '.join(model_missing)}")
    return "\n".join(text) + "\n"


def split_block(path):
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    begins = [i for i, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [i for i, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1:
        fail(f"{path}: needs exactly one {BEGIN} line and one {END} line")
    if begins[0] > ends[0]:
        fail(f"{path}: {END} comes before {BEGIN}")
    return lines[:begins[0] + 1], lines[begins[0] + 1:ends[0]], lines[ends[0]:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures table of the datasheet from sign-off spec folders.")
    parser.add_argument("--values", action="append", required=True, metavar="SOURCE=FOLDER",
                        help="spec folder with values.csv and table.md, and the source printed for its rows")
    parser.add_argument("--run", required=True, help="the sign-off run named above the table")
    parser.add_argument("--out", required=True, help="markdown file to write")
    parser.add_argument("--model-rows", default="", metavar="ROWS", help="comma list of rows whose source is model")
    parser.add_argument("--update", action="append", default=[], metavar="FILE",
                        help="file whose block between the figures markers is replaced by the table")
    args = parser.parse_args(argv)

    # INPUTS
    folders = []
    for item in args.values:
        source, separator, folder = item.partition("=")
        if not separator or not source.strip() or not folder:
            fail(f"--values {item!r} is not SOURCE=FOLDER")
        folders.append((source.strip(), read_folder(folder)))
    if not args.run.strip():
        fail("--run is empty")
    model_rows = [name for name in args.model_rows.split(",") if name]
    text = render(folders, model_rows, args.run.strip())

    # Every marked file is checked before any is written.
    updates = [(path, split_block(path)) for path in args.update]

    # OUTPUT
    with open(args.out, "w") as handle:
        handle.write(text)
    for path, (head, _, tail) in updates:
        with open(path, "w") as handle:
            handle.write("\n".join(head + [""] + text.split("\n") + tail))
    print(f"figures: wrote {args.out}" + "".join(f", {path}" for path in args.update))


if __name__ == "__main__":
    main()
