#!/usr/bin/env python3
"""Bench `settle`: N = 24 from the preset codes with a 100 ps phase error over 250 reference
cycles, the ring and dividers behavioural (fitted at the corner), the rest on transistors."""
import numpy as np

import fllruns as fl
import ringdiv as rd
import spicerun as sr
from spicerun import (BenchError, F24, PFD_OPTIONS, STEP_SCALE, SUPPLY, TPINS, TREF, VDD, deck_head, fig, m_sources,
                      pfd_nodesets, pllmeas, start_from_op, trim_sources)

# half step over the first 25 reference cycles (tt): phase errors within 1.4 ps as they run from
# -131 to +522 ps (27082 against 45439 points)
TMAX_SETTLE = 5e-12

SETTLE_CYCLES = 250
SETTLE_ERR0 = 100e-12
# SUM's servo at the operating point only: 1 mV for each 10 nA that the VTUNE hold carries. The hold
# keeps the OTA's offset over this (24 nA at tt, 2.4 uA at 1 kOhm); at 300 kOhm and more the
# operating point fails at tt ("trouble with node xcore.xpfd.u_in")
R_SUM_SERVO = 1e5


# the FLL's run at the lock VCTRL whose end state starts the settling deck's oscillator block
LOCK_RUN = 60e-9
LOCK_READ = 10e-9
# nodes of that run that the ring's behavioural sources drive (FLL deck names), left to them
DRIVEN = {"osc", "fb", "ck8", "xosc.q2", "xosc.ck4", "xosc.ck4b", "xosc.ck8b"}


def settle_ref(t_ref1):
    """REF high at the operating point (the PFD's reset state, as FB is high there), low from
    0.3 ns, then rising at t_ref1 and every reference period; the PWL's corners are breakpoints."""
    pts = ["0 {vdd}", "0.3n {vdd}", "0.32n 0"]
    for k in range(SETTLE_CYCLES + 1):
        tk = t_ref1 + k * TREF
        pts += [f"{tk - 10e-12:.6e} 0", f"{tk + 10e-12:.6e} {{vdd}}", f"{tk + TREF / 2 - 10e-12:.6e} {{vdd}}",
                f"{tk + TREF / 2 + 10e-12:.6e} 0"]
    return f"Vref ref 0 pwl({' '.join(pts)})\n"


def block_state(state):
    """The FLL run's node voltages under their names inside pll_core_beh: the oscillator block's
    own nodes, VMID, VTUNE, VREF and the window comparator's outputs."""
    out = {}
    for n, v in state.items():
        if n in DRIVEN or (".xbeh." in n and not n.endswith((".phi", ".fqs"))):
            continue
        if n.startswith("xosc.") or n == "vmid":
            out["xcore." + n] = v
        elif n in ("vtune", "vref", "whi", "wlo", "wout"):
            out[n] = v
    return out


def start_phase(phi_end, delay_cycles):
    """The behavioural ring's start phase: the lock run's end phase less a multiple of 8 OSC
    cycles (CK4 and CK8 keep their phase), chosen so that FB is high (the counter's phase 0..12
    of 24) and nearest the middle of its high half. Returns (phase, FB's phase at the start)."""
    cands = [phi_end - 8 * k for k in range(3)]
    phi = min(cands, key=lambda p: abs((p - delay_cycles) % 24 - 6))
    return phi, (phi - delay_cycles) % 24


