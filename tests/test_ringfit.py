"""Known answers for the ring table fit, with a swapped sign and garbled input rejected."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ringfit  # noqa: E402


def linear_figures(sign=+1, bands=range(8), step_mv=50):
    """Bands f = f0_b + sign*K_b*(v - 0.40), f0_b = 4.0 + 0.5*b GHz, K_b = 2.0 + 0.25*b GHz/V."""
    lines = []
    for b in bands:
        for mv in range(0, 701, step_mv):
            f = 4.0 + 0.5 * b + sign * (2.0 + 0.25 * b) * (mv / 1000 - 0.40)
            lines.append(f"f_b{b}_v{mv:03d} = {f:.6f}")
    return "\n".join(lines) + "\n"


def test_known_kring_and_window_frequencies():
    table = ringfit.parse_ring_figures(linear_figures(), 0.7)
    assert sorted(table) == list(range(8))
    figs = ringfit.fit_bands(table)
    for b in range(8):
        k = 2.0 + 0.25 * b
        f0 = 4.0 + 0.5 * b
        assert figs[b]["kring_ghz_per_v"] == pytest.approx(k, rel=1e-6)
        assert figs[b]["f_vl_ghz"] == pytest.approx(f0 - 0.1 * k, abs=1e-6)
        assert figs[b]["f_vmid_ghz"] == pytest.approx(f0, abs=1e-6)
        assert figs[b]["f_vh_ghz"] == pytest.approx(f0 + 0.1 * k, abs=1e-6)


def test_kring_central_difference_on_curved_table():
    v = np.arange(0, 0.701, 0.05)
    f = 5 + 3 * (v - 0.4) - 4 * (v - 0.4) ** 2
    # central difference over 0.35..0.45 of a parabola is its exact slope at 0.40
    assert ringfit.kring(v, f, 0.40) == pytest.approx(3.0, rel=1e-9)
    # between points: the segment's slope
    assert ringfit.kring(v, f, 0.42) == pytest.approx((f[9] - f[8]) / 0.05, rel=1e-9)


def test_band_choice_closest_to_centre():
    table = ringfit.parse_ring_figures(linear_figures(), 0.7)
    # 6.0 GHz: band 4 at its centre exactly (f0 = 6.0)
    assert ringfit.choose_band(table, 6.0) == 4
    # 6.2 GHz: band 4 at v = 0.40 + 0.2/3 = 0.467; band 5 at 0.40 - 0.3/3.25 = 0.308: band 4
    assert ringfit.choose_band(table, 6.2) == 4
    # 6.3 GHz: band 4 (0.50 V, edge) vs band 5 (0.40 - 0.2/3.25 = 0.338 V): band 5
    assert ringfit.choose_band(table, 6.3) == 5
    # window ratiometric to VDD: at 0.665 V the centre is 0.38 V
    assert ringfit.window(0.665) == pytest.approx((0.285, 0.38, 0.475))
    with pytest.raises(ValueError, match="no band"):
        ringfit.choose_band(table, 20.0)


def test_swapped_sign_table_rejected():
    with pytest.raises(ValueError, match="not monotonic"):
        ringfit.parse_ring_figures(linear_figures(sign=-1), 0.7)
    # one point out of order in one band only
    text = linear_figures().replace("f_b2_v350 = ", "f_b2_v350 = 9")
    with pytest.raises(ValueError, match="band 2"):
        ringfit.parse_ring_figures(text, 0.7)
    # a failed measure that kept its old value repeats a frequency in the window: rejected
    v300 = re.search(r"^f_b5_v300 = (.*)$", linear_figures(), re.M).group(1)
    text = re.sub(r"^f_b5_v350 = .*$", f"f_b5_v350 = {v300}", linear_figures(), flags=re.M)
    with pytest.raises(ValueError, match="band 5"):
        ringfit.parse_ring_figures(text, 0.7)
    with pytest.raises(ValueError):
        ringfit.check_table([0.3, 0.4, 0.5], [5.0, 5.0, 5.1])
    with pytest.raises(ValueError, match="<= 0"):
        ringfit.check_table([0.0, 0.1, 0.2], [-0.2, 0.5, 1.0])   # a stalled ring read as f <= 0


def tail_band(f000, f100):
    """Band 0 as the ring's bench gives it at tt: flat below 0.2 V, rising over the window."""
    pts = {0: f000, 100: f100, 200: 3.08817, 250: 3.22332, 300: 3.56163, 350: 4.08001, 400: 4.62976,
           450: 5.08378, 500: 5.40608, 550: 5.63119, 600: 5.79323, 700: 5.79100}
    return "".join(f"f_b0_v{mv:03d} = {f}\n" for mv, f in pts.items())


