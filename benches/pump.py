#!/usr/bin/env python3
"""Bench `pump`: PFD, pump and filter switch over 32 mismatch seeds, each pump fed by its own seeded
bias leaf; static phase error, UP/DN mismatch and the spread of Icp."""
import os
import resource
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import spicerun as lp  # noqa: E402
import pllmodel as model  # noqa: E402
import pumpmeas as pm  # noqa: E402

fig = lp.fig
BenchError = lp.BenchError

CELLS = ("pfd", "cp", "lf", "bias")
GROUP = 3                      # seeds (the nominal counted) a set of decks
SEEDS = 32
SIGMA = 0.015                  # V, delvtrand on every transistor instance (known traps, signoff)
M = 12                         # N = 24
VMID = lp.VMID
WINDOW = 0.1                   # VCTRL's window, VMID +- 0.1 V (design review R4)
DOFF = 20e-12                  # the offset step of the charge-versus-offset line
T0 = 3.4e-9                    # first REF rising edge (REF and FB fall 2 ns before it; 1.1 ns of settling first)
TREF = lp.TREF
TEDGE = 16e-12                 # REF and FB edges (the pfd deck's 15 ps, on the breakpoint grid)
STEP_SCALE = float(os.environ.get("PUMP_STEP_SCALE", "1"))
TFINE = 2e-12 * STEP_SCALE     # breakpoint spacing in the edge windows (steps of 0.2 to 1.6 ps)
TMAX = 50e-12 * STEP_SCALE
FINE = (-6e-12, 140e-12)       # fine-step window about the rising edges of REF and FB (the reset
                               # and the switches' turn-off end within it at ss; 80 ps ended too soon)
FINE_FALL = (-4e-12, 40e-12)   # and about each falling edge
START = 40e-12                 # and from the start from the operating point (uic)
KOSC = 3.75e9                  # Hz/V, the oscillator block's gain budget; sets only the bandwidth ratio's
                               # small Kosc dependence (see bw_ratio)
N_DIV = 24
R_LF, C1_LF, C2_LF = 6e3, 103e-12, 2.2e-12   # the lf leaf's values, times rscale and cscale
SETTLE = 3                     # zero-offset cycles after a reset cycle
WIN_LEAD = 0.3e-9              # a cycle's charge window starts this long before REF's falling edge

HEAD_OPTS = ".option method=trap\n"
SHUNT = ("* operating-point and DC decks only: a 1 GOhm shunt on every node (at most 0.7 nA); at -40 C\n"
         "* the pump's off switches leave nodes with no conductance and the operating point is singular\n"
         ".option rshunt=1e9\n")


def head(title):
    return f"* {title}\n.include {lp.HEADER}\n.include {lp.NETLIST}\n" + HEAD_OPTS


def check_filter(net):
    """The filter values the model uses are the lf leaf's."""
    body = " ".join(pm.subckt_body(net, "lf")).lower()
    for v in ("{6k*rscale}", "{103p*cscale}", "{2.2p*cscale}"):
        if v not in body:
            raise BenchError(f"lf leaf: {v} not found; the model's filter values no longer match it")


def mismatch_cells():
    """Per-seed copies CELL_sNN of pfd, cp, lf and bias, delvtrand on every transistor instance, and
    the nominal copies CELL_nom. Returns ({tag: text}, {cell: instance count})."""
    net = open(lp.NETLIST).read()
    check_filter(net)
    bodies = {c: pm.subckt_body(net, c) for c in CELLS}
    counts = {c: len(pm.transistor_lines(b)) for c, b in bodies.items()}
    total = sum(counts.values())
    out = {"nom": "* nominal: no offsets\n" + "".join(
        pm.with_delvtrand(bodies[c], f"{c}_nom", np.zeros(counts[c])) for c in CELLS)}
    for k in range(SEEDS):
        dv = pm.draw_delvt(k, total, SIGMA)
        j = 0
        parts = [f"* seed {pm.seed_name(k)}: default_rng({k}), N(0, {SIGMA * 1e3:g} mV), {total} instances\n"]
        for c in CELLS:
            parts.append(pm.with_delvtrand(bodies[c], f"{c}_s{k:02d}", dv[j:j + counts[c]]))
            j += counts[c]
        out[f"s{k:02d}"] = "".join(parts)
    return out, counts


def tags():
    return ["nom"] + [f"s{k:02d}" for k in range(SEEDS)]


