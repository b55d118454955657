#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
PORTS = ("clk rst_n cmp rsti rstd top smp cnv hold b7 b6 b5 b4 b3 b2 b1 b0 "
         "code7 code6 code5 code4 code3 code2 code1 code0 valid")


class GatesError(Exception):
    pass


# INPUTS

def cell_pins(spice_text):
    """Pin order of every subcircuit in the kit's cell netlist."""
    pins = {}
    for line in spice_text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 3:
                raise GatesError(f"subcircuit line without pins: '{line.strip()}'")
            pins[fields[1]] = fields[2:]
    if not pins:
        raise GatesError("the cell netlist holds no subcircuit")
    return pins


def spef_capacitance(spef_text):
    """Total wiring capacitance of each net in farads, by its unescaped name."""
    if "*C_UNIT" not in spef_text or "*NAME_MAP" not in spef_text:
        raise GatesError("not a SPEF file with a name map and a capacitance unit")
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", spef_text, re.M)
    scales = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}
    if not unit or unit.group(2).upper() not in scales:
        raise GatesError("unreadable *C_UNIT line")
    scale = float(unit.group(1)) * scales[unit.group(2).upper()]

    mapping = {}
    header = spef_text.split("*NAME_MAP", 1)[1]
    for line in header.splitlines():
        line = line.strip()
        if line.startswith("*PORTS") or line.startswith("*D_NET"):
            break
        match = re.fullmatch(r"\*(\d+)\s+(\S+)", line)
        if match:
            mapping[match.group(1)] = match.group(2).replace("\\", "")
        elif line:
            raise GatesError(f"unreadable name map line '{line}'")

    capacitance = {}
    for index, value in re.findall(r"^\*D_NET\s+\*(\d+)\s+(\S+)", spef_text, re.M):
        if index not in mapping:
            raise GatesError(f"*D_NET *{index} is not in the name map")
        try:
            farads = float(value) * scale
        except ValueError:
            raise GatesError(f"*D_NET *{index}: '{value}' is not a number") from None
        if farads < 0:
            raise GatesError(f"*D_NET *{index}: negative capacitance")
        capacitance[mapping[index]] = farads
    if not capacitance:
        raise GatesError("the SPEF file holds no *D_NET")
    return capacitance


# NETS

def bit_names(module):
    """Each connection bit's name as the SPEF file writes it, preferring ports and visible names."""
    names = {}
    for name, net in module["netnames"].items():
        bits = net["bits"]
        offset = net.get("offset", 0)
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                continue
            if len(bits) == 1:
                full = name
            else:
                position = offset + (len(bits) - 1 - index if net.get("upto") else index)
                full = f"{name}[{position}]"
            rank = 0 if name in module["ports"] else 1 if not net.get("hide_name") else 2
            if bit not in names or rank < names[bit][1]:
                names[bit] = (full, rank)
    return {bit: name for bit, (name, _) in names.items()}


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).lower()


def port_bits(module, order):
    """Ports as (spice name, bit) in the given order, buses from their highest bit."""
    ports = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        if len(bits) == 1:
            ports.append((spice_name(name), bits[0]))
            continue
        offset = port.get("offset", 0)
        indexed = [(offset + (len(bits) - 1 - i if port.get("upto") else i), bit) for i, bit in enumerate(bits)]
        for position, bit in sorted(indexed, reverse=True):
            ports.append((f"{spice_name(name)}{position}", bit))
    found = [node for node, _ in ports]
    if sorted(found) != sorted(order):
        raise GatesError(f"ports {' '.join(found)} differ from {' '.join(order)}")
    return sorted(ports, key=lambda port: order.index(port[0]))


# NETLIST

def netlist(design, top, pins, capacitance, subckt, order):
    if top not in design.get("modules", {}):
        raise GatesError(f"module {top} is not in the netlist")
    module = design["modules"][top]
    names = bit_names(module)
    ports = port_bits(module, order)

    # Node of each bit: the port's own name on ports, a cleaned unique name elsewhere.
    nodes = {}
    taken = set(SUPPLIES.values())
    for node, bit in ports:
        if node in taken:
            raise GatesError(f"port node {node} is used twice")
        nodes[bit] = node
        taken.add(node)
    for bit, name in sorted(names.items()):
        if bit in nodes:
            continue
        node = spice_name(name)
        while node in taken:
            node += "_"
        nodes[bit] = node
        taken.add(node)

    def node_of(bit, where):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                raise GatesError(f"{where} is tied to '{bit}'")
            return CONSTANTS[bit]
        if bit not in nodes:
            raise GatesError(f"{where}: net {bit} has no name")
        return nodes[bit]

    lines = [f".subckt {subckt} " + " ".join(node for node, _ in ports) + " vdd vss"]

    # CELLS
    loads = {}
    for number, (name, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        if kind not in pins:
            raise GatesError(f"cell {name}: {kind} is not in the cell netlist")
        connections = cell["connections"]
        extra = set(connections) - set(pins[kind])
        if extra:
            raise GatesError(f"cell {name}: {kind} has no pin {', '.join(sorted(extra))}")
        terminals = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                terminals.append(SUPPLIES[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise GatesError(f"cell {name}: pin {pin} is {len(bits)} bits wide")
                terminals.append(node_of(bits[0], f"cell {name} pin {pin}"))
                if isinstance(bits[0], int):
                    loads[bits[0]] = loads.get(bits[0], 0) + 1
            else:
                terminals.append(f"nc_{number}_{pin.lower()}")
        lines.append(f"x{number} " + " ".join(terminals) + f" {kind}")

    # WIRING
    # Every net that joins two or more pins must have its routed capacitance.
    wired = set()
    port_set = {bit for _, bit in ports}
    for bit, name in sorted(names.items()):
        if name in capacitance:
            if nodes[bit] not in wired:
                lines.append(f"cw_{nodes[bit]} {nodes[bit]} vss {capacitance[name]:.6g}")
                wired.add(nodes[bit])
        elif loads.get(bit, 0) + (bit in port_set) >= 2:
            raise GatesError(f"net {name} joins pins but has no wiring capacitance")
    unknown = set(capacitance) - set(names.values())
    if unknown:
        raise GatesError(f"SPEF nets not in the netlist: {', '.join(sorted(unknown)[:5])}")

    lines.append(f".ends {subckt}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the routed SAR control as a SPICE subcircuit of the kit's cells, with its routed wiring capacitance.")
    parser.add_argument("json", help="the routed netlist as Yosys JSON")
    parser.add_argument("spef", help="the routed wiring as SPEF")
    parser.add_argument("--cells", required=True, help="the kit's SPICE netlist of its standard cells")
    parser.add_argument("--top", default="zardi_sar")
    parser.add_argument("--subckt", default="zardi_sar_gates")
    parser.add_argument("--ports", default=PORTS, help="the subcircuit's ports in order (default: %(default)s)")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        cells = Path(args.cells)
        pins = cell_pins(cells.read_text())
        capacitance = spef_capacitance(Path(args.spef).read_text())
        try:
            design = json.loads(Path(args.json).read_text())
        except json.JSONDecodeError as error:
            raise GatesError(f"{args.json}: {error}") from None
        lines = netlist(design, args.top, pins, capacitance, args.subckt, args.ports.split())
    except (OSError, GatesError, KeyError, TypeError) as error:
        print(f"gates_spice: {error}", file=sys.stderr)
        return 1

    text = [f"* {args.subckt}: {args.top} as routed by the stock flow, written by flow/gates_spice.py",
            f".include {cells.resolve()}"] + lines
    Path(args.output).write_text("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
