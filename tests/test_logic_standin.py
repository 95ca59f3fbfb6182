"""Known answers for the logic bench's analog stand-in (benches/logic_tb/standin.py), with a swapped
sign and garbled PARAMS rejected."""

import copy
import json
import math
import sys
from pathlib import Path

import pytest

TB = Path(__file__).resolve().parents[1] / "benches" / "logic_tb"
sys.path.insert(0, str(TB))
import standin as si  # noqa: E402

P = json.loads((TB / "params_typical.json").read_text())
TREF = 1 / P["fref_hz"]


def params(**kw):
    p = copy.deepcopy(P)
    p.update(kw)
    return p


# ---- PARAMS ----------------------------------------------------------------------------------

def test_typical_params_accepted():
    assert si.check_params(copy.deepcopy(P))["fref_hz"] == 250e6


@pytest.mark.parametrize("key", si.KEYS)
def test_missing_key_rejected(key):
    p = copy.deepcopy(P)
    del p[key]
    with pytest.raises(ValueError, match=key):
        si.check_params(p)


@pytest.mark.parametrize("key,value", [("kosc_hz_per_v", -3.75e9), ("r_ohm", "6k"), ("c1_f", float("nan")),
                                       ("fll_bw_hz", 0), ("icp_per_m_a", True)])
def test_garbled_or_negative_value_rejected(key, value):
    with pytest.raises(ValueError):
        si.check_params(params(**{key: value}))


def test_swapped_band_sign_rejected():
    p = copy.deepcopy(P)
    b = p["bands"][2]
    b["f_vl_hz"], b["f_vh_hz"] = b["f_vh_hz"], b["f_vl_hz"]      # lower VTUNE faster: wrong sign
    with pytest.raises(ValueError, match="faster ring"):
        si.check_params(p)


def test_band_order_and_thresholds_rejected():
    p = copy.deepcopy(P)
    p["bands"] = p["bands"][::-1]                                  # band 0 fastest
    with pytest.raises(ValueError, match="band 0 slowest"):
        si.check_params(p)
    with pytest.raises(ValueError, match="VLL < VL"):
        si.check_params(params(vl_v=0.52))                        # VL above VH
    with pytest.raises(ValueError, match="8 bands"):
        si.check_params(params(bands=P["bands"][:7]))


# ---- frequency and trim ----------------------------------------------------------------------

def test_f_vmid_known_answers():
    f0 = P["f_vmid_code0_m12_hz"]
    assert si.f_vmid(P, 12, 0) == pytest.approx(f0, rel=1e-12)
    assert si.f_vmid(P, 12, 15) == pytest.approx(f0 / 2, rel=1e-12)          # 15 codes an octave
    assert si.f_vmid(P, 15, 0) == pytest.approx(f0 * 15 / 12, rel=1e-12)     # f ~ M
    assert si.f_vmid(P, 12, 0, {12: 0.01}) == pytest.approx(f0 * 1.01, rel=1e-12)


@pytest.mark.parametrize("rc,want", [(7.3, 7), (7.6, 8), (0.2, 0), (-0.9, 0), (14.6, 15), (15.8, 15)])
def test_nearest_code(rc, want):
    p = params(f_vmid_code0_m12_hz=6e9 * 2 ** (rc / 15))
    assert si.nearest_code(p, 12) == want


def test_ring_and_inverse():
    a = si.Analog(P)
    b = P["bands"][3]
    assert a.ring(3, P["vl_v"]) == pytest.approx(b["f_vl_hz"])
    assert a.ring(3, P["vh_v"]) == pytest.approx(b["f_vh_hz"])
    f = 0.5 * (b["f_vl_hz"] + b["f_vh_hz"])
    assert a.ring_inverse(3, f) == pytest.approx(0.5 * (P["vl_v"] + P["vh_v"]))
    assert a.ring_inverse(3, 100e9) == P["vdd_v"] and a.ring_inverse(3, 0.0) == 0.0


