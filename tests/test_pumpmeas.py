"""Known answers of bench pump's measurements (scripts/pumpmeas.py); each function also rejects a
swapped sign and a garbled input."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import pumpmeas as pm  # noqa: E402

PS = 1e-12
I = 12.3e-6


# ---- charge


def test_charge_of_a_pulse():
    # 12.3 uA for 30 ps, on a coarse grid, inside a 4 ns window: 369 aC
    t = np.array([0, 1e-9, 1e-9 + 1e-15, 1.03e-9, 1.03e-9 + 1e-15, 4e-9])
    i = np.array([0, 0, I, I, 0, 0])
    assert pm.charge(t, i, 0, 4e-9) == pytest.approx(I * 30 * PS, rel=1e-4)


def test_charge_interpolates_the_window_ends():
    t = np.array([0.0, 2.0])
    i = np.array([0.0, 2.0])           # i = t
    assert pm.charge(t, i, 0.5, 1.5) == pytest.approx(1.0)


def test_charge_sign_follows_the_current():
    t = np.linspace(0, 1e-9, 11)
    assert pm.charge(t, -np.ones(11) * 1e-6, 0, 1e-9) == pytest.approx(-1e-15)


@pytest.mark.parametrize("t, i, w", [
    (np.array([0, 1, 1, 2.0]), np.zeros(4), (0, 2)),          # time not increasing
    (np.array([0, 1, 2.0]), np.array([0, np.nan, 0]), (0, 2)),  # NaN
    (np.array([0, 1, 2.0]), np.zeros(2), (0, 2)),             # ragged
    (np.array([0, 1, 2.0]), np.zeros(3), (0, 3)),             # window outside
    (np.array([0, 1, 2.0]), np.zeros(3), (1.5, 0.5)),         # window reversed
])
def test_charge_rejects_garbled_input(t, i, w):
    with pytest.raises(ValueError):
        pm.charge(t, i, *w)


# ---- zero offset from three offsets


def line(d, q0, s_up, s_dn):
    return q0 + (s_up * d if d > 0 else s_dn * d)


@pytest.mark.parametrize("true_d", [-30 * PS, -7 * PS, 0.0, 4 * PS, 15 * PS, 25 * PS])
def test_zero_offset_known_answers(true_d):
    s_up, s_dn = 13e-6, 10e-6
    q0 = -(s_up if true_d > 0 else s_dn) * true_d
    d = 20 * PS
    got, su, sd = pm.zero_offset(q0, line(d, q0, s_up, s_dn), line(-d, q0, s_up, s_dn), d)
    assert got == pytest.approx(true_d, abs=1e-16)
    assert su == pytest.approx(s_up) and sd == pytest.approx(s_dn)


def test_zero_offset_rejects_a_swapped_sign():
    # UP and DN swapped: the charge falls as REF leads
    q0, d = -0.05e-15, 20 * PS
    with pytest.raises(ValueError, match="swapped"):
        pm.zero_offset(q0, q0 - I * d, q0 + I * d, d)


@pytest.mark.parametrize("args", [(math.nan, 1e-16, -1e-16, 20e-12), (0, 1e-16, -1e-16, 0.0),
                                  (0, 1e-16, -1e-16, -20e-12), (0, math.inf, -1e-16, 20e-12)])
def test_zero_offset_rejects_garbled_input(args):
    with pytest.raises(ValueError):
        pm.zero_offset(*args)


# ---- secant and static-current offsets


def test_secant_known_answer():
    # net DN charge of 0.0615 fC (5 ps of 12.3 uA) cancelled at +5 ps; second point at +6 ps
    q0 = -5 * PS * I
    assert pm.secant_zero(q0, 6 * PS, q0 + I * 6 * PS) == pytest.approx(5 * PS)
    # net UP charge: FB must lead
    assert pm.secant_zero(3 * PS * I, -2 * PS, 3 * PS * I - 2 * PS * I) == pytest.approx(-3 * PS)


def test_secant_rejects_a_swapped_sign():
    q0 = -5 * PS * I
    with pytest.raises(ValueError, match="swapped"):
        pm.secant_zero(q0, 6 * PS, q0 - I * 6 * PS)


@pytest.mark.parametrize("args", [(-1e-16, 0.0, 1e-16), (-1e-16, -2e-12, -2e-16), (math.nan, 1e-12, 0.0)])
def test_secant_rejects_garbled_input(args):
    with pytest.raises(ValueError):
        pm.secant_zero(*args)


def test_offset_from_currents_known_answers():
    assert pm.offset_from_currents(-5 * PS * 10e-6, 10e-6, 14e-6) == pytest.approx(5 * PS)
    assert pm.offset_from_currents(7 * PS * 14e-6, 10e-6, 14e-6) == pytest.approx(-7 * PS)


@pytest.mark.parametrize("args", [(-1e-16, -10e-6, 10e-6), (-1e-16, 10e-6, 0.0), (math.nan, 1e-6, 1e-6)])
def test_offset_from_currents_rejects_swapped_or_garbled(args):
    with pytest.raises(ValueError):
        pm.offset_from_currents(*args)


# ---- mismatch, rms


def test_updn_mismatch_known_answer():
    got = pm.updn_mismatch_pct(np.array([11e-6, 10e-6]), np.array([9e-6, 10e-6]))
    assert got == pytest.approx([20.0, 0.0])


def test_updn_mismatch_rejects_a_swapped_sign():
    # DN read with the meter's sign (negative): rejected, not taken as a 200 % mismatch
    with pytest.raises(ValueError, match="not positive"):
        pm.updn_mismatch_pct(np.array([10e-6]), np.array([-10e-6]))


@pytest.mark.parametrize("up, dn", [(np.ones(3), np.ones(2)), (np.array([1.0, np.nan]), np.ones(2))])
def test_updn_mismatch_rejects_garbled_input(up, dn):
    with pytest.raises(ValueError):
        pm.updn_mismatch_pct(up, dn)


def test_rms_known_answer_and_garbled():
    assert pm.rms([3.0, -4.0]) == pytest.approx(math.sqrt(12.5))
    with pytest.raises(ValueError):
        pm.rms([])
    with pytest.raises(ValueError):
        pm.rms([1.0, math.nan])


# ---- reset pulse


def pulses(t, up_on, up_off, dn_on, dn_off):
    up = np.where((t >= up_on) & (t < up_off), 0.7, 0.0)
    dn = np.where((t >= dn_on) & (t < dn_off), 0.7, 0.0)
    return up, dn


def test_overlap_width_known_answer():
    t = np.arange(0, 400e-12, 0.5e-12)
    up, dn = pulses(t, 100e-12, 160e-12, 130e-12, 160e-12)
    assert pm.overlap_width(t, up, dn, 0.35, 0, 399e-12) == pytest.approx(30e-12, abs=1e-12)


def test_overlap_width_rejects_two_pulses_and_a_stuck_output():
    t = np.arange(0, 400e-12, 0.5e-12)
    up, dn = pulses(t, 0, 160e-12, 130e-12, 160e-12)       # UP high at the window's start
    with pytest.raises(ValueError):
        pm.overlap_width(t, up, dn, 0.35, 0, 399e-12)
    up1, dn1 = pulses(t, 50e-12, 80e-12, 50e-12, 80e-12)
    up2, dn2 = pulses(t, 200e-12, 230e-12, 200e-12, 230e-12)
    with pytest.raises(ValueError):
        pm.overlap_width(t, up1 + up2, dn1 + dn2, 0.35, 0, 399e-12)


# ---- mismatch netlists


CELL = """* a cell
.subckt inv A Y VDD VSS
*.PININFO A:I Y:O
N1 Y A VDD VDD pmos_lvt
+ nfin=2
N2 Y A VSS VSS nmos_lvt nfin=1
C1 Y VSS {cwire} m=1
.ends
"""


def test_draw_delvt_is_named_and_fixed():
    a = pm.draw_delvt(3, 1000, 0.015)
    assert np.array_equal(a, pm.draw_delvt(3, 1000, 0.015))
    assert np.array_equal(a, np.random.default_rng(3).normal(0.0, 0.015, 1000))
    assert abs(a.std() - 0.015) < 0.0015 and abs(a.mean()) < 0.0015
    assert pm.seed_name(7) == "pump_s07"
    with pytest.raises(ValueError):
        pm.draw_delvt(0, 0, 0.015)


def test_with_delvtrand_sets_every_instance():
    body = pm.subckt_body(CELL, "inv")
    out = pm.with_delvtrand(body, "inv_s00", [0.01, -0.02])
    lines = out.splitlines()
    assert lines[0] == ".subckt inv_s00 A Y VDD VSS"
    assert lines[1] == "N1 Y A VDD VDD pmos_lvt nfin=2 delvtrand=1.000000e-02"
    assert lines[2] == "N2 Y A VSS VSS nmos_lvt nfin=1 delvtrand=-2.000000e-02"
    assert lines[3].startswith("C1") and "delvtrand" not in lines[3]
    assert lines[-1] == ".ends"


def test_with_delvtrand_rejects_wrong_counts_and_hidden_devices():
    body = pm.subckt_body(CELL, "inv")
    with pytest.raises(ValueError):
        pm.with_delvtrand(body, "x", [0.01])
    nested = pm.subckt_body(CELL.replace("C1 Y", "X1 Y A VDD VSS other\nC1 Y"), "inv")
    with pytest.raises(ValueError, match="instantiates"):
        pm.with_delvtrand(nested, "x", [0.01, 0.02])
    with pytest.raises(ValueError):
        pm.subckt_body(CELL, "nand")
    with pytest.raises(ValueError):
        pm.subckt_body(CELL.replace(".ends", ""), "inv")


# ---- Icp's spread


def test_spread_known_answer_in_both_orders():
    icp = [11.07e-6, 12.3e-6, 13.53e-6]            # -10 %, 0, +10 % of their mean 12.3 uA
    for v in (icp, icp[::-1]):
        lo, hi, sigma = pm.spread(v)
        assert lo == pytest.approx(-10.0) and hi == pytest.approx(10.0)
        assert sigma == pytest.approx(10.0)           # sample sigma of -10, 0, +10


def test_spread_is_relative_to_the_mean():
    # 6 and 8 uA: mean 7, -1/7 and +1/7, sample sigma sqrt(2)/7
    for v in ([6e-6, 8e-6], [8e-6, 6e-6]):
        lo, hi, sigma = pm.spread(v)
        assert lo == pytest.approx(-100 / 7) and hi == pytest.approx(100 / 7)
        assert sigma == pytest.approx(100 * math.sqrt(2) / 7)


def test_spread_is_independent_of_scale():
    a = pm.spread([1.0, 2.0, 4.0])
    b = pm.spread([1e-6, 2e-6, 4e-6])
    assert a == pytest.approx(b)


@pytest.mark.parametrize("v", [[1e-6], [1e-6, math.nan], [1e-6, -1e-6], [0.0, 1e-6], [], "garbled"])
def test_spread_rejects_garbled_or_swapped(v):
    with pytest.raises(ValueError):
        pm.spread(v)
