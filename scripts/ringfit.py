"""Fit of the ring's tuning table, from the ring bench's figures, for the behavioural ring.

The ring bench prints one figure a band and VTUNE point, ``f_bB_vMMM = GHz`` (band B = 0..7,
VTUNE in mV at VDD = 0.70 V, set ratiometric to VDD at other supplies). This module reads them,
checks each band's table (frequency rising with VTUNE at every point: architecture, Polarity),
gives each band's figures in the inner VTUNE window (VL = 0.30 V, centre 0.40 V, VH = 0.50 V at
VDD = 0.70 V, ratiometric to VDD, from the bias ladder: architecture, Blocks and ports), chooses
the band for a target frequency and writes ``ring_table.spice``, the ``.func ringf(v)`` (GHz)
that the behavioural ring includes.

Command line (prints figures as ``name = number``; exit status 1 on any fault):
    python3 scripts/ringfit.py FIGURES --vdd V (--target GHZ | --band B) [--out ring_table.spice]
With --target the chosen band is written unless --band names another.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pllmeas  # noqa: E402

NBANDS = 8
VL, VMID, VH = 0.30, 0.40, 0.50   # inner window at VDD = 0.70 V
VLL, VHH = 0.25, 0.55             # outer window at VDD = 0.70 V
VDD_NOM = 0.70
FLAT_TOL = 1e-3                   # a flat tail outside the outer window may dip this much (relative)
_KEY = re.compile(r"^f_b(\d+)_v(\d+)$")


def window(vdd=VDD_NOM):
    """Inner window (VL, centre, VH) in V, ratiometric to VDD."""
    s = vdd / VDD_NOM
    return VL * s, VMID * s, VH * s


def _check_points(v, f):
    """Raise unless there are 3+ points, all finite, VTUNE strictly rising and every f > 0."""
    v = np.asarray(v, dtype=float)
    f = np.asarray(f, dtype=float)
    if v.shape != f.shape or v.ndim != 1 or len(v) < 3:
        raise ValueError("a table needs three or more (VTUNE, f) points")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))):
        raise ValueError("table holds a non-finite value")
    if np.any(np.diff(v) <= 0):
        raise ValueError("VTUNE points not strictly rising")
    if np.any(f <= 0):
        raise ValueError("table holds a frequency <= 0")
    return v, f


def check_table(v, f):
    """Raise unless the table has 3+ points, VTUNE strictly rising, f finite, positive and strictly rising."""
    v, f = _check_points(v, f)
    dv = np.diff(f)
    if np.any(dv <= 0):
        k = int(np.argmax(dv <= 0))
        raise ValueError(f"frequency does not rise with VTUNE between {v[k]:.3f} and {v[k + 1]:.3f} V "
                         f"({f[k]:.4f} -> {f[k + 1]:.4f} GHz): not monotonic (swapped sign?)")


def usable_table(v, f, vdd):
    """The band's points that the behavioural ring uses: ``(v, f)``, strictly rising.

    Over the outer window VLL..VHH (ratiometric to VDD) every step must rise. Outside it the
    ring's curve goes flat (VTUNE below the starved devices' threshold, or near VDD), where a
    point measured from a short transient may come out equal or up to FLAT_TOL lower than its
    neighbour nearer the window; from the first such point outwards the tail is left out and the
    table holds its end value there. A larger fall anywhere, or any fall inside the outer
    window, is not monotonic and raises (a frequency falling with VTUNE: a swapped sign).
    """
    v, f = _check_points(v, f)
    s = vdd / VDD_NOM
    vll, vhh = VLL * s, VHH * s
    for k in range(len(v) - 1):
        if f[k + 1] > f[k]:
            continue
        inside = v[k + 1] > vll and v[k] < vhh
        if inside or f[k + 1] < f[k] * (1 - FLAT_TOL):
            raise ValueError(f"frequency does not rise with VTUNE between {v[k]:.3f} and {v[k + 1]:.3f} V "
                             f"({f[k]:.4f} -> {f[k + 1]:.4f} GHz): not monotonic (swapped sign?)")
    inner = np.nonzero((v >= vll) & (v <= vhh))[0]
    if len(inner) == 0:
        raise ValueError("no point inside the outer window")
    lo, hi = inner[0], inner[-1]
    while lo > 0 and f[lo - 1] < f[lo]:
        lo -= 1
    while hi < len(v) - 1 and f[hi + 1] > f[hi]:
        hi += 1
    v, f = v[lo:hi + 1], f[lo:hi + 1]
    check_table(v, f)
    return v, f


def parse_ring_figures(text, vdd, strict=False):
    """Read ``f_bB_vMMM = GHz`` figures: returns ``{band: (v [V], f [GHz])}``, each table checked.

    MMM names VTUNE in mV at VDD = 0.70 V; the ring's bench sets VTUNE ratiometric to VDD, so the
    point's VTUNE at the corner's ``vdd`` is MMM/1000 * vdd/0.70 (at 0.70 V, MMM mV). ``vdd`` has
    no default: a table written at the wrong supply would shift every point.

    Lines that are not ``f_b`` figures (the rest of an ngspice log) are left out unless
    ``strict=True``. Either way a line starting ``f_b`` that is not ``f_bB_vMMM = number``, a
    NaN, a band outside 0..7, a point given twice with two values, a band of fewer than three
    points, or a frequency that does not rise with VTUNE raises ``ValueError``; flat tails
    outside the outer window are trimmed as ``usable_table`` says.
    """
    if strict:
        pllmeas.parse_figures(text, strict=True)
    pts = {}
    for k, line in enumerate(text.splitlines(), start=1):
        s = line.strip()
        if not s.startswith("f_b"):
            continue
        try:
            ((name, val),) = pllmeas.parse_figures(s, strict=True).items()
        except ValueError:
            raise ValueError(f"line {k}: garbled ring figure: {s[:60]!r}") from None
        m = _KEY.match(name)
        if not m:
            raise ValueError(f"line {k}: {name} is not f_bB_vMMM")
        band, mv = int(m.group(1)), int(m.group(2))
        if not 0 <= band < NBANDS:
            raise ValueError(f"line {k}: band {band} outside 0..{NBANDS - 1}")
        seen = pts.setdefault(band, {})
        if mv in seen and seen[mv] != val:
            raise ValueError(f"line {k}: band {band} at {mv} mV given twice ({seen[mv]} and {val})")
        seen[mv] = val
    if not pts:
        raise ValueError("no f_bB_vMMM figure found")
    table = {}
    for band in sorted(pts):
        mvs = sorted(pts[band])
        v = np.array(mvs, dtype=float) / 1000 * (vdd / VDD_NOM)
        f = np.array([pts[band][m] for m in mvs], dtype=float)
        try:
            table[band] = usable_table(v, f, vdd)
        except ValueError as exc:
            raise ValueError(f"band {band}: {exc}") from None
    return table


def read_ring_figures(path, vdd, strict=False):
    """``parse_ring_figures`` of a file."""
    return parse_ring_figures(Path(path).read_text(), vdd, strict=strict)


def freq_at(v, f, vt):
    """Frequency (GHz) at VTUNE vt, linear between points; vt must lie inside the table."""
    if not v[0] <= vt <= v[-1]:
        raise ValueError(f"VTUNE {vt:.3f} V outside the table {v[0]:.3f}..{v[-1]:.3f} V")
    return float(np.interp(vt, v, f))


def vtune_at(v, f, fghz):
    """VTUNE (V) at which the (rising) table gives fghz, linear between points."""
    if not f[0] <= fghz <= f[-1]:
        raise ValueError(f"{fghz:.4f} GHz outside the table {f[0]:.4f}..{f[-1]:.4f} GHz")
    return float(np.interp(fghz, f, v))


def kring(v, f, vt):
    """Fine gain Kring (GHz/V) at vt: slope between the nearest points on either side of vt
    (the segment's slope where vt falls between two points)."""
    check_table(v, f)
    below = np.nonzero(v < vt - 1e-9)[0]
    above = np.nonzero(v > vt + 1e-9)[0]
    if len(below) == 0 or len(above) == 0:
        raise ValueError(f"no table point on both sides of {vt:.3f} V")
    i, j = below[-1], above[0]
    return float((f[j] - f[i]) / (v[j] - v[i]))


def band_figures(v, f, vdd=VDD_NOM):
    """One band's figures: Kring at the window centre and f at VL, centre and VH."""
    vl, vm, vh = window(vdd)
    return {
        "kring_ghz_per_v": kring(v, f, vm),
        "f_vl_ghz": freq_at(v, f, vl),
        "f_vmid_ghz": freq_at(v, f, vm),
        "f_vh_ghz": freq_at(v, f, vh),
    }


def fit_bands(table, vdd=VDD_NOM):
    """``{band: band_figures}`` for every band of the table."""
    out = {}
    for b, (v, f) in table.items():
        try:
            out[b] = band_figures(v, f, vdd)
        except ValueError as exc:
            raise ValueError(f"band {b}: {exc}") from None
    return out


def choose_band(table, f_target_ghz, vdd=VDD_NOM):
    """The band whose inner window VL..VH holds f_target with its VTUNE closest to the centre.

    Ties go to the lower band. Raises if no band's inner window holds the target.
    """
    vl, vm, vh = window(vdd)
    best = None
    for b in sorted(table):
        v, f = table[b]
        try:
            f_vl, f_vh = freq_at(v, f, vl), freq_at(v, f, vh)
        except ValueError as exc:
            raise ValueError(f"band {b}: {exc}") from None
        if not f_vl <= f_target_ghz <= f_vh:
            continue
        d = abs(vtune_at(v, f, f_target_ghz) - vm)
        if best is None or d < best[1]:
            best = (b, d)
    if best is None:
        raise ValueError(f"no band's inner window holds {f_target_ghz:.4f} GHz")
    return best[0]


def table_text(v, f, band, source=""):
    """Text of ``ring_table.spice``: ``.func ringf(v)`` in GHz, clamped to the table's ends."""
    check_table(v, f)
    pts = ", ".join(f"{a:.4f},{b:.6f}" for a, b in zip(v, f))
    return (f"* ring_table.spice: ring frequency (GHz) against VTUNE (V), band {band}"
            + (f", from {source}" if source else "") + "\n"
            "* written by ringfit; included by the behavioural ring (ring_beh)\n"
            f".func ringf(v) {{pwl(min(max(v,{v[0]:.4f}),{v[-1]:.4f}), {pts})}}\n")


def write_table(v, f, band, path="ring_table.spice", source=""):
    """Write ``ring_table.spice`` for one band (checked monotonic) and return its path."""
    path = Path(path)
    path.write_text(table_text(v, f, band, source))
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("figures", help="file of the ring bench's f_bB_vMMM = GHz lines")
    ap.add_argument("--target", type=float, help="target frequency, GHz")
    ap.add_argument("--band", type=int, help="band to write (default: the band chosen for the target)")
    ap.add_argument("--vdd", type=float, required=True, help="supply at the corner, V")
    ap.add_argument("--out", default="ring_table.spice")
    ap.add_argument("--strict", action="store_true", help="reject any line that is not a figure")
    a = ap.parse_args(argv)
    if a.target is None and a.band is None:
        ap.error("give --target or --band")
    try:
        table = read_ring_figures(a.figures, a.vdd, strict=a.strict)
        figs = fit_bands(table, a.vdd)
        chosen = None if a.target is None else choose_band(table, a.target, a.vdd)
        band = chosen if a.band is None else a.band
        if band not in table:
            raise ValueError(f"band {band} not in the table")
        write_table(*table[band], band, a.out, source=Path(a.figures).name)
    except (OSError, ValueError) as exc:
        print(f"ringfit: {exc}", file=sys.stderr)
        return 1
    for b, d in figs.items():
        print(f"points_b{b} = {len(table[b][0])}")
        print(f"kring_b{b} = {d['kring_ghz_per_v']:.6g}")
        print(f"f_vl_b{b} = {d['f_vl_ghz']:.6g}")
        print(f"f_vmid_b{b} = {d['f_vmid_ghz']:.6g}")
        print(f"f_vh_b{b} = {d['f_vh_ghz']:.6g}")
    if chosen is not None:
        print(f"band_chosen = {chosen}")
    print(f"band_written = {band}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
