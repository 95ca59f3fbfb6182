#!/usr/bin/env python3
"""Bench osc: the oscillator block on transistors with its FLL closed, at one corner."""
import math
import os
import re
import resource
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import ringdiv as rd  # noqa: E402
import spicerun as sr  # noqa: E402
import oscmeas as om  # noqa: E402
import pllmeas  # noqa: E402

BenchError = sr.BenchError
fig = sr.fig
S, VDD, VMID = sr.S, sr.VDD, sr.VMID
FREF = 250e6
NS = (24, 20, 30)                 # N = 24 first: its gain is checked before the rest runs
DV = 0.1                          # VCTRL's window: VMID +- 0.1 V (architecture, The oscillator block)
VLL, VL, VWC, VH, VHH = (x * S for x in (0.25, 0.30, 0.40, 0.50, 0.55))
RING_MV = (250, 300, 500, 550)        # VLL, VL, VH, VHH at 0.70 V
RING_TSTOP = 3.5e-9                   # six periods after the kick down to 2 GHz (band 0 at VLL, ss, -40 C: 2.22 GHz)
EDGE_MV = (250, 550)
TMAX = 2e-12 * sr.STEP_SCALE
READ = 3e-9
# the first segment after release: VTUNE runs about 0.13 V past its start in the first nanosecond and
# settles with the loop (at ss_hot f read 7 ns after release was still 3 % high); 11 ns
FIRST = 11e-9
TRIM_AT_RC1 = 10                  # the search's first code at R*C = 1 (an input: loop's search ended 1-4 above its own start of 6)
RESIDUAL_MAX_PCT = 2.35


def corner_temp():
    temps = re.findall(r"^\s*\.temp\s+(\S+)", open(sr.HEADER).read(), re.M | re.I)
    if not temps:
        raise BenchError("no .temp in the corner's header")
    return float(temps[-1])


# --------------------------------------------------------------------------------------------
# 1. ring curves


def ring_points(name, points, temp=None, bands=tuple(range(8))):
    """{band: (v V, f GHz)} over `points` (mV at 0.70 V), the bands in one deck with the inner
    nodes seeded at VDD/2, or unseeded if its operating point fails (125 C at tt), or each band in
    a deck of its own (the starts of rd.RING_TRIES in turn); optionally at another temperature."""
    def deck(bands, seeded):
        title = f"ring in its block load, bands {bands[0]}..{bands[-1]}" + (f", at {temp:g} C" if temp is not None else "")
        text = rd.ring_deck(title, bands, points, RING_TSTOP, seeded=seeded)
        if temp is not None:
            text = text.replace(f".include {sr.HEADER}\n", f".include {sr.HEADER}\n.temp {temp:g}\n", 1)
        return text

    logs = []
    for seeded in (True, False):
        try:
            # the bands in one deck: no second shunt (a failure costs over a minute; the bands'
            # own decks below take it)
            logs = [sr.run_deck(f"{name}{'' if seeded else '_unseeded'}", deck(bands, seeded),
                                shunt_retry=False)]
            break
        except BenchError as exc:
            # the deck's own messages stay in its log: signoff reads an ngspice error line in a
            # command's output as a failed run
            print(f"# {name}{'' if seeded else '_unseeded'}: the deck stopped (its log says why)"
                  f"{'; once more unseeded' if seeded else ''}")
    if not logs:
        print(f"# {name}: each band in a deck of its own")
        for b in bands:
            # the starts of rd.RING_TRIES in turn (unseeded first here, as before)
            for i, (sfx, seeded) in enumerate(rd.RING_TRIES):
                try:
                    logs.append(sr.run_deck(f"{name}_b{b}{sfx}", deck((b,), seeded)))
                    break
                except BenchError:
                    if i == len(rd.RING_TRIES) - 1:
                        raise
                    print(f"# {name}_b{b}{sfx}: the deck stopped (its log says why); next start")
    figs = {}
    for log in logs:
        figs.update(pllmeas.parse_figures(log))
    out = {}
    for b in bands:
        try:
            f = np.array([figs[f"f_b{b}_v{mv}"] for mv in points])
        except KeyError as exc:
            raise BenchError(f"{name}: no figure {exc}") from None
        if not np.all(np.isfinite(f)) or np.any(f <= 0):
            raise BenchError(f"{name}: band {b} has a frequency that is not a number")
        out[b] = (np.array(points) / 1000 * S, f)
    return out


def rule_curves(f_target):
    """The curves of the bands that the band rule visits from band 0 towards f_target (GHz), each
    band in a deck of its own, the next band run only where the rule steps on to it."""
    here = {}
    band = 0
    while band not in here:
        here.update(ring_points(f"ring_curves_b{band}", RING_MV, bands=(band,)))
        try:
            band, _ = om.band_by_rule(here, f_target, VL, VH)
        except ValueError as exc:
            raise BenchError(f"band rule: {exc}") from None
        v, f = here[band]
        if band < 7 and f_target > np.interp(VH, v, f):
            band += 1
    return here


def ring_figures(here, others):
    for b, (v, f) in here.items():
        for mv, fg in zip(RING_MV, f):
            fig(f"osc_curve_b{b}_{mv:03d}_ghz", fg, ".4f")
    whole, inner = [], []
    for b in range(7):
        (_, fa), (_, fb) = here[b], here[b + 1]
        whole.append(om.interval_overlap_pct((fa[0], fa[3]), (fb[0], fb[3])))
        inner.append(om.interval_overlap_pct((fa[1], fa[2]), (fb[1], fb[2])))
        fig(f"osc_overlap_b{b}_b{b + 1}_pct", whole[-1], ".2f")
        fig(f"osc_inner_overlap_b{b}_b{b + 1}_pct", inner[-1], ".2f")
    fig("overlap_min_pct", min(whole), ".2f")
    fig("osc_inner_overlap_min_pct", min(inner), ".2f")
    rooms = []
    for temp, curves in others.items():
        for b in range(8):
            f = here[b][1]
            g = curves[b][1]
            for mv, gg in zip(EDGE_MV, g):
                fig(f"osc_curve_t{temp:+.0f}_b{b}_{mv:03d}_ghz".replace("+", "p").replace("-", "m"), gg, ".4f")
            r = om.drift_room_pct((f[1], f[2]), (g[0], g[1]))
            rooms.append(r)
            fig(f"osc_drift_room_t{temp:+.0f}_b{b}_pct".replace("+", "p").replace("-", "m"), r, ".2f")
    fig("osc_drift_room_min_pct", min(rooms), ".2f")
    fig("ring_f_min_vl_ghz", here[0][1][1], ".4f")
    fig("ring_f_max_vh_ghz", here[7][1][2], ".4f")