def groups():
    """The tags in groups of GROUP, one set of decks a group: ngspice's time a device and step
    grows with the deck's size (33 pumps in one DC deck took 64 times the CPU of 3)."""
    t = tags()
    return [t[k:k + GROUP] for k in range(0, len(t), GROUP)]


def m_levels():
    return lp.m_sources(M)


IBIAS = {}                     # tag: the current its own bias leaf drives into its pump (A)
SWEPT_UP = []                  # seeds whose DC sweep ran again from the window's foot up
BIAS_PINS = "Ven en 0 {vdd}\nVfast fast 0 0\n"
BIAS_GUESS = {}                # the nominal bias's and pump's nodes at their operating point


def bias_line(c, t):
    """Copy c's own bias leaf of tag t driving ib_c; IBGM into a source at its receiver's level."""
    return (f"Xb_{c} en fast ib_{c} ig_{c} vref_{c} vmid_{c} vh_{c} vl_{c} vhh_{c} vll_{c} vdd 0 bias_{t}\n"
            f"Vig_{c} ig_{c} 0 {{0.47/0.7*vdd}}\n")


def feed(c, t):
    """IBIAS of copy c: the current tag t's bias leaf gave its pump at the operating point. The
    pump's IBIAS node is its reference diode, which no switch or VCTRL moves (deck pump_feed_check)."""
    return f"Ib_{c} vdd ib_{c} {IBIAS[t]:.12g}\n"


def bias_op(name, cells, t):
    """Operating point of tag t's bias leaf driving tag t's idle pump at VCTRL = VMID; the current
    into the pump's IBIAS (A)."""
    circuit = (cells + "Vdd vdd 0 {vdd}\nVhi hi 0 {vdd}\n" + BIAS_PINS + m_levels() + f"Vc vc 0 {VMID:.6g}\n" +
               bias_line("b", t) + "Vib ib_b ib_p 0\n" + f"Xi_{t} 0 hi 0 hi m3 m2 m1 m0 ib_p vc vdd 0 cp_{t}\n")
    tail = SHUNT + ".option klu\n.control\nset numdgt=15\nop\nlet ib = i(vib)\necho \"pump_ibias = $&ib\"\nprint all\n.endc\n.end\n"
    title = head(f"{name}: operating point of the bias and idle pump of {t}")
    try:
        log = lp.run_deck(name, title + circuit + tail)
    except BenchError:
        if not BIAS_GUESS:
            raise
        # a seed's bias at ff_cold found no operating point with either shunt (singular at its
        # amplifier's tail); its ngspice errors stay in the deck's log
        print(f"# {name}: no operating point (see its log); once more from the nominal's as .nodeset", flush=True)
        guess = "".join(f".nodeset v({n.replace('_nom', f'_{t}')})={v:.6g}\n" for n, v in sorted(BIAS_GUESS.items()))
        log = lp.run_deck(name + "_ns", title + circuit + guess + tail)
    figs = lp.pllmeas.parse_figures(log)
    if "pump_ibias" not in figs:
        raise BenchError(f"{name}: the bias's current missing from the log")
    if not figs["pump_ibias"] > 0:
        raise BenchError(f"{name}: the bias drives {figs['pump_ibias']:.4g} A into the pump")
    if t == "nom":
        BIAS_GUESS.update({n: v for n, v in figs.items() if (n.startswith("xb_b.") or n.startswith("xi_nom.")) and "#" not in n})
    return figs["pump_ibias"]


# --------------------------------------------------------------------------------------------
# 1. delvtrand check


def dvt_check():
    text = head("pump_dvt: delvtrand moves the threshold (BSIM-CMG instance parameter)") + """\
Vg g 0 0
Vgp gp 0 0
V0 d0 0 0.05
V1 d1 0 0.05
V2 d2 0 -0.05
V3 d3 0 -0.05
N0 d0 g 0 0 nmos_lvt nfin=1
N1 d1 g 0 0 nmos_lvt nfin=1 delvtrand=0.015
N2 d2 gp 0 0 pmos_lvt nfin=1
N3 d3 gp 0 0 pmos_lvt nfin=1 delvtrand=0.015
.control
dc vg 0 0.7 0.0005
let a = -i(v0)
let b = -i(v1)
meas dc g0 when a=1e-7
meas dc g1 when b=1e-7
let sn = (g0 - g1)*1000
echo "dvt_n_mv = $&sn"
dc vgp 0 -0.7 -0.0005
let a = i(v2)
let b = i(v3)
meas dc g2 when a=1e-7
meas dc g3 when b=1e-7
let sp = (g3 - g2)*1000
echo "dvt_p_mv = $&sp"
.endc
.end
"""
    figs = lp.pllmeas.parse_figures(lp.run_deck("pump_dvt", text))
    for n in ("dvt_n_mv", "dvt_p_mv"):
        if n not in figs:
            raise BenchError(f"pump_dvt: {n} missing (a failed measure)")
        # +15 mV of delvtrand lowers |Vth| by 15 mV: the gate needs 15 mV less at a fixed current
        if abs(figs[n] - 15.0) > 0.5:
            raise BenchError(f"pump_dvt: delvtrand = 15 mV moved the gate voltage by {figs[n]:.3f} mV")
        fig(f"pump_{n}", figs[n], ".4f")


