"""The analog stand-in of the logic bench: the oscillator block, the pump and the filter at one
reference cycle a step (architecture, The oscillator block, Loop budgets, Sequence).

It reads the logic's outputs once a reference cycle (EN, FAST, FRST, PRESET, BAND, the trim code,
M) and returns its inputs for the next cycle: WHI, WLO, WOUT from VTUNE, UP and DN as a PFD would
show them half a reference cycle after REF, and the half period of CK8 (the oscillator over 8) for
the clock generator of the test bench. Every number comes from PARAMS (the keys below, SI units);
the only constants are the architecture's own: VREF filtered below 100 kHz, "settled" meaning
within 0.5 %, CK8 = f/8, Kosc = 2*fref*gm/Io with Io taken from VREF.

  fref_hz, vdd_v, vmid_v       reference, supply, VCTRL's and SUM's reference
  vref_settle_s                VREF from EN to within 0.5 % with FAST held (bias)
  kosc_hz_per_v                oscillator-block gain at the right trim (Kosc)
  fll_bw_hz                    FLL bandwidth: VTUNE follows its target as a first-order lag
  f_vmid_code0_m12_hz          block frequency at VCTRL = VMID, M = 12, trim code 0;
                               f(VMID) goes as M and as 2^(-code/trim_octave_codes)
  trim_octave_codes            codes an octave of Cf (15)
  bands                        [{f_vl_hz, f_vh_hz}], band 0 first: the ring at VL and VH, linear
                               between and beyond (at least 0 Hz), VTUNE held in 0..VDD
  vl_v, vh_v, vll_v, vhh_v     the window comparator's inner and outer thresholds
  icp_per_m_a                  pump current a unit of M (Icp = M*icp_per_m_a)
  r_ohm, c1_f, c2_f            loop filter: R in series with C1, C2 across, from VCTRL to ground
  pfd_delay_s                  the PFD's delay: the pump's charge lands this long after REF

The loop: the FLL's target is f_fll = f(VMID)*(1 + Kosc'*(VCTRL - VMID)/(2*M*fref)), where
f(VMID) follows the trim and M and Kosc' = Kosc*VREF_final/VREF (Kosc ~ gm/Io, Io ~ VREF); VTUNE
lags towards the ring's VTUNE for f_fll in the present band (held in 0..VDD); FRST pulls VTUNE to
the slow end. The phase error theta (FB's rise after REF's, seconds) grows each cycle by
(N - cycles of the oscillator in the cycle)/f. With PRESET on, VCTRL sits at VMID, C1 follows it
through R and theta runs free (kept within a reference period, as the PFD sees it). With the pump
on, each cycle a charge M*Iu*theta (theta limited to a reference period: the PFD's pulse) lands on
C2 pfd_delay after REF, then C2 and C1 share it through R.

Test hooks (not PARAMS; the logic bench's cases set them): `d2_limit_hz` (the divider stops above
it) and `dead` (the divider stopped): with CK8 dead no packets reach SUM, the transconductor drives
VTUNE to the fast end (design review P2), and CK8 stays dead until FRST; `m_error` (per M, the
relative error of f(VMID) that the offset units' mismatch gives, second review case 3),
`ring_scale` (all bands' frequencies times this, a temperature drift), `theta_kick_s` (a phase hit).
"""
import math
import random

KEYS = ("fref_hz", "vdd_v", "vmid_v", "vref_settle_s", "kosc_hz_per_v", "fll_bw_hz",
        "f_vmid_code0_m12_hz", "trim_octave_codes", "bands", "vl_v", "vh_v", "vll_v", "vhh_v",
        "icp_per_m_a", "r_ohm", "c1_f", "c2_f", "pfd_delay_s")

VREF_FILTER_HZ = 100e3     # architecture, Blocks and ports (bias): VREF filtered below 100 kHz
SETTLED = 0.005            # "settled": within 0.5 % (bias budget)
# substeps of a reference cycle for the filter and the FLL's lag: at 16 and 32 the typical
# PARAMS gave the same lock times; at 8, one 128-cycle window more at N = 28
SUBSTEPS = 16


