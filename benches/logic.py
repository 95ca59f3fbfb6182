#!/usr/bin/env python3
"""Bench `logic`: the control logic (rtl/*.sv) under cocotb on Verilator, against a Python stand-in
for the analog at one reference cycle a step, with fixed seeds (architecture, Sign-off and benches).

  python3 benches/logic.py                 the cocotb cases (benches/logic_tb/test_pll_ctrl.py);
                                           prints `logic_test_NAME = 0|1` for each case (0 passed,
                                           1 failed, so they add up to `failures = K`),
                                           `tests_run = T`, the cost, and the count of
                                           `verilator --lint-only -Wall` warnings on rtl/*.sv
                                           (logic_lint_warnings, printed only)
  python3 benches/logic.py lock PARAMS.json [--trace FILE]
                                           the lock time from reset for N = 20, 22, ..., 30
                                           (benches/logic_tb/lock_run.py), for bench model: prints
                                           `lock_us_nNN = x` for each N and `lock_us = worst`

A failing case is a figure, not a crash: the bench exits 0 when the cases ran, and non-zero when
the build or the runner fails, when a case's result is missing, or when a lock run timed out
(lock mode). No analog corner bears on the logic (a command bench with no corners); signoff's
netlist and header are only named in the log. It builds into $SIGNOFF_DIR/logic_build under
signoff, else build/logic. Cost: every run prints its CPU seconds (this process and its children,
the Verilator build included) as cost_logic_cpu_s or cost_lock_cpu_s.
"""
import argparse
import glob
import json
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TB = os.path.join(ROOT, "benches", "logic_tb")
TOP = "logic_tb_top"


def cpu_s():
    me = resource.getrusage(resource.RUSAGE_SELF)
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + ch.ru_utime + ch.ru_stime


def fail(msg):
    print(f"logic bench error: {msg}", file=sys.stderr)
    sys.exit(1)


def work_dir():
    run = os.environ.get("SIGNOFF_DIR")
    d = os.path.join(run, "logic_build") if run else os.path.join(ROOT, "build", "logic")
    os.makedirs(d, exist_ok=True)
    return d


def runner_for(bdir):
    import cocotb_tools.runner as cr
    cr.MAX_PARALLEL_BUILD_JOBS = 1          # one core: the machine's cores are shared
    r = cr.get_runner("verilator")
    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not rtl:
        fail("no rtl/*.sv")
    try:
        r.build(sources=rtl + [os.path.join(TB, "logic_tb_top.sv")], hdl_toplevel=TOP,
                build_dir=bdir, build_args=["--timing", "-Wno-ZERODLY"], timescale=("1ps", "1fs"),
                log_file=os.path.join(bdir, "build.log"))
    except Exception as e:             # a failed build is a failed bench
        fail(f"Verilator build failed ({e}); see {bdir}/build.log")
    return r


def run_cocotb(r, bdir, module, env, name):
    xml = os.path.join(bdir, f"{name}.xml")
    if os.path.exists(xml):
        os.remove(xml)
    if TB not in sys.path:
        sys.path.insert(0, TB)          # the runner hands its own sys.path to the simulator
    extra = {"COCOTB_RANDOM_SEED": "1"}
    extra.update(env)
    try:
        r.test(test_module=module, hdl_toplevel=TOP, build_dir=bdir, test_dir=bdir, results_xml=xml,
               extra_env=extra, seed=1, log_file=os.path.join(bdir, f"{name}.log"))
    except Exception as e:
        fail(f"cocotb run failed ({e}); see {bdir}/{name}.log")
    if not os.path.exists(xml):
        fail(f"cocotb wrote no results ({xml}); see {bdir}/{name}.log")
    cases = {}
    for tc in ET.parse(xml).getroot().iter("testcase"):
        bad = tc.find("failure") is not None or tc.find("error") is not None
        cases[tc.get("name")] = 1 if bad else 0          # 1: the case failed
    return cases


def log_signoff_inputs():
    # signoff gives every command bench its netlist and header; the logic reads neither (no analog)
    net = os.environ.get("SIGNOFF_NETLIST")
    head = os.environ.get("SIGNOFF_HEADER")
    print(f"# signoff netlist {net or '(none: run by hand)'}, header {head or '(none)'}: not used "
          "by the logic bench (no analog in the RTL)")


def lint():
    """verilator --lint-only -Wall on rtl/*.sv: the count of its warnings and errors (printed only)."""
    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    try:
        r = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "pll_ctrl", *rtl],
                           capture_output=True, text=True, cwd=ROOT)
    except OSError as e:
        fail(f"verilator not found ({e})")
    found = re.findall(r"^%(Warning|Error)(?!: Exiting due to)", r.stdout + r.stderr, re.M)
    if r.returncode != 0 and not found:
        fail(f"verilator lint failed: {r.stderr.strip()[:300]}")
    return len(found)


CASES = ("reset_sequence", "registers_refused_n", "trim_nearest_sweep", "band_search_every_start",
         "band_toggle_r5", "watchdog_dead_ck8", "n_change_locked", "n_change_before_lock",
         "sticky_loss_of_lock", "drift_flag")


def bench_tests():
    log_signoff_inputs()
    print(f"logic_lint_warnings = {lint()}")
    bdir = work_dir()
    r = runner_for(bdir)
    cases = run_cocotb(r, bdir, "test_pll_ctrl", {}, "tests")
    missing = [c for c in CASES if c not in cases]
    if missing:
        fail(f"cases with no result: {', '.join(missing)} (see {bdir}/tests.log)")
    for name in CASES:
        print(f"logic_test_{name} = {cases[name]}")
    print(f"tests_run = {len(CASES)}")
    print(f"failures = {sum(cases[c] for c in CASES)}")
    print(f"cost_logic_cpu_s = {cpu_s():.1f}")


def bench_lock(params_path, trace):
    log_signoff_inputs()
    sys.path.insert(0, TB)
    import standin
    with open(params_path) as fh:
        try:
            standin.check_params(json.load(fh))
        except ValueError as e:
            fail(f"{params_path}: {e}")
    bdir = work_dir()
    r = runner_for(bdir)
    result = os.path.join(bdir, "lock_result.json")
    if os.path.exists(result):
        os.remove(result)
    env = {"LOGIC_PARAMS": os.path.abspath(params_path), "LOGIC_RESULT": result}
    if trace:
        env["LOGIC_TRACE"] = os.path.abspath(trace)
    cases = run_cocotb(r, bdir, "lock_run", env, "lock")
    if cases.get("lock_time") != 0 or not os.path.exists(result):
        fail(f"the lock runner failed; see {bdir}/lock.log")
    with open(result) as fh:
        out = json.load(fh)
    print(f"lock_vref_cycles_input = {out['vref_cycles']}")
    worst = 0.0
    for n in range(20, 31, 2):
        us = out["lock_us"][str(n)]
        worst = max(worst, us)
        print(f"lock_us_n{n} = {us:.4g}")
    print(f"lock_us = {worst:.4g}")
    print(f"cost_lock_cpu_s = {cpu_s():.1f}")
    if out["timeouts"]:
        fail(f"no lock within the runner's window at N = {out['timeouts']}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("mode", nargs="?", default="tests", choices=("tests", "lock"))
    ap.add_argument("params", nargs="?")
    ap.add_argument("--trace")
    a = ap.parse_args()
    if a.mode == "lock":
        if not a.params:
            fail("lock mode needs PARAMS.json")
        bench_lock(a.params, a.trace)
    else:
        bench_tests()


if __name__ == "__main__":
    main()
