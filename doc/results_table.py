#!/usr/bin/env python3
"""Write the README's results table from signoff's spec/table.md."""
import argparse
import re
import sys
from pathlib import Path

BEGIN = "<!-- results table: written by doc/results_table.py -->"
END = "<!-- end of results table -->"
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def read_table(path):
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no table")
    header = split_row(lines[0])
    if header != HEADER:
        raise ValueError(f"{path}: unexpected header {header}")
    rows = []
    for line in lines[2:]:
        cells = split_row(line)
        if len(cells) != len(HEADER):
            raise ValueError(f"{path}: cannot read row {line!r}")
        rows.append(dict(zip(HEADER, cells)))
    return rows


def split_row(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise ValueError(f"not a table row: {line!r}")
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip() for cell in cells]


def source(row):
    if row["Status"].startswith("not measured"):
        return "-"
    text = row["Row"]
    if "(model" in text:
        return "model"
    if "extracted" in text:
        return "extracted"
    if "transistors" in text:
        return "schematic"
    return "logic"


def render(rows, run):
    out = [BEGIN, "", f"Figures from `{run}`. Source says whether a figure comes from the"
           " schematic (transistors with estimated wiring), an extracted layout, the model or a"
           " logic simulation.", "",
           "| Row | Limit | Worst | Unit | Corner | Source | Status |",
           "|---|---|---|---|---|---|---|"]
    for row in rows:
        out.append(f"| {row['Row']} | {row['Limit']} | {row['Worst']} | {row['Unit']} | "
                   f"{row['Where']} | {source(row)} | {row['Status']} |")
    out += ["", END]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="spec/table.md of a signoff run")
    parser.add_argument("--run", required=True, help="the command and date of that run")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)

    text = Path(args.readme).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        sys.exit(f"{args.readme}: the results table markers are missing")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    Path(args.readme).write_text(head + render(read_table(args.table), args.run) + tail)


if __name__ == "__main__":
    main()