def check_params(p):
    """Reject a garbled PARAMS: a missing or non-numeric key, a value out of order or sign."""
    if not isinstance(p, dict):
        raise ValueError("PARAMS must be a JSON object")
    missing = [k for k in KEYS if k not in p]
    if missing:
        raise ValueError(f"PARAMS lacks {', '.join(missing)}")
    for k in KEYS:
        if k == "bands":
            continue
        v = p[k]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"PARAMS {k} = {v!r} is not a number")
        if v <= 0:
            raise ValueError(f"PARAMS {k} = {v!r} must be positive")
    bands = p["bands"]
    if not isinstance(bands, list) or len(bands) != 8:
        raise ValueError("PARAMS bands must list 8 bands (3 band bits)")
    centres = []
    for b, d in enumerate(bands):
        try:
            lo, hi = float(d["f_vl_hz"]), float(d["f_vh_hz"])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"PARAMS band {b} needs numbers f_vl_hz and f_vh_hz") from None
        if not (lo > 0 and hi > lo):
            raise ValueError(f"PARAMS band {b}: f_vh_hz must exceed f_vl_hz > 0 "
                             "(higher VTUNE is a faster ring)")
        centres.append(lo + hi)
    if centres[-1] <= centres[0]:
        # neighbours may cross in a measured table; the list as a whole must run slow to fast
        raise ValueError("PARAMS bands run fast to slow (band 0 slowest)")
    if not (0 < p["vll_v"] < p["vl_v"] < p["vmid_v"] < p["vh_v"] < p["vhh_v"] < p["vdd_v"]):
        raise ValueError("PARAMS thresholds must run 0 < VLL < VL < VMID < VH < VHH < VDD")
    if p["pfd_delay_s"] >= 0.5 / p["fref_hz"]:
        raise ValueError("PARAMS pfd_delay_s must be under half a reference period")
    return p


def f_vmid(p, m, code, m_error=None):
    """Block frequency at VCTRL = VMID for modulus m and trim code (f ~ M, ~ 2^(-code/15))."""
    err = (m_error or {}).get(m, 0.0)
    return p["f_vmid_code0_m12_hz"] * (m / 12.0) * 2.0 ** (-code / p["trim_octave_codes"]) * (1 + err)


def nearest_code(p, m, m_error=None):
    """The trim code whose f(VMID) lies nearest 2*M*fref (the search's right answer)."""
    target = 2 * m * p["fref_hz"]
    return min(range(16), key=lambda c: abs(f_vmid(p, m, c, m_error) - target))


