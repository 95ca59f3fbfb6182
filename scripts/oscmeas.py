"""Measurements of bench osc."""

import math

import numpy as np

TRIM_STEPS_OCT = 15


def _finite(name, *xs):
    for x in xs:
        if x is None or not np.all(np.isfinite(np.asarray(x, dtype=float))):
            raise ValueError(f"{name}: input is not a finite number")


def window_frequency(edges, t0, t1, min_cycles=8):
    """Mean frequency (Hz) of the rising edges inside [t0, t1]: whole cycles between the first
    and the last edge there over their distance. Fewer than ``min_cycles`` cycles raises."""
    e = np.asarray(edges, dtype=float)
    _finite("window_frequency", e, t0, t1)
    if t1 <= t0:
        raise ValueError("window_frequency: empty window")
    if len(e) > 1 and np.any(np.diff(e) <= 0):
        raise ValueError("window_frequency: edges are not increasing")
    w = e[(e >= t0) & (e <= t1)]
    if len(w) - 1 < min_cycles:
        raise ValueError(f"window_frequency: {max(len(w) - 1, 0)} cycles in "
                         f"{t0 * 1e9:.2f}..{t1 * 1e9:.2f} ns, {min_cycles} needed")
    return (len(w) - 1) / (w[-1] - w[0])


def packet_frequency(q2_edges, per=4):
    """Packet-averaged frequency from D2's rising edges (one a packet, two ring periods): the
    ring frequency 2*per/(T over `per` packets), over a sliding window of `per` packets (four:
    one rotation of the converter's slices, so the slices' mismatch pattern averages out).
    Returns (t, f): t the window's middle (s), f in Hz."""
    e = np.asarray(q2_edges, dtype=float)
    _finite("packet_frequency", e)
    if per < 1:
        raise ValueError("packet_frequency: per must be at least 1")
    if len(e) < per + 2:
        raise ValueError(f"packet_frequency: {len(e)} edges, {per + 2} needed")
    if np.any(np.diff(e) <= 0):
        raise ValueError("packet_frequency: edges are not increasing")
    span = e[per:] - e[:-per]
    return (e[per:] + e[:-per]) / 2, 2 * per / span


def step_response(t, f, t_step, f_before, f_after, expect_sign=1):
    """A frequency step's response: (rise_10_90 s, bandwidth Hz, overshoot %).

    f(t) is the packet-averaged frequency after a step at t_step from f_before to f_after (the
    settled values before and after, measured over their own windows). The rise is the time
    from the 10 % to the 90 % crossing of the step; the bandwidth is that of a first-order loop
    with the same rise, ln(9)/(2*pi*rise) = 0.35/rise; the overshoot is the largest excursion
    past f_after, in % of the step (0 if none). ``expect_sign``: the sign the step must have
    (+1 for a rise); a step of the other sign or smaller than 1e-4 of f_after raises."""
    t = np.asarray(t, dtype=float)
    f = np.asarray(f, dtype=float)
    _finite("step_response", t, f, t_step, f_before, f_after)
    if len(t) != len(f) or len(t) < 4:
        raise ValueError("step_response: t and f differ in length or hold fewer than 4 points")
    df = f_after - f_before
    if abs(df) < 1e-4 * abs(f_after):
        raise ValueError(f"step_response: step of {df / 1e6:.3f} MHz is too small to read")
    if np.sign(df) != np.sign(expect_sign):
        raise ValueError(f"step_response: step of {df / 1e6:.1f} MHz has the wrong sign")
    sel = t > t_step
    ts, x = t[sel], (f[sel] - f_before) / df          # 0 before, 1 settled
    if len(ts) < 4:
        raise ValueError("step_response: fewer than 4 points after the step")

    def cross(level):
        k = np.nonzero(x >= level)[0]
        if len(k) == 0:
            raise ValueError(f"step_response: never reaches {level * 100:.0f} % of the step")
        k = k[0]
        if k == 0:
            return ts[0]
        return ts[k - 1] + (level - x[k - 1]) * (ts[k] - ts[k - 1]) / (x[k] - x[k - 1])

    t10, t90 = cross(0.1), cross(0.9)
    rise = t90 - t10
    if rise <= 0:
        raise ValueError("step_response: no rise time (90 % reached before 10 %)")
    overshoot = max(0.0, float(np.max(x) - 1.0)) * 100
    return rise, math.log(9) / (2 * math.pi * rise), overshoot


def kosc(v_lo, f_lo, v_hi, f_hi):
    """Gain (Hz/V) between two settled points; a negative gain is returned as it is (the bench
    prints it: a swapped sign must be seen, not hidden)."""
    _finite("kosc", v_lo, f_lo, v_hi, f_hi)
    if v_hi <= v_lo:
        raise ValueError("kosc: v_hi must lie above v_lo")
    return (f_hi - f_lo) / (v_hi - v_lo)


