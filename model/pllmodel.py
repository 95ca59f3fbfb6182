"""The PLL's sampled model (architecture, Loop budgets; design review R1, R3).

Pure functions of block figures (SI units: A, Ohm, F, Hz, Hz/V, s); no simulation here. Bench
`model` feeds them with the block decks of benches/blocks.py, bench `loop` with its own.

Polarity (architecture, Polarity): REF leading FB gives UP, UP raises VCTRL, higher VCTRL a higher
frequency; so Icp > 0 and Kosc > 0. A negative or non-finite figure is rejected (ValueError).

Equations, each with its source:
  Z(s)    = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2/(C1 + C2)))     second-order passive filter
                                                                        (architecture, Loop budgets)
  G(s)    = Icp Z(s) Kosc / (N s) * 1/(1 + s/wF)                        continuous open-loop gain with
                                                                        the FLL's pole (architecture,
                                                                        The oscillator block)
  L(z)    = sum_k G(s_k) exp(-s_k tpd),  s_k = j(w + k ws), z = exp(jwT) the PFD samples the phase
                                                                        once a reference cycle and the
                                                                        pump delivers a short charge
                                                                        packet tpd later: impulse-
                                                                        invariant loop gain (Poisson
                                                                        sum; exact for h(0+) = 0,
                                                                        i.e. G of relative degree 2+)
  H(z)    = L(z) / (1 + L(z))                                           closed loop, FB's phase against
                                                                        REF's (N times for OUT)
  spur    = 20 log10(Kosc Vr / (2 fref))                                narrow-band FM: a sine of
                                                                        amplitude Vr on VCTRL at fref
                                                                        gives sidebands of beta/2,
                                                                        beta = Kosc Vr / fref
  FLL     f[n+1] = f[n] + Kring (I Tp[n] - Cf Vpk)/Cint, Tp = 2/f       one packet every two ring
                                                                        periods (k = 4 slices at f/8):
                                                                        the gm charge I*Tp drawn from
                                                                        SUM less the packet Cf*Vpk moves
                                                                        VTUNE by 1/Cint of it
                                                                        (architecture, The oscillator
                                                                        block); linear: pole
                                                                        a = 1 - Kring Cf Vpk/(Cint f)
  wFLL    = Kring Cf Vpk / (2 Cint)                                     its continuous bandwidth
  S_phi   = S_f / fm^2                                                  frequency to phase noise
  jitter  = sqrt(int S_phi dfm) / (2 pi f0)                             rms, single-sided S_phi
"""
import math

import numpy as np

TWO_PI = 2 * math.pi


def _pos(name, x):
    """A strictly positive, finite scalar (a swapped sign or a garbled figure raises)."""
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({x!r})") from None
    if not math.isfinite(v) or v <= 0:
        raise ValueError(f"{name} = {v!r}: must be finite and > 0 (architecture, Polarity)")
    return v


def _nonneg(name, x):
    v = float(x)
    if not math.isfinite(v) or v < 0:
        raise ValueError(f"{name} = {v!r}: must be finite and >= 0")
    return v


def _array(name, x, n=None):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or len(a) < 2:
        raise ValueError(f"{name}: needs a 1-D array of two or more values, got shape {a.shape}")
    if n is not None and len(a) != n:
        raise ValueError(f"{name}: {len(a)} values, {n} expected")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: holds a non-finite value")
    return a