def test_fll_settles_on_f_vmid_and_kosc_sign():
    a = si.Analog(P)
    for _ in range(60):                          # EN and FAST: VREF settles
        a.step(1, 1, 1, 1, 0, 8, 12)
    for _ in range(30):
        r = a.step(1, 0, 0, 1, 3, 7, 12)
    assert a.f == pytest.approx(si.f_vmid(P, 12, 7), rel=1e-6)
    assert r["ck8_half_fs"] == pytest.approx(4 / a.f * 1e15, rel=1e-4)     # CK8 = f/8
    assert (r["whi"], r["wlo"], r["wout"]) == (0, 0, 0)
    # Kosc: +10 mV of VCTRL raises f by Kosc*10 mV times f(VMID)/(2*M*fref) (VREF settled)
    df = a.f_fll(12, 7, P["vmid_v"] + 0.01) - a.f_fll(12, 7, P["vmid_v"])
    assert df == pytest.approx(P["kosc_hz_per_v"] * 0.01 * si.f_vmid(P, 12, 7) / 6e9, rel=0.006)
    assert df > 0


def test_frst_pulls_vtune_to_slow_end():
    a = si.Analog(P)
    for _ in range(30):
        a.step(1, 0, 0, 1, 3, 7, 12)
    for _ in range(10):
        r = a.step(1, 0, 1, 1, 3, 7, 12)
    assert a.vtune < 1e-6 and r["wlo"] == 1 and r["wout"] == 1


def test_ck8_slower_than_the_port_holds_goes_as_stopped():
    # FRST holds VTUNE at 0 V, where the ring is scaled to run at 0.5 MHz and at 2 MHz
    a = si.Analog(P)
    for _ in range(10):
        a.step(1, 0, 1, 1, 3, 7, 12)
    base = a.ring(3, 0.0)
    for f, want in ((0.5e6, 0), (2e6, 4 / 2e6 * 1e15)):
        a.ring_scale = f / base
        for _ in range(2):
            r = a.step(1, 0, 1, 1, 3, 7, 12)
        assert a.f == pytest.approx(f, rel=1e-6)
        assert r["ck8_half_fs"] == pytest.approx(want, rel=1e-6)
        assert 0 <= r["ck8_half_fs"] < 1 << 32


# ---- pump, filter and PFD ---------------------------------------------------------------------

def test_pump_charge_conserved_and_up_raises_vctrl():
    a = si.Analog(P)
    for _ in range(2000):                        # C1 preset to VMID through R
        a.step(1, 0, 0, 1, 3, 7, 12)
    a.step(1, 0, 0, 0, 3, 7, 12)                 # release
    a.vc = a.v1 = P["vmid_v"]
    a.theta = 100e-12                             # FB 100 ps late: UP
    q0 = P["c2_f"] * a.vc + P["c1_f"] * a.v1
    vc0 = a.vc
    a.step(1, 0, 0, 0, 3, 7, 12)
    q1 = P["c2_f"] * a.vc + P["c1_f"] * a.v1
    assert q1 - q0 == pytest.approx(12 * P["icp_per_m_a"] * 100e-12, rel=1e-6)
    assert a.vc > vc0


def test_pfd_samples_half_a_cycle_after_ref():
    a = si.Analog(P)
    for _ in range(2000):
        a.step(1, 0, 0, 1, 3, 7, 12)
    a.step(1, 0, 0, 0, 3, 7, 12)
    a.vc = a.v1 = P["vmid_v"]
    for theta, up, dn in ((0.8 * TREF, 1, 0), (-0.8 * TREF, 0, 1), (0.0, 0, 0)):
        a.theta = theta
        r = a.step(1, 0, 0, 0, 3, 7, 12)
        assert (r["up"], r["dn"]) == (up, dn), theta


def test_dead_divider_latches_until_frst():
    a = si.Analog(P)
    for _ in range(30):
        a.step(1, 0, 0, 1, 3, 7, 12)
    a.d2_limit_hz = 1.01 * a.f
    a.dead = True
    for _ in range(10):
        r = a.step(1, 0, 0, 1, 3, 7, 12)
    assert r["ck8_half_fs"] == 0 and a.vtune > P["vhh_v"]       # no packets: VTUNE ran up
    for _ in range(5):
        r = a.step(1, 0, 1, 1, 3, 7, 12)
    assert r["ck8_half_fs"] > 0 and not a.dead


def test_vref_settling_scales_kosc_only():
    a = si.Analog(P)
    a.step(1, 1, 1, 1, 0, 8, 12)                  # one cycle of FAST after EN: VREF far from final
    assert a.vref_err > 0.5
    assert a.f_fll(12, 7, P["vmid_v"]) == pytest.approx(si.f_vmid(P, 12, 7))   # VREF cancels at VMID
    n = math.ceil(P["vref_settle_s"] * P["fref_hz"])
    for _ in range(n):
        a.step(1, 1, 1, 1, 0, 8, 12)
    assert a.vref_err <= 0.0051
