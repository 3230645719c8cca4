#!/usr/bin/env python3
# ============================================================================
# flow_figures.py   Slack and violation figures from the flow's reports
# ============================================================================

import argparse
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Two decimals in the finish report against three in the corner report
FINISH_TOLERANCE_NS = 0.006


class ReportError(Exception):
    pass


def read_report(path):
    """Text of a report that must exist and hold something."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def read_optional_report(path):
    """Text of a report that the tool leaves empty when it found nothing."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def corner_slack(text, name="6_corner_slack.rpt"):
    """Worst slack of every corner and check, {(corner, check): ns}."""
    found = {}
    key = None
    header = re.compile(r"^corner (\S+) (setup|hold)$")
    row = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)$")
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("---"):
            continue
        match = header.match(line)
        if match:
            key = (match.group(1), match.group(2))
            if key in found:
                raise ReportError(f"{name} line {number}: {key[0]} {key[1]} given twice")
            found[key] = []
            continue
        if key is None:
            raise ReportError(f"{name} line {number}: no corner heading before {line!r}")
        if re.match(r"^Group\s+Slack$", line):
            continue
        match = row.match(line)
        if not match:
            raise ReportError(f"{name} line {number}: can't read {line!r}")
        found[key].append(float(match.group(2)))

    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = found.get((corner, check))
            if not values:
                raise ReportError(f"{name} has no {check} slack at the {corner} corner")
            worst[(corner, check)] = min(values)
    return worst


def finish_setup_slack(text, name="6_finish.rpt"):
    """The final report's worst setup slack over all corners."""
    values = re.findall(r"^worst slack max (-?\d+\.\d+)\s*$", text, re.M)
    if len(values) != 1:
        raise ReportError(f"{name} has {len(values)} 'worst slack max' lines, expected one")
    return float(values[0])


# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

def last_count(text, pattern, what, name):
    values = re.findall(pattern, text, re.M)
    if not values:
        raise ReportError(f"{name} gives no {what}")
    return int(values[-1])


def routing_drc(report, log):
    """Detailed-route DRC count. The router leaves its report empty when clean."""
    entries = len(re.findall(r"^\s*violation type:", report, re.M))
    if report.strip() and entries == 0:
        raise ReportError("5_route_drc.rpt holds text but no 'violation type' entry")
    count = last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                       "DRC violation count", "5_2_route.log")
    if count != entries:
        raise ReportError(f"5_2_route.log gives {count} DRC violations, 5_route_drc.rpt lists {entries}")
    return count


def antenna(report, log):
    """Nets in violation at the antenna check after detailed routing."""
    nets = last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                      "antenna net count", "5_2_route.log")
    last_count(log, r"\[INFO ANT-0001\] Found (\d+) pin violations\.",
               "antenna pin count", "5_2_route.log")
    if nets > 0 and not report.strip():
        raise ReportError(f"5_2_route.log gives {nets} antenna nets, drt_antennas.log is empty")
    if nets == 0 and report.strip():
        raise ReportError("drt_antennas.log holds text while 5_2_route.log gives no antenna net")
    return nets


def unrouted(text, name="6_unrouted_nets.rpt"):
    """Signal nets without a wire in the final database."""
    listed = 0
    count = None
    routed = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        total = re.match(r"^unrouted nets (\d+) of (\d+)$", line)
        flag = re.match(r"^design_is_routed ([01])$", line)
        if total:
            count = int(total.group(1))
            if int(total.group(2)) == 0:
                raise ReportError(f"{name} checked no nets")
        elif flag:
            routed = flag.group(1) == "1"
        elif re.match(r"^unrouted \S+$", line):
            listed += 1
        else:
            raise ReportError(f"{name} line {number}: can't read {line!r}")
    if count is None or routed is None:
        raise ReportError(f"{name} lacks its count or its design_is_routed line")
    if count != listed:
        raise ReportError(f"{name} counts {count} unrouted nets but lists {listed}")
    if routed != (count == 0):
        raise ReportError(f"{name}: design_is_routed disagrees with {count} unrouted nets")
    return count


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(reports, logs):
    """Returns (setup slack, hold slack, violations, details)."""
    slack = corner_slack(read_report(reports / "6_corner_slack.rpt"))
    finish = finish_setup_slack(read_report(reports / "6_finish.rpt"))
    setup = min(slack[(corner, "setup")] for corner in CORNERS)
    hold = min(slack[(corner, "hold")] for corner in CORNERS)
    if abs(setup - finish) > FINISH_TOLERANCE_NS:
        raise ReportError(f"worst setup slack {setup:.3f} ns of the corners against {finish:.2f} ns in 6_finish.rpt")

    route_log = read_report(logs / "5_2_route.log")
    drc = routing_drc(read_optional_report(reports / "5_route_drc.rpt"), route_log)
    antennas = antenna(read_optional_report(reports / "drt_antennas.log"), route_log)
    opens = unrouted(read_report(reports / "6_unrouted_nets.rpt"))

    details = [f"{corner}: setup {slack[(corner, 'setup')]:.3f} ns, hold {slack[(corner, 'hold')]:.3f} ns"
               for corner in CORNERS]
    details.append(f"routing DRC {drc}, antenna nets {antennas}, unrouted nets {opens}")
    return setup, hold, drc + antennas + opens, details


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slack and violation figures from the flow's reports")
    parser.add_argument("--reports", required=True, type=pathlib.Path, help="the flow's reports folder")
    parser.add_argument("--logs", required=True, type=pathlib.Path, help="the flow's logs folder")
    args = parser.parse_args(argv)

    try:
        setup, hold, violations, details = figures(args.reports, args.logs)
    except (ReportError, OSError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for line in details:
        print(f"flow_figures: {line}", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
