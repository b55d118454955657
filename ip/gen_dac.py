#!/usr/bin/env python3
"""Write ip/zardi_dac.spice, the differential binary cap_cmim DAC array."""

import argparse
import math
from pathlib import Path

GROUPS = [128, 64, 32, 16, 8, 4, 2, 1]
BITS = [7, 6, 5, 4, 3, 2, 1, 0]
UNIT_SIDE = "1.15u"
W_MIN = 0.15
FINGER_MAX = 5.0

# Switch width per unit capacitor (um)
# The vrefp pmos and vrefn nmos are sized for similar conductance at their reference
# levels, so that the comparator's common-mode kick on the top plates stays common mode.
UNIT_WIDTH = {
    "smp": 0.2,    # TG, nmos l=0.3u and pmos l=0.13u, widths split by SMP_PMOS_RATIO
    "rst": 0.10,   # TG, same lengths
    "refp": 0.16,  # pmos to vrefp
    "refn": 0.12,  # nmos to vrefn
    "zer": 0.4,    # pmos, well on vcm
}

# Input path
# The select and sampling switches are on the integrator outputs while the DAC is joined,
# so their channel and junction capacitance adds to C_int. Their series resistance, about
# 0.9 kohm at ss_cold with both sides near vcmo, delays the DAC's share of the ramp after
# the reset opens and shows up as droop against the line of the first 5 ns. At these sizes
# the droop stays under 0.5 % at ss_cold, and the tracking time constant at 1.08 V (0.4 ns)
# settles within the 1.7 ns pulse gap before the sampling instant. The top-plate switches
# carry the tracking resistance instead, since their capacitance is on the top plates and
# not on the integrator.
# At l=0.13u the nmos conducts worse at ss_cold than at l=0.3u, so the nmos stay long.
SMP_NMOS_LENGTH = "0.3u"
SELECT_WIDTH = 60
SELECT_NMOS_LENGTH = "0.3u"

# Transmission-gate balance
# gb_top couples into the tops through the top-plate switches' overlap while they open,
# and that current returns through the sampling and select gates. Where a gate's
# resistance differs between the vip and vin levels, the bottom plates of the two sides
# are off by different amounts at the instant the tops float, which reads as an input
# too large by a share of itself (0.5 LSB at code 192 at tt with equal widths, where the
# nmos dominates up to 0.75 V). The pmos is SMP_PMOS_RATIO times the nmos width at the
# same total width, which puts the conductance minimum near vcmo at tt and ff_hot.
SMP_PMOS_RATIO = 1.5

# Top-plate switches
# One pmos between topp and topn carries the differential tracking current, with the
# resistance of the former 80 um pair in series, and two narrow pmos to vcm hold the
# common mode. Each top then carries 50 um of gate overlap in place of 80 um.
TOP_DIFF_WIDTH = 40
TOP_CM_WIDTH = 10