def lock_vctrl(v, f, f_target):
    """VCTRL at which the block gives f_target, linear between the measured points (v rising,
    f rising with it). Outside the measured span it extrapolates from the end segment. Raises if
    f does not rise with v (a gain of the wrong sign has no lock point in the window)."""
    v = np.asarray(v, dtype=float)
    f = np.asarray(f, dtype=float)
    _finite("lock_vctrl", v, f, f_target)
    if len(v) != len(f) or len(v) < 2:
        raise ValueError("lock_vctrl: need two or more points")
    if np.any(np.diff(v) <= 0):
        raise ValueError("lock_vctrl: VCTRL points are not increasing")
    if np.any(np.diff(f) <= 0):
        raise ValueError("lock_vctrl: f does not rise with VCTRL (gain of the wrong sign)")
    if f_target <= f[0]:
        i = 0
    elif f_target >= f[-1]:
        i = len(v) - 2
    else:
        i = int(np.nonzero(f <= f_target)[0][-1])
        i = min(i, len(v) - 2)
    return float(v[i] + (f_target - f[i]) * (v[i + 1] - v[i]) / (f[i + 1] - f[i]))


def window_margin(x, lo, hi):
    """Distance of x to the nearer edge of [lo, hi]; negative outside."""
    _finite("window_margin", x, lo, hi)
    if hi <= lo:
        raise ValueError("window_margin: hi must lie above lo")
    return min(x - lo, hi - x)


def residual_pct(f, f_target):
    """Trim residual |f - f_target| / f_target in %."""
    _finite("residual_pct", f, f_target)
    if f_target <= 0 or f <= 0:
        raise ValueError("residual_pct: frequencies must be positive")
    return abs(f / f_target - 1) * 100


def drift_pct(f_early, f_late):
    """Signed move of f_late from f_early, in % of f_early."""
    _finite("drift_pct", f_early, f_late)
    if f_early <= 0 or f_late <= 0:
        raise ValueError("drift_pct: frequencies must be positive")
    return (f_late / f_early - 1) * 100


def predicted_code(freqs, f_target, steps_oct=TRIM_STEPS_OCT):
    """The trim code predicted nearest f_target from measured {code: Hz}, by the converter's law
    f(c) = f(c0)*2**(-(c - c0)/steps_oct), averaged over the measured codes; rounded to an
    integer and held inside 0..15. Raises if f does not fall with the code (a higher code is a
    larger Cf, a lower f)."""
    if not freqs:
        raise ValueError("predicted_code: no codes")
    cs = sorted(freqs)
    fs = [freqs[c] for c in cs]
    _finite("predicted_code", fs, f_target)
    if min(fs) <= 0 or f_target <= 0:
        raise ValueError("predicted_code: frequencies must be positive")
    if len(cs) > 1 and np.any(np.diff(fs) >= 0):
        raise ValueError("predicted_code: f does not fall as the code rises")
    est = np.mean([c + steps_oct * math.log2(freqs[c] / f_target) for c in cs])
    return int(min(15, max(0, round(est))))


def nearest_code(freqs, f_target):
    """The measured code whose f lies nearest f_target (in ratio), from {code: Hz}."""
    if not freqs:
        raise ValueError("nearest_code: no codes")
    _finite("nearest_code", list(freqs.values()), f_target)
    if min(freqs.values()) <= 0 or f_target <= 0:
        raise ValueError("nearest_code: frequencies must be positive")
    return min(sorted(freqs), key=lambda c: abs(math.log(freqs[c] / f_target)))


def interval_overlap_pct(a, b):
    """Overlap of two frequency spans a = (lo, hi), b = (lo, hi), in % of the narrower span;
    negative where they leave a gap (the gap in % of the narrower span)."""
    _finite("interval_overlap_pct", a, b)
    (a0, a1), (b0, b1) = a, b
    if a1 <= a0 or b1 <= b0:
        raise ValueError("interval_overlap_pct: a span's top lies at or below its bottom")
    return (min(a1, b1) - max(a0, b0)) / min(a1 - a0, b1 - b0) * 100


def drift_room_pct(inner, outer_other):
    """Drift room of one band: the band was chosen at one temperature with its VTUNE inside the
    inner window, whose frequencies are inner = (f(VL), f(VH)); at the other temperature, band
    kept, the FLL holds those frequencies while VTUNE stays inside the outer window, whose
    frequencies there are outer_other = (f'(VLL), f'(VHH)). The room is the lesser of
    (f(VL) - f'(VLL))/f(VL) and (f'(VHH) - f(VH))/f(VH), in %; negative where the band at the
    other temperature cannot hold an edge of the inner window inside VLL..VHH."""
    _finite("drift_room_pct", inner, outer_other)
    (f_l, f_h), (g_ll, g_hh) = inner, outer_other
    if f_h <= f_l or g_hh <= g_ll or min(f_l, g_ll) <= 0:
        raise ValueError("drift_room_pct: spans must be positive and rise with VTUNE")
    return min((f_l - g_ll) / f_l, (g_hh - f_h) / f_h) * 100


