import re
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "zardi_sar"
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}


class ReportError(Exception):
    pass


# ROUTING
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


def route_violations(route_log, drc_report):
    """Violations left by the last pass of the detailed router.

    The count in the log must agree with the entries of the router's DRC report.
    """
    count = None
    done = False
    for line in route_log.splitlines():
        line = line.strip()
        if "Number of violations" in line:
            match = VIOLATIONS.match(line)
            if not match:
                raise ReportError(f"unreadable violation count: {line!r}")
            count = int(match.group(1))
            done = False
        elif line == ROUTE_DONE:
            done = True
    if count is None or not done:
        raise ReportError("the route log has no completed detailed routing")

    entries = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    if entries != count:
        raise ReportError(f"the route log gives {count} violations and the DRC report {entries}")
    return count


# SLACK
SECTION = re.compile(r"^==== corner (\S+) (\S+)$")
SLACK = re.compile(r"^(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)$")


def _paths(lines):
    path = []
    for line in lines:
        if line.startswith("Startpoint:") and path:
            yield path
            path = []
        if line.startswith("Startpoint:") or path:
            path.append(line)
    if path:
        yield path


def _path_slack(path, corner, delay):
    fields = {}
    slack = None
    for line in path:
        for key in ("Path Type", "Corner"):
            if line.startswith(key + ":"):
                fields[key] = line.split(":", 1)[1].strip()
        if "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"unreadable slack line: {line!r}")
            slack = float(match.group(1))
            violated = match.group(2) == "VIOLATED"
            if (violated and slack > 0) or (not violated and slack < 0):
                raise ReportError(f"slack and verdict disagree: {line!r}")
            # A miss smaller than the last printed digit reads -0.000: keep it negative.
            if violated and slack == 0:
                slack = -0.0005
    if fields.get("Corner") != corner or fields.get("Path Type") != delay:
        raise ReportError(f"a path in the {corner} {delay} section is of corner "
                          f"{fields.get('Corner')} and type {fields.get('Path Type')}")
    if slack is None:
        raise ReportError(f"a {corner} path has no slack line")
    return slack


def corner_slacks(report, corners=CORNERS):
    """Worst slack in ns for each (corner, check) of the corner report."""
    sections = {}
    current = None
    for raw in report.splitlines():
        line = raw.strip()
        if line.startswith("===="):
            match = SECTION.match(line)
            if not match or match.group(2) not in CHECKS:
                raise ReportError(f"unreadable section header: {line!r}")
            current = (match.group(1), match.group(2))
            if current in sections:
                raise ReportError(f"section {current} appears twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
        elif line:
            raise ReportError(f"text ahead of the first section: {line!r}")

    slacks = {}
    for corner in corners:
        for check, delay in CHECKS.items():
            if (corner, check) not in sections:
                raise ReportError(f"no {check} section for corner {corner}")
            paths = list(_paths(sections[(corner, check)]))
            if not paths:
                raise ReportError(f"the {check} section of corner {corner} holds no path")
            slacks[(corner, check)] = min(_path_slack(path, corner, delay) for path in paths)
    return slacks


def worst_slack(slacks, check):
    return min(value for (corner, name), value in slacks.items() if name == check)


# DERATE
def derate_pct(sdc):
    """The smaller of the early and late derates that write_sdc recorded, in percent.

    A global set_timing_derate applies to cell and net delays alike, and each of the four
    must be derated both ways. An early factor above 1 or a late one below 1 gives a
    negative figure.
    """
    factors = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        kinds = []
        edge = None
        value = None
        for word in words[1:]:
            if word in ("-early", "-late"):
                edge = word[1:]
            elif word in ("-cell_delay", "-net_delay"):
                kinds.append(word[1:])
            elif word in ("-data", "-clock", "-rise", "-fall"):
                pass
            elif value is None:
                try:
                    value = float(word)
                except ValueError:
                    raise ReportError(f"unreadable derate: {line!r}") from None
            else:
                raise ReportError(f"derate on objects or unknown option: {line!r}")
        if edge is None or value is None:
            raise ReportError(f"unreadable derate: {line!r}")
        for kind in kinds or ["cell_delay", "net_delay"]:
            factors.setdefault((kind, edge), []).append(value)

    margins = []
    for kind in ("cell_delay", "net_delay"):
        for edge in ("early", "late"):
            if (kind, edge) not in factors:
                raise ReportError(f"no {edge} derate of {kind}")
            for value in factors[(kind, edge)]:
                margins.append(100 * (1 - value) if edge == "early" else 100 * (value - 1))
    # Rounded, so that 1 - 0.95 does not fall below 5 % in binary floating point.
    return round(min(margins), 6)


# RUN FOLDER
def figures(work_home):
    work = Path(work_home)
    part = Path(PLATFORM) / DESIGN / "base"

    def read(kind, name):
        path = work / kind / part / name
        if not path.is_file():
            raise ReportError(f"missing {path}")
        return path.read_text()

    violations = route_violations(read("logs", "5_2_route.log"), read("reports", "5_route_drc.rpt"))
    slacks = corner_slacks(read("reports", "6_corners.rpt"))
    derate = derate_pct(read("results", "6_final.sdc"))
    return [
        ("route_violations", violations),
        ("setup_slack_ns", worst_slack(slacks, "setup")),
        ("hold_slack_ns", worst_slack(slacks, "hold")),
        ("derate_pct", derate),
    ], slacks


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        result, slacks = figures(argv[1])
    except (ReportError, OSError) as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for (corner, check), value in sorted(slacks.items()):
        print(f"# {corner} {check} slack {value:.3f} ns")
    for name, value in result:
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