class Loop:
    """The loop's block figures. icp: pump current at this N (A); r, c1, c2: filter (Ohm, F);
    kosc: oscillator-block gain (Hz/V); n: division ratio; fll_bw: the FLL's bandwidth (Hz,
    None or 0 leaves the pole out); tpd: REF edge to the pump's charge (s); fref (Hz)."""

    def __init__(self, icp, r, c1, c2, kosc, n, fll_bw=None, tpd=0.0, fref=250e6):
        self.icp = _pos("icp", icp)
        self.r = _pos("r", r)
        self.c1 = _pos("c1", c1)
        self.c2 = _pos("c2", c2)
        self.kosc = _pos("kosc", kosc)
        self.n = _pos("n", n)
        self.fll_bw = None if not fll_bw else _pos("fll_bw", fll_bw)
        self.tpd = _nonneg("tpd", tpd)
        self.fref = _pos("fref", fref)
        if self.tpd >= 1 / self.fref:
            raise ValueError(f"tpd = {self.tpd:.3e} s: not less than a reference period")

    # -- continuous parts ----------------------------------------------------------------
    def z(self, s):
        """Filter impedance at VCTRL: Z(s) = (1 + sRC1)/(s(C1+C2)(1 + sRC1C2/(C1+C2)))."""
        cs = self.c1 + self.c2
        return (1 + s * self.r * self.c1) / (s * cs * (1 + s * self.r * self.c1 * self.c2 / cs))

    def fll(self, s):
        """The oscillator block's frequency response to VCTRL, normalised: 1/(1 + s/wF)."""
        return 1.0 if self.fll_bw is None else 1 / (1 + s / (TWO_PI * self.fll_bw))

    def g(self, s):
        """Continuous open-loop gain G(s) = Icp Z(s) Kosc / (N s) times the FLL's pole."""
        return self.icp * self.z(s) * self.kosc / (self.n * s) * self.fll(s)

    # -- sampled loop ---------------------------------------------------------------------
    def l_sampled(self, f, terms=4000):
        """Impulse-invariant loop gain L(exp(j 2 pi f T)) = sum_k G(s_k) exp(-s_k tpd),
        s_k = j 2 pi (f + k fref), |k| <= terms (G falls as 1/s^3 or faster, so the tail beyond
        4000 terms is below 1e-10 of the sum at 10 MHz)."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        k = np.arange(-terms, terms + 1)
        out = np.empty(len(f), dtype=complex)
        for i, fi in enumerate(f):
            s = 1j * TWO_PI * (fi + k * self.fref)
            out[i] = np.sum(self.g(s) * np.exp(-s * self.tpd))
        return out

    def closed(self, f):
        """Closed loop H = L/(1 + L) (FB against REF; OUT against REF is N times it)."""
        lz = self.l_sampled(f)
        return lz / (1 + lz)

    def error(self, f):
        """Error transfer 1/(1 + L): the high-pass that shapes the oscillator block's noise."""
        return 1 / (1 + self.l_sampled(f))


