"""Short block decks at the corner, on the leaves' transistors, for the model's figures and the
model's comparison with the transistor loop."""
import math
import os
import re
import sys

import numpy as np

import fllruns as fl
import ringdiv as rd
import spicerun as sr

sys.path.insert(0, os.path.join(sr.ROOT, "model"))
import pllmodel as pm  # noqa: E402

FREF = 250e6
M_LIST = (10, 12, 15)
DV_STEP = 0.025          # the FLL step: VCTRL from VMID - 25 mV to VMID + 25 mV (as loop's Kosc pair)
T_STEP_AT = 22e-9        # the step, 21 ns after the release from reset (loop's Kosc runs read 20-30 ns)


def _figs(log, names, deck):
    figs = sr.pllmeas.parse_figures(log)
    missing = [n for n in names if n not in figs]
    if missing:
        raise sr.BenchError(f"{deck}: {', '.join(missing)} missing from the log")
    return figs


def _bias_line(name="xb"):
    """The bias leaf with its reference currents into sources at their receivers' levels (0.37 and
    0.47 V at 0.70 V, as the bias bench), EN and FAST from sources en and fast."""
    return (f"X{name[1:]} en fast ibias ibgm vref vmid vh vl vhh vll vdd 0 bias\n"
            "Vig ibgm 0 {0.47/0.7*vdd}\n")


# --------------------------------------------------------------------------------------------
# pump current per M


def icp_per_m():
    """Icp per unit of M (A), mean over M = 10, 12, 15 and UP/DN; prints each current and the split
    (UP - DN)/mean. The pump's IBIAS comes from the bias leaf (Icp*R free of R spread)."""
    # Holding UP or DN on opens the dummy loop, and the UP source's gate VBP would run to a rail.
    # So the idle pump's VBP and DUM are read first and held through 1 mOhm while a switch is on
    # (1 TOhm when idle); in lock the pulses are far shorter than the loop, so VBP holds the same.
    deck = sr.deck_head("pump current per M: cp fed by the bias, VCTRL at VMID") + sr.SUPPLY + (
        "Ven en 0 {vdd}\nVfast fast 0 {vdd}\n" + _bias_line() +
        "Vup up 0 0\nVupb upb 0 {vdd}\nVdn dn 0 0\nVdnb dnb 0 {vdd}\n" + sr.m_sources(12) +
        "* VCTRL held at VMID's level by a source (the bias's VMID follower does not carry a pump's\n"
        "* current: it moved 50-300 mV); I(Vmeas) > 0: current out of the pump into VCTRL (UP)\n"
        "Vmeas vctrl 0 {0.35/0.7*vdd}\nXcp up upb dn dnb m3 m2 m1 m0 ibias vctrl vdd 0 cp\n"
        "Vhb hb 0 0\nRhb hb xcp.vbp 1e12\nVhd hd 0 0\nRhd hd xcp.dum 1e12\n"
        ".control\nset numdgt=12\nlet vd = @vdd[dc]\nset vdv = \"$&vd\"\n")
    for m in M_LIST:
        for k in (3, 2, 1, 0):
            deck += f"alter vm{k} dc = {'$vdv' if (m >> k) & 1 else '0'}\n"
        deck += ("alter rhb = 1e12\nalter rhd = 1e12\nalter vup dc = 0\nalter vupb dc = $vdv\n"
                 "alter vdn dc = 0\nalter vdnb dc = $vdv\nop\n"
                 "let vbi = v(xcp.vbp)\nlet vdi = v(xcp.dum)\nset vbs = \"$&vbi\"\nset vds = \"$&vdi\"\n"
                 "destroy all\nalter vhb dc = $vbs\nalter vhd dc = $vds\nalter rhb = 1m\nalter rhd = 1m\n"
                 "alter vup dc = $vdv\nalter vupb dc = 0\nop\nlet iu = i(vmeas)\n"
                 f"echo \"icp_up_m{m}_a = $&iu\"\ndestroy all\n"
                 "alter vup dc = 0\nalter vupb dc = $vdv\nalter vdn dc = $vdv\nalter vdnb dc = 0\n"
                 "op\nlet idn = -i(vmeas)\n"
                 f"echo \"icp_dn_m{m}_a = $&idn\"\ndestroy all\n")
    deck += ".endc\n.end\n"
    names = [f"icp_{t}_m{m}_a" for m in M_LIST for t in ("up", "dn")]
    figs = _figs(sr.run_deck("blk_icp", deck), names, "blk_icp")
    per = []
    out = {}
    for m in M_LIST:
        up, dn = figs[f"icp_up_m{m}_a"], figs[f"icp_dn_m{m}_a"]
        if not (up > 0 and dn > 0):
            raise sr.BenchError(f"blk_icp: M = {m}: UP {up:.3e} A, DN {dn:.3e} A (a pump current <= 0)")
        sr.fig(f"icp_up_m{m}_ua", up * 1e6, ".4f")
        sr.fig(f"icp_dn_m{m}_ua", dn * 1e6, ".4f")
        sr.fig(f"icp_updn_split_m{m}_pct", 200 * (up - dn) / (up + dn), ".3f")
        out[m] = (up + dn) / 2
        per.append(out[m] / m)
    icp_m = float(np.mean(per))
    sr.fig("icp_per_m_ua", icp_m * 1e6, ".5f")
    sr.fig("icp_per_m_spread_pct", 100 * (max(per) - min(per)) / icp_m, ".3f")
    return icp_m, out


