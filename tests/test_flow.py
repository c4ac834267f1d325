import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from alcub import flow_report

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BASE = Path("ihp-sg13g2") / "alcub_cal" / "base"
# where each case file goes in a flow's work folder
LAYOUT = {
    "flow_final.sdc": Path("results") / BASE / "6_final.sdc",
    "flow_route_drc.rpt": Path("reports") / BASE / "5_route_drc.rpt",
    "flow_route.log": Path("logs") / BASE / "5_2_route.log",
    "flow_finish.rpt": Path("reports") / BASE / "6_finish.rpt",
    "flow_drc.lyrdb": Path("reports") / BASE / "6_drc_no_density.lyrdb",
    "flow_drc.log": Path("drc.log"),
    "flow_corner_slack.rpt": Path("reports") / BASE / "6_corner_slack.rpt",
    "flow_report.json": Path("logs") / BASE / "6_report.json",
}


def case(name):
    return (CASES / name).read_text()


def work_folder(tmp_path, replace=None, leave_out=()):
    """A flow work folder from the case files, with some replaced by text or left out."""
    replace = replace or {}
    for name, target in LAYOUT.items():
        if name in leave_out:
            continue
        path = tmp_path / target
        path.parent.mkdir(parents=True, exist_ok=True)
        if name in replace:
            path.write_text(replace[name])
        else:
            shutil.copy(CASES / name, path)
    return tmp_path


def sections(text):
    """The corner sections of a slack report, by their header line."""
    parts = text.split("==========================================================================\n")
    return parts[0], {part.splitlines()[0]: part for part in parts[1:]}


def join(head, parts):
    rule = "==========================================================================\n"
    return head + "".join(rule + part for part in parts)


# known answers

def test_whole_work_folder(tmp_path):
    result, rules = flow_report.figures(work_folder(tmp_path))
    assert result["route_drc_violations"] == 3
    assert result["antenna_violations"] == 1
    assert result["rule_check_violations"] == 2
    assert rules == {"M1.b": 1, "V1.a": 1}
    assert result["electrical_violations"] == 0
    assert result["timing_violations"] == 0
    assert result["violations"] == 6
    assert result["setup_slack_ns"] == pytest.approx(0.3301)
    assert result["hold_slack_ns"] == pytest.approx(0.0527)
    assert result["cells"] == 86


def test_corner_slacks_of_the_case():
    worst = flow_report.corner_slacks(case("flow_corner_slack.rpt"))
    assert worst[("slow", "setup")] == pytest.approx(0.3301)
    assert worst[("fast", "setup")] == pytest.approx(1.0196)
    assert worst[("slow", "hold")] == pytest.approx(0.0638)
    assert worst[("fast", "hold")] == pytest.approx(0.0527)


@pytest.mark.parametrize("fast_first", [False, True])
@pytest.mark.parametrize("swap", [False, True])
def test_worst_of_slow_and_fast_in_both_orders(tmp_path, fast_first, swap):
    # swapping the corner names moves the worst setup to fast and the worst hold to slow
    text = case("flow_corner_slack.rpt")
    if swap:
        text = text.replace("slow ", "@@ ").replace("fast ", "slow ").replace("@@ ", "fast ")
    head, parts = sections(text)
    order = sorted(parts, key=lambda header: header.startswith("slow") == fast_first)
    text = join(head, [parts[header] for header in order])
    result, _ = flow_report.figures(work_folder(tmp_path, {"flow_corner_slack.rpt": text}))
    assert result["setup_slack_ns"] == pytest.approx(0.3301)
    assert result["hold_slack_ns"] == pytest.approx(0.0527)
    setup_corner = "fast" if swap else "slow"
    assert result[f"setup_slack_{setup_corner}_ns"] == pytest.approx(0.3301)


def test_negative_slack_is_the_worst():
    text = case("flow_corner_slack.rpt").replace("0.0638   slack (MET)", "-0.0210   slack (VIOLATED)")
    worst = flow_report.corner_slacks(text)
    assert worst[("slow", "hold")] == pytest.approx(-0.0210)


def test_route_drc_counts_markers():
    assert flow_report.route_drc(case("flow_route_drc.rpt")) == 3
    assert flow_report.route_drc("") == 0


def test_antenna_takes_the_last_check():
    assert flow_report.antenna(case("flow_route.log")) == 1


def test_finish_counts_add_up(tmp_path):
    text = case("flow_finish.rpt").replace("max slew violation count 0", "max slew violation count 2")
    text = text.replace("hold violation count 0", "hold violation count 5")
    result, _ = flow_report.figures(work_folder(tmp_path, {"flow_finish.rpt": text}))
    assert result["electrical_violations"] == 2
    assert result["timing_violations"] == 5
    assert result["violations"] == 13


