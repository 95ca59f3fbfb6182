#!/usr/bin/env python3
"""Writes params_typical.json, the typical PARAMS of the logic bench's analog stand-in (the keys of
standin.py), from the architecture's figures. Run from the project's root:
`python3 benches/logic_tb/make_params.py`.

  fref 250 MHz, VDD 0.70 V, ladder VLL .25, VL .30, VMID .35, VH .50, VHH .55 V (architecture)
  VREF settles in 0.2 us with FAST held (lock budget: bias 0.2 us)
  Kosc 3.75 GHz/V (budget); FLL bandwidth 155 MHz, the geometric middle of its 60-398 MHz window
  f(VMID) at M = 12 and code 0: the right code 7.3 (mid-range, 0.3 of a code from a boundary)
  Icp 12.3 uA at N = 24 (1.025 uA a unit of M); R 6 kOhm, C1 103 pF, C2 2.2 pF; PFD 32 ps
  bands: band 0 at VL 3.60 GHz and band 7 at VH near 10.3 GHz (the ring's block deck at tt),
  each band 20 % wide over VL..VH and 13.25 % above the last, so adjacent inner windows overlap by
  34 % (the ring's block deck gives 27 to 46 % over the corners)
"""
import json
import os

HERE = os.path.dirname(os.path.abspath(__file__))


def typical():
    f0 = 3.6e9
    bands = [{"f_vl_hz": round(f0 * 1.1325 ** b, -6), "f_vh_hz": round(1.2 * f0 * 1.1325 ** b, -6)}
             for b in range(8)]
    return {
        "about": "typical PARAMS from the architecture's figures, written by "
                 "benches/logic_tb/make_params.py (its docstring gives each figure's source)",
        "fref_hz": 250e6, "vdd_v": 0.7, "vmid_v": 0.35, "vref_settle_s": 0.2e-6,
        "kosc_hz_per_v": 3.75e9, "fll_bw_hz": 155e6,
        "f_vmid_code0_m12_hz": round(24 * 250e6 * 2 ** (7.3 / 15), -6), "trim_octave_codes": 15,
        "bands": bands, "vl_v": 0.30, "vh_v": 0.50, "vll_v": 0.25, "vhh_v": 0.55,
        "icp_per_m_a": 1.025e-6, "r_ohm": 6e3, "c1_f": 103e-12, "c2_f": 2.2e-12,
        "pfd_delay_s": 32e-12,
    }


if __name__ == "__main__":
    with open(os.path.join(HERE, "params_typical.json"), "w") as fh:
        json.dump(typical(), fh, indent=1)
        fh.write("\n")