class Analog:
    """Oscillator block, pump and filter, one reference cycle a step."""

    def __init__(self, params, seed=1):
        self.p = check_params(dict(params))
        self.rng = random.Random(seed)
        self.tref = 1.0 / self.p["fref_hz"]
        self.d2_limit_hz = None
        self.m_error = {}
        self.ring_scale = 1.0
        self.theta_kick_s = 0.0
        self.reset()

    def reset(self):
        p = self.p
        self.t = 0.0
        self.vtune = 0.0
        self.band = 0
        self.f = self.ring(0, 0.0)
        self.vc = p["vmid_v"]
        self.v1 = 0.0                       # C1 starts discharged; the preset brings it to VMID
        self.vref_err = 1.0                 # VREF off until EN
        self.theta = self.rng.uniform(-0.5, 0.5) * self.tref
        self.dead = False
        self.was_preset = True

    # ---- ring and FLL
    def ring(self, band, v):
        p = self.p
        d = p["bands"][band]
        slope = (d["f_vh_hz"] - d["f_vl_hz"]) / (p["vh_v"] - p["vl_v"])
        return max(0.0, self.ring_scale * (d["f_vl_hz"] + slope * (v - p["vl_v"])))

    def ring_inverse(self, band, f):
        p = self.p
        d = p["bands"][band]
        slope = self.ring_scale * (d["f_vh_hz"] - d["f_vl_hz"]) / (p["vh_v"] - p["vl_v"])
        v = p["vl_v"] + (f - self.ring_scale * d["f_vl_hz"]) / slope
        return min(max(v, 0.0), p["vdd_v"])

    def f_fll(self, m, code, vc):
        p = self.p
        kosc = p["kosc_hz_per_v"] / max(1.0 - self.vref_err, 0.5)
        return f_vmid(p, m, code, self.m_error) * (1 + kosc * (vc - p["vmid_v"]) / (2 * m * p["fref_hz"]))

    # ---- one reference cycle
    def step(self, en, fast, frst, preset, band, code, m):
        """Advance one reference cycle with the logic's outputs; return the logic's inputs."""
        p = self.p
        tref = self.tref
        n = 2 * m
        self.band = band
        # VREF: settles within 0.5 % in vref_settle_s with FAST held, through its filter after
        if not en:
            self.vref_err = 1.0
        else:
            tau = p["vref_settle_s"] / math.log(1 / SETTLED) if fast else 1 / (2 * math.pi * VREF_FILTER_HZ)
            self.vref_err *= math.exp(-tref / tau)
        if self.theta_kick_s:
            self.theta += self.theta_kick_s
            self.theta_kick_s = 0.0
        if preset:
            self.was_preset = True
        elif self.was_preset:
            # release: the PFD sees the free-running phase within a reference period
            self.theta = (self.theta + tref / 2) % tref - tref / 2
            self.was_preset = False
        icp = m * p["icp_per_m_a"]
        c1, c2, r = p["c1_f"], p["c2_f"], p["r_ohm"]
        tau_rc = r * c1 * c2 / (c1 + c2)
        a_fll = 2 * math.pi * p["fll_bw_hz"]
        # substeps: the PFD's delay first, then the rest of the cycle in equal parts
        dts = [p["pfd_delay_s"]] + [(tref - p["pfd_delay_s"]) / SUBSTEPS] * SUBSTEPS
        cycles = 0.0
        for i, dt in enumerate(dts):
            if i == 1 and not preset:
                w = min(max(self.theta, -tref), tref)     # the PFD's pulse: UP for FB late
                self.vc += icp * w / c2
            if preset:
                self.vc = p["vmid_v"]
                self.v1 += (p["vmid_v"] - self.v1) * (1 - math.exp(-dt / (r * c1)))
            else:
                vavg = (c2 * self.vc + c1 * self.v1) / (c1 + c2)
                d = (self.vc - self.v1) * math.exp(-dt / tau_rc)
                self.vc = vavg + d * c1 / (c1 + c2)
                self.v1 = vavg - d * c2 / (c1 + c2)
                self.vc = min(max(self.vc, 0.0), p["vdd_v"])
            f0 = self.f
            if frst:
                goal = 0.0
            elif self.dead:
                goal = p["vdd_v"]       # no packets: the transconductor runs VTUNE to the fast end
            else:
                goal = self.ring_inverse(band, self.f_fll(m, code, self.vc))
            self.vtune += (goal - self.vtune) * (1 - math.exp(-a_fll * dt))
            self.f = self.ring(band, self.vtune)
            cycles += dt * (f0 + self.f) / 2
            # the divider stops above its limit, and stays stopped until FRST brings the ring down
            if self.d2_limit_hz is not None and max(f0, self.f) > self.d2_limit_hz:
                self.dead = True
            elif self.dead and frst and self.f > 0.0:
                self.dead = False
        self.t += tref
        f_avg = cycles / tref
        if f_avg > 0:
            self.theta += (n - cycles) / f_avg
        else:
            self.theta = 0.0
        if preset:
            self.theta = (self.theta + tref / 2) % tref - tref / 2
        ck8_half_s = 0.0 if (self.dead or f_avg <= 0) else 4.0 / f_avg
        ck8_half_fs = int(round(ck8_half_s * 1e15))
        # a half period past the 32-bit port (4.3 us, CK8 below 116 kHz) gives no edge within a lock
        # run, so it goes to the testbench as a stopped CK8
        if ck8_half_fs >= 1 << 32:
            ck8_half_fs = 0
        v = self.vtune
        d = p["pfd_delay_s"]
        return {
            "whi": int(v > p["vh_v"]),
            "wlo": int(v < p["vl_v"]),
            "wout": int(v > p["vhh_v"] or v < p["vll_v"]),
            "up": int(not preset and self.theta + d > tref / 2),
            "dn": int(not preset and -self.theta > tref / 2),
            "ck8_half_fs": ck8_half_fs,
        }
