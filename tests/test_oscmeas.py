"""Known answers of bench osc's measurements (scripts/oscmeas.py); each rejects a swapped sign and a
garbled input."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import oscmeas as om  # noqa: E402


def test_window_frequency_known():
    e = np.arange(0, 40) * (1 / 6e9)
    assert om.window_frequency(e, 0, 10e-9) == pytest.approx(6e9, rel=1e-9)


def test_window_frequency_rejects():
    e = np.arange(0, 40) * (1 / 6e9)
    with pytest.raises(ValueError):
        om.window_frequency(e[:5], 0, 1e-9)            # too few cycles
    with pytest.raises(ValueError):
        om.window_frequency(e[::-1], 0, 10e-9)         # garbled: not increasing
    with pytest.raises(ValueError):
        om.window_frequency(np.append(e, np.nan), 0, 10e-9)


def test_packet_frequency_known():
    f = 6e9
    q2 = np.arange(0, 30) * (2 / f)                    # one D2 edge every two ring periods
    t, fp = om.packet_frequency(q2)
    assert np.allclose(fp, f)
    assert len(t) == len(q2) - 4


def first_order(f0, f1, tau, t_step, t):
    return np.where(t > t_step, f1 + (f0 - f1) * np.exp(-(t - t_step) / tau), f0)


def test_step_response_first_order():
    tau = 1 / (2 * math.pi * 100e6)                    # 100 MHz
    t = np.linspace(0, 30e-9, 3001)
    f = first_order(5.8e9, 6.4e9, tau, 5e-9, t)
    rise, bw, ovs = om.step_response(t, f, 5e-9, 5.8e9, 6.4e9)
    assert rise == pytest.approx(tau * math.log(9), rel=1e-3)
    assert bw == pytest.approx(100e6, rel=1e-3)
    assert ovs == pytest.approx(0.0, abs=1e-9)


def test_step_response_overshoot():
    # second order, zeta = 0.5: overshoot exp(-pi*zeta/sqrt(1-zeta^2)) = 16.3 %
    z, wn = 0.5, 2 * math.pi * 150e6
    t = np.linspace(0, 40e-9, 8001)
    x = t - 5e-9
    wd = wn * math.sqrt(1 - z * z)
    y = np.where(x > 0, 1 - np.exp(-z * wn * x) * (np.cos(wd * x) + z / math.sqrt(1 - z * z) * np.sin(wd * x)), 0)
    f = 6e9 + 0.6e9 * y
    _, _, ovs = om.step_response(t, f, 5e-9, 6e9, 6.6e9)
    assert ovs == pytest.approx(100 * math.exp(-math.pi * z / math.sqrt(1 - z * z)), rel=1e-3)


def test_step_response_rejects_swapped_sign_and_garbage():
    t = np.linspace(0, 30e-9, 3001)
    f = first_order(6.4e9, 5.8e9, 1e-9, 5e-9, t)        # the frequency falls when VCTRL rises
    with pytest.raises(ValueError):
        om.step_response(t, f, 5e-9, 6.4e9, 5.8e9)
    with pytest.raises(ValueError):
        om.step_response(t, f[:-1], 5e-9, 6.4e9, 5.8e9, expect_sign=-1)
    with pytest.raises(ValueError):
        om.step_response(t, np.full_like(t, np.nan), 5e-9, 5.8e9, 6.4e9)


def test_kosc_and_lock_vctrl():
    k = om.kosc(0.25, 5.7e9, 0.45, 6.3e9)
    assert k == pytest.approx(3e9)
    assert om.kosc(0.25, 6.3e9, 0.45, 5.7e9) == pytest.approx(-3e9)   # a swapped sign is kept, not hidden
    v = om.lock_vctrl([0.25, 0.35, 0.45], [5.7e9, 6.0e9, 6.3e9], 6.15e9)
    assert v == pytest.approx(0.40)
    with pytest.raises(ValueError):
        om.lock_vctrl([0.25, 0.35, 0.45], [6.3e9, 6.0e9, 5.7e9], 6.15e9)    # swapped sign
    with pytest.raises(ValueError):
        om.kosc(0.45, 5.7e9, 0.25, 6.3e9)
    with pytest.raises(ValueError):
        om.lock_vctrl([0.25, float("nan")], [5.7e9, 6.3e9], 6e9)


def test_window_margin_and_residual():
    assert om.window_margin(0.32, 0.30, 0.50) == pytest.approx(0.02)
    assert om.window_margin(0.52, 0.30, 0.50) == pytest.approx(-0.02)
    assert om.residual_pct(6.12e9, 6e9) == pytest.approx(2.0)
    assert om.residual_pct(5.88e9, 6e9) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        om.window_margin(0.4, 0.5, 0.3)
    with pytest.raises(ValueError):
        om.residual_pct(-6e9, 6e9)


def test_codes():
    f = {c: 6.3e9 * 2 ** (-(c - 9) / 15) for c in (8, 9, 10)}
    # 6.3/6.0 = 2^(0.0704) -> 1.06 codes above 9
    assert om.predicted_code(f, 6e9) == 10
    assert om.nearest_code(f, 6e9) == 10
    swapped = {c: 6.3e9 * 2 ** ((c - 9) / 15) for c in (8, 9, 10)}
    with pytest.raises(ValueError):
        om.predicted_code(swapped, 6e9)
    with pytest.raises(ValueError):
        om.nearest_code({}, 6e9)


def test_overlap_and_drift_room():
    assert om.interval_overlap_pct((4.0, 6.0), (5.0, 8.0)) == pytest.approx(50.0)
    assert om.interval_overlap_pct((4.0, 5.0), (5.5, 8.0)) == pytest.approx(-50.0)
    # inner 5.0..6.0 here; the other temperature reaches 4.8..6.3 inside VLL..VHH: rooms 4 % and 5 %
    assert om.drift_room_pct((5.0, 6.0), (4.8, 6.3)) == pytest.approx(4.0)
    assert om.drift_room_pct((5.0, 6.0), (5.1, 6.3)) == pytest.approx(-2.0)
    with pytest.raises(ValueError):
        om.interval_overlap_pct((6.0, 4.0), (5.0, 8.0))                   # swapped ends
    with pytest.raises(ValueError):
        om.drift_room_pct((6.0, 5.0), (4.8, 6.3))


def test_band_by_rule():
    v = np.array([0.25, 0.30, 0.40, 0.50, 0.55])
    curves = {b: (v, (3.0 + b) * (1 + (v - 0.4))) for b in range(8)}      # band b: ~b+3 GHz at the centre
    b, steps = om.band_by_rule(curves, 6.0, 0.30, 0.50)
    assert (b, steps) == (3, 3)                                          # band 2 tops at 5.5, band 3 spans 5.4..6.6
    b, steps = om.band_by_rule(curves, 6.0, 0.30, 0.50, start=7)
    assert (b, steps) == (3, 4)                                          # from above: band 4's f(VL) is 6.3, band 3's 5.4
    falling = {0: (v, 4.0 - v)}
    with pytest.raises(ValueError):
        om.band_by_rule(falling, 3.7, 0.30, 0.50)


def test_vtune_for():
    v = np.array([0.25, 0.30, 0.40, 0.50, 0.55])
    f = 5 + 10 * (v - 0.4)
    assert om.vtune_for(v, f, 5.5) == pytest.approx(0.45)
    with pytest.raises(ValueError):
        om.vtune_for(v, f[::-1], 5.5)


def test_drift_pct_known():
    assert om.drift_pct(6.0e9, 6.006e9) == pytest.approx(0.1, rel=1e-9)
    assert om.drift_pct(6.006e9, 6.0e9) == pytest.approx(-0.0999001, rel=1e-6)   # sign and base
    assert om.drift_pct(3.0e9, 6.0e9) == pytest.approx(100.0)                    # a factor of 2


def test_drift_pct_rejects():
    for a, b in ((float("nan"), 6e9), (6e9, None), (0.0, 6e9), (6e9, -1.0)):
        with pytest.raises(ValueError):
            om.drift_pct(a, b)


def test_phase_instant_known():
    t = np.linspace(0, 2e-9, 2001)
    phi = 6e9 * t + 0.3                       # 6 GHz from phase 0.3
    # after 0.5 ns the phase is 3.3: the next x.9 is 3.9, at 0.6 ns
    assert om.phase_instant(t, phi, 0.5e-9, 0.9) == pytest.approx(0.6e-9, rel=1e-6)
    # frac below the phase's own: 4.1 at 0.6333 ns, not 3.1 behind it
    assert om.phase_instant(t, phi, 0.5e-9, 0.1) == pytest.approx((4.1 - 0.3) / 6e9, rel=1e-6)
    # twice the frequency: half the time
    assert om.phase_instant(t, 12e9 * t + 0.3, 0.25e-9, 0.9) == pytest.approx(0.3e-9, rel=1e-6)


def test_phase_instant_rejects():
    t = np.linspace(0, 1e-9, 101)
    phi = 6e9 * t
    with pytest.raises(ValueError):
        om.phase_instant(t, -phi, 0.2e-9, 0.5)            # falling phase (a swapped sign)
    with pytest.raises(ValueError):
        om.phase_instant(t, phi, 0.99e-9, 0.9)            # never gets there
    with pytest.raises(ValueError):
        om.phase_instant(t, phi, 2e-9, 0.5)               # outside the record
    with pytest.raises(ValueError):
        om.phase_instant(t, phi, 0.2e-9, 1.0)
    with pytest.raises(ValueError):
        om.phase_instant(t, phi[:-1], 0.2e-9, 0.5)        # garbled record
    bad = phi.copy()
    bad[5] = float("nan")
    with pytest.raises(ValueError):
        om.phase_instant(t, bad, 0.2e-9, 0.5)


def _chain(k):
    """The ripple chain after k rising OSC edges from reset (all low): each stage toggles on its
    clock's rising edge."""
    q2 = c4 = c8 = False
    for _ in range(k):
        q2 = not q2
        if q2:
            c4 = not c4
            if c4:
                c8 = not c8
    return q2, c4, c8


