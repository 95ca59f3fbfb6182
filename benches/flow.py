#!/usr/bin/env python3
"""Bench `flow`: the control logic through the stock ASAP7 OpenROAD flow and its KLayout DRC."""
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
CORNERS_TCL = os.path.join(ROOT, "flow", "corners.tcl")
NICK = os.path.join("asap7", "pll_ctrl", "base")


class ReportError(Exception):
    pass


def cpu_s():
    me = resource.getrusage(resource.RUSAGE_SELF)
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + ch.ru_utime + ch.ru_stime


def fail(msg):
    print(f"flow bench error: {msg}", file=sys.stderr)
    sys.exit(1)


def read_text(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path} is missing")
    with open(path, errors="replace") as fh:
        return fh.read()


def metric(metrics, key):
    if key not in metrics:
        raise ReportError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"metric {key} is not a number ({value!r})")
    return float(value)


def final_metrics(text):
    """setup and hold slack (ps), cells and core area (um2) from the final report's JSON."""
    try:
        metrics = json.loads(text)
    except ValueError as e:
        raise ReportError(f"6_report.json does not parse ({e})")
    if not isinstance(metrics, dict):
        raise ReportError("6_report.json holds no metrics")
    return {
        "setup_slack_ps": metric(metrics, "finish__timing__setup__ws"),
        "hold_slack_ps": metric(metrics, "finish__timing__hold__ws"),
        "cells": metric(metrics, "finish__design__instance__count"),
        "core_area_um2": metric(metrics, "finish__design__core__area"),
    }


NUMBER = r"-?\d+(?:\.\d+)?"
CORNER_LINE = re.compile(rf"^corner (\S+) setup_slack ({NUMBER}) hold_slack ({NUMBER})$")


def corner_slacks(text, corners):
    """{corner: (setup, hold)} from flow/corners.tcl's lines; every corner once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("corner "):
            continue
        m = CORNER_LINE.match(line.strip())
        if not m:
            raise ReportError(f"unparsed corner line: {line.strip()}")
        found.setdefault(m.group(1), []).append((float(m.group(2)), float(m.group(3))))
    out = {}
    for name in corners:
        if len(found.get(name, [])) != 1:
            raise ReportError(f"corner {name}: {len(found.get(name, []))} slack lines, not one")
        out[name] = found[name][0]
    return out


def route_violations(rpt, log):
    """The detailed router's violations: entries of its DRC report, which must agree with the
    router's last count in its log (an empty report alone could be a report never written)."""
    entries = len(re.findall(r"^\s*violation type:", rpt, re.M))
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("5_2_route.log has no 'Number of violations' line")
    last = int(counts[-1])
    if last != entries:
        raise ReportError(f"5_route_drc.rpt lists {entries} violations, 5_2_route.log {last}")
    return entries


def klayout_violations(text, top="pll_ctrl"):
    """Items of a KLayout report database (6_drc.lyrdb): all, and those inside a placed cell (a
    standard cell or a via cell, counted once a master) rather than in the top cell's own shapes."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise ReportError(f"6_drc.lyrdb does not parse ({e})")
    if root.tag != "report-database":
        raise ReportError(f"6_drc.lyrdb is no report database (root {root.tag})")
    items = root.find("items")
    if items is None:
        raise ReportError("6_drc.lyrdb has no items section")
    cells = []
    for item in items.findall("item"):
        cell = item.findtext("cell")
        if not cell:
            raise ReportError("6_drc.lyrdb: an item names no cell")
        cells.append(cell.split(":")[0])
    return len(cells), sum(cell != top for cell in cells)


def check_worst(final, corners):
    """The final report's worst slacks must be the worst of the corners' own."""
    for key, index in (("setup_slack_ps", 0), ("hold_slack_ps", 1)):
        worst = min(pair[index] for pair in corners.values())
        if abs(worst - final[key]) > 0.5:
            raise ReportError(f"{key}: final report {final[key]:.2f}, corners' worst {worst:.2f}")


def work_dir():
    run = os.environ.get("SIGNOFF_DIR")
    d = os.path.join(run, "flow_build") if run else os.path.join(ROOT, "build", "flow")
    for sub in ("logs", "results", "reports", "objects"):
        shutil.rmtree(os.path.join(d, sub), ignore_errors=True)
    os.makedirs(d, exist_ok=True)
    return d


def one_thread_deck(work):
    """A run-time copy of the platform's KLayout deck on one thread (it asks for eight)."""
    deck = os.path.join(os.environ.get("FLOW_HOME", ""), "platforms", "asap7", "drc", "asap7.lydrc")
    text = read_text(deck)
    text, found = re.subn(r"^threads\(\d+\)", "threads(1)", text, flags=re.M)
    if found != 1:
        fail(f"{deck}: no single threads() line to set to one")
    copy = os.path.join(work, "asap7_one_thread.lydrc")
    with open(copy, "w") as fh:
        fh.write(text)
    return copy


def make(work, target, log, *extra):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        fail("FLOW_HOME is not set to the OpenROAD flow")
    env = dict(os.environ, TMPDIR="/tmp")          # yosys's abc hangs on a long TMPDIR
    cmd = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1",
           target, *extra]
    with open(os.path.join(work, log), "w") as fh:
        r = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=env)
    if r.returncode != 0:
        fail(f"make {target} failed (exit {r.returncode}); see {work}/{log}")


def run():
    start = time.time()
    net = os.environ.get("SIGNOFF_NETLIST")
    head = os.environ.get("SIGNOFF_HEADER")
    print(f"# signoff netlist {net or '(none: run by hand)'}, header {head or '(none)'}: not used "
          "by the flow bench (no analog in the RTL)")
    work = work_dir()
    make(work, "finish", "flow.log")
    make(work, "drc", "drc.log", f"KLAYOUT_DRC_FILE={one_thread_deck(work)}")
    make(work, "run", "corners.log", f"RUN_SCRIPT={CORNERS_TCL}")

    logs = os.path.join(work, "logs", NICK)
    reports = os.path.join(work, "reports", NICK)
    # worst over both library corners, on the extracted layout
    final = final_metrics(read_text(os.path.join(logs, "6_report.json")))
    corners = corner_slacks(read_text(os.path.join(work, "corners.log")), ("slow", "fast"))
    route = route_violations(read_text(os.path.join(reports, "5_route_drc.rpt")),
                             read_text(os.path.join(logs, "5_2_route.log")))
    klayout, in_cells = klayout_violations(read_text(os.path.join(reports, "6_drc.lyrdb")))
    check_worst(final, corners)

    for name, (setup, hold) in corners.items():
        print(f"setup_slack_ps_{name} = {setup:.2f}")
        print(f"hold_slack_ps_{name} = {hold:.2f}")
    print(f"setup_slack_ps = {final['setup_slack_ps']:.2f}")
    print(f"hold_slack_ps = {final['hold_slack_ps']:.2f}")
    print(f"drc_route_errors = {route}")
    print(f"drc_klayout_errors = {klayout}")
    print(f"drc_klayout_errors_in_cells = {in_cells}")
    print(f"drc_errors = {route + klayout}")
    print(f"cells = {final['cells']:.0f}")
    print(f"core_area_um2 = {final['core_area_um2']:.2f}")
    print(f"cost_flow_cpu_s = {cpu_s():.1f}")
    print(f"wall_flow_s = {time.time() - start:.1f}")


def main():
    try:
        run()
    except ReportError as e:
        fail(str(e))


if __name__ == "__main__":
    main()
