import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import converter  # noqa: E402
from model.noise import read_columns, run_deck, spiceinit  # noqa: E402

SPAN_V = 0.4         # vrefp - vrefn, both sides swing 0.2 V from vcm
INPUT_STEP_V = 0.02  # differential step on the held input, all bottom plates together
EDGE_NS = 0.1
FIRST_STATE_NS = 21
STATE_NS = 10
SETTLE_NS = 9

# Codes applied in turn from 21 ns: each carry 2^i - 1 -> 2^i is measured between two
# adjacent levels, where the top plates sit at the same voltage to within an LSB, so
# the nonlinear top-plate load (comparator gates over their floating tail) scales both
# alike and drops out of the difference.
CODE_SEQUENCE = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128]

# Comparator staircase at its inputs, one level a clock cycle, up and then down.
RAMP_V = 20e-3
RAMP_LEVELS = 81
CLOCK_NS = 4


# DAC DECK
def pwl(name, points):
    return f"v{name} {name} 0 pwl({' '.join(f'{time:.3f}n {level}' for time, level in points)})"


def gate_line(name, active, active_high):
    """PWL of a gate line from a list of (time_ns, active) changes."""
    on, off = ("{vdd}", "0") if active_high else ("0", "{vdd}")
    points = [(0, off)]
    state = False
    for time_ns, wanted in active:
        if wanted != state:
            points += [(time_ns, on if state else off), (time_ns + EDGE_NS, on if wanted else off)]
            state = wanted
    return pwl(name, points)


def state_time_ns(index):
    return FIRST_STATE_NS + index * STATE_NS


def switch_changes(codes):
    """Reference and mid-scale switch changes of each bit along the code sequence.

    A bit's switch that opens does so at the state's start, and the one that closes
    follows 1 ns later, so the two never conduct together.
    """
    ref = {bit: [] for bit in range(8)}
    zer = {bit: [] for bit in range(8)}
    previous = None
    for index, code in enumerate(codes):
        start = state_time_ns(index)
        for bit in range(8):
            now = bool(code >> bit & 1)
            before = None if previous is None else bool(previous >> bit & 1)
            if now == before:
                continue
            if now:
                zer[bit].append((start, False))
                ref[bit].append((start + 1, True))
            else:
                ref[bit].append((start, False))
                zer[bit].append((start + 1 if before is not None else start, True))
        previous = code
    return ref, zer


