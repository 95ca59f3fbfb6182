"""The model's short block decks, and bench `model` (architecture, Sign-off and benches; design
review R1, R3, R8).

Each function writes one short plain ngspice deck through the loop bench's helpers (`lp`, the
module benches/loop.py, passed in: deck_head, run_deck, start_from_op, the sources) at the corner
of the run, on the leaves' transistors, and returns the block figures the model needs; each prints
them as figures. Nothing is shared with another bench or run.

  icp_per_m      cp fed by the bias leaf's IBIAS, VCTRL held at the bias's VMID, M = 10, 12, 15,
                 UP held on, then DN held on (operating points): Icp/M and the UP/DN split
  filter_fit     lf, .ac into VCTRL (PRESET low), R, C1, C2 fitted to Z(f) as the corner scales them
  pfd_delay      pfd, REF and FB together for two cycles: REF to UP (the pump's charge starts then)
                 and the reset pulse (UP and DN both high)
  vctrl_ripple   bias, pfd, cp (M = 12) and lf with REF = FB (the loop in lock): VCTRL's component
                 at fref over the last four of six cycles, its linear drift removed
  vref_settle    bias from EN with FAST held, as the logic runs it: VREF within 0.5 % of its final
  fll_step       the oscillator block (behavioural ring on the corner's table, the rest transistors)
                 released from reset, VCTRL stepped from VMID - 25 mV to VMID + 25 mV once settled:
                 the frequency's step response (over CK8's period) and its 10-90 % bandwidth
  band_edges     the ring (as loaded in the block) at VL and VH in every band: the lock run's bands
  cf_cint        Cf and Cint of one slice at a trim code, from the netlists of f2v and integ (their
                 ratio does not move with cscale)

bench_model(lp) runs them, loop's search and Kosc pair, H5's noise decks (benches/noise.py) and
the logic's lock runner (benches/logic.py lock), and the model (benches/pllmodel.py).
"""
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import pllmodel as pm  # noqa: E402

FREF = 250e6
M_LIST = (10, 12, 15)
DV_STEP = 0.025          # the FLL step: VCTRL from VMID - 25 mV to VMID + 25 mV (as loop's Kosc pair)
T_STEP_AT = 22e-9        # the step, 21 ns after the release from reset (loop's Kosc runs read 20-30 ns)


def _figs(lp, log, names, deck):
    figs = lp.pllmeas.parse_figures(log)
    missing = [n for n in names if n not in figs]
    if missing:
        raise lp.BenchError(f"{deck}: {', '.join(missing)} missing from the log")
    return figs


def _bias_line(lp, name="xb"):
    """The bias leaf with its reference currents into sources at their receivers' levels (0.37 and
    0.47 V at 0.70 V, as the bias bench), EN and FAST from sources en and fast."""
    return (f"X{name[1:]} en fast ibias ibgm vref vmid vh vl vhh vll vdd 0 bias\n"
            "Vig ibgm 0 {0.47/0.7*vdd}\n")


# --------------------------------------------------------------------------------------------
# pump current per M


def icp_per_m(lp):
    """Icp per unit of M (A), mean over M = 10, 12, 15 and UP/DN; prints each current and the split
    (UP - DN)/mean. The pump's IBIAS comes from the bias leaf (Icp*R free of R spread)."""
    deck = lp.deck_head("pump current per M: cp fed by the bias, VCTRL at VMID") + lp.SUPPLY + (
        "Ven en 0 {vdd}\nVfast fast 0 {vdd}\n" + _bias_line(lp) +
        "Vup up 0 {vdd}\nVupb upb 0 0\nVdn dn 0 0\nVdnb dnb 0 {vdd}\n" + lp.m_sources(12) +
        "* VCTRL held at VMID's level by a source (the bias's VMID follower does not carry a pump's\n"
        "* current: it moved 50-300 mV); I(Vmeas) > 0: current out of the pump into VCTRL (UP)\n"
        "Vmeas vctrl 0 {0.35/0.7*vdd}\nXcp up upb dn dnb m3 m2 m1 m0 ibias vctrl vdd 0 cp\n"
        ".control\nset numdgt=12\nlet vd = @vdd[dc]\nset vdv = \"$&vd\"\n")
    for m in M_LIST:
        for k in (3, 2, 1, 0):
            deck += f"alter vm{k} dc = {'$vdv' if (m >> k) & 1 else '0'}\n"
        for tag, (u, d) in (("up", (1, 0)), ("dn", (0, 1))):
            deck += (f"alter vup dc = {'$vdv' if u else '0'}\nalter vupb dc = {'0' if u else '$vdv'}\n"
                     f"alter vdn dc = {'$vdv' if d else '0'}\nalter vdnb dc = {'0' if d else '$vdv'}\n"
                     "op\n" + ("let ii = i(vmeas)\n" if u else "let ii = -i(vmeas)\n") +
                     f"echo \"icp_{tag}_m{m}_a = $&ii\"\ndestroy all\n")
    deck += ".endc\n.end\n"
    names = [f"icp_{t}_m{m}_a" for m in M_LIST for t in ("up", "dn")]
    figs = _figs(lp, lp.run_deck("blk_icp", deck), names, "blk_icp")
    per = []
    out = {}
    for m in M_LIST:
        up, dn = figs[f"icp_up_m{m}_a"], figs[f"icp_dn_m{m}_a"]
        if not (up > 0 and dn > 0):
            raise lp.BenchError(f"blk_icp: M = {m}: UP {up:.3e} A, DN {dn:.3e} A (a pump current <= 0)")
        lp.fig(f"icp_up_m{m}_ua", up * 1e6, ".4f")
        lp.fig(f"icp_dn_m{m}_ua", dn * 1e6, ".4f")
        lp.fig(f"icp_updn_split_m{m}_pct", 200 * (up - dn) / (up + dn), ".3f")
        out[m] = (up + dn) / 2
        per.append(out[m] / m)
    icp_m = float(np.mean(per))
    lp.fig("icp_per_m_ua", icp_m * 1e6, ".5f")
    lp.fig("icp_per_m_spread_pct", 100 * (max(per) - min(per)) / icp_m, ".3f")
    return icp_m, out