def test_divider_count_known():
    assert om.divider_count(True, True, True) == 0          # the first edge sets every stage
    assert om.divider_count(False, True, True) == 1
    assert om.divider_count(False, False, False) == 7
    for k in range(1, 25):
        assert om.divider_count(*_chain(k)) == (k - 1) % 8


def test_divider_count_rejects():
    with pytest.raises(ValueError):
        om.divider_count(1, 0, 1)
    with pytest.raises(ValueError):
        om.divider_count(True, None, False)


def _beh(phi):
    """ring_beh's Q2, CK4, CK8 at phase phi (high where sin(pi*phi/n*2) > 0, n = 2, 4, 8)."""
    return tuple(math.sin(2 * math.pi * phi / n) > 0 for n in (2, 4, 8))


def test_phase_shift_for_known():
    # the behavioural dividers at phi + m show the chain's levels, at every count and phase
    for phi in (0.9, 3.9, 12.9, 1000.9, 6.25):
        for k in range(1, 17):
            m = om.phase_shift_for(phi, om.divider_count(*_chain(k)))
            assert 0 <= m < 8
            assert _beh(phi + m) == _chain(k)
    assert om.phase_shift_for(3.9, 0) == 5
    assert om.phase_shift_for(8.9, 0) == 0


def test_phase_shift_for_rejects():
    for phi, count in ((float("nan"), 0), (1.0, 8), (1.0, -1), (1.0, 2.0)):
        with pytest.raises(ValueError):
            om.phase_shift_for(phi, count)


