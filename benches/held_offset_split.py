"""Netlists and a configuration for a held-offset split run, with mismatch on one group only.

python3 benches/held_offset_split.py CELLS GROUP OUT

CELLS is the cells.spice of a held_offset run on the extracted core. The run of the split is
signoff sim OUT/split.toml held_offset --corner tt --samples 30 -j 2
"""
import re
import sys
from pathlib import Path

# Each group is a test on the device's terminal nets, in the extracted core's names.
CORE_GROUPS = {
    "input_short": lambda nets: nets[1] in ("hold", "holdb"),
    "tails": lambda nets: nets[1] == "vbn" and {"xgm_xstack_sa", "xgm_xstack_sb"} & {nets[0], nets[2]},
    "degeneration": lambda nets: {"xgm_xstack_sa", "xgm_xstack_sb"} == set(nets[:2]),
    "input_pair": lambda nets: nets[1] in ("inp", "inn"),
    "cascodes": lambda nets: nets[1] in ("xgm_gna", "xgm_gnb", "xgm_gpa", "xgm_gpb") and len(nets) == 4,
    "pmos_sources": lambda nets: nets[1] == "vsrc",
    "reset_gate": lambda nets: nets[1] in ("rst", "rstb"),
    "intcap": lambda nets: len(nets) == 2 and nets[0] in ("outp", "outn"),
    "aux": lambda nets: any(n.startswith(("xgm_xbn", "xgm_xbp")) for n in nets)
    or (len(nets) == 2 and nets[0] in ("xgm_gna", "xgm_gnb")),
    "cmfb": lambda nets: any(n.startswith("xcmfb_") for n in nets) or "vcmfb" in nets,
}
SCHEMATIC_GROUPS = {"bias": "zardi_bias", "dac": "zardi_dac"}
GROUPS = list(CORE_GROUPS) + list(SCHEMATIC_GROUPS) + ["none"]
DEVICE = re.compile(r"^(x\S+)\s+(.*?)\s+(sg13_lv_nmos|sg13_lv_pmos|cap_cmim|rppd)\b(.*)$", re.IGNORECASE)


def core_group(nets):
    for name, test in CORE_GROUPS.items():
        if test(nets):
            return name
    return None


def switch_off(lines, keep):
    """Append mm_ok=0 to every kit device for which keep(nets) is false."""
    out, kept = [], 0
    for line in lines:
        match = DEVICE.match(line.strip())
        if match:
            nets = match.group(2).split()
            if match.group(3).lower() == "rppd":
                nets = nets[:2]
            if keep(nets):
                kept += 1
            else:
                body, _, comment = line.rstrip("\n").partition(";")
                line = body.rstrip() + " mm_ok=0" + (" ;" + comment if comment else "") + "\n"
        out.append(line)
    return out, kept


def subckt(lines, name):
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start:end + 1]


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] = joined[-1].rstrip("\n") + " " + line[1:].strip() + "\n"
        else:
            joined.append(line)
    return joined


def config(out):
    return f"""kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a held-offset split record"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[library]
cells = ["zardi_bias", "zardi_dac"]
schematic = "{out}/{{cell}}.spice"

[[cell]]
name = "zardi_core"
netlist = "{out}/zardi_core.sp"

[spice]
options = "method=gear reltol=1e-4"

[[bench]]
name = "held_offset"
deck = "benches/held_offset.sp"

[[spec]]
name = "held_offset"
figure = "held_offset.offset_lsb"
min = -1000
max = 1000
unit = "LSB"
samples = 30
statistic = "3sigma"
about = "held offset with mismatch on one group only"
"""


def main(cells, group, out):
    if group not in GROUPS:
        raise SystemExit(f"unknown group {group}; one of {', '.join(GROUPS)}")
    lines = join_continuations(Path(cells).read_text().splitlines(keepends=True))
    core, kept = switch_off(subckt(lines, "zardi_core"), lambda nets: core_group(nets) == group)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "zardi_core.sp").write_text("".join(core))
    for name, cell in SCHEMATIC_GROUPS.items():
        source = join_continuations((Path("ip") / f"{cell}.spice").read_text().splitlines(keepends=True))
        text, count = switch_off(source, lambda nets, on=(name == group): on)
        kept += count
        (out / f"{cell}.spice").write_text("".join(text))
    (out / "split.toml").write_text(config(out))
    if group != "none" and kept == 0:
        raise SystemExit(f"group {group} matched no device")
    print(f"{group}: mismatch left on {kept} devices")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
