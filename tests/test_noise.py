"""Known answers of the noise conversions of bench model (benches/noise.py), each with a swapped
sign or a garbled input rejected. No simulation runs here."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import noise as nz  # noqa: E402

KT300 = nz.KB * 300.0


# --- the grid

def test_grid_is_ten_a_decade():
    f = nz.freq_grid()
    assert len(f) == 51 and f[0] == pytest.approx(1e4) and f[-1] == pytest.approx(1e9)
    assert f[10] == pytest.approx(1e5)


# --- converter kT/C

def test_ktc_known_answer():
    # 4*n*kT*f/(Cf*Vpk^2): n = 2, 300 K, 5 GHz, 1 pF, 0.2 V -> 8*4.1419e-21*5e9/(1e-12*0.04)
    got = nz.ktc_sf(5e9, 1e-12, 0.2, 300.0)
    assert got == pytest.approx(8 * KT300 * 5e9 / (1e-12 * 0.04), rel=1e-12)
    assert got == pytest.approx(4141.9, rel=1e-3)


def test_ktc_scales_as_one_over_c():
    assert nz.ktc_sf(5e9, 0.5e-12, 0.2, 300) == pytest.approx(2 * nz.ktc_sf(5e9, 1e-12, 0.2, 300))


def test_ktc_rel_known_answer():
    # sqrt(2*kT*C)/(C*Vpk) at 1 pF, 0.2 V, 300 K: sqrt(8.2838e-33)/2e-13 = 4.551e-4
    assert nz.ktc_rel(1e-12, 0.2, 300.0) == pytest.approx(math.sqrt(2 * KT300 * 1e-12) / 2e-13)


def test_ktc_is_the_white_fm_of_a_charge_random_walk():
    # a packet's error q moves the phase by 2*pi*2q/Q rad (f/2 packets carry the current);
    # phase variance per second D = (2*pi*2*sigma_q/Q)^2 * f/2, and S_f = 2*D/(2*pi)^2
    f, c, v = 5e9, 1e-12, 0.2
    sig_q, q = math.sqrt(2 * KT300 * c), c * v
    d = (2 * math.pi * 2 * sig_q / q) ** 2 * f / 2
    assert nz.ktc_sf(f, c, v, 300.0) == pytest.approx(2 * d / (2 * math.pi) ** 2, rel=1e-12)


@pytest.mark.parametrize("args", [(5e9, -1e-12, 0.2, 300), (5e9, 1e-12, -0.2, 300),
                                  (-5e9, 1e-12, 0.2, 300), (5e9, 1e-12, 0.2, float("nan"))])
def test_ktc_rejects_swapped_sign_or_garbage(args):
    with pytest.raises(nz.NoiseError):
        nz.ktc_sf(*args)


# --- a current noise to S_f, relative noise to S_f

def test_sf_from_current_known_answer():
    # 1 pA/rtHz on 500 uA at 5 GHz: (5e9 * 1e-12 / 5e-4)^2 = 1e2 Hz^2/Hz
    assert nz.sf_from_current(np.array([1e-24]), 5e9, 5e-4)[0] == pytest.approx(100.0)


def test_sf_from_current_rejects_negative_current_and_psd():
    with pytest.raises(nz.NoiseError):
        nz.sf_from_current(np.array([1e-24]), 5e9, -5e-4)
    with pytest.raises(nz.NoiseError):
        nz.sf_from_current(np.array([-1e-24]), 5e9, 5e-4)
    with pytest.raises(nz.NoiseError):
        nz.sf_from_current(np.array([np.nan]), 5e9, 5e-4)


def test_sf_from_rel():
    assert nz.sf_from_rel(np.array([4e-16]), 5e9)[0] == pytest.approx(1e4)


# --- FLL shaping

def test_fll_shaping_halves_at_the_bandwidth_and_sums_to_one():
    f = np.array([1e6, 1e8, 1e10])
    lo, hi = nz.fll_lowpass(f, 1e8), nz.fll_highpass(f, 1e8)
    assert lo[1] == pytest.approx(0.5) and hi[1] == pytest.approx(0.5)
    assert np.allclose(lo + hi, 1.0)
    assert lo[0] == pytest.approx(1 / (1 + 1e-4)) and hi[2] == pytest.approx(1e4 / (1 + 1e4))
    with pytest.raises(nz.NoiseError):
        nz.fll_lowpass(f, -1e8)


# --- folding of a sampled noise

def test_folding_of_a_flat_noise():
    # flat S up to 100 GHz sampled at 2 GHz: S + 2/fs*S*(1e11 - 1e9) on every point
    f = nz.freq_grid(1e11)
    s = np.full_like(f, 1e-17)
    got = nz.folded_psd(f, s, 2e9)
    want = 1e-17 * (1 + 2 * (1e11 - 1e9) / 2e9)
    assert got[0] == pytest.approx(want, rel=0.02)


def test_folding_nothing_above_half_the_rate():
    f = nz.freq_grid()
    s = np.where(f < 1e8, 1e-17, 0.0)
    assert np.allclose(nz.folded_psd(f, s, 1e9), s)


def test_folding_rejects_falling_grid():
    f = nz.freq_grid()[::-1]
    with pytest.raises(nz.NoiseError):
        nz.folded_psd(f, np.ones_like(f), 1e9)


# --- Hajimiri's formula

def test_hajimiri_known_gamma():
    # Gamma_rms 0.5, qmax 10 fC, S_i 1e-23 A^2/Hz, 3 stages, no flicker, no common noise:
    # S_f = 3*0.25*1e-23/(4 pi^2 * 1e-28) = 1899.7 Hz^2/Hz; L(1 MHz) = 10 log(S_f/1e12/2)
    sf = nz.hajimiri_sf(1e-23, 0.0, 0.0, 0.5, 0.0, 10e-15)
    assert float(sf) == pytest.approx(3 * 0.25 * 1e-23 / (4 * math.pi ** 2 * 1e-28))
    assert float(sf) == pytest.approx(1899.7, rel=1e-4)
    pn = nz.pn_dbc(np.array([1e6]), np.array([float(sf)]))[0]
    assert pn == pytest.approx(10 * math.log10(1899.7 / 1e12 / 2), abs=1e-3)


def test_hajimiri_is_the_textbook_form():
    # L(dw) = Gamma_rms^2 * S_i / (2 qmax^2 dw^2) for one node (Hajimiri and Lee)
    g, q, si, fm = 0.7, 5e-15, 3e-23, 1e6
    sf = float(nz.hajimiri_sf(si, 0.0, 0.0, g, 0.0, q, n_stages=1))
    l_lin = g ** 2 * si / (2 * q ** 2 * (2 * math.pi * fm) ** 2)
    assert 10 ** (nz.pn_dbc(np.array([fm]), np.array([sf]))[0] / 10) == pytest.approx(l_lin)


def test_hajimiri_common_noise_adds_coherently():
    a = float(nz.hajimiri_sf(0.0, 0.0, 1e-23, 0.5, 0.2, 10e-15))
    assert a == pytest.approx(9 * 0.04 * 1e-23 / (4 * math.pi ** 2 * 1e-28))


@pytest.mark.parametrize("args", [(-1e-23, 0, 0, 0.5, 0, 1e-14), (1e-23, 0, 0, 0.5, 0, -1e-14),
                                  (1e-23, 0, 0, -0.5, 0, 1e-14), (1e-23, 0, 0, 0.5, float("nan"), 1e-14)])
def test_hajimiri_rejects_swapped_sign_or_garbage(args):
    with pytest.raises(nz.NoiseError):
        nz.hajimiri_sf(*args)


# --- ISF from kicks

def test_isf_of_a_known_sine():
    # dphi = q*(G0*sin(2 pi x) + Gdc) at 40 spread phases: Gamma/qmax rms sqrt(G0^2/2 + Gdc^2)
    x = (np.arange(40) * 0.618034) % 1.0
    q, g0, gdc = 1e-16, 2e14, 3e13
    dphi = q * (g0 * np.sin(2 * np.pi * x) + gdc)
    rms, dc = nz.isf_from_kicks(x, dphi, q)
    assert rms == pytest.approx(math.sqrt(g0 ** 2 / 2 + gdc ** 2), rel=0.01)
    assert dc == pytest.approx(gdc, rel=0.03)


def test_isf_sign_follows_the_shift():
    x = (np.arange(20) * 0.618034) % 1.0
    dphi = 1e-2 * np.ones(20)
    assert nz.isf_from_kicks(x, dphi, 1e-16)[1] > 0
    assert nz.isf_from_kicks(x, -dphi, 1e-16)[1] < 0


def test_isf_rejects_garbage():
    x = (np.arange(20) * 0.618034) % 1.0
    with pytest.raises(nz.NoiseError):
        nz.isf_from_kicks(x, np.ones(20), -1e-16)          # a negative charge
    with pytest.raises(nz.NoiseError):
        nz.isf_from_kicks(x + 1.0, np.ones(20), 1e-16)     # phases outside the cycle
    with pytest.raises(nz.NoiseError):
        nz.isf_from_kicks(x[:5], np.ones(5), 1e-16)        # too few kicks
    bad = np.ones(20)
    bad[3] = np.nan
    with pytest.raises(nz.NoiseError):
        nz.isf_from_kicks(x, bad, 1e-16)


# --- kick shifts from the edges' trend

def _edges(period=200e-12, alt=1.3e-12, kicks=(), shifts=(), n=120, t0=0.0):
    j = np.arange(n)
    e = t0 + period * j + alt * (j % 2)
    for tk, dt in zip(kicks, shifts):
        e = e + np.where(e > tk, dt, 0.0)
    return e


def test_kick_shifts_known_answer():
    kicks = [1.5e-9 + k * 4.618 * 200e-12 for k in range(15)]
    shifts = [((-1) ** k) * (0.2e-12 + 0.05e-12 * k) for k in range(15)]
    e = _edges(kicks=kicks, shifts=shifts)
    dt, period, res = nz.kick_shifts(e, kicks)
    assert np.allclose(dt, shifts, atol=1e-16)
    assert period == pytest.approx(200e-12 + 1.3e-12 / 2, rel=1e-3) or period == pytest.approx(200e-12, rel=1e-9)
    assert res < 1e-16


def test_kick_shifts_sign():
    kicks = [1.5e-9 + k * 4.618 * 200e-12 for k in range(10)]
    later = nz.kick_shifts(_edges(kicks=kicks, shifts=[1e-12] * 10), kicks)[0]
    earlier = nz.kick_shifts(_edges(kicks=kicks, shifts=[-1e-12] * 10), kicks)[0]
    assert np.all(later > 0) and np.all(earlier < 0)


def test_kick_shifts_rejects_garbage():
    kicks = [1.5e-9 + k * 4.618 * 200e-12 for k in range(10)]
    e = _edges()
    with pytest.raises(nz.NoiseError):
        nz.kick_shifts(e[::-1], kicks)                      # edges not rising
    with pytest.raises(nz.NoiseError):
        nz.kick_shifts(e, kicks[::-1])                      # kicks not rising
    with pytest.raises(nz.NoiseError):
        nz.kick_shifts(e[:8], kicks)                        # too few edges


def test_kick_phases():
    r = np.arange(0, 5e-9, 200e-12) + 10e-12
    x = nz.kick_phases(r, [1.05e-9 + 10e-12, 2.15e-9 + 10e-12], 200e-12)
    assert x == pytest.approx([0.25, 0.75])
    with pytest.raises(nz.NoiseError):
        nz.kick_phases(r, [0.0], 200e-12)                  # no crossing before the kick


def test_node_cap_known_answer():
    # a periodic ramp with a 10 mV step at each kick: C = 0.1 fC / 10 mV = 10 fF
    t = np.linspace(0, 5e-9, 50001)
    period = 200e-12
    kicks = [1.0e-9 + 5e-12, 2.0e-9 + 5e-12, 3.0e-9 + 5e-12]
    v = 0.35 + 0.3 * np.sin(2 * np.pi * t / period)
    for tk in kicks:
        v = v + np.where(t >= tk, 0.01, 0.0)
    got = nz.node_cap(t, v, kicks, period, 0.1e-15, 4e-12)
    assert got == pytest.approx(10e-15, rel=0.02)
    with pytest.raises(nz.NoiseError):
        nz.node_cap(t, 0.35 + 0.3 * np.sin(2 * np.pi * t / period) - sum(
            np.where(t >= tk, 0.01, 0.0) for tk in kicks), kicks, period, 0.1e-15, 4e-12)


# --- the rough jitter checks

def test_jitter_alone_known_answer():
    # white S_f under a first-order high-pass at fp, over all offsets: sigma^2 = S*pi/(2 fp)
    f = np.logspace(0, 12, 24001)
    s = np.full_like(f, 1e4)
    got = nz.jitter_alone_ps(f, s, 5e9, f_pll=2.5e6, f_lo=1.0, f_hi=1e12)
    want = math.sqrt(1e4 * math.pi / (2 * 2.5e6)) / (2 * math.pi * 5e9) * 1e12
    assert got == pytest.approx(want, rel=1e-3)


def test_jitter_inband_known_answer():
    f = np.logspace(0, 12, 24001)
    s = np.full_like(f, 1e-12)
    got = nz.jitter_inband_ps(f, s, 5e9, f_pll=2.5e6, f_lo=1.0, f_hi=1e12)
    want = math.sqrt(1e-12 * math.pi / 2 * 2.5e6) / (2 * math.pi * 5e9) * 1e12
    assert got == pytest.approx(want, rel=1e-3)


def test_jitter_rejects_garbage():
    f = nz.freq_grid()
    with pytest.raises(nz.NoiseError):
        nz.jitter_alone_ps(f, -np.ones_like(f), 5e9)
    with pytest.raises(nz.NoiseError):
        nz.jitter_alone_ps(f[::-1], np.ones_like(f), 5e9)
    with pytest.raises(nz.NoiseError):
        nz.jitter_alone_ps(f, np.ones(3), 5e9)


# --- ngspice's raw file and the per-device sums

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
\t3\tonoise_n.x1.n1\tvoltage-density
\t4\tonoise_r.x1.r1\tvoltage-density
Values:
 0\t1.0e4
\t2.0e-8
\t5.0e-9
\t3.0e-9
\t4.0e-9

 1\t1.0e5
\t1.0e-8
\t2.5e-9
\t1.5e-9
\t2.0e-9
"""


