# ------------------------------------------------------------------------
# test_flow_figures.py     known-answer tests of the flow report parser
# ------------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import figures  # noqa: E402
from figures import FlowReportError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def swap_paths(text, section):
    """The report with the two paths of one section in the other order."""
    head, rest = text.split(f"### {section}\n", 1)
    body, sep, tail = rest.partition("\n### ")
    first, second = body.split("\n\n\nStartpoint:", 1)
    return f"{head}### {section}\n" + "Startpoint:" + second.rstrip("\n") + "\n\n\n" + first + "\n" + sep + tail


def work_folder(tmp_path, timing=None, log=None, drc=None):
    reports = tmp_path / figures.REPORTS
    logs = tmp_path / figures.LOGS
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for folder, name, text in ((reports, "5_corners.rpt", timing), (logs, "5_2_route.log", log),
                               (reports, "5_route_drc.rpt", drc)):
        if text is not None:
            (folder / name).write_text(text)
    return str(tmp_path)


# ------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------

def test_setup_slack_known_answer():
    slack = figures.worst_slack(case("flow_corners.rpt"), "setup slow", "max", "slow")
    assert slack == pytest.approx(3997.604, abs=1e-6)


def test_hold_slack_known_answer():
    slack = figures.worst_slack(case("flow_corners.rpt"), "hold fast", "min", "fast")
    assert slack == pytest.approx(0.112, abs=1e-6)


@pytest.mark.parametrize("section, path_type, corner, worst", [
    ("setup slow", "max", "slow", 3997.604),
    ("hold fast", "min", "fast", 0.112),
])
def test_worst_slack_in_either_order(section, path_type, corner, worst):
    text = case("flow_corners.rpt")
    swapped = swap_paths(text, section)
    assert swapped != text
    for report in (text, swapped):
        assert figures.worst_slack(report, section, path_type, corner) == pytest.approx(worst, abs=1e-6)


def test_violated_slack_keeps_its_sign():
    text = case("flow_corners.rpt").replace("0.112   slack (MET)", "-0.051   slack (VIOLATED)")
    assert figures.worst_slack(text, "hold fast", "min", "fast") == pytest.approx(-0.051, abs=1e-6)


@pytest.mark.parametrize("old, new", [
    ("0.112   slack (MET)", "-0.112   slack (MET)"),
    ("0.112   slack (MET)", "0.112   slack (VIOLATED)"),
    ("0.112   slack (MET)", "0.1l2   slack (MET)"),
    ("0.112   slack (MET)", "slack (MET)"),
    ("0.112   slack (MET)", ""),
    ("Corner: fast", "Corner: slow"),
    ("Corner: fast\n", ""),
    ("Path Type: min", "Path Type: max"),
])
def test_garbled_hold_section_fails(old, new):
    text = case("flow_corners.rpt").replace(old, new)
    with pytest.raises(FlowReportError):
        figures.worst_slack(text, "hold fast", "min", "fast")


def test_missing_or_empty_section_fails():
    text = case("flow_corners.rpt")
    with pytest.raises(FlowReportError):
        figures.worst_slack(text.replace("### hold fast", "### hold typical"), "hold fast", "min", "fast")
    setup_only = text.split("### hold fast")[0] + "### hold fast\nNo paths found.\n"
    with pytest.raises(FlowReportError):
        figures.worst_slack(setup_only, "hold fast", "min", "fast")
    with pytest.raises(FlowReportError):
        figures.worst_slack("", "setup slow", "max", "slow")


def test_repeated_section_fails():
    text = case("flow_corners.rpt")
    with pytest.raises(FlowReportError):
        figures.worst_slack(text + text, "setup slow", "max", "slow")


# ------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------

def test_route_violations_known_answer():
    assert figures.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 2


def test_route_violations_clean():
    log = case("flow_route.log").replace("= 2.", "= 0.")
    assert figures.route_violations(log, "") == 0


@pytest.mark.parametrize("log, drc", [
    ("", "violation type: Short\n"),
    (case("flow_route.log").split("[INFO DRT-0198]")[0], case("flow_route_drc.rpt")),
    (case("flow_route.log").replace("= 2.", "= two."), case("flow_route_drc.rpt")),
    (case("flow_route.log"), ""),
    (case("flow_route.log").replace("= 2.", "= 0."), case("flow_route_drc.rpt")),
])
def test_route_violations_unreadable_fails(log, drc):
    with pytest.raises(FlowReportError):
        figures.route_violations(log, drc)


# ------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------

def test_main_prints_three_figures(tmp_path, capsys):
    work = work_folder(tmp_path, case("flow_corners.rpt"), case("flow_route.log"), case("flow_route_drc.rpt"))
    assert figures.main(["figures.py", work]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 3997.6",
        "hold_slack_ns = 0.112",
        "route_violations = 2",
    ]


@pytest.mark.parametrize("missing", ["timing", "log", "drc"])
def test_main_fails_on_a_missing_report(tmp_path, capsys, missing):
    texts = {"timing": case("flow_corners.rpt"), "log": case("flow_route.log"), "drc": case("flow_route_drc.rpt")}
    texts[missing] = None
    work = work_folder(tmp_path, **texts)
    assert figures.main(["figures.py", work]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_on_an_empty_folder(tmp_path, capsys):
    assert figures.main(["figures.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
