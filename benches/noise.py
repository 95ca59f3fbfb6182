#!/usr/bin/env python3
"""The noise decks of bench `model`: the oscillator block's sources, the pump's and R's noise, the ring's impulse sensitivity."""
import math
import os
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import pllmeas  # noqa: E402

KB = 1.380649e-23
FREF = 250e6
F_LO, F_HI, PER_DEC = 1e4, 1e9, 10
N_STAGES = 3               # the ring (architecture, ring)
N_SAMPLES_PACKET = 2       # kT/C samplings a packet: precharge to VREF, and delivery to SUM
T_RESET = 32e-12           # the PFD's reset pulse (architecture, Loop budgets), when ctx has none
R_LF = 6e3                 # the filter's R (lf leaf), scaled by rscale at the corner
N_KICKS = 25               # ISF kicks, one transient (known-traps: 20 to 50)
KICK_Q = 0.1e-15           # charge a kick: a 4 ps triangle of 50 uA peak, about 2 % of the node's
                           # qmax (1 fC, 20 %, shifted up to 0.37 rad and left a 0.6 ps trend residual)
KICK_W = 4e-12
KICK_GAP = 4.618           # kick spacing in periods: a golden-ratio fraction spreads the phases


class NoiseError(ValueError):
    """A conversion given input it cannot convert (a wrong sign, a garbled table)."""


# --------------------------------------------------------------------------------------------
# conversions (known answers in tests/test_noise.py)


def freq_grid(f_hi=F_HI):
    """10 kHz .. 1 GHz (or f_hi), 10 points a decade, as ngspice's `noise ... dec 10 10k 1g`."""
    n = int(round(math.log10(f_hi / F_LO) * PER_DEC)) + 1
    return np.logspace(math.log10(F_LO), math.log10(f_hi), n)


def _positive(name, *values):
    for v in values:
        if not (np.all(np.isfinite(v)) and np.all(np.asarray(v) > 0)):
            raise NoiseError(f"{name}: needs finite positive values, got {v}")


def _nonneg_psd(name, s):
    s = np.asarray(s, dtype=float)
    if s.ndim != 1 or s.size == 0 or not np.all(np.isfinite(s)) or np.any(s < 0):
        raise NoiseError(f"{name}: a PSD must be a finite, non-negative 1-d array")
    return s


def ktc_sf(f_osc, cf, vpk, temp_k, n_samples=N_SAMPLES_PACKET):
    """The converter's kT/C as output frequency noise (Hz^2/Hz, single-sided, white).

    A packet carries Q = Cf*Vpk; each of its n samplings leaves kT*Cf of charge variance, so
    sigma_q^2 = n*kT*Cf a packet, independent from packet to packet. Packets come at fs = f/2
    (k = 4 slices at f/8). The integrator balances charge, so a packet's error q moves the
    frequency by y = q/Q over one packet interval: a white sequence of variance sigma_q^2/Q^2 at
    rate fs, single-sided PSD 2*sigma_y^2/fs below fs/2 (the FLL passes it up to its bandwidth):
        S_f = f^2 * 2*n*kT*Cf/(Cf*Vpk)^2 / (f/2) = 4*n*kT*f/(Cf*Vpk^2).
    """
    _positive("ktc_sf", f_osc, cf, vpk, temp_k, n_samples)
    return 4 * n_samples * KB * temp_k * f_osc / (cf * vpk ** 2)


def ktc_rel(cf, vpk, temp_k, n_samples=N_SAMPLES_PACKET):
    """Relative charge noise of one packet, sqrt(n*kT*Cf)/(Cf*Vpk)."""
    _positive("ktc_rel", cf, vpk, temp_k, n_samples)
    return math.sqrt(n_samples * KB * temp_k * cf) / (cf * vpk)


def sf_from_current(s_i, f_osc, i_total):
    """A current noise S_i (A^2/Hz) added to the block's collected current I: f is proportional
    to I, so S_f = f^2*S_i/I^2."""
    s_i = _nonneg_psd("sf_from_current", s_i)
    _positive("sf_from_current", f_osc, i_total)
    return s_i * (f_osc / i_total) ** 2


def sf_from_rel(s_rel, f_osc):
    """Relative frequency noise S_y (1/Hz) to S_f (Hz^2/Hz)."""
    s_rel = _nonneg_psd("sf_from_rel", s_rel)
    _positive("sf_from_rel", f_osc)
    return s_rel * f_osc ** 2


def fll_lowpass(f_hz, fll_bw):
    """|H|^2 of a source inside the FLL (first order): 1/(1 + (fm/fFLL)^2)."""
    _positive("fll_lowpass", f_hz, fll_bw)
    return 1.0 / (1.0 + (np.asarray(f_hz) / fll_bw) ** 2)


def fll_highpass(f_hz, fll_bw):
    """|H|^2 of the ring's own noise under the FLL: (fm/fFLL)^2/(1 + (fm/fFLL)^2)."""
    return 1.0 - fll_lowpass(f_hz, fll_bw)


def folded_psd(f_hz, s, fs):
    """A noise sampled at fs: the part above fs/2 folds into 0..fs/2, spread flat (samples of a
    wideband noise are uncorrelated): S + 2/fs * integral_{fs/2}^{f_max} S df. The grid's top
    (1 GHz) bounds the integral."""
    f_hz = np.asarray(f_hz, dtype=float)
    s = _nonneg_psd("folded_psd", s)
    _positive("folded_psd", fs)
    if f_hz.shape != s.shape or np.any(np.diff(f_hz) <= 0):
        raise NoiseError("folded_psd: frequencies must rise and match the PSD")
    above = f_hz >= fs / 2
    extra = np.trapezoid(s[above], f_hz[above]) if np.count_nonzero(above) > 1 else 0.0
    return s + 2 * extra / fs


