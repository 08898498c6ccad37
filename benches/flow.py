#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGE = "sky130hd/lierz_logic/base"
CORNERS = ("slow", "fast")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*$", re.M)
CORNER = re.compile(r"^Corner: (\S+)\s*$", re.M)
EDGE = re.compile(r"^\s*-?\d+\.\d+\s+(-?\d+\.\d+)\s+clock (\S+) \((?:rise|fall) edge\)\s*$", re.M)
SECTION = re.compile(r"^=+\n(finish [^\n]+)\n-+\n", re.M)


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def sections(text):
    """The final report's sections, by title."""
    parts = SECTION.split(text)
    return dict(zip(parts[1::2], parts[2::2]))


def section(parts, title):
    if title not in parts:
        raise ReportError(f"6_finish.rpt has no section '{title}'")
    return parts[title]


def worst_path_slack(parts, title, corner=None):
    """The least slack of the paths in one report_checks section, each at the corner asked for."""
    body = section(parts, title)
    slacks = [float(value) for value in SLACK.findall(body)]
    corners = CORNER.findall(body)
    if not slacks or len(corners) != len(slacks):
        raise ReportError(f"section '{title}': {len(slacks)} slacks and {len(corners)} corners")
    if corner is not None and set(corners) != {corner}:
        raise ReportError(f"section '{title}' reports corners {sorted(set(corners))}")
    return min(slacks)


def clock_edges(parts, title):
    """Launch and capture edge times of the single path in a section."""
    edges = EDGE.findall(section(parts, title))
    if len(edges) != 2:
        raise ReportError(f"section '{title}': {len(edges)} clock edges, not a launch and a capture")
    return float(edges[0][0]), float(edges[1][0])


def timing(text):
    parts = sections(text)
    figures = {}
    match = re.search(r"^worst slack max (-?\d+\.\d+)\s*$", section(parts, "finish report_worst_slack"), re.M)
    if not match:
        raise ReportError("section 'finish report_worst_slack' has no 'worst slack max' line")
    setup_all = float(match.group(1))
    hold_all = worst_path_slack(parts, "finish report_checks -path_delay min")
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = worst_path_slack(
            parts, f"finish report_checks -path_delay max -corner {corner}", corner)
        figures[f"hold_slack_{corner}_ns"] = worst_path_slack(
            parts, f"finish report_checks -path_delay min -corner {corner}", corner)

    # the flow's own worst figures (two decimals) and the worst of the corners must agree
    for kind, whole in (("setup", setup_all), ("hold", hold_all)):
        worst = min(figures[f"{kind}_slack_{corner}_ns"] for corner in CORNERS)
        if abs(worst - whole) > 0.006:
            raise ReportError(f"worst {kind} slack {whole} of the flow against {worst} over its corners")
    figures["setup_slack_ns"] = min(figures[f"setup_slack_{corner}_ns"] for corner in CORNERS)
    figures["hold_slack_ns"] = min(figures[f"hold_slack_{corner}_ns"] for corner in CORNERS)
    figures["worst_slack_ns"] = min(figures["setup_slack_ns"], figures["hold_slack_ns"])

    # d at the clk pin: launched at an edge, so a slack moves that edge to the latest or earliest change
    setup_pin, hold_pin = [], []
    for corner in CORNERS:
        title = f"finish report_checks -path_delay max -from d -corner {corner}"
        launch, capture = clock_edges(parts, title)
        setup_pin.append(capture - launch - worst_path_slack(parts, title, corner))
        title = f"finish report_checks -path_delay min -from d -corner {corner}"
        launch, capture = clock_edges(parts, title)
        hold_pin.append(launch - capture - worst_path_slack(parts, title, corner))
    figures["d_setup_ns"] = max(setup_pin)
    figures["d_hold_ns"] = max(hold_pin)
    return figures


def routing(drc_report, route_log, antenna_report):
    """Detailed routing's violations and the antenna check, both after the flow's repairs."""
    listed = len(re.findall(r"^violation type:", drc_report, re.M))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("5_2_route.log has no 'Number of violations' line")
    if int(counts[-1]) != listed:
        raise ReportError(f"5_route_drc.rpt lists {listed} violations, the router's log {counts[-1]}")
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", route_log)
    if not nets or not pins:
        raise ReportError("5_2_route.log has no antenna check")
    if int(nets[-1]) and not antenna_report.strip():
        raise ReportError("the antenna check found violations and its report is empty")
    return {"drc_violations": listed, "antenna_nets": int(nets[-1]), "antenna_pins": int(pins[-1])}


def usage(report_log):
    """Placed cells (fill and tap cells left out) and the design area, from the final report's log."""
    block = re.search(r"^Cell type report:.*?^\s+Total\s+(\d+)\s+[\d.]+\s*$", report_log, re.M | re.S)
    if not block:
        raise ReportError("6_report.log has no cell type report")
    rows = dict(re.findall(r"^\s+(Fill cell|Tap cell)\s+(\d+)\s+[\d.]+\s*$", block.group(0), re.M))
    area = re.search(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.\s*$", report_log, re.M)
    if not area:
        raise ReportError("6_report.log has no design area")
    cells = int(block.group(1)) - int(rows.get("Fill cell", 0)) - int(rows.get("Tap cell", 0))
    return {"cells": cells, "area_um2": float(area.group(1)), "utilisation_pct": float(area.group(2))}


def figures(work):
    reports, logs = work / "reports" / STAGE, work / "logs" / STAGE
    found = timing(read(reports / "6_finish.rpt"))
    found.update(routing(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"),
                         read(reports / "drt_antennas.log")))
    found.update(usage(read(logs / "6_report.log")))
    found["violations"] = found["drc_violations"] + found["antenna_nets"]
    return found


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--reports", type=Path, help="a finished flow's folder, read without running")
    args = parser.parse_args(argv)
    if args.reports:
        work = args.reports
    else:
        if "SIGNOFF_DIR" not in os.environ:
            sys.exit("flow.py: SIGNOFF_DIR is not set (or give --reports)")
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
        work.mkdir(parents=True, exist_ok=True)
        with open(work / "make.out", "w") as out:
            done = subprocess.run([str(ROOT / "flow/run.sh"), str(work)], stdout=out, stderr=subprocess.STDOUT)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow cpu time: {used.ru_utime + used.ru_stime:.1f} s", flush=True)
        if done.returncode:
            tail = (work / "make.out").read_text(errors="replace").splitlines()[-20:]
            sys.exit("\n".join(tail + [f"flow.py: the flow stopped (exit {done.returncode}), see {work}/make.out"]))
    try:
        found = figures(work)
    except ReportError as error:
        sys.exit(f"flow.py: {error}")
    for name in ("violations", "worst_slack_ns", "setup_slack_slow_ns", "hold_slack_slow_ns",
                 "setup_slack_fast_ns", "hold_slack_fast_ns", "d_setup_ns", "d_hold_ns",
                 "drc_violations", "antenna_nets", "antenna_pins", "cells", "area_um2", "utilisation_pct"):
        print(f"{name} = {found[name]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
