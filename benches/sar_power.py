#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.noise import run_deck, spiceinit  # noqa: E402

DECK = ROOT / "benches" / "sar_power.sp"
FIGURE = re.compile(r"^(logic_power_uw|logic_running|logic_code)\s*=\s*(\S+)\s*$", re.M)

# The deck's decisions setting and the code that the first window must give with it.
DECISIONS = {"alternating": (2, 85), "low": (0, 255), "high": (1, 0)}


class LogicPowerError(Exception):
    pass


def deck_text(header, netlist, body, decisions):
    """The power deck under the run's models and cells, with $ROOT filled in."""
    lines = body.replace("$ROOT", str(ROOT)).splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise LogicPowerError("the power deck has no title line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}",
                      f".param decisions = {decisions}", *lines[1:], ""])


def read_power(log, expected_code):
    figures = dict(FIGURE.findall(log))
    missing = [name for name in ("logic_power_uw", "logic_running", "logic_code") if name not in figures]
    if missing:
        raise LogicPowerError(f"the power deck printed no {', '.join(missing)}")
    try:
        power, running, code = (float(figures[name]) for name in ("logic_power_uw", "logic_running", "logic_code"))
    except ValueError:
        raise LogicPowerError("a figure of the power deck is not a number") from None
    if running != 1:
        raise LogicPowerError("the SAR control's outputs did not move in the measured bit period")
    if code != expected_code:
        raise LogicPowerError(f"the SAR control gave code {code:g} where its decisions give {expected_code}")
    if not math.isfinite(power) or power <= 0:
        raise LogicPowerError(f"logic power {power} uW is not a positive power")
    return power


def logic_power_uw(folder, header, netlist, decisions="alternating"):
    """Supply power of the routed SAR control on transistors, in uW, over one bit period."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    setting, expected_code = DECISIONS[decisions]
    text = deck_text(header, netlist, DECK.read_text(), setting)
    try:
        log = run_deck(folder, f"sar_power_{decisions}", text, needs_op=False)
    except RuntimeError as error:
        raise LogicPowerError(str(error)) from None
    return read_power(log, expected_code)


def signoff_run():
    """The header, the netlist and the folder of the signoff run that started the script."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise LogicPowerError(f"{error.args[0]} is not set; run through signoff") from None


def main():
    # The record: the logic's power with the decisions alternating, held low and held high.
    try:
        header, netlist, folder = signoff_run()
        for decisions in DECISIONS:
            power = logic_power_uw(folder, header, netlist, decisions)
            suffix = "" if decisions == "alternating" else f"_{decisions}"
            print(f"logic_power{suffix}_uw = {power:.6g}")
    except (OSError, LogicPowerError) as error:
        print(f"sar_power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