def hajimiri_sf(s_i_white, s_i_flicker, s_i_common, gamma_rms, gamma_dc, q_max,
                n_stages=N_STAGES):
    """Frequency noise of a ring from its nodes' current noise (Hajimiri and Lee, 1998):
    a charge q at phase x shifts the phase by Gamma(x)*q/qmax, so a node's white current noise
    S_i (single-sided) diffuses the phase as L = Gamma_rms^2*S_i/(2*qmax^2*dw^2), i.e.
        S_f = Gamma_rms^2 * S_i / (4*pi^2*qmax^2)   a node, N nodes independent;
    the flicker part upconverts through Gamma_dc in place of Gamma_rms; a noise common to all N
    stages (their shared bias) adds coherently, N^2*Gamma_dc^2."""
    for name, s in (("white", s_i_white), ("flicker", s_i_flicker), ("common", s_i_common)):
        _nonneg_psd(f"hajimiri_sf {name}", np.atleast_1d(s))
    _positive("hajimiri_sf", gamma_rms, q_max, n_stages)
    if not math.isfinite(gamma_dc):
        raise NoiseError("hajimiri_sf: gamma_dc must be finite")
    k = 1.0 / (4 * math.pi ** 2 * q_max ** 2)
    return k * (n_stages * (gamma_rms ** 2 * np.asarray(s_i_white) + gamma_dc ** 2 * np.asarray(s_i_flicker))
                + n_stages ** 2 * gamma_dc ** 2 * np.asarray(s_i_common))


def pn_dbc(f_hz, s_f):
    """L(fm) = 10*log10(S_phi/2), S_phi = S_f/fm^2 (rad^2/Hz, single-sided)."""
    s_f = _nonneg_psd("pn_dbc", s_f)
    _positive("pn_dbc", f_hz)
    return 10 * np.log10(s_f / np.asarray(f_hz) ** 2 / 2)


def jitter_alone_ps(f_hz, s_f, f_osc, f_pll=2.5e6, f_lo=1e4, f_hi=125e6, order=1):
    """Rough check: the rms jitter one oscillator source gives alone, S_phi = S_f/fm^2 under a
    PLL high-pass at f_pll, fm^(2n)/(fm^(2n) + f_pll^(2n)) of order n = 1 (the task's rough check)
    or 2 (a type-II loop's slope), integrated from f_lo to f_hi: sigma_t = sigma_phi/(2*pi*f)."""
    f_hz = np.asarray(f_hz, dtype=float)
    s_f = _nonneg_psd("jitter_alone_ps", s_f)
    _positive("jitter_alone_ps", f_osc, f_pll)
    if f_hz.shape != s_f.shape or np.any(np.diff(f_hz) <= 0):
        raise NoiseError("jitter_alone_ps: frequencies must rise and match the PSD")
    if order not in (1, 2):
        raise NoiseError("jitter_alone_ps: order 1 or 2")
    sel = (f_hz >= f_lo) & (f_hz <= f_hi)
    if np.count_nonzero(sel) < 2:
        raise NoiseError("jitter_alone_ps: fewer than two points in the band")
    fm = f_hz[sel]
    s_phi = s_f[sel] * fm ** (2 * order - 2) / (fm ** (2 * order) + f_pll ** (2 * order))
    return math.sqrt(np.trapezoid(s_phi, f_hz[sel])) / (2 * math.pi * f_osc) * 1e12


def jitter_inband_ps(f_hz, s_phi_in, f_osc, f_pll=2.5e6, f_lo=1e4, f_hi=125e6):
    """Rough check for a source at the loop's input (pump, R referred to it): output phase noise
    S_phi_in (rad^2/Hz) under a first-order low-pass at f_pll."""
    f_hz = np.asarray(f_hz, dtype=float)
    s = _nonneg_psd("jitter_inband_ps", s_phi_in)
    _positive("jitter_inband_ps", f_osc, f_pll)
    sel = (f_hz >= f_lo) & (f_hz <= f_hi)
    if f_hz.shape != s.shape or np.count_nonzero(sel) < 2:
        raise NoiseError("jitter_inband_ps: frequencies must match the PSD, two points in band")
    s_out = s[sel] / (1 + (f_hz[sel] / f_pll) ** 2)
    return math.sqrt(np.trapezoid(s_out, f_hz[sel])) / (2 * math.pi * f_osc) * 1e12


def isf_from_kicks(x, dphi, q):
    """Impulse sensitivity from kicks: x = each kick's phase in the cycle (0..1, from the node's
    rising crossing), dphi = the phase each left (rad, positive = earlier edges), q = the charge
    a kick (C, into the node). Returns (Gamma/qmax as rms and dc, 1/C), over the cycle by the
    trapezoid rule on the sorted phases, periodic."""
    x = np.asarray(x, dtype=float)
    dphi = np.asarray(dphi, dtype=float)
    if x.ndim != 1 or x.shape != dphi.shape or x.size < 8:
        raise NoiseError("isf_from_kicks: need at least 8 kicks, phases and shifts alike")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(dphi))) or np.any((x < 0) | (x >= 1)):
        raise NoiseError("isf_from_kicks: phases must lie in [0, 1), shifts finite")
    _positive("isf_from_kicks", q)
    o = np.argsort(x)
    xs, g = x[o], dphi[o] / q
    xp = np.concatenate([xs, [xs[0] + 1]])
    gp = np.concatenate([g, [g[0]]])
    rms = math.sqrt(np.trapezoid(gp ** 2, xp) / (xp[-1] - xp[0]))
    dc = float(np.trapezoid(gp, xp) / (xp[-1] - xp[0]))
    return rms, dc


