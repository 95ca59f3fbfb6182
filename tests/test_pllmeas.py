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


def test_paired_phase_errors_known_and_sign():
    ref = 3e-9 + TREF * np.arange(10)
    e = pm.paired_phase_errors(ref, np.concatenate(([0.5e-9], ref + 40e-12)))
    assert len(e) == 10 and np.allclose(e / PS, 40.0, rtol=0, atol=1e-6)
    assert np.allclose(pm.paired_phase_errors(ref, ref - 30e-12) / PS, -30.0, rtol=0, atol=1e-6)


@pytest.mark.parametrize("drop", [0, 4, 9])
def test_paired_phase_errors_names_a_slipped_cycle(drop):
    ref = 1e-9 + TREF * np.arange(10)
    fb = np.delete(ref + 50e-12, drop)
    with pytest.raises(ValueError, match=f"slipped cycle: 0 FB edges .* REF edge {drop} "):
        pm.paired_phase_errors(ref, fb)


def test_paired_phase_errors_extra_edge_and_garbled():
    ref = 1e-9 + TREF * np.arange(10)
    fb = np.sort(np.concatenate((ref + 50e-12, [ref[6] + 1e-9])))
    with pytest.raises(ValueError, match="2 FB edges .* REF edge 6 "):
        pm.paired_phase_errors(ref, fb)
    with pytest.raises(ValueError):
        pm.paired_phase_errors(ref[:1], ref)


@pytest.mark.parametrize("slope", [0.05e-12, -0.12e-12])
def test_trend_drift_on_a_line(slope):
    p = 4e-9 + slope * np.arange(8)
    future = 4e-9 + slope * np.arange(8, 8 + 60)
    want = float(np.sum(future[10:50] - np.mean(p)))
    assert pm.trend_drift(p, 10, 50) / PS == pytest.approx(want / PS, rel=1e-9)
    assert np.sign(pm.trend_drift(p, 10, 50)) == np.sign(slope)


@pytest.mark.parametrize("slope", [0.05e-12, -0.12e-12])
def test_trend_lateness_sums_the_carried_line(slope):
    p = 4e-9 + slope * np.arange(8)
    future = 4e-9 + slope * np.arange(8, 8 + 60)
    want = np.concatenate(([0.0], np.cumsum(future - np.mean(p))))
    got = pm.trend_lateness(p, np.arange(0, 61))
    assert np.allclose(got / PS, want / PS, rtol=0, atol=1e-9)
    assert pm.trend_lateness(p, 50) - pm.trend_lateness(p, 10) == pytest.approx(pm.trend_drift(p, 10, 50), rel=1e-12)


def test_trend_drift_settled_is_zero():
    assert pm.trend_drift(np.full(8, 3.99e-9), 4, 44) / PS == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("periods", [[4e-9, 4e-9], [4e-9, float("nan"), 4e-9], [4e-9, -4e-9, 4e-9]])
def test_trend_drift_rejects_garbled(periods):
    with pytest.raises(ValueError):
        pm.trend_drift(periods, 4, 44)


def test_fitted_periods_drift_under_ripple():
    k = np.arange(24 * 8 + 30)
    period = 166.7e-12 * (1 + 2e-7 * k)                       # a steady drift
    ripple = 0.3e-12 * np.sin(2 * np.pi * k / 8)              # the converter's, 8 cycles
    edges = np.cumsum(period) + ripple
    got = pm.fitted_periods(edges, 24, 8)
    want = np.diff(np.cumsum(period)[-24 * 8 - 1::24])
    assert len(got) == 8
    assert np.max(np.abs(got - want)) < 0.01e-12
    with pytest.raises(ValueError):
        pm.fitted_periods(edges[:100], 24, 8)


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


# ---- oscillator block: phase record, window drift, trim search, lock point ------------------

def test_phase_frequency_known_answer():
    t = np.linspace(0, 20e-9, 4001)
    phi = -17 + 6e9 * t + 0.02 * np.sin(2 * np.pi * 3e9 * t)   # packet-rate ripple on the phase
    f = pm.phase_frequency(t, phi, 10e-9, 20e-9)
    assert f == pytest.approx(6e9, rel=1e-5)
    # a window of whole ripple periods gives the mean exactly
    assert pm.phase_frequency(t, phi, 10e-9, 10e-9 + 30 / 3e9) == pytest.approx(6e9, rel=1e-9)


def test_phase_frequency_rejects_swapped_sign_and_garbled():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="does not advance"):
        pm.phase_frequency(t, -6e9 * t, 2e-9, 8e-9)          # phase running backwards
    with pytest.raises(ValueError, match="outside"):
        pm.phase_frequency(t, 6e9 * t, 2e-9, 12e-9)          # window past the record
    with pytest.raises(ValueError, match="time not increasing"):
        pm.phase_frequency(t[::-1], 6e9 * t, 2e-9, 8e-9)
    with pytest.raises(ValueError):
        pm.phase_frequency(t, 6e9 * t[:-1], 2e-9, 8e-9)      # lengths differ


