import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests" / "cases" / "held_offset_split" / "cells.spice"

spec = importlib.util.spec_from_file_location("held_offset_split", ROOT / "benches" / "held_offset_split.py")
split = importlib.util.module_from_spec(spec)
spec.loader.exec_module(split)


def devices(path):
    lines = split.join_continuations(path.read_text().splitlines(keepends=True))
    found = {}
    for line in lines:
        match = split.DEVICE.match(line.strip())
        if match:
            found[match.group(1)] = "mm_ok=0" in line
    return found


def run(tmp_path, group):
    out = tmp_path / group
    split.main(str(CELLS), group, str(out))
    return out


@pytest.mark.parametrize("group, kept", [("tails", "X0"), ("input_pair", "X1"), ("pmos_sources", "X2"),
                                         ("intcap", "X3"), ("degeneration", "X4"), ("input_short", "X5")])
def test_one_group_keeps_its_mismatch(tmp_path, monkeypatch, group, kept):
    monkeypatch.chdir(ROOT)
    off = devices(run(tmp_path, group) / "zardi_core.sp")
    assert len(off) == 7
    assert [name for name, switched in off.items() if not switched] == [kept]


def test_schematic_groups_and_comments(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = run(tmp_path, "bias")
    assert all(switched for switched in devices(out / "zardi_core.sp").values())
    assert not any(devices(out / "zardi_bias.spice").values())
    assert all(devices(out / "zardi_dac.spice").values())
    out = run(tmp_path, "tails")
    for line in (out / "zardi_bias.spice").read_text().splitlines():
        if ";" in line and split.DEVICE.match(line.strip()):
            assert line.index("mm_ok=0") < line.index(";")
    assert 'netlist = "' + str(out) + '/zardi_core.sp"' in (out / "split.toml").read_text()


def test_unknown_group_and_missing_input_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit):
        run(tmp_path, "tail")
    with pytest.raises(FileNotFoundError):
        split.main(str(tmp_path / "none.spice"), "tails", str(tmp_path / "out"))
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("X0 a b c d sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(StopIteration):
        split.main(str(garbled), "tails", str(tmp_path / "out"))