def parse_noise_raw(text):
    """ngspice's ascii raw file of a noise1 plot: {vector name: array}. Raises NoiseError on a
    garbled file (missing header, a count that does not match, a non-numeric value)."""
    lines = text.splitlines()
    try:
        i = next(k for k, l in enumerate(lines) if l.startswith("No. Variables:"))
        nv = int(lines[i].split(":")[1])
        npts = int(lines[i + 1].split(":")[1])
        j = next(k for k, l in enumerate(lines) if l.strip() == "Variables:")
        names = [lines[j + 1 + k].split()[1] for k in range(nv)]
        v = next(k for k, l in enumerate(lines) if l.strip() == "Values:")
        tok = " ".join(lines[v + 1:]).split()
        if len(tok) != npts * (nv + 1):
            raise NoiseError(f"raw file: {len(tok)} values, {npts} points of {nv} vectors expected")
        arr = np.array(tok, dtype=float).reshape(npts, nv + 1)
    except (StopIteration, IndexError, ValueError) as exc:
        raise NoiseError(f"raw file garbled: {exc}") from None
    if not np.all(np.arange(npts) == arr[:, 0]) or not np.all(np.isfinite(arr)):
        raise NoiseError("raw file garbled: point index or a value")
    return {n: arr[:, k + 1] for k, n in enumerate(names)}


def device_psd(vectors, devices):
    """Sum of the squared per-device output noise densities (ngspice's onoise_<device>, V/rtHz)
    of the named devices (instance paths as ngspice names them, lower case: n.xgm.n10)."""
    tot = None
    used = []
    for name, v in vectors.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        dev = name[len("onoise_"):]
        if "_" in dev.split(".")[-1]:        # a device's parts (_id, _1overf, ...): the total is there
            continue
        if dev in devices:
            tot = v ** 2 if tot is None else tot + v ** 2
            used.append(dev)
    if tot is None:
        raise NoiseError(f"no device noise of {devices}")
    return tot, used


# --------------------------------------------------------------------------------------------
# decks


def _env_temp():
    t = os.environ.get("SIGNOFF_TEMP")
    if t is None:
        raise NoiseError("$SIGNOFF_TEMP is not set: the noise decks run under signoff")
    return float(t) + 273.15


NOISE_CTRL = ("set filetype=ascii\n")


def _noise_lines(out, src, raw, f_hi=F_HI):
    """A .noise over the grid with the per-device summary (pts_per_summary 1 keeps every device's
    contribution in the noise1 plot), written as an ascii raw file."""
    return (f"noise {out} {src} dec {PER_DEC} {F_LO:.0e} {f_hi:.0e} 1\n"
            f"setplot noise1\nwrite {raw}\ndestroy all\n")


def _read_raw(sr, name, f_hi=F_HI):
    path = os.path.join(sr.RUN, name)
    try:
        with open(path) as f:
            vec = parse_noise_raw(f.read())
    except (OSError, NoiseError) as exc:
        raise sr.BenchError(f"{name}: {exc}") from None
    f = vec.get("frequency")
    g = freq_grid(f_hi)
    if f is None or len(f) != len(g) or not np.allclose(f, g, rtol=1e-6):
        raise sr.BenchError(f"{name}: the frequency grid is not 10 kHz .. {f_hi:.0e} Hz, 10 a decade")
    return vec


# the bias's devices that make Io (Io = Vpk/R11: the replica loop on Q and the mirror that gives
# IBIAS and IBGM); the rest of the bias (ladder, VMID and VREF followers, start-up) is VREF's group
IO_PATH = ("r11", "n26", "n27", "n28", "n29", "n30", "c5", "n31", "n32", "n33", "n34", "n35",
           "n36", "n37", "n38", "n39", "n40", "r12", "r13", "n45", "n46")


def block_deck(sr, ctx, s):
    """Bias + transconductor at the cycle's bias point: VCTRL at the lock, GMO held at the
    collecting plate's mean (VREF + VMID)/2 (it swings from VREF to VMID a packet), the
    converter's mean current Cf*Vpk*f/2 on VREF (noiseless source). Output node: the relative
    frequency deviation delta_f/f = delta_I/I - delta_Vpk/Vpk, linear (H and E sources), so
    that Io's tracking of Vpk (Io = Vpk/Rio) cancels as the circuit makes it, frequency by
    frequency."""
    m = ctx["m"]
    i0 = ctx["f_osc_hz"] * ctx["cf_f"] * ctx["vpk_v"] / 2       # packets at f/2 carry Cf*Vpk
    text = sr.deck_head("noise: bias and transconductor at the lock, relative frequency noise") + (
        "* .noise: the default (sparse) solver; KLU breaks .noise (known traps)\n.options sparse\n"
        + sr.SUPPLY + sr.m_sources(m) +
        "Ven en 0 {vdd}\nVfast fast 0 0\n"
        f"Vib ibias 0 {0.3 * s:.5f}\n"
        f"Vin vctrl 0 dc {ctx['vctrl_v']:.6f} ac 1\n"
        f"Vgmo gmo 0 {0.45 * s:.5f}\n"
        f"Iop vref 0 {i0:.6e}\n"
        "Xbias en fast ibias ibgm vref vmid vh vl vhh vll vdd 0 bias\n"
        f"Xgm vctrl fast m3 m2 m1 m0 ibgm gmo vdd 0 gm\n"
        "* i(Vgmo) = -I (the transconductor draws I out of GMO); v(ns) = delta_I/I0\n"
        f"Hs ns 0 Vgmo {-1 / i0:.6e}\n"
        f"Erel nrel ns vref vmid {-1 / ctx['vpk_v']:.6e}\n"
        ".control\n" + NOISE_CTRL + "op\nlet igmo = i(vgmo)\nprint igmo v(vref) v(vmid)\n"
        + _noise_lines("v(nrel)", "vin", "noise_blk.raw") + ".endc\n.end\n")
    log = sr.run_deck("noise_blk", text)
    figs = pllmeas.parse_figures(log)
    vec = _read_raw(sr, "noise_blk.raw")
    return vec, figs, i0