def test_cycle_frequency_drops_the_converter_ripple():
    t = np.linspace(0, 20e-9, 20001)
    lin = -17 + 6e9 * t
    phi = lin + 0.04 * np.sin(2 * np.pi * lin / 8)      # ripple at the converter's period, 8 cycles
    # halves of 5 ns hold 3.75 ripple periods: the plain reading of the move is off, the whole
    # spans of 8 cycles read none
    plain = pm.phase_frequency(t, phi, 15e-9, 20e-9) / pm.phase_frequency(t, phi, 10e-9, 15e-9) - 1
    assert abs(plain) > 1e-4
    whole = pm.cycle_frequency(t, phi, 15e-9, 20e-9, 8) / pm.cycle_frequency(t, phi, 10e-9, 15e-9, 8) - 1
    assert abs(whole) < 1e-6
    assert pm.cycle_frequency(t, phi, 10e-9, 20e-9, 8) == pytest.approx(6e9, rel=1e-6)


def test_cycle_frequency_known_ramp():
    t = np.linspace(0, 20e-9, 40001)
    phi = 6e9 * t - 0.5 * 6e15 * t ** 2                 # f falls 6 MHz/ns from 6 GHz
    # the whole spans of 8 cycles: phase 64..112 of 59.7..118.8, halves 64..88 and 96..112
    f = pm.cycle_frequency(t, phi, 10e-9, 20e-9, 8)
    ta, tb = np.interp([64, 112], phi, t)
    assert f == pytest.approx(48 / (tb - ta), rel=1e-6)
    assert f == pytest.approx(6e9 - 6e15 * (ta + tb) / 2, rel=1e-5)
    # the later half reads lower: the sign of the move (each half's mean at the middle of its spans)
    move = pm.cycle_frequency(t, phi, 15e-9, 20e-9, 8) / pm.cycle_frequency(t, phi, 10e-9, 15e-9, 8) - 1
    (a0, a1), (b0, b1) = np.interp([64, 88], phi, t), np.interp([96, 112], phi, t)
    assert move == pytest.approx((6e9 - 3e15 * (b0 + b1)) / (6e9 - 3e15 * (a0 + a1)) - 1, rel=1e-4)
    assert -6e-3 < move < -4e-3


def test_cycle_frequency_rejects_swapped_sign_and_garbled():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError, match="does not rise"):
        pm.cycle_frequency(t, -6e9 * t, 2e-9, 8e-9, 8)          # phase running backwards
    stalled = np.minimum(6e9 * t, 30.0)
    with pytest.raises(ValueError, match="does not rise"):
        pm.cycle_frequency(t, stalled, 2e-9, 8e-9, 8)
    with pytest.raises(ValueError, match="outside"):
        pm.cycle_frequency(t, 6e9 * t, 2e-9, 12e-9, 8)
    with pytest.raises(ValueError, match="no whole span"):
        pm.cycle_frequency(t, 6e9 * t, 2e-9, 3e-9, 8)           # 6 cycles, no multiple of 8 twice
    with pytest.raises(ValueError, match="positive"):
        pm.cycle_frequency(t, 6e9 * t, 2e-9, 8e-9, 0)
    with pytest.raises(ValueError, match="time not increasing"):
        pm.cycle_frequency(t[::-1], 6e9 * t, 2e-9, 8e-9, 8)
    with pytest.raises(ValueError):
        pm.cycle_frequency(t, 6e9 * t[:-1], 2e-9, 8e-9, 8)      # lengths differ


def test_window_mean_drift():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.56 + 1e6 * t                    # 1 mV/ns ramp
    mean, drift = pm.window_mean_drift(t, v, 2e-9, 6e-9)
    assert mean == pytest.approx(0.56 + 4e-3, abs=1e-9)
    assert drift == pytest.approx(2e-3, abs=1e-9)    # half-window means 2 ns apart
    flat = 0.4 + 0.01 * np.sin(2 * np.pi * 3e9 * t)
    mean, drift = pm.window_mean_drift(t, flat, 0, 8e-9)   # whole ripple periods in each half
    assert mean == pytest.approx(0.4, abs=1e-6) and abs(drift) < 1e-6
    with pytest.raises(ValueError):
        pm.window_mean_drift(t, v, 5e-9, 11e-9)


def test_nearest_code_known_and_sign():
    f = {c: 6.2e9 * 2 ** (-(c - 6) / 15) for c in range(4, 9)}   # geometric, falling with the code
    assert pm.nearest_code(f, 6.0e9) == 7          # 6.2*2^(-1/15) = 5.917 is nearer than 6.2
    assert pm.nearest_code(f, 6.2e9) == 6
    assert pm.nearest_code(f, 1e9) == 8             # off the end: the nearest end
    with pytest.raises(ValueError, match="swapped sign"):
        pm.nearest_code({c: 1 / v for c, v in f.items()}, 6e9)   # rising with the code
    with pytest.raises(ValueError, match="swapped sign"):
        pm.nearest_code({4: 6e9, 5: 6e9}, 6e9)                   # a code that did not take
    with pytest.raises(ValueError):
        pm.nearest_code({4: 6e9, 5: float("nan")}, 6e9)
    with pytest.raises(ValueError):
        pm.nearest_code({}, 6e9)