def junctions(width, fingers):
    """Junction areas and perimeters as the kit computes them, in um and um2."""
    z1, z2 = 0.34, 0.38
    wf = width / fingers
    if fingers % 2:
        area = wf * (z1 + (fingers - 1) / 2 * z2)
        perim = 2 * (wf * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
        return area, area, perim, perim
    source = wf * (2 * z1 + max(0, (fingers - 2) / 2) * z2)
    drain = wf * z2 / 2 * fingers
    source_perim = 2 * (wf * (2 + max(fingers - 2, 0) / 2) + 2 * z1 + max(fingers - 2, 0) / 2 * z2)
    drain_perim = (wf + z2) * fingers
    return source, drain, source_perim, drain_perim


def gate_widths(width):
    """nmos and pmos widths of a transmission gate with the junctions of two devices of the
    given width, the pmos SMP_PMOS_RATIO times wider."""
    nmos = 2 * width / (1 + SMP_PMOS_RATIO)
    return nmos, nmos * SMP_PMOS_RATIO


def mos(name, kind, drain, gate, source, bulk, width, length):
    width = max(W_MIN, round(width, 2))
    fingers = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    source_area, drain_area, source_perim, drain_perim = junctions(width, fingers)
    return (f"x{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width:.2f}u l={length} ng={fingers} "
            f"as={source_area:.4g}p ad={drain_area:.4g}p ps={source_perim:.4g}u pd={drain_perim:.4g}u")


def side_lines(side):
    """One side of the array: units, bottom-plate switches and wiring of each group."""
    top = f"top{side}"
    bus = f"bus{side}"
    ref = "vrefp" if side == "p" else "vrefn"
    lines = []

    groups = [(f"b{bit}", size, bit) for size, bit in zip(GROUPS, BITS)] + [("d", 1, None)]
    for label, size, bit in groups:
        plate = f"bot{side}_{label}"
        lines.append("")
        lines.append(f"* {side.upper()} SIDE GROUP {label.upper()} ({size} UNITS)")
        for index in range(size):
            lines.append(f"xc{side}_{label}_{index} {top} {plate} cap_cmim w={UNIT_SIDE} l={UNIT_SIDE}")

        smp_nmos, smp_pmos = gate_widths(size * UNIT_WIDTH["smp"])
        lines.append(mos(f"ns{side}_{label}", "nmos", plate, "g_smp", bus, "vss", smp_nmos, SMP_NMOS_LENGTH))
        lines.append(mos(f"ps{side}_{label}", "pmos", plate, "gb_smp", bus, "vdd", smp_pmos, "0.13u"))
        lines.append(mos(f"nr{side}_{label}", "nmos", plate, "g_rstd", "vcmo", "vss", size * UNIT_WIDTH["rst"], "0.3u"))
        lines.append(mos(f"pr{side}_{label}", "pmos", plate, "gb_rstd", "vcmo", "vdd", size * UNIT_WIDTH["rst"], "0.13u"))
        gate = "gb_zerd" if bit is None else f"gb_zer{bit}"
        lines.append(mos(f"pz{side}_{label}", "pmos", plate, gate, "vcm", "vcm", size * UNIT_WIDTH["zer"], "0.13u"))
        if bit is not None:
            if side == "p":
                lines.append(mos(f"pf{side}_{label}", "pmos", plate, f"gb_ref{bit}", ref, "vdd",
                                 size * UNIT_WIDTH["refp"], "0.13u"))
            else:
                lines.append(mos(f"nf{side}_{label}", "nmos", plate, f"g_ref{bit}", ref, "vss",
                                 size * UNIT_WIDTH["refn"], "0.13u"))
        lines.append(f"cw{side}_{label} {plate} vss {1 + 0.1 * size:.1f}f")
    return lines


def netlist(source_name):
    gates = ["g_smp", "gb_smp", "g_rstd", "gb_rstd", "gb_top"]
    gates += [f"{name}{bit}" for bit in BITS for name in ("g_ref", "gb_ref")]
    gates += [f"gb_zer{bit}" for bit in BITS] + ["gb_zerd"]
    ports = "vip vin atp atn tsel topp topn vrefp vrefn vcm vcmo " + " ".join(gates) + " vdd vss"

    out = [
        f"* Generated by {source_name}; edit the script, not this file.",
        "* Unit capacitors are separate instances so that each gets its own mismatch draw.",
        "",
        ".subckt zardi_dac " + ports,
        "",
        "* TSEL DECODE",
        "* Each inverter drives about 0.12 pF of select gates, so tsel settles within 1 ns.",
        mos("ntsel1", "nmos", "tselb", "tsel", "vss", "vss", 2, "0.13u"),
        mos("ptsel1", "pmos", "tselb", "tsel", "vdd", "vdd", 3, "0.13u"),
        mos("ntsel2", "nmos", "tseli", "tselb", "vss", "vss", 2, "0.13u"),
        mos("ptsel2", "pmos", "tseli", "tselb", "vdd", "vdd", 3, "0.13u"),
        "",
        "* INPUT SELECT",
        "* Narrow because they load the integrator outputs (see gen_dac.py).",
    ]
    select_nmos, select_pmos = gate_widths(SELECT_WIDTH)
    for side, inner, test in (("p", "vip", "atp"), ("n", "vin", "atn")):
        bus = f"bus{side}"
        out.append(mos(f"nmi{side}", "nmos", bus, "tselb", inner, "vss", select_nmos, SELECT_NMOS_LENGTH))
        out.append(mos(f"pmi{side}", "pmos", bus, "tseli", inner, "vdd", select_pmos, "0.13u"))
        out.append(mos(f"nmt{side}", "nmos", bus, "tseli", test, "vss", select_nmos, SELECT_NMOS_LENGTH))
        out.append(mos(f"pmt{side}", "pmos", bus, "tselb", test, "vdd", select_pmos, "0.13u"))

    out += ["", "* TOP-PLATE SWITCHES",
            "* Pmos only, with the well on vcm: at 0.6 V an nmos barely conducts at slow and cold.",
            "* The differential switch is two mirrored halves, so both tops see the same junctions."]
    out.append(mos("ptdp", "pmos", "topp", "gb_top", "topn", "vcm", TOP_DIFF_WIDTH / 2, "0.13u"))
    out.append(mos("ptdn", "pmos", "topn", "gb_top", "topp", "vcm", TOP_DIFF_WIDTH / 2, "0.13u"))
    for side in ("p", "n"):
        out.append(mos(f"pt{side}", "pmos", f"top{side}", "gb_top", "vcm", "vcm", TOP_CM_WIDTH, "0.13u"))

    for side in ("p", "n"):
        out += side_lines(side)

    out += ["", "* ESTIMATED WIRING",
            "cwtopp topp vss 25f", "cwtopn topn vss 25f",
            "cwbusp busp vss 20f", "cwbusn busn vss 20f",
            "cwsmp g_smp vss 30f", "cwsmpb gb_smp vss 30f",
            "cwrst g_rstd vss 30f", "cwrstb gb_rstd vss 30f",
            "cwtop gb_top vss 10f",
            "cwtsel tselb vss 5f", "cwtseli tseli vss 5f",
            "", ".ends zardi_dac"]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default=str(Path(__file__).with_name("zardi_dac.spice")))
    args = parser.parse_args()
    Path(args.output).write_text(netlist("ip/gen_dac.py"))


if __name__ == "__main__":
    main()