F_OTA = 1e11      # the OTA's grid runs to 100 GHz: its noise above f/4 folds into the packets' band
R_SW_CF = 140e-12  # the delivery pair's Ron*Cf (f2v, "deliver": 2 x 77 Ohm at code 15's Cf)


def ota_deck(sr, ctx, s):
    """The integrator at the trim code, closed on Cint, with one slice's Cf on SUM through its
    delivery switches (R_SW_CF/Cf, noiseless: their kT/C is the converter's), held at its lock
    point by a 1 GOhm noiseless DC path VTUNE -> SUM and a noiseless current that puts VTUNE at
    the lock's value (pole near 0.2 kHz, below the grid). .noise of the plate (what the packet
    leaves on Cf at the end of delivery) from VMID's source; inoise at SUM's own node is the OTA's
    input-referred noise (second .noise)."""
    vmid = 0.35 * s
    idc = (ctx["vtune_v"] - vmid) / 1e9
    text = sr.deck_head("noise: integrator OTA at the lock, SUM's noise") + (
        "* .noise: the default (sparse) solver; KLU breaks .noise (known traps)\n.options sparse\n"
        + sr.SUPPLY + sr.trim_sources([(0, ctx["code"])]) +
        f"Vmid vmid 0 dc {vmid:.5f} ac 1\nVfrst frst 0 0\n"
        f"Xint sum vtune frst {sr.TPINS} vmid vdd 0 integ\n"
        f"Rsw sum plate {R_SW_CF / ctx['cf_f']:.3f} noisy=0\nCcf plate 0 {ctx['cf_f']:.5e}\n"
        "Rdc vtune sum 1e9 noisy=0\n"
        f"Idc sum 0 {idc:.6e}\n"
        ".control\n" + NOISE_CTRL + "op\nlet vsum_op = v(sum)\nlet vtune_op = v(vtune)\nprint vsum_op vtune_op\n"
        + _noise_lines("v(plate)", "vmid", "noise_ota.raw", F_OTA)
        + _noise_lines("v(sum)", "vmid", "noise_ota_sum.raw") + ".endc\n.end\n")
    log = sr.run_deck("noise_ota", text)
    return (_read_raw(sr, "noise_ota.raw", F_OTA), _read_raw(sr, "noise_ota_sum.raw"),
            pllmeas.parse_figures(log))


def pump_deck(sr, ctx, s):
    """Bias + pump at M with UP and DN both on (the reset pulse), VCTRL held at the lock by a
    source; .noise of the current into VCTRL (an H source). Then DN off: Icp, the UP current."""
    text = sr.deck_head("noise: pump with UP and DN on, VCTRL at the lock") + (
        "* .noise: the default (sparse) solver; KLU breaks .noise (known traps)\n.options sparse\n"
        + sr.SUPPLY + sr.m_sources(ctx["m"]) +
        "Ven en 0 {vdd}\nVfast fast 0 0\nVup up 0 0\nVupb upb 0 {vdd}\nVdn dn 0 0\nVdnb dnb 0 {vdd}\n"
        f"Vvc vctrl 0 dc {ctx['vctrl_v']:.6f} ac 1\n"
        "Xbias en fast ibias ibgm vref vmid vh vl vhh vll vdd 0 bias\n"
        "* IBGM's load: a diode-connected transconductor's mirror stands in (held at 0.3 V)\n"
        f"Vgl ibgm 0 {0.3 * s:.5f}\n"
        "Xcp up upb dn dnb m3 m2 m1 m0 ibias vctrl vdd 0 cp\n"
        "* with a switch held on the dummy loop is open: VBP and DUM are held at the idle pump's values\n"
        "* (the amplifier's own noise on VBP is left out)\n"
        "Vhb hb 0 0\nRhb hb xcp.vbp 1e12\nVhd hd 0 0\nRhd hd xcp.dum 1e12\n"
        "Hc nc 0 Vvc 1\n"
        ".control\n" + NOISE_CTRL +
        "op\nlet vbi = v(xcp.vbp)\nlet vdi = v(xcp.dum)\nset vbs = \"$&vbi\"\nset vds = \"$&vdi\"\n"
        "destroy all\nalter vhb dc = $vbs\nalter vhd dc = $vds\nalter rhb = 1m\nalter rhd = 1m\n"
        "alter vup dc = $&const.vdd_val\nalter vupb dc = 0\nalter vdn dc = $&const.vdd_val\nalter vdnb dc = 0\n"
        "op\nlet ivc_both = i(vvc)\nprint ivc_both\n"
        + _noise_lines("v(nc)", "vvc", "noise_pump.raw") +
        "alter vdn dc = 0\nalter vdnb dc = $&const.vdd_val\nop\nlet icp_up = i(vvc)\nprint icp_up\n"
        ".endc\n.end\n")
    text = text.replace("$&const.vdd_val", f"{sr.VDD:.4f}")
    log = sr.run_deck("noise_pump", text)
    figs = pllmeas.parse_figures(log)
    if "icp_up" not in figs:
        raise sr.BenchError("noise_pump: Icp (DN off) missing from the log")
    if not figs["icp_up"] > 0:
        raise sr.BenchError(f"noise_pump: UP alone puts {figs['icp_up']:.4g} A into VCTRL: wrong sign")
    return _read_raw(sr, "noise_pump.raw"), figs["icp_up"]


