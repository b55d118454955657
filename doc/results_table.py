#!/usr/bin/env python3
"""Write the README's results table from signoff's spec/table.md."""
import argparse
import re
import sys
import tomllib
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


# BENCHES ON THE EXTRACTED CORE
# A configuration whose zardi_core cell has a layout runs the extracted core in every deck
# that instantiates it, directly or through zardi_afe, and in every command bench whose
# netlist holds it.

CORE_NAMES = ("zardi_core", "zardi_afe")
INCLUDE = re.compile(r'^\.include\s+"\$ROOT/([^"]+)"', re.M)


def load_config(path, seen=None):
    seen = seen if seen is not None else set()
    path = Path(path)
    if path in seen:
        return {}
    seen.add(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    root = path.parent.parent
    merged = {"spec": [], "bench": [], "cell": []}
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        child = load_config(root / name, seen)
        for key in merged:
            merged[key] += child.get(key, [])
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def deck_text(root, deck, seen=None):
    seen = seen if seen is not None else set()
    path = root / deck
    if path in seen:
        return ""
    seen.add(path)
    if not path.is_file():
        raise ValueError(f"{path}: deck not found")
    text = path.read_text()
    return text + "".join(deck_text(root, name, seen) for name in INCLUDE.findall(text))


def uses_core(text):
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return any(re.search(rf"\b{name}\b", line) for line in lines for name in CORE_NAMES)


def command_cells(bench):
    cells = bench.get("cell", [])
    return [cells] if isinstance(cells, str) else cells


def extracted_rows(config_path):
    config = load_config(config_path)
    root = Path(config_path).parent.parent
    if not any(cell.get("name") == "zardi_core" and "layout" in cell for cell in config["cell"]):
        return set()
    on_core = {bench["name"] for bench in config["bench"]
               if ("deck" in bench and uses_core(deck_text(root, bench["deck"])))
               or ("command" in bench and "zardi_core" in command_cells(bench))}
    return {spec["about"] for spec in config["spec"]
            if spec["figure"].split(".")[0] in on_core and "about" in spec}


def source(row, extracted=frozenset()):
    if row["Status"].startswith("not measured"):
        return "-"
    text = row["Row"].replace("\\|", "|")
    if "(model" in text:
        return "model"
    if text in extracted:
        return "extracted core"
    if "extracted" in text:
        return "extracted"
    if "transistors" in text:
        return "schematic"
    return "logic"


def render(rows, run, extracted=frozenset()):
    out = [BEGIN, "", f"Figures from `{run}`. Source says whether a figure comes from the"
           " schematic (transistors with estimated wiring), the extracted core with the other"
           " blocks as schematics, the model or a logic simulation. Status is copied from"
           " signoff's table, which says 'on the schematic' for every simulated row of a"
           " configuration whose top cell is not drawn, also where the benches ran the"
           " extracted core.", "",
           "| Row | Limit | Worst | Unit | Corner | Source | Status |",
           "|---|---|---|---|---|---|---|"]
    for row in rows:
        out.append(f"| {row['Row']} | {row['Limit']} | {row['Worst']} | {row['Unit']} | "
                   f"{row['Where']} | {source(row, extracted)} | {row['Status']} |")
    out += ["", END]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="spec/table.md of a signoff run")
    parser.add_argument("--run", required=True, help="the command and date of that run")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--config", help="the configuration of that run, to mark rows on the extracted core")
    args = parser.parse_args(argv)
    try:
        extracted = extracted_rows(args.config) if args.config else set()
    except ValueError as error:
        sys.exit(f"results_table: {error}")

    text = Path(args.readme).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        sys.exit(f"{args.readme}: the results table markers are missing")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    Path(args.readme).write_text(head + render(read_table(args.table), args.run, extracted) + tail)


if __name__ == "__main__":
    main()
