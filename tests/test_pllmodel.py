"""Known answers of the model's formulas (model/pllmodel.py); a swapped sign and a garbled
input are rejected."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import pllmodel as pm  # noqa: E402

FREF = 250e6


def budget_loop(rscale=1.0, cscale=1.0, kscale=1.0, fll_bw=200e6, tpd=30e-12, n=24):
    """The architecture's loop budget (Loop budgets): R = 6 kOhm, C1 = 103 pF, C2 = 2.2 pF,
    Icp = 12.3 uA at N = 24 (Icp*R free of R spread: Icp goes as 1/rscale), Kosc = 3.75 GHz/V."""
    return pm.Loop(12.3e-6 / rscale * n / 24, 6e3 * rscale, 103e-12 * cscale, 2.2e-12 * cscale,
                   3.75e9 * kscale, n, fll_bw, tpd)


# -- continuous parts ----------------------------------------------------------------------

def test_filter_impedance_known_answer():
    lp = budget_loop()
    # far below the zero: 1/(s (C1 + C2)); far above the pole: 1/(s C2)
    for f, c in ((100.0, 105.2e-12), (1e9, 2.2e-12)):
        s = 2j * math.pi * f
        assert abs(lp.z(s) * s * c - 1) < 0.02
    # at the zero wz = 1/(R C1) the phase is -90 + 45 - atan(wz/wp), wp = (C1 + C2)/(R C1 C2)
    wz = 1 / (6e3 * 103e-12)
    wp = 105.2e-12 / (6e3 * 103e-12 * 2.2e-12)
    ph = math.degrees(np.angle(lp.z(1j * wz)))
    assert ph == pytest.approx(-45 - math.degrees(math.atan(wz / wp)), abs=1e-6)


def test_crossover_of_the_budget():
    # fc = Icp R Kosc C1/(C1+C2)/(2 pi N) = 1.797 MHz (architecture, Loop budgets, Icp*R row);
    # the zero and pole move the exact crossover by a few per cent
    fc_formula = 12.3e-6 * 6e3 * 3.75e9 * 103 / 105.2 / (2 * math.pi * 24)
    assert fc_formula == pytest.approx(1.797e6, rel=1e-3)
    assert pm.crossover(budget_loop()) == pytest.approx(fc_formula, rel=0.03)


# -- R1's peaking and bandwidth ------------------------------------------------------------

def test_r1_peaking_and_bandwidth():
    """Design review R1: fz = fc/7, fp = 48 fz, fc = 1.8 MHz, over R*C = 0.72 and 1.32 (R and C
    +-15 % together), Kosc +-8 %, the FLL 60 to 400 MHz and the PFD's sampling: worst peaking about
    1.24 dB and f-3dB 2.25 to 2.83 MHz (the review's figures, from a half-period delay). The
    impulse-invariant model gives 1.223 dB worst and 2.19 to 2.73 MHz (computed when this test was
    written): within 0.1 dB and 4 % of the review's."""
    pk, bws = [], []
    for s in (0.85, 1.15):
        for k in (0.92, 1.08):
            for fb in (60e6, 400e6):
                bw, p = pm.bandwidth_peaking(budget_loop(s, s, k, fb))
                pk.append(p)
                bws.append(bw)
    assert max(pk) == pytest.approx(1.24, abs=0.1)
    assert max(pk) < 1.5                              # the row's limit
    assert min(bws) == pytest.approx(2.25e6, rel=0.04)
    assert max(bws) == pytest.approx(2.83e6, rel=0.04)


def test_r1_worse_zero_peaks_more():
    # R1: with the zero at fc/5 and C1/C2 = 24 the worst case peaked 1.71 dB: a higher zero peaks more
    worst48 = pm.bandwidth_peaking(budget_loop(0.85, 0.85, 0.92, 60e6))[1]
    lp = pm.Loop(12.3e-6 / 0.85, 6e3 * 0.85, 103e-12 * 0.85 * 5 / 7, 103e-12 * 0.85 * 5 / 7 / 24,
                 3.75e9 * 0.92, 24, 60e6, 30e-12)
    assert pm.bandwidth_peaking(lp)[1] > worst48 + 0.2


def test_second_order_textbook_bandwidth():
    """A textbook loop: with C2 -> 0, no FLL pole, no delay and fref far above the loop, the
    closed loop is 2nd order, H = (2 z wn s + wn^2)/(s^2 + 2 z wn s + wn^2), wn^2 = Icp Kosc/(N C1),
    z = R C1 wn / 2; -3 dB at wn sqrt(1 + 2z^2 + sqrt((1 + 2z^2)^2 + 1))."""
    icp, r, c1, kosc, n = 10e-6, 10e3, 100e-12, 1e9, 10
    lp = pm.Loop(icp, r, c1, 1e-18, kosc, n, None, 0.0, fref=100e9)
    wn = math.sqrt(icp * kosc / (n * c1))        # Icp/(2 pi) times 2 pi Kosc: the 2 pi cancel
    z = r * c1 * wn / 2
    a = 1 + 2 * z * z
    f3 = wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    bw, pk = pm.bandwidth_peaking(lp, f_lo=1e3)
    assert bw == pytest.approx(f3, rel=0.01)


# -- spur ---------------------------------------------------------------------------------

def test_spur_known_answer():
    # 0.5 mV at fref on 3.75 GHz/V: beta = 7.5e-3, sidebands beta/2: -48.5 dBc (architecture's
    # budget: <= 0.5 mV -> <= -48 dBc)
    assert pm.ref_spur_dbc(3.75e9, 0.5e-3) == pytest.approx(20 * math.log10(3.75e9 * 0.5e-3 / 5e8), abs=1e-9)
    assert pm.ref_spur_dbc(3.75e9, 0.5e-3) == pytest.approx(-48.52, abs=0.01)


# -- jitter -------------------------------------------------------------------------------

def test_jitter_of_a_flat_psd():
    # S_phi = 1e-12 rad^2/Hz flat from 10 kHz to 125 MHz: sigma = sqrt(1e-12 * (125e6 - 1e4)) / (2 pi f0)
    f = np.logspace(4, 9, 101)
    s = np.full_like(f, 1e-12)
    j = pm.jitter_rms_s(f, s, 5e9)
    assert j == pytest.approx(math.sqrt(1e-12 * (125e6 - 1e4)) / (2 * math.pi * 5e9), rel=1e-3)


def test_jitter_of_a_20db_per_decade_psd():
    # S_phi = A/f^2: integral A (1/f1 - 1/f2)
    f = np.logspace(4, 9, 51)
    a = 1e2
    j = pm.jitter_rms_s(f, a / f ** 2, 6e9)
    assert j == pytest.approx(math.sqrt(a * (1 / 1e4 - 1 / 125e6)) / (2 * math.pi * 6e9), rel=1e-3)


def test_oscillator_noise_high_passed():
    lp = budget_loop()
    f = np.logspace(4, math.log10(125e6), 60)
    sf = np.full_like(f, 1e6)                   # 1e6 Hz^2/Hz of frequency noise, flat
    out = pm.output_phase_noise(lp, f, {"ring": sf}, np.zeros_like(f), np.zeros_like(f))
    # far outside the loop: S_f/fm^2; far inside: suppressed by |L|^2
    assert out["ring"][-1] == pytest.approx(1e6 / f[-1] ** 2, rel=0.05)
    assert out["ring"][0] < 1e-3 * 1e6 / f[0] ** 2
    assert np.all(out["pump"] == 0) and np.all(out["r"] == 0)


def test_dbc_hz():
    assert pm.dbc_hz(2e-10) == pytest.approx(-100.0)


# -- FLL ----------------------------------------------------------------------------------

def test_fll_bandwidth_formula():
    # wFLL = Kring Cf Vpk / (2 Cint): Kring 7 GHz/V, Cint = 0.8 Cf, Vpk 0.2 V -> 0.875e9 rad/s
    assert pm.fll_bw_hz(7e9, 1e-12, 0.8e-12, 0.2) == pytest.approx(0.875e9 / (2 * math.pi))


def test_fll_step_settles_to_the_step_with_its_pole():
    f0, df, kring, cf, ci, vpk = 6e9, 150e6, 7e9, 0.9e-12, 0.72e-12, 0.2
    t = np.linspace(0, 20e-9, 4001)
    y = pm.fll_step(t, 2e-9, f0, df, kring, cf, ci, vpk)
    assert y[0] == f0
    assert y[-1] == pytest.approx(f0 + df, rel=1e-5)
    # per packet the error shrinks by a = 1 - Kring Cf Vpk/(Cint f0) (linear model)
    a = 1 - kring * cf * vpk / (ci * f0)
    tp = 2 / f0
    k = np.searchsorted(t, 2e-9 + 10.5 * tp)
    rem = (f0 + df - y[k]) / df
    assert rem == pytest.approx(a ** 10, rel=0.15)
    # the packet-averaged 10-90 % rise gives the sampled loop's bandwidth -ln(a)/(2 pi Tp) (18 %
    # above the continuous wFLL here, wFLL*Tp = 0.29)
    bw, ov = pm.rise_time_bw(t, pm.moving_mean(t, y, tp), 2e-9)
    assert bw == pytest.approx(-math.log(a) / (2 * math.pi * tp), rel=0.05)
    assert pm.fll_bw_hz(kring, cf, ci, vpk) < bw
    assert ov < 1e-3          # no overshoot (per cent of the step)


def test_rise_time_bw_of_an_exponential():
    tau = 1e-9
    t = np.linspace(0, 20e-9, 20001)
    y = np.where(t < 2e-9, 0.0, 1 - np.exp(-(t - 2e-9) / tau))
    bw, ov = pm.rise_time_bw(t, y, 2e-9)
    assert bw == pytest.approx(1 / (2 * math.pi * tau), rel=1e-3)


# -- phase step ---------------------------------------------------------------------------

def test_phase_step_starts_at_the_step_and_decays():
    lp = budget_loop()
    e = pm.phase_step_errors(lp, 60, 3, 20e-12)
    assert np.all(e[:3] == 0)
    assert e[3] == pytest.approx(-20e-12)
    assert abs(e[-1]) < 0.3 * 20e-12
    # the error shrinks over the first cycles (DN lowers VCTRL, FB comes later)
    assert e[6] > e[3]


def test_phase_step_matches_the_sampled_loop_for_small_gain():
    # with the loop slow against fref the per-cycle correction is Icp R Kosc/(N fref) * err (the
    # proportional path): check the first correction
    lp = budget_loop(fll_bw=None, tpd=0.0)
    e = pm.phase_step_errors(lp, 6, 1, 20e-12, fll=False)
    # after one cycle, FB moved by the proportional kick: Icp*err/C2 on VCTRL relaxes to
    # Icp*err/(C1+C2) ... between the bounds of C2 only and (C1+C2)
    d = e[2] - e[1]
    hi = 12.3e-6 * 20e-12 / 2.2e-12 * 3.75e9 / 24 / FREF / FREF
    lo = 12.3e-6 * 20e-12 / 105.2e-12 * 3.75e9 / 24 / FREF / FREF
    assert lo < d < hi


# -- rejected inputs ----------------------------------------------------------------------

@pytest.mark.parametrize("field", ["icp", "r", "c1", "c2", "kosc", "n"])
def test_swapped_sign_rejected(field):
    kw = dict(icp=12.3e-6, r=6e3, c1=103e-12, c2=2.2e-12, kosc=3.75e9, n=24)
    kw[field] = -kw[field]
    with pytest.raises(ValueError):
        pm.Loop(**kw)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "x", None, [1, 2]])