def ring_circuit(sr, ctx, copies):
    """The ring at VTUNE and band, each copy loaded as in the oscillator block (D2's clock, the
    buffer and its 20 fF)."""
    out = sr.SUPPLY + sr.band_sources(ctx["band"]) + f"Vtune vtune 0 {ctx['vtune_v']:.6f}\n"
    # D2 in reset through the sweep and .noise, released in a transient's first 20 ps
    out += "Vrst rst 0 pwl(0 {vdd} 10p {vdd} 20p 0)\n"
    for c in copies:
        out += (f"X{c} vtune b2 b1 b0 osc{c} vdd 0 ring\nXd{c} osc{c} rst q{c} qb{c} vdd 0 div2\n"
                f"Xb{c} osc{c} out{c} vdd 0 buf\nCo{c} out{c} 0 20f\n")
    return out


def ring_stage_noise(sr, ctx, s):
    """One stage's current noise at its switching point: node x1.r1 held by a source; a DC sweep
    finds the value where the held source carries no current (the ring's metastable point, every
    stage at its trip point), then .noise of that current, per device."""
    circ = ring_circuit(sr, ctx, ["1"])
    log = sr.run_deck("ring_vm", sr.deck_head("ring: the stage's switching point") + circ + (
        "* a 1 GOhm shunt on every node, in this sweep only (the loop bench's ring deck has it too):\n"
        "* without it the sweep stopped at 0.32 V at ss_hot (the ring's reference node VNB)\n"
        ".option rshunt=1e9\n"
        "Vh x1.r1 0 0.35\n.control\nset numdgt=15\n"
        f"dc vh {0.25 * s:.4f} {0.45 * s:.4f} 0.0005\n"
        "set wr_singlescale\nset wr_vecnames\nwrdata ring_vm.txt i(vh)\n.endc\n.end\n"))
    try:
        v, i = pllmeas.read_wrdata_named(os.path.join(sr.RUN, "ring_vm.txt"))
    except (OSError, ValueError) as exc:
        raise sr.BenchError(f"ring_vm: {exc}") from None
    if "i(vh)" not in i:
        raise sr.BenchError("ring_vm: i(vh) missing")
    i = np.asarray(i["i(vh)"])
    k = np.nonzero(np.sign(i[:-1]) != np.sign(i[1:]))[0]
    if len(k) != 1:
        raise sr.BenchError(f"ring_vm: {len(k)} zero crossings of the held stage's current, 1 expected")
    k = k[0]
    vm = v[k] + (v[k + 1] - v[k]) * i[k] / (i[k] - i[k + 1])
    sr.fig("ring_switching_point_v", vm, ".5f")
    text = sr.deck_head("noise: one ring stage's current at its switching point") + (
        "* .noise: the default (sparse) solver; KLU breaks .noise (known traps)\n.options sparse\n"
        + circ + "* a 1 GOhm shunt on every node (its noise, 4 fA/rtHz, is a millionth of the stage's in\n"
        "* power): without it the operating point failed at ss_cold (the ring's reference node VNB)\n"
        ".option rshunt=1e9\n"
        f"Vh x1.r1 0 dc {vm:.7f} ac 1\nHn nn 0 Vh 1\n"
        "* the stage's input (R3) held too: the other two stages' noise, amplified, stays out\n"
        f"Vh3 x1.r3 0 dc {vm:.7f}\n"
        ".control\n" + NOISE_CTRL + "op\nlet ih_op = i(vh)\nprint ih_op\n"
        + _noise_lines("v(nn)", "vh", "ring_noise.raw") + ".endc\n.end\n")
    sr.run_deck("ring_noise", text)
    return _read_raw(sr, "ring_noise.raw")


TMAX_ISF = 1.5e-12          # the loop bench's ring step (2.5 ps ended in "Timestep too small" there;
                            # 4 ps did here, at 0.6 ns, tt)


