#!/usr/bin/env python3
"""Bench `loop`: the PLL's loop at one corner (architecture, Sign-off and benches), first cut.

A command bench of signoff: it writes plain ngspice decks from $SIGNOFF_HEADER and $SIGNOFF_NETLIST
into $SIGNOFF_DIR, runs them one after another on one thread, and prints its figures as
`name = number`. It shares no result with any other bench: every block figure it needs it measures
here, at this corner.

  1. ring table: the transistor ring, loaded as in the oscillator block, at every band's window
     centre, then over VTUNE in the band for N = 24; its fine gain there;
  2. dividers: the delays of D2, D4, D8 and the counter on a 6 GHz clock, transistors;
  3. FLL: the oscillator block (transistor bias, transconductor, converter, integrator, window
     comparator; the ring and dividers behavioural on the table of step 1) started from zero with
     FRST held, released at the trim code that 1/(R*C) predicts: where VTUNE settles (inside
     VL..VH), f(VMID) and its trim error, and the step of f for +10 mV of VCTRL (design review R6).

Not run yet (their rows stand in signoff/pending, with the reason): the settling deck with the
ring and dividers behavioural (500 reference cycles), the 40-cycle all-transistor deck and the
power deck. At the 2 ps steps that the kit's models need they cost far more than a bench's
30 minutes with the first-cut leaves (doc/review.md, Cost of the benches).

Every deck's log is read for ngspice's errors; a failed simulation or measure exits non-zero.
Loops are bounded by counts (bands, points), never by seconds.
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


def codes(prefix, value, bits):
    """Static code sources: PREFIXk tied to vdd or 0, MSB first."""
    out = []
    for k in reversed(range(bits)):
        level = "{vdd}" if (value >> k) & 1 else "0"
        out.append(f"V{prefix}{k} {prefix}{k} 0 {level}")
    return "\n".join(out) + "\n"


SUPPLY = "Vdd vdd 0 {vdd}\n"
SUPPLY_RAMP = "Vdd vdd 0 pwl(0 0 0.5n {vdd})\n"
# Decks with the transistor dividers: chained TSPC stages have no unique operating point with their
# clock held (see doc/failures.md); a 1 GOhm shunt on every node lets the operating point converge
# and leaks at most 0.7 nA from any node.
SHUNT = ".option rshunt=1e9\n"


def wr(path):
    return pllmeas.read_wrdata(os.path.join(RUN, path))


RING_MV = (0, 200, 300, 350, 400, 450, 500, 600)   # VTUNE points, mV at 0.70 V


def ring_deck(title, bands, points_mv):
    """The transistor ring loaded as in the oscillator block (D2's clock and the buffer with its
    20 fF), one short transient a point from a kicked start; prints f_bB_vMMM = GHz (ringfit's form).
    VTUNE is ratiometric to VDD, as the window is."""
    loops = " ".join(str(b) for b in bands)
    pts = " ".join(f"{p:03d}" for p in points_mv)
    return deck_head(title) + SUPPLY + SHUNT + (
        "Vtune vtune 0 0.35\nVb2 b2 0 0\nVb1 b1 0 0\nVb0 b0 0 0\n"
        "X1 vtune b2 b1 b0 osc vdd 0 ring\nXd2 osc q2 q2b vdd 0 div2\nXb osc out vdd 0 buf\nCo out 0 20f\n"
        ".ic v(x1.r1)=0 v(x1.r2)={vdd} v(x1.r3)=0\n.control\nlet vd = @vdd[dc]\nlet vr = vd/0.7\n"
        f"foreach nb {loops}\n"
        "  let b2v = vd*floor($nb/4)\n  let b1v = vd*(floor($nb/2) - 2*floor($nb/4))\n"
        "  let b0v = vd*($nb - 2*floor($nb/2))\n"
        "  alter vb2 dc = $&b2v\n  alter vb1 dc = $&b1v\n  alter vb0 dc = $&b0v\n"
        f"  foreach mv {pts}\n"
        "    let vt = vr*$mv/1000\n    alter vtune dc = $&vt\n"
        "    tran 1p 2n 0 1p uic\n    let vh = vd/2\n"
        "    meas tran ta when v(osc)=$&vh rise=3\n    meas tran tb when v(osc)=$&vh rise=6\n"
        "    let fg = 3/(tb-ta)/1e9\n    echo \"f_b{$nb}_v$mv = $&fg\"\n    destroy all\n  end\nend\n"
        ".endc\n.end\n")


def ring_table():
    """Step 1: the transistor ring at this corner: every band at the window centre, then the
    bands that serve N = 24 (6.0 GHz) and N = 30 (7.5 GHz) over VTUNE."""
    log = run_deck("ring_bands", ring_deck("ring: every band at the window centre", range(8), (400,)))
    centre = pllmeas.parse_figures(log)
    fc = {b: centre[f"f_b{b}_v400"] for b in range(8)}
    for b, f in fc.items():
        print(f"ring_f_b{b}_centre_ghz = {f:.4f}")
    near = sorted({min(fc, key=lambda b: abs(fc[b] - 6.0)), min(fc, key=lambda b: abs(fc[b] - 7.5))})
    log = run_deck("ring_table", ring_deck("ring: tuning of the bands used", near, RING_MV))
    return ringfit.parse_ring_figures(log, VDD)


def divider_delays():
    """Step 2: delays of D2, D4, D8 and the counter (M = 12) on a 6 GHz clock, transistors."""
    body = SUPPLY + SHUNT + codes("m", 12, 4) + (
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


FLL_REL = 5e-9                      # FLL run: FRST released here
FLL_T1, FLL_T2 = 30e-9, 45e-9       # VCTRL = VMID until T1, then VMID + 10 mV until T2
TMAX = 2e-12                        # ASAP7's BSIM-CMG needs steps of 2 ps or less (known traps)


def start_ics(prefix):
    """Initial conditions of the slow nodes for a start from zero (uic): the bias's filtered VREF
    and VMID and its filter node, at VDD/2. The pump has no DC solution and chained TSPC stages
    none with their clock held, so every transistor deck starts from zero, as the chip does."""
    half = f"{VDD / 2:.4f}"
    return (f".ic v({prefix}vref)={half} v(vmid)={half} v({prefix}xbias.vf)={half}\n")


def fll_run(name, trim, delays):
    """Step 3: the oscillator block (transistor bias, transconductor, converter, integrator and
    window comparator; behavioural ring and dividers) from zero with FRST held, released at
    FLL_REL at M = 12; VCTRL = VMID, +10 mV at FLL_T1. Returns f before and after the step (GHz)
    and VTUNE settled before it (V)."""
    body = SUPPLY_RAMP + codes("m", 12, 4) + codes("trim", trim, 4) + (
        "Ven en 0 {vdd}\nVfast fast 0 0\n"
        f"Vfrst frst 0 pwl(0 {{vdd}} {FLL_REL:.4e} {{vdd}} {FLL_REL + 20e-12:.4e} 0)\n"
        f"Vstep vctrl vmid pwl(0 0 {FLL_T1:.4e} 0 {FLL_T1 + 20e-12:.4e} 0.01)\n"
        "Vib ibias 0 0.3\n"
        "Xosc vctrl m3 m2 m1 m0 trim3 trim2 trim1 trim0 frst en fast osc fb ck8 whi wlo wout ibias"
        f" vmid vtune vdd 0 osc_block_beh nhalf=12 tdiv2={delays['d2']:.4e} tcnt={delays['cnt']:.4e}"
        " phi0=-6.5\n" + start_ics("xosc.") +
        f".tran 1p {FLL_T2:.4e} 0 {TMAX:.1e} uic\n.control\nset numdgt=15\nset wr_singlescale\nrun\n"
        "rusage totcputime\n"
        f"wrdata {name}.txt v(osc) v(vtune)\n.endc\n.end\n")
    log = run_deck(name, deck_head("FLL released from reset, behavioural ring",
                                   os.path.join(RUN, "ring_table.spice")) + body)
    t, (osc, vtune) = wr(f"{name}.txt")
    edges = pllmeas.rising_edges(t, osc, VDD / 2)
    f1 = pllmeas.frequency(edges[(edges > FLL_T1 - 10e-9) & (edges < FLL_T1)]) / 1e9
    f2 = pllmeas.frequency(edges[(edges > FLL_T2 - 10e-9)]) / 1e9
    vt = float(np.mean(vtune[(t > FLL_T1 - 5e-9) & (t < FLL_T1)]))
    return f1, f2, vt, cost_of(log, t)


def cost_of(log, t):
    """CPU seconds and time points of a deck, from its log and its record."""
    m = re.search(r"Total CPU time.*?=\s*([0-9.]+)", log) or re.search(r"totcputime\s*=\s*([0-9.]+)", log)
    return (float(m.group(1)) if m else float("nan")), len(t)


K_STEP, N_AFTER = 6, 40            # 40-cycle deck: REF steps 20 ps earlier at cycle 6
T_ALIGN = 25e-9                     # 40-cycle deck: start-up before REF is aligned to FB


def tr_lock_deck(trim, band, vlock):
    """Step 5: all transistors, N = 24, started in lock. From zero, with FRST released at FLL_REL
    and VCTRL held at its lock value by a bench switch, the run stops at T_ALIGN, aligns REF's first
    rising edge to FB's next one (ngspice alter, then resume) and releases VCTRL there; REF is the
    earlier of two 250 MHz sources from cycle K_STEP on, 20 ps ahead (REF leading: the loop must
    answer with UP)."""
    half = VDD / 2
    t_stop = T_ALIGN + (K_STEP + N_AFTER + 2.5) / 250e6
    return deck_head("all transistors, N = 24, started in lock, 20 ps step") + SUPPLY_RAMP + SHUNT + (
        codes("m", 12, 4) + codes("trim", trim, 4) + codes("b", band, 3) +
        "Ven en 0 {vdd}\nVfast fast 0 0\nVpre preset 0 0\n"
        f"Vfrst frst 0 pwl(0 {{vdd}} {FLL_REL:.4e} {{vdd}} {FLL_REL + 20e-12:.4e} 0)\n"
        "Vrefa refa 0 pulse(0 {vdd} 1 10p 10p 1.99n 4n)\nVrefb refb 0 pulse(0 {vdd} 1 10p 10p 1.99n 4n)\n"
        "Vsel sel 0 pwl(0 0 1 0)\nBref ref 0 V = v(sel) > 0.5 ? v(refb) : v(refa)\n"
        f"Vhold vhold 0 {vlock:.5f}\nShold vctrl vhold hctl 0 swhold\nVhctl hctl 0 pwl(0 1 1 1)\n"
        ".model swhold sw vt=0.5 vh=0.01 ron=10 roff=1e13\n"
        "Xpll ref m3 m2 m1 m0 trim3 trim2 trim1 trim0 b2 b1 b0 frst en fast preset out fb vctrl vtune"
        " whi wlo wout vdd 0 pll_core\nCout out 0 20f\n"
        f".ic v(xpll.xosc.vref)={half:.4f} v(xpll.vmid)={half:.4f} v(xpll.xosc.xbias.vf)={half:.4f}"
        f" v(vctrl)={vlock:.5f} v(xpll.xlf.vz)={vlock:.5f}\n"
        ".ic v(xpll.xosc.xring.r1)=0 v(xpll.xosc.xring.r2)={vdd} v(xpll.xosc.xring.r3)=0\n"
        f".tran 1p {t_stop:.4e} 0 {TMAX:.1e} uic\n"
        ".control\nset numdgt=15\nset wr_singlescale\n"
        f"stop when time = {T_ALIGN:.4e}\nrun\n"
        f"meas tran tfb when v(fb)={half:.4f} rise=last\n"
        "let tnext = tfb + 4n\nlet tda = tnext - 5p\nlet tdb = tda - 20p\n"
        f"let tsw = tnext + {K_STEP - 1}*4n + 3n\nlet tsw2 = tsw + 10p\nlet toff = tnext - 30p\nlet ton = tnext - 20p\n"
        f"alter @vrefa[pulse] = [ 0 {VDD} $&tda 10p 10p 1.99n 4n ]\n"
        f"alter @vrefb[pulse] = [ 0 {VDD} $&tdb 10p 10p 1.99n 4n ]\n"
        "alter @vsel[pwl] = [ 0 0 $&tsw 0 $&tsw2 1 ]\n"
        "alter @vhctl[pwl] = [ 0 1 $&toff 1 $&ton 0 ]\n"
        "echo \"tr_align_ns = $&tnext\"\nresume\nrusage totcputime\n"
        "wrdata tr_n24.txt v(ref) v(fb) v(out) v(vctrl) v(vtune)\n.endc\n.end\n")


def tr_lock(trim, band, vlock):
    """Run step 5 and print its figures: err_ratio_40, count_errors, det_jitter_pp_ps."""
    log = run_deck("tr_n24", tr_lock_deck(trim, band, vlock))
    t, (vref_, vfb, vout, vctrl, vtune) = wr("tr_n24.txt")
    ref_e = pllmeas.rising_edges(t, vref_, VDD / 2)
    fb_e = pllmeas.rising_edges(t, vfb, VDD / 2)
    out_e = pllmeas.rising_edges(t, vout, VDD / 2)
    fb_e = fb_e[fb_e > ref_e[0] - 2e-9]
    err = pllmeas.phase_errors(ref_e, fb_e)
    for k, e in enumerate(err):
        print(f"tr_err_c{k:02d}_ps = {e * 1e12:.3f}")
    print(f"err_ratio_40 = {pllmeas.err_ratio(err, K_STEP, N_AFTER, pre=K_STEP - 1):.4f}")
    print(f"count_errors = {pllmeas.count_errors(fb_e[:len(err)], out_e, 24)}")
    last = out_e[out_e > fb_e[len(err) - 1] - 20 / 250e6]
    print(f"det_jitter_pp_ps = {pllmeas.det_jitter_pp_ps(last):.3f}")
    cpu, points = cost_of(log, t)
    print(f"tr_deck_cpu_s = {cpu:.1f}")
    print(f"tr_deck_points = {points}")


def predicted_trim():
    """The trim code the logic's search would start near: the untrimmed f(VMID) goes as 1/(R*C)
    (architecture, The oscillator block), 16 geometric codes of 4.7 %, mid code 8 at R*C nominal."""
    rc = float(env("SIGNOFF_RSCALE")) * float(env("SIGNOFF_CSCALE"))
    return int(min(15, max(0, TRIM_MID + round(math.log(1 / rc) / math.log(TRIM_STEP)))))


def main():
    print(f"loop bench at {CORNER}, vdd = {VDD}")
    vl, vh = VL * VDD, VH * VDD
    # 1. ring table, 2. divider delays
    table = ring_table()
    delays = divider_delays()
    for k, v in delays.items():
        print(f"div_delay_{k}_ps = {v * 1e12:.2f}")
    band24 = ringfit.choose_band(table, 6.0, VDD)
    print(f"band_n24 = {band24}")
    v24, f24 = table[band24]
    print(f"ring_kring_n24_ghz_per_v = {ringfit.kring(v24, f24, (vl + vh) / 2):.4f}")
    behavioural_table(table, band24)
    # 3. FLL released from reset at the predicted trim code; +10 mV of VCTRL (design review R6)
    trim = predicted_trim()
    f1, f2, vt, (cpu, points) = fll_run("fll", trim, delays)
    print(f"trim_code = {trim}")
    print(f"fll_f_vmid_ghz = {f1:.4f}")
    print(f"fll_trim_err_pct = {(f1 / 6.0 - 1) * 100:.3f}")
    best = int(min(15, max(0, trim + round(math.log(f1 / 6.0) / math.log(TRIM_STEP)))))
    print(f"trim_code_best = {best}")
    print(f"fll_vtune_settled_v = {vt:.4f}")
    print(f"fll_vtune_margin_mv = {min(vt - vl, vh - vt) * 1e3:.2f}")
    print(f"fll_kosc_ghz_per_v = {(f2 - f1) / 0.01:.4f}")
    print(f"fll_deck_cpu_s = {cpu:.1f}")
    print(f"fll_deck_points = {points}")
    # 4.-6. The settling deck, the 40-cycle all-transistor deck and the power deck are not run:
    # at the 2 ps steps that the kit's models need, they cost more than the bench's 30 minutes
    # (doc/review.md, Cost of the benches); their rows stand in signoff/pending.
    # 4.-6. The settling deck, the 40-cycle all-transistor deck and the power deck cost more than
    # the bench's 30 minutes at the 2 ps steps that the kit's models need (doc/review.md, Cost of
    # the benches); their rows stand in signoff/pending. LOOP_DECKS=all runs the 40-cycle deck too.
    if os.environ.get("LOOP_DECKS") == "all":
        kosc = (f2 - f1) / 0.01
        vlock = VDD / 2 + (6.0 - f1) / kosc
        print(f"tr_vctrl_lock_v = {vlock:.5f}")
        tr_lock(trim, band24, vlock)
    else:
        print("loop: settling, 40-cycle and power decks not run (cost over the bench budget)")


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