# --------------------------------------------------------------------------------------------
# the filter


def filter_fit(lp):
    """R, C1, C2 (Ohm, F) fitted to the lf leaf's impedance at VCTRL (PRESET low), 1 kHz..1 GHz,
    20 points a decade: least squares on log|Z| and phase of Z = (1 + sRC1)/(s(C1+C2)(1 + sRC1C2/(C1+C2)))."""
    from scipy.optimize import least_squares
    deck = lp.deck_head("loop filter: impedance at VCTRL, preset open") + lp.SUPPLY + (
        "Vmid vmid 0 {0.35/0.7*vdd}\nVpre pre 0 0\nIac 0 vctrl dc 0 ac 1\n"
        "X1 vctrl vmid pre 0 lf\n.control\nset numdgt=15\nset wr_singlescale\n"
        "ac dec 20 1k 1g\nwrdata blk_lf.txt real(v(vctrl)) imag(v(vctrl))\n.endc\n.end\n")
    lp.run_deck("blk_lf", deck)
    try:
        t, cols = lp.pllmeas.read_wrdata(os.path.join(lp.RUN, "blk_lf.txt"), singlescale=True)
    except (OSError, ValueError) as exc:
        raise lp.BenchError(f"blk_lf: {exc}") from None
    f = np.asarray(t)
    z = np.asarray(cols[0]) + 1j * np.asarray(cols[1])
    if len(f) < 100 or not np.all(np.isfinite(z)):
        raise lp.BenchError(f"blk_lf: {len(f)} points, or a non-finite impedance")
    s = 2j * math.pi * f

    def resid(p):
        r, c1, c2 = np.exp(p)
        zm = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
        return np.concatenate([np.log(np.abs(zm) / np.abs(z)), np.angle(zm / z)])

    p0 = np.log([6e3 * lp.RSCALE, 103e-12 * lp.CSCALE, 2.2e-12 * lp.CSCALE])
    sol = least_squares(resid, p0, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    r, c1, c2 = (float(x) for x in np.exp(sol.x))
    worst = float(np.max(np.abs(resid(sol.x)[:len(f)])))
    lp.fig("lf_r_ohm", r, ".6g")
    lp.fig("lf_c1_pf", c1 * 1e12, ".6g")
    lp.fig("lf_c2_pf", c2 * 1e12, ".6g")
    lp.fig("lf_fit_worst_pct", 100 * (math.exp(worst) - 1), ".4f")
    if worst > 0.02:
        raise lp.BenchError(f"blk_lf: the R-C1-C2 fit misses |Z| by {100 * worst:.2f} % (over 2 %)")
    return r, c1, c2


# --------------------------------------------------------------------------------------------
# the phase detector


PFD_TMAX = 1e-12        # the pfd block deck's step (its half-step check: 0.5 ps moved the reset 0.05 ps)


def pfd_delay(lp):
    """REF edge to UP (s) with REF and FB rising together (the pump's charge starts then) and the
    reset pulse (s), second of two cycles; 1 ps steps (the pfd block deck's, half-step checked
    there). Loads 0.5 fF an output (the pfd deck's)."""
    deck = lp.deck_head("PFD: REF to UP and the reset pulse, REF = FB") + lp.SUPPLY + (
        "* REF (= FB) high at the operating point, where the detector's state is the one that\n"
        "* pfd_nodesets gives (with REF low its operating point fails at ss_cold); rising at 2.5 and 6.5 ns\n"
        "Vref ref 0 pulse({vdd} 0 0.5n 15p 15p 1.985n 4n)\n"
        "Xpfd ref ref up upb dn dnb vdd 0 pfd\nCu up 0 0.5f\nCub upb 0 0.5f\nCd dn 0 0.5f\nCdb dnb 0 0.5f\n"
        + lp.pfd_nodesets("") + ".option itl1=1000\n"
        f".control\nop\ntran {PFD_TMAX * lp.STEP_SCALE:.3e} 9n 0 {PFD_TMAX * lp.STEP_SCALE:.3e}\nlet h = @vdd[dc]/2\n"
        "meas tran tdup trig v(ref) val=$&h td=4.5n rise=1 targ v(up) val=$&h td=4.5n rise=1\n"
        "meas tran tddn trig v(ref) val=$&h td=4.5n rise=1 targ v(dn) val=$&h td=4.5n rise=1\n"
        "let both = (v(up) + v(dn) - abs(v(up) - v(dn)))/2\n"
        "meas tran rst trig both val=$&h td=4.5n rise=1 targ both val=$&h td=4.5n fall=1\n"
        "echo \"blk_pfd_ref_to_up_s = $&tdup\"\necho \"blk_pfd_ref_to_dn_s = $&tddn\"\n"
        "echo \"blk_pfd_reset_s = $&rst\"\n.endc\n.end\n")
    names = ["blk_pfd_ref_to_up_s", "blk_pfd_ref_to_dn_s", "blk_pfd_reset_s"]
    figs = _figs(lp, lp.run_deck("blk_pfd", deck), names, "blk_pfd")
    tpd, rst = figs["blk_pfd_ref_to_up_s"], figs["blk_pfd_reset_s"]
    if not (0 < tpd < 1e-9 and 0 < rst < 1e-9):
        raise lp.BenchError(f"blk_pfd: REF to UP {tpd:.3e} s, reset {rst:.3e} s (outside 0..1 ns)")
    lp.fig("pfd_delay_ps", tpd * 1e12, ".3f")
    lp.fig("pfd_ref_to_dn_ps", figs["blk_pfd_ref_to_dn_s"] * 1e12, ".3f")
    lp.fig("pfd_reset_ps", rst * 1e12, ".3f")
    return tpd, rst


# --------------------------------------------------------------------------------------------
# VCTRL's ripple in lock


RIPPLE_CYCLES = 6
RIPPLE_TMAX = 1e-12      # the pump's pulses last 30 ps: 1 ps, as the pfd deck


def vctrl_ripple(lp, m=12):
    """VCTRL's ripple (V) at fref with REF = FB (lock): bias, PFD, pump at M and filter on
    transistors from their operating point (VCTRL held at VMID there), six reference cycles;
    the amplitude of VCTRL's fref component over the last four, its straight-line drift (the
    UP/DN mismatch's net charge) removed. Returns (amplitude, peak to peak)."""
    tref = 1 / FREF
    t_stop = RIPPLE_CYCLES * tref
    circuit = lp.SUPPLY + lp.m_sources(m) + (
        "Ven en 0 {vdd}\nVfast fast 0 0\nVpre preset 0 0\n" + _bias_line(lp) +
        "* REF (= FB) high at the operating point (the detector's state of pfd_nodesets)\n"
        f"Vref ref 0 pulse({{vdd}} 0 0.5n 15p 15p {tref / 2 - 15e-12:.4e} {tref:.4e})\n"
        "Xpfd ref ref up upb dn dnb vdd 0 pfd\n"
        "Xcp up upb dn dnb m3 m2 m1 m0 ibias vctrl vdd 0 cp\nXlf vctrl vmid preset 0 lf\n")
    op_only = "Vhold vctrl 0 {0.35/0.7*vdd}\n" + lp.pfd_nodesets("")
    t, s = lp.start_from_op("blk_ripple", lp.deck_head("VCTRL's ripple in lock: REF = FB"),
                            circuit, op_only, "", {}, t_stop, RIPPLE_TMAX * lp.STEP_SCALE,
                            ["v(vctrl)", "v(vmid)"])
    t0 = t_stop - 4 * tref
    sel = t >= t0
    ts, v = t[sel], s["v(vctrl)"][sel]
    if len(ts) < 200:
        raise lp.BenchError(f"blk_ripple: {len(ts)} points over the last four cycles")
    p = np.polyfit(ts - t0, v, 1)
    vr = v - np.polyval(p, ts - t0)
    w = 2 * math.pi * FREF
    span = ts[-1] - ts[0]
    c = np.trapezoid(vr * np.cos(w * ts), ts) * 2 / span
    sn = np.trapezoid(vr * np.sin(w * ts), ts) * 2 / span
    amp = math.hypot(c, sn)
    pp = float(np.max(vr) - np.min(vr))
    lp.fig("vctrl_ripple_fref_uv", amp * 1e6, ".5g")
    lp.fig("vctrl_ripple_pp_uv", pp * 1e6, ".5g")
    lp.fig("vctrl_drift_uv_per_cycle", p[0] * tref * 1e6, ".5g")
    lp.fig("vctrl_lock_minus_vmid_mv", (float(np.mean(v)) - float(np.mean(s["v(vmid)"][sel]))) * 1e3, ".4f")
    if not amp > 0:
        raise lp.BenchError("blk_ripple: no ripple component at fref")
    return amp, pp


# --------------------------------------------------------------------------------------------
# VREF's settling


VREF_STOP = 600e-9
VREF_EN_AT = 10e-9
VREF_TMAX = 0.2e-9      # 3000 points over 600 ns; the settling takes about 250 ns


def vref_settle(lp):
    """The bias released by EN with FAST held (the logic's reset: FAST until VREF has settled),
    no converter load (the FLL is not on yet): the time (s) from EN's edge until VREF stays within
    0.5 % of its final value (mean over the last 50 ns of 600). EN ramps over 50 ns, as in the bias
    block deck (a 1 ns edge stops there with "timestep too small" at node ENB)."""
    deck = lp.deck_head("VREF's settling from EN, FAST held") + lp.SUPPLY + (
        f"Ven en 0 pwl(0 0 {VREF_EN_AT:.3e} 0 {VREF_EN_AT + 50e-9:.3e} {{vdd}})\nVfast fast 0 {{vdd}}\n"
        + _bias_line(lp) + "Vib ibias 0 {0.37/0.7*vdd}\n"
        f".control\nset numdgt=12\ntran {VREF_TMAX * lp.STEP_SCALE:.3e} {VREF_STOP:.3e} 0 {VREF_TMAX * lp.STEP_SCALE:.3e}\n"
        f"meas tran vfin avg v(vref) from={VREF_STOP - 50e-9:.3e} to={VREF_STOP:.3e}\n"
        "let e = abs(v(vref) - vfin)/vfin\n"
        f"meas tran ts when e=0.005 to={VREF_STOP - 50e-9:.3e} cross=last\n"
        "echo \"blk_vref_final_v = $&vfin\"\necho \"blk_vref_settle_at_s = $&ts\"\n.endc\n.end\n")
    names = ["blk_vref_final_v", "blk_vref_settle_at_s"]
    figs = _figs(lp, lp.run_deck("blk_vref", deck), names, "blk_vref")
    ts = figs["blk_vref_settle_at_s"] - VREF_EN_AT
    if not 0 < ts < VREF_STOP - 50e-9 - VREF_EN_AT:
        raise lp.BenchError(f"blk_vref: settling time {ts:.3e} s outside the run")
    lp.fig("vref_final_mv", figs["blk_vref_final_v"] * 1e3, ".3f")
    lp.fig("vref_settle_ns", ts * 1e9, ".2f")
    return ts


# --------------------------------------------------------------------------------------------
# Cf and Cint from the netlists


def cf_cint(lp, code):
    """Cf of one converter slice and Cint at trim code `code` (F, at this corner's cscale): the
    fixed capacitor plus the first `code` switched increments (thermometer), read from the f2v and
    integ subcircuits of the netlist (slice 1: top plate P1; Cint: VTUNE to SUM and to CI1..CI15)."""
    text = open(lp.NETLIST).read()

    def sub(cell):
        m = re.search(rf"^\.subckt {cell} .*?$(.*?)^\.ends", text, re.M | re.S | re.I)
        if not m:
            raise lp.BenchError(f"cell {cell} not in the netlist")
        return m.group(1)

    def caps(body):
        out = []
        for line in body.splitlines():
            t = line.split()
            if t and t[0][0] in "Cc" and len(t) >= 4:
                mv = re.match(r"\{([0-9.]+)([fp])\*cscale\}", t[3])
                if mv:
                    out.append((t[1].upper(), t[2].upper(), float(mv.group(1)) * (1e-15 if mv.group(2) == "f" else 1e-12)))
        return out

    f2v, integ = caps(sub("f2v")), caps(sub("integ"))
    cf = sum(c for a, b, c in f2v if a == "P1" and b == "VSS")
    cf += sum(c for a, b, c in f2v if a == "P1" and re.fullmatch(r"B1_(\d+)", b) and int(b[3:]) <= code)
    ci = sum(c for a, b, c in integ if {a, b} == {"VTUNE", "SUM"})
    ci += sum(c for a, b, c in integ if a == "VTUNE" and re.fullmatch(r"CI(\d+)", b) and int(b[2:]) <= code)
    if not (cf > 0 and ci > 0):
        raise lp.BenchError(f"Cf {cf:.3e} F or Cint {ci:.3e} F not found in the netlist")
    return cf * lp.CSCALE, ci * lp.CSCALE


# --------------------------------------------------------------------------------------------
# the FLL's step response


def fll_step_run(lp, table, code, delays, name="blk_fll_step"):
    """The oscillator block with the behavioural ring at M = 12 released from reset at VCTRL =
    VMID - 25 mV, stepped to VMID + 25 mV at T_STEP_AT (20 ps edge), to loop's FLL_T_STOP. Its twin
    without the step is loop's Kosc run `fll_lo` (the same deck up to the step: same code, start,
    converter load, table and time step), which must have run: the step's response is the
    difference of the two runs' frequencies, each averaged over one packet (2/f) on a 25 ps grid
    from 4 ns before the step. (Both runs still drift after the release from reset: VMID drops about
    45 mV as the converter starts and recovers over tens of ns, moving f by about 40 MHz/ns at the
    step, as much as the step's own rise.) Returns (t, response Hz, record of the levels before
    the step: VTUNE, VREF, VMID, f, packet period)."""
    if abs(DV_STEP - lp.DV_KOSC) > 1e-12:
        raise lp.BenchError("the FLL step must start where loop's Kosc run fll_lo runs")
    t_stop = lp.FLL_T_STOP
    i_op = 4 * lp.cf_estimate(code) * 0.2 * lp.S * lp.F24 * 1e9 / 8
    t_rel = lp.T_REL
    circuit = lp.SUPPLY + lp.m_sources(12) + lp.trim_sources([(0, code)]) + (
        "Ven en 0 {vdd}\nVfast fast 0 0\nVib ibias 0 {0.3*vdd/0.7}\n"
        f"Vfrst frst 0 pwl(0 {{vdd}} {t_rel:.4e} {{vdd}} {t_rel + 20e-12:.4e} 0)\n"
        f"Vdv vctrl vmid pwl(0 {-DV_STEP:.5f} {T_STEP_AT:.4e} {-DV_STEP:.5f} {T_STEP_AT + 20e-12:.4e} {DV_STEP:.5f})\n"
        "* the converter's mean current at lock, on VREF at the operating point, handed over to the\n"
        "* converter as the FLL is released (as loop's FLL runs)\n"
        f"Iop vref 0 pwl(0 {i_op:.4e} {t_rel:.4e} {i_op:.4e} {t_rel + 2e-9:.4e} 0)\n"
        f"Xosc vctrl m3 m2 m1 m0 {lp.TPINS} frst en fast osc fb ck8 whi wlo wout ibias vref vmid"
        f" vtune vdd 0 osc_block_beh nhalf=12 tdiv2={delays['d2']:.4e} tcnt={delays['cnt']:.4e}"
        " phi0=-17\n")
    head = lp.deck_head(f"oscillator block, behavioural ring: FLL step of VCTRL ({name})", table)
    t, s = lp.start_from_op(name, head, circuit, "", "", {}, t_stop, lp.TMAX_FLL * lp.STEP_SCALE,
                            ["v(xosc.xbeh.phi)", "v(vtune)", "v(vref)", "v(vmid)"])
    tw, sw = lp.wr("fll_lo.txt")
    phi, phw = s["v(xosc.xbeh.phi)"], sw["v(xosc.xbeh.phi)"]
    pre = (t > T_STEP_AT - 4e-9) & (t < T_STEP_AT)
    if pre.sum() < 100 or tw[-1] < t_stop * (1 - 1e-6):
        raise lp.BenchError(f"{name}: too few points before the step, or the twin fll_lo ends early")
    f_pre = float((np.interp(T_STEP_AT, t, phi) - np.interp(T_STEP_AT - 4e-9, t, phi)) / 4e-9)
    tp = 2 / f_pre                                # one packet
    # the frequency is read over one rotation of the four slices (8/f, one CK8 period): the slices'
    # packets differ (VTUNE ripples about 58 mV pp at tt with CK8's period), so a one-packet mean
    # still swings about +-20 MHz
    w = 4 * tp
    grid = np.arange(T_STEP_AT - 4e-9, t_stop - w / 2, 25e-12)

    def favg(tt, ph):
        return (np.interp(grid + w / 2, tt, ph) - np.interp(grid - w / 2, tt, ph)) / w

    resp = favg(t, phi) - favg(tw, phw)
    twin_pre = float(np.max(np.abs(resp[grid < T_STEP_AT - w / 2])))
    lp.fig(f"{name}_twin_diff_before_mhz", twin_pre / 1e6, ".4f")
    rec = {"vtune": float(np.mean(s["v(vtune)"][pre])), "vref": float(np.mean(s["v(vref)"][pre])),
           "vmid": float(np.mean(s["v(vmid)"][pre])), "f_pre": f_pre, "tp": tp, "w": w}
    return grid, resp, rec


def fll_step_measure(lp, table, code, delays):
    """Bench model: the FLL's measured step response; bandwidth from its 10-90 % rise (first
    order: f = ln 9/(2 pi tr)) and its overshoot."""
    t, f, rec = fll_step_run(lp, table, code, delays)
    try:
        bw, ov = pm.rise_time_bw(t, f, T_STEP_AT)
    except ValueError as exc:
        raise lp.BenchError(f"blk_fll_step: {exc}") from None
    lp.fig("fll_step_f_before_ghz", rec["f_pre"] / 1e9, ".5f")
    lp.fig("fll_step_size_mhz", float(np.mean(f[t > t[-1] - 2e-9])) / 1e6, ".4f")
    lp.fig("fll_step_bw_mhz", bw / 1e6, ".4g")
    lp.fig("fll_step_overshoot_pct", ov, ".3f")
    return bw, ov, rec


def fll_step_compare(lp, table, code, delays, v, f, kosc):
    """Bench loop, row model_fll_step: the model's packet-by-packet FLL response PREDICTED from
    block figures (Kring at the settled VTUNE from the ring table, Cf and Cint from the netlist at
    this code, Vpk = VREF - VMID as settled before the step, the step's size Kosc * 50 mV from the
    Kosc pair, which are other runs) against this FLL run's response; the largest difference over
    8 ns from the step, as a share of the measured step, both averaged over one CK8 period (8/f)."""
    t, fm, rec = fll_step_run(lp, table, code, delays, name="cmp_fll_step")
    try:
        kring = lp.ringfit.kring(v, f, rec["vtune"]) * 1e9
    except ValueError as exc:
        raise lp.BenchError(f"cmp_fll_step: Kring at {rec['vtune']:.3f} V: {exc}") from None
    cf, ci = cf_cint(lp, code)
    vpk = rec["vref"] - rec["vmid"]
    df = kosc * 2 * DV_STEP
    try:
        fine = np.arange(t[0] - rec["w"], t[-1] + rec["w"], 2e-12)
        model = pm.fll_step(fine, T_STEP_AT, rec["f_pre"], df, kring, cf, ci, vpk) - rec["f_pre"]
        model = np.interp(t, fine, pm.moving_mean(fine, model, rec["w"]))
    except ValueError as exc:
        raise lp.BenchError(f"cmp_fll_step model: {exc}") from None
    step_meas = float(np.mean(fm[t > t[-1] - 2e-9]))
    sel = t >= T_STEP_AT
    err = float(np.max(np.abs(model[sel] - fm[sel])) / abs(step_meas) * 100)
    lp.fig("cmp_fll_kring_ghz_per_v", kring / 1e9, ".4f")
    lp.fig("cmp_fll_cf_ff", cf * 1e15, ".2f")
    lp.fig("cmp_fll_cint_ff", ci * 1e15, ".2f")
    lp.fig("cmp_fll_vpk_mv", vpk * 1e3, ".2f")
    lp.fig("cmp_fll_bw_model_mhz", pm.fll_bw_hz(kring, cf, ci, vpk) / 1e6, ".4g")
    lp.fig("cmp_fll_step_model_mhz", df / 1e6, ".4g")
    lp.fig("cmp_fll_step_meas_mhz", step_meas / 1e6, ".4g")
    for k in range(0, int(sel.sum()), 40):
        i = np.nonzero(sel)[0][k]
        print(f"cmp_fll_{k // 40:02d}ns_meas_mhz = {fm[i] / 1e6:.3f}")
        print(f"cmp_fll_{k // 40:02d}ns_model_mhz = {model[i] / 1e6:.3f}")
    lp.fig("fll_step_err_pct", err, ".3f")
    return err, pm.fll_bw_hz(kring, cf, ci, vpk)


# --------------------------------------------------------------------------------------------
# the phase step, against loop's 40-cycle deck


def loop_blocks(lp):
    """Bench loop: the block figures the phase-step model needs, measured here (Icp at M = 12,
    the filter, the PFD's delay)."""
    icp_m, icp = icp_per_m(lp)
    r, c1, c2 = filter_fit(lp)
    tpd, _ = pfd_delay(lp)
    return {"icp": icp[12], "r": r, "c1": c1, "c2": c2, "tpd": tpd}


def phase_step_compare(lp, blk, diff, k_step, kosc, fll_bw, n_cmp=10):
    """Bench loop, row model_phase_step: the model's phase error over the first ten reference
    cycles after the 20 ps step (Icp, R, C1, C2 and the PFD delay from loop_blocks, Kosc from the
    Kosc pair, the FLL's pole from the block figures) against `diff`, the 40-cycle transistor run
    less its twin without the step; largest difference as a share of 20 ps."""
    diff = np.asarray(diff, dtype=float)
    if len(diff) < k_step + n_cmp:
        raise lp.BenchError(f"phase step: {len(diff)} errors, {k_step + n_cmp} needed")
    try:
        loop = pm.Loop(blk["icp"], blk["r"], blk["c1"], blk["c2"], kosc, 24, fll_bw, blk["tpd"])
        model = pm.phase_step_errors(loop, k_step + n_cmp, k_step, lp.STEP)
    except ValueError as exc:
        raise lp.BenchError(f"phase step model: {exc}") from None
    meas = diff[:k_step + n_cmp] - np.mean(diff[:k_step])
    d = np.abs(model[k_step:] - meas[k_step:k_step + n_cmp])
    for k in range(n_cmp):
        print(f"cmp_phase_{k:02d}_meas_ps = {meas[k_step + k] * 1e12:.3f}")
        print(f"cmp_phase_{k:02d}_model_ps = {model[k_step + k] * 1e12:.3f}")
    err = float(np.max(d) / lp.STEP * 100)
    lp.fig("phase_step_err_pct", err, ".3f")
    return err


# --------------------------------------------------------------------------------------------
# the bands for the lock run


def band_edges(lp):
    """Each band's frequency at VL and VH (Hz), the ring loaded as in the block, one deck a band
    (the starts of lp.RING_TRIES in turn where its operating point fails); bands from 0 up while
    they run. Returns a
    list of {f_vl_hz, f_vh_hz} for bands 0..B, B the last whose deck ran."""
    out = []
    vl_mv, vh_mv = 300, 500
    for b in range(8):
        try:
            text = lp.run_ring(f"blk_band_b{b}", f"ring: band {b} at VL and VH", (b,), (vl_mv, vh_mv), 2.0e-9)
        except lp.BenchError:
            print(f"# blk_band_b{b}: no start of the ring deck ran to its end: bands from {b} up left out")
            break
        figs = lp.pllmeas.parse_figures(text)
        k1, k2 = f"f_b{b}_v{vl_mv}", f"f_b{b}_v{vh_mv}"
        if k1 not in figs or k2 not in figs:
            break
        out.append({"f_vl_hz": figs[k1] * 1e9, "f_vh_hz": figs[k2] * 1e9})
        lp.fig(f"band{b}_f_vl_ghz", figs[k1], ".4f")
        lp.fig(f"band{b}_f_vh_ghz", figs[k2], ".4f")
    if len(out) < 2:
        raise lp.BenchError(f"band edges: {len(out)} band(s) ran")
    lp.fig("lock_bands_measured", len(out), "d")
    return out


# --------------------------------------------------------------------------------------------
# bench model


def _lock(lp, params):
    """The logic's own sequence (Verilated RTL against a stand-in analog driven by `params`),
    benches/logic.py lock; its lock_us re-printed. The trace stays in the run folder."""
    path = os.path.join(lp.RUN, "lock_params.json")
    with open(path, "w") as fh:
        json.dump(params, fh, indent=1)
    trace = os.path.join(lp.RUN, "lock_trace.txt")
    runner = os.path.join(lp.ROOT, "benches", "logic.py")
    if not os.path.exists(runner):
        raise lp.BenchError("benches/logic.py (the lock runner) is not in this tree: lock_us not measured")
    proc = subprocess.run([sys.executable, runner, "lock", path, "--trace", trace], cwd=lp.ROOT,
                          capture_output=True, text=True)
    with open(os.path.join(lp.RUN, "lock_runner.log"), "w") as fh:
        fh.write(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise lp.BenchError(f"logic.py lock failed (exit {proc.returncode}): {proc.stderr.strip()[-300:]}")
    try:
        figs = lp.pllmeas.parse_figures(proc.stdout)
    except ValueError as exc:
        raise lp.BenchError(f"logic.py lock: {exc}") from None
    if "lock_us" not in figs:
        raise lp.BenchError("logic.py lock printed no lock_us")
    for n in range(20, 31, 2):
        if f"lock_us_n{n}" in figs:
            lp.fig(f"lock_us_n{n}", figs[f"lock_us_n{n}"], ".4g")
    lp.fig("lock_us", figs["lock_us"], ".4g")


def _noise(lp, loop, ctx):
    """H5's noise decks (benches/noise.py), then the closed loop's phase noise by source, each
    source's jitter share and the total (an estimate)."""
    try:
        import noise
    except ImportError as exc:
        raise lp.BenchError(f"benches/noise.py not importable ({exc}): jitter not measured") from None
    res = noise.measure(lp, ctx)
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
        raise lp.BenchError(f"jitter: {exc}") from None
    try:
        sphi = pm.output_phase_noise(loop, f, osc, pump_i, r_v)
        shares = {k: pm.jitter_rms_s(f, v, ctx["f_osc_hz"]) for k, v in sphi.items()}
    except ValueError as exc:
        raise lp.BenchError(f"jitter: {exc}") from None
    print("jitter_is_estimate = 1")
    for k, v in shares.items():
        lp.fig(f"jitter_{k}_ps", v * 1e12, ".4f")
        for e in range(4, 9):
            lp.fig(f"pn_{k}_dbc_hz_1e{e}", float(np.interp(e, np.log10(f), pm.dbc_hz(sphi[k]))), ".2f")
    total = math.sqrt(sum(v ** 2 for v in shares.values()))
    lp.fig("jitter_ps", total * 1e12, ".4f")


def bench_model(lp):
    """Bench model at the run's corner: loop's ring, dividers, search and Kosc pair, the block
    decks, then the model's figures; lock and jitter last (they need H1's and H5's code)."""
    centre = lp.ring_measure()
    delays = lp.divider_delays()
    band, (v, f), table, code, res = lp.trim_and_band(centre, delays)
    lp.fig("band_n24_input", band, "d")
    lp.fig("trim_code_input", code, "d")
    k = lp.kosc_runs(table, code, delays)
    (f_lo, vt_lo, _), (f_hi, vt_hi, _) = k["lo"], k["hi"]
    kosc = (f_hi - f_lo) / (2 * lp.DV_KOSC)
    lp.fig("kosc_ghz_per_v", kosc / 1e9, ".4f")
    if not kosc > 0:
        raise lp.BenchError(f"Kosc {kosc / 1e9:.3f} GHz/V: f falls with VCTRL (architecture, Polarity)")
    icp_m, icp = icp_per_m(lp)
    r, c1, c2 = filter_fit(lp)
    tpd, rst = pfd_delay(lp)
    vr, _ = vctrl_ripple(lp)
    ts_vref = vref_settle(lp)
    fll_bw, _, rec = fll_step_measure(lp, table, code, delays)
    bands = band_edges(lp)

    # the sampled loop at N = 20 and 30 (Icp measured at M = 10 and 15)
    bws = {}
    for n, m in ((20, 10), (30, 15)):
        loop = pm.Loop(icp[m], r, c1, c2, kosc, n, fll_bw, tpd)
        bw, pk = pm.bandwidth_peaking(loop)
        bws[n] = bw
        lp.fig(f"fc_n{n}_mhz", pm.crossover(loop) / 1e6, ".4f")
        lp.fig(f"bw_n{n}_mhz", bw / 1e6, ".4f")
        lp.fig(f"peak_n{n}_db", pk, ".4f")
    lp.fig("fll_bw_mhz", fll_bw / 1e6, ".4g")
    lp.fig("fll_pll_ratio", fll_bw / max(bws.values()), ".4g")
    lp.fig("ref_spur_dbc", pm.ref_spur_dbc(kosc, vr), ".3f")

    # lock from reset, the logic's sequence against the stand-in analog on these figures
    # f(VMID) at the searched code: the mean of the Kosc pair (read 20-30 ns after the release;
    # the search's 12 ns windows read it before the FLL and VMID have settled), moved to code 0
    f_vmid = 0.5 * (f_lo + f_hi)
    lp.fig("f_vmid_code_input_ghz", f_vmid / 1e9, ".5f")
    vl, vwc, vh = lp.VL, lp.VWC, lp.VH
    params = {"fref_hz": FREF, "vdd_v": lp.VDD, "vmid_v": lp.VMID, "vref_settle_s": ts_vref,
              "kosc_hz_per_v": kosc, "fll_bw_hz": fll_bw,
              "f_vmid_code0_m12_hz": f_vmid * 2 ** (code / lp.TRIM_STEP_OCT),
              "trim_octave_codes": lp.TRIM_STEP_OCT, "bands": bands, "vl_v": vl, "vh_v": vh,
              "vll_v": 0.25 * lp.S, "vhh_v": 0.55 * lp.S, "icp_per_m_a": icp_m, "r_ohm": r,
              "c1_f": c1, "c2_f": c2, "pfd_delay_s": tpd}
    failures = []
    try:
        _lock(lp, params)
    except lp.BenchError as exc:
        failures.append(str(exc))

    # jitter, at N = 24 (the searched code), Icp at M = 12
    cf, ci = cf_cint(lp, code)
    vt_lock = 0.5 * (vt_lo + vt_hi)
    try:
        kring = lp.ringfit.kring(v, f, vt_lock) * 1e9
    except ValueError as exc:
        raise lp.BenchError(f"Kring at {vt_lock:.3f} V: {exc}") from None
    ctx = {"code": code, "band": band, "m": 12, "vctrl_v": lp.VMID, "vtune_v": vt_lock,
           "f_osc_hz": 0.5 * (f_lo + f_hi), "kosc_hz_per_v": kosc, "kring_hz_per_v": kring,
           "fll_bw_hz": fll_bw, "cf_f": cf, "vpk_v": rec["vref"] - rec["vmid"],
           "io_a": (0.5 * (f_lo + f_hi)) * 4 * cf * (rec["vref"] - rec["vmid"]) / 8 / 12}
    try:
        _noise(lp, pm.Loop(icp[12], r, c1, c2, kosc, 24, fll_bw, tpd), ctx)
    except lp.BenchError as exc:
        failures.append(str(exc))
    if failures:
        raise lp.BenchError("; ".join(failures))