def bandwidth_peaking(loop, f_lo=1e4, points=600):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB) of the sampled loop, on a log grid from
    f_lo to fref/2 (refined near the crossing). Raises if |H| never falls 3 dB below DC."""
    f = np.logspace(math.log10(f_lo), math.log10(loop.fref / 2 * 0.999), points)
    h = np.abs(loop.closed(f))
    h0 = h[0]
    db = 20 * np.log10(h / h0)
    peak = float(max(0.0, np.max(db)))
    below = np.nonzero(db < -3.0103)[0]
    if len(below) == 0:
        raise ValueError("closed loop does not fall 3 dB below its low-frequency gain by fref/2")
    i = below[0]
    # refine between f[i-1] and f[i] by bisection on |H|
    a, b = f[i - 1], f[i]
    for _ in range(40):
        m = math.sqrt(a * b)
        if 20 * math.log10(abs(loop.closed([m])[0]) / h0) < -3.0103:
            b = m
        else:
            a = m
    return math.sqrt(a * b), peak


def crossover(loop):
    """Continuous crossover |G(j 2 pi fc)| = 1 (Hz), by bisection over 1 kHz..fref/2."""
    a, b = 1e3, loop.fref / 2
    if abs(loop.g(1j * TWO_PI * a)) < 1 or abs(loop.g(1j * TWO_PI * b)) > 1:
        raise ValueError("no crossover between 1 kHz and fref/2")
    for _ in range(80):
        m = math.sqrt(a * b)
        if abs(loop.g(1j * TWO_PI * m)) > 1:
            a = m
        else:
            b = m
    return math.sqrt(a * b)


def ref_spur_dbc(kosc, vripple, fref=250e6):
    """Reference spur (dBc) from VCTRL's ripple component at fref (amplitude Vr, V): narrow-band
    FM, sideband = beta/2 with beta = Kosc Vr / fref: 20 log10(Kosc Vr / (2 fref))."""
    return 20 * math.log10(_pos("kosc", kosc) * _pos("vripple", vripple) / (2 * _pos("fref", fref)))


# -- FLL -----------------------------------------------------------------------------------
def fll_bw_hz(kring, cf, cint, vpk):
    """FLL bandwidth (Hz), continuous: wFLL = Kring Cf Vpk / (2 Cint) (architecture, The
    oscillator block, k = 4)."""
    return _pos("kring", kring) * _pos("cf", cf) * _pos("vpk", vpk) / (2 * _pos("cint", cint)) / TWO_PI


def fll_step(t, t_step, f0, df, kring, cf, cint, vpk, delay_packets=0):
    """The FLL's frequency after a step of the transconductor's current at t_step that moves the
    settled frequency from f0 to f0 + df (Hz), packet by packet (one packet every Tp = 2/f):
        f[n+1] = f[n] + Kring (I Tp[n - d] - Cf Vpk) / Cint,  I = (f0 + df) Cf Vpk / 2 after the step,
    where the gm charge collected over packet interval n - d is delivered d intervals later
    (d = delay_packets, from the converter's window sequence). The interval holding t_step carries
    the new current over its part after t_step. Returns f at the times t (the value of the packet
    interval holding t)."""
    t = _array("t", t)
    kring, cf, cint, vpk = (_pos(n, x) for n, x in
                            (("kring", kring), ("cf", cf), ("cint", cint), ("vpk", vpk)))
    f0 = _pos("f0", f0)
    df = float(df)
    d = int(delay_packets)
    if not math.isfinite(df) or d < 0:
        raise ValueError("df not finite or delay_packets below 0")
    i_new = (f0 + df) * cf * vpk / 2
    i_old = f0 * cf * vpk / 2
    a = 1 - kring * cf * vpk / (cint * f0)
    if not -1 < a < 1:
        raise ValueError(f"FLL pole a = {a:.3f} outside the unit circle: Kring, Cf/Cint or Vpk garbled")
    # packet instants: the last packet at or before t_step, then every Tp of the running frequency
    tp = 2 / f0
    edges, freqs = [t_step - (t_step % tp) if t_step > 0 else t_step], [f0]
    charges = [cf * vpk] * d            # charge collected in the d intervals before: at balance
    f = f0
    t_end = float(t[-1])
    while edges[-1] < t_end:
        tp = 2 / f
        t0, t1 = edges[-1], edges[-1] + tp
        # the gm charge over this packet interval: old current before t_step, new after
        charges.append(i_old * max(0.0, min(t1, t_step) - t0) + i_new * max(0.0, t1 - max(t0, t_step)))
        f = f + kring * (charges.pop(0) - cf * vpk) / cint
        edges.append(t1)
        freqs.append(f)
    edges = np.asarray(edges)
    idx = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, len(freqs) - 1)
    out = np.asarray(freqs)[idx]
    out[t < edges[0]] = f0
    return out


def moving_mean(t, y, width):
    """Mean of y(t) (piecewise linear) over [t - width/2, t + width/2] at each t, clipped at the
    record's ends: the same packet average for model and measurement."""
    t = _array("t", t)
    y = _array("y", y, len(t))
    width = _pos("width", width)
    cum = np.concatenate([[0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)])
    a = np.clip(t - width / 2, t[0], t[-1])
    b = np.clip(t + width / 2, t[0], t[-1])
    ia, ib = np.interp(a, t, cum), np.interp(b, t, cum)
    return (ib - ia) / np.maximum(b - a, 1e-30)


def rise_time_bw(t, y, t_step):
    """Bandwidth (Hz) of a first-order step response from its 10-90 % rise after t_step:
    f = ln 9 / (2 pi t_r); with the overshoot (% of the step). y is normalised here to its level
    before t_step (mean of the last fifth before it) and its final level (mean of the last fifth of
    the record)."""
    t = _array("t", t)
    y = _array("y", y, len(t))
    pre = (t < t_step) & (t >= t_step - (t_step - t[0]) / 5)
    post = t >= t[-1] - (t[-1] - t_step) / 5
    if pre.sum() < 2 or post.sum() < 2:
        raise ValueError("step response: too few points before the step or at its end")
    y0, y1 = float(np.mean(y[pre])), float(np.mean(y[post]))
    if abs(y1 - y0) <= 0:
        raise ValueError("step response: no step")
    u = (y - y0) / (y1 - y0)
    after = t >= t_step
    ta, ua = t[after], u[after]
    i10 = np.nonzero(ua >= 0.1)[0]
    i90 = np.nonzero(ua >= 0.9)[0]
    if len(i10) == 0 or len(i90) == 0:
        raise ValueError("step response does not reach 90 % of its step")
    def cross(i, lvl):
        if i == 0:
            return ta[0]
        return ta[i - 1] + (lvl - ua[i - 1]) * (ta[i] - ta[i - 1]) / (ua[i] - ua[i - 1])
    tr = cross(i90[0], 0.9) - cross(i10[0], 0.1)
    if tr <= 0:
        raise ValueError("step response: non-positive rise time")
    return math.log(9) / (TWO_PI * tr), float(max(0.0, np.max(ua) - 1) * 100)


# -- phase step ----------------------------------------------------------------------------
def phase_step_errors(loop, n_cycles, k_step, step, fll=True):
    """Phase errors FB - REF (s) at REF's edges 0..n_cycles-1 with REF moved later by `step` from
    edge k_step on, the loop starting in lock (loop_errors)."""
    n_cycles, k_step = int(n_cycles), int(k_step)
    if n_cycles < 1 or not 0 <= k_step < n_cycles:
        raise ValueError("n_cycles and k_step out of range")
    step = float(step)
    if not math.isfinite(step):
        raise ValueError("step: not finite")
    shift = np.where(np.arange(n_cycles) >= k_step, step, 0.0)
    return loop_errors(loop, shift, np.zeros(n_cycles), fll)


def loop_errors(loop, ref_shift, fb_drift, fll=True):
    """Phase errors FB - REF (s) at REF's edges, REF moved later by ref_shift[k] and FB by
    fb_drift[k] of its own (the oscillator block's free drift, no loop acting), the loop starting
    in lock. State between edges (deviations):
        C2 dv2/dt = (v1 - v2)/R          VCTRL
        C1 dv1/dt = (v2 - v1)/R          the zero's capacitor
        d(df)/dt  = wF (Kosc v2 - df)    the oscillator block's frequency, through the FLL's pole
        d(ph)/dt  = df / N               FB's phase (cycles)
    At edge n: err = -ph/fref - ref_shift + fb_drift; tpd later the pump puts Icp*err into C2
    (err > 0, FB late, is UP: VCTRL rises)."""
    from scipy.linalg import expm
    ref_shift = np.asarray(ref_shift, dtype=float)
    fb_drift = np.asarray(fb_drift, dtype=float)
    if ref_shift.ndim != 1 or ref_shift.shape != fb_drift.shape or len(ref_shift) < 1:
        raise ValueError("ref_shift and fb_drift: one value an edge each, as many of both")
    if not (np.all(np.isfinite(ref_shift)) and np.all(np.isfinite(fb_drift))):
        raise ValueError("ref_shift and fb_drift: not finite")
    r, c1, c2, n = loop.r, loop.c1, loop.c2, loop.n
    wf = TWO_PI * loop.fll_bw if (fll and loop.fll_bw) else None
    a = np.zeros((4, 4))
    a[0, 0], a[0, 1] = -1 / (r * c2), 1 / (r * c2)
    a[1, 0], a[1, 1] = 1 / (r * c1), -1 / (r * c1)
    if wf:
        a[2, 0], a[2, 2] = wf * loop.kosc, -wf
        a[3, 2] = 1 / n
    else:       # no pole: df = Kosc v2 directly
        a[3, 0] = loop.kosc / n
    tref = 1 / loop.fref
    e1 = expm(a * loop.tpd)
    e2 = expm(a * (tref - loop.tpd))
    x = np.zeros(4)
    errs = np.empty(len(ref_shift))
    for k in range(len(ref_shift)):
        err = -x[3] * tref - ref_shift[k] + fb_drift[k]
        errs[k] = err
        x = e1 @ x
        x[0] += loop.icp * err / c2
        x = e2 @ x
    return errs


# -- noise ---------------------------------------------------------------------------------
def integrate_log(f, s, f1, f2):
    """Integral of a PSD s(f) over [f1, f2], log-log interpolation between points (Hz units of
    s times Hz). Raises if [f1, f2] is not inside the grid."""
    f = _array("f", f)
    s = _array("psd", s, len(f))
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequency grid not positive and rising")
    if np.any(s < 0):
        raise ValueError("a PSD below zero")
    if f1 < f[0] * (1 - 1e-9) or f2 > f[-1] * (1 + 1e-9) or f2 <= f1:
        raise ValueError(f"integration band {f1:.3g}..{f2:.3g} Hz not inside {f[0]:.3g}..{f[-1]:.3g} Hz")
    g = np.logspace(math.log10(f1), math.log10(f2), 4000)
    ls = np.interp(np.log(g), np.log(f), np.log(np.maximum(s, 1e-300)))
    return float(np.trapezoid(np.exp(ls), g))


def jitter_rms_s(f, s_phi, f0, f1=1e4, f2=125e6):
    """rms jitter (s) of a single-sided phase PSD S_phi (rad^2/Hz): sqrt(int S_phi)/(2 pi f0)."""
    return math.sqrt(integrate_log(f, s_phi, f1, f2)) / (TWO_PI * _pos("f0", f0))


def output_phase_noise(loop, f, osc, pump_i, r_v):
    """Phase noise at the output (rad^2/Hz, single-sided) by source, closed loop:
        oscillator-block source (S_f, Hz^2/Hz):  S_phi = S_f / fm^2 * |1/(1 + L)|^2
        pump current at VCTRL (S_i, A^2/Hz):     S_phi = S_i |Z 2pi Kosc/(s(1 + s/wF))|^2 |1/(1+L)|^2
        R's voltage (S_v, V^2/Hz in series):     VCTRL/v = C1/(C1+C2) / (1 + sRC1C2/(C1+C2)), then as the pump
    L is the sampled loop gain, valid below fref/2. Returns {name: S_phi array}."""
    f = _array("f", f)
    if f[-1] > loop.fref / 2 * (1 + 1e-9):
        raise ValueError("output phase noise is modelled below fref/2 only")
    s = 1j * TWO_PI * f
    e2 = np.abs(loop.error(f)) ** 2
    vco = np.abs(TWO_PI * loop.kosc / s * loop.fll(s)) ** 2
    cs = loop.c1 + loop.c2
    hv = np.abs(loop.c1 / cs / (1 + s * loop.r * loop.c1 * loop.c2 / cs)) ** 2
    out = {}
    for name, sf in osc.items():
        out[name] = _array(f"osc {name}", sf, len(f)) / f ** 2 * e2
    out["pump"] = _array("pump_i", pump_i, len(f)) * np.abs(loop.z(s)) ** 2 * vco * e2
    out["r"] = _array("r_v", r_v, len(f)) * hv * vco * e2
    return out


def dbc_hz(s_phi):
    """Single-sideband phase noise L(fm) = 10 log10(S_phi/2), dBc/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(s_phi, dtype=float), 1e-300) / 2)
