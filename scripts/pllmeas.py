"""Measurements of the fabric clock PLL's benches.

Every bench that reads a waveform or a list of figures measures it here, so that the pytest
cases with known answers cover each measurement once. Units are SI (s, V, A, Hz) unless a
function's name says otherwise (``_ps``, ``_mw``).

Conventions (architecture, Polarity):
- a phase error is ``t_FB - t_REF`` of paired rising edges: positive means FB lags, i.e. REF
  leads, which gives UP and raises VCTRL;
- ngspice reports a voltage source's current as flowing into its positive terminal, so a supply
  ``Vdd vdd 0 {vdd}`` that delivers power reads a negative ``i(vdd)``.

A measurement that cannot be made raises ``ValueError`` (or ``WrdataError`` for a file); it
never returns a zero or a default in its place.
"""

import math
import re
import warnings

import numpy as np

PS = 1e-12


class WrdataError(ValueError):
    """A wrdata file that is not one clean numeric table."""


# --------------------------------------------------------------------------------------------
# files


def _parse_rows(source, path):
    """One numeric table from a file name or a list of lines; blank lines are skipped."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)   # an empty file: reported below
            data = np.loadtxt(source, dtype=float, comments=None, ndmin=2)
    except ValueError as exc:
        # numpy names the row and column of a non-numeric field or a ragged row
        raise WrdataError(f"{path}: not one numeric table: {exc}") from None
    if data.size == 0:
        raise WrdataError(f"{path}: no data")
    if not np.all(np.isfinite(data)):
        k = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise WrdataError(f"{path}: NaN or infinite value in data row {k + 1}")
    if data.shape[1] < 2:
        raise WrdataError(f"{path}: one column only, no signal")
    if data.shape[0] < 2:
        raise WrdataError(f"{path}: fewer than two time points")
    return data


def _split_scale(data, path, singlescale):
    """Split a numeric table into its time scale and signal columns.

    wrdata writes ``t v1 t v2 ...``; with ``set wr_singlescale`` it writes ``t v1 v2 ...``.
    ``singlescale=None`` tells them apart: an even column count whose even columns all equal the
    first is the paired form.
    """
    ncol = data.shape[1]
    t = data[:, 0]
    paired_shape = ncol % 2 == 0 and all(np.array_equal(data[:, j], t) for j in range(0, ncol, 2))
    if singlescale is None:
        singlescale = not paired_shape
    if singlescale:
        cols = data[:, 1:].T
    else:
        if ncol % 2:
            raise WrdataError(f"{path}: {ncol} columns: not pairs of time and value")
        for j in range(2, ncol, 2):
            if not np.array_equal(data[:, j], t):
                raise WrdataError(f"{path}: time column {j + 1} differs from column 1")
        cols = data[:, 1::2].T
    dt = np.diff(t)
    if np.any(dt <= 0):
        k = int(np.argmax(dt <= 0))
        raise WrdataError(f"{path}: time not increasing at row {k + 2} ({t[k]:.6g} -> {t[k + 1]:.6g})")
    return t, np.array(cols)


def read_wrdata(path, singlescale=None):
    """Read an ngspice ``wrdata`` file: returns ``(t, cols)``, cols[k] the k-th signal.

    The file is one header-less numeric table, ``t v1 t v2 ...`` (or ``t v1 v2 ...`` from
    ``set wr_singlescale``; ``singlescale=None`` detects which). A non-numeric line, a ragged
    row, NaN, a time scale that does not increase, or a paired time column that differs from
    the first raises ``WrdataError``.

    Write it after ``set numdgt=15``: wrdata prints 9 significant digits by default, which
    quantises time to 1e-8 of its value (0.1 ps at 10 us) and a phase in cycles likewise.
    """
    return _split_scale(_parse_rows(path, path), path, singlescale)


def read_wrdata_named(path, singlescale=None):
    """Read a ``wrdata`` file written with ``set wr_vecnames``: returns ``(t, {name: v})``.

    The first line holds the vector names (the scale's name is repeated in the paired form);
    the rest is checked as by ``read_wrdata``.
    """
    with open(path, encoding="ascii", errors="replace") as fh:
        lines = fh.readlines()
    if not lines:
        raise WrdataError(f"{path}: empty")
    names = lines[0].split()
    t, cols = _split_scale(_parse_rows(lines[1:], path), path, singlescale)
    sig_names = names[1:] if len(names) == len(cols) + 1 else names[1::2]
    if len(sig_names) != len(cols) or len(set(sig_names)) != len(sig_names):
        raise WrdataError(f"{path}: header {names} does not name {len(cols)} signals")
    return t, dict(zip(sig_names, cols))


_NAME = r"[A-Za-z_][A-Za-z0-9_.]*"
_NUM = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_FIG = re.compile(rf"^\s*({_NAME})\s*=\s*({_NUM})\s*$")
_BAD = re.compile(rf"^\s*({_NAME})\s*=\s*([+-]?(?:nan|inf|infinity))\s*$", re.IGNORECASE)


def parse_figures(text, strict=False):
    """Parse ``name = number`` lines into ``{name: float}``.

    Blank lines are skipped. A figure printed as NaN or infinite raises (a failed measure is
    never a pass). ``strict=True`` also raises on any other line that is not a figure and on a
    name printed twice; otherwise such lines are left out and a repeated name keeps its last
    value.
    """
    figs = {}
    for k, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        m = _FIG.match(line)
        if m:
            name, val = m.group(1), float(m.group(2))
            if strict and name in figs:
                raise ValueError(f"line {k}: {name} printed twice")
            figs[name] = val
            continue
        bad = _BAD.match(line)
        if bad:
            raise ValueError(f"line {k}: {bad.group(1)} is {bad.group(2)} (failed measure)")
        if strict:
            raise ValueError(f"line {k}: not a 'name = number' line: {line.strip()[:60]!r}")
    return figs


# --------------------------------------------------------------------------------------------
# edges, periods, frequency


def rising_edges(t, v, level, hyst=0.0):
    """Times at which v rises through ``level``, linearly interpolated between samples.

    A crossing is ``v[i] < level <= v[i+1]``. With ``hyst > 0`` a crossing counts only if v
    has been below ``level - hyst`` since the previous counted one (glitch rejection).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("t and v must be 1-D arrays of one length")
    idx = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    if hyst > 0 and len(idx):
        below = np.concatenate(([0], np.cumsum(v < level - hyst)))   # below[j]: count in v[:j]
        keep = []
        last = None
        for i in idx:
            # a sample under level - hyst among v[last+1 .. i] re-arms the detector
            if last is None or below[i + 1] - below[last + 1] > 0:
                keep.append(i)
                last = i
        idx = np.array(keep, dtype=int)
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def periods(edges):
    """Periods between successive edges (s)."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise ValueError("fewer than two edges: no period")
    p = np.diff(edges)
    if np.any(p <= 0):
        raise ValueError("edges not increasing")
    return p


def frequency(edges):
    """Mean frequency over the edges: (number of whole cycles) / (last - first) (Hz)."""
    edges = np.asarray(edges, dtype=float)
    periods(edges)
    return (len(edges) - 1) / (edges[-1] - edges[0])


# --------------------------------------------------------------------------------------------
# phase


def phase_errors(ref_edges, fb_edges):
    """Phase errors ``fb - ref`` (s) of rising edges paired one by one.

    Positive means FB lags (REF leads: UP). The first REF edge pairs with the FB edge nearest
    to it, which must lie within half a reference period; later edges pair in order, as the
    PFD pairs them. Returns one error per pair (as many as both lists hold).
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    tref = float(np.median(periods(ref)))
    if len(fb) < 1:
        raise ValueError("no FB edge")
    j0 = int(np.argmin(np.abs(fb - ref[0])))
    if abs(fb[j0] - ref[0]) >= tref / 2:
        raise ValueError("no FB edge within half a reference period of the first REF edge")
    n = min(len(ref), len(fb) - j0)
    return fb[j0:j0 + n] - ref[:n]


def paired_phase_errors(ref_edges, fb_edges):
    """Phase errors ``fb - ref`` (s), one for every REF edge: the FB edge within half a reference
    period of it, which must be exactly one (none or two is a slipped cycle, named)."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    tref = float(np.median(periods(ref)))
    out = []
    for k, r in enumerate(ref):
        near = fb[(fb >= r - tref / 2) & (fb < r + tref / 2)]
        if len(near) != 1:
            raise ValueError(f"slipped cycle: {len(near)} FB edges within half a reference period "
                             f"of REF edge {k} ({r * 1e9:.3f} ns)")
        out.append(near[0] - r)
    return np.array(out)


def trend_drift(periods, a, b):
    """Phase drift (s) from cycle ``a`` to cycle ``b`` after the last of ``periods`` (FB's, at
    least three), against a reference at their mean: their least-squares line carried on, no loop
    acting. Positive where FB's periods grow longer than the reference (FB falls behind)."""
    p = np.asarray(periods, dtype=float)
    if p.ndim != 1 or len(p) < 3 or not np.all(np.isfinite(p)) or np.any(p <= 0) or not 0 <= a < b:
        raise ValueError("trend drift: needs three or more finite periods and 0 <= a < b")
    return float(trend_lateness(p, b) - trend_lateness(p, a))


def trend_lateness(periods, cycles):
    """FB's lateness (s) ``cycles`` periods after the last of ``periods`` (FB's, at least three),
    against a reference at their mean: their least-squares line carried on, no loop acting."""
    p = np.asarray(periods, dtype=float)
    j = np.asarray(cycles, dtype=float)
    if p.ndim != 1 or len(p) < 3 or not np.all(np.isfinite(p)) or np.any(p <= 0) or np.any(j < 0):
        raise ValueError("trend lateness: needs three or more finite periods and cycles >= 0")
    k = np.arange(len(p)) - (len(p) - 1)          # the last period at 0
    slope = np.polyfit(k, p, 1)[0]
    return slope * (j * (j + 1) / 2 - j * np.mean(k))


def fitted_periods(edges, per, n):
    """The last ``n`` periods of ``per`` cycles each over the rising ``edges``, from a quadratic
    fitted to the edge times against their index: the frequency's steady drift kept, the
    cycle-to-cycle ripple averaged out (``per`` a whole number of the ripple's cycles)."""
    e = np.asarray(edges, dtype=float)
    m = n * per + 1
    if e.ndim != 1 or len(e) < m or n < 3 or per < 1 or not np.all(np.isfinite(e)):
        raise ValueError(f"fitted periods: {len(e)} edges, {m} needed")
    e = e[-m:]
    k = np.arange(m) - (m - 1) / 2
    c = np.polyfit(k, e - e[0], 2)
    return np.diff(np.polyval(c, k[::per]))


def settle_err_ps(errors, last=20):
    """Largest |phase error| over the last ``last`` reference cycles (ps)."""
    e = np.asarray(errors, dtype=float)
    if len(e) < last:
        raise ValueError(f"{len(e)} errors, fewer than the last {last} asked for")
    return float(np.max(np.abs(e[-last:]))) / PS


def err_ratio(errors, k_step, n=40, pre=10):
    """|error n cycles after the step| / |error at the step|, both against the pre-step mean.

    ``errors[k_step]`` is the first error that the step moved; the reference level is the mean
    of the ``pre`` errors before it. A correction of the right sign shrinks the error (ratio
    below 1); a correction of the wrong sign lets it grow (ratio above 1).
    """
    e = np.asarray(errors, dtype=float)
    if k_step < 1 or k_step + n >= len(e):
        raise ValueError(f"need errors from before the step to {n} cycles after it "
                         f"(k_step={k_step}, {len(e)} errors)")
    base = float(np.mean(e[max(0, k_step - pre):k_step]))
    at = e[k_step] - base
    after = e[k_step + n] - base
    if at == 0:
        raise ValueError("no error at the step: the ratio is undefined")
    return abs(after) / abs(at)


def count_errors(fb_edges, osc_edges, n_expected=24):
    """Number of FB cycles that do not hold exactly ``n_expected`` OSC rising edges.

    Each FB cycle's window is [fb_k, fb_k+1) moved back by the FB edges' mean offset from the
    OSC edge grid plus half an OSC period, so that it opens midway between two OSC edges: an FB
    edge that coincides with the OSC edge clocking it (zero divider delay) or lags it by any
    steady delay is counted the same way every cycle.
    """
    fb = np.asarray(fb_edges, dtype=float)
    osc = np.asarray(osc_edges, dtype=float)
    periods(fb)
    tosc = float(np.median(periods(osc)))
    if osc[0] > fb[0] or osc[-1] < fb[-1]:
        raise ValueError("OSC edges do not span the FB edges")
    # offset of each FB edge after the OSC edge before it, as a fraction of that OSC period
    j = np.clip(np.searchsorted(osc, fb, side="right") - 1, 0, len(osc) - 2)
    frac = (fb - osc[j]) / (osc[j + 1] - osc[j])
    theta = np.angle(np.mean(np.exp(2j * np.pi * frac))) / (2 * np.pi) % 1.0
    bounds = fb - (theta + 0.5) * tosc
    if osc[0] > bounds[0] + tosc or osc[-1] < bounds[-1] - tosc:
        raise ValueError("OSC edges do not cover the first or last FB cycle's window")
    counts = np.diff(np.searchsorted(osc, bounds, side="left"))
    return int(np.count_nonzero(counts != n_expected))


def edge_delay(a_edges, b_edges):
    """Median delay (s) from each edge of b back to the latest edge of a at or before it
    (a divider's clock-to-output delay: a = its clock's edges, b = its output's)."""
    a = np.asarray(a_edges, dtype=float)
    b = np.asarray(b_edges, dtype=float)
    j = np.searchsorted(a, b, side="right") - 1
    d = b[j >= 0] - a[j[j >= 0]]
    if len(d) < 2:
        raise ValueError("fewer than two output edges after a clock edge: no delay")
    return float(np.median(d))


def det_jitter_pp_ps(osc_edges):
    """Peak-to-peak spread of the OSC period (deterministic period spread, ps)."""
    p = periods(osc_edges)
    if len(p) < 2:
        raise ValueError("fewer than two periods: no spread")
    return float(np.max(p) - np.min(p)) / PS


# --------------------------------------------------------------------------------------------
# power


def _integral(t, y, a, b):
    """Integral of the piecewise-linear y(t) from a to b (t[0] <= a < b <= t[-1])."""
    ya, yb = np.interp([a, b], t, y)
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.concatenate(([ya], y[inside], [yb]))
    return float(np.sum(np.diff(tt) * (yy[1:] + yy[:-1]) / 2))


def power_mw(t, i_vdd, vdd, fref=250e6, t0=None):
    """Mean supply power (mW) over the whole reference cycles from t0 (default t[0]).

    ``i_vdd`` is ngspice's ``i(vdd)`` of the supply source, negative while it delivers power, so
    P = -vdd * mean(i_vdd). A mean that comes out delivering no power (a swapped sign, or the
    wrong source) raises rather than being reported as a negative power.
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i_vdd, dtype=float)
    if t.shape != i.shape:
        raise ValueError("t and i_vdd differ in length")
    start = t[0] if t0 is None else float(t0)
    ncyc = math.floor((t[-1] - start) * fref * (1 + 1e-12))
    if start < t[0] or ncyc < 1:
        raise ValueError("the record holds no whole reference cycle from t0")
    stop = min(start + ncyc / fref, t[-1])
    i_mean = _integral(t, i, start, stop) / (stop - start)
    p = -vdd * i_mean
    if p <= 0:
        raise ValueError(f"supply delivers {p * 1e3:.4g} mW: i(vdd) must be negative while "
                         "delivering (sign swapped or wrong source?)")
    return p * 1e3


# --------------------------------------------------------------------------------------------
# oscillator block: frequency from a phase record, the trim search, the lock point


def _phase_record(t, phi, t0, t1):
    """t and phi as arrays, checked to hold the window [t0, t1]."""
    t = np.asarray(t, dtype=float)
    phi = np.asarray(phi, dtype=float)
    if t.shape != phi.shape or t.ndim != 1 or len(t) < 2:
        raise ValueError("t and phi must be 1-D arrays of one length, two points or more")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time not increasing")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:.4g}..{t1:.4g} s outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    return t, phi


def phase_frequency(t, phi, t0, t1):
    """Mean frequency (Hz) over [t0, t1] from a phase record ``phi`` in cycles (the behavioural
    ring's integrated phase): (phi(t1) - phi(t0)) / (t1 - t0), phi linear between samples.

    A phase that does not advance over the window (a frequency <= 0: a swapped sign or a stalled
    record) or a window outside the record raises.
    """
    t, phi = _phase_record(t, phi, t0, t1)
    p0, p1 = np.interp([t0, t1], t, phi)
    f = (p1 - p0) / (t1 - t0)
    if not f > 0:
        raise ValueError(f"phase does not advance over the window ({f:.4g} Hz)")
    return float(f)


def cycle_frequency(t, phi, t0, t1, cycles):
    """Mean frequency (Hz) over the whole multiples of ``cycles`` of the phase ``phi`` (cycles)
    that lie inside [t0, t1]: from the first phase crossing of a multiple of ``cycles`` after t0 to
    the last before t1. A ripple whose period is ``cycles`` of the phase then drops out.

    A phase that does not rise throughout the window, a window outside the record or one holding
    no whole span of ``cycles`` raises.
    """
    if not cycles > 0:
        raise ValueError(f"cycles must be positive ({cycles})")
    t, phi = _phase_record(t, phi, t0, t1)
    i0, i1 = np.searchsorted(t, t0, side="right") - 1, np.searchsorted(t, t1, side="left")
    if np.any(np.diff(phi[i0:i1 + 1]) <= 0):
        raise ValueError("phase does not rise throughout the window")
    p0, p1 = np.interp([t0, t1], t, phi)
    a, b = math.ceil(p0 / cycles) * cycles, math.floor(p1 / cycles) * cycles
    if not b > a:
        raise ValueError(f"no whole span of {cycles} cycles inside the window")
    ta, tb = np.interp([a, b], phi[i0:i1 + 1], t[i0:i1 + 1])
    return float((b - a) / (tb - ta))


def window_mean_drift(t, v, t0, t1):
    """Mean of v over [t0, t1] and its drift: mean of the second half minus mean of the first
    (a quantity that has settled drifts by less than its ripple averages to)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError("window outside the record")
    tm = (t0 + t1) / 2
    a = _integral(t, v, t0, tm) / (tm - t0)
    b = _integral(t, v, tm, t1) / (t1 - tm)
    return (a + b) / 2, b - a


def nearest_code(freqs, target):
    """The trim code whose measured frequency lies nearest ``target`` (``freqs``: {code: Hz}).

    Checks the trim's sign on the way: a higher code is a larger Cf and a lower frequency, so the
    frequencies must fall strictly as the code rises; otherwise (a swapped sign, a code that did
    not take, a repeated figure) it raises. Ties go to the lower code.
    """
    if not freqs:
        raise ValueError("no code measured")
    codes = sorted(freqs)
    f = np.array([freqs[c] for c in codes], dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("a measured frequency is not a positive number")
    if np.any(np.diff(f) >= 0):
        raise ValueError("frequency does not fall as the trim code rises (swapped sign?)")
    return codes[int(np.argmin(np.abs(f - target)))]


def lock_point(x_lo, f_lo, x_hi, f_hi, f_target):
    """Where a quantity x (VCTRL) gives f_target, linear between two runs (x_lo, f_lo) and
    (x_hi, f_hi); returns (x, w), w the weight of the high run (x = x_lo + w*(x_hi - x_lo)), for
    interpolating other figures of the same two runs. A gain of the wrong sign raises."""
    if not x_hi > x_lo:
        raise ValueError("x_hi must exceed x_lo")
    if not f_hi > f_lo:
        raise ValueError(f"frequency does not rise with x ({f_lo:.6g} -> {f_hi:.6g}): swapped sign?")
    w = (f_target - f_lo) / (f_hi - f_lo)
    return x_lo + w * (x_hi - x_lo), w


def ref_edges(t_first, period, n, k_step=None, step=0.0):
    """Reference edges: ``n`` edges from ``t_first`` every ``period``; edges from index ``k_step``
    on are moved by ``step`` (a phase step of the reference; positive delays REF)."""
    if not period > 0 or n < 1:
        raise ValueError("period must be positive and n at least 1")
    e = t_first + period * np.arange(n)
    if k_step is not None:
        if not 0 < k_step < n:
            raise ValueError("k_step must lie inside the edge list")
        e[k_step:] += step
    return e


# --------------------------------------------------------------------------------------------
# cost: transistors in a deck


_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
_CONTROL = re.compile(r"^\s*\.control\b", re.IGNORECASE)
_ENDC = re.compile(r"^\s*\.endc\b", re.IGNORECASE)


def logical_lines(text):
    """SPICE lines with '+' continuations joined; comments and blank lines left out (also used by
    the pump bench's netlist copies, scripts/pumpmeas.py)."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise ValueError("continuation line with nothing to continue")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def instance_cell(line):
    """The subcircuit an X line instantiates: its last token that is neither name=value nor
    ngspice's `params:`."""
    toks = [tk for tk in line.split() if "=" not in tk and tk.lower() != "params:"]
    if len(toks) < 2:
        raise ValueError(f"instance without a cell: {line[:60]!r}")
    return toks[-1].lower()


def circuit_lines(deck, libraries):
    """({cell: the logical lines of its body}, the top level's lines of ``deck``) from ``deck`` and
    the texts of ``libraries``; lines of a ``.control`` block are left out. A nested or unclosed
    ``.subckt``, an ``.ends`` without one and a ``.control`` without ``.endc`` raise."""
    cells = {}
    top = []
    for text in [deck] + list(libraries):
        cur = None
        control = False
        for s in logical_lines(text):
            if control:
                control = not _ENDC.match(s)
                continue
            if _CONTROL.match(s):
                control = True
                continue
            m = _SUBCKT.match(s)
            if m:
                if cur is not None:
                    raise ValueError(f".subckt {m.group(1)} inside .subckt {cur}")
                cur = m.group(1).lower()
                cells[cur] = []
                continue
            if _ENDS.match(s):
                if cur is None:
                    raise ValueError(".ends without .subckt")
                cur = None
                continue
            if text is deck and cur is None:
                top.append(s)
            elif cur is not None:
                cells[cur].append(s)
        if cur is not None:
            raise ValueError(f".subckt {cur} has no .ends")
        if control:
            raise ValueError(".control has no .endc")
    return cells, top


def count_devices(deck, libraries):
    """Transistor instances (M or N lines: MOSFETs and the kit's OSDI devices) in the circuit of
    ``deck``, counting each subcircuit instance through the definitions in ``deck`` and the texts
    of ``libraries``. An instance of an undefined cell, or a subcircuit that instantiates itself,
    raises. Lines of a ``.control`` block are commands, not devices (a ``meas`` line starts with
    an m); a ``.control`` without ``.endc`` raises."""
    cells, top = circuit_lines(deck, libraries)
    memo = {}

    def count(lines, path):
        n = 0
        for s in lines:
            c = s[0].lower()
            if c in "mn":
                n += 1
            elif c == "x":
                cell = instance_cell(s)
                if cell not in cells:
                    raise ValueError(f"instance of undefined cell {cell!r}: {s[:60]!r}")
                if cell in path:
                    raise ValueError(f"cell {cell!r} instantiates itself")
                if cell not in memo:
                    memo[cell] = count(cells[cell], path | {cell})
                n += memo[cell]
        return n

    return count(top, frozenset())
