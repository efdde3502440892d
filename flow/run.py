#!/usr/bin/env python3
"""fujin_sar through the stock ORFS flow for ihp-sg13g2, with its figures."""

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ("slow", "fast")
PLACE = "ihp-sg13g2/fujin_sar/base"


class ReportError(Exception):
    pass


def last_count(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"no {what} in the report")
    return int(found[-1])


# Slack

def paths(text):
    """(type, corner, slack) of every path in a report_checks listing."""
    blocks = text.split("Startpoint:")[1:]
    if not blocks:
        raise ReportError("no timing paths in the report")
    found = []
    for block in blocks:
        kind = re.search(r"^Path Type: (max|min)\s*$", block, re.MULTILINE)
        corner = re.search(r"^Corner: (\S+)\s*$", block, re.MULTILINE)
        slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", block, re.MULTILINE)
        if not (kind and corner and slack):
            raise ReportError("a timing path without its type, corner or slack")
        value = float(slack.group(1))
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise ReportError(f"slack {value} marked {slack.group(2)}")
        found.append((kind.group(1), corner.group(1), value))
    return found


def worst_slacks(text, corners=CORNERS):
    """Worst setup and hold slack over the corners, each of which must be timed."""
    listed = paths(text)
    worst = {}
    for kind, check in (("max", "setup"), ("min", "hold")):
        for corner in corners:
            slacks = [value for k, c, value in listed if k == kind and c == corner]
            if not slacks:
                raise ReportError(f"no {check} path at the {corner} corner")
            worst[check] = min([worst.get(check, slacks[0])] + slacks)
    return worst["setup"], worst["hold"]


# Violations

def route_violations(route_log, finish_report, drc_database):
    """Router and antenna violations, electrical limits and DRC markers."""
    counts = {
        "router": last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "router violation count"),
        "antenna": last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna count"),
        "slew": last_count(finish_report, r"^max slew violation count (\d+)\s*$", "slew count"),
        "fanout": last_count(finish_report, r"^max fanout violation count (\d+)\s*$", "fanout count"),
        "capacitance": last_count(finish_report, r"^max cap violation count (\d+)\s*$", "capacitance count"),
    }
    try:
        database = ElementTree.fromstring(drc_database)
    except ElementTree.ParseError as error:
        raise ReportError(f"unreadable DRC database: {error}") from error
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise ReportError("DRC database without its items")
    counts["drc"] = len(items.findall("item"))
    return counts


# Power

def corner_power(text, corners=CORNERS):
    """Total power in watts at each corner of a report_power listing."""
    power = {}
    for section in re.split(r"^Corner: ", text, flags=re.MULTILINE)[1:]:
        name = section.split()[0]
        total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\d\.\d+e[-+]\d+)\s+100\.0%", section, re.MULTILINE)
        if not total:
            raise ReportError(f"no total power at the {name} corner")
        power[name] = float(total.group(1))
    missing = [corner for corner in corners if corner not in power]
    if missing:
        raise ReportError(f"no power report at {', '.join(missing)}")
    return power


# Flow

def tool(command, log_name, environment=None):
    with open(WORK / log_name, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise SystemExit(f"{command[0]} failed, see {WORK / log_name}")


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not (flow_home and pdk_root):
        raise SystemExit("FLOW_HOME and PDK_ROOT must be set")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    for step in STEPS:
        tool(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=2", step],
             f"make_{step}.log")

    # The stock fill places no Activ or Metal1 and leaves the block short of the
    # global density rules. We run the kit's own fill on a copy of the final GDS
    # and the flow's DRC deck on that filled copy instead.
    results = WORK / "results" / PLACE
    kit = Path(pdk_root) / "ihp-sg13g2"
    frame = ["klayout", "-b", "-r", str(ROOT / "flow" / "seal_frame.py")]
    tool(frame + ["-rd", "mode=add", "-rd", f"source={results / '6_final.gds'}",
                  "-rd", f"target={results / '6_framed.gds'}"], "fill_frame.log")
    tool(["klayout", "-zz", "-r", str(kit / "libs.tech" / "klayout" / "tech" / "scripts" / "filler.py"),
          "-rd", f"output_file={results / '6_framed_filled.gds'}", str(results / "6_framed.gds")],
         "fill.log", dict(os.environ, PDK="ihp-sg13g2"))
    tool(frame + ["-rd", "mode=remove", "-rd", f"source={results / '6_framed_filled.gds'}",
                  "-rd", f"target={results / '6_filled.gds'}"], "fill_unframe.log")
    deck = Path(flow_home) / "platforms" / "ihp-sg13g2" / "drc" / "sg13g2_minimal.lydrc"
    tool(["klayout", "-zz", "-rd", f"in_gds={results / '6_filled.gds'}",
          "-rd", f"report_file={WORK / 'reports' / PLACE / '6_drc_filled.lyrdb'}", "-r", str(deck)],
         "drc_filled.log")

    # The flow's own power report runs the gated register clock, so the power
    # after calibration is reported from the routed database in a session of its own.
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2" / "lib"
    environment = dict(os.environ,
                       CORNERS=" ".join(CORNERS),
                       FUJIN_SLOW_LIB=str(platform / "sg13g2_stdcell_slow_1p08V_125C.lib"),
                       FUJIN_FAST_LIB=str(platform / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
                       FUJIN_RESULTS=str(WORK / "results" / PLACE),
                       FUJIN_POWER_REPORT=str(WORK / "reports" / PLACE / "6_fujin_power.rpt"))
    tool(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "power.tcl")], "power.log", environment)


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def main():
    if "--reports-only" not in sys.argv:
        run_flow()
    reports = WORK / "reports" / PLACE
    logs = WORK / "logs" / PLACE
    try:
        setup, hold = worst_slacks(read(reports / "6_fujin_corners.rpt"))
        counts = route_violations(read(logs / "5_2_route.log"), read(reports / "6_finish.rpt"),
                                  read(reports / "6_drc_filled.lyrdb"))
        power = corner_power(read(reports / "6_fujin_power.rpt"))
    except ReportError as error:
        raise SystemExit(f"flow report: {error}")

    print("violations by kind: " + ", ".join(f"{kind} {count}" for kind, count in counts.items()))
    print("power after calibration by corner: "
          + ", ".join(f"{corner} {watts * 1e6:.2f} uW" for corner, watts in power.items()))
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {sum(counts.values())}")
    print(f"power_uw = {max(power.values()) * 1e6:.3f}")


if __name__ == "__main__":
    main()