def test_flat_tail_outside_the_outer_window():
    # rising by 0.02 % in the tail: all points kept, except 700 mV, 0.04 % below 600 mV: trimmed
    v, f = ringfit.parse_ring_figures(tail_band(3.05155, 3.05225), 0.7)[0]
    assert v[0] == 0.0 and v[-1] == pytest.approx(0.6) and len(v) == 11
    # the tail dips 0.05 %: the points from the dip outwards are left out
    v, f = ringfit.parse_ring_figures(tail_band(3.05300, 3.05155), 0.7)[0]
    assert v[0] == pytest.approx(0.1) and f[0] == 3.05155
    # a fall of 1 % even in the tail is not flat: rejected
    with pytest.raises(ValueError, match="not monotonic"):
        ringfit.parse_ring_figures(tail_band(3.09, 3.05), 0.7)


@pytest.mark.parametrize("bad", [
    "f_b3_v400 = 6.0x\n",        # garbled number
    "f_b3_v400 6.0\n",           # no '='
    "f_b3_v400 = nan\n",         # failed measure
    "f_b9_v400 = 6.0\n",         # band outside 0..7
    "f_b3_vx00 = 6.0\n",         # garbled name
    "f_b3_v400 = 5.5001\n",      # point given twice with another (still monotonic) value
    "f_b3_v400 = 6.0 GHz\n",     # trailing text
    "  f_b3_v400=\n",             # no value
])
def test_garbled_input_rejected(bad):
    with pytest.raises(ValueError):
        ringfit.parse_ring_figures(linear_figures() + bad, 0.7)


def test_log_lines_left_out_unless_strict():
    text = "Circuit: ring bench\ntp = 3.2e-10 targ= 1e-9 trig= 7e-10\n" + linear_figures() + "other = 3\n"
    assert len(ringfit.parse_ring_figures(text, 0.7)) == 8
    with pytest.raises(ValueError):
        ringfit.parse_ring_figures(text, 0.7, strict=True)
    with pytest.raises(ValueError):
        ringfit.parse_ring_figures("no figures here\n", 0.7)


def test_vtune_ratiometric_at_the_corner_supply():
    # names are mV at 0.70 V; at 0.665 V the point named 400 sits at 0.380 V
    table = ringfit.parse_ring_figures(linear_figures(), 0.665)
    v, f = table[4]
    assert v[8] == pytest.approx(0.380)
    figs = ringfit.fit_bands(table, 0.665)[4]
    assert figs["f_vmid_ghz"] == pytest.approx(6.0, abs=1e-6)
    assert figs["kring_ghz_per_v"] == pytest.approx(3.0 * 0.70 / 0.665, rel=1e-6)


def test_write_table_and_cli(tmp_path):
    figs = tmp_path / "ring.txt"
    figs.write_text(linear_figures())
    out = tmp_path / "ring_table.spice"
    assert ringfit.main([str(figs), "--vdd", "0.7", "--target", "6.0", "--out", str(out)]) == 0
    text = out.read_text()
    m = re.search(r"^\.func ringf\(v\) \{pwl\(min\(max\(v,0\.0000\),0\.7000\), (.*)\)\}$", text, re.M)
    assert m, text
    nums = [float(x) for x in m.group(1).split(",")]
    v, f = np.array(nums[0::2]), np.array(nums[1::2])
    assert np.allclose(v, np.arange(0, 0.701, 0.05)) and np.allclose(f, 6.0 + 3.0 * (v - 0.4))
    # a swapped-sign table writes nothing and fails
    figs.write_text(linear_figures(sign=-1))
    out.unlink()
    assert ringfit.main([str(figs), "--vdd", "0.7", "--target", "6.0", "--out", str(out)]) == 1
    assert not out.exists()
