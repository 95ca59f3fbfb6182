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
     comparator; the ring and dividers behavioural on the table of step 1) started from its
     operating point with FRST held (guessed from the bias's own), released at the trim code that
     1/(R*C) predicts: where VTUNE settles (inside VL..VH), f(VMID) and its trim error, and the
     step of f for +10 mV of VCTRL (design review R6).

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
import resource
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import pllmeas  # noqa: E402
import ringfit  # noqa: E402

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
    """Write and run one deck; return its log. Any ngspice error fails the bench. Prints the deck's
    cost: ngspice's CPU seconds and the time points it kept (the counted steps of R8)."""
    path = os.path.join(RUN, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    proc = subprocess.run(["ngspice", "-b", path], cwd=RUN, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = proc.stdout + proc.stderr
    with open(os.path.join(RUN, f"{name}.log"), "w") as f:
        f.write(log)
    bad = [l for l in log.splitlines()
           if re.search(r"\berror\b|aborted|Timestep too small|singular matrix", l, re.I)
           and "Warning" not in l]
    if proc.returncode != 0 or bad:
        raise BenchError(f"deck {name} failed (exit {proc.returncode}): {bad[:3]}")
    points = sum(int(m) for m in re.findall(r"No\. of Data Rows\s*:\s*(\d+)", log))
    print(f"cost_{name}_cpu_s = {cpu:.1f}")
    print(f"cost_{name}_points = {points}")
    return log


def codes(prefix, value, bits):
    """Static code sources: PREFIXk tied to vdd or 0, MSB first."""
    out = []
    for k in reversed(range(bits)):
        level = "{vdd}" if (value >> k) & 1 else "0"
        out.append(f"V{prefix}{k} {prefix}{k} 0 {level}")
    return "\n".join(out) + "\n"


SUPPLY = "Vdd vdd 0 {vdd}\n"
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
    band that serves N = 24 (6.0 GHz) over VTUNE."""
    log = run_deck("ring_bands", ring_deck("ring: every band at the window centre", range(8), (400,)))
    centre = pllmeas.parse_figures(log)
    fc = {b: centre[f"f_b{b}_v400"] for b in range(8)}
    for b, f in fc.items():
        print(f"ring_f_b{b}_centre_ghz = {f:.4f}")
    near = min(fc, key=lambda b: abs(fc[b] - 6.0))
    log = run_deck("ring_table", ring_deck("ring: tuning of the band used", (near,), RING_MV))
    return ringfit.parse_ring_figures(log, VDD)


def divider_delays():
    """Step 2: delays of D2, D4, D8 and the counter (M = 12) on a 6 GHz clock, transistors. The
    chained TSPC stages have no operating point at the hot corners, so the deck starts from zero
    with the supply ramped over 20 ps, as the divider's block deck does."""
    body = "Vdd vdd 0 pwl(0 0 20p {vdd})\n" + SHUNT + codes("m", 12, 4) + (
        "Vck osc 0 pulse(0 {vdd} 100p 8p 8p 75.33p 166.67p)\n"
        "Xd2 osc q2 q2b vdd 0 div2\nXd4 q2 ck4 ck4b vdd 0 div2\nXd8 ck4 ck8 ck8b vdd 0 div2\n"
        "Xcnt q2 m3 m2 m1 m0 fb vdd 0 cnt\n"
        ".tran 0.5p 14n 0 1p uic\n.control\nset numdgt=15\nset wr_singlescale\nrun\n"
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


FLL_REL = 20e-9                     # FLL run: FRST released here (the converter runs from the start)
FLL_T1, FLL_T2 = 40e-9, 55e-9       # VCTRL = VMID until T1, then VMID + 10 mV until T2
TMAX = 2e-12                        # ASAP7's BSIM-CMG needs steps of 2 ps or less (known traps)


def bias_state():
    """Step 2b: the operating point of the bias with the transconductor as its IBGM load (M = 12,
    VCTRL = VMID, output held at VMID), the pump's input diode on IBIAS and the converter's mean
    current on VREF: guesses for the oscillator block's operating point."""
    body = SUPPLY + codes("m", 12, 4) + (
        "Ven en 0 {vdd}\nVfast fast 0 0\nXbias en fast ibias ibgm vref vmid vh vl vhh vll vdd 0 bias\n"
        "Xgm vmid vmid m3 m2 m1 m0 ibgm gmo vdd 0 gm\nVgmo gmo 0 {vdd/2}\n"
        "Nd1 ibias ibias 0 0 nmos_rvt nfin=4\nIref vref 0 0.9m\n"
        ".control\nop\nprint all\n.endc\n.end\n")
    log = run_deck("bias_op", deck_head("bias and transconductor operating point") + body)
    state = {n: v for n, v in pllmeas.parse_figures(log).items()
             if n.startswith(("xbias.", "xgm.")) or n in ("vref", "vmid", "ibgm")}
    if not {"vref", "vmid", "ibgm"} <= set(state) or not any(n.startswith("xbias.") for n in state):
        raise BenchError("bias operating point: node voltages missing from the log")
    return state


def fll_body(trim, delays, sources, tail):
    return SUPPLY + SHUNT + codes("m", 12, 4) + codes("trim", trim, 4) + (
        "Ven en 0 {vdd}\nVfast fast 0 0\nVib ibias 0 0.3\n" + sources +
        "Xosc vctrl m3 m2 m1 m0 trim3 trim2 trim1 trim0 frst en fast osc fb ck8 whi wlo wout ibias"
        f" vmid vtune vdd 0 osc_block_beh nhalf=12 tdiv2={delays['d2']:.4e} tcnt={delays['cnt']:.4e}"
        " phi0=-6.5\n" + tail)


def fll_run(name, trim, delays, bias):
    """Step 3: the oscillator block (transistor bias, transconductor, converter, integrator and
    window comparator; behavioural ring and dividers) at M = 12 with VCTRL = VMID. Its operating
    point with FRST held converges only from the bias's own as guesses (`.nodeset`), and only in an
    `op` analysis, so the transient starts (uic) from that operating point written out node by node.
    FRST is released at FLL_REL; +10 mV of VCTRL at FLL_T1. Returns f before and after the step
    (GHz) and VTUNE settled before it (V)."""
    head = deck_head("FLL released from reset, behavioural ring", os.path.join(RUN, "ring_table.spice"))
    guess = "".join(f".nodeset v({'vmid' if n == 'vmid' else 'xosc.' + n})={v:.6g}\n"
                    for n, v in sorted(bias.items()))
    log = run_deck(f"{name}_op", head + fll_body(
        trim, delays, "Vfrst frst 0 {vdd}\nVstep vctrl vmid 0\n",
        guess + ".control\nop\nprint all\n.endc\n.end\n"))
    op = pllmeas.parse_figures(log)
    if "vtune" not in op or "xosc.vref" not in op:
        raise BenchError("oscillator block operating point: node voltages missing from the log")
    ics = "".join(f".ic v({n})={v:.6g}\n" for n, v in sorted(op.items()))
    run_deck(name, head + fll_body(
        trim, delays,
        f"Vfrst frst 0 pwl(0 {{vdd}} {FLL_REL:.4e} {{vdd}} {FLL_REL + 20e-12:.4e} 0)\n"
        f"Vstep vctrl vmid pwl(0 0 {FLL_T1:.4e} 0 {FLL_T1 + 20e-12:.4e} 0.01)\n",
        ics + f".tran 1p {FLL_T2:.4e} 0 {TMAX:.1e} uic\n.control\nset numdgt=15\nset wr_singlescale\n"
        f"run\nwrdata {name}.txt v(osc) v(vtune) v(xosc.vref) v(vmid)\n.endc\n.end\n"))
    t, (osc, vtune, vref, vmid) = wr(f"{name}.txt")
    edges = pllmeas.rising_edges(t, osc, VDD / 2)
    f1 = pllmeas.frequency(edges[(edges > FLL_T1 - 10e-9) & (edges < FLL_T1)]) / 1e9
    f2 = pllmeas.frequency(edges[(edges > FLL_T2 - 10e-9)]) / 1e9
    before = (t > FLL_T1 - 5e-9) & (t < FLL_T1)
    vt = float(np.mean(vtune[before]))
    print(f"fll_vref_mv = {np.mean(vref[before]) * 1e3:.2f}")
    print(f"fll_vmid_mv = {np.mean(vmid[before]) * 1e3:.2f}")
    print(f"fll_vtune_ripple_mv = {(np.max(vtune[before]) - np.min(vtune[before])) * 1e3:.2f}")
    return f1, f2, vt


def predicted_trim():
    """The trim code the logic's search would start near: the untrimmed f(VMID) goes as 1/(R*C)
    (architecture, The oscillator block), 16 geometric codes of 4.7 %, mid code 8 at R*C nominal."""
    rc = float(env("SIGNOFF_RSCALE")) * float(env("SIGNOFF_CSCALE"))
    return int(min(15, max(0, TRIM_MID + round(math.log(1 / rc) / math.log(TRIM_STEP)))))


def main():
    print(f"loop bench at {CORNER}, vdd = {VDD}")
    vl, vmid, vh = ringfit.window(VDD)
    # 1. ring table, 2. divider delays
    table = ring_table()
    delays = divider_delays()
    for k, v in delays.items():
        print(f"div_delay_{k}_ps = {v * 1e12:.2f}")
    band24 = ringfit.choose_band(table, 6.0, VDD)
    print(f"band_n24 = {band24}")
    v24, f24 = table[band24]
    print(f"ring_kring_n24_ghz_per_v = {ringfit.kring(v24, f24, vmid):.4f}")
    behavioural_table(table, band24)
    # 3. FLL released from reset at the predicted trim code; +10 mV of VCTRL (design review R6)
    trim = predicted_trim()
    bias = bias_state()
    f1, f2, vt = fll_run("fll", trim, delays, bias)
    print(f"trim_code = {trim}")
    print(f"fll_f_vmid_ghz = {f1:.4f}")
    print(f"fll_trim_err_pct = {(f1 / 6.0 - 1) * 100:.3f}")
    best = int(min(15, max(0, trim + round(math.log(f1 / 6.0) / math.log(TRIM_STEP)))))
    print(f"trim_code_best = {best}")
    print(f"fll_vtune_settled_v = {vt:.4f}")
    print(f"fll_vtune_margin_mv = {min(vt - vl, vh - vt) * 1e3:.2f}")
    print(f"fll_kosc_ghz_per_v = {(f2 - f1) / 0.01:.4f}")
    # 4.-6. Not run yet: the settling deck, the 40-cycle all-transistor deck and the power deck
    # (their rows stand in signoff/pending, with the reason).
    print("loop: settling, 40-cycle and power decks not built yet")


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
