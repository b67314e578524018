# ------------------------------------------------------------------------
# figures.py               slack and route figures of the flow reports
# ------------------------------------------------------------------------

import os
import re
import sys

REPORTS = os.path.join("reports", "sky130hd", "arbquad_trim", "base")
LOGS = os.path.join("logs", "sky130hd", "arbquad_trim", "base")

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")


class FlowReportError(Exception):
    pass


# ------------------------------------------------------------------------
# Timing report
# ------------------------------------------------------------------------

def sections(text):
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("### "):
            name = line[4:].strip()
            if name in found:
                raise FlowReportError(f"section '{name}' appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return found


def path_slacks(lines, path_type, corner):
    """Slack of every path in a section, each checked for its type and corner."""
    paths = []
    for line in lines:
        if line.startswith("Startpoint:"):
            paths.append([])
        if paths:
            paths[-1].append(line)
    if not paths:
        raise FlowReportError("no timing path in the section")

    slacks = []
    for path in paths:
        types = [line.split(":", 1)[1].strip() for line in path if line.startswith("Path Type:")]
        corners = [line.split(":", 1)[1].strip() for line in path if line.startswith("Corner:")]
        if types != [path_type]:
            raise FlowReportError(f"a path has type {types or 'none'}, not {path_type}")
        if corners != [corner]:
            raise FlowReportError(f"a path has corner {corners or 'none'}, not {corner}")

        values = []
        for line in path:
            if "slack" not in line:
                continue
            match = SLACK.match(line)
            if not match:
                raise FlowReportError(f"unreadable slack line: {line.strip()}")
            value = float(match[1])
            if (match[2] == "MET") != (value >= 0):
                raise FlowReportError(f"slack {value} is marked {match[2]}")
            values.append(value)
        if len(values) != 1:
            raise FlowReportError(f"a path has {len(values)} slack lines")
        slacks.append(values[0])
    return slacks


def worst_slack(text, section, path_type, corner):
    found = sections(text)
    if section not in found:
        raise FlowReportError(f"section '{section}' is missing")
    return min(path_slacks(found[section], path_type, corner))


# ------------------------------------------------------------------------
# Detailed route
# ------------------------------------------------------------------------

def route_violations(log_text, drc_text):
    """Violations left by the last detailed route, which the DRC report must agree with."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowReportError("the route log holds no violation count")
    tail = log_text[log_text.rfind("Number of violations"):]
    if "Complete detail routing" not in tail:
        raise FlowReportError("the route log does not end its detailed route")
    count = int(counts[-1])
    listed = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise FlowReportError(f"the route log counts {count} violations and the DRC report lists {listed}")
    return count


# ------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------

def read(path):
    if not os.path.isfile(path):
        raise FlowReportError(f"{path} is missing")
    with open(path, errors="replace") as handle:
        return handle.read()


def figures(work):
    timing = read(os.path.join(work, REPORTS, "5_corners.rpt"))
    return {
        "setup_slack_ns": worst_slack(timing, "setup slow", "max", "slow"),
        "hold_slack_ns": worst_slack(timing, "hold fast", "min", "fast"),
        "route_violations": route_violations(read(os.path.join(work, LOGS, "5_2_route.log")),
                                              read(os.path.join(work, REPORTS, "5_route_drc.rpt"))),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except FlowReportError as problem:
        print(f"figures.py: {problem}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
