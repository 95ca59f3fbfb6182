"""Measurements of bench `pump`: the PFD and pump's net charge a reference cycle, the static phase
offset where that charge is zero, UP/DN current mismatch, and the per-seed mismatch netlists.

Conventions (architecture, Polarity): a phase offset is ``t_FB - t_REF``; positive means FB lags,
i.e. REF leads, which gives UP and charge into VCTRL. A charge is the charge the pump delivers
into VCTRL (positive raises VCTRL). Units are SI (s, A, C, V) unless a name says otherwise.

A measurement that cannot be made raises ``ValueError``; it never returns a zero or a default.
"""

import math
import re

import numpy as np

import pllmeas  # the SPICE line joiner (scripts/ is on the path wherever this module is)


def _finite(name, *values):
    for v in values:
        if not np.all(np.isfinite(np.asarray(v, dtype=float))):
            raise ValueError(f"{name}: NaN or infinite input")


# --------------------------------------------------------------------------------------------
# charge and offset


def charge(t, i, t0, t1):
    """Integral of the current ``i(t)`` over [t0, t1] by the trapezoid rule on the simulator's
    points (trap integration makes the branch currents piecewise linear between them), with the
    ends interpolated. The window must lie inside the waveform."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 2:
        raise ValueError("charge: t and i must be equal 1-D arrays of two points or more")
    _finite("charge", t, i, t0, t1)
    if np.any(np.diff(t) <= 0):
        raise ValueError("charge: time does not increase")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"charge: window {t0:.4g}..{t1:.4g} s outside {t[0]:.4g}..{t[-1]:.4g} s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    ii = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))


def zero_offset(q0, qp, qm, d):
    """The phase offset at which the net charge a cycle is zero, from the charges at offsets 0,
    +d and -d (d > 0). On each side of zero the charge is linear in the offset (the wider pulse
    adds its pump's current times the extra width), with UP's slope above zero and DN's below, so
    the crossing is found on the side the charge at zero points to, extrapolated along that
    side's slope where it lies beyond d. Returns (offset, slope_up, slope_dn), slopes in A.

    The charge must rise with the offset on both sides (a swapped UP/DN gives falling charge)."""
    _finite("zero_offset", q0, qp, qm, d)
    if not d > 0:
        raise ValueError("zero_offset: the offset step must be positive")
    s_up = (qp - q0) / d
    s_dn = (q0 - qm) / d
    if not (s_up > 0 and s_dn > 0):
        raise ValueError(f"zero_offset: the charge does not rise with the offset "
                         f"(slopes {s_up:.4g}, {s_dn:.4g} A): UP and DN swapped or a garbled run")
    if q0 <= 0:
        return -q0 / s_up, s_up, s_dn
    return -q0 / s_dn, s_up, s_dn


def updn_mismatch_pct(i_up, i_dn):
    """|Iup - Idn| / mean, in %, element by element (arrays or scalars); both currents positive
    (the UP current into VCTRL, the DN current out of it)."""
    up = np.asarray(i_up, dtype=float)
    dn = np.asarray(i_dn, dtype=float)
    if up.shape != dn.shape:
        raise ValueError("updn_mismatch_pct: UP and DN of different shapes")
    _finite("updn_mismatch_pct", up, dn)
    if np.any(up <= 0) or np.any(dn <= 0):
        raise ValueError("updn_mismatch_pct: a current is not positive (a swapped sign or an off pump)")
    return 200.0 * np.abs(up - dn) / (up + dn)


def rms(values):
    """Root mean square about zero (the offsets' spread as a loop would see it)."""
    v = np.asarray(values, dtype=float).ravel()
    if v.size == 0:
        raise ValueError("rms: no values")
    _finite("rms", v)
    return float(math.sqrt(np.mean(v * v)))


def overlap_width(t, a, b, level, t0, t1):
    """The time both ``a`` and ``b`` stay above ``level`` inside [t0, t1] (the PFD's reset pulse:
    UP and DN both high), from linear interpolation of the crossings of min(a, b). Each signal
    must be below ``level`` at both ends of the window (no output held high) and exactly one
    such interval must lie in it."""
    t = np.asarray(t, dtype=float)
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    if t.ndim != 1 or t.shape != a.shape or t.shape != b.shape:
        raise ValueError("overlap_width: t, a and b must be equal 1-D arrays")
    _finite("overlap_width", t, a, b, level)
    sel = (t >= t0) & (t <= t1)
    tt, y = t[sel], np.minimum(a, b)[sel] - level
    if tt.size < 3:
        raise ValueError("overlap_width: fewer than three points in the window")
    for s in (a[sel], b[sel]):
        if s[0] > level or s[-1] > level:
            raise ValueError("overlap_width: an output high at an end of the window")
    k = np.nonzero(np.diff(np.sign(y)) != 0)[0]
    ups = [j for j in k if y[j + 1] > y[j]]
    downs = [j for j in k if y[j + 1] < y[j]]
    if len(ups) != 1 or len(downs) != 1 or downs[0] < ups[0]:
        raise ValueError(f"overlap_width: {len(ups)} rises and {len(downs)} falls of UP and DN both high")

    def cross(j):
        return tt[j] + (tt[j + 1] - tt[j]) * (0 - y[j]) / (y[j + 1] - y[j])

    return float(cross(downs[0]) - cross(ups[0]))


# --------------------------------------------------------------------------------------------
# mismatch netlists


def seed_name(index):
    """The named seed of bench `pump`: pump_s00 .. pump_s31."""
    if not 0 <= index <= 99:
        raise ValueError("seed_name: index outside 0..99")
    return f"pump_s{index:02d}"


def draw_delvt(index, count, sigma):
    """``count`` threshold offsets (V) of named seed ``index``: numpy's default_rng(index),
    normal with mean 0 and standard deviation ``sigma``, in instance order."""
    if count < 1 or not sigma > 0:
        raise ValueError("draw_delvt: count must be at least 1 and sigma positive")
    return np.random.default_rng(index).normal(0.0, sigma, count)


_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.I)
_ENDS = re.compile(r"^\s*\.ends\b", re.I)


def subckt_body(text, cell):
    """The logical lines of ``.subckt cell`` (its header first, ``.ends`` last) in ``text``."""
    lines = pllmeas.logical_lines(text)
    for k, s in enumerate(lines):
        m = _SUBCKT.match(s)
        if m and m.group(1).lower() == cell.lower():
            for j in range(k + 1, len(lines)):
                if _SUBCKT.match(lines[j]):
                    raise ValueError(f"subckt {cell}: a .subckt inside it")
                if _ENDS.match(lines[j]):
                    return lines[k:j + 1]
            raise ValueError(f"subckt {cell}: no .ends")
    raise ValueError(f"subckt {cell} not found")


def transistor_lines(body):
    """Indices of the transistor instances (N or M lines) in a subckt body."""
    return [k for k, s in enumerate(body) if s[0] in "NnMm"]


def with_delvtrand(body, new_name, delvt):
    """A copy of a subckt body under ``new_name`` with ``delvtrand=`` set on every transistor
    instance, in order. A body that instantiates another subckt (whose devices would escape the
    mismatch), or that already sets delvtrand, or a count that differs from the transistors,
    raises."""
    idx = transistor_lines(body)
    if len(idx) != len(delvt):
        raise ValueError(f"with_delvtrand: {len(delvt)} offsets for {len(idx)} transistors")
    out = []
    m = _SUBCKT.match(body[0])
    if not m:
        raise ValueError("with_delvtrand: the body does not start with .subckt")
    out.append(f".subckt {new_name}{m.group(2)}")
    dv = iter(delvt)
    for k, s in enumerate(body[1:], start=1):
        if s[0] in "Xx":
            raise ValueError(f"with_delvtrand: {s.split()[0]} instantiates a subckt")
        if k in idx:
            if "delvtrand" in s.lower():
                raise ValueError(f"with_delvtrand: {s.split()[0]} already sets delvtrand")
            s = f"{s} delvtrand={next(dv):.6e}"
        out.append(s)
    return "\n".join(out) + "\n"


def offset_from_currents(q0, i_up, i_dn):
    """The phase offset at which the net charge a cycle is zero, from the charge at zero offset
    and the pump's UP and DN currents: a net DN charge (q0 < 0) is cancelled by REF leading, the
    UP pulse wider by -q0/Iup; a net UP charge by FB leading, the DN pulse wider by q0/Idn."""
    _finite("offset_from_currents", q0, i_up, i_dn)
    if not (i_up > 0 and i_dn > 0):
        raise ValueError("offset_from_currents: a current is not positive (a swapped sign or an off pump)")
    return -q0 / i_up if q0 <= 0 else -q0 / i_dn


def secant_zero(q0, d1, q1):
    """The offset where the net charge a cycle is zero, from the charge q0 at offset 0 and q1 at
    offset d1 on the side that q0 points to (d1 > 0 for a net DN charge, q0 < 0): the charge is
    linear in the offset on that side, so the line through the two points gives it. The charge
    must rise with the offset."""
    _finite("secant_zero", q0, d1, q1)
    if d1 == 0:
        raise ValueError("secant_zero: the second offset is zero")
    if q0 != 0 and (d1 > 0) != (q0 < 0):
        raise ValueError("secant_zero: the second offset is not on the side the charge at zero points to")
    slope = (q1 - q0) / d1
    if not slope > 0:
        raise ValueError(f"secant_zero: the charge does not rise with the offset (slope {slope:.4g} A): "
                         "UP and DN swapped or a garbled run")
    return -q0 / slope


# --------------------------------------------------------------------------------------------
# Icp's spread


def spread(values):
    """Spread of ``values`` (one a seed) about their mean, in % of it: (min, max, sigma), sigma the
    sample standard deviation over the seeds."""
    v = np.asarray(values, dtype=float).ravel()
    if v.size < 2:
        raise ValueError("spread: fewer than two values")
    _finite("spread", v)
    if np.any(v <= 0):
        raise ValueError("spread: a current is not positive (a swapped sign or an off pump)")
    rel = (v / v.mean() - 1) * 100
    return float(rel.min()), float(rel.max()), float(np.std(rel, ddof=1))