# --------------------------------------------------------------------------------------------
# 2. static UP and DN currents


def dc_deck(name, cells, tags_, upward=False, own_bias=False):
    """Static UP and DN currents at M = 12 over VCTRL's window: an idle copy of each pump sets VBP
    and DUM; a copy with UP on and one with DN on hold both at the idle copy's values. The sweep
    runs from the window's top down, or from its foot up (`upward`). `own_bias`: each copy fed by
    its own bias leaf instead of the current the seed's bias gave at the operating point."""
    supply = bias_line if own_bias else feed
    lines = [head(f"{name}: static UP and DN currents of the pumps of {', '.join(tags_)} over VCTRL's window"),
             cells,
             "Vdd vdd 0 {vdd}\nVhi hi 0 {vdd}\n" + (BIAS_PINS if own_bias else "") +
             (f"Vbot vbot 0 {VMID - WINDOW:.6g}\nVs vc vbot 0\n" if upward else
              f"Vtop vtop 0 {VMID + WINDOW:.6g}\nVs vtop vc 0\n"),
             m_levels()]
    for t in tags_:
        lines.append(supply(f"i{t}", t) + f"Xi_{t} 0 hi 0 hi m3 m2 m1 m0 ib_i{t} vc vdd 0 cp_{t}\n")
        for side, pins in (("u", "hi 0 0 hi"), ("d", "0 hi hi 0")):
            c = f"{side}{t}"
            lines.append(supply(c, t) + f"Vm{side}_{t} vc{side}_{t} vc 0\n"
                         f"X{side}_{t} {pins} m3 m2 m1 m0 ib_{c} vc{side}_{t} vdd 0 cp_{t}\n"
                         f"E{side}b_{t} x{side}_{t}.vbp 0 xi_{t}.vbp 0 1\n"
                         f"E{side}d_{t} x{side}_{t}.dum 0 xi_{t}.dum 0 1\n")
    save = " ".join(f"i(vmu_{t}) i(vmd_{t}) v(xi_{t}.dum)" for t in tags_)
    # the sweep runs from the window's top down (VCTRL = VMID + 0.1 - vs): at ss_cold a seed's
    # first operating point at the bottom failed, and from the top each point starts from its neighbour
    lines.append(SHUNT + ".option klu\n.control\nset numdgt=15\nset wr_singlescale\nset wr_vecnames\n"
                 f"dc vs 0 {2 * WINDOW + 1e-6:.6g} 0.01\n"
                 f"wrdata {name}.txt {save}\n.endc\n.end\n")
    lp.run_deck(name, "".join(lines))
    x, cols = lp.wr(f"{name}.txt")
    if upward:
        # VCTRL = VMID - 0.1 + vs here: the points reversed into the top-down order
        x = 2 * WINDOW - x[::-1]
        cols = {k: c[::-1] for k, c in cols.items()}
    if x.size != 21 or abs(x[0]) > 1e-9 or abs(x[-1] - 2 * WINDOW) > 1e-6:
        raise BenchError(f"{name}: the sweep has {x.size} points from {x[0]:.4g} to {x[-1]:.4g} V")
    v = VMID + WINDOW - x
    out = {}
    for t in tags_:
        # the meter sits between the pump's VCTRL pin and the source: UP's current flows out of the
        # pump into the pin, i.e. into the meter's + terminal
        up = cols[f"i(vmu_{t})"]
        dn = -cols[f"i(vmd_{t})"]
        dummy = cols[f"v(xi_{t}.dum)"] - v
        try:
            out[t] = (up, dn, pm.updn_mismatch_pct(up, dn), dummy)
        except ValueError as exc:
            raise BenchError(f"{name} {t}: {exc}") from None
    return v, out


