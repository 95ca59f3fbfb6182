"""cocotb runner of the lock time (bench model; second review case 1): the Verilated
logic against the stand-in driven by PARAMS, from reset to the logic's lock flag, for N = 20, 22,
..., 30, one reference cycle a step.

The environment gives LOGIC_PARAMS (the PARAMS JSON), LOGIC_RESULT (where this writes its figures
as JSON) and, optionally, LOGIC_TRACE (a CSV of every cycle after reset's release: n, time_us,
band, trim, f_ghz, phase_err_ps, state). After reset's release the runner writes VREFCYC with the
bias's measured settling in reference cycles (ceil(vref_settle_s*fref), at least the register's
reset value of 50) and N, both while the sequencer is still in BIAS; then it waits for lock.
"""
import csv
import json
import math
import os

import cocotb

from harness import A_NDIV, A_VREF, STATES, Harness

MAX_US = 40.0          # a run that has not locked by then stops and counts as a time-out


@cocotb.test()
async def lock_time(dut):
    with open(os.environ["LOGIC_PARAMS"]) as fh:
        params = json.load(fh)
    h = Harness(dut, params, seed=7)
    await h.start()
    vref_cycles = max(50, math.ceil(params["vref_settle_s"] * params["fref_hz"] - 1e-9))
    max_cycles = int(MAX_US * 1e-6 * params["fref_hz"])
    out = {"vref_cycles": vref_cycles, "lock_us": {}, "timeouts": []}
    rows = []
    for n in range(20, 31, 2):
        await h.reset()
        h.trace = []
        assert await h.write(A_VREF, vref_cycles) == 0
        assert await h.write(A_NDIV, n) == 0
        k = await h.wait_for(lambda r: r["lock"] == 1, max_cycles)
        us = h.us_since_release(h.last)
        if k is None:
            out["timeouts"].append(n)
        out["lock_us"][n] = us
        for r in h.trace:
            rows.append((n, round(h.us_since_release(r), 4), r["band"], r["code"], r["f"] / 1e9,
                         r["theta"] * 1e12, STATES[r["state"]]))
        h.trace = None
    out["bad_therm"] = h.bad_therm
    with open(os.environ["LOGIC_RESULT"], "w") as fh:
        json.dump(out, fh)
    path = os.environ.get("LOGIC_TRACE")
    if path:
        with open(path, "w", newline="") as fh:
            w = csv.writer(fh)
            w.writerow(("n", "time_us", "band", "trim", "f_ghz", "phase_err_ps", "state"))
            for row in rows:
                w.writerow((row[0], row[1], row[2], row[3], f"{row[4]:.6f}", f"{row[5]:.2f}", row[6]))