def ring_isf(sr, ctx, s):
    """Impulse sensitivity: the loaded ring from a known phase, kicked N_KICKS times with KICK_Q into
    its node R1, KICK_GAP periods apart, in one transient; each kick's phase shift from the edges'
    trend."""
    t_guess = 1 / ctx["f_osc_hz"]
    t0 = 1.5e-9
    kicks = [t0 + k * KICK_GAP * t_guess for k in range(N_KICKS)]
    t_stop = kicks[-1] + KICK_GAP * t_guess
    amp = 2 * KICK_Q / KICK_W
    pts = ["0 0"]
    for tk in kicks:
        pts += [f"{tk - KICK_W / 2:.6e} 0", f"{tk:.6e} {amp:.4e}", f"{tk + KICK_W / 2:.6e} 0"]
    circ = ring_circuit(sr, ctx, ["1"])
    text = sr.deck_head("ring: impulse sensitivity from charge kicks") + circ + (
        "* start from the operating point with the stages held at a known phase, never from the\n"
        "* ring's metastable point, and with no node shunt\n"
        ".ic v(x1.r1)=0 v(x1.r2)={vdd} v(x1.r3)=0\n"
        f"* {N_KICKS} kicks of {KICK_Q * 1e15:.2f} fC into R1, {KICK_W * 1e12:.0f} ps triangles\n"
        f"Ik 0 x1.r1 pwl({' '.join(pts)})\n"
        f".tran {TMAX_ISF * sr.STEP_SCALE:.3e} {t_stop:.6e} 0 {TMAX_ISF * sr.STEP_SCALE:.3e}\n"
        ".control\nset numdgt=15\nset wr_singlescale\nset wr_vecnames\nrun\n"
        "wrdata ring_isf.txt v(osc1) v(x1.r1)\n.endc\n.end\n")
    sr.run_deck("ring_isf", text)
    try:
        t, w = pllmeas.read_wrdata_named(os.path.join(sr.RUN, "ring_isf.txt"))
    except (OSError, ValueError) as exc:
        raise sr.BenchError(f"ring_isf: {exc}") from None
    for k in ("v(osc1)", "v(x1.r1)"):
        if k not in w:
            raise sr.BenchError(f"ring_isf: {k} missing")
    e = pllmeas.rising_edges(t, w["v(osc1)"], sr.VDD / 2)
    r = pllmeas.rising_edges(t, w["v(x1.r1)"], sr.VDD / 2)
    dt, period, resid = kick_shifts(e, kicks)
    x = kick_phases(r, kicks, period)
    c = node_cap(t, w["v(x1.r1)"], kicks, period, KICK_Q, KICK_W)
    return x, -2 * math.pi * dt / period, c, period, resid


def _windows(edges, kicks, period):
    """The edges between kicks: before kick 0 (its last 3 periods),
    then after each kick (from 1.5 periods after it to 0.2 periods before the next)."""
    ends = list(kicks) + [edges[-1] + period]
    wins = [edges[(edges > kicks[0] - 3.2 * period) & (edges < kicks[0] - 0.2 * period)]]
    for k, tk in enumerate(kicks):
        wins.append(edges[(edges > tk + 1.5 * period) & (edges < ends[k + 1] - 0.2 * period)])
    return wins