# --------------------------------------------------------------------------------------------
# 3. net charge a cycle


def clock_pwl(edges):
    """REF or FB: high from the operating point (the PFD's reset then holds UP and DN low, a unique
    state; from REF and FB low a seed's detector can start with UP latched), falling half a cycle
    before each rising edge in `edges`, rising there; 15 ps edges."""
    pts = ["0 {vdd}"]
    for t in edges:
        pts += [f"{t - TREF / 2:.6e} {{vdd}}", f"{t - TREF / 2 + TEDGE:.6e} 0",
                f"{t:.6e} 0", f"{t + TEDGE:.6e} {{vdd}}"]
    return " ".join(pts)


def fine_pwl(edges, d_lo, d_hi, tfine, tmax):
    """Breakpoints every TFINE over the windows about each falling and rising edge of REF and FB
    (FB's offsets within d_lo..d_hi), then at spacings doubling from TFINE up to TMAX: ngspice lands
    on each and restarts its step below the next spacing, which forces fine steps in the windows
    alone and lets the step grow gently after them (a step that grew freely after the window ended
    in "Timestep too small" at ss_hot). The windows start and end on the grid of TFINE."""
    pts = []
    wins = [(0.0, 0.0, START)]                      # the start from the operating point
    for t in edges:
        wins.append((t - TREF / 2, min(0.0, d_lo) + FINE_FALL[0], max(0.0, d_hi) + FINE_FALL[1]))
        wins.append((t, min(0.0, d_lo) + FINE[0], max(0.0, d_hi) + FINE[1]))
    for t0, a, b in wins:
        n = int(round((b - a) / tfine))
        tk = [t0 + a + j * tfine for j in range(n + 1)]
        step = 2 * tfine
        while step <= tmax:
            tk.append(tk[-1] + step)
            step *= 2
        pts += [f"{x:.6e} {(j % 2) * 1e-3:g}" for j, x in enumerate(tk)]
    return " ".join(pts)


def on_grid(d):
    """An offset rounded to the breakpoint grid (so FB's edges add no breakpoints of their own)."""
    return round(d / TFINE) * TFINE


def points():
    return [("lo", VMID - WINDOW), ("mid", VMID), ("hi", VMID + WINDOW)]


def copies(tags_, own_fb=False):
    """PFD, pump and preset switch of each tag (seed) at each VCTRL point, VCTRL held by Vh_C; FB
    shared, or each copy's own fb_C."""
    out = []
    for t in tags_:
        for p, vc in points():
            c = f"{t}_{p}"
            fb = f"fb_{c}" if own_fb else "fb"
            out.append(feed(c, t) +
                       f"Xp_{c} ref {fb} 0 up_{c} upb_{c} dn_{c} dnb_{c} vdd 0 pfd_{t}\n"
                       f"Xc_{c} up_{c} upb_{c} dn_{c} dnb_{c} m3 m2 m1 m0 ib_{c} vc_{c} vdd 0 cp_{t}\n"
                       f"Xl_{c} vc_{c} vmid pre 0 lf_{t}\n"
                       f"Vh_{c} vc_{c} 0 {vc:.6g}\n")
    return "".join(out)


FIXED = "Vdd vdd 0 {vdd}\nVmid vmid 0 " + f"{VMID:.6g}\nVpre pre 0 0\n"


def group_op(name, cells, tags_):
    """Operating point of a group's copies with REF and FB high (the PFD's reset holds UP and DN
    low, a unique state), with a 1 GOhm shunt on every node in this deck only: at -40 C the
    operating point of a group without it failed (singular matrix at the pump's off switches,
    gmin stepping failing). Returns ({node: V} of the nodes that no source sets, for `.ic`, and the
    copies whose detector holds UP or DN high there)."""
    circuit = cells + FIXED + m_levels() + "Vref ref 0 {vdd}\nVfb fb 0 {vdd}\n" + copies(tags_)
    log = lp.run_deck(name, head(f"{name}: operating point of the PFD and pump of {', '.join(tags_)}, "
                                 "REF and FB high") + circuit + SHUNT +
                      ".option klu\n.control\nset numdgt=15\nop\nprint all\n.endc\n.end\n")
    nodes = {n: v for n, v in lp.pllmeas.parse_figures(log).items() if not n.endswith("#branch")}
    for line in circuit.splitlines():
        tok = line.split()
        if len(tok) >= 3 and tok[0][0] in "vV":
            nodes.pop(tok[1].lower(), None)
    latched = []
    for t in tags_:
        for p, _ in points():
            for n in (f"up_{t}_{p}", f"dn_{t}_{p}"):
                if n not in nodes:
                    raise BenchError(f"{name}: v({n}) missing from the log")
                if nodes[n] > 0.1 * lp.VDD:
                    latched.append(n)
    return nodes, latched