# --------------------------------------------------------------------------------------------
# the oscillator block on transistors


def block_circuit(m, code, band, vctrl_pwl, f_guess, extra=""):
    """The block at M with the trim code and band given (band: an int, or PWL texts for B2..B0),
    VCTRL = VMID + vctrl_pwl (a source's value text), EN on, FAST off, IBIAS into a source at the
    pump's level, OSC loaded as in pll_core. The converter's mean current at f_guess sits on VREF
    at the operating point and is handed over to the converter in 2 ns (as bench loop's FLL deck)."""
    i_op = 4 * sr.cf_estimate(code) * 0.2 * S * f_guess / 8
    bands = sr.band_sources(band) if isinstance(band, int) else band
    return (sr.SUPPLY + sr.m_sources(m) + sr.trim_sources([(0, code)]) + bands +
            "Ven en 0 {vdd}\nVib ibias 0 {0.3*vdd/0.7}\n"
            f"Vdv vctrl vmid {vctrl_pwl}\n"
            f"Iop vref 0 pwl(0 {i_op:.4e} 0.1n {i_op:.4e} 2.1n 0)\n"
            f"Xosc vctrl m3 m2 m1 m0 {sr.TPINS} b2 b1 b0 frst en fast osc q2 ck8 whi wlo wout ibias vref"
            " vmid vtune vdd 0 osc_block\nXbo osc out vdd 0 buf\nCo out 0 20f\n" + extra)


# The ring's start: at the operating point R1 is held low and R2 high (the ring then has a DC point;
# without a hold its operating point fails at VCTRL), so at release R1 is out of step and the ring
# runs from its first stage delay on.
RING_HOLD = "Vhold_r1 xosc.xring.r1 0 0\nVhold_r2 xosc.xring.r2 0 {vdd}\n"

SAVE = ["v(osc)", "v(q2)", "v(ck8)", "v(vtune)", "v(whi)", "v(wlo)", "v(vref)"]


def start_from_op(name, head, circuit, op_only, tran_only, t_stop, save):
    """Bench loop's start from the operating point (op, then .ic node by node, uic), with one
    change: nodes that a source of `circuit` sets (VDD, the codes, VCTRL) keep their .ic at the
    operating point's value. Under uic a node without .ic starts its capacitors from 0 V: with VDD
    left out, the ring's bias node VP (a capacitor to VDD) started at 1.05 V and the ring 1.7 ns
    late (tt). Nodes of the holds and sources that differ between op and transient (`op_only`,
    `tran_only`) are left to their sources. A transient that ends in "Timestep too small" is run
    once more at half the step (printed)."""
    try:
        # no second shunt here: where this fails (ss_hot, ff_hot), it failed at 2 GOhm too, and the
        # start without the converter's current is the next try (each failure costs ~1.3 minutes)
        log = sr.run_deck(f"{name}_op", head + circuit + op_only + sr.OP_SHUNT +
                          ".control\nset numdgt=15\nop\nprint all\n.endc\n.end\n",
                          shunt_retry=not re.search(r"(?m)^Iop ", circuit))
    except BenchError:
        if not re.search(r"(?m)^Iop ", circuit):
            raise
        # at ss_hot and ff_cold (125 C) the operating point fails with the converter's mean current
        # held on VREF (as pll_core's in bench loop); without it the converter loads VREF at release
        print(f"# {name}_op: no operating point with the converter's current on VREF; once more without it")
        circuit = re.sub(r"(?m)^Iop .*\n", "", circuit)
        log = sr.run_deck(f"{name}_op2", head + circuit + op_only + sr.OP_SHUNT +
                          ".control\nset numdgt=15\nop\nprint all\n.endc\n.end\n")
        fig(f"{name}_op_without_vref_load", 1, "d")
    nodes = {n: v for n, v in pllmeas.parse_figures(log).items() if not n.endswith("#branch")}
    if len(nodes) < 10 or "vdd" not in nodes:
        raise BenchError(f"{name}_op: node voltages missing from the log")
    for line in tran_only.splitlines():
        tok = line.split()
        if len(tok) >= 3 and tok[0][0] in "vV":
            nodes.pop(tok[1].lower(), None)
    ics = "".join(f".ic v({n})={v:.12g}\n" for n, v in sorted(nodes.items()))
    tmax = TMAX
    for attempt in range(2):
        try:
            sr.run_deck(name, head + circuit + tran_only + ics +
                        f".tran {tmax:.3e} {t_stop:.6e} 0 {tmax:.3e} uic\n"
                        ".control\nset numdgt=15\nset wr_singlescale\nset wr_vecnames\nrun\n"
                        f"wrdata {name}.txt {' '.join(save)}\n.endc\n.end\n")
            break
        except BenchError as exc:
            if attempt or "timestep too small" not in str(exc).lower():
                raise
            print(f"# {name}: the transient stopped on its time step (its log says where); run again at half the step")
            tmax /= 2
            fig(f"retry_{name}_tmax_ps", tmax * 1e12, ".3f")
    return sr.wr(f"{name}.txt")


def block_run(name, m, code, band, segs, vtune0, f_guess, temp=None):
    """The block from its operating point (VTUNE held at vtune0, FRST high, OSC held low: the
    ring's kick), released at 0; VCTRL = VMID + dv over segments segs = [(dv, duration), ...]
    (20 ps between). Returns (t, signals, segment ends)."""
    pts, t, ends = [], 0.0, []
    for i, (dv, dur) in enumerate(segs):
        pts.append(f"{t + (20e-12 if i else 0):.5e} {dv:.4f}")
        t += dur
        ends.append(t)
        pts.append(f"{t:.5e} {dv:.4f}")
    circuit = block_circuit(m, code, band, f"pwl({' '.join(pts)})", f_guess)
    head = sr.deck_head(f"oscillator block on transistors: {name}")
    if temp is not None:
        head = head.replace(f".include {sr.HEADER}\n", f".include {sr.HEADER}\n.temp {temp:g}\n", 1)
    op_only = f"Vfrst frst 0 {{vdd}}\nVfast fast 0 0\nVhold_vtune vtune 0 {vtune0:.5f}\n" + RING_HOLD
    tran_only = "Vfrst frst 0 0\nVfast fast 0 0\n"
    t, s = start_from_op(name, head, circuit, op_only, tran_only, ends[-1], SAVE)
    return t, s, ends


