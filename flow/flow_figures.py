#!/usr/bin/env python3
import os
import re
import sys

RUN_PATH = os.path.join("sky130hd", "sar_fsm", "base")
CORNERS = ("slow", "fast")

SECTION = re.compile(r"^finish corner (\S+)\s*$")
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
DRC_ENTRY = re.compile(r"^violation type:")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FlowReportError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FlowReportError(f"{path}: report missing")
    with open(path) as handle:
        return handle.read()


# SLACK
def corner_slacks(text):
    slacks = {}
    corner = None
    for line in text.splitlines():
        section = SECTION.match(line)
        if section:
            corner = section.group(1)
            slacks[corner] = {}
            continue
        slack = SLACK.match(line)
        if slack:
            if corner is None:
                raise FlowReportError(f"slack outside a corner section: {line.strip()}")
            try:
                value = float(slack.group(2))
            except ValueError:
                raise FlowReportError(f"corner {corner}: not a number: {line.strip()}") from None
            slacks[corner][slack.group(1)] = value
    return slacks


def worst_slack(slacks, corner):
    if corner not in slacks:
        raise FlowReportError(f"corner {corner}: section missing")
    checks = slacks[corner]
    for min_max in ("max", "min"):
        if min_max not in checks:
            raise FlowReportError(f"corner {corner}: worst slack {min_max} missing")
    return min(checks["max"], checks["min"])


# VIOLATIONS
def drc_count(text):
    return sum(1 for line in text.splitlines() if DRC_ENTRY.match(line))


def antenna_count(log_text):
    # The last check in the route log is the one after antenna repair.
    found = ANTENNA.findall(log_text)
    if not found:
        raise FlowReportError("route log has no antenna check")
    return int(found[-1])


def figures(work_home):
    reports = os.path.join(work_home, "reports", RUN_PATH)
    logs = os.path.join(work_home, "logs", RUN_PATH)

    slacks = corner_slacks(read_text(os.path.join(reports, "6_corner_slack.rpt")))
    drc = drc_count(read_text(os.path.join(reports, "5_route_drc.rpt")))
    antennas = antenna_count(read_text(os.path.join(logs, "5_2_route.log")))

    return {
        "slack_slow_ns": worst_slack(slacks, "slow"),
        "slack_fast_ns": worst_slack(slacks, "fast"),
        "violations": drc + antennas,
    }


def main(argv):
    if len(argv) != 2:
        print(f"usage: {argv[0]} FLOW_WORK_HOME", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"slack_slow_ns = {values['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {values['slack_fast_ns']:.4f}")
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