def test_raw_known_answer_and_device_sum():
    v = nz.parse_noise_raw(RAW)
    assert list(v["frequency"]) == [1e4, 1e5]
    tot, used = nz.device_psd(v, ("n.x1.n1", "r.x1.r1"))
    assert np.allclose(tot, v["onoise_spectrum"] ** 2)
    assert sorted(used) == ["n.x1.n1", "r.x1.r1"]
    only_r, _ = nz.device_psd(v, ("r.x1.r1",))
    assert only_r[0] == pytest.approx(16e-18)


def test_raw_rejects_garbled():
    with pytest.raises(nz.NoiseError):
        nz.parse_noise_raw(RAW.replace("5.0e-9", "five"))
    with pytest.raises(nz.NoiseError):
        nz.parse_noise_raw(RAW.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(nz.NoiseError):
        nz.parse_noise_raw(RAW.split("Values:")[0])
    with pytest.raises(nz.NoiseError):
        nz.device_psd(nz.parse_noise_raw(RAW), ("n.x1.n10",))


def test_jitter_alone_second_order_known_answer():
    # white S_f, high-pass fm^4/(fm^4 + fp^4): sigma^2 = S * pi/(2*sqrt(2)*fp)
    f = np.logspace(0, 12, 24001)
    s = np.full_like(f, 1e4)
    got = nz.jitter_alone_ps(f, s, 5e9, f_pll=2.5e6, f_lo=1.0, f_hi=1e12, order=2)
    want = math.sqrt(1e4 * math.pi / (2 * math.sqrt(2) * 2.5e6)) / (2 * math.pi * 5e9) * 1e12
    assert got == pytest.approx(want, rel=1e-3)
    with pytest.raises(nz.NoiseError):
        nz.jitter_alone_ps(f, s, 5e9, order=3)


def test_measure_refuses_a_ctx_with_a_swapped_sign():
    class FakeLp:
        class BenchError(RuntimeError):
            pass
    ctx = {"code": 9, "band": 0, "m": 10, "vctrl_v": 0.35, "vtune_v": 0.4, "f_osc_hz": 5e9,
           "kosc_hz_per_v": -3e9, "kring_hz_per_v": 1.2e10, "fll_bw_hz": 2e8, "cf_f": 1e-12,
           "vpk_v": 0.2, "io_a": 1.1e-5}
    with pytest.raises(FakeLp.BenchError):
        nz.measure(FakeLp, ctx)
    del ctx["cf_f"]
    with pytest.raises(FakeLp.BenchError):
        nz.measure(FakeLp, ctx)