def edges(t, s, node):
    return pllmeas.rising_edges(t, s[f"v({node})"], VDD / 2)


def read_window(name, t, s, t1, osc_e=None):
    """f (Hz), VTUNE (V), WHI, WLO over [t1 - READ, t1]."""
    if osc_e is None:
        osc_e = edges(t, s, "osc")
    t1 = min(t1, float(t[-1]))
    try:
        f = om.window_frequency(osc_e, t1 - READ, t1)
        vt, _ = pllmeas.window_mean_drift(t, s["v(vtune)"], t1 - READ, t1)
    except ValueError as exc:
        raise BenchError(f"{name}: {exc}") from None
    whi = float(np.interp(t1, t, s["v(whi)"])) > VDD / 2
    wlo = float(np.interp(t1, t, s["v(wlo)"])) > VDD / 2
    return f, vt, whi, wlo


def step_figures(name, t, s, t_step, t_end, f_before, f_after, expect_sign=1):
    q2 = edges(t, s, "q2")
    try:
        # one packet a point, no averaging: a sliding mean over the four slices (one CK8 cycle) cut
        # the overshoot at N = 20, tt, from 19 % to 13.6 % (the record is smooth at one packet)
        tp, fp = om.packet_frequency(q2[(q2 > t_step - 2e-9) & (q2 <= t_end)], per=1)
        return om.step_response(tp, fp, t_step, f_before, f_after, expect_sign)
    except ValueError as exc:
        raise BenchError(f"{name}: {exc}") from None


# --------------------------------------------------------------------------------------------
# 3. trim search


def search(name, band, codes, vtune0, first=FIRST, nxt=6e-9):
    """Codes stepped in one transient at N = 24, VCTRL = VMID: {code: (f, vtune, whi, wlo)}."""
    sched, t, ends = [], 0.0, []
    for i, c in enumerate(codes):
        sched.append((t, c))
        t += first if i == 0 else nxt
        ends.append(t)
    circuit = block_circuit(12, codes[0], band, "0", 24 * FREF).replace(
        sr.trim_sources([(0, codes[0])]), sr.trim_sources(sched))
    head = sr.deck_head(f"oscillator block on transistors: trim search {name}")
    op_only = f"Vfrst frst 0 {{vdd}}\nVfast fast 0 0\nVhold_vtune vtune 0 {vtune0:.5f}\n" + RING_HOLD
    tt, s = start_from_op(name, head, circuit, op_only, "Vfrst frst 0 0\nVfast fast 0 0\n", ends[-1], SAVE)
    osc_e = edges(tt, s, "osc")
    out = {}
    for c, te in zip(codes, ends):
        out[c] = read_window(f"{name} code {c}", tt, s, te, osc_e)
        fig(f"search_{name}_f_c{c}_ghz", out[c][0] / 1e9, ".5f")
        fig(f"search_{name}_vtune_c{c}_v", out[c][1], ".4f")
    return out


def trim(band, vtune0):
    rc = sr.RSCALE * sr.CSCALE
    c0 = int(min(14, max(1, TRIM_AT_RC1 - round(15 * math.log2(rc)))))
    fig("trim_code_start_input", c0, "d")
    res = search("search1", band, [c0 - 1, c0, c0 + 1], vtune0)
    target = 24 * FREF
    try:
        pred = om.predicted_code({c: r[0] for c, r in res.items()}, target)
    except ValueError as exc:
        raise BenchError(f"trim search: {exc}") from None
    more = [c for c in (pred - 1, pred, pred + 1) if 0 <= c <= 15 and c not in res]
    if pred not in res and more:
        res.update(search("search2", band, more, res[c0][1]))
    code = om.nearest_code({c: r[0] for c, r in res.items()}, target)
    fig("trim_code_predicted", pred, "d")
    fig("trim_code_input", code, "d")
    return code, res[code]


# --------------------------------------------------------------------------------------------
# 4. gain, residual, VCTRL margin and step response at N


