#!/usr/bin/env python3
"""Bench `loop`: the PLL closed, at one corner (architecture, Sign-off and benches).

A command bench of signoff: it writes plain ngspice decks from $SIGNOFF_HEADER and $SIGNOFF_NETLIST
into $SIGNOFF_DIR, runs them one after another on one thread, and prints its figures as
`name = number`. It shares no result with any other bench: every block figure it needs it measures
here, at this corner.

  1. ring table: the transistor ring's frequency per band over VTUNE (the ring's own block deck);
  2. dividers: the delays of D2, D4, D8 and the counter from a short transistor deck;
  3. FLL: the oscillator block closed with the behavioural ring, released from reset at M = 12 and
     mid trim: where VTUNE settles (inside VL..VH), f(VMID), and the step of f for +10 mV of VCTRL
     (design review R6); from f(VMID) the trim code for N*fref, and the bands for 6.0 and 7.5 GHz;
  4. settle_n24: pll_core with the ring and dividers behavioural, N = 24, preset codes, REF leading
     FB by 100 ps, 500 reference cycles: the largest phase error over the last 20;
  5. the all-transistor deck, N = 24, started in lock: 6 cycles, then REF steps 20 ps earlier, then
     40 cycles: err_ratio_40, count_errors, det_jitter_pp_ps;
  6. at the typical corner only (the row power is held there): all transistors locked at N = 30,
     the supply power.

Every deck's log is read for ngspice's errors; a failed simulation or measure exits non-zero.
Loops are bounded by counts (cycles, codes, bands), never by seconds.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import pllmeas  # noqa: E402
import ringfit  # noqa: E402

FREF = 250e6
TREF = 1.0 / FREF
VL, VH = 0.30 / 0.70, 0.50 / 0.70       # inner window as fractions of VDD (architecture, wcomp)
TRIM_STEP = 1.047                       # geometric Cf step (architecture, f2v)
TRIM_MID = 8
LEAVES_TOP = ["osc_block.spice", "pll_core.spice", "ring_beh.spice"]


class BenchError(RuntimeError):
    """A simulation or a measurement that did not give its figure."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: this bench runs under signoff")
    return value


HEADER = env("SIGNOFF_HEADER")
NETLIST = env("SIGNOFF_NETLIST")
RUN = env("SIGNOFF_DIR")
CORNER = env("SIGNOFF_CORNER")
VDD = float(env("SIGNOFF_VDD"))


def deck_head(title, behavioural_table=None):
    lines = [f"* {title}", f".include {HEADER}", f".include {NETLIST}"]
    lines += [f".include {os.path.join(ROOT, 'spice', f)}" for f in LEAVES_TOP]
    if behavioural_table:
        lines.append(f".include {behavioural_table}")
    return "\n".join(lines) + "\n"


