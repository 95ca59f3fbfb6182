#!/usr/bin/env python3
"""Bench `settle`: N = 24 from the preset codes with a 100 ps phase error over 250 reference
cycles, the ring and dividers behavioural (fitted at the corner), the rest on transistors."""
import numpy as np

import fllruns as fl
import ringdiv as rd
import spicerun as sr
from spicerun import (BenchError, F24, STEP_SCALE, SUPPLY, TPINS, TREF, VDD, deck_head, fig, m_sources,
                      pfd_nodesets, pllmeas, start_from_op, trim_sources)

# The PFD's latches end this deck in "Timestep too small" at larger steps (from a consistent start,
# ss_hot and tt: 8 and 10 ps at the first reset; 4 ps at REF's first fall; 8 ps with 2 ps
# breakpoints over +-60 ps or +-150 ps of REF's edges; trtol = 1 or itl4 = 100 did not help)
TMAX_SETTLE = 2.5e-12


SETTLE_CYCLES = 250
SETTLE_ERR0 = 100e-12


def bench_settle():
    centre = rd.ring_measure()
    delays = rd.divider_delays()
    band, (v, f), table, code, res = fl.trim_and_band(centre, delays)
    fig("band_n24_input", band, "d")
    fig("trim_code_input", code, "d")
    f_c, vt_c, _, _ = res[code]
    fig("fll_trim_err_pct", (f_c / (F24 * 1e9) - 1) * 100, ".3f")
    fig("vtune_start_input_v", vt_c, ".5f")
    # The behavioural counter's first rising FB edge: its phase (OSC cycles, delayed by the
    # dividers) starts at -17 and reaches 0 at 17/f; REF's first edge 100 ps after it.
    fg = f_c / 1e9
    phi0 = -17 + (delays["d2"] + delays["cnt"]) * f_c
    t_fb1 = 17 / f_c
    t_ref1 = t_fb1 + SETTLE_ERR0
    t_stop = t_ref1 + (SETTLE_CYCLES - 1) * TREF + 1e-9
    # REF: high at the operating point, as FB is there (the behavioural counter's phase -17 of 24),
    # so the PFD sits in its reset state with UP and DN low, as in its own operating point that
    # seeds it. With REF low and FB high the PFD's operating point failed at tt ("trouble with node
    # xpfd.u_in") and at ss_hot held DN high and UP half way, pulling VCTRL and VMID to 0.11 V
    # through the preset switch, after which FB slipped cycles. REF falls at 0.3 ns, after the
    # preset's release, and then rises at t_ref1 and every reference period: a PWL whose corners
    # are breakpoints, so the steps are fine at REF's edges.
    pts = ["0 {vdd}", "0.3n {vdd}", "0.32n 0"]
    for k in range(SETTLE_CYCLES + 1):
        tk = t_ref1 + k * TREF
        pts += [f"{tk - 10e-12:.6e} 0", f"{tk + 10e-12:.6e} {{vdd}}", f"{tk + TREF / 2 - 10e-12:.6e} {{vdd}}",
                f"{tk + TREF / 2 + 10e-12:.6e} 0"]
    circuit = SUPPLY + m_sources(12) + trim_sources([(0, code)]) + (
        "Ven en 0 {vdd}\nVfast fast 0 0\n"
        f"Vref ref 0 pwl({' '.join(pts)})\n"
        f"Xcore ref m3 m2 m1 m0 {TPINS} frst en fast preset osc fb vctrl vtune whi wlo wout vref vdd 0"
        f" pll_core_beh nhalf=12 tdiv2={delays['d2']:.4e} tcnt={delays['cnt']:.4e} phi0={phi0:.6f} osc=0\n")
    # operating point: VCTRL preset to VMID, VTUNE held at the search's settled value, FRST held
    # (SUM at VMID), REF and FB high, the PFD seeded with UP and DN low (from its own operating
    # point with REF and FB high: a PFD left with UP high there pushes the pump's current through
    # the preset switch into VMID, 65 mV at tt); the transient releases the preset at 0.1 ns. No
    # converter current on VREF at the operating point: with it the operating point does not
    # converge (as in pll_core). The ring and dividers are behavioural with OSC held at VSS (osc=0):
    # no 6 GHz square to evaluate; CK4, CK4B, CK8, CK8B and FB come from the integrated phase.
    op_only = (f"Vfrst frst 0 {{vdd}}\nVpre preset 0 {{vdd}}\nVhold_vtune vtune 0 {vt_c:.6f}\n"
               + pfd_nodesets("xcore."))
    tran_only = "Vfrst frst 0 0\nVpre preset 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0)\n"
    t, s = start_from_op("settle", deck_head("settling from preset codes, behavioural ring", table),
                         circuit, op_only, tran_only, {}, t_stop, TMAX_SETTLE * STEP_SCALE,
                         ["v(ref)", "v(fb)", "v(vctrl)", "v(vtune)"])
    try:
        ref_e = pllmeas.rising_edges(t, s["v(ref)"], VDD / 2)
        fb_e = pllmeas.rising_edges(t, s["v(fb)"], VDD / 2)
        if len(ref_e) != SETTLE_CYCLES:
            raise ValueError(f"{len(ref_e)} REF edges, {SETTLE_CYCLES} placed")
        err = pllmeas.phase_errors(ref_e, fb_e)
        if len(err) != SETTLE_CYCLES:
            raise ValueError(f"{len(err)} phase errors, {SETTLE_CYCLES} needed")
        e_last = pllmeas.settle_err_ps(err, last=20)
    except ValueError as exc:
        raise BenchError(f"settle: {exc}") from None
    fig("settle_err_first_ps", err[0] * 1e12, ".3f")
    fig("settle_err_peak_ps", np.max(np.abs(err)) * 1e12, ".3f")
    for k in range(0, SETTLE_CYCLES, 10):
        print(f"settle_err_{k:03d}_ps = {err[k] * 1e12:.3f}")
    fig("settle_err_ps", e_last, ".3f")
    fig("settle_vctrl_end_v", float(s["v(vctrl)"][-1]), ".5f")


if __name__ == "__main__":
    sr.main("settle", bench_settle)
