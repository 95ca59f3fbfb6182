"""Known answers for the measurement library, with a swapped sign and garbled input rejected."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import pllmeas as pm  # noqa: E402

VDD = 0.7
F6 = 6e9
PS = 1e-12      # compare times in ps: np.allclose's default atol (1e-8) would hide any ps error


def square(t, f, t0=0.0, tedge=7e-12, vdd=VDD):
    """Smooth square rising through vdd/2 at t0 + k/f (the behavioural ring's shape)."""
    a = 2.1972 / (2 * np.pi * f * tedge)
    return vdd / 2 * (1 + np.tanh(a * np.sin(2 * np.pi * f * (t - t0))))


def write_table(path, rows):
    path.write_text("".join(" ".join(f"{x:.12e}" for x in r) + "\n" for r in rows))


# ---- files ---------------------------------------------------------------------------------

def test_read_wrdata_paired_and_singlescale(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    a, b = np.sin(t * 1e9), np.cos(t * 1e9)
    write_table(tmp_path / "p.dat", np.column_stack([t, a, t, b]))
    write_table(tmp_path / "s.dat", np.column_stack([t, a, b]))
    for name in ("p.dat", "s.dat"):
        tt, cols = pm.read_wrdata(tmp_path / name)
        assert np.allclose(tt, t, rtol=0, atol=1e-21)
        assert cols.shape == (2, 11)
        assert np.allclose(cols[0], a) and np.allclose(cols[1], b)


def test_read_wrdata_named(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    p = tmp_path / "n.dat"
    p.write_text(" time v(osc) time v(fb)\n" + "".join(f"{x} {2*x} {x} {3*x}\n" for x in t))
    tt, sig = pm.read_wrdata_named(p)
    assert set(sig) == {"v(osc)", "v(fb)"} and np.allclose(sig["v(fb)"], 3 * t)


@pytest.mark.parametrize("text, what", [
    ("0 0.1\n1e-12 0.2\n1e-12 oops\n", "not one numeric table"),     # non-numeric field
    ("time v(osc)\n0 0.1\n1e-12 0.2\n", "not one numeric table"),      # header where none is allowed
    ("0 0.1 0 0.2\n1e-12 0.2 1e-12\n", "not one numeric table"),      # ragged (truncated) row
    ("0 0.1\n2e-12 0.2\n1e-12 0.3\n", "time not increasing"),         # time goes back
    ("0 0.1\n1e-12 0.2\n1e-12 0.3\n", "time not increasing"),         # repeated time point
    ("0 0.1\n1e-12 nan\n", "NaN"),
    ("0 0.1 0 0.2\n1e-12 0.2 2e-12 0.3\n", "time column"),            # pairs with different scales
    ("", "no data"),
])
def test_read_wrdata_rejects_garbled(tmp_path, text, what):
    p = tmp_path / "g.dat"
    p.write_text(text)
    with pytest.raises(pm.WrdataError, match=what):
        pm.read_wrdata(p, singlescale=None if "time column" not in what else False)


def test_parse_figures():
    text = "ring_f = 6.25\n\nkring_b3 = -1.5e+09\nfoo bar\n"
    assert pm.parse_figures(text) == {"ring_f": 6.25, "kring_b3": -1.5e9}
    with pytest.raises(ValueError, match="line 4"):
        pm.parse_figures(text, strict=True)
    with pytest.raises(ValueError, match="failed measure"):
        pm.parse_figures("a = 1\nb = nan\n")
    with pytest.raises(ValueError, match="twice"):
        pm.parse_figures("a = 1\na = 2\n", strict=True)
    with pytest.raises(ValueError):
        pm.parse_figures("a = 1.2.3\n", strict=True)


# ---- edges and frequency -----------------------------------------------------------------

def test_rising_edges_6ghz_known_edges():
    t0 = 13e-12
    t = np.arange(0, 2e-9, 0.5e-12)
    v = square(t, F6, t0)
    e = pm.rising_edges(t, v, VDD / 2)
    want = t0 + np.arange(len(e)) / F6
    assert len(e) == 12
    assert np.max(np.abs(e - want)) < 0.01 * PS
    assert abs(pm.frequency(e) - F6) / F6 < 1e-6
    assert np.allclose(pm.periods(e) / PS, 1 / F6 / PS, rtol=0, atol=0.005)   # 0.5 ps samples


def test_rising_edges_linear_interpolation_exact():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 0.25, 1.25])
    assert np.allclose(pm.rising_edges(t, v, 0.5), [0.5, 3.25])
    # falling edges are not rising edges
    assert len(pm.rising_edges(t, 1.0 - t / 4, 0.5)) == 0
    assert np.allclose(pm.rising_edges(t, t / 4, 0.5), [2.0])


def test_rising_edges_hysteresis_rejects_glitch():
    t = np.arange(8.0)
    v = np.array([0, 1, 0.45, 0.55, 1, 0, 1, 1.0])
    assert len(pm.rising_edges(t, v, 0.5)) == 3
    assert len(pm.rising_edges(t, v, 0.5, hyst=0.2)) == 2


def test_edge_delay_divider():
    ck = 100e-12 + np.arange(40) / F6
    q = ck[1::2] + 17e-12              # a divide-by-2 answering every other clock edge 17 ps later
    assert pm.edge_delay(ck, q) == pytest.approx(17e-12, abs=1e-18)
    # measured from the wrong (later) edge list the delay is not found
    with pytest.raises(ValueError):
        pm.edge_delay(q + 1e-9 * 40, q)


def test_det_jitter_pp():
    e = np.arange(10) / F6
    e[5] += 1.5e-12          # one edge late: periods 166.67+1.5 and 166.67-1.5 ps
    assert pm.det_jitter_pp_ps(e) == pytest.approx(3.0, abs=1e-6)


# ---- phase ----------------------------------------------------------------------------------

TREF = 4e-9


def test_phase_errors_sign_and_pairing():
    ref = 1e-9 + np.arange(10) * TREF
    fb = ref + 30e-12                                 # FB lags: REF leads: positive
    fb = np.concatenate(([ref[0] - 0.6 * TREF], fb))  # a stray FB edge before the first pair
    e = pm.phase_errors(ref, fb)
    assert len(e) == 10 and np.allclose(e / PS, 30.0, rtol=0, atol=1e-6)
    assert np.allclose(pm.phase_errors(ref, ref - 30e-12) / PS, -30.0, rtol=0, atol=1e-6)
    with pytest.raises(ValueError):
        pm.phase_errors(ref, ref + 0.6 * TREF)


def test_settle_err_ps():
    e = np.concatenate((np.full(30, 100e-12), np.full(20, -4e-12)))
    e[-7] = 6.5e-12
    assert pm.settle_err_ps(e) == pytest.approx(6.5)
    assert pm.settle_err_ps(e, last=21) == pytest.approx(100)
    with pytest.raises(ValueError):
        pm.settle_err_ps(e[:10])


def step_series(sign, tau=12.0, k=10, n=60, base=3e-12, step=20e-12):
    """Phase errors: steady at base, a 20 ps step at cycle k, then decaying (sign=+1) as
    exp(-(j-k)/tau) or growing (sign=-1, a correction of the wrong sign) as exp(+(j-k)/tau)."""
    j = np.arange(n)
    e = np.full(n, base)
    e[k:] += step * np.exp(-sign * (j[k:] - k) / tau)
    return e


def test_err_ratio_known_exponential():
    e = step_series(+1, tau=12.0, n=60)
    assert pm.err_ratio(e, 10, n=40) == pytest.approx(math.exp(-40 / 12), rel=1e-9)
    assert pm.err_ratio(e, 10, n=10) == pytest.approx(math.exp(-10 / 12), rel=1e-9)
    assert pm.err_ratio(e, 10, n=40) < 0.9


def test_err_ratio_swapped_sign_fails_bar():
    e = step_series(-1, tau=40.0, n=60)
    r = pm.err_ratio(e, 10, n=40)
    assert r == pytest.approx(math.e, rel=1e-9)
    assert r > 1 and not r < 0.9
    # a negative step with the wrong-sign correction also grows
    assert pm.err_ratio(step_series(-1, tau=40.0, n=60, step=-20e-12), 10, n=40) > 1


def test_err_ratio_overshoot_through_zero():
    e = np.full(60, 3e-12)
    e[10:] += 20e-12
    e[50] = 3e-12 - 10e-12          # 40 cycles on: rung through zero to half the step
    assert pm.err_ratio(e, 10, n=40) == pytest.approx(0.5, rel=1e-9)


def test_err_ratio_needs_cycles():
    with pytest.raises(ValueError):
        pm.err_ratio(step_series(+1, n=30), 10, n=40)
    with pytest.raises(ValueError):
        pm.err_ratio(np.full(60, 1e-12), 10, n=40)   # no step


# ---- count ------------------------------------------------------------------------------------

def edges_6g(n_fb=10, delay=0.0):
    osc = 50e-12 + np.arange(24 * n_fb + 30) / F6
    fb = osc[5::24][:n_fb] + delay
    return fb, osc


@pytest.mark.parametrize("delay", [0.0, 1e-15, -1e-15, 40e-12, 90e-12, 160e-12])
def test_count_errors_clean(delay):
    fb, osc = edges_6g(delay=delay)
    assert pm.count_errors(fb, osc, 24) == 0
    assert pm.count_errors(fb, osc, 22) == len(fb) - 1


def test_count_errors_fb_coincident_with_osc_jitter():
    # a zero-delay model: each FB edge falls on its OSC edge within +-0.01 ps of measurement noise
    rng = np.random.default_rng(1)
    fb, osc = edges_6g(n_fb=40)
    fb = fb + rng.uniform(-0.01e-12, 0.01e-12, len(fb))
    assert pm.count_errors(fb, osc, 24) == 0


def test_count_errors_one_missing_osc_edge():
    fb, osc = edges_6g(delay=40e-12)
    assert pm.count_errors(fb, np.delete(osc, 100), 24) == 1
    extra = np.sort(np.append(osc, osc[150] + 60e-12))
    assert pm.count_errors(fb, extra, 24) == 1


def test_count_errors_needs_span():
    fb, osc = edges_6g()
    with pytest.raises(ValueError):
        pm.count_errors(fb, osc[osc > fb[2]], 24)


# ---- power ------------------------------------------------------------------------------------

def test_power_mw_whole_cycles_and_sign():
    t = np.linspace(0, 10.5 * TREF, 20001)
    # 5 mA mean delivered, with a ripple at fref: a partial cycle would bias the mean
    i = -(5e-3 + 2e-3 * np.sin(2 * np.pi * t / TREF))
    assert pm.power_mw(t, i, 0.7) == pytest.approx(0.7 * 5e-3 * 1e3, rel=1e-6)
    with pytest.raises(ValueError, match="sign"):
        pm.power_mw(t, -i, 0.7)
    with pytest.raises(ValueError):
        pm.power_mw(t[:100], i[:100], 0.7)
