#!/usr/bin/env python3
import concurrent.futures
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import channel_post  # noqa: E402
import sar_power  # noqa: E402
from model.characterise import CharacterisationError, run_deck, write_deck  # noqa: E402

DECK = ROOT / "benches" / "channel.sp"


def channel_figures(folder, header, netlist):
    """The channel deck under the run's models and cells, and the figures of its table."""
    title = DECK.read_text().splitlines()[0]
    deck = write_deck(folder, title, DECK, header, netlist)
    run_deck(deck, [])
    return channel_post.figures(*channel_post.parse((folder / "channel.txt").read_text()))


def run(folder, header, netlist, nominal, logic_power=sar_power.logic_power_uw):
    # The routed SAR control runs beside the channel deck, which takes three times as long.
    # Its power does not follow the analog mismatch, so a mismatch sample gives the analog
    # power alone.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        logic = pool.submit(logic_power, folder / "logic", header, netlist) if nominal else None
        results = channel_figures(folder, header, netlist)
        if logic:
            results = channel_post.with_logic_power(results, logic.result())
    return results


def main():
    try:
        header, netlist, folder = sar_power.signoff_run()
        results = run(folder, header, netlist, nominal=not os.environ.get("SIGNOFF_SEED"))
    except (OSError, CharacterisationError, channel_post.ChannelDataError, sar_power.LogicPowerError) as error:
        print(f"channel_run: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