def dac_deck(header, netlist, codes=CODE_SEQUENCE):
    ref, zer = switch_changes(codes)
    stop = state_time_ns(len(codes))
    lines = [
        "ZARDI adc_dnl: bit weights of the DAC array",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "* Tighter than the header, because an LSB step is about 1.3 mV on 0.6 V.",
        ".option reltol=1e-5 vntol=1e-7",
        "",
        "* SUPPLY, REFERENCES AND HELD INPUT",
        "vsup vdd 0 {vdd}",
        "vrefp vrefp 0 0.8",
        "vrefn vrefn 0 0.4",
        "vcm vcm 0 0.6",
        "vcmo vcmo 0 0.62",
        "vlo lo 0 0",
        pwl("vip", [(0, 0.62), (10, 0.62), (10 + EDGE_NS, 0.62 + INPUT_STEP_V / 2)]),
        pwl("vin", [(0, 0.62), (10, 0.62), (10 + EDGE_NS, 0.62 - INPUT_STEP_V / 2)]),
        "",
        "* GATE LINES",
        "* Top plates open at 5 ns, the input steps at 10 ns, the sampling switches open at",
        "* 20 ns, and the codes follow from 21 ns, one every 10 ns.",
        gate_line("g_smp", [(0, True), (20, False)], True),
        gate_line("gb_smp", [(0, True), (20, False)], False),
        gate_line("gb_top", [(5, True)], True),
        "vg_rstd g_rstd 0 0",
        "vgb_rstd gb_rstd 0 {vdd}",
    ]
    for bit in range(7, -1, -1):
        lines.append(gate_line(f"g_ref{bit}", ref[bit], True))
        lines.append(gate_line(f"gb_ref{bit}", ref[bit], False))
        lines.append(gate_line(f"gb_zer{bit}", zer[bit], False))
    lines.append(gate_line("gb_zerd", [(FIRST_STATE_NS, True)], False))

    gates = " ".join(f"g_ref{bit} gb_ref{bit}" for bit in range(7, -1, -1))
    zeros = " ".join(f"gb_zer{bit}" for bit in range(7, -1, -1))
    lines += [
        "",
        "* DEVICE UNDER TEST, LOADED BY THE COMPARATOR IN RESET",
        "xdac vip vin vcm vcm lo topp topn vrefp vrefn vcm vcmo g_smp gb_smp g_rstd gb_rstd gb_top",
        f"+ {gates}",
        f"+ {zeros} gb_zerd vdd 0 zardi_dac",
        "xload topp topn lo loadp loadn vdd 0 zardi_comp",
        "",
        ".control",
        "save topp topn",
        "* A 100 ps step bound moves no weight by more than 0.002 LSB against 10 ps.",
        f"tran 100p {stop}n",
        "let diff = v(topp) - v(topn)",
        "wrdata top.txt diff",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_time_series(path):
    table = read_columns(path, 2)
    if np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{Path(path).name}: time does not rise")
    return table[:, 0], table[:, 1]


def value_at(time, values, at_s):
    if not time[0] <= at_s <= time[-1]:
        raise ValueError(f"no waveform at {at_s * 1e9:.1f} ns")
    return float(np.interp(at_s, time, values))


def dac_levels(time, diff, codes=CODE_SEQUENCE):
    """Top-plate step of the held input, and the top-plate difference at each code."""
    total = value_at(time, diff, 18e-9) - value_at(time, diff, 9e-9)
    levels = {code: value_at(time, diff, (state_time_ns(index) + SETTLE_NS) * 1e-9)
              for index, code in enumerate(codes)}
    return total, levels


def weights_from_levels(total_step, levels, input_step_v=INPUT_STEP_V, span_v=SPAN_V):
    """Bit weights in 1/256 of the bottom-plate total, MSB first, from one sample's levels.

    The held input step moves every bottom plate, dummy included, so total_step over
    input_step_v is the top-plate attenuation. The carry into bit i gives w_i less the
    sum of the bits below it.
    """
    needed = [0] + [code for bit in range(8) for code in ((1 << bit) - 1, 1 << bit)]
    missing = [code for code in needed if code not in levels]
    if missing:
        raise ValueError(f"no level for codes {missing}")
    if not (math.isfinite(total_step) and total_step > 0):
        raise ValueError(f"the held input step must move the top plates up: {total_step}")
    attenuation = total_step / input_step_v
    scale = converter.CODES / span_v / attenuation
    weights = []
    for bit in range(8):
        carry = levels[1 << bit] - levels[(1 << bit) - 1]
        weights.append(carry * scale + sum(weights))
    if not all(math.isfinite(weight) and weight > 0 for weight in weights):
        raise ValueError(f"measured weights are not positive: {weights}")
    return weights[::-1], attenuation


# COMPARATOR DECK
def staircase():
    up = np.linspace(-RAMP_V, RAMP_V, RAMP_LEVELS)
    return np.concatenate([up, up[::-1]])


def level_start_ns(index):
    return (index + 1) * CLOCK_NS - 1.5


def comparator_deck(header, netlist, levels):
    # Level k is applied in the reset phase before the rising edge at (k + 1) * CLOCK_NS.
    points = [f"0 {levels[0]:.6g}"]
    for index, level in enumerate(levels):
        points.append(f"{level_start_ns(index):.3f}n {level:.6g}")
        points.append(f"{level_start_ns(index + 1) - EDGE_NS:.3f}n {level:.6g}")
    stop = (len(levels) + 2) * CLOCK_NS
    return "\n".join([
        "ZARDI adc_dnl: comparator offset",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "vsup vdd 0 {vdd}",
        f"vclk clks 0 pulse(0 {{vdd}} {CLOCK_NS}n 80p 80p {CLOCK_NS / 2 - 0.08}n {CLOCK_NS}n)",
        "rclk clks clk 300",
        "vcmi cmi 0 0.55",
        "vdif dif 0 pwl(" + " ".join(points) + ")",
        "einp srcp cmi dif 0 0.5",
        "einn srcn cmi dif 0 -0.5",
        "rinp srcp inp 100",
        "rinn srcn inn 100",
        "* DAC top plates",
        "cinp inp 0 0.65p",
        "cinn inn 0 0.65p",
        "xcomp inp inn clk outp outn vdd 0 zardi_comp",
        "cloadp outp 0 5f",
        "cloadn outn 0 3f",
        "",
        ".control",
        "save outp",
        "* The decisions are the same at a 100 ps step bound as at 10 ps.",
        f"tran 100p {stop}n",
        "wrdata decisions.txt v(outp)",
        ".endc",
        ".end",
    ]) + "\n"


def decisions(time, outp, vdd, count):
    """Decision on level k, read just before the clock edge after the one that decided it."""
    return [value_at(time, outp, ((index + 2) * CLOCK_NS - 0.2) * 1e-9) > vdd / 2 for index in range(count)]


def threshold(levels, highs, rising):
    """Level at which the decisions change once: midway between the last and first sides."""
    wanted = [not rising, rising]
    changes = [index for index in range(1, len(highs)) if highs[index] != highs[index - 1]]
    if len(changes) != 1 or [highs[0], highs[-1]] != wanted:
        raise ValueError(f"decisions do not change exactly once across the ramp: {highs}")
    index = changes[0]
    return (levels[index - 1] + levels[index]) / 2


def comparator_offset(levels, highs):
    """Input-referred offset: cmp is high when v(inp) - v(inn) exceeds it.

    Up and down ramps are averaged, so a decision's memory of the previous one cancels.
    """
    half = len(levels) // 2
    up = threshold(levels[:half], highs[:half], True)
    down = threshold(levels[half:], highs[half:], False)
    return (up + down) / 2, up - down


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    spiceinit(directory)

    # DAC WEIGHTS OF THIS SAMPLE
    run_deck(directory, "dac_weights", dac_deck(header, netlist), needs_op=False)
    total, levels = dac_levels(*read_time_series(directory / "top.txt"))
    weights, attenuation = weights_from_levels(total, levels)

    # COMPARATOR OFFSET OF THIS SAMPLE
    levels = staircase()
    run_deck(directory, "comp_offset", comparator_deck(header, netlist, levels), needs_op=False)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise ValueError("SIGNOFF_VDD is not set")
    time, outp = read_time_series(directory / "decisions.txt")
    offset_v, hysteresis_v = comparator_offset(levels, decisions(time, outp, vdd, len(levels)))
    held_offset_v = offset_v / attenuation

    # DNL
    worst = converter.worst_dnl(weights, held_offset_v, SPAN_V)
    for bit, weight in zip(range(7, -1, -1), weights):
        print(f"weight_b{bit} = {weight:.5f}")
    print(f"top_attenuation = {attenuation:.5f}")
    print(f"comp_offset_mv = {offset_v * 1e3:.4f}")
    print(f"comp_hysteresis_mv = {hysteresis_v * 1e3:.4f}")
    print(f"offset_lsb = {held_offset_v / (SPAN_V / converter.CODES):.4f}")
    print(f"dnl_lsb = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"adc_dnl: {error}", file=sys.stderr)
        sys.exit(1)