def band_by_rule(curves, f_target, v_lo, v_hi, start=0):
    """The band the logic's tracking ends on (architecture, Sequence): from `start`, step up
    while f_target lies above the band's f(v_hi) (WHI: VTUNE would settle above the window),
    step down while it lies below f(v_lo) (WLO), at most 8 steps; curves = {band: (v, f)},
    v rising. Returns (band, steps); the band is an end band if the target lies beyond it."""
    if not curves:
        raise ValueError("band_by_rule: no curves")
    b, steps = start, 0
    for _ in range(8):
        v, f = (np.asarray(x, dtype=float) for x in curves[b])
        _finite("band_by_rule", v, f)
        if np.any(np.diff(v) <= 0) or np.any(np.diff(f) <= 0):
            raise ValueError(f"band_by_rule: band {b}'s curve does not rise with VTUNE")
        f_lo, f_hi = np.interp([v_lo, v_hi], v, f)
        if f_target > f_hi and b + 1 in curves:
            b += 1
        elif f_target < f_lo and b - 1 in curves:
            b -= 1
        else:
            return b, steps
        steps += 1
    return b, steps


def vtune_for(v, f, f_target):
    """VTUNE at which a band's curve gives f_target, linear between points and held to the
    curve's ends (a start value for the operating point, not a figure)."""
    v = np.asarray(v, dtype=float)
    f = np.asarray(f, dtype=float)
    _finite("vtune_for", v, f, f_target)
    if np.any(np.diff(f) <= 0):
        raise ValueError("vtune_for: the curve does not rise with VTUNE")
    return float(np.interp(f_target, f, v))


def phase_instant(t, phi, t_after, frac):
    """The first instant after t_after where the phase record phi (cycles) passes a whole number
    plus frac (0 <= frac < 1), phi linear between samples. Raises where the phase does not rise or
    never gets there."""
    t = np.asarray(t, dtype=float)
    phi = np.asarray(phi, dtype=float)
    _finite("phase_instant", t, phi, t_after, frac)
    if t.shape != phi.shape or t.ndim != 1 or len(t) < 2:
        raise ValueError("phase_instant: t and phi must be 1-D arrays of one length")
    if np.any(np.diff(t) <= 0) or np.any(np.diff(phi) <= 0):
        raise ValueError("phase_instant: time or phase not rising")
    if not 0 <= frac < 1:
        raise ValueError("phase_instant: frac outside 0..1")
    if not t[0] <= t_after < t[-1]:
        raise ValueError("phase_instant: t_after outside the record")
    p0 = float(np.interp(t_after, t, phi))
    target = math.floor(p0 - frac) + 1 + frac
    if target > phi[-1]:
        raise ValueError("phase_instant: the phase does not get there inside the record")
    return float(np.interp(target, phi, t))


def divider_count(q2, c4, c8):
    """OSC's rising edges since the dividers' reset, less one, modulo 8, from the ripple chain's
    outputs (each toggles on its clock's rising edge from low): 0 after the first edge (all high)."""
    levels = (q2, c4, c8)
    if not all(isinstance(x, (bool, np.bool_)) for x in levels):
        raise ValueError("divider_count: levels must be booleans")
    # c8 high for counts 0..3, c4 for 0, 1, 4, 5, q2 for the even ones
    for n in range(8):
        if (n % 2 == 0) == q2 and (n % 4 < 2) == c4 and (n < 4) == c8:
            return n
    raise AssertionError("unreachable")


def phase_shift_for(phi, count):
    """The whole number of cycles m in 0..7 that puts the behavioural dividers at phase phi + m
    on the ripple chain's count (divider_count): floor(phi + m) = count modulo 8."""
    _finite("phase_shift_for", phi)
    if not isinstance(count, (int, np.integer)) or not 0 <= count < 8:
        raise ValueError("phase_shift_for: count must be an integer 0..7")
    return (count - math.floor(phi)) % 8


def ripple_delay(clock_edges, out_edges, t_period):
    """Mean delay (s) from a clock's rising edge to the next stage's rising edge that follows it
    within t_period. Raises where no output edge has a clock edge before it."""
    c = np.asarray(clock_edges, dtype=float)
    o = np.asarray(out_edges, dtype=float)
    _finite("ripple_delay", c, o, t_period)
    if t_period <= 0:
        raise ValueError("ripple_delay: period must be positive")
    d = []
    for e in o:
        before = c[c <= e]
        if len(before) and e - before[-1] < t_period:
            d.append(e - before[-1])
    if not d:
        raise ValueError("ripple_delay: no output edge follows a clock edge")
    return float(np.mean(d))
