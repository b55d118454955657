import importlib.util
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "flow_report.py")
flow_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_report)
ReportError = flow_report.ReportError


def case(name):
    return (CASES / name).read_text()


def sections(text):
    parts = re.split(r"(?m)^(?===== )", text)
    return [part for part in parts if part.strip()]


def swap_corners(text):
    return text.replace("slow", "@").replace("fast", "slow").replace("@", "fast")


# ROUTING
def test_route_takes_the_last_pass():
    assert flow_report.route_violations(case("route.log"), case("route_drc.rpt")) == 2


def test_route_clean():
    log = case("route.log").replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow_report.route_violations(log, "") == 0


def test_route_count_must_match_the_drc_report():
    with pytest.raises(ReportError):
        flow_report.route_violations(case("route.log"), "")


def test_route_unfinished_fails():
    log = case("route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ReportError):
        flow_report.route_violations(log, case("route_drc.rpt"))


def test_route_garbled_count_fails():
    log = case("route.log").replace("Number of violations = 2.", "Number of violations = two.")
    with pytest.raises(ReportError):
        flow_report.route_violations(log, case("route_drc.rpt"))


def test_route_empty_log_fails():
    with pytest.raises(ReportError):
        flow_report.route_violations("", "")


# SLACK
def test_corner_slacks_known():
    slacks = flow_report.corner_slacks(case("corners.rpt"))
    assert slacks == {
        ("slow", "setup"): 1.491,
        ("slow", "hold"): 0.285,
        ("fast", "setup"): 2.061,
        ("fast", "hold"): 0.124,
    }
    assert flow_report.worst_slack(slacks, "setup") == 1.491
    assert flow_report.worst_slack(slacks, "hold") == 0.124


def test_worst_in_both_orders():
    text = case("corners.rpt")
    swapped = swap_corners(text)
    reordered = "".join(reversed(sections(text)))
    for version in (swapped, reordered, "".join(reversed(sections(swapped)))):
        slacks = flow_report.corner_slacks(version)
        assert flow_report.worst_slack(slacks, "setup") == 1.491
        assert flow_report.worst_slack(slacks, "hold") == 0.124
    assert flow_report.corner_slacks(swapped)[("slow", "hold")] == 0.124


def test_violated_slack_stays_negative():
    text = case("corners.rpt").replace("0.124   slack (MET)", "-0.124   slack (VIOLATED)")
    slacks = flow_report.corner_slacks(text)
    assert flow_report.worst_slack(slacks, "hold") == -0.124
    text = case("corners.rpt").replace("0.124   slack (MET)", "-0.000   slack (VIOLATED)")
    assert flow_report.worst_slack(flow_report.corner_slacks(text), "hold") < 0


def test_slack_sign_against_verdict_fails():
    text = case("corners.rpt").replace("0.124   slack (MET)", "0.124   slack (VIOLATED)")
    with pytest.raises(ReportError):
        flow_report.corner_slacks(text)


def test_missing_corner_section_fails():
    text = "".join(part for part in sections(case("corners.rpt"))
                   if not part.startswith("==== corner fast hold"))
    with pytest.raises(ReportError):
        flow_report.corner_slacks(text)


def test_section_without_paths_fails():
    parts = sections(case("corners.rpt"))
    parts[1] = "==== corner slow hold\nNo paths found.\n"
    with pytest.raises(ReportError):
        flow_report.corner_slacks("".join(parts))


def test_path_of_the_wrong_corner_fails():
    text = case("corners.rpt").replace("Corner: fast", "Corner: slow", 1)
    with pytest.raises(ReportError):
        flow_report.corner_slacks(text)


def test_hold_section_with_setup_paths_fails():
    text = case("corners.rpt").replace("==== corner slow setup", "==== corner slow @")
    text = text.replace("==== corner slow hold", "==== corner slow setup")
    text = text.replace("==== corner slow @", "==== corner slow hold")
    with pytest.raises(ReportError):
        flow_report.corner_slacks(text)


def test_text_ahead_of_the_sections_fails():
    with pytest.raises(ReportError):
        flow_report.corner_slacks("Error: unknown scene slow\n" + case("corners.rpt"))


def test_garbled_slack_line_fails():
    text = case("corners.rpt").replace("1.534   slack (MET)", "1.5x4   slack (MET)")
    with pytest.raises(ReportError):
        flow_report.corner_slacks(text)


def test_path_without_slack_fails():
    text = case("corners.rpt").replace("            2.070   slack (MET)\n", "")
    with pytest.raises(ReportError):
        flow_report.corner_slacks(text)


# DERATE
def test_derate_known():
    assert flow_report.derate_pct(case("final.sdc")) == 5


def test_derate_takes_the_smaller_side():
    sdc = case("final.sdc").replace("-late 1.0500", "-late 1.0300")
    assert flow_report.derate_pct(sdc) == 3
    sdc = case("final.sdc").replace("-early 0.9500", "-early 0.9800")
    assert flow_report.derate_pct(sdc) == 2


def test_derate_sign_slip_is_negative():
    sdc = case("final.sdc").replace("-early 0.9500", "-early 1.0500").replace("-late 1.0500", "-late 0.9500")
    assert flow_report.derate_pct(sdc) == -5


def test_derate_factor_slip():
    sdc = case("final.sdc").replace("-early 0.9500", "-early 0.9950").replace("-late 1.0500", "-late 1.0050")
    assert flow_report.derate_pct(sdc) == pytest.approx(0.5)


def test_derate_net_delay_left_out_fails():
    sdc = case("final.sdc").replace("set_timing_derate -late", "set_timing_derate -cell_delay -late")
    with pytest.raises(ReportError):
        flow_report.derate_pct(sdc)


def test_derate_missing_fails():
    sdc = case("final.sdc").replace("set_timing_derate -late 1.0500\n", "")
    with pytest.raises(ReportError):
        flow_report.derate_pct(sdc)


def test_derate_garbled_fails():
    sdc = case("final.sdc").replace("-early 0.9500", "-early 0.95oo")
    with pytest.raises(ReportError):
        flow_report.derate_pct(sdc)


# RUN FOLDER
def work_home(tmp_path):
    part = Path("ihp-sg13g2") / "zardi_sar" / "base"
    for kind, name, source in [
        ("logs", "5_2_route.log", "route.log"),
        ("reports", "5_route_drc.rpt", "route_drc.rpt"),
        ("reports", "6_corners.rpt", "corners.rpt"),
        ("results", "6_final.sdc", "final.sdc"),
    ]:
        folder = tmp_path / kind / part
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, folder / name)
    return tmp_path


def test_main_prints_the_figures(tmp_path, capsys):
    assert flow_report.main(["flow_report.py", str(work_home(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "route_violations = 2" in lines
    assert "setup_slack_ns = 1.491" in lines
    assert "hold_slack_ns = 0.124" in lines
    assert "derate_pct = 5" in lines


def test_main_missing_report_prints_no_figure(tmp_path, capsys):
    work = work_home(tmp_path)
    (work / "reports" / "ihp-sg13g2" / "zardi_sar" / "base" / "6_corners.rpt").unlink()
    assert flow_report.main(["flow_report.py", str(work)]) != 0
    assert "=" not in capsys.readouterr().out