def tran_deck(name, cells, tags_, offsets, op_nodes, scale=1.0, reset=False):
    """One reference cycle a offset, every copy of `tags_` at the three VCTRL points. `offsets`:
    one list of FB offsets (t_FB - t_REF, one a cycle) shared by all copies through one FB, or
    {copy: [offsets]} with an FB source a copy. Returns ({copy: [charge of each cycle]}, t, cols)."""
    shared = not isinstance(offsets, dict)
    per = {f"{t}_{p}": list(offsets) for t in tags_ for p, _ in points()} if shared else offsets
    ncyc = {len(v) for v in per.values()}
    if len(ncyc) != 1:
        raise BenchError(f"{name}: copies with different numbers of cycles")
    ncyc = ncyc.pop()
    # where a detector started latched: a reset cycle, REF and FB rising together, and SETTLE more
    # like it, because the pulse from the start (3.4 ns) drives DUM far off and the dummy loop
    # needs them (seed s01 at ss_cold read 46.9, -15.1 and -23.5 ps one cycle after the reset and
    # 5.4, 5.7 and 4.9 ps three cycles later)
    pre = [T0 + k * TREF for k in range(1 + SETTLE)] if reset else []
    ref_t = [T0 + (k + len(pre)) * TREF for k in range(ncyc)]
    t_stop = ref_t[-1] + TREF / 2 - WIN_LEAD   # the last cycle's window ends here
    all_d = [d for v in per.values() for d in v]
    if max(abs(d) for d in all_d) > WIN_LEAD - 20e-12:
        raise BenchError(f"{name}: an FB offset beyond {(WIN_LEAD - 20e-12) * 1e12:g} ps (FB's falling edge would "
                         "leave its cycle's charge window)")
    tfine, tmax = TFINE * scale, TMAX * scale
    if shared:
        fb_src = f"Vfb fb 0 pwl({clock_pwl(pre + [t + d for t, d in zip(ref_t, offsets)])})\n"
        what = f"offsets {', '.join(f'{d * 1e12:+g}' for d in offsets)} ps"
    else:
        fb_src = "".join(f"Vfb_{c} fb_{c} 0 pwl({clock_pwl(pre + [t + d for t, d in zip(ref_t, v)])})\n"
                         for c, v in per.items())
        what = "each copy's own FB offset"
    lines = [head(f"{name}: net charge a reference cycle at {what}; copies {', '.join(tags_)}; "
                  "VCTRL at VMID - 0.1, VMID, VMID + 0.1 V"), cells, FIXED, m_levels(),
             f"Vref ref 0 pwl({clock_pwl(pre + ref_t)})\n", fb_src,
             f"* breakpoints every {tfine * 1e12:.3f} ps about each edge of REF and FB\n",
             f"Vfine fine 0 pwl({fine_pwl(pre + ref_t, min(all_d), max(all_d), tfine, tmax)})\nRfine fine 0 1meg\n",
             copies(tags_, own_fb=not shared)]
    save = ["v(ref)"] + (["v(fb)"] if shared else [])
    for t in tags_:
        for p, _ in points():
            save += [f"i(vh_{t}_{p})", f"v(up_{t}_{p})", f"v(dn_{t}_{p})"]
    lines.append("* the start: the group's operating point (its own deck, REF and FB high, with the shunt),\n"
                 "* node by node (uic; no shunt here); the devices' inner nodes settle in the 0.6 ns before\n"
                 "* the first charge window (at -40 C the operating point without the shunt is singular)\n"
                 + "".join(f".ic v({n})={v:.12g}\n" for n, v in sorted(op_nodes.items())) + ".option klu\n")
    lines.append(f".tran {tfine:.3e} {t_stop:.6e} 0 {tmax:.3e} uic\n"
                 ".control\nset numdgt=15\nset wr_singlescale\nset wr_vecnames\nrun\nrusage all\n"
                 f"wrdata {name}.txt {' '.join(save)}\n.endc\n.end\n")
    try:
        lp.run_deck(name, "".join(lines))
    except BenchError as exc:
        # a transient that ends in "Timestep too small" is run again once at half the steps (printed)
        if scale < 1 or "timestep too small" not in str(exc).lower():
            raise
        print(f"# {name}: the transient stopped short (see its log); run again at half the steps")
        fig(f"retry_{name}_step_scale", scale / 2, ".3g")
        return tran_deck(name + "_half", cells, tags_, offsets, op_nodes, scale / 2, reset)
    t, cols = lp.wr(f"{name}.txt")
    if t[-1] < t_stop * (1 - 1e-9):
        raise BenchError(f"{name}: the run ended at {t[-1]:.4g} s, before {t_stop:.4g} s")
    res = {}
    h = lp.VDD / 2
    # the last window ends at t_stop, which ngspice's last point meets within rounding
    wins = [(te - TREF / 2 - WIN_LEAD, min(te + TREF / 2 - WIN_LEAD, t[-1])) for te in ref_t]
    for tg in tags_:
        for p, _ in points():
            c = f"{tg}_{p}"
            # a source's current flows into its + terminal: the pump's charge into VCTRL
            i = cols[f"i(vh_{c})"]
            res[c] = [pm.charge(t, i, *w) for w in wins]
            for w in wins:
                try:
                    pm.overlap_width(t, cols[f"v(up_{c})"], cols[f"v(dn_{c})"], h, *w)
                except ValueError as exc:
                    raise BenchError(f"{name} {c}: UP and DN not one reset pulse a cycle: {exc}") from None
    return res, t, cols, ref_t[0]


