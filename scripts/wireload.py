#!/usr/bin/env python3
"""Wire-load report: every row's margin at the specification's wire load and with it doubled."""
import argparse
import concurrent.futures
import csv
import glob
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CONFIG = "signoff/pll.toml"
LIMITS = "signoff/pll.limits.toml"
NOTES = "doc/wire_load_notes.toml"
REPORT = "doc/wire_load.md"
CWIRE_BASE = 0.15e-15
CWIRE_DOUBLE = 0.30e-15
FIG = re.compile(r"^([A-Za-z0-9_]+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class ReportError(Exception):
    pass


# configuration

def load_config(root=ROOT):
    """(corners, benches, rows, goals) from the sign-off configuration and its limits."""
    with open(os.path.join(root, LIMITS), "rb") as f:
        lim = tomllib.load(f)
    with open(os.path.join(root, CONFIG), "rb") as f:
        cfg = tomllib.load(f)
    corners = [c["name"] for c in lim.get("corner", [])]
    if not corners:
        raise ReportError(f"{LIMITS} names no corner")
    benches = []
    for b in cfg.get("bench", []):
        benches.append({"name": b["name"], "minutes": b.get("minutes", 5),
                        "no_corners": "no_corners" in b, "command": "command" in b})
    rows = []
    for src, doc in ((LIMITS, lim), (CONFIG, cfg)):
        for s in doc.get("spec", []):
            rows.append({"name": s["name"], "figure": s["figure"], "bench": s["figure"].split(".", 1)[0],
                         "min": s.get("min"),
                         "max": s.get("max"), "unit": s.get("unit", ""),
                         "stretch": bool(s.get("stretch", False)), "corners": s.get("corners"),
                         "project": src == CONFIG, "about": s.get("about", "")})
    goals = [dict(g) for g in lim.get("goal", []) + cfg.get("goal", [])]
    return corners, benches, rows, goals


def jobs_for(corners, benches):
    """(bench, corner or None) for every run, longest benches first."""
    jobs = []
    for b in sorted(benches, key=lambda b: -b["minutes"]):
        for c in ([None] if b["no_corners"] else corners):
            jobs.append((b["name"], c))
    return jobs


# the run

_GATE = threading.Lock()


def benches_running():
    """Command benches running on this machine (python3 benches/...), this run's and any other's
    (a sign-off run's)."""
    n = 0
    for pid in os.listdir("/proc"):
        if not pid.isdigit():
            continue
        try:
            with open(f"/proc/{pid}/cmdline", "rb") as f:
                argv = f.read().split(b"\0")
        except OSError:
            continue
        if len(argv) > 1 and argv[0].endswith(b"python3") and argv[1].startswith(b"benches/"):
            n += 1
    return n


def run_one(bench, corner, out, gate=0, command=True, doubled=True):
    # a run starts only while fewer than `gate` benches run on the machine, so that the wire-load
    # runs can share it with a sign-off run without slowing that one's benches past their time
    # limits (0: no gate); doubled=False runs the corner's own load
    folder = os.path.join(out, bench, corner or "once")
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    at = ["--at", f"cwire={CWIRE_DOUBLE:.2e}"] if doubled else []
    cmd = ["signoff", "sim", CONFIG, bench] + at + ["--out", folder, "-j", "1"]
    if corner:
        cmd[4:4] = ["--corner", corner]
    with open(folder + ".log", "w") as log:
        with _GATE:
            while gate and benches_running() >= gate:
                time.sleep(15)
            t0 = time.time()
            proc = subprocess.Popen(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
            if gate and command:
                time.sleep(10)  # until its bench shows in /proc, before the next run's count
        # wait4: the CPU time of the run's whole tree (signoff, the bench, its ngspice runs)
        _, status, ru = os.wait4(proc.pid, 0)
        proc.returncode = rc = os.waitstatus_to_exitcode(status)
    lines = [l.rstrip() for l in open(folder + ".log") if l.strip()]
    rec = {"bench": bench, "corner": corner or "once", "rc": rc, "wall_s": round(time.time() - t0, 1),
           "cpu_s": round(ru.ru_utime + ru.ru_stime, 1),
           "command": " ".join(cmd), "folder": os.path.relpath(folder, ROOT),
           "last_line": lines[-1] if lines else "(no output)"}
    with open(folder + ".json", "w") as f:  # each run's record, for --resume
        json.dump(rec, f, indent=1)
    return rec


def finished_record(bench, corner, out):
    """The record of a run that already finished in `out` (its .json, or, from a run before
    records were kept, its completed log: exit code read from the verdict lines, CPU unknown),
    or None."""
    folder = os.path.join(out, bench, corner or "once")
    if os.path.exists(folder + ".json"):
        return json.load(open(folder + ".json"))
    if not os.path.exists(folder + ".log"):
        return None
    lines = [l.rstrip() for l in open(folder + ".log", errors="replace") if l.strip()]
    if not lines or not (lines[-1].startswith("Not a sign-off") or lines[-1].startswith("SIGNOFF ERROR")):
        return None
    rc = 2 if lines[-1].startswith("SIGNOFF ERROR") else (
        1 if any(re.match(r"^row \w+, (not measured|missed)", l) for l in lines) else 0)
    return {"bench": bench, "corner": corner or "once", "rc": rc, "wall_s": None, "cpu_s": None,
            "command": "(an earlier process of this run; exit code read from its log)",
            "folder": os.path.relpath(folder, ROOT), "last_line": lines[-1]}


def run_all(out, jobs_n, resume=False):
    corners, benches, _, _ = load_config()
    jobs = jobs_for(corners, benches)
    os.makedirs(out, exist_ok=True)
    results = []
    runs_path = os.path.join(out, "runs.json")
    earlier_wall = 0.0
    if resume:  # keep the runs that finished; run the others
        if os.path.exists(runs_path):
            earlier_wall = json.load(open(runs_path)).get("wall_s", 0.0)
        done = [finished_record(b, c, out) for b, c in jobs]
        results = [r for r in done if r]
        jobs = [j for j, r in zip(jobs, done) if not r]
        print(f"wireload: {len(results)} runs kept, {len(jobs)} to run", flush=True)
    t0 = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs_n) as pool:
        cmd = {b["name"]: b["command"] for b in benches}
        futs = [pool.submit(run_one, b, c, out, jobs_n, cmd[b]) for b, c in jobs]
        for f in concurrent.futures.as_completed(futs):
            r = f.result()
            results.append(r)
            print(f"wireload: {r['bench']} {r['corner']} exit {r['rc']} after {r['wall_s']} s", flush=True)
    order = {(b, c or "once"): i for i, (b, c) in enumerate(jobs_for(corners, benches))}
    results.sort(key=lambda r: order[(r["bench"], r["corner"])])
    with open(runs_path, "w") as f:
        json.dump({"cwire": CWIRE_DOUBLE, "jobs": jobs_n, "wall_s": round(earlier_wall + time.time() - t0, 1),
                   "resumed": resume, "runs": results}, f, indent=1)
    return results


# reading runs

NOT_MEASURED = re.compile(r"^row (\w+), not measured: .*? at (\w+)\b")


def run_failure(run, rows):
    """Why a run of `signoff sim` failed, or None. `signoff sim --corner C` judges every row of the
    bench at C, so a row the specification reads at tt only (its `corners`) is 'not measured' at
    the other corners and the command exits 1; that alone is no failure. A failure: signoff refused
    the run or stopped the bench (SIGNOFF ERROR, a time-out), the bench stopped (its log's failure
    line or a traceback), or a row of this corner gave no value."""
    if run["rc"] == 0:
        return None
    log = os.path.join(ROOT, run["folder"] + ".log")
    text = open(log, errors="replace").read() if os.path.exists(log) else ""
    if not text:
        return f"exit {run['rc']}, no output"
    for line in text.splitlines():
        if line.startswith("SIGNOFF ERROR") or "had not finished" in line:
            return line.strip()
    logs = glob.glob(os.path.join(ROOT, run["folder"], "spec", run["bench"], "*", "command.log"))
    if not logs and any(r["bench"] == run["bench"] for r in rows):
        return f"exit {run['rc']}: the bench left no command.log"
    for cl in logs:
        stop = stop_line(cl)
        if stop:
            return stop
    corners = {r["name"]: r["corners"] for r in rows}
    for line in text.splitlines():
        m = NOT_MEASURED.match(line)
        if m and (corners.get(m.group(1)) is None or m.group(2) in corners[m.group(1)]):
            return line.strip()
    return None

def read_values(path, corners):
    """{row: {corner: value}} from a values.csv (its `where` starts with the corner's name)."""
    if not os.path.exists(path):
        raise ReportError(f"{path} is missing")
    out = {}
    with open(path, newline="") as f:
        rd = csv.DictReader(f)
        if rd.fieldnames is None or not {"row", "where", "value"} <= set(rd.fieldnames):
            raise ReportError(f"{path}: no row, where and value columns")
        for rec in rd:
            where = rec["where"].split()
            if not where or where[0] not in corners:
                raise ReportError(f"{path}: unknown corner in {rec['where']!r}")
            try:
                v = float(rec["value"])
            except ValueError as e:
                raise ReportError(f"{path}: unparsed value {rec['value']!r} of {rec['row']}") from e
            if not math.isfinite(v):
                raise ReportError(f"{path}: value {rec['value']!r} of {rec['row']} is not a number")
            out.setdefault(rec["row"], {})[where[0]] = v
    return out


def read_figures(path):
    """Printed figures `name = number` of a command bench's command.log."""
    if not os.path.exists(path):
        return {}
    out = {}
    for line in open(path, errors="replace"):
        m = FIG.match(line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


FAILED_LINE = re.compile(r"bench failed:|^Traceback ")


def stop_line(log_path):
    """The line of a command bench's log that shows it stopped (its `... bench failed: ...` line
    or a Python traceback, the last such), or None: signoff takes no figure of such a run."""
    if not os.path.exists(log_path):
        return f"{log_path} is missing"
    stops = [l.strip() for l in open(log_path, errors="replace") if FAILED_LINE.search(l)]
    return stops[-1] if stops else None


def bench_failed(log_path):
    """True if a command bench's log shows it stopped (stop_line)."""
    return stop_line(log_path) is not None


def record_values(record, corners, rows):
    """{row: {corner: value}} of the record. values.csv holds a row only if no corner errored; for
    a row that errored at some corner (report.json status 'error'), the figure is read from the
    bench's command.log at each corner whose run did not stop (as signoff takes a command bench's
    figure: as printed). Returns (values, {row: 'from logs'}, [bench/corner that stopped])."""
    vals = read_values(os.path.join(record, "spec", "values.csv"), corners)
    rep_path = os.path.join(record, "report.json")
    if not os.path.exists(rep_path):
        raise ReportError(f"{rep_path} is missing")
    items = json.load(open(rep_path))["checks"]["spec"]["items"]
    status = {it["name"]: it["status"] for it in items}
    from_logs, stopped = {}, set()
    for r in rows:
        if status.get(r["name"]) != "error" or r["name"] in vals:
            continue
        bench, fig = r["figure"].split(".", 1)
        for c in corners:
            log = os.path.join(record, "spec", bench, c, "command.log")
            if not os.path.exists(log):
                continue
            if bench_failed(log):
                stopped.add(f"{bench} {c}")
                continue
            figs = read_figures(log)
            if fig in figs:
                vals.setdefault(r["name"], {})[c] = figs[fig]
                from_logs[r["name"]] = True
    return vals, from_logs, sorted(stopped)


def doubled_values(out, runs, corners):
    vals = {}
    for r in runs:
        path = os.path.join(ROOT, r["folder"], "spec", "values.csv")
        if not os.path.exists(path):
            continue  # a refused or failed run leaves none; it is listed as failed
        for row, per in read_values(path, corners).items():
            for c, v in per.items():
                if c in vals.get(row, {}):
                    raise ReportError(f"{row} at {c} comes from two runs")
                vals.setdefault(row, {})[c] = v
    return vals


# margins

def margin(value, lo, hi):
    """Distance to the nearer bound, in the row's unit: positive inside, negative outside."""
    if lo is None and hi is None:
        raise ReportError("a row with no bound has no margin")
    if lo is not None and hi is not None and lo > hi:
        raise ReportError(f"bounds {lo} > {hi}: swapped")
    if not math.isfinite(value):
        raise ReportError(f"figure {value!r} is not a number")
    ms = []
    if lo is not None:
        ms.append(value - lo)
    if hi is not None:
        ms.append(hi - value)
    return min(ms)


def worst(per_corner, lo, hi, corners):
    """(corner, value, margin) of the least margin over the corners measured, or None."""
    best = None
    for c in corners:
        if c in per_corner:
            m = margin(per_corner[c], lo, hi)
            if best is None or m < best[2]:
                best = (c, per_corner[c], m)
    return best


def limit_text(lo, hi):
    if lo is not None and hi is not None:
        return f"{fmt(lo)} to {fmt(hi)}"
    return f">= {fmt(lo)}" if lo is not None else f"<= {fmt(hi)}"


def fmt(v, nd=4):
    if v is None:
        return "-"
    if v == 0:
        return "0"
    a = abs(v)
    if a >= 1000 or a < 1e-3:
        return f"{v:.3e}"
    return f"{v:.{max(0, nd - 1 - int(math.floor(math.log10(a))))}f}"


def goal_value(goal, worst_of):
    """The goal's figure from the rows' worst figures: only the form `spec.A / spec.B` is read."""
    m = re.fullmatch(r"\s*spec\.(\w+)\s*/\s*spec\.(\w+)\s*", goal["value"])
    if not m:
        raise ReportError(f"goal {goal['figure']}: unread form {goal['value']!r}")
    a, b = worst_of(m.group(1)), worst_of(m.group(2))
    if a is None or b is None or b == 0:
        return None
    return a / b


# which nets carry the wire load

SUPPLIES = {"VDD", "VSS", "0"}


def parse_subckts(text):
    """{name: (ports, [element tokens])} of every .subckt in a SPICE text."""
    import pllmeas
    out, cur = {}, None
    for line in pllmeas.logical_lines(text):
        t = line.split()
        if t[0].lower() == ".subckt":
            cur = (t[1], [x for x in t[2:] if "=" not in x], [])
            continue
        if t[0].lower() == ".ends":
            if cur:
                out[cur[0]] = (cur[1], cur[2])
            cur = None
            continue
        if cur and not t[0].startswith("."):
            cur[2].append(t)
    return out


def leaf_nets(ports, elems):
    """(loaded, stack, unloaded_ports, unloaded_inner) of a leaf: nets with a {cwire} capacitor;
    nets tied only to transistors' sources and drains (series-stack nodes, shared diffusion); ports
    and inner nets without one."""
    terms, loaded = {}, set()
    for t in elems:
        k = t[0][0].upper()
        if k in "NM":
            for role, n in zip("dgsb", t[1:5]):
                terms.setdefault(n, set()).add(role)
        elif k == "X":
            for n in [x for x in t[1:-1] if "=" not in x]:
                terms.setdefault(n, set()).add("x")
        else:
            for n in t[1:3]:
                terms.setdefault(n, set()).add(k)
            if k == "C" and "{cwire}" in " ".join(t[3:]).replace(" ", ""):
                loaded.update(t[1:3])
    loaded -= SUPPLIES
    nets = set(terms) - SUPPLIES
    stack = {n for n in nets - loaded - set(ports) if terms[n] <= {"d", "s"}}
    un_ports = sorted(n for n in ports if n in nets and n not in loaded)
    un_inner = sorted(nets - loaded - stack - set(ports))
    return loaded, stack, un_ports, un_inner


def net_audit(root=ROOT):
    """Every leaf's nets against its {cwire} capacitors, and every net between leaves in the
    block and core levels (spice/osc_block.spice, spice/pll_core.spice) against the leaves that
    load it. Returns (per-leaf rows, top-level nets with no load)."""
    with open(os.path.join(root, CONFIG), "rb") as f:
        cells = tomllib.load(f)["library"]["cells"]
    leaves = {}
    for c in cells:
        path = os.path.join(root, "build", f"{c}.spice")
        if not os.path.exists(path):
            raise ReportError(f"{path} is missing: run `make netlists`")
        sub = parse_subckts(open(path).read())
        if c not in sub:
            raise ReportError(f"{path} holds no subckt {c}")
        leaves[c] = (sub[c][0], leaf_nets(*sub[c]))
    rows = []
    for c, (ports, (loaded, stack, un_ports, un_inner)) in leaves.items():
        rows.append({"leaf": c, "loaded": len(loaded), "stack": len(stack), "ports": un_ports,
                     "inner": un_inner})
    # the levels above the leaves, osc_block first: a block's port counts as loaded one level up
    # where a leaf inside the block loads it
    cellload = {c: (lp, ld) for c, (lp, (ld, *_r)) in leaves.items()}
    unloaded = []
    for name in ("osc_block", "pll_core"):
        path = os.path.join(root, "spice", f"{name}.spice")
        sub = parse_subckts(open(path).read())
        if name not in sub:
            raise ReportError(f"{path} holds no subckt {name}")
        ports, elems = sub[name]
        top = {}
        for t in elems:
            if t[0][0].upper() != "X":
                continue
            pins = [x for x in t[1:] if "=" not in x]
            if pins[-1] not in cellload:
                raise ReportError(f"{name}: cell {pins[-1]} is not a leaf or a level read before it")
            lports, loaded = cellload[pins[-1]]
            for n, pn in zip(pins[:-1], lports):
                if n not in SUPPLIES:
                    top[n] = top.get(n, False) or pn in loaded
        cellload[name] = (ports, {n for n, ok in top.items() if ok})
        unloaded += [f"{n} ({name}{', a port' if n in ports else ''})" for n, ok in sorted(top.items())
                     if not ok and (name == "pll_core" or n not in ports)]
    return rows, unloaded


# the block decks

BLOCKS = "doc/wire_load_blocks.json"
LOADS = {"0.15fF": False, "0.30fF": True}
# Decks of about two minutes of CPU a corner or more run at tt and where their figures are worst
# (ring: the fast corners, whose inner windows start highest and overlap least; cnt: the slowest
# gates; fll: the lowest Kosc); the others at every corner.
BLOCK_CORNERS = {"ring": ["tt", "ff_cold", "ff_hot"], "cnt": ["tt", "ss_hot"], "fll": ["tt", "ss_hot"]}
VERDICT = re.compile(r"^(row \w+, |SIGNOFF ERROR|Not a sign-off)")


def block_jobs(corners, benches):
    """(bench, corner, load) of every block-deck run: the deck benches (no command) at both loads."""
    jobs = []
    for b in benches:
        if b["command"] or b["no_corners"]:
            continue
        for c in BLOCK_CORNERS.get(b["name"], corners):
            jobs += [(b["name"], c, load) for load in LOADS]
    return jobs


def run_blocks(out, jobs_n):
    corners, benches, _, _ = load_config()
    jobs = block_jobs(corners, benches)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs_n) as pool:
        futs = [pool.submit(run_one, b, c, os.path.join(out, load), 0, False, LOADS[load])
                for b, c, load in jobs]
        for f in concurrent.futures.as_completed(futs):
            r = f.result()
            print(f"wireload: {r['folder']} exit {r['rc']} after {r['wall_s']} s", flush=True)


def block_run(bench, corner, folder, load):
    """One block-deck run's record from its folder: its .json (exit, CPU, command) and .log
    (signoff's verdict lines), and the figures its deck printed in run.log. A run with no .json
    or no run.log is recorded as failed, never skipped."""
    rec = {"bench": bench, "corner": corner, "load": load, "rc": None, "cpu_s": None,
           "command": None, "where": None, "verdict": [], "failure": None, "figures": {}}
    if not os.path.exists(folder + ".json"):
        rec["failure"] = f"no record of the run ({os.path.basename(folder)}.json is missing)"
        return rec
    meta = json.load(open(folder + ".json"))
    rec.update({k: meta.get(k) for k in ("rc", "cpu_s", "command")})
    text = open(folder + ".log", errors="replace").read() if os.path.exists(folder + ".log") else ""
    rec["verdict"] = [l.strip() for l in text.splitlines() if VERDICT.match(l.strip())]
    logs = sorted(glob.glob(os.path.join(folder, "spec", bench, "*", "run.log")))
    if len(logs) == 1:
        rec["where"] = os.path.basename(os.path.dirname(logs[0]))
        rec["figures"] = read_figures(logs[0])
    errors = [l for l in rec["verdict"] if l.startswith("SIGNOFF ERROR") or ", missed" in l
              or ", not measured" in l]
    if errors:
        rec["failure"] = errors[0]
    elif rec["rc"] != 0:
        rec["failure"] = f"exit {rec['rc']}: " + (text.strip().splitlines() or ["no output"])[-1]
    elif len(logs) != 1:
        rec["failure"] = f"{len(logs)} run.log files in the run's folder, one expected"
    elif not rec["figures"]:
        rec["failure"] = "the deck printed no figure"
    return rec


def record_blocks(out, name, root=ROOT):
    """Write the committed record of the block-deck runs in `out` (one folder a load, as
    run_blocks lays them out) to doc/wire_load_blocks.json."""
    corners, benches, _, _ = load_config(root)
    listed = read_block_figures(os.path.join(root, NOTES))
    runs = [block_run(b, c, os.path.join(out, load, b, c), load) for b, c, load in block_jobs(corners, benches)]
    by = {(r["bench"], r["corner"], r["load"]): r for r in runs}
    moves = []
    for b, c in dict.fromkeys((r["bench"], r["corner"]) for r in runs):
        a, d = by.get((b, c, "0.15fF")), by.get((b, c, "0.30fF"))
        if a and d and not a["failure"] and not d["failure"]:
            moves.append({"bench": b, "corner": c, "move": largest_move(a["figures"], d["figures"])})
    for r in runs:  # the record keeps the figures the report lists; each corner's largest move is kept above
        if r["bench"] not in listed:
            raise ReportError(f"{NOTES} lists no figures of deck {r['bench']} ([blocks])")
        r["figures"] = {k: v for k, v in r["figures"].items() if k in listed[r["bench"]]}
    doc = {"generated": "by scripts/wireload.py blocks-record from the runs it names; not edited by hand",
           "runs_of": name, "runs": runs, "moves": moves}
    with open(os.path.join(root, BLOCKS), "w") as f:  # a run or a move a line
        f.write("{\n" + ",\n".join(
            f"{json.dumps(k)}: " + (json.dumps(v) if isinstance(v, str) else
                                   "[\n" + ",\n".join(json.dumps(x) for x in v) + "\n]")
            for k, v in doc.items()) + "\n}\n")
    return runs


def largest_move(fa, fb):
    """(figure, at 0.15 fF, at 0.30 fF, change in % of the larger magnitude) of the printed figure
    that moved most between two runs (costs, device and time-point counts and moves under 0.01 in
    the printed unit left out), or None."""
    best = None
    for k in sorted(fa.keys() & fb.keys()):
        x, y = fa[k], fb[k]
        if SKIP_FIG.search(k) or abs(y - x) < 0.01:
            continue
        rel = 100.0 * (y - x) / max(abs(x), abs(y))
        if best is None or abs(rel) > abs(best[3]):
            best = (k, x, y, rel)
    return best


def block_section(doc, figures):
    """Lines of the report's block-deck section, from the committed record and the figures
    the notes list for each deck ({deck: [figure]})."""
    runs = doc["runs"]
    by = {(r["bench"], r["corner"], r["load"]): r for r in runs}
    lines = []
    w = lines.append
    w("## The block decks at 0.30 fF")
    w("")
    w("Generated from the record `doc/wire_load_blocks.json` (`make wireload-blocks`, which runs the "
      "decks, writes the record and then this section alone; `make wireload` writes it too).")
    w("")
    decks = list(dict.fromkeys(r["bench"] for r in runs))
    at = {b: list(dict.fromkeys(r["corner"] for r in runs if r["bench"] == b)) for b in decks}
    most = max(len(c) for c in at.values())
    fewer = [f"{b} at {', '.join(at[b][:-1])} and {at[b][-1]}" for b in decks if 1 < len(at[b]) < most]
    fewer += [f"{b} at {at[b][0]}" for b in decks if len(at[b]) == 1 < most]
    w("Each block deck at its corner as the sign-off runs it (0.15 fF) and with "
      "`--at cwire=0.30e-15`, each run in its own `--out` folder, at every corner"
      + (" (" + ", ".join(fewer) + ": the longer decks, at tt and the corner where their figures "
         "are worst)" if fewer else "") + ". The decks name `cwire` alone, so the command takes the "
      "parameter, which reaches the leaves they instantiate. Runs: " + doc["runs_of"] + ". The row "
      "benches' part of this report comes from the runs named at the top and was not run again.")
    w("")
    w("| deck | corner | 0.15 fF: exit, CPU s | 0.30 fF: exit, CPU s | verdict |")
    w("|---|---|---|---|---|")
    for b, c in dict.fromkeys((r["bench"], r["corner"]) for r in runs):
        cells, states = [], []
        for load in LOADS:
            r = by.get((b, c, load))
            cpu = "-" if r is None or r["cpu_s"] is None else f"{r['cpu_s']:.0f}"
            cells.append(f"{'-' if r is None or r['rc'] is None else r['rc']}, {cpu}")
            if r is None:
                states.append(f"**not run** at {load[:4]} fF")
            elif r["failure"]:
                states.append(f"**failed** at {load[:4]} fF: " + r["failure"].replace("|", "/")[:200])
            else:
                states += [f"{row_verdict(l)} at {load[:4]} fF" for l in r["verdict"] if l.startswith("row ")]
        if not any(s.startswith("**") for s in states):
            states.insert(0, "ran to its end at both loads")
        w(f"| {b} | {c} | {cells[0]} | {cells[1]} | {'; '.join(states)} |")
    w("")
    corners = list(dict.fromkeys(r["corner"] for r in runs))
    w("The deck's own figures at 0.15 fF / 0.30 fF, in its units (the figures are listed in "
      "`doc/wire_load_notes.toml`):")
    w("")
    w("| deck | figure | " + " | ".join(corners) + " |")
    w("|---|---|" + "---|" * len(corners))
    for b in dict.fromkeys(r["bench"] for r in runs):
        if b not in figures:
            raise ReportError(f"{NOTES} lists no figures of deck {b} ([blocks])")
        for k in figures[b]:
            cells = []
            for c in corners:
                a, d = by.get((b, c, "0.15fF")), by.get((b, c, "0.30fF"))
                cells.append(" / ".join(figure_cell(r, k) for r in (a, d)))
            w(f"| {b} | {k} | " + " | ".join(cells) + " |")
    w("")
    w("The printed figure that moved most in each deck (every `name = number` the deck printed at "
      "both loads at one corner, costs, device and time-point counts and moves under 0.01 in the "
      "printed unit left out; change over the larger magnitude):")
    w("")
    w("| deck | corner | figure | 0.15 fF | 0.30 fF | change |")
    w("|---|---|---|---|---|---|")
    for b in dict.fromkeys(r["bench"] for r in runs):
        found = [(m["corner"], m["move"]) for m in doc["moves"] if m["bench"] == b and m["move"]]
        if found:
            c, (k, x, y, rel) = max(found, key=lambda cm: abs(cm[1][3]))
            w(f"| {b} | {c} | {k} | {fmt(x)} | {fmt(y)} | {rel:+.3g} % |")
        else:
            w(f"| {b} | - | none moved by 0.01 or more | | | |")
    w("")
    return lines


ROW_LINE = re.compile(r"^row (\w+), (.+?) on the \w+: (\S+ ?\S*?) \(.*\) at \S+")


def row_verdict(line):
    """`row lf_zero, met on the schematic: 0.029 % (at least -2, at most 2) at tt` as
    `lf_zero met: 0.029 %`; another line as it stands."""
    m = ROW_LINE.match(line)
    return f"{m.group(1)} {m.group(2)}: {m.group(3)}" if m else line


def figure_cell(run, name):
    if run is None:
        return "not run"
    if run["failure"]:
        return "failed"
    return fmt(run["figures"][name]) if name in run["figures"] else "**not printed**"


def replace_section(text, section):
    """The report's text with its block-deck section replaced by `section` (lines), or inserted
    before the record's section where it has none."""
    lines = text.split("\n")
    head = section[0]
    if head in lines:
        i = lines.index(head)
        j = next((k for k in range(i + 1, len(lines)) if lines[k].startswith("## ")), len(lines))
    else:
        mark = "## The record at 0.15 fF"
        if mark not in lines:
            raise ReportError(f"{REPORT} has neither {head!r} nor {mark!r}")
        i = j = lines.index(mark)
    return "\n".join(lines[:i] + section + lines[j:])


# the report

def build_report(record, record_name, run_name, out, runs, notes, root=ROOT, total_wall=0, jobs=0):
    corners, benches, rows, goals = load_config(root)
    base, from_logs, rec_stopped = record_values(record, corners, rows)
    dbl = doubled_values(out, runs, corners)
    for r in rows:  # a row the specification reads at some corners only is compared there
        if r["corners"]:
            for vals in (base, dbl):
                if r["name"] in vals:
                    vals[r["name"]] = {c: v for c, v in vals[r["name"]].items() if c in r["corners"]}
    for r in runs:
        r["failure"] = run_failure(r, rows)
    failed = [r for r in runs if r["failure"]]
    once = {b["name"] for b in benches if b["no_corners"]}
    names = {b["name"] for b in benches}
    lines = []
    w = lines.append
    w("# Wire-load report: every margin with all wire loads doubled")
    w("")
    w("Generated by `scripts/wireload.py` (`make wireload`); do not edit by hand: causes are written in "
      "`doc/wire_load_notes.toml`, which the script reads.")
    w("")
    w(f"- **0.15 fF** (every local net, the specification's load): {record_name}.")
    w(f"- **0.30 fF** (all wire loads doubled, `signoff sim signoff/pll.toml BENCH --corner C "
      f"--at cwire=0.30e-15`, each bench and corner in its own `--out` folder, one ngspice thread a "
      f"run): {run_name}.")
    w("")
    w("Margin: the distance of a figure to its nearer bound, in the row's unit, positive inside the "
      "limit; the worst is the corner with the least margin among the corners measured. "
      "'Change' is the margin at 0.30 fF less the margin at 0.15 fF (negative: the margin shrinks).")
    w("")
    audit, unloaded = net_audit(root)
    w("## Which nets carry the load")
    w("")
    w("Read from the leaves' netlists (build/LEAF.spice) and the block and core levels: every net a "
      "leaf drives carries one `{cwire}` capacitor to VSS in that leaf, outputs included; a leaf's "
      "input takes its load from the leaf that drives it. Series-stack nodes inside a gate (only "
      "sources and drains: shared diffusion, no wire) carry none. Loads in the decks that stand for "
      "a next stage's gates (0.5 fF) and the output's 20 fF are not wire and stay.")
    w("")
    w("| leaf | nets with {cwire} | stack nodes | ports without one (loaded by their driver, or driven "
      "by the logic or a bench) | inner nets without one |")
    w("|---|---|---|---|---|")
    for a in audit:
        w(f"| {a['leaf']} | {a['loaded']} | {a['stack']} | {' '.join(a['ports']) or '-'} | "
          f"{('**' + ' '.join(a['inner']) + '**') if a['inner'] else 'none'} |")
    w("")
    w("Nets between leaves that no leaf loads (block and core levels): "
      + (", ".join(unloaded) if unloaded else "none") + ".")
    w("")

    # runs
    n_ok = sum(1 for r in runs if r["rc"] == 0)
    w("## The runs at 0.30 fF")
    w("")
    w(f"{len(runs)} runs, {n_ok} exited 0, {len(failed)} failed (a run that exits 1 only because "
      "`--corner` has signoff judge a row the specification reads at tt only, at another corner, "
      "is not counted as failed; such rows are read at their own corners below)"
      + (f"; {total_wall / 60:.0f} minutes of wall time at {jobs} runs at once" if total_wall else "")
      + ". CPU minutes a bench (the run's whole process tree), least to most over its corners:")
    w("")
    w("| bench | runs | failed | CPU min, least | CPU min, most |")
    w("|---|---|---|---|---|")
    for bname in dict.fromkeys(r["bench"] for r in runs):
        rs = [r for r in runs if r["bench"] == bname]
        cpu = [r["cpu_s"] / 60 for r in rs if r.get("cpu_s") is not None]
        span = f"{min(cpu):.1f} | {max(cpu):.1f}" if cpu else "- | -"
        if cpu and len(cpu) < len(rs):
            span += f" ({len(rs) - len(cpu)} runs of an earlier process: CPU not recorded)"
        w(f"| {bname} | {len(rs)} | {sum(1 for r in rs if r['failure'])} | {span} |")
    w("")
    if failed:
        w("Runs that failed (a bench that stops loses every figure of that corner, as in the sign-off):")
        w("")
        w("| bench | corners | exit | why |")
        w("|---|---|---|---|")
        groups = {}
        for r in failed:
            key = (r["bench"], r["rc"], re.sub(r"\b(tt|ss_hot|ss_cold|ff_cold|ff_hot)\b|\d+", "#", r["failure"]))
            groups.setdefault(key, []).append(r)
        for (bname, rc, _), rs in groups.items():
            w(f"| {bname} | {', '.join(r['corner'] for r in rs)} | {rc} | "
              f"{rs[0]['failure'][:260].replace('|', '/')} |")
        w("")

    blocks = os.path.join(root, BLOCKS)
    if os.path.exists(blocks):
        lines.extend(block_section(json.load(open(blocks)), read_block_figures(os.path.join(root, NOTES))))
    w("## The record at 0.15 fF")
    w("")
    w("Bench runs of the record that stopped (their figures are lost, as signoff takes none from "
      "them): " + (", ".join(rec_stopped) if rec_stopped else "none") + ". Rows marked * errored at "
      "some corner of the record, so its values.csv omits them; their figures at the other corners "
      "are read from each bench's command.log, as printed.")
    w("")

    # rows
    def row_table(sel, title):
        w(f"## {title}")
        w("")
        w("| row | limit | unit | 0.15 fF worst | corner | margin | 0.30 fF worst | corner | margin | "
          "change | corners measured (0.15 / 0.30) | at 0.30 fF |")
        w("|---|---|---|---|---|---|---|---|---|---|---|---|")
        for r in sel:
            a = worst(base.get(r["name"], {}), r["min"], r["max"], corners)
            b = worst(dbl.get(r["name"], {}), r["min"], r["max"], corners)
            bench = r["bench"]
            want = r["corners"] or (corners if bench not in once else sorted(dbl.get(r["name"], {})) or corners[:1])
            miss_b = [c for c in want if c not in dbl.get(r["name"], {})]
            if bench not in names:
                state = f"**not measured**: bench {bench} is not built yet"
            elif b is None:
                state = "**not measured**"
            elif b[2] < 0:
                state = "**FAILS**"
            else:
                state = "met"
            if b is not None and miss_b:
                state += " (not measured at " + ", ".join(miss_b) + ")"
            ch = fmt(b[2] - a[2]) if (a and b) else "-"
            name = r["name"] + (" (stretch)" if r["stretch"] else "") + (" *" if r["name"] in from_logs else "")
            w(f"| {name} | {limit_text(r['min'], r['max'])} | {r['unit']} | "
              f"{fmt(a[1]) if a else '-'} | {a[0] if a else '-'} | {fmt(a[2]) if a else '-'} | "
              f"{fmt(b[1]) if b else '-'} | {b[0] if b else '-'} | {fmt(b[2]) if b else '-'} | {ch} | "
              f"{len(base.get(r['name'], {}))} / {len(dbl.get(r['name'], {}))} | {state} |")
        w("")

    row_table([r for r in rows if not r["project"]], "Rows of the specification")
    row_table([r for r in rows if r["project"]], "Project rows")

    w("## Goal")
    w("")
    w("| goal | limit | 0.15 fF | 0.30 fF | at 0.30 fF |")
    w("|---|---|---|---|---|")
    for g in goals:
        def worst_from(vals):
            def f(name):
                r = next((r for r in rows if r["name"] == name), None)
                if r is None:
                    raise ReportError(f"goal {g['figure']} names no row {name}")
                x = worst(vals.get(name, {}), r["min"], r["max"], corners)
                return x[1] if x else None
            return f
        ga, gb = goal_value(g, worst_from(base)), goal_value(g, worst_from(dbl))
        st = "not measured" if gb is None else ("met" if margin(gb, g.get("min"), g.get("max")) >= 0
                                                else "**FAILS**")
        w(f"| {g['figure']} ({g['value']}) | {limit_text(g.get('min'), g.get('max'))} | {fmt(ga)} | "
          f"{fmt(gb)} | {st} |")
    w("")

    # rows that fail at 0.30 but not at 0.15, and the largest moves at one corner
    w("## Rows that fail at 0.30 fF")
    w("")
    fails = []
    for r in rows:
        b = worst(dbl.get(r["name"], {}), r["min"], r["max"], corners)
        a = worst(base.get(r["name"], {}), r["min"], r["max"], corners)
        if b and b[2] < 0:
            was = "also fails at 0.15 fF" if (a and a[2] < 0) else (
                "met at 0.15 fF" if a else "not measured at 0.15 fF")
            fails.append(f"- {r['name']}: {fmt(b[1])}{' ' + r['unit'] if r['unit'] else ''} at {b[0]} against "
                         f"{limit_text(r['min'], r['max'])} ({was}).")
    lines.extend(fails or ["None."])
    w("")
    w("## Corners where a row's verdict changes")
    w("")
    flips = verdict_changes(rows, base, dbl, corners)
    for fl in flips:
        r = fl["row"]
        unit = " " + r["unit"] if r["unit"] else ""
        w(f"- {r['name']} at {fl['corner']}: {'met' if fl['met_a'] else 'fails'} at 0.15 fF "
          f"({fmt(fl['a'])}{unit}), {'met' if fl['met_b'] else 'fails'} at 0.30 fF ({fmt(fl['b'])}{unit}), "
          f"against {limit_text(r['min'], r['max'])}.")
    if not flips:
        w("None.")
    w("")
    moves = largest_moves(rows, base, dbl, corners)
    w("## Largest moves (same row, same corner)")
    w("")
    w("Ranked by the change of the figure as a share of the row's margin at 0.15 fF at that corner "
      "(a move that eats the whole margin is 100 %).")
    w("")
    w("| row | corner | 0.15 fF | 0.30 fF | change | share of margin | cause |")
    w("|---|---|---|---|---|---|---|")
    for mv in moves[:10]:
        cause = notes.get((mv["row"], mv["corner"])) or notes.get(mv["row"], "no cause written")
        w(f"| {mv['row']} | {mv['corner']} | {fmt(mv['a'])} | {fmt(mv['b'])} | {fmt(mv['b'] - mv['a'])} | "
          f"{mv['share']:.0f} % | {cause} |")
    w("")
    w("## Printed figures that moved most (same bench, same corner)")
    w("")
    w("Every `name = number` a row bench printed in its command.log at both loads (costs, device "
      "counts, time-point counts and moves under 0.01 in the printed unit left out), ranked by the "
      "change over the larger magnitude; these are the block figures behind the rows' moves.")
    w("")
    w("| bench | corner | figure | 0.15 fF | 0.30 fF | change |")
    w("|---|---|---|---|---|---|")
    for fm in figure_moves(record, out, runs, corners)[:20]:
        w(f"| {fm['bench']} | {fm['corner']} | {fm['name']} | {fmt(fm['a'])} | {fmt(fm['b'])} | "
          f"{fm['rel']:+.1f} % |")
    w("")
    return "\n".join(lines) + "\n", failed


SKIP_FIG = re.compile(r"^(cost_|devices_|points_)|_points$|_seed|_input$|_input_")


def figure_moves(record, out, runs, corners):
    moves = []
    for r in runs:
        if r.get("failure") or r["corner"] not in corners:
            continue
        a_log = os.path.join(record, "spec", r["bench"], r["corner"], "command.log")
        b_logs = [os.path.join(ROOT, r["folder"], "spec", r["bench"], d, "command.log")
                  for d in sorted(os.listdir(os.path.join(ROOT, r["folder"], "spec", r["bench"])))] \
            if os.path.isdir(os.path.join(ROOT, r["folder"], "spec", r["bench"])) else []
        if not os.path.exists(a_log) or bench_failed(a_log) or len(b_logs) != 1:
            continue
        fa, fb = read_figures(a_log), read_figures(b_logs[0])
        for k in fa.keys() & fb.keys():
            if SKIP_FIG.search(k):
                continue
            a, b = fa[k], fb[k]
            den = max(abs(a), abs(b))
            if den == 0 or abs(b - a) < 0.01:  # moves under 0.01 in the printed unit: rounding
                continue
            moves.append({"bench": r["bench"], "corner": r["corner"], "name": k, "a": a, "b": b,
                          "rel": 100.0 * (b - a) / den})
    moves.sort(key=lambda m: -abs(m["rel"]))
    return moves


def paired(rows, base, dbl, corners):
    """(row, corner, figure at 0.15 fF, figure at 0.30 fF) of every row and corner measured at both
    loads."""
    for r in rows:
        for c in corners:
            if c in base.get(r["name"], {}) and c in dbl.get(r["name"], {}):
                yield r, c, base[r["name"]][c], dbl[r["name"]][c]


def verdict_changes(rows, base, dbl, corners):
    """Every row and corner measured at both loads whose figure is inside its limit at one load
    and outside at the other."""
    out = []
    for r, c, a, b in paired(rows, base, dbl, corners):
        met_a, met_b = margin(a, r["min"], r["max"]) >= 0, margin(b, r["min"], r["max"]) >= 0
        if met_a != met_b:
            out.append({"row": r, "corner": c, "a": a, "b": b, "met_a": met_a, "met_b": met_b})
    return out


def largest_moves(rows, base, dbl, corners):
    out = []
    for r, c, a, b in paired(rows, base, dbl, corners):
        if b == a:
            continue
        ma = margin(a, r["min"], r["max"])
        share = 100.0 * abs(b - a) / abs(ma) if ma != 0 else math.inf
        out.append({"row": r["name"], "corner": c, "a": a, "b": b, "share": share})
    out.sort(key=lambda m: -m["share"])
    return out


def read_block_figures(path):
    """{deck: [figure]} from the notes' [blocks] table: the figures the report lists for each deck."""
    if not os.path.exists(path):
        raise ReportError(f"{path} is missing")
    with open(path, "rb") as f:
        doc = tomllib.load(f)
    out = {}
    for deck, names in doc.get("blocks", {}).items():
        if not isinstance(names, list) or not all(isinstance(n, str) for n in names):
            raise ReportError(f"{path}: blocks.{deck} is not a list of figure names")
        out[deck] = names
    return out


def read_notes(path):
    """{row: cause} and {(row, corner): cause} from the notes' [cause] table: a row's key holds one
    sentence for every corner, or a table of them by corner."""
    if not os.path.exists(path):
        return {}
    with open(path, "rb") as f:
        doc = tomllib.load(f)
    out = {}
    for row, v in doc.get("cause", {}).items():
        if isinstance(v, dict):
            for corner, text in v.items():
                if not isinstance(text, str):
                    raise ReportError(f"{path}: cause of {row} at {corner} is not a sentence")
                out[(row, corner)] = text
        elif isinstance(v, str):
            out[row] = v
        else:
            raise ReportError(f"{path}: cause of {row} is not a sentence or a table of them")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("step", choices=["run", "report", "all", "blocks-run", "blocks-record", "blocks-report"],
                    help="run: every bench at every corner with cwire doubled, each in its own "
                         "folder under --out; report: doc/wire_load.md against --record; all: both; "
                         "blocks-run: the block decks at both loads under --out; blocks-record: "
                         "doc/wire_load_blocks.json from those runs (--run-name names them); "
                         "blocks-report: the report's block-deck section alone, from that record")
    ap.add_argument("--out", default=None, help="the runs' folder: build/wireload, or "
                    "build/wireload_blocks for the blocks- steps")
    ap.add_argument("--jobs", type=int, default=10)
    ap.add_argument("--record", default=os.path.join(ROOT, "build", "signoff", "pll"))
    ap.add_argument("--record-name", default=None)
    ap.add_argument("--run-name", default=None)
    ap.add_argument("--resume", action="store_true",
                    help="keep the runs that finished in --out and run the others")
    a = ap.parse_args(argv)
    if a.step.startswith("blocks-"):
        return blocks_main(a, a.out or os.path.join(ROOT, "build", "wireload_blocks"))
    a.out = a.out or os.path.join(ROOT, "build", "wireload")
    if a.step in ("run", "all"):
        run_all(a.out, a.jobs, a.resume)
    path = os.path.join(a.out, "runs.json")
    if not os.path.exists(path):
        sys.exit(f"wireload: {path} is missing: run `wireload.py run` first")
    meta = json.load(open(path))
    runs = meta["runs"]
    if a.step == "run":
        rows = load_config()[2]
        bad = [r for r in runs if run_failure(r, rows)]
        return 1 if bad else 0
    if not a.record_name or not a.run_name:
        sys.exit("wireload: --record-name and --run-name are needed: the report names both runs")
    try:
        text, failed = build_report(a.record, a.record_name, a.run_name, a.out, runs,
                                    read_notes(os.path.join(ROOT, NOTES)),
                                    total_wall=meta.get("wall_s", 0), jobs=meta.get("jobs", 0))
    except ReportError as e:
        sys.exit(f"wireload: {e}")
    with open(os.path.join(ROOT, REPORT), "w") as f:
        f.write(text)
    print(f"wireload: wrote {REPORT}; {len(failed)} of {len(runs)} runs failed")
    for r in failed:
        print(f"wireload: FAILED {r['bench']} {r['corner']} (exit {r['rc']}): {r['failure']}")
    return 1 if failed else 0


def blocks_main(a, out):
    try:
        if a.step == "blocks-run":
            run_blocks(out, a.jobs)
            return 0
        if a.step == "blocks-record":
            if not a.run_name:
                sys.exit("wireload: --run-name is needed: the record names its runs")
            runs = record_blocks(out, a.run_name)
            failed = [r for r in runs if r["failure"]]
            print(f"wireload: wrote {BLOCKS}; {len(failed)} of {len(runs)} runs failed")
            for r in failed:
                print(f"wireload: FAILED {r['bench']} {r['corner']} {r['load']}: {r['failure']}")
            return 1 if failed else 0
        path = os.path.join(ROOT, BLOCKS)
        if not os.path.exists(path):
            sys.exit(f"wireload: {path} is missing: run `wireload.py blocks-record` first")
        report = os.path.join(ROOT, REPORT)
        section = block_section(json.load(open(path)), read_block_figures(os.path.join(ROOT, NOTES)))
        text = replace_section(open(report).read(), section)
    except ReportError as e:
        sys.exit(f"wireload: {e}")
    with open(report, "w") as f:
        f.write(text)
    print(f"wireload: wrote the block-deck section of {REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