def kick_shifts(edges, kicks, period_guess=None):
    """Each kick's time shift of the edges (s, positive = later edges) from the edges' trend, by
    least squares over every window of edges between kicks: t = c_w + T*j + a*(j mod 2), one
    offset c_w a window, one period T and one alternation a for all (D2 loads OSC unlike on
    alternate cycles: the periods alternate about 198.6 and 201.2 ps at tt). Edges are numbered
    by their place in the list (every rising edge of the run). A kick's shift is the offset after it less the one
    before it. Returns (shifts, period, rms residual of the fit)."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 10 or np.any(np.diff(edges) <= 0):
        raise NoiseError("kick_shifts: need rising edge times, at least 10")
    if len(kicks) < 2 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick_shifts: kick times must rise")
    p0 = period_guess or float(np.median(np.diff(edges)))
    wins = _windows(edges, kicks, p0)
    if any(len(wv) < 2 for wv in wins):
        raise NoiseError("kick_shifts: a window between kicks holds fewer than two edges")
    rows, ys = [], []
    for w, wv in enumerate(wins):
        for te in wv:
            j = int(np.searchsorted(edges, te))             # every rising edge is in the list
            r = np.zeros(2 + len(wins))
            r[0], r[1], r[2 + w] = j, j % 2, 1.0
            rows.append(r)
            ys.append(te - edges[0])
    a, y = np.array(rows), np.array(ys)
    sol, *_ = np.linalg.lstsq(a, y, rcond=None)
    res = y - a @ sol
    return np.diff(sol[2:]), float(sol[0]), float(np.sqrt(np.mean(res ** 2)))


def kick_phases(r_edges, kicks, period):
    """Each kick's phase in the cycle (0..1) from the node's rising crossing before it."""
    out = []
    for j, tk in enumerate(kicks):
        prev = r_edges[r_edges <= tk]
        if len(prev) == 0 or tk - prev[-1] > 1.5 * period:
            raise NoiseError(f"kick {j}: no rising crossing of the node in the period before it")
        out.append(((tk - prev[-1]) / period) % 1.0)
    return np.array(out)


def node_cap(t, v, kicks, period, q, width):
    """The node's capacitance from the step a kick leaves: v just after the kick less v one
    period before (the ring is periodic there), q over the median of the positive steps."""
    caps = []
    for tk in kicks:
        te = tk + width / 2
        dv = float(np.interp(te, t, v) - np.interp(te - period, t, v))
        if dv > 0:
            caps.append(q / dv)
    if len(caps) < len(kicks) // 2:
        raise NoiseError(f"node_cap: {len(caps)} of {len(kicks)} kicks left a positive step")
    return float(np.median(caps))


# --------------------------------------------------------------------------------------------
# the measurement


def measure(sr, ctx):
    """The noise decks at the run's corner (module docstring): returns f_hz, osc, pump_i, r_v.
    A measurement that fails raises sr.BenchError."""
    try:
        return _measure(sr, ctx)
    except ValueError as exc:          # NoiseError and pllmeas's errors
        raise sr.BenchError(f"noise: {exc}") from None


def _measure(sr, ctx):
    need = ("code", "band", "m", "vctrl_v", "vtune_v", "f_osc_hz", "kosc_hz_per_v", "kring_hz_per_v",
            "fll_bw_hz", "cf_f", "vpk_v", "io_a")
    miss = [k for k in need if k not in ctx]
    if miss:
        raise sr.BenchError(f"noise: ctx lacks {miss}")
    for k in need[5:]:
        if not (math.isfinite(ctx[k]) and ctx[k] > 0):
            raise sr.BenchError(f"noise: ctx {k} = {ctx[k]} is not a positive figure")
    try:
        temp_k = _env_temp()
    except NoiseError as exc:
        raise sr.BenchError(str(exc)) from None
    s = sr.VDD / 0.7
    f = freq_grid()
    fo, vpk, fll = ctx["f_osc_hz"], ctx["vpk_v"], ctx["fll_bw_hz"]
    lowp = fll_lowpass(f, fll)
    i_at = lambda fm: int(np.argmin(np.abs(f - fm)))          # noqa: E731
    k1m, k100k = i_at(1e6), i_at(1e5)

    # --- bias and transconductor: gm, offset (Io and its mirrors), VREF (the rest of the bias)
    vec, figs, i0 = block_deck(sr, ctx, s)
    gain = None
    if "igmo" not in figs:
        raise sr.BenchError("noise_blk: the transconductor's current missing from the log")
    sr.fig("noise_blk_i_gm_ua", -figs["igmo"] * 1e6, ".3f")
    sr.fig("noise_blk_i_packets_ua", i0 * 1e6, ".3f")
    s_gm, used = device_psd(vec, ("n.xgm.n10", "r.xgm.r6"))
    if len(used) != 2:
        raise sr.BenchError(f"noise_blk: the input branch's devices {used}, two expected")
    s_off, used = device_psd(vec, tuple(f"n.xgm.n{k}" for k in range(1, 10)) +
                          tuple(f"r.xgm.r{k}" for k in range(1, 6)) +
                          tuple(f"{d[0]}.xbias.{d}" for d in IO_PATH))
    if len(used) < 20:
        raise sr.BenchError(f"noise_blk: {len(used)} devices of the offset group found")
    sr.fig("noise_blk_offset_devices", len(used), "d")
    s_all = vec["onoise_spectrum"] ** 2
    s_vref = np.maximum(s_all - s_gm - s_off, 0.0)
    # onoise/inoise is the gain from VCTRL to delta_f/f: Kosc/f at the lock
    gain = vec["onoise_spectrum"] / vec["inoise_spectrum"]
    sr.fig("noise_blk_kosc_ghz_per_v", float(gain[k100k]) * fo / 1e9, ".4f")
    sr.fig("noise_gm_in_nv_rthz", math.sqrt(s_gm[k1m]) / gain[k1m] * 1e9, ".3f")
    sr.fig("noise_gm_in_100k_nv_rthz", math.sqrt(s_gm[k100k]) / gain[k100k] * 1e9, ".3f")
    sr.fig("noise_offset_rel_per_rthz", math.sqrt(s_off[k1m]), ".4e")
    sr.fig("noise_offset_rel_100k_per_rthz", math.sqrt(s_off[k100k]), ".4e")
    sr.fig("noise_vref_rel_per_rthz", math.sqrt(s_vref[k1m]), ".4e")
    sr.fig("noise_vref_nv_rthz", math.sqrt(s_vref[k1m]) * vpk * 1e9, ".3f")
    osc = {"gm": sf_from_rel(s_gm, fo) * lowp,
           "offset": sf_from_rel(s_off, fo) * lowp,
           "vref": sf_from_rel(s_vref, fo) * lowp}

    # --- integrator OTA: SUM's noise, sampled by the packets at f/2, relative to Vpk
    vec_o, vec_sum, figs_o = ota_deck(sr, ctx, s)
    s_sum_w = vec_o["onoise_spectrum"] ** 2
    sr.fig("noise_ota_in_nv_rthz", float(vec_sum["inoise_spectrum"][k1m]) * 1e9, ".3f")
    sr.fig("noise_ota_plate_nv_rthz", math.sqrt(s_sum_w[k1m]) * 1e9, ".3f")
    sr.fig("noise_ota_plate_rms_uv", math.sqrt(np.trapezoid(s_sum_w, freq_grid(F_OTA))) * 1e6, ".3f")
    s_sum = s_sum_w[:len(f)]
    s_sum_f = folded_psd(freq_grid(F_OTA), s_sum_w, fo / 2)[:len(f)]
    sr.fig("noise_ota_fold_ratio_1m", float(s_sum_f[k1m] / s_sum[k1m]), ".4g")
    osc["ota"] = sf_from_rel(s_sum_f / vpk ** 2, fo) * lowp

    # --- converter kT/C
    sr.fig("converter_ktc_rel", ktc_rel(ctx["cf_f"], vpk, temp_k), ".4e")
    osc["converter"] = np.full_like(f, ktc_sf(fo, ctx["cf_f"], vpk, temp_k)) * lowp

    # --- pump
    vec_p, icp = pump_deck(sr, ctx, s)
    s_ip = vec_p["onoise_spectrum"] ** 2
    duty = ctx.get("t_reset_s", T_RESET) * FREF
    sr.fig("noise_pump_icp_ua", icp * 1e6, ".4f")
    sr.fig("noise_pump_on_pa_rthz", math.sqrt(s_ip[k1m]) * 1e12, ".3f")
    sr.fig("noise_pump_duty_input", duty, ".5f")
    pump_i = s_ip * duty

    # --- R
    r = R_LF * sr.RSCALE
    r_v = np.full_like(f, 4 * KB * temp_k * r)
    sr.fig("noise_r_nv_rthz", math.sqrt(r_v[0]) * 1e9, ".3f")

    # --- ring: stage noise at the switching point and the ISF
    vec_r = ring_stage_noise(sr, ctx, s)
    s_stage, used = device_psd(vec_r, tuple(f"n.x1.{d}" for d in ("nph1", "npi1", "nni1", "nf1")))
    if len(used) != 4:
        raise sr.BenchError(f"ring_noise: the stage's devices {used}, four expected")
    s_ring_all = vec_r["onoise_spectrum"] ** 2
    s_common = np.maximum(s_ring_all - s_stage, 0.0)
    s_white = float(s_stage[-1])
    s_flick = np.maximum(s_stage - s_white, 0.0)
    sr.fig("ring_stage_in_white_pa_rthz", math.sqrt(s_white) * 1e12, ".3f")
    sr.fig("ring_stage_in_1m_pa_rthz", math.sqrt(s_stage[k1m]) * 1e12, ".3f")
    sr.fig("ring_common_in_1m_pa_rthz", math.sqrt(s_common[k1m]) * 1e12, ".3f")
    try:
        x, dphi, c_node, period, resid = ring_isf(sr, ctx, s)
        g_rms, g_dc = isf_from_kicks(x, dphi, KICK_Q)
    except ValueError as exc:
        raise sr.BenchError(f"ring_isf: {exc}") from None
    q_max = c_node * sr.VDD
    sr.fig("ring_isf_f_ghz", 1 / period / 1e9, ".4f")
    sr.fig("ring_isf_kicks", len(x), "d")
    sr.fig("ring_isf_trend_resid_fs", resid * 1e15, ".3f")
    sr.fig("ring_isf_phase_max_mrad", float(np.max(np.abs(dphi))) * 1e3, ".3f")
    sr.fig("ring_node_c_ff", c_node * 1e15, ".3f")
    sr.fig("ring_isf_gamma_rms", g_rms * q_max, ".4f")
    sr.fig("ring_isf_gamma_dc", g_dc * q_max, ".4f")
    sf_ring_free = hajimiri_sf(s_white, s_flick, s_common, g_rms * q_max, g_dc * q_max, q_max)
    sr.fig("ring_pn_dbc_1e6", float(pn_dbc(f, sf_ring_free)[k1m]), ".2f")
    osc["ring"] = sf_ring_free * fll_highpass(f, fll)

    # --- rough check: each source's jitter alone, under a first-order high-pass at 2.5 MHz (and,
    # beside it, a second-order one: a type-II loop suppresses in-band noise so)
    for k, v in osc.items():
        sr.fig(f"noise_jitter_alone_{k}_ps", jitter_alone_ps(f, v, fo), ".4f")
        sr.fig(f"noise_jitter_alone2_{k}_ps", jitter_alone_ps(f, v, fo, order=2), ".4f")
    n_div = fo / FREF
    s_phi_pump = pump_i * (2 * math.pi * n_div / icp) ** 2
    sr.fig("noise_jitter_alone_pump_ps", jitter_inband_ps(f, s_phi_pump, fo), ".4f")
    sr.fig("noise_jitter_alone_r_ps", jitter_alone_ps(f, r_v * ctx["kosc_hz_per_v"] ** 2, fo), ".4f")
    sr.fig("noise_jitter_alone2_r_ps", jitter_alone_ps(f, r_v * ctx["kosc_hz_per_v"] ** 2, fo, order=2), ".4f")
    return {"f_hz": f, "osc": osc, "pump_i": pump_i, "r_v": r_v}


# --------------------------------------------------------------------------------------------
# a driver for trying the decks under signoff (not a bench of the configuration): the ctx from
# inputs given on the command line as name=value, printed under names ending _input


def _driver():
    bdir = os.path.join(ROOT, "benches")
    sys.path.insert(0, bdir)
    import spicerun as sr  # noqa: E402
    s = sr.VDD / 0.7
    ctx = {"m": 10, "f_osc_hz": 5e9, "vpk_v": 0.2 * s, "vctrl_v": 0.35 * s, "kosc_hz_per_v": 3e9}
    for arg in sys.argv[1:]:
        k, v = arg.split("=")
        ctx[k] = int(v) if k in ("code", "band", "m") else float(v)
    ctx.setdefault("cf_f", 0.6364e-12 * sr.CSCALE * 2 ** (ctx["code"] / 15))
    ctx.setdefault("io_a", ctx["vpk_v"] / (17.78e3 * sr.RSCALE))
    ctx.setdefault("fll_bw_hz", ctx["kring_hz_per_v"] * ctx["vpk_v"] / (1.6 * 2 * math.pi))
    for k, v in sorted(ctx.items()):
        sr.fig(f"noise_ctx_{k}_input", v, ".6g")
    out = measure(sr, ctx)
    for k, v in out["osc"].items():
        print(f"# S_f {k}: " + " ".join(f"{x:.3g}" for x in v[::10]))


if __name__ == "__main__":
    try:
        _driver()
    except (ValueError, RuntimeError) as exc:
        print(f"noise driver failed: {exc}", file=sys.stderr)
        sys.exit(1)