# --------------------------------------------------------------------------------------------
# the filter


def filter_fit():
    """R, C1, C2 (Ohm, F) fitted to the lf leaf's impedance at VCTRL (PRESET low), 1 kHz..1 GHz,
    20 points a decade: least squares on log|Z| and phase of Z = (1 + sRC1)/(s(C1+C2)(1 + sRC1C2/(C1+C2)))."""
    from scipy.optimize import least_squares
    deck = sr.deck_head("loop filter: impedance at VCTRL, preset open") + sr.SUPPLY + (
        "Vmid vmid 0 {0.35/0.7*vdd}\nVpre pre 0 0\nIac 0 vctrl dc 0 ac 1\n"
        "X1 vctrl vmid pre 0 lf\n.control\nset numdgt=15\nset wr_singlescale\n"
        "ac dec 20 1k 1g\nwrdata blk_lf.txt real(v(vctrl)) imag(v(vctrl))\n.endc\n.end\n")
    sr.run_deck("blk_lf", deck)
    try:
        t, cols = sr.pllmeas.read_wrdata(os.path.join(sr.RUN, "blk_lf.txt"), singlescale=True)
    except (OSError, ValueError) as exc:
        raise sr.BenchError(f"blk_lf: {exc}") from None
    f = np.asarray(t)
    z = np.asarray(cols[0]) + 1j * np.asarray(cols[1])
    if len(f) < 100 or not np.all(np.isfinite(z)):
        raise sr.BenchError(f"blk_lf: {len(f)} points, or a non-finite impedance")
    s = 2j * math.pi * f

    def resid(p):
        r, c1, c2 = np.exp(p)
        zm = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
        return np.concatenate([np.log(np.abs(zm) / np.abs(z)), np.angle(zm / z)])

    p0 = np.log([6e3 * sr.RSCALE, 103e-12 * sr.CSCALE, 2.2e-12 * sr.CSCALE])
    sol = least_squares(resid, p0, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    r, c1, c2 = (float(x) for x in np.exp(sol.x))
    worst = float(np.max(np.abs(resid(sol.x)[:len(f)])))
    sr.fig("lf_r_ohm", r, ".6g")
    sr.fig("lf_c1_pf", c1 * 1e12, ".6g")
    sr.fig("lf_c2_pf", c2 * 1e12, ".6g")
    sr.fig("lf_fit_worst_pct", 100 * (math.exp(worst) - 1), ".4f")
    if worst > 0.02:
        raise sr.BenchError(f"blk_lf: the R-C1-C2 fit misses |Z| by {100 * worst:.2f} % (over 2 %)")
    return r, c1, c2


# --------------------------------------------------------------------------------------------
# the phase detector


# half step (these decks alone, tt and ff_cold): reset pulse and REF to UP within 0.02 ps
PFD_TMAX = 5e-12


def pfd_delay():
    """REF edge to UP (s) with REF and FB rising together (the pump's charge starts then) and the
    reset pulse (s), second of two cycles; 5 ps steps with chgtol, as the pfd block deck. Loads
    0.5 fF an output (the pfd deck's)."""
    deck = sr.deck_head("PFD: REF to UP and the reset pulse, REF = FB") + sr.SUPPLY + (
        "* REF (= FB) high at the operating point, where the detector's state is the one that\n"
        "* pfd_nodesets gives (with REF low its operating point fails at ss_cold); rising at 2.5 and 6.5 ns\n"
        "Vref ref 0 pulse({vdd} 0 0.5n 15p 15p 1.985n 4n)\n"
        "Xpfd ref ref 0 up upb dn dnb vdd 0 pfd\nCu up 0 0.5f\nCub upb 0 0.5f\nCd dn 0 0.5f\nCdb dnb 0 0.5f\n"
        + sr.pfd_nodesets("") + ".option itl1=1000\n" + sr.PFD_OPTIONS +
        f".control\nop\ntran {PFD_TMAX * sr.STEP_SCALE:.3e} 9n 0 {PFD_TMAX * sr.STEP_SCALE:.3e}\nlet h = @vdd[dc]/2\n"
        "meas tran tdup trig v(ref) val=$&h td=4.5n rise=1 targ v(up) val=$&h td=4.5n rise=1\n"
        "meas tran tddn trig v(ref) val=$&h td=4.5n rise=1 targ v(dn) val=$&h td=4.5n rise=1\n"
        "let both = (v(up) + v(dn) - abs(v(up) - v(dn)))/2\n"
        "meas tran rst trig both val=$&h td=4.5n rise=1 targ both val=$&h td=4.5n fall=1\n"
        "echo \"blk_pfd_ref_to_up_s = $&tdup\"\necho \"blk_pfd_ref_to_dn_s = $&tddn\"\n"
        "echo \"blk_pfd_reset_s = $&rst\"\n.endc\n.end\n")
    names = ["blk_pfd_ref_to_up_s", "blk_pfd_ref_to_dn_s", "blk_pfd_reset_s"]
    figs = _figs(sr.run_deck("blk_pfd", deck), names, "blk_pfd")
    tpd, rst = figs["blk_pfd_ref_to_up_s"], figs["blk_pfd_reset_s"]
    if not (0 < tpd < 1e-9 and 0 < rst < 1e-9):
        raise sr.BenchError(f"blk_pfd: REF to UP {tpd:.3e} s, reset {rst:.3e} s (outside 0..1 ns)")
    sr.fig("pfd_delay_ps", tpd * 1e12, ".3f")
    sr.fig("pfd_ref_to_dn_ps", figs["blk_pfd_ref_to_dn_s"] * 1e12, ".3f")
    sr.fig("pfd_reset_ps", rst * 1e12, ".3f")
    return tpd, rst


# --------------------------------------------------------------------------------------------
# VCTRL's ripple in lock


RIPPLE_CYCLES = 6
# half step (this deck alone, tt and ff_cold): the fref component within 0.5 % (9.215 against
# 9.259 uV at ff_cold), peak to peak within 0.9 %
RIPPLE_TMAX = 5e-12


def vctrl_ripple(m=12):
    """VCTRL's ripple (V) at fref with REF = FB (lock): bias, PFD, pump at M and filter on
    transistors from their operating point (VCTRL held at VMID there), six reference cycles;
    the amplitude of VCTRL's fref component over the last four, its straight-line drift (the
    UP/DN mismatch's net charge) removed. Returns (amplitude, peak to peak)."""
    tref = 1 / FREF
    t_stop = RIPPLE_CYCLES * tref
    circuit = sr.SUPPLY + sr.m_sources(m) + (
        "Ven en 0 {vdd}\nVfast fast 0 0\nVpre preset 0 0\n" + _bias_line() +
        "* REF (= FB) high at the operating point (the detector's state of pfd_nodesets)\n"
        f"Vref ref 0 pulse({{vdd}} 0 0.5n 15p 15p {tref / 2 - 15e-12:.4e} {tref:.4e})\n"
        "Xpfd ref ref 0 up upb dn dnb vdd 0 pfd\n"
        "Xcp up upb dn dnb m3 m2 m1 m0 ibias vctrl vdd 0 cp\nXlf vctrl vmid preset 0 lf\n" + sr.PFD_OPTIONS)
    op_only = "Vhold vctrl 0 {0.35/0.7*vdd}\n" + sr.pfd_nodesets("")
    t, s = sr.start_from_op("blk_ripple", sr.deck_head("VCTRL's ripple in lock: REF = FB"),
                            circuit, op_only, "", {}, t_stop, RIPPLE_TMAX * sr.STEP_SCALE,
                            ["v(vctrl)", "v(vmid)"])
    t0 = t_stop - 4 * tref
    sel = t >= t0
    ts, v = t[sel], s["v(vctrl)"][sel]
    if len(ts) < 200:
        raise sr.BenchError(f"blk_ripple: {len(ts)} points over the last four cycles")
    p = np.polyfit(ts - t0, v, 1)
    vr = v - np.polyval(p, ts - t0)
    w = 2 * math.pi * FREF
    span = ts[-1] - ts[0]
    c = np.trapezoid(vr * np.cos(w * ts), ts) * 2 / span
    sn = np.trapezoid(vr * np.sin(w * ts), ts) * 2 / span
    amp = math.hypot(c, sn)
    pp = float(np.max(vr) - np.min(vr))
    sr.fig("vctrl_ripple_fref_uv", amp * 1e6, ".5g")
    sr.fig("vctrl_ripple_pp_uv", pp * 1e6, ".5g")
    sr.fig("vctrl_drift_uv_per_cycle", p[0] * tref * 1e6, ".5g")
    sr.fig("vctrl_lock_minus_vmid_mv", (float(np.mean(v)) - float(np.mean(s["v(vmid)"][sel]))) * 1e3, ".4f")
    if not amp > 0:
        raise sr.BenchError("blk_ripple: no ripple component at fref")
    return amp, pp


# --------------------------------------------------------------------------------------------
# VREF's settling


VREF_STOP = 600e-9
VREF_EN_AT = 10e-9
VREF_TMAX = 0.2e-9      # 3000 points over 600 ns; the settling takes about 250 ns


def vref_settle():
    """The bias released by EN with FAST held (the logic's reset: FAST until VREF has settled),
    no converter load (the FLL is not on yet): the time (s) from EN's edge until VREF stays within
    0.5 % of its final value (mean over the last 50 ns of 600). EN ramps over 50 ns, as in the bias
    block deck (a 1 ns edge stops there with "timestep too small" at node ENB)."""
    deck = sr.deck_head("VREF's settling from EN, FAST held") + sr.SUPPLY + (
        f"Ven en 0 pwl(0 0 {VREF_EN_AT:.3e} 0 {VREF_EN_AT + 50e-9:.3e} {{vdd}})\nVfast fast 0 {{vdd}}\n"
        + _bias_line() + "Vib ibias 0 {0.37/0.7*vdd}\n"
        f".control\nset numdgt=12\ntran {VREF_TMAX * sr.STEP_SCALE:.3e} {VREF_STOP:.3e} 0 {VREF_TMAX * sr.STEP_SCALE:.3e}\n"
        f"meas tran vfin avg v(vref) from={VREF_STOP - 50e-9:.3e} to={VREF_STOP:.3e}\n"
        "let e = abs(v(vref) - vfin)/vfin\n"
        f"meas tran ts when e=0.005 to={VREF_STOP - 50e-9:.3e} cross=last\n"
        "echo \"blk_vref_final_v = $&vfin\"\necho \"blk_vref_settle_at_s = $&ts\"\n.endc\n.end\n")
    names = ["blk_vref_final_v", "blk_vref_settle_at_s"]
    figs = _figs(sr.run_deck("blk_vref", deck), names, "blk_vref")
    ts = figs["blk_vref_settle_at_s"] - VREF_EN_AT
    if not 0 < ts < VREF_STOP - 50e-9 - VREF_EN_AT:
        raise sr.BenchError(f"blk_vref: settling time {ts:.3e} s outside the run")
    sr.fig("vref_final_mv", figs["blk_vref_final_v"] * 1e3, ".3f")
    sr.fig("vref_settle_ns", ts * 1e9, ".2f")
    return ts


# --------------------------------------------------------------------------------------------
# Cf and Cint from the netlists


def cf_cint(code):
    """Cf of one converter slice and Cint at trim code `code` (F, at this corner's cscale): the
    fixed capacitor plus the first `code` switched increments (thermometer), read from the f2v and
    integ subcircuits of the netlist (slice 1: top plate P1; Cint: VTUNE to SUM and to CI1..CI15)."""
    text = open(sr.NETLIST).read()

    def sub(cell):
        m = re.search(rf"^\.subckt {cell} .*?$(.*?)^\.ends", text, re.M | re.S | re.I)
        if not m:
            raise sr.BenchError(f"cell {cell} not in the netlist")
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
        raise sr.BenchError(f"Cf {cf:.3e} F or Cint {ci:.3e} F not found in the netlist")
    return cf * sr.CSCALE, ci * sr.CSCALE


# --------------------------------------------------------------------------------------------
# the FLL's step response


def fll_step_run(table, code, delays, name="blk_fll_step"):
    """The oscillator block with the behavioural ring at M = 12 released from reset at VCTRL =
    VMID - 25 mV, stepped to VMID + 25 mV at T_STEP_AT (20 ps edge), to loop's FLL_T_STOP. Its twin
    without the step is loop's Kosc run `fll_lo` (the same deck up to the step: same code, start,
    converter load, table and time step), which must have run: the step's response is the
    difference of the two runs' frequencies, each averaged over one packet (2/f) on a 25 ps grid
    from 4 ns before the step. (Both runs still drift after the release from reset: VMID drops about
    45 mV as the converter starts and recovers over tens of ns, moving f by about 40 MHz/ns at the
    step, as much as the step's own rise.) Returns (t, response Hz, record of the levels before
    the step: VTUNE, VREF, VMID, f, packet period)."""
    if abs(DV_STEP - fl.DV_KOSC) > 1e-12:
        raise sr.BenchError("the FLL step must start where loop's Kosc run fll_lo runs")
    t_stop = fl.FLL_T_STOP
    i_op = 4 * sr.cf_estimate(code) * 0.2 * sr.S * sr.F24 * 1e9 / 8
    t_rel = fl.T_REL
    circuit = sr.SUPPLY + sr.m_sources(12) + sr.trim_sources([(0, code)]) + (
        "Ven en 0 {vdd}\nVfast fast 0 0\nVib ibias 0 {0.3*vdd/0.7}\n"
        f"Vfrst frst 0 pwl(0 {{vdd}} {t_rel:.4e} {{vdd}} {t_rel + 20e-12:.4e} 0)\n"
        f"Vdv vctrl vmid pwl(0 {-DV_STEP:.5f} {T_STEP_AT:.4e} {-DV_STEP:.5f} {T_STEP_AT + 20e-12:.4e} {DV_STEP:.5f})\n"
        "* the converter's mean current at lock, on VREF at the operating point, handed over to the\n"
        "* converter as the FLL is released (as loop's FLL runs)\n"
        f"Iop vref 0 pwl(0 {i_op:.4e} {t_rel:.4e} {i_op:.4e} {t_rel + 2e-9:.4e} 0)\n"
        f"Xosc vctrl m3 m2 m1 m0 {sr.TPINS} frst en fast osc fb ck8 whi wlo wout ibias vref vmid"
        f" vtune vdd 0 osc_block_beh nhalf=12 tdiv2={delays['d2']:.4e} tcnt={delays['cnt']:.4e}"
        " phi0=-17\n")
    head = sr.deck_head(f"oscillator block, behavioural ring: FLL step of VCTRL ({name})", table)
    t, s = sr.start_from_op(name, head, circuit, "", "", {}, t_stop, fl.TMAX_FLL * sr.STEP_SCALE,
                            ["v(xosc.xbeh.phi)", "v(vtune)", "v(vref)", "v(vmid)"])
    tw, sw = sr.wr("fll_lo.txt")
    phi, phw = s["v(xosc.xbeh.phi)"], sw["v(xosc.xbeh.phi)"]
    pre = (t > T_STEP_AT - 4e-9) & (t < T_STEP_AT)
    if pre.sum() < 100 or tw[-1] < t_stop * (1 - 1e-6):
        raise sr.BenchError(f"{name}: too few points before the step, or the twin fll_lo ends early")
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
    sr.fig(f"{name}_twin_diff_before_mhz", twin_pre / 1e6, ".4f")
    rec = {"vtune": float(np.mean(s["v(vtune)"][pre])), "vref": float(np.mean(s["v(vref)"][pre])),
           "vmid": float(np.mean(s["v(vmid)"][pre])), "f_pre": f_pre, "tp": tp, "w": w}
    return grid, resp, rec


def fll_step_measure(table, code, delays):
    """Bench model: the FLL's measured step response; bandwidth from its 10-90 % rise (first
    order: f = ln 9/(2 pi tr)) and its overshoot."""
    t, f, rec = fll_step_run(table, code, delays)
    try:
        bw, ov = pm.rise_time_bw(t, f, T_STEP_AT)
    except ValueError as exc:
        raise sr.BenchError(f"blk_fll_step: {exc}") from None
    sr.fig("fll_step_f_before_ghz", rec["f_pre"] / 1e9, ".5f")
    sr.fig("fll_step_size_mhz", float(np.mean(f[t > t[-1] - 2e-9])) / 1e6, ".4f")
    sr.fig("fll_step_bw_mhz", bw / 1e6, ".4g")
    sr.fig("fll_step_overshoot_pct", ov, ".3f")
    return bw, ov, rec


def fll_step_compare(table, code, delays, v, f, kosc):
    """Bench loop, row model_fll_step: the model's packet-by-packet FLL response PREDICTED from
    block figures (Kring at the settled VTUNE from the ring table, Cf and Cint from the netlist at
    this code, Vpk = VREF - VMID as settled before the step, the step's size Kosc * 50 mV from the
    Kosc pair, which are other runs) against this FLL run's response; the largest difference over
    8 ns from the step, as a share of the measured step, both averaged over one CK8 period (8/f)."""
    t, fm, rec = fll_step_run(table, code, delays, name="cmp_fll_step")
    try:
        kring = sr.ringfit.kring(v, f, rec["vtune"]) * 1e9
    except ValueError as exc:
        raise sr.BenchError(f"cmp_fll_step: Kring at {rec['vtune']:.3f} V: {exc}") from None
    cf, ci = cf_cint(code)
    vpk = rec["vref"] - rec["vmid"]
    df = kosc * 2 * DV_STEP
    try:
        fine = np.arange(t[0] - rec["w"], t[-1] + rec["w"], 2e-12)
        model = pm.fll_step(fine, T_STEP_AT, rec["f_pre"], df, kring, cf, ci, vpk) - rec["f_pre"]
        model = np.interp(t, fine, pm.moving_mean(fine, model, rec["w"]))
    except ValueError as exc:
        raise sr.BenchError(f"cmp_fll_step model: {exc}") from None
    step_meas = float(np.mean(fm[t > t[-1] - 2e-9]))
    sel = t >= T_STEP_AT
    err = float(np.max(np.abs(model[sel] - fm[sel])) / abs(step_meas) * 100)
    sr.fig("cmp_fll_kring_ghz_per_v", kring / 1e9, ".4f")
    sr.fig("cmp_fll_cf_ff", cf * 1e15, ".2f")
    sr.fig("cmp_fll_cint_ff", ci * 1e15, ".2f")
    sr.fig("cmp_fll_vpk_mv", vpk * 1e3, ".2f")
    sr.fig("cmp_fll_bw_model_mhz", pm.fll_bw_hz(kring, cf, ci, vpk) / 1e6, ".4g")
    sr.fig("cmp_fll_step_model_mhz", df / 1e6, ".4g")
    sr.fig("cmp_fll_step_meas_mhz", step_meas / 1e6, ".4g")
    for k in range(0, int(sel.sum()), 40):
        i = np.nonzero(sel)[0][k]
        print(f"cmp_fll_{k // 40:02d}ns_meas_mhz = {fm[i] / 1e6:.3f}")
        print(f"cmp_fll_{k // 40:02d}ns_model_mhz = {model[i] / 1e6:.3f}")
    sr.fig("fll_step_err_pct", err, ".3f")
    return err, pm.fll_bw_hz(kring, cf, ci, vpk)


# --------------------------------------------------------------------------------------------
# the phase step, against loop's 40-cycle deck


def loop_blocks():
    """Bench loop: the block figures the phase-step model needs, measured here (Icp at M = 12,
    the filter, the PFD's delay)."""
    icp_m, icp = icp_per_m()
    r, c1, c2 = filter_fit()
    tpd, _ = pfd_delay()
    return {"icp": icp[12], "r": r, "c1": c1, "c2": c2, "tpd": tpd}


def phase_step_compare(blk, diff, k_step, step, kosc, fll_bw, n_cmp=10):
    """Bench loop, row model_phase_step: the model's phase error over the first ten reference
    cycles after the 20 ps step (Icp, R, C1, C2 and the PFD delay from loop_blocks, Kosc from the
    Kosc pair, the FLL's pole from the block figures) against `diff`, the 40-cycle transistor run
    less its twin without the step; largest difference as a share of 20 ps."""
    diff = np.asarray(diff, dtype=float)
    if len(diff) < k_step + n_cmp:
        raise sr.BenchError(f"phase step: {len(diff)} errors, {k_step + n_cmp} needed")
    try:
        loop = pm.Loop(blk["icp"], blk["r"], blk["c1"], blk["c2"], kosc, 24, fll_bw, blk["tpd"])
        model = pm.phase_step_errors(loop, k_step + n_cmp, k_step, step)
    except ValueError as exc:
        raise sr.BenchError(f"phase step model: {exc}") from None
    meas = diff[:k_step + n_cmp] - np.mean(diff[:k_step])
    d = np.abs(model[k_step:] - meas[k_step:k_step + n_cmp])
    for k in range(n_cmp):
        print(f"cmp_phase_{k:02d}_meas_ps = {meas[k_step + k] * 1e12:.3f}")
        print(f"cmp_phase_{k:02d}_model_ps = {model[k_step + k] * 1e12:.3f}")
    err = float(np.max(d) / step * 100)
    sr.fig("phase_step_err_pct", err, ".3f")
    return err


# --------------------------------------------------------------------------------------------
# the bands for the lock run


def band_edges():
    """Each band's frequency at VL and VH (Hz), the ring loaded as in the block, one deck a band
    (the starts of rd.RING_TRIES in turn where its operating point fails); bands from 0 up while
    they run. Returns a
    list of {f_vl_hz, f_vh_hz} for bands 0..B, B the last whose deck ran."""
    out = []
    vl_mv, vh_mv = 300, 500
    for b in range(8):
        try:
            text = rd.run_ring(f"blk_band_b{b}", f"ring: band {b} at VL and VH", (b,), (vl_mv, vh_mv), 2.0e-9)
        except sr.BenchError:
            print(f"# blk_band_b{b}: no start of the ring deck ran to its end: bands from {b} up left out")
            break
        figs = sr.pllmeas.parse_figures(text)
        k1, k2 = f"f_b{b}_v{vl_mv}", f"f_b{b}_v{vh_mv}"
        if k1 not in figs or k2 not in figs:
            break
        out.append({"f_vl_hz": figs[k1] * 1e9, "f_vh_hz": figs[k2] * 1e9})
        sr.fig(f"band{b}_f_vl_ghz", figs[k1], ".4f")
        sr.fig(f"band{b}_f_vh_ghz", figs[k2], ".4f")
    if len(out) < 2:
        raise sr.BenchError(f"band edges: {len(out)} band(s) ran")
    sr.fig("lock_bands_measured", len(out), "d")
    return out
