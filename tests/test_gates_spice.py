import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gates"

spec = importlib.util.spec_from_file_location("gates_spice", ROOT / "flow" / "gates_spice.py")
gates_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gates_spice)

PORTS = "clk d q1 q0"


def write_case(tmp_path, cells=None, design=None, spef=None):
    paths = {}
    for name, text in (("cells.spice", cells), ("tiny.json", design), ("tiny.spef", spef)):
        path = tmp_path / name
        path.write_text(text if text is not None else (CASES / name).read_text())
        paths[name] = path
    return paths


def convert(tmp_path, ports=PORTS, **texts):
    paths = write_case(tmp_path, **texts)
    output = tmp_path / "out.spice"
    status = gates_spice.main([str(paths["tiny.json"]), str(paths["tiny.spef"]), "--cells", str(paths["cells.spice"]),
                               "--top", "tiny", "--subckt", "tiny_gates", "--ports", ports, "-o", str(output)])
    return status, output.read_text().splitlines() if output.exists() else []


def body(lines):
    return [line for line in lines if not line.startswith(("*", ".include"))]


# KNOWN ANSWER
# The flops' pins follow the cell netlist (Q CLK D RESET_B), a tied reset goes to vdd, the
# bus comes out from its highest bit, and the routed capacitance comes in farads.

def test_known_answer(tmp_path):
    status, lines = convert(tmp_path)
    assert status == 0
    assert body(lines) == [
        ".subckt tiny_gates clk d q1 q0 vdd vss",
        "x0 inverted_d d vdd vss cellinv",
        "x1 q0 clk inverted_d vdd vdd vss celldff",
        "x2 q1 clk q0 vdd vdd vss celldff",
        "cw_clk clk vss 4e-15",
        "cw_d d vss 1e-15",
        "cw_q0 q0 vss 3e-15",
        "cw_q1 q1 vss 5e-16",
        "cw_inverted_d inverted_d vss 2.5e-15",
        ".ends tiny_gates",
    ]
    assert lines[1] == f".include {(tmp_path / 'cells.spice').resolve()}"


def test_pin_order_comes_from_the_cell_netlist(tmp_path):
    cells = (CASES / "cells.spice").read_text().replace(".subckt celldff Q CLK D RESET_B", ".subckt celldff CLK D Q RESET_B")
    status, lines = convert(tmp_path, cells=cells)
    assert status == 0
    assert "x1 clk inverted_d q0 vdd vdd vss celldff" in lines


def test_port_order_follows_the_option(tmp_path):
    status, lines = convert(tmp_path, ports="q0 q1 d clk")
    assert status == 0
    assert body(lines)[0] == ".subckt tiny_gates q0 q1 d clk vdd vss"


def test_capacitance_unit_is_read(tmp_path):
    spef = (CASES / "tiny.spef").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    status, lines = convert(tmp_path, spef=spef)
    assert status == 0
    assert "cw_clk clk vss 4e-18" in lines


# MISSING AND GARBLED INPUT

def fails(tmp_path, capsys, **kwargs):
    status, _ = convert(tmp_path, **kwargs)
    assert "gates_spice:" in capsys.readouterr().err
    return status != 0


def test_unknown_cell_fails(tmp_path, capsys):
    cells = (CASES / "cells.spice").read_text().replace("cellinv", "cellbuf")
    assert fails(tmp_path, capsys, cells=cells)


def test_pin_missing_from_the_cell_fails(tmp_path, capsys):
    cells = (CASES / "cells.spice").read_text().replace(" RESET_B VDD", " VDD")
    assert fails(tmp_path, capsys, cells=cells)


def test_routed_net_without_capacitance_fails(tmp_path, capsys):
    spef = (CASES / "tiny.spef").read_text().replace("*D_NET *3 0.0025\n*END\n", "")
    assert fails(tmp_path, capsys, spef=spef)


def test_capacitance_of_an_unknown_net_fails(tmp_path, capsys):
    spef = (CASES / "tiny.spef").read_text().replace("*5 q[1]", "*5 q[2]")
    assert fails(tmp_path, capsys, spef=spef)


def test_garbled_capacitance_fails(tmp_path, capsys):
    spef = (CASES / "tiny.spef").read_text().replace("*D_NET *2 0.001", "*D_NET *2 0.0O1")
    assert fails(tmp_path, capsys, spef=spef)


def test_spef_without_unit_fails(tmp_path, capsys):
    spef = (CASES / "tiny.spef").read_text().replace("*C_UNIT 1 PF\n", "")
    assert fails(tmp_path, capsys, spef=spef)


def test_other_ports_fail(tmp_path, capsys):
    assert fails(tmp_path, capsys, ports="clk d q1")


def test_unknown_constant_fails(tmp_path, capsys):
    design = json.loads((CASES / "tiny.json").read_text())
    design["modules"]["tiny"]["cells"]["\\q_reg[0]"]["connections"]["RESET_B"] = ["x"]
    assert fails(tmp_path, capsys, design=json.dumps(design))


def test_garbled_json_fails(tmp_path, capsys):
    assert fails(tmp_path, capsys, design=(CASES / "tiny.json").read_text()[:-20])


def test_missing_file_fails(tmp_path, capsys):
    paths = write_case(tmp_path)
    status = gates_spice.main([str(paths["tiny.json"]), str(tmp_path / "absent.spef"), "--cells",
                               str(paths["cells.spice"]), "--top", "tiny", "--ports", PORTS,
                               "-o", str(tmp_path / "out.spice")])
    assert status != 0
    assert not (tmp_path / "out.spice").exists()
