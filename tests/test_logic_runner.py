"""The lock-time runner of bench logic (`python3 benches/logic.py lock PARAMS.json`), on the typical
PARAMS: the figures it prints, the trace it writes, and garbled PARAMS refused. It builds the logic
with Verilator (into build/logic), so Verilator must be on the machine."""

import copy
import csv
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "benches" / "logic_tb" / "params_typical.json"

# The sequence's own floor at 250 MHz: FAST 50 cycles (0.2 us), six trim counts of 16 + 128
# cycles (3.456 us) and two lock counts of 128 cycles (1.024 us)
FLOOR_US = 0.2 + 6 * 144 * 4e-3 + 2 * 128 * 4e-3


def run(params_path, *extra):
    return subprocess.run([sys.executable, "benches/logic.py", "lock", str(params_path), *extra],
                          cwd=ROOT, capture_output=True, text=True)


def figures(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = ([-\d.eE+]+)$", text, re.M)}


def test_lock_runner_typical(tmp_path):
    trace = tmp_path / "trace.csv"
    r = run(TYPICAL, "--trace", str(trace))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    per_n = [f[f"lock_us_n{n}"] for n in range(20, 31, 2)]
    assert f["lock_us"] == max(per_n)
    assert all(FLOOR_US <= x <= 12 for x in per_n), per_n
    with open(trace) as fh:
        rows = list(csv.DictReader(fh))
    assert list(rows[0]) == ["n", "time_us", "band", "trim", "f_ghz", "phase_err_ps", "state"]
    assert {int(r["n"]) for r in rows} == set(range(20, 31, 2))
    last = [r for r in rows if r["n"] == "30"][-1]
    assert last["state"] == "LOCK"
    assert abs(float(last["f_ghz"]) - 7.5) < 0.01
    assert abs(float(last["time_us"]) - f["lock_us_n30"]) < 0.01


def test_lock_runner_refuses_garbled_params(tmp_path):
    p = json.loads(TYPICAL.read_text())
    bad = copy.deepcopy(p)
    del bad["c1_f"]
    path = tmp_path / "missing.json"
    path.write_text(json.dumps(bad))
    r = run(path)
    assert r.returncode != 0 and "c1_f" in r.stderr
    bad = copy.deepcopy(p)
    bad["kosc_hz_per_v"] = -bad["kosc_hz_per_v"]           # a swapped sign
    path = tmp_path / "sign.json"
    path.write_text(json.dumps(bad))
    r = run(path)
    assert r.returncode != 0 and "kosc_hz_per_v" in r.stderr
    path = tmp_path / "text.json"
    path.write_text("fref_hz = 250e6\n")
    r = run(path)
    assert r.returncode != 0
