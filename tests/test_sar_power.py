import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "channel_known.txt"

sys.path.insert(0, str(ROOT / "benches"))
import channel_run  # noqa: E402
import sar_power  # noqa: E402

spec = importlib.util.spec_from_file_location("channel_post", ROOT / "benches" / "channel_post.py")
channel_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(channel_post)

LOG = """Circuit: ZARDI SAR control
Total analysis time (seconds) = 150.2
i_logic             =  -1.118e-04 from=  2.000000e-07 to=  3.000000e-07
logic_running = 1
logic_code = 85
logic_power_uw = 134.2
"""


# THE DECK'S FIGURE

def test_known_answer():
    assert sar_power.read_power(LOG, 85) == pytest.approx(134.2)


def test_code_must_follow_the_decisions():
    with pytest.raises(sar_power.LogicPowerError):
        sar_power.read_power(LOG, 170)
    with pytest.raises(sar_power.LogicPowerError):
        sar_power.read_power(LOG.replace("logic_code = 85", "logic_code = 84"), 85)


@pytest.mark.parametrize("old, new", [
    ("logic_running = 1", "logic_running = 0"),
    ("logic_power_uw = 134.2", "logic_power_uw = -134.2"),
    ("logic_power_uw = 134.2", "logic_power_uw = 0"),
    ("logic_power_uw = 134.2", "logic_power_uw = nan"),
    ("logic_power_uw = 134.2", "logic_power_uw = 13a4"),
    ("logic_power_uw = 134.2\n", ""),
    ("logic_running = 1\n", ""),
    ("logic_code = 85\n", ""),
])
def test_bad_figure_fails(old, new):
    with pytest.raises(sar_power.LogicPowerError):
        sar_power.read_power(LOG.replace(old, new), 85)


def test_deck_runs_under_the_header_and_netlist():
    lines = sar_power.deck_text("/run/header.spice", "/run/cells.spice", sar_power.DECK.read_text(), 0).splitlines()
    assert lines[0].startswith("ZARDI SAR control")
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice", ".param decisions = 0"]
    assert not any("$ROOT" in line for line in lines)
    assert f".include \"{ROOT}/build/flow/zardi_sar_gates.spice\"" in lines


def test_deck_without_title_fails():
    with pytest.raises(sar_power.LogicPowerError):
        sar_power.deck_text("h", "n", ".param edge = 100p\n.end\n", 2)


# THE CHANNEL'S POWER

def test_logic_adds_to_the_analog_power():
    results = channel_post.figures(*channel_post.parse(CASE.read_text()))
    analog = dict(results)["analog_power_uw"]
    combined = dict(channel_post.with_logic_power(results, 134.2))
    assert combined["power_uw"] == pytest.approx(analog + 134.2)
    assert combined["logic_power_uw"] == pytest.approx(134.2)
    assert combined["analog_power_uw"] == pytest.approx(analog)


def known_figures(folder, header, netlist):
    return channel_post.figures(*channel_post.parse(CASE.read_text()))


def test_nominal_run_adds_the_logic(monkeypatch, tmp_path):
    monkeypatch.setattr(channel_run, "channel_figures", known_figures)
    results = dict(channel_run.run(tmp_path, "header.spice", "cells.spice", nominal=True,
                                   logic_power=lambda folder, header, netlist: 100.0))
    assert results["power_uw"] == pytest.approx(results["analog_power_uw"] + 100.0)


def test_mismatch_sample_gives_the_analog_power_alone(monkeypatch, tmp_path):
    def not_expected(folder, header, netlist):
        raise AssertionError("the logic ran in a mismatch sample")
    monkeypatch.setattr(channel_run, "channel_figures", known_figures)
    results = dict(channel_run.run(tmp_path, "header.spice", "cells.spice", nominal=False,
                                   logic_power=not_expected))
    assert "analog_power_uw" in results
    assert "power_uw" not in results and "logic_power_uw" not in results


def test_failed_logic_run_fails(monkeypatch, tmp_path):
    def broken(folder, header, netlist):
        raise sar_power.LogicPowerError("ngspice failed")
    monkeypatch.setattr(channel_run, "channel_figures", known_figures)
    with pytest.raises(sar_power.LogicPowerError):
        channel_run.run(tmp_path, "header.spice", "cells.spice", nominal=True, logic_power=broken)


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert channel_run.main() != 0
    assert capsys.readouterr().out == ""