def run_deck(name, text):
    """Write and run one deck; return its log. Any ngspice error fails the bench."""
    path = os.path.join(RUN, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    proc = subprocess.run(["ngspice", "-b", path], cwd=RUN, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(RUN, f"{name}.log"), "w") as f:
        f.write(log)
    bad = [l for l in log.splitlines()
           if re.search(r"\berror\b|aborted|Timestep too small|singular matrix", l, re.I)
           and "Warning" not in l]
    if proc.returncode != 0 or bad:
        raise BenchError(f"deck {name} failed (exit {proc.returncode}): {bad[:3]}")
    return log


def figures_of(log, names):
    """The `name = number` lines a deck echoed; every name asked for must be there."""
    got = pllmeas.parse_figures(log)
    missing = [n for n in names if n not in got]
    if missing:
        raise BenchError(f"figures missing from a deck: {missing}")
    return got


def block_deck_body(leaf):
    """A leaf's own block deck (benches/LEAF.sp) less its title line, to run after our includes."""
    with open(os.path.join(ROOT, "benches", f"{leaf}.sp")) as f:
        lines = f.read().splitlines()
    return "\n".join(lines[1:]) + "\n"


def codes(prefix, value, bits):
    """Static code sources: PREFIXk tied to vdd or 0, MSB first."""
    out = []
    for k in reversed(range(bits)):
        level = "{vdd}" if (value >> k) & 1 else "0"
        out.append(f"V{prefix}{k} {prefix}{k} 0 {level}")
    return "\n".join(out) + "\n"


SUPPLY = "Vdd vdd 0 {vdd}\n"


def wr(path):
    return pllmeas.read_wrdata(os.path.join(RUN, path))


def ref_pwl(t_first, n_cycles, step_at=None, step_ps=0.0, edge=10e-12):
    """REF at 250 MHz as a PWL: rising edges at t_first + k*TREF, from cycle step_at on earlier by
    step_ps (REF leading more, so the loop must answer with UP)."""
    pts = ["0 0"]
    for k in range(n_cycles):
        t = t_first + k * TREF - (step_ps * 1e-12 if step_at is not None and k >= step_at else 0.0)
        pts += [f"{t:.6e} 0", f"{t + edge:.6e} {{vdd}}", f"{t + TREF / 2:.6e} {{vdd}}",
                f"{t + TREF / 2 + edge:.6e} 0"]
    return "Vref ref 0 pwl(" + " ".join(pts) + ")\n"


def ring_table():
    """Step 1: the transistor ring's frequency per band over VTUNE, from its own block deck."""
    log = run_deck("ring_table", deck_head("ring table at the corner") + block_deck_body("ring"))
    return ringfit.parse_ring_figures(log, VDD)


def divider_delays():
    """Step 2: delays of D2, D4, D8 and the counter (M = 12) on a 6 GHz clock, transistors."""
    body = SUPPLY + codes("m", 12, 4) + (
        "Vck osc 0 pulse(0 {vdd} 100p 8p 8p 75.33p 166.67p)\n"
        "Xd2 osc q2 q2b vdd 0 div2\nXd4 q2 ck4 ck4b vdd 0 div2\nXd8 ck4 ck8 ck8b vdd 0 div2\n"
        "Xcnt q2 m3 m2 m1 m0 fb vdd 0 cnt\n"
        ".tran 0.5p 14n\n.control\nset numdgt=15\nset wr_singlescale\nrun\n"
        "wrdata div_delays.txt v(osc) v(q2) v(ck4) v(ck8) v(fb)\n.endc\n.end\n")
    run_deck("div_delays", deck_head("divider delays") + body)
    t, (osc, q2, ck4, ck8, fb) = wr("div_delays.txt")
    e = {n: pllmeas.rising_edges(t, v, VDD / 2) for n, v in
         (("osc", osc), ("q2", q2), ("ck4", ck4), ("ck8", ck8), ("fb", fb))}
    return {"d2": pllmeas.edge_delay(e["osc"], e["q2"]), "d4": pllmeas.edge_delay(e["q2"], e["ck4"]),
            "d8": pllmeas.edge_delay(e["ck4"], e["ck8"]), "cnt": pllmeas.edge_delay(e["q2"], e["fb"])}


def behavioural_table(table, band):
    v, f = table[band]
    ringfit.write_table(v, f, band, os.path.join(RUN, "ring_table.spice"),
                        source=f"the ring's block deck at {CORNER}")


FLL_T1, FLL_T2 = 80e-9, 140e-9     # FLL run: VCTRL = VMID until T1, then VMID + 10 mV until T2


def fll_run(name, trim, delays):
    """Step 3: the oscillator block (behavioural ring) released from reset at M = 12; VCTRL = VMID,
    +10 mV at FLL_T1. Returns f before and after the step (GHz) and VTUNE settled before it."""
    body = SUPPLY + codes("m", 12, 4) + codes("trim", trim, 4) + (
        "Ven en 0 {vdd}\nVfast fast 0 0\nVfrst frst 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)\n"
        f"Vstep vctrl vmid pwl(0 0 {FLL_T1:.4e} 0 {FLL_T1 + 20e-12:.4e} 0.01)\n"
        "Vib ibias 0 0.3\n"
        "Xosc vctrl m3 m2 m1 m0 trim3 trim2 trim1 trim0 frst en fast osc fb ck8 whi wlo wout ibias"
        f" vmid vtune vdd 0 osc_block_beh nhalf=12 tdiv2={delays['d2']:.4e} tcnt={delays['cnt']:.4e}\n"
        f".tran 2p {FLL_T2:.4e}\n.control\nset numdgt=15\nset wr_singlescale\nrun\n"
        f"wrdata {name}.txt v(osc) v(vtune)\n.endc\n.end\n")
    run_deck(name, deck_head("FLL released from reset, behavioural ring",
                                  os.path.join(RUN, "ring_table.spice")) + body)
    t, (osc, vtune) = wr(f"{name}.txt")
    edges = pllmeas.rising_edges(t, osc, VDD / 2)
    f1 = pllmeas.frequency(edges[(edges > FLL_T1 - 20e-9) & (edges < FLL_T1)]) / 1e9
    f2 = pllmeas.frequency(edges[(edges > FLL_T2 - 20e-9)]) / 1e9
    vt = float(np.mean(vtune[(t > FLL_T1 - 10e-9) & (t < FLL_T1)]))
    return f1, f2, vt


def probe_first_fb(name, deck):
    """Run a deck with REF held low for a few reference periods; first FB rising edge after 0.5 ns."""
    run_deck(name, deck)
    t, (fb,) = wr(f"{name}.txt")
    e = pllmeas.rising_edges(t, fb, VDD / 2)
    e = e[e > 0.5e-9]
    if len(e) == 0:
        raise BenchError(f"{name}: no FB edge in the probe run")
    return float(e[0])


def beh_loop_deck(title, trim, delays, vt0, ref_src, t_stop, tmax, wrname, signals):
    return deck_head(title, os.path.join(RUN, "ring_table.spice")) + SUPPLY + codes("m", 12, 4) + codes("trim", trim, 4) + (
        "Ven en 0 {vdd}\nVfast fast 0 0\nVfrst frst 0 0\nVpre preset 0 0\n" + ref_src +
        "Xpll ref m3 m2 m1 m0 trim3 trim2 trim1 trim0 frst en fast preset fb vctrl vtune whi wlo"
        f" wout vdd 0 pll_core_beh nhalf=12 tdiv2={delays['d2']:.4e} tcnt={delays['cnt']:.4e} phi0=-6\n"
        f".ic v(vctrl)={VDD / 2:.4f} v(vtune)={vt0:.4f}\n"
        f".tran {tmax:.3e} {t_stop:.4e} 0 {tmax:.3e}\n.control\nset numdgt=15\nset wr_singlescale\nrun\n"
        f"wrdata {wrname}.txt {signals}\n.endc\n.end\n")


def tr_loop_deck(title, m, trim, band, vctrl0, vt0, ref_src, t_stop, tmax, wrname, signals):
    return deck_head(title) + SUPPLY + codes("m", m, 4) + codes("trim", trim, 4) + codes("b", band, 3) + (
        "Ven en 0 {vdd}\nVfast fast 0 0\nVfrst frst 0 0\nVpre preset 0 0\n" + ref_src +
        "Xpll ref m3 m2 m1 m0 trim3 trim2 trim1 trim0 b2 b1 b0 frst en fast preset out fb vctrl vtune"
        " whi wlo wout vdd 0 pll_core\nCout out 0 20f\n"
        f".ic v(vctrl)={vctrl0:.4f} v(vtune)={vt0:.4f} v(xpll.xosc.xring.r1)=0"
        " v(xpll.xosc.xring.r2)={vdd} v(xpll.xosc.xring.r3)=0\n"
        f".tran {tmax:.3e} {t_stop:.4e} 0 {tmax:.3e}\n.control\nset numdgt=15\nset wr_singlescale\nrun\n"
        f"wrdata {wrname}.txt {signals}\n.endc\n.end\n")


N_SETTLE = 500
K_STEP, N_AFTER = 6, 40


def main():
    print(f"loop bench at {CORNER}, vdd = {VDD}")
    vl, vh = VL * VDD, VH * VDD
    # 1. ring table, 2. divider delays
    table = ring_table()
    delays = divider_delays()
    for k, v in delays.items():
        print(f"div_delay_{k}_ps = {v * 1e12:.2f}")
    band24 = ringfit.choose_band(table, 6.0, VDD)
    band30 = ringfit.choose_band(table, 7.5, VDD)
    print(f"band_n24 = {band24}")
    print(f"band_n30 = {band30}")
    behavioural_table(table, band24)
    # 3. FLL from reset at mid trim, then at the trim code for N*fref (design review R6)
    f_mid, _, _ = fll_run("fll_mid", TRIM_MID, delays)
    trim = int(min(15, max(0, TRIM_MID + round(math.log(f_mid / 6.0) / math.log(TRIM_STEP)))))
    f1, f2, vt = fll_run("fll_trim", trim, delays)
    kosc = (f2 - f1) / 0.01
    print(f"fll_f_vmid_mid_trim_ghz = {f_mid:.4f}")
    print(f"trim_code = {trim}")
    print(f"fll_f_vmid_ghz = {f1:.4f}")
    print(f"fll_trim_err_pct = {(f1 / 6.0 - 1) * 100:.3f}")
    print(f"fll_vtune_settled_v = {vt:.4f}")
    print(f"fll_vtune_margin_mv = {min(vt - vl, vh - vt) * 1e3:.2f}")
    print(f"fll_kosc_ghz_per_v = {kosc:.4f}")
    # 4. settling from preset codes with a 100 ps phase error, ring and dividers behavioural
    vt24 = vt
    sig = "v(fb)"
    t_fb = probe_first_fb("settle_probe", beh_loop_deck(
        "settle probe", trim, delays, vt24, "Vref ref 0 0\n", 3e-9, 5e-12, "settle_probe", sig))
    ref = ref_pwl(t_fb - 100e-12, N_SETTLE + 1)
    run_deck("settle_n24", beh_loop_deck(
        "settling from preset codes, N = 24, behavioural ring and dividers", trim, delays, vt24, ref,
        t_fb + N_SETTLE * TREF, 5e-12, "settle_n24", "v(ref) v(fb) v(vctrl) v(vtune)"))
    t, (vref_, vfb, vctrl, vtune) = wr("settle_n24.txt")
    err = pllmeas.phase_errors(pllmeas.rising_edges(t, vref_, VDD / 2), pllmeas.rising_edges(t, vfb, VDD / 2))
    print(f"settle_first_err_ps = {err[0] * 1e12:.2f}")
    print(f"settle_err_ps = {pllmeas.settle_err_ps(err, 20):.3f}")
    tail = t > t[-1] - 20 * TREF
    vctrl_lock, vtune_lock = float(np.mean(vctrl[tail])), float(np.mean(vtune[tail]))
    print(f"settle_vctrl_v = {vctrl_lock:.4f}")
    print(f"settle_vtune_v = {vtune_lock:.4f}")
    # 5. all transistors, N = 24, started in lock; REF 20 ps earlier from cycle K_STEP on
    sig = "v(fb)"
    n_cyc = K_STEP + N_AFTER + 1
    t_fb = probe_first_fb("tr_probe", tr_loop_deck(
        "all-transistor probe", 12, trim, band24, vctrl_lock, vtune_lock, "Vref ref 0 0\n", 6e-9, 2e-12,
        "tr_probe", sig))
    ref = ref_pwl(t_fb, n_cyc, step_at=K_STEP, step_ps=20.0)
    run_deck("tr_n24", tr_loop_deck(
        "all transistors, N = 24, started in lock, 20 ps step", 12, trim, band24, vctrl_lock, vtune_lock,
        ref, t_fb + (n_cyc - 0.5) * TREF, 2e-12, "tr_n24", "v(ref) v(fb) v(out) v(vctrl) v(vtune)"))
    t, (vref_, vfb, vout, vctrl, vtune) = wr("tr_n24.txt")
    ref_e = pllmeas.rising_edges(t, vref_, VDD / 2)
    fb_e = pllmeas.rising_edges(t, vfb, VDD / 2)
    out_e = pllmeas.rising_edges(t, vout, VDD / 2)
    err = pllmeas.phase_errors(ref_e, fb_e)
    for k, e in enumerate(err):
        print(f"tr_err_c{k:02d}_ps = {e * 1e12:.3f}")
    print(f"err_ratio_40 = {pllmeas.err_ratio(err, K_STEP, N_AFTER, pre=K_STEP - 2):.4f}")
    print(f"count_errors = {pllmeas.count_errors(fb_e, out_e, 24)}")
    last = out_e[out_e > fb_e[-1] - 20 * TREF]
    print(f"det_jitter_pp_ps = {pllmeas.det_jitter_pp_ps(last):.3f}")
    # 6. power, all transistors locked at N = 30, at the typical corner only (row power)
    if CORNER == "tt":
        vt30 = ringfit.vtune_at(*table[band30], 7.5)
        t_fb = probe_first_fb("pw_probe", tr_loop_deck(
            "all-transistor probe, N = 30", 15, trim, band30, vctrl_lock, vt30, "Vref ref 0 0\n", 6e-9,
            2e-12, "pw_probe", "v(fb)"))
        n_pw = 8
        run_deck("pw_n30", tr_loop_deck(
            "all transistors locked at N = 30: supply power", 15, trim, band30, vctrl_lock, vt30,
            ref_pwl(t_fb, n_pw + 1), t_fb + n_pw * TREF, 2e-12, "pw_n30", "v(ref) v(fb) i(vdd)"))
        t, (vref_, vfb, ivdd) = wr("pw_n30.txt")
        err = pllmeas.phase_errors(pllmeas.rising_edges(t, vref_, VDD / 2), pllmeas.rising_edges(t, vfb, VDD / 2))
        print(f"power_lock_err_ps = {abs(err[-1]) * 1e12:.3f}")
        print(f"power_mw = {pllmeas.power_mw(t, ivdd, VDD, t0=t_fb + 4 * TREF):.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
