#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

LSB_MV = 400 / 256
LEVELS = range(1, 9)
TSEL_TARGET = 96
SUPPLIES = ("vdd", "vrefp", "vrefn", "vcm")
DELAYS = ("edge_to_top_ps", "rstd_to_smp_ps", "top_to_smp_ps", "smp_to_rsti_ps", "smp_to_ref_ps", "rsti_to_hold_ps")
WINDOW_KEYS = ("level", "tsel", "valid", "code", "held_mv", "sampled_mv", "rejoin_mv") + DELAYS


class ChannelDataError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ChannelDataError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ChannelDataError(f"{where}: '{text}' is not finite")
    return value


def whole(value, where, low, high):
    if value != round(value) or not low <= value <= high:
        raise ChannelDataError(f"{where}: {value:g} is not a whole number from {low} to {high}")
    return int(round(value))


# PARSING

def parse_supply(fields, where):
    if len(fields) != 3 * len(SUPPLIES):
        raise ChannelDataError(f"{where}: expected {len(SUPPLIES)} sources with voltage and current")
    supply = {}
    for index in range(0, len(fields), 3):
        name = fields[index]
        if name not in SUPPLIES or name in supply:
            raise ChannelDataError(f"{where}: unexpected source '{name}'")
        supply[name] = (number(fields[index + 1], where), number(fields[index + 2], where))
    return supply


def parse_window(fields, where):
    if len(fields) % 2 != 1:
        raise ChannelDataError(f"{where}: keys and values do not pair up")
    window = {"period": whole(number(fields[0], where), where, 0, 1000)}
    for index in range(1, len(fields), 2):
        key = fields[index]
        if key not in WINDOW_KEYS or key in window:
            raise ChannelDataError(f"{where}: unexpected key '{key}'")
        window[key] = number(fields[index + 1], where)
    missing = [key for key in WINDOW_KEYS if key not in window]
    if missing:
        raise ChannelDataError(f"{where}: missing {', '.join(missing)}")
    window["level"] = whole(window["level"], where, 0, 8)
    window["tsel"] = whole(window["tsel"], where, 0, 1)
    window["code"] = whole(window["code"], where, 0, 255)
    if window["valid"] != 1:
        raise ChannelDataError(f"{where}: valid was low when the code was read")
    return window


def parse(text):
    supply = None
    windows = []
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        where = f"line {line_number}"
        if not fields:
            continue
        if fields[0] == "supply" and supply is None:
            supply = parse_supply(fields[1:], where)
        elif fields[0] == "window":
            windows.append(parse_window(fields[1:], where))
        else:
            raise ChannelDataError(f"{where}: cannot read '{line.strip()}'")
    if supply is None:
        raise ChannelDataError("no supply line")
    if supply["vdd"][1] <= 0:
        raise ChannelDataError("vdd delivers no current, so the current's sign or unit is wrong")
    return supply, windows


# WINDOW SELECTION

def one_window(windows, what, **match):
    found = [window for window in windows if all(window[key] == value for key, value in match.items())]
    if len(found) != 1:
        raise ChannelDataError(f"expected one {what} window, found {len(found)}")
    return found[0]


def figures(supply, windows):
    sweep = {level: one_window(windows, f"level {level}", level=level, tsel=0) for level in LEVELS}
    zero = one_window(windows, "zero-input", level=0, tsel=0)
    test_pin = one_window(windows, "test-pin", tsel=1)

    out = []

    # CODE AGAINST HELD VOLTAGE
    errors = [abs(sweep[level]["code"] + 0.5 - sweep[level]["held_mv"] / LSB_MV) for level in LEVELS]
    out.append(("code_err_lsb", max(errors)))

    # ENDPOINT INL
    first, last = LEVELS[0], LEVELS[-1]
    slope = (sweep[last]["code"] - sweep[first]["code"]) / (last - first)
    inl = max(abs(sweep[level]["code"] - (sweep[first]["code"] + slope * (level - first))) for level in LEVELS)
    out.append(("inl_lsb", inl))

    out.append(("code_top", sweep[last]["code"]))
    out.append(("code_bottom", sweep[first]["code"]))
    out.append(("code_zero", zero["code"]))
    out.append(("tsel_err_lsb", abs(test_pin["code"] + 0.5 - TSEL_TARGET)))

    for level in LEVELS:
        out.append((f"code_lvl{level}", sweep[level]["code"]))
    for level in LEVELS:
        out.append((f"held_lvl{level}_mv", sweep[level]["held_mv"]))

    # SAMPLED AGAINST HELD
    # What the DAC took, read from its top plates, against the output at the sampling instant.
    for level in LEVELS:
        out.append((f"sampled_lvl{level}_mv", sweep[level]["sampled_mv"]))
    sample_errors = [(sweep[level]["sampled_mv"] - sweep[level]["held_mv"]) / LSB_MV for level in LEVELS]
    out.append(("sample_err_lsb", max(sample_errors, key=abs)))

    # OUTPUT BEFORE THE DAC REJOINS
    out.append(("rejoin_peak_mv", sweep[last]["rejoin_mv"]))

    # NON-OVERLAP
    for delay in DELAYS:
        out.append((f"delay_{delay}", min(window[delay] for window in windows)))

    # POWER
    # A reference that sinks current counts as zero, because that current was drawn
    # from vdd and is already counted there.
    out.append(("analog_power_uw", sum(volts * max(microamps, 0.0) for volts, microamps in supply.values())))
    return out


def with_logic_power(results, logic_uw):
    """The channel's power with the SAR control's gates, beside its two parts."""
    analog_uw = dict(results)["analog_power_uw"]
    return results + [("logic_power_uw", logic_uw), ("power_uw", analog_uw + logic_uw)]


def main(argv):
    # The post runs from the project root, and the deck writes its table in the run folder.
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "channel.txt"
    try:
        results = figures(*parse(path.read_text()))
    except (OSError, ChannelDataError) as error:
        print(f"channel_post: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