# missing or garbled reports

@pytest.mark.parametrize("name", sorted(LAYOUT))
def test_missing_report(tmp_path, name):
    with pytest.raises(flow_report.FlowReportError, match="cannot read"):
        flow_report.figures(work_folder(tmp_path, leave_out=[name]))


@pytest.mark.parametrize("header", ["slow setup", "slow hold", "fast setup", "fast hold"])
def test_missing_section(header):
    head, parts = sections(case("flow_corner_slack.rpt"))
    kept = [part for key, part in parts.items() if not key.startswith(header)]
    with pytest.raises(flow_report.FlowReportError, match=f"no {header.split()[1]} slack at the {header.split()[0]}"):
        flow_report.corner_slacks(join(head, kept))


@pytest.mark.parametrize("old, new, reason", [
    ("0.3301   slack (MET)", "0.33O1   slack (MET)", "not a number"),
    ("0.3301   slack (MET)", "nan   slack (MET)", "not finite"),
    ("0.0527   slack (MET)", "0.0527   slack (VIOLATED)", "marked"),
    ("fast hold report_checks -path_delay min", "fast hold report_checks -path_delay max", "pairs"),
    ("fast hold report_checks", "typical hold report_checks", "no hold slack at the fast"),
])
def test_garbled_slack_report(old, new, reason):
    text = case("flow_corner_slack.rpt")
    assert old in text
    with pytest.raises(flow_report.FlowReportError, match=reason):
        flow_report.corner_slacks(text.replace(old, new, 1))


def test_empty_slack_report():
    with pytest.raises(flow_report.FlowReportError):
        flow_report.corner_slacks("")


def test_extra_corner_in_slack_report():
    text = case("flow_corner_slack.rpt")
    head, parts = sections(text)
    extra = parts["fast hold report_checks -path_delay min"].replace("fast hold", "typical hold", 1)
    with pytest.raises(flow_report.FlowReportError, match="beyond"):
        flow_report.corner_slacks(join(head, list(parts.values()) + [extra]))


@pytest.mark.parametrize("old, new", [
    ("max cap violation count 0", "max cap violation count"),
    ("max cap violation count 0", "max cap violation count x"),
    ("setup violation count 0", "setup violation count 1.5"),
    ("hold violation count 0\n", "hold violation count 0\nhold violation count 0\n"),
])
def test_garbled_finish_report(old, new):
    text = case("flow_finish.rpt")
    assert old in text
    with pytest.raises(flow_report.FlowReportError):
        flow_report.finish_counts(text.replace(old, new))


def test_route_drc_report_without_markers():
    with pytest.raises(flow_report.FlowReportError, match="no violation entry"):
        flow_report.route_drc("    srcs: net:_12_\n")


@pytest.mark.parametrize("text", [
    "[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found O pin violations.\n",
    "Design area 1417 um^2 15% utilization.\n",
])
def test_routing_log_without_a_readable_antenna_check(text):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.antenna(text)


@pytest.mark.parametrize("text", [
    "",
    "<report-database><categories/></report-database>",
    case("flow_drc.lyrdb")[:-40],
])
def test_garbled_rule_check_report(text):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.rule_check(text)


def test_rule_check_log_must_agree_with_its_report(tmp_path):
    folder = work_folder(tmp_path, {"flow_drc.log": "Number of DRC errors: 0\n"})
    with pytest.raises(flow_report.FlowReportError, match="counts 0 errors"):
        flow_report.figures(folder)


@pytest.mark.parametrize("sdc, reason", [
    ("set_timing_derate -early 0.9500\n", "0 late derates"),
    ("set_timing_derate -early 0.9000\nset_timing_derate -late 1.0500\n", "expected 0.95"),
    ("set_timing_derate -early 0.9500\nset_timing_derate -late 1.1\n", "expected 1.05"),
])
def test_derates_must_be_five_percent(tmp_path, sdc, reason):
    with pytest.raises(flow_report.FlowReportError, match=reason):
        flow_report.figures(work_folder(tmp_path, {"flow_final.sdc": sdc}))


def test_command_line(tmp_path):
    folder = work_folder(tmp_path)
    result = subprocess.run([sys.executable, "-m", "alcub.flow_report", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert lines["violations"] == "6"
    assert lines["setup_slack_ns"] == "0.3301"
    assert lines["hold_slack_ns"] == "0.0527"


def test_command_line_failure_prints_no_figure(tmp_path):
    folder = work_folder(tmp_path, leave_out=["flow_corner_slack.rpt"])
    result = subprocess.run([sys.executable, "-m", "alcub.flow_report", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "flow_report:" in result.stderr