def bench_settle():
    centre = rd.ring_measure()
    delays = rd.divider_delays()
    band, (v, f), table, code, res = fl.trim_and_band(centre, delays)
    fig("band_n24_input", band, "d")
    fig("trim_code_input", code, "d")
    fig("fll_trim_err_pct", (res[code][0] / (F24 * 1e9) - 1) * 100, ".3f")
    pair = fl.kosc_runs(table, code, delays)
    vctrl, _ = fl.lock_values(pair)
    vmid = pair["lo"][2]
    kosc = (pair["hi"][0] - pair["lo"][0]) / (2 * fl.DV_KOSC)
    fig("vctrl_lock_fll_v", vctrl, ".5f")

    # the block at that VCTRL, read late (VMID recovers from the converter's start over tens of
    # ns, so the pair's 20-30 ns reading runs slow); VCTRL moved by Kosc for the rest
    t, s, state = fl.fll_deck("fll_lock", table, [(0, code)], vctrl - vmid, fl.T_REL, LOCK_RUN, delays,
                              fl.FLL_SAVE, state_at=LOCK_RUN - 2e-12)
    try:
        f_end = pllmeas.phase_frequency(t, s["v(xosc.xbeh.phi)"], LOCK_RUN - LOCK_READ, LOCK_RUN)
    except ValueError as exc:
        raise BenchError(f"fll_lock: {exc}") from None
    fig("fll_lock_f_ghz", f_end / 1e9, ".5f")
    vctrl += (F24 * 1e9 - f_end) / kosc
    fig("vctrl_start_input_v", vctrl, ".5f")
    fig("vtune_start_input_v", state["vtune"], ".5f")

    # FB's first rising edge from the start phase; REF's first edge follows it by SETTLE_ERR0
    f24 = F24 * 1e9
    phi0, r = start_phase(state["xosc.xbeh.phi"], (delays["d2"] + delays["cnt"]) * f_end)
    t_ref1 = (24 - r) / f24 + SETTLE_ERR0
    t_stop = t_ref1 + (SETTLE_CYCLES - 1) * TREF + 1e-9
    circuit = SUPPLY + m_sources(12) + trim_sources([(0, code)]) + (
        "Ven en 0 {vdd}\nVfast fast 0 0\nVfrst frst 0 0\nVpre preset 0 0\n" + settle_ref(t_ref1) +
        f"Xcore ref m3 m2 m1 m0 {TPINS} frst en fast preset osc fb vctrl vtune whi wlo wout vref vdd 0"
        f" pll_core_beh nhalf=12 tdiv2={delays['d2']:.4e} tcnt={delays['cnt']:.4e} phi0={phi0:.6f} osc=0\n"
        + PFD_OPTIONS)
    # The operating point gives the PFD, pump and filter (VCTRL held), then the oscillator block
    # starts from the lock run's end: a converter started from its operating point pulled VMID
    # about 45 mV down and swung VTUNE 0.41 -> 0.32 -> 0.69 V within 1 ns. SUM is servoed until
    # the VTUNE hold carries no current, which keeps the operating point off the OTA's rails.
    op_only = (f"Vhold_vctrl vctrl 0 {vctrl:.6f}\nVhold_vtune vtune 0 {state['vtune']:.6f}\n"
               f"Bsum xcore.xosc.sum 0 V = v(xcore.vmid) + {R_SUM_SERVO:g}*i(vhold_vtune)\n"
               + pfd_nodesets("xcore."))
    start = block_state(state)
    start["xcore.xosc.xbeh.phi"] = phi0
    t, s = start_from_op("settle", deck_head("settling from preset codes and voltages, behavioural ring",
                                             table),
                         circuit, op_only, "", start, t_stop, TMAX_SETTLE * STEP_SCALE,
                         ["v(ref)", "v(fb)", "v(vctrl)", "v(vtune)"])
    try:
        ref_e = pllmeas.rising_edges(t, s["v(ref)"], VDD / 2)
        fb_e = pllmeas.rising_edges(t, s["v(fb)"], VDD / 2)
        if len(ref_e) != SETTLE_CYCLES:
            raise ValueError(f"{len(ref_e)} REF edges, {SETTLE_CYCLES} placed")
        err = pllmeas.paired_phase_errors(ref_e, fb_e)
        e_last = pllmeas.settle_err_ps(err, last=20)
    except ValueError as exc:
        raise BenchError(f"settle: {exc}") from None
    fig("settle_err_first_ps", err[0] * 1e12, ".3f")
    fig("settle_err_peak_ps", np.max(np.abs(err)) * 1e12, ".3f")
    for k in range(0, SETTLE_CYCLES, 10):
        print(f"settle_err_{k:03d}_ps = {err[k] * 1e12:.3f}")
    fig("settle_err_ps", e_last, ".3f")
    fig("settle_vctrl_end_v", float(s["v(vctrl)"][-1]), ".5f")
    sr.cost_total("settle")


if __name__ == "__main__":
    sr.main("settle", bench_settle)