# --------------------------------------------------------------------------------------------


def run_group(g, tg, cells):
    """The decks of one group of seeds; returns (op nodes, dc, q0, q1, d1, reset pulse or None)."""
    text = "".join(cells[t] for t in tg)
    # operating points and static currents a seed at a time: Newton on a group's deck took up to
    # 17 times the iterations of three separate decks, and at ss_cold one group's found none
    for t in tg:
        IBIAS[t] = bias_op(f"pump_bias_g{g:02d}_{t}", cells[t], t)
    op, latched = {}, []
    for t in tg:
        nodes, high = group_op(f"pump_op_g{g:02d}_{t}", cells[t], [t])
        op.update(nodes)
        latched += high
    reset = bool(latched)
    fig(f"pump_reset_cycle_g{g:02d}", int(reset), "d")
    if reset:
        print(f"# pump_op_g{g:02d}: {', '.join(latched)} high with REF and FB high; a reset cycle first", flush=True)
    # static currents over the window
    dc = {}
    for t in tg:
        try:
            v, one = dc_deck(f"pump_dc_g{g:02d}_{t}", cells[t], [t])
        except BenchError as exc:
            # Newton's luck at the first point: at the window's top a seed at ff_cold found no
            # operating point with either shunt, and one at tt landed on -300 A in the DN copy;
            # from the foot up both found every point
            # ngspice's own words stay in the deck's log: signoff reads an error line on the
            # bench's output as a failed run, and this one is recovered
            print(f"# pump_dc_g{g:02d}_{t}: the sweep did not run to its end (see its log); swept again "
                  "from the window's foot up", flush=True)
            v, one = dc_deck(f"pump_dc_g{g:02d}_{t}_up", cells[t], [t], upward=True)
            SWEPT_UP.append(t)
        dc.update(one)
    at = {p: int(np.argmin(np.abs(v - vc))) for p, vc in points()}
    # two runs: the charge at zero offset, then at an offset near where it cancels (the charge
    # over the static current, on the breakpoint grid); the zero by the secant of the two
    r0, t, cols, t_edge = tran_deck(f"pump_tran0_g{g:02d}", text, tg, (0.0,), op, reset=reset)
    pulse = None
    if "nom" in tg:
        try:
            pulse = pm.overlap_width(t, cols["v(up_nom_mid)"], cols["v(dn_nom_mid)"], lp.VDD / 2,
                                     t_edge - 0.2e-9, t_edge + 1e-9)
        except ValueError as exc:
            raise BenchError(f"pump_tran0 reset pulse: {exc}") from None
    dg = {}
    for c, q in r0.items():
        tt, p = c.rsplit("_", 1)
        try:
            est = pm.offset_from_currents(q[0], dc[tt][0][at[p]], dc[tt][1][at[p]])
        except ValueError as exc:
            raise BenchError(f"pump_tran0 {c}: {exc}") from None
        d = on_grid(est)
        if d == 0:
            d = TFINE if q[0] <= 0 else -TFINE
        dg[c] = [d]
    r1, _, _, _ = tran_deck(f"pump_tran1_g{g:02d}", text, tg, dg, op, reset=reset)
    return op, reset, dc, at, r0, r1, dg, pulse