def n_run(n, code, band, curves, at_vmid=None, temp=None, tag=None):
    """One transient at N: returns a dict of the figures' raw values."""
    tag = tag or f"n{n}"
    target = n * FREF
    segs = ([] if at_vmid else [(0.0, FIRST)]) + [(-DV, 6e-9 if not at_vmid else FIRST), (DV, 8e-9)]
    v, f = curves[band]
    f0 = target * (1 - 0.05 if at_vmid else 1)
    vt0 = om.vtune_for(v, f, f0 / 1e9)
    fig(f"osc_{tag}_vtune_start_input_v", vt0, ".4f")
    t, s, ends = block_run(f"osc_{tag}", n // 2, code, band, segs, vt0, target, temp)
    osc_e = edges(t, s, "osc")
    reads = [read_window(f"osc_{tag}", t, s, te, osc_e) for te in ends]
    if at_vmid:
        mid, lo, hi = at_vmid, reads[0], reads[1]
    else:
        mid, lo, hi = reads
    out = {"mid": mid, "lo": lo, "hi": hi, "target": target}
    for key, r in (("vmid", mid), ("lo", lo), ("hi", hi)):
        fig(f"osc_{tag}_f_{key}_ghz", r[0] / 1e9, ".5f")
        fig(f"osc_{tag}_vtune_{key}_v", r[1], ".4f")
        fig(f"osc_{tag}_whi_{key}", int(r[2]), "d")
        fig(f"osc_{tag}_wlo_{key}", int(r[3]), "d")
    k = om.kosc(VMID - DV, lo[0], VMID + DV, hi[0])
    out["kosc"] = k
    fig(f"osc_{tag}_kosc_ghz_per_v", k / 1e9, ".4f")
    if k > 0:
        rise, bw, ovs = step_figures(f"osc_{tag}", t, s, ends[-2], ends[-1], lo[0], hi[0])
        out.update(rise=rise, bw=bw, ovs=ovs)
        fig(f"osc_{tag}_step_rise_10_90_ns", rise * 1e9, ".3f")
        fig(f"osc_{tag}_fll_bw_mhz", bw / 1e6, ".2f")
        fig(f"osc_{tag}_fll_overshoot_pct", ovs, ".2f")
    return out


def redo_band(n, band, r, curves):
    """The logic's rule on the transistor run's WHI/WLO at VMID: the band to run again in, or None."""
    _, _, whi, wlo = r["mid"]
    if whi and band < 7:
        return band + 1
    if wlo and band > 0:
        return band - 1
    return None


# --------------------------------------------------------------------------------------------
# 6. case 2 (start from FRST, no initial conditions) and P2 (ring above D2's limit)


T2 = 16e-9           # case 2's window
P2_FORCE = 3e-9
P2_STALL = 4e-9
P2_SETTLE = 12e-9
BIAS_PORTS = {"en": "en", "fast": "fast", "ibias": "ibias", "ibgm": "xosc.ibgm", "vref": "vref",
              "vmid": "vmid", "vh": "xosc.vh", "vl": "xosc.vl", "vhh": "xosc.vhh", "vll": "xosc.vll"}


def bias_ics():
    """.ic lines that put the block's bias at its own operating point (EN high, FAST low, IBIAS
    and IBGM into sources at their receivers' levels, no load on VREF): the sequence holds FRST
    until VREF has settled (architecture, Sequence), and the bias's own start from EN, 192 to
    330 ns, is the bias deck's figure, beyond this bench's budget on the transistor block."""
    log = sr.run_deck("bias_op", sr.deck_head("bias at its operating point, for case 2's start") + sr.SUPPLY +
                      "Ven en 0 {vdd}\nVfast fast 0 0\nVib ibias 0 {0.3*vdd/0.7}\nVig ibgm 0 {0.47*vdd/0.7}\n"
                      "X1 en fast ibias ibgm vref vmid vh vl vhh vll vdd 0 bias\n" + sr.OP_SHUNT +
                      ".control\nset numdgt=15\nop\nprint all\n.endc\n.end\n")
    figs = pllmeas.parse_figures(log)
    lines = []
    for n, v in sorted(figs.items()):
        if n.endswith("#branch"):
            continue
        if n.startswith("x1."):
            lines.append(f".ic v(xosc.xbias.{n[3:]})={v:.12g}")
        elif n in BIAS_PORTS and n not in ("en", "fast", "ibias"):
            lines.append(f".ic v({BIAS_PORTS[n]})={v:.12g}")
            if n == "ibgm":
                # the transconductor's gate line behind its series resistor: charged with FAST high
                # through the bias's start, so it starts where IBGM is
                lines.append(f".ic v(xosc.xgm.gl)={v:.12g}")
    if len(lines) < 10 or not any("v(vref)" in l for l in lines):
        raise BenchError("bias_op: node voltages missing from the log")
    return "\n".join(lines) + "\n"


def case2_p2(code, band, f_trim):
    t_rel = 2e-9
    tf0, tf1 = T2, T2 + P2_FORCE
    ts1 = tf1 + 1e-9 + P2_STALL                  # watchdog acts here
    tr = ts1 + 1e-9                              # FRST released
    t_end = tr + P2_SETTLE

    def bpwl(k, b_first):
        lvl0 = "{vdd}" if (b_first >> k) & 1 else "0"
        lvl7 = "{vdd}"
        return (f"Vb{k} b{k} 0 pwl(0 {lvl0} {tf0:.4e} {lvl0} {tf0 + 20e-12:.4e} {lvl7} "
                f"{ts1:.4e} {lvl7} {ts1 + 20e-12:.4e} 0)\n")
    bands = "".join(bpwl(k, band) for k in (2, 1, 0))
    extra = (f"Vfrst frst 0 pwl(0 {{vdd}} {t_rel:.4e} {{vdd}} {t_rel + 20e-12:.4e} 0 {ts1:.4e} 0 "
             f"{ts1 + 20e-12:.4e} {{vdd}} {tr:.4e} {{vdd}} {tr + 20e-12:.4e} 0)\n"
             "* FAST from the first release on, as the logic holds it (20 cycles after each release)\n"
             f"Vfast fast 0 pwl(0 0 {t_rel:.4e} 0 {t_rel + 20e-12:.4e} {{vdd}})\n"
             "* stimulus only: a switch pulls VTUNE to VDD while P2's start is forced\n"
             f"Vfc fctl 0 pwl(0 0 {tf0:.4e} 0 {tf0 + 20e-12:.4e} 1 {tf1:.4e} 1 {tf1 + 20e-12:.4e} 0)\n"
             "Sforce vtune vdd fctl 0 swforce\n.model swforce sw vt=0.5 vh=0 ron=50 roff=1e12\n")
    circuit = block_circuit(12, code, bands, "0", 24 * FREF, extra)
    circuit = re.sub(r"^Iop .*\n", "", circuit, flags=re.M)
    text = (sr.deck_head("oscillator block on transistors: case 2 (start from FRST, no initial "
                         "conditions but the bias's) and P2 (a start with the ring above D2's limit)") + circuit +
            "* the bias at its operating point; every other node of the block starts at 0 V\n" + bias_ics() +
            f".tran {TMAX:.3e} {t_end:.6e} 0 {TMAX:.3e} uic\n"
            ".control\nset numdgt=15\nset wr_singlescale\nset wr_vecnames\nrun\n"
            f"wrdata osc_case2_p2.txt {' '.join(SAVE)}\n.endc\n.end\n")
    try:
        sr.run_deck("osc_case2_p2", text)
    except BenchError as exc:
        if "timestep too small" not in str(exc).lower():
            raise
        print("# osc_case2_p2: the transient stopped on its time step (its log says where); run again at half the step")
        fig("retry_osc_case2_p2_tmax_ps", TMAX / 2 * 1e12, ".3f")
        sr.run_deck("osc_case2_p2", text.replace(f"{TMAX:.3e}", f"{TMAX / 2:.3e}"))
    t, s = sr.wr("osc_case2_p2.txt")
    osc_e, ck8 = edges(t, s, "osc"), edges(t, s, "ck8")
    f2, vt2, _, _ = read_window("case 2", t, s, T2 - 1e-9)
    try:
        _, vdrift = pllmeas.window_mean_drift(t, s["v(vtune)"], T2 - 5e-9, T2 - 1e-9)
    except ValueError as exc:
        raise BenchError(f"case 2: {exc}") from None
    sel = (t > T2 - 5e-9) & (t < T2 - 1e-9)
    vmin, vmax = float(np.min(s["v(vtune)"][sel])), float(np.max(s["v(vtune)"][sel]))
    fig("osc_case2_f_ghz", f2 / 1e9, ".5f")
    fig("osc_case2_vtune_v", vt2, ".4f")
    fig("osc_case2_vtune_drift_mv", vdrift * 1e3, ".3f")
    fig("osc_case2_vtune_min_v", vmin, ".4f")
    fig("osc_case2_vtune_max_v", vmax, ".4f")
    # the window's mean against VL..VH (the packets' ripple on VTUNE is in the samples' min and max)
    fig("osc_case2_vtune_margin_mv", om.window_margin(vt2, VL, VH) * 1e3, ".2f")
    # settled: f against the same block's f(VMID) at this code from the operating-point start
    fig("osc_case2_f_err_abs_pct", abs(f2 / f_trim - 1) * 100, ".3f")
    # P2
    try:
        f_forced = om.window_frequency(osc_e, tf0 + 1e-9, tf1, min_cycles=4)
    except ValueError:
        f_forced = float("nan")
    fig("osc_p2_f_forced_ghz", f_forced / 1e9, ".4f")
    n_stall = int(np.sum((ck8 > tf1 + 1e-9) & (ck8 <= ts1)))
    fig("osc_p2_ck8_edges_stalled", n_stall, "d")
    fig("osc_p2_vtune_stalled_v", float(np.interp(ts1, t, s["v(vtune)"])), ".4f")
    n_after = int(np.sum(ck8 > t_end - 8e-9))
    fig("osc_p2_ck8_edges_last_8ns", n_after, "d")
    try:
        fa = om.window_frequency(osc_e, t_end - 8e-9, t_end - 4e-9)
        fb = om.window_frequency(osc_e, t_end - 4e-9, t_end)
        ok = n_after >= 4 and abs(fb / fa - 1) <= 0.01
    except ValueError:
        fa = fb = float("nan")
        ok = False
    fig("osc_p2_f_settled_ghz", fb / 1e9, ".4f")
    fig("osc_p2_f_settled_before_ghz", fa / 1e9, ".4f")
    fig("osc_p2_vtune_settled_v", float(np.mean(s["v(vtune)"][t > t_end - 4e-9])), ".4f")
    fig("osc_p2_whi_settled", int(float(s["v(whi)"][-1]) > VDD / 2), "d")
    fig("osc_p2_recovered", int(ok), "d")


# --------------------------------------------------------------------------------------------
# 7. f's drift after FRST's release at fixed VCTRL (design review U3)


DRIFT_T_REL = 1e-9
FAST_AFTER = 20 * 4e-9
DRIFT_AT = (100e-9, 600e-9)       # after release
DRIFT_HALF = 5e-9                 # f averaged over +-5 ns (15 packets a side at 6 GHz)
# release on the transistor dividers at half their own step (their delays deck), 2 ns for a few
# seconds of CPU; 1 ns on, the behavioural ring's dividers take over from the chain's count. The
# converter's windows set f, so each read runs at 2.5 ps from 10 ns ahead of its window: at 5 ps f
# moved by up to 0.1 % against 2.5 ps, and on the transistor dividers 4 and 5 ps stopped at a
# divider's edge. The FLL settles within a few ns of a change of step (f at 100 ns within 3 ppm and
# at 600 ns within 19 ppm for 5, 10 and 15 ns ahead, tt).
DRIFT_TMAX = 1.25e-12
DRIFT_TMAX_ON = 2.5e-12
DRIFT_FIRST = 1e-9
DRIFT_LEAD = 10e-9
# the stretches ahead of the reads carry only the slow nodes (IBGM, the gate line) and run at
# 10 ps; 12.5 and 20 ps stopped at node vctrl at tt, and at ff_cold 10 ps stops there too, so the
# stretches run again at 5 ps (start_from_op's retry). Half-step comparison at tt on commit
# a92d6ed, the reads at 2.5 ps: 0.0484 % with the stretches at 10 ps, 0.0387 at 5 ps; over whole
# converter cycles inside the windows 0.0423 and 0.0411. The read's window holds 7.5 converter
# cycles, and moving both windows by 1 ns moved the figure between 0.050 and 0.062 % in the run at
# 2.5 ps throughout, so the two agree within the read's own spread (0.012). That run gave 0.0618 %
# (0.0568 over whole cycles): at 2.5 ps IBGM ran 2.5 uV away in its first 12 ns, where 1.25 and
# 5 ps agreed within 0.1 uV and 10 ps within 0.7 uV, and IBGM 6 uV lower moved f at 600 ns by
# about 100 ppm. The bench with every step halved read 0.0410 % at tt (0.0411 over whole cycles)
# against 0.0451 (0.0394) at its own steps, at the same band and code (commit 3f84711).
DRIFT_TMAX_LONG = 10e-12
DRIFT_RETRY_POINTS = 100000       # a stopped stretch runs again at 5 ps
DRIFT_TEDGE = 10e-12
DRIFT_TEDGE_ON = 25e-12           # the dividers' edges, osc_block_beh's
HANDOVER_PHASE = 0.9              # of an OSC cycle: the chain has settled from the last edge
DRIFT_SAVE = ["v(xbeh.phi)", "v(vtune)", "v(vref)", "v(vmid)", "v(ibgm)", "v(gmo)"]
CHAIN = ("q2", "c4", "c8")
# the ring's two capacitors. Its other nodes (fq, hv, the delayed phases) are set by its sources and
# take no .ic, because ngspice holds such a node against its source through 1e10 S, and with hv held
# the second stretch at ff_hot never took its first time point.
RING_STATE = ("xbeh.phi", "xbeh.fqs")


def drift_segments(t_rel):
    """(end, step) of the continuation's runs: the stretch up to DRIFT_LEAD ahead of each read
    window at DRIFT_TMAX_LONG, from there to the window's end at DRIFT_TMAX_ON."""
    out = []
    for ta in DRIFT_AT:
        tc = t_rel + ta
        out += [(tc - DRIFT_HALF - DRIFT_LEAD, DRIFT_TMAX_LONG), (tc + DRIFT_HALF + 10e-12, DRIFT_TMAX_ON)]
    return out


def drift_circuit(code, m, dv, t_rel, t0=0.0, phi0=-0.25, tdiv2=0.0):
    """The drift deck's circuit: FRST released at t_rel, the dividers on transistors. With t0 > 0
    the same block from t0 on (its own time 0), FRST low, the ring's dividers behavioural from
    phase phi0 into the same clock buffers."""
    t_fast = t_rel + FAST_AFTER - t0
    head = (sr.SUPPLY + sr.m_sources(m) + sr.trim_sources([(0, code)]) +
            "Ven en 0 {vdd}\nVib ibias 0 {0.3*vdd/0.7}\n"
            f"Vdv vctrl vmid {dv:.4f}\n")
    block = ("Xbias en fast ibias ibgm vref vmid vh vl vhh vll vdd 0 bias\n"
             "Xgm vctrl fast m3 m2 m1 m0 ibgm gmo vdd 0 gm\n"
             f"Xf2v ck8 ck8b ck4 ck4b {sr.TPINS} frst vref vmid gmo sum vdd 0 f2v\n"
             f"Xint sum vtune frst {sr.TPINS} vmid vdd 0 integ\n"
             "Xb4 c4 ck4 vdd 0 buf\nXb4b c4b ck4b vdd 0 buf\nXb8 c8 ck8 vdd 0 buf\nXb8b c8b ck8b vdd 0 buf\n")
    if t0 == 0:
        return (head +
                f"Vfrst frst 0 pwl(0 {{vdd}} {t_rel:.4e} {{vdd}} {t_rel + 20e-12:.4e} 0)\n"
                "* FAST for 20 reference cycles from FRST's release, as the logic drives it\n"
                f"Vfast fast 0 pwl(0 0 {t_rel:.4e} 0 {t_rel + 20e-12:.4e} {{vdd}} {t_fast:.4e} {{vdd}} "
                f"{t_fast + 20e-12:.4e} 0)\n" + block +
                "* OSC held low until the transient starts (phi0 a quarter cycle back)\n"
                f"Xbeh vtune osc bq2 bc4 bc4b bc8 bc8b bfb vdd 0 ring_beh tedge={DRIFT_TEDGE * 1e12:g}p "
                f"phi0={phi0:.12g}\n"
                "Xd2 osc frst q2 q2b vdd 0 div2\nXd4 q2 frst c4 c4b vdd 0 div2\nXd8 c4 frst c8 c8b vdd 0 div2\n")
    fast = f"pwl(0 {{vdd}} {t_fast:.4e} {{vdd}} {t_fast + 20e-12:.4e} 0)" if t_fast > 0 else "0"
    return (head + "Vfrst frst 0 0\n" + f"Vfast fast 0 {fast}\n" + block +
            "* the dividers from the ring's phase, OSC and Q2 unloaded\n"
            f"Xbeh vtune osc q2 c4 c4b c8 c8b bfb vdd 0 ring_beh tedge={DRIFT_TEDGE_ON * 1e12:g}p "
            f"phi0={phi0:.12g} tdiv2={tdiv2:.4e} osc=0\n")


def handover(name, head, circuit, t_stop, tmax):
    """The release run to t_stop, then the same run once more to the handover instant: the first
    time HANDOVER_PHASE of an OSC cycle after t_stop - 0.4 ns. Returns (t, signals of the first,
    instant, node voltages there, the chain's ripple delay a stage)."""
    save = DRIFT_SAVE + [f"v({n})" for n in CHAIN]
    t, s = sr.start_from_op(f"{name}_rel", head, circuit, "", "", {}, t_stop, tmax, save)
    try:
        t0 = om.phase_instant(t, s["v(xbeh.phi)"], t_stop - 0.4e-9, HANDOVER_PHASE)
        f = pllmeas.phase_frequency(t, s["v(xbeh.phi)"], t_stop - 0.4e-9, t_stop)
        q2, c4, c8 = (pllmeas.rising_edges(t, s[f"v({n})"], VDD / 2) for n in CHAIN)
        tdiv2 = (om.ripple_delay(q2, c4, 2 / f) + om.ripple_delay(c4, c8, 4 / f)) / 2
    except ValueError as exc:
        raise BenchError(f"{name}: {exc}") from None
    _, _, state = sr.start_from_op(name, head, circuit, "", "", {}, t0 + 20e-12, tmax, save, state_at=t0)
    return t, s, t0, state, tdiv2


def frst_drift(code, band, curves, m=12):
    """The block from its operating point with FRST high, released, VCTRL = VMID: f from the
    behavioural ring's phase over +-5 ns at 100 and 600 ns after release. The ring is the one
    fitted at the corner (its four points here); bias, transconductor, converter, integrator and
    the clock buffers are transistors, and so are the three dividers through the release, since
    their reset is what holds the converter. The window comparator is left out (gate load on VTUNE
    and the ladder only). The continuation runs in four decks, each from the last one's node
    voltages (drift_segments)."""
    v, f = curves[band]
    table = os.path.join(sr.RUN, f"drift_ring_b{band}.spice")
    try:
        sr.ringfit.write_table(v, f, band, table, source=f"bench osc's ring curves at {sr.CORNER}")
    except ValueError as exc:
        raise BenchError(f"drift deck's ring table: {exc}") from None
    t_rel = DRIFT_T_REL
    head = sr.deck_head("oscillator block, behavioural ring: f after FRST's release", table)
    t_a, s_a, t0, state, tdiv2 = handover("osc_frst_drift", head, drift_circuit(code, m, 0.0, t_rel),
                                          t_rel + DRIFT_FIRST, DRIFT_TMAX * sr.STEP_SCALE)

    # the chain's count at the handover
    try:
        levels = [state[n] for n in CHAIN + ("xbeh.phi",)]
    except KeyError as exc:
        raise BenchError(f"osc_frst_drift: {exc} missing from the saved state") from None
    if any(0.2 * VDD < v < 0.8 * VDD for v in levels[:3]):
        raise BenchError(f"osc_frst_drift: the dividers are switching at the handover ({levels[:3]})")
    count = om.divider_count(*(bool(v > VDD / 2) for v in levels[:3]))
    phi0 = levels[3] + om.phase_shift_for(levels[3], count)
    fig("osc_frst_handover_input_ns", t0 * 1e9, ".4f")
    fig("osc_frst_handover_count", count, "d")
    fig("osc_frst_ripple_delay_ps", tdiv2 * 1e12, ".2f")

    # the rest, from the handover's node voltages; the transistor dividers' nodes and the ring's
    # outputs and phases are the behavioural ring's own now
    drop = ("xd2.", "xd4.", "xd8.", "osc", "q2", "c4", "c8", "bq2", "bc4", "bc8", "bfb")
    state = {n: v for n, v in state.items()
             if not n.startswith(drop) and (not n.startswith("xbeh.") or n in RING_STATE)}
    state["xbeh.phi"] = phi0
    segments = drift_segments(t_rel)
    records = []
    t_start = t0
    for i, (t_end, tmax) in enumerate(segments):
        last = i == len(segments) - 1
        circuit = drift_circuit(code, m, 0.0, t_rel, t_start, state["xbeh.phi"], tdiv2)
        # a stretch runs 20 ps past the instant its node voltages are read at
        out = sr.start_from_op(f"osc_frst_drift_s{i + 1}", head, circuit, "", "", {},
                               t_end - t_start + (0 if last else 20e-12), tmax * sr.STEP_SCALE,
                               DRIFT_SAVE, state=state, state_at=None if last else t_end - t_start,
                               retry_points=DRIFT_RETRY_POINTS)
        if i % 2:
            records.append((out[0] + t_start, out[1]))
        if not last:
            state = out[2]
            t_start = t_end
    fig("osc_frst_drift_code_input", code, "d")
    fig("osc_frst_drift_band_input", band, "d")
    fig("osc_frst_gmo_below_vref_mv", (s_a["v(vref)"][0] - s_a["v(gmo)"][0]) * 1e3, ".2f")
    fig("osc_frst_vref_reset_v", s_a["v(vref)"][0], ".4f")
    fig("osc_frst_vmid_reset_v", s_a["v(vmid)"][0], ".4f")
    fig("osc_frst_ibgm_reset_v", s_a["v(ibgm)"][0], ".5f")
    freqs = []
    for ta, (t, s) in zip(DRIFT_AT, records):
        tc = t_rel + ta
        try:
            fa = pllmeas.phase_frequency(t, s["v(xbeh.phi)"], tc - DRIFT_HALF, tc + DRIFT_HALF)
            ib, _ = pllmeas.window_mean_drift(t, s["v(ibgm)"], tc - DRIFT_HALF, tc + DRIFT_HALF)
            vm, _ = pllmeas.window_mean_drift(t, s["v(vmid)"], tc - DRIFT_HALF, tc + DRIFT_HALF)
            vt, _ = pllmeas.window_mean_drift(t, s["v(vtune)"], tc - DRIFT_HALF, tc + DRIFT_HALF)
        except ValueError as exc:
            raise BenchError(f"osc_frst_drift at {ta * 1e9:.0f} ns: {exc}") from None
        freqs.append(fa)
        fig(f"osc_frst_f_{ta * 1e9:.0f}ns_ghz", fa / 1e9, ".6f")
        fig(f"osc_frst_ibgm_{ta * 1e9:.0f}ns_v", ib, ".5f")
        fig(f"osc_frst_vmid_{ta * 1e9:.0f}ns_v", vm, ".5f")
        fig(f"osc_frst_vtune_{ta * 1e9:.0f}ns_v", vt, ".4f")
    try:
        d = om.drift_pct(freqs[0], freqs[1])
    except ValueError as exc:
        raise BenchError(f"osc_frst_drift: {exc}") from None
    fig("osc_frst_drift_pct", d, ".4f")
    fig("osc_frst_drift_abs_pct", abs(d), ".4f")
    # the same over the whole converter cycles inside each window, where the packets' ripple drops out
    try:
        fc = [pllmeas.cycle_frequency(t, s["v(xbeh.phi)"], t_rel + ta - DRIFT_HALF, t_rel + ta + DRIFT_HALF, 8)
              for ta, (t, s) in zip(DRIFT_AT, records)]
        fig("osc_frst_drift_whole_cycles_pct", om.drift_pct(fc[0], fc[1]), ".4f")
    except ValueError as exc:
        raise BenchError(f"osc_frst_drift over whole cycles: {exc}") from None


# --------------------------------------------------------------------------------------------


def main(drift_only=False):
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    temp = corner_temp()
    print(f"osc bench at {sr.CORNER}, vdd = {VDD}, temp = {temp:g}")
    others = [-40.0, 125.0] if -40 < temp < 125 else ([-40.0] if temp >= 125 else [125.0])
    if drift_only:
        # the band rule at N = 24 reads only the bands it visits
        here = rule_curves(24 * FREF / 1e9)
    else:
        here = ring_points("ring_curves", RING_MV)
        other = {T: ring_points(f"ring_t{'m' if T < 0 else 'p'}{abs(T):.0f}", EDGE_MV, T) for T in others}
        try:
            ring_figures(here, other)
        except ValueError as exc:
            raise BenchError(f"ring curves: {exc}") from None

    bands = {}
    for n in (24,) if drift_only else NS:
        try:
            bands[n], steps = om.band_by_rule(here, n * FREF / 1e9, VL, VH)
        except ValueError as exc:
            raise BenchError(f"band rule at N = {n}: {exc}") from None
        fig(f"band_n{n}_ring_rule_steps", steps, "d")

    v24, f24 = here[bands[24]]
    code, mid24 = trim(bands[24], om.vtune_for(v24, f24, 6.0))
    f_trim24 = mid24[0]
    # WHI or WLO set at VMID at the kept code (the transistor block, not the ring's curves): the
    # logic steps the band; f(VMID) is the converter's and holds, so N = 24 then runs at VMID too
    nb = bands[24] + 1 if mid24[2] and bands[24] < 7 else (bands[24] - 1 if mid24[3] and bands[24] > 0 else None)
    if nb is not None:
        print(f"# N = 24: WHI/WLO set at VMID in band {bands[24]} at the kept code; band {nb}")
        fig("band_n24_search_input", bands[24], "d")
        bands[24] = nb
        mid24 = None

    # f's drift after FRST's release: a bench of its own (oscdrift), so that its long deck runs
    # beside this one and a failure there leaves the block's other rows standing
    if drift_only:
        if bands[24] not in here:
            here.update(ring_points(f"ring_curves_b{bands[24]}", RING_MV, bands=(bands[24],)))
        frst_drift(code, bands[24], here)
        fig("cost_oscdrift_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu0, ".1f")
        return

    res = {}
    for n in NS:
        fig(f"band_n{n}_input", bands[n], "d")
        r = n_run(n, code, bands[n], here, at_vmid=mid24 if n == 24 else None)
        nb = redo_band(n, bands[n], r, here) if not (n == 24 and mid24) else None
        if nb is not None:
            print(f"# N = {n}: WHI/WLO set at VMID in band {bands[n]}; run again in band {nb}")
            bands[n] = nb
            fig(f"band_n{n}_input_second", nb, "d")
            r = n_run(n, code, nb, here, tag=f"n{n}_b{nb}")
        # the logic trims again after a change of N (second review case 3): where f(VMID) lies more
        # than half a step (2.35 %) from N*fref at the searched code, the code the converter's law
        # predicts is run too, and the nearer of the two is kept
        c_n = code
        if n != 24 and om.residual_pct(r["mid"][0], r["target"]) > RESIDUAL_MAX_PCT:
            try:
                c_try = om.predicted_code({code: r["mid"][0]}, r["target"])
            except ValueError as exc:
                raise BenchError(f"N = {n}: {exc}") from None
            if c_try != code:
                r2 = n_run(n, c_try, bands[n], here, tag=f"n{n}_c{c_try}")
                c_n = om.nearest_code({code: r["mid"][0], c_try: r2["mid"][0]}, r["target"])
                r = r2 if c_n == c_try else r
        fig(f"trim_code_n{n}_input", c_n, "d")
        res[n] = r
        if n == 24 and not r["kosc"] > 0:
            k = r["kosc"] / 1e9
            fig("gain_max_ghz_per_v", k, ".4f")
            fig("gain_min_ghz_per_v", k, ".4f")
            print("# the block's gain at N = 24 is not positive (f falls as VCTRL rises: design review R6):"
                  " the bench stops here; not measured: N = 20 and 30, f_low_ghz, f_high_ghz, fll_bw_mhz,"
                  " fll_overshoot_pct, the trim residual and VCTRL margin rows, case 4, case 2 and P2")
            fig("cost_osc_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu0, ".1f")
            return

    gains = [res[n]["kosc"] / 1e9 for n in NS]
    fig("gain_max_ghz_per_v", max(gains), ".4f")
    fig("gain_min_ghz_per_v", min(gains), ".4f")
    fig("fll_bw_mhz", min(res[n].get("bw", 0.0) for n in NS) / 1e6, ".2f")
    fig("fll_overshoot_pct", max(res[n].get("ovs", float("inf")) for n in NS), ".2f")
    resid, margin = [], []
    for n in NS:
        r = res[n]
        rp = om.residual_pct(r["mid"][0], r["target"])
        try:
            vc = om.lock_vctrl([VMID - DV, VMID, VMID + DV], [r["lo"][0], r["mid"][0], r["hi"][0]], r["target"])
        except ValueError:
            # f(VMID) outside f(VMID - 0.1)..f(VMID + 0.1): the ends' line alone (printed)
            try:
                vc = om.lock_vctrl([VMID - DV, VMID + DV], [r["lo"][0], r["hi"][0]], r["target"])
            except ValueError as exc:
                raise BenchError(f"N = {n}: {exc}") from None
            fig(f"osc_n{n}_vctrl_lock_from_ends", 1, "d")
        mg = om.window_margin(vc, VMID - DV, VMID + DV)
        resid.append(rp)
        margin.append(mg)
        fig(f"osc_n{n}_trim_residual_pct", rp, ".3f")
        fig(f"osc_n{n}_vctrl_lock_v", vc, ".5f")
        fig(f"osc_n{n}_vctrl_margin_mv", mg * 1e3, ".2f")
    fig("osc_trim_residual_max_pct", max(resid), ".3f")
    fig("osc_vctrl_margin_min_mv", min(margin) * 1e3, ".2f")
    lo, hi = res[20]["lo"], res[30]["hi"]
    fig("f_low_ghz", lo[0] / 1e9, ".4f")
    fig("f_high_ghz", hi[0] / 1e9, ".4f")
    fig("osc_f_low_vtune_v", lo[1], ".4f")
    fig("osc_f_high_vtune_v", hi[1], ".4f")
    fig("osc_f_low_vtune_margin_mv", om.window_margin(lo[1], VL, VH) * 1e3, ".2f")
    fig("osc_f_high_vtune_margin_mv", om.window_margin(hi[1], VL, VH) * 1e3, ".2f")

    # 5. case 4: band kept across temperature; the N whose VTUNE lands nearest VLL or VHH there
    best = None
    for T, curves in other.items():
        for n in NS:
            v, g = curves[bands[n]]
            if not g[1] > g[0]:
                raise BenchError(f"ring at {T:g} C, band {bands[n]}: f(VHH) not above f(VLL)")
            vt = VLL + (n * FREF / 1e9 - g[0]) * (VHH - VLL) / (g[1] - g[0])   # linear between the two points
            d = min(vt - VLL, VHH - vt)
            if best is None or d < best[0]:
                best = (d, T, n, vt)
    _, T4, n4, vt4 = best
    fig("osc_case4_temp_input_c", T4, ".0f")
    fig("osc_case4_n_input", n4, "d")
    fig("osc_case4_band_input", bands[n4], "d")
    # the start: VTUNE where the ring's two points at that temperature put N*fref, held inside VLL..VHH
    v4s = min(VHH, max(VLL, vt4))
    fig("osc_case4_vtune_start_input_v", v4s, ".4f")
    t, s, ends = block_run("osc_case4", n4 // 2, code, bands[n4], [(-DV, FIRST), (DV, 8e-9)], v4s,
                           n4 * FREF, T4)
    osc_e = edges(t, s, "osc")
    lo4 = read_window("case 4", t, s, ends[0], osc_e)
    hi4 = read_window("case 4", t, s, ends[1], osc_e)
    for key, r in (("lo", lo4), ("hi", hi4)):
        fig(f"osc_case4_f_{key}_ghz", r[0] / 1e9, ".5f")
        fig(f"osc_case4_vtune_{key}_v", r[1], ".4f")
    fig("osc_case4_kosc_ghz_per_v", om.kosc(VMID - DV, lo4[0], VMID + DV, hi4[0]) / 1e9, ".4f")
    rise, bw, ovs = step_figures("case 4", t, s, ends[0], ends[1], lo4[0], hi4[0])
    fig("osc_case4_step_rise_10_90_ns", rise * 1e9, ".3f")
    fig("osc_case4_fll_bw_mhz", bw / 1e6, ".2f")
    fig("osc_case4_overshoot_pct", ovs, ".2f")

    # 6. case 2 and P2
    case2_p2(code, bands[24], f_trim24)

    fig("cost_osc_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu0, ".1f")


if __name__ == "__main__":
    try:
        main(drift_only=sys.argv[1:] == ["drift"])
    except BenchError as exc:
        print(f"osc bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