def test_lock_point_known_and_sign():
    # 3.75 GHz/V about 5.95 GHz at 0.35 V: 6 GHz at 0.35 + 0.05/3.75
    x, w = pm.lock_point(0.325, 5.95e9 - 93.75e6, 0.375, 5.95e9 + 93.75e6, 6.0e9)
    assert x == pytest.approx(0.35 + 0.05 / 3.75, abs=1e-12)
    assert w == pytest.approx(0.5 + 0.05e9 / 187.5e6, abs=1e-12)
    with pytest.raises(ValueError, match="swapped sign"):
        pm.lock_point(0.325, 6.1e9, 0.375, 5.9e9, 6e9)
    with pytest.raises(ValueError):
        pm.lock_point(0.375, 5.9e9, 0.325, 6.1e9, 6e9)


def test_ref_edges():
    e = pm.ref_edges(10e-9, 4e-9, 6, k_step=3, step=20e-12)
    assert np.allclose(e / PS, (10e-9 + 4e-9 * np.arange(6) + np.r_[0, 0, 0, 1, 1, 1] * 20e-12) / PS,
                       rtol=0, atol=1e-9)
    with pytest.raises(ValueError):
        pm.ref_edges(0, -4e-9, 5)
    with pytest.raises(ValueError):
        pm.ref_edges(0, 4e-9, 5, k_step=5)


def test_err_ratio_on_ref_edges_with_swapped_correction():
    # FB follows a stepped REF with a first-order correction (tau 12 cycles); swapped, it runs away
    ref = pm.ref_edges(1e-9, TREF, 50, k_step=3, step=20e-12)
    j = np.arange(50)
    lag = np.where(j >= 3, 20e-12 * (1 - np.exp(-(j - 3) / 12)), 0)
    good = pm.phase_errors(ref, ref - 20e-12 * (j >= 3) + lag)
    assert pm.err_ratio(good, 3, n=40, pre=3) == pytest.approx(math.exp(-40 / 12), rel=1e-6)
    bad = pm.phase_errors(ref, ref - 20e-12 * (j >= 3) - 20e-12 * (np.exp((j - 3) / 40) - 1) * (j >= 3))
    assert pm.err_ratio(bad, 3, n=40, pre=3) > 0.9


# ---- cost: device count ----------------------------------------------------------------------

LIB = """* two cells
.subckt inv A Y VDD VSS
N1 Y A VSS VSS nmos_rvt nfin=2
N2 Y A VDD VDD pmos_rvt nfin=2
C1 Y VSS {cwire}
.ends inv
.subckt buf2 A Y VDD VSS
X1 A M VDD VSS inv
X2 M Y VDD VSS
+ inv
.ends buf2
"""


def test_count_devices_known():
    deck = "* deck\nVdd vdd 0 0.7\nX1 a b vdd 0 buf2\nXr a c vdd 0 inv\nM9 c a 0 0 nmos_rvt nfin=1\n.ic v(a)=0\n"
    assert pm.count_devices(deck, [LIB]) == 4 + 2 + 1
    # parameters after the cell name do not hide it
    assert pm.count_devices("* d\nX1 a b vdd 0 buf2 m=1 nhalf=12\n", [LIB]) == 4


def test_count_devices_skips_control_block():
    # a meas line starts with an m but is a command: 4 transistors of buf2 and one M line
    deck = ("* d\nX1 a b vdd 0 buf2\nM9 c a 0 0 nmos_rvt nfin=1\n.control\nrun\n"
            "meas tran st0 find v(a) at=1e-9\nmeas tran st1 find v(b) at=1e-9\n.endc\n.end\n")
    assert pm.count_devices(deck, [LIB]) == 5
    # the same deck with the block's end missing is garbled
    with pytest.raises(ValueError, match="endc"):
        pm.count_devices(deck.replace(".endc\n", ""), [LIB])


def test_count_devices_rejects_garbled():
    with pytest.raises(ValueError, match="undefined cell"):
        pm.count_devices("* d\nX1 a b vdd 0 nosuch\n", [LIB])
    with pytest.raises(ValueError, match="no .ends"):
        pm.count_devices("* d\nX1 a b vdd 0 inv\n", [LIB.replace(".ends buf2\n", "")])
    with pytest.raises(ValueError, match="itself"):
        pm.count_devices("* d\nX1 a b vdd 0 loopy\n", [".subckt loopy A B\nX1 A B loopy\n.ends\n"])