def test_garbled_scalar_rejected(bad):
    with pytest.raises(ValueError):
        pm.Loop(bad, 6e3, 103e-12, 2.2e-12, 3.75e9, 24)


def test_negative_kosc_spur_rejected():
    with pytest.raises(ValueError):
        pm.ref_spur_dbc(-3.75e9, 0.5e-3)
    with pytest.raises(ValueError):
        pm.ref_spur_dbc(3.75e9, float("nan"))


def test_fll_swapped_sign_rejected():
    t = np.linspace(0, 1e-8, 100)
    with pytest.raises(ValueError):
        pm.fll_step(t, 2e-9, 6e9, 1e8, -7e9, 1e-12, 0.8e-12, 0.2)
    with pytest.raises(ValueError):
        pm.fll_bw_hz(7e9, 1e-12, 0.8e-12, -0.2)


def test_garbled_arrays_rejected():
    f = np.logspace(4, 8, 20)
    with pytest.raises(ValueError):
        pm.jitter_rms_s(f, np.full(19, 1e-12), 5e9)           # wrong shape
    s = np.full(20, 1e-12)
    s[3] = np.nan
    with pytest.raises(ValueError):
        pm.jitter_rms_s(f, s, 5e9)                             # NaN
    with pytest.raises(ValueError):
        pm.jitter_rms_s(f, np.full((20, 2), 1e-12), 5e9)       # 2-D
    with pytest.raises(ValueError):
        pm.jitter_rms_s(f, -np.full(20, 1e-12), 5e9)           # a negative PSD
    with pytest.raises(ValueError):
        pm.jitter_rms_s(f[::-1], s, 5e9)                       # falling grid
    lp = budget_loop()
    with pytest.raises(ValueError):
        pm.output_phase_noise(lp, f, {"ring": np.ones(19)}, np.zeros(20), np.zeros(20))
    with pytest.raises(ValueError):
        pm.fll_step(np.array([0.0]), 0.0, 6e9, 1e8, 7e9, 1e-12, 0.8e-12, 0.2)


def test_pfd_delay_beyond_a_period_rejected():
    with pytest.raises(ValueError):
        pm.Loop(12.3e-6, 6e3, 103e-12, 2.2e-12, 3.75e9, 24, tpd=5e-9)


def test_free_drift_is_the_step_response_with_the_sign_turned():
    # FB late by its own 20 ps from edge 3 on is REF early by 20 ps
    lp = budget_loop()
    own = np.where(np.arange(40) >= 3, 20e-12, 0.0)
    e = pm.loop_errors(lp, np.zeros(40), own)
    assert np.allclose(e, -pm.phase_step_errors(lp, 40, 3, 20e-12), rtol=0, atol=1e-18)


def test_the_loop_takes_out_part_of_a_frequency_drift():
    # FB's period 0.05 ps longer each cycle: the loop leaves less than the open-loop lateness
    lp = budget_loop()
    k = np.arange(44)
    own = 0.05e-12 * k * (k + 1) / 2
    e = pm.loop_errors(lp, np.zeros(44), own)
    assert 0 < e[-1] - e[3] < own[-1] - own[3]


def test_loop_errors_refuses_unequal_inputs():
    with pytest.raises(ValueError):
        pm.loop_errors(budget_loop(), np.zeros(5), np.zeros(4))
