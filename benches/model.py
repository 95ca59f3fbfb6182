#!/usr/bin/env python3
"""Bench `model`: block decks at the corner, then the sampled model's figures."""
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import blocks as bk
import fllruns as fl
import noise
import ringdiv as rd
import spicerun as sr

sys.path.insert(0, os.path.join(sr.ROOT, "model"))
import pllmodel as pm  # noqa: E402

FREF = sr.FREF


def _lock(params):
    """The logic's own sequence (Verilated RTL against a stand-in analog driven by `params`),
    benches/logic.py lock; its lock_us re-printed. The trace stays in the run folder."""
    path = os.path.join(sr.RUN, "lock_params.json")
    with open(path, "w") as fh:
        json.dump(params, fh, indent=1)
    trace = os.path.join(sr.RUN, "lock_trace.txt")
    runner = os.path.join(sr.ROOT, "benches", "logic.py")
    if not os.path.exists(runner):
        raise sr.BenchError("benches/logic.py (the lock runner) is not in this tree: lock_us not measured")
    proc = subprocess.run([sys.executable, runner, "lock", path, "--trace", trace], cwd=sr.ROOT,
                          capture_output=True, text=True)
    with open(os.path.join(sr.RUN, "lock_runner.log"), "w") as fh:
        fh.write(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise sr.BenchError(f"logic.py lock failed (exit {proc.returncode}): {proc.stderr.strip()[-300:]}")
    try:
        figs = sr.pllmeas.parse_figures(proc.stdout)
    except ValueError as exc:
        raise sr.BenchError(f"logic.py lock: {exc}") from None
    if "lock_us" not in figs:
        raise sr.BenchError("logic.py lock printed no lock_us")
    for n in range(20, 31, 2):
        if f"lock_us_n{n}" in figs:
            sr.fig(f"lock_us_n{n}", figs[f"lock_us_n{n}"], ".4g")
    sr.fig("lock_us", figs["lock_us"], ".4g")


def _noise(loop, ctx):
    """The noise decks, then the closed loop's phase noise by source, each
    source's jitter share and the total (an estimate)."""
    res = noise.measure(sr, ctx)
    try:
        f_in = np.asarray(res["f_hz"], dtype=float)
        if f_in.ndim != 1 or f_in[0] > 1e4 * (1 + 1e-9) or f_in[-1] < FREF / 2:
            raise ValueError("noise.measure's grid does not cover 10 kHz..fref/2")
        # the model's grid, 10 kHz..fref/2, the PSDs interpolated log-log onto it
        f = np.logspace(4, math.log10(FREF / 2), 400)

        def onto(name, x):
            x = np.asarray(x, dtype=float)
            if x.shape != f_in.shape or not np.all(np.isfinite(x)) or np.any(x < 0):
                raise ValueError(f"noise.measure: {name} is not a non-negative array on its grid")
            return np.exp(np.interp(np.log(f), np.log(f_in), np.log(np.maximum(x, 1e-300))))

        osc = {k: onto(k, v) for k, v in res["osc"].items()}
        pump_i, r_v = onto("pump_i", res["pump_i"]), onto("r_v", res["r_v"])
    except (KeyError, TypeError, ValueError) as exc:
        raise sr.BenchError(f"jitter: {exc}") from None
    try:
        sphi = pm.output_phase_noise(loop, f, osc, pump_i, r_v)
        shares = {k: pm.jitter_rms_s(f, v, ctx["f_osc_hz"]) for k, v in sphi.items()}
    except ValueError as exc:
        raise sr.BenchError(f"jitter: {exc}") from None
    print("jitter_is_estimate = 1")
    for k, v in shares.items():
        sr.fig(f"jitter_{k}_ps", v * 1e12, ".4f")
        for e in range(4, 9):
            sr.fig(f"pn_{k}_dbc_hz_1e{e}", float(np.interp(e, np.log10(f), pm.dbc_hz(sphi[k]))), ".2f")
    total = math.sqrt(sum(v ** 2 for v in shares.values()))
    sr.fig("jitter_ps", total * 1e12, ".4f")


def bench_model():
    """The block decks beside the ring, dividers, search and Kosc pair, then the FLL's step (whose
    twin is the Kosc pair's fll_lo) and the model's figures; lock beside jitter last."""
    with ThreadPoolExecutor(max_workers=3) as pool:
        blocks = {n: pool.submit(run) for n, run in (("icp", bk.icp_per_m), ("lf", bk.filter_fit),
                                                     ("pfd", bk.pfd_delay), ("ripple", bk.vctrl_ripple),
                                                     ("vref", bk.vref_settle), ("bands", bk.band_edges))}
        return _model(pool, blocks)


def _model(pool, blocks):
    centre = rd.ring_measure()
    delays = rd.divider_delays()
    band, (v, f), table, code, res = fl.trim_and_band(centre, delays)
    sr.fig("band_n24_input", band, "d")
    sr.fig("trim_code_input", code, "d")
    # the end states unread here: the same pair as benches loop and settle run, so one run serves
    k = fl.kosc_runs(table, code, delays, {})
    (f_lo, vt_lo, _), (f_hi, vt_hi, _) = k["lo"], k["hi"]
    kosc = (f_hi - f_lo) / (2 * fl.DV_KOSC)
    sr.fig("kosc_ghz_per_v", kosc / 1e9, ".4f")
    if not kosc > 0:
        raise sr.BenchError(f"Kosc {kosc / 1e9:.3f} GHz/V: f falls with VCTRL (architecture, Polarity)")
    fll_bw, _, rec = bk.fll_step_measure(table, code, delays)
    icp_m, icp = blocks["icp"].result()
    r, c1, c2 = blocks["lf"].result()
    tpd, rst = blocks["pfd"].result()
    vr, _ = blocks["ripple"].result()
    ts_vref = blocks["vref"].result()
    bands = blocks["bands"].result()

    # the sampled loop at N = 20 and 30 (Icp measured at M = 10 and 15)
    bws = {}
    for n, m in ((20, 10), (30, 15)):
        loop = pm.Loop(icp[m], r, c1, c2, kosc, n, fll_bw, tpd)
        bw, pk = pm.bandwidth_peaking(loop)
        bws[n] = bw
        sr.fig(f"fc_n{n}_mhz", pm.crossover(loop) / 1e6, ".4f")
        sr.fig(f"bw_n{n}_mhz", bw / 1e6, ".4f")
        sr.fig(f"peak_n{n}_db", pk, ".4f")
    sr.fig("fll_bw_mhz", fll_bw / 1e6, ".4g")
    sr.fig("fll_pll_ratio", fll_bw / max(bws.values()), ".4g")
    sr.fig("ref_spur_dbc", pm.ref_spur_dbc(kosc, vr), ".3f")

    # lock from reset, the logic's sequence against the stand-in analog on these figures
    # f(VMID) at the searched code: the mean of the Kosc pair (read 20-30 ns after the release;
    # the search's 12 ns windows read it before the FLL and VMID have settled), moved to code 0
    f_vmid = 0.5 * (f_lo + f_hi)
    sr.fig("f_vmid_code_input_ghz", f_vmid / 1e9, ".5f")
    vl, vwc, vh = sr.VL, sr.VWC, sr.VH
    params = {"fref_hz": FREF, "vdd_v": sr.VDD, "vmid_v": sr.VMID, "vref_settle_s": ts_vref,
              "kosc_hz_per_v": kosc, "fll_bw_hz": fll_bw,
              "f_vmid_code0_m12_hz": f_vmid * 2 ** (code / fl.TRIM_STEP_OCT),
              "trim_octave_codes": fl.TRIM_STEP_OCT, "bands": bands, "vl_v": vl, "vh_v": vh,
              "vll_v": 0.25 * sr.S, "vhh_v": 0.55 * sr.S, "icp_per_m_a": icp_m, "r_ohm": r,
              "c1_f": c1, "c2_f": c2, "pfd_delay_s": tpd}
    lock = pool.submit(_lock, params)

    # jitter, at N = 24 (the searched code), Icp at M = 12
    cf, ci = bk.cf_cint(code)
    vt_lock = 0.5 * (vt_lo + vt_hi)
    try:
        kring = sr.ringfit.kring(v, f, vt_lock) * 1e9
    except ValueError as exc:
        raise sr.BenchError(f"Kring at {vt_lock:.3f} V: {exc}") from None
    ctx = {"code": code, "band": band, "m": 12, "vctrl_v": sr.VMID, "vtune_v": vt_lock,
           "f_osc_hz": 0.5 * (f_lo + f_hi), "kosc_hz_per_v": kosc, "kring_hz_per_v": kring,
           "fll_bw_hz": fll_bw, "cf_f": cf, "vpk_v": rec["vref"] - rec["vmid"],
           "io_a": (0.5 * (f_lo + f_hi)) * 4 * cf * (rec["vref"] - rec["vmid"]) / 8 / 12}
    failures = []
    try:
        _noise(pm.Loop(icp[12], r, c1, c2, kosc, 24, fll_bw, tpd), ctx)
    except sr.BenchError as exc:
        failures.append(str(exc))
    try:
        lock.result()
    except sr.BenchError as exc:
        failures.insert(0, str(exc))
    sr.cost_total("model")
    if failures:
        raise sr.BenchError("; ".join(failures))


if __name__ == "__main__":
    sr.main("model", bench_model)