def test_ripple_delay_known():
    clk = np.arange(10) * 1e-9
    out = clk[::2] + 20e-12
    assert om.ripple_delay(clk, out, 2e-9) == pytest.approx(20e-12, rel=1e-9)
    assert om.ripple_delay(clk, clk[::2] + 40e-12, 2e-9) == pytest.approx(40e-12, rel=1e-9)
    # unequal delays: their mean, in either order
    out2 = np.array([0.01e-9, 2.03e-9])
    assert om.ripple_delay(clk, out2, 2e-9) == pytest.approx(20e-12, rel=1e-9)
    assert om.ripple_delay(clk, np.array([0.03e-9, 2.01e-9]), 2e-9) == pytest.approx(20e-12, rel=1e-9)
    # an output edge ahead of every clock edge is left out
    assert om.ripple_delay(clk + 1e-9, np.array([0.5e-9, 1.03e-9]), 2e-9) == pytest.approx(30e-12, rel=1e-9)


def test_ripple_delay_rejects():
    clk = np.arange(4) * 1e-9
    with pytest.raises(ValueError):
        om.ripple_delay(clk, clk - 0.5e-9 - 3e-9, 1e-9)      # no output edge after a clock edge
    with pytest.raises(ValueError):
        om.ripple_delay(clk, clk + 10e-12, 0.0)
    with pytest.raises(ValueError):
        om.ripple_delay(clk, np.array([float("nan")]), 1e-9)