def bw_ratio(icp, icp_nom):
    """The sampled loop's -3 dB bandwidth at icp over that at icp_nom, both at KOSC. It moves a
    little with Kosc: at tt Icp 15 % low gives 0.862 at 2.4 GHz/V and 0.849 at 3.75, 15 % high
    1.094 and 1.104; the budget's 3.75 spreads it wider than the block's measured 2.4-3.4."""
    def bw(i):
        loop = model.Loop(i, R_LF * lp.RSCALE, C1_LF * lp.CSCALE, C2_LF * lp.CSCALE, KOSC, N_DIV)
        return model.bandwidth_peaking(loop)[0]
    return bw(icp) / bw(icp_nom)


def main():
    print(f"pump bench at {lp.CORNER}, vdd = {lp.VDD}, M = {M}, {SEEDS} seeds, sigma {SIGMA * 1e3:g} mV")
    fig("pump_step_scale_input", STEP_SCALE, ".3g")
    dvt_check()
    cells, counts = mismatch_cells()
    for c in counts:
        fig(f"pump_instances_{c}", counts[c], "d")

    # a group whose decks fail is counted and left out; the rows' figures are then not printed
    dc, res0, res1, d1, failed = {}, {}, {}, {}, []
    for g, tg in enumerate(groups()):
        try:
            op, reset, dcg, at, r0, r1, dg, pulse = run_group(g, tg, cells)
        except BenchError:
            print(f"# group {g:02d} ({', '.join(tg)}) failed: see its decks' logs in the run folder", flush=True)
            failed += tg
            continue
        if pulse is not None:
            op_nom = ({n: v for n, v in op.items() if "_nom_" in n}, reset)
            fig("pump_reset_pulse_nominal_ps", pulse * 1e12, ".4g")
        dc.update(dcg)
        res0.update(r0)
        res1.update(r1)
        d1.update(dg)
    if failed:
        print(f"# failed: {', '.join(failed)}; rows static_phase_error and pump_updn_mismatch not printed")
    seeds = [t for t in tags()[1:] if t not in failed]
    if "nom" in failed or len(seeds) < 2:
        raise BenchError("the nominal copy or every seed failed")

    mis = np.array([dc[s][2] for s in seeds])           # seeds x sweep points
    if not failed:
        fig("pump_updn_mismatch_pct", float(mis.max()), ".4g")
    fig("pump_updn_mismatch_seeds_max_pct", float(mis.max()), ".4g")
    fig("pump_updn_mismatch_rms_pct", pm.rms(mis), ".4g")
    fig("pump_updn_mismatch_nominal_pct", float(dc["nom"][2].max()), ".4g")
    fig("pump_dummy_nominal_max_mv", float(np.abs(dc["nom"][3]).max()) * 1e3, ".4g")
    fig("pump_dummy_seeds_max_mv", float(max(np.abs(dc[s][3]).max() for s in seeds)) * 1e3, ".4g")
    iu = IBIAS["nom"] / 10
    for p, _ in points():
        fig(f"pump_icp_up_err_nominal_{p}_pct", (dc["nom"][0][at[p]] / (M * iu) - 1) * 100, ".4g")
        fig(f"pump_icp_dn_err_nominal_{p}_pct", (dc["nom"][1][at[p]] / (M * iu) - 1) * 100, ".4g")

    # Icp at M = 12 over the seeds (the DN current at VMID) and the bandwidth's ratio to nominal
    icp = np.array([dc[s][1][at["mid"]] for s in seeds])
    icp_nom = dc["nom"][1][at["mid"]]
    try:
        lo, hi, sigma = pm.spread(icp)
        _, _, sigma_bias = pm.spread([IBIAS[s] for s in seeds])
        ratio_lo = bw_ratio(icp.min(), icp_nom)
        ratio_hi = bw_ratio(icp.max(), icp_nom)
    except ValueError as exc:
        raise BenchError(f"Icp's spread or the model: {exc}") from None
    fig("pump_ibias_nominal_ua", IBIAS["nom"] * 1e6, ".5g")
    fig("pump_ibias_sigma_pct", sigma_bias, ".4g")
    fig("pump_icp_nominal_ua", icp_nom * 1e6, ".5g")
    fig("pump_icp_min_ua", icp.min() * 1e6, ".5g")
    fig("pump_icp_max_ua", icp.max() * 1e6, ".5g")
    fig("pump_icp_min_pct", lo, ".4g")
    fig("pump_icp_max_pct", hi, ".4g")
    if not failed:
        fig("pump_icp_sigma_pct", sigma, ".4g")
    fig("pump_icp_seeds_sigma_pct", sigma, ".4g")
    fig("pump_n_input", N_DIV, "d")
    fig("pump_bw_ratio_icp_min", ratio_lo, ".4g")
    fig("pump_bw_ratio_icp_max", ratio_hi, ".4g")

    spe = {}
    for tg in ["nom"] + seeds:
        try:
            for p, _ in points():
                c = f"{tg}_{p}"
                spe[(tg, p)] = pm.secant_zero(res0[c][0], d1[c][0], res1[c][0]) * 1e12
        except ValueError:
            print(f"# {tg}: no zero of the charge (see pump_tran1's log)", flush=True)
            failed.append(tg)
    if "nom" in failed:
        raise BenchError("the nominal copy's charge has no zero")
    seeds = [t for t in seeds if t not in failed]
    for p, _ in points():
        fig(f"pump_q0_nominal_{p}_fc", res0[f"nom_{p}"][0] * 1e15, ".4g")
        fig(f"spe_nominal_{p}_ps", spe[("nom", p)], ".4g")
    fig("pump_offset_step_max_ps_input", max(abs(v[0]) for v in d1.values()) * 1e12, ".4g")
    fig("spe_nominal_ps", max((spe[("nom", p)] for p, _ in points()), key=abs), ".4g")
    arr = np.array([[spe[(s, p)] for p, _ in points()] for s in seeds])
    k, j = np.unravel_index(int(np.argmax(np.abs(arr))), arr.shape)
    if not failed:
        fig("spe_max_ps", float(np.abs(arr).max()), ".4g")
    fig("spe_seeds_max_ps", float(np.abs(arr).max()), ".4g")
    fig("spe_worst_signed_ps", float(arr[k, j]), ".4g")
    fig("spe_worst_seed_input", int(seeds[k][1:]), "d")
    fig("spe_worst_vctrl_v_input", points()[j][1], ".4g")
    fig("spe_rms_ps", pm.rms(arr), ".4g")
    fig("spe_mean_ps", float(arr.mean()), ".4g")
    for jj, (p, _) in enumerate(points()):
        fig(f"spe_rms_{p}_ps", pm.rms(arr[:, jj]), ".4g")
        fig(f"spe_max_{p}_ps", float(np.abs(arr[:, jj]).max()), ".4g")
    for kk, tg in enumerate(seeds):
        fig(f"spe_{pm.seed_name(int(tg[1:]))}_max_ps", float(np.abs(arr[kk]).max()), ".4g")

    # the method's check on the nominal: three offsets 0, +20, -20 ps, the zero of the line on the
    # side the charge points to (a wider step than the secant's)
    res3, _, _, _ = tran_deck("pump_slope", cells["nom"], ["nom"], (0.0, DOFF, -DOFF), op_nom[0],
                              reset=op_nom[1])
    for p, _ in points():
        q0, qp, qm = res3[f"nom_{p}"]
        try:
            d3, s_up, s_dn = pm.zero_offset(q0, qp, qm, DOFF)
        except ValueError as exc:
            raise BenchError(f"pump_slope nom_{p}: {exc}") from None
        fig(f"spe_nominal_3offsets_{p}_ps", d3 * 1e12, ".4g")
        fig(f"pump_slope_up_over_static_{p}", s_up / dc["nom"][0][at[p]], ".4g")
        fig(f"pump_slope_dn_over_static_{p}", s_dn / dc["nom"][1][at[p]], ".4g")

    # the current feed against the nominal's own bias leaf in each copy of the sweep
    v, own = dc_deck("pump_feed_check", cells["nom"], ["nom"], own_bias=True)
    j = int(np.argmin(np.abs(v - VMID)))
    fig("pump_feed_check_icp_pct", (own["nom"][1][j] / icp_nom - 1) * 100, ".3g")
    fig("pump_feed_check_mismatch_max_pct", float(own["nom"][2].max()), ".4g")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    fig("cost_pump_total_cpu_s", cpu, ".1f")
    fig("pump_seeds_failed_total", len([t for t in failed if t != "nom"]), "d")
    fig("pump_dc_swept_up_total", len(SWEPT_UP), "d")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as exc:
        print(f"pump bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
