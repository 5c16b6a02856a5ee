#!/usr/bin/env python3
"""Figures of the th_ctrl flow run: worst slack over the slow and fast corners and the violations."""

import argparse
import json
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
TIMING_KEYS = ("setup_slack_ns", "hold_slack_ns", "setup_endpoints", "hold_endpoints",
               "electrical_violations", "antenna_violations")

# density and coverage rules are left to the chip level, as for the drawn core
DENSITY = re.compile(r"density|coverage", re.I)


def fail(message):
    sys.exit(f"flow_report: {message}")


def read(path):
    if not path.is_file():
        fail(f"missing {path}")
    return path.read_text()


def timing(work, corner):
    text = read(work / f"timing_{corner}.log")
    figures = {}
    for key in TIMING_KEYS:
        found = re.findall(rf"^{key} = (\S+)$", text, re.M)
        if len(found) != 1:
            fail(f"{key} not read from timing_{corner}.log")
        figures[key] = float(found[0])
    if figures["setup_endpoints"] < 1 or figures["hold_endpoints"] < 1:
        fail(f"no timed endpoint at {corner}")
    return figures


def route_drc(work, logs, reports):
    metrics = json.loads(read(logs / "5_2_route.json"))
    if "detailedroute__route__drc_errors" not in metrics:
        fail("5_2_route.json has no detailedroute__route__drc_errors")
    listed = len(re.findall(r"^\s*violation type:", read(reports / "5_route_drc.rpt"), re.M))
    counted = int(metrics["detailedroute__route__drc_errors"])
    if listed != counted:
        fail(f"router DRC: {listed} listed in 5_route_drc.rpt against {counted} in its metrics")
    return counted


def klayout_drc(work, reports):
    text = read(reports / "6_drc.lyrdb")
    log = read(work / "drc.log")
    found = re.search(r"Number of DRC errors: (\d+)", log)
    if not found:
        fail("drc.log gives no error count")
    described = dict(re.findall(r"<category>\s*<name>([^<]+)</name>\s*<description>([^<]*)</description>",
                                text))
    categories = re.findall(r"<item>.*?<category>'?([^<']+)'?</category>", text, re.S)
    unknown = [rule for rule in categories if rule not in described]
    if unknown:
        fail("6_drc.lyrdb has items of undescribed rules " + ", ".join(unknown))
    if len(categories) != int(found.group(1)):
        fail(f"6_drc.lyrdb holds {len(categories)} items against {found.group(1)} in drc.log")
    density = sum(1 for rule in categories if DENSITY.search(described[rule]))
    return len(categories) - density, density


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=pathlib.Path)
    args = parser.parse_args()

    logs = args.work / "logs" / "ihp-sg13g2" / "th_ctrl" / "base"
    reports = args.work / "reports" / "ihp-sg13g2" / "th_ctrl" / "base"
    errors = re.findall(r"^\[ERROR .*$", read(args.work / "flow.log"), re.M)
    if errors:
        fail("ORFS reported " + "; ".join(errors))

    corners = {corner: timing(args.work, corner) for corner in CORNERS}
    routed = route_drc(args.work, logs, reports)
    drawn, density = klayout_drc(args.work, reports)
    antenna = int(max(figures["antenna_violations"] for figures in corners.values()))
    electrical = int(sum(figures["electrical_violations"] for figures in corners.values()))

    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_drc = {routed}")
    print(f"klayout_drc = {drawn}")
    print(f"density_drc = {density}")
    print(f"antenna = {antenna}")
    print(f"electrical = {electrical}")
    print(f"setup_slack_ns = {min(f['setup_slack_ns'] for f in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(f['hold_slack_ns'] for f in corners.values()):.4f}")
    print(f"violations = {routed + drawn + antenna + electrical}")


if __name__ == "__main__":
    main()
