"""The oscillator block with the behavioural ring (fitted at the corner) and the rest on
transistors: the trim and band search and the FLL's runs from reset."""
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ringdiv import ring_table, write_ring_table
from spicerun import (BenchError, CSCALE, F24, PFD_OPTIONS, RSCALE, S, STEP_SCALE, SUPPLY, TPINS, VDD,
                      cf_estimate, deck_head, fig, m_sources, pfd_nodesets, pllmeas, start_from_op,
                      trim_sources)

TRIM_STEP_OCT = 15   # 16 geometric codes over 2.0:1: 15 steps an octave (architecture, f2v)
TRIM_MID = 8         # the search's first guess at R*C = 1 (an input: tt gave code 8 from a start of 6)

# 4 ps: one of two search decks ended at 1.15 ns at tt and ran again at 2 ps (the retry)
TMAX_FLL = 4e-12


def fll_deck(name, table, schedule, dv, t_rel, t_stop, delays, save, state_at=None):
    """The oscillator block with the behavioural ring at M = 12, VCTRL = VMID + dv, the trim code
    following `schedule`, started from its operating point with FRST held (VTUNE at the slow end,
    SUM at VMID) and the converter's mean current at lock on VREF, released at t_rel."""
    i_op = 4 * cf_estimate(schedule[-1][1]) * 0.2 * S * F24 * 1e9 / 8
    circuit = SUPPLY + m_sources(12) + trim_sources(schedule) + (
        "Ven en 0 {vdd}\nVfast fast 0 0\nVib ibias 0 {0.3*vdd/0.7}\n"
        f"Vfrst frst 0 pwl(0 {{vdd}} {t_rel:.4e} {{vdd}} {t_rel + 20e-12:.4e} 0)\n"
        f"Vdv vctrl vmid {dv:.5f}\n"
        f"* the converter's mean current at lock, on VREF at the operating point, handed over to the\n"
        f"* converter as the FLL is released\n"
        f"Iop vref 0 pwl(0 {i_op:.4e} {t_rel:.4e} {i_op:.4e} {t_rel + 2e-9:.4e} 0)\n"
        f"Xosc vctrl m3 m2 m1 m0 {TPINS} frst en fast osc fb ck8 whi wlo wout ibias vref vmid"
        f" vtune vdd 0 osc_block_beh nhalf=12 tdiv2={delays['d2']:.4e} tcnt={delays['cnt']:.4e}"
        " phi0=-17 osc=0\n")
    head = deck_head(f"oscillator block, behavioural ring: {name}", table)
    return start_from_op(name, head, circuit, "", "", {}, t_stop, TMAX_FLL * STEP_SCALE, save,
                         state_at=state_at)


FLL_SAVE = ["v(xosc.xbeh.phi)", "v(vtune)", "v(vref)", "v(vmid)", "v(whi)", "v(wlo)"]
# The first window holds the FLL's start from reset: at 20 ns it read 5 % low at tt (the first two
# codes of a run read alike, so the search saw f rise with the code); 40 ns.
SEARCH_FIRST, SEARCH_NEXT, SEARCH_READ = 40e-9, 12e-9, 5e-9
T_REL = 1e-9


def search_run(name, table, codes, delays):
    """Codes stepped in one transient, the first from reset: {code: (f Hz, VTUNE, WHI, WLO)} read
    over the last SEARCH_READ of each window."""
    ends, schedule, t = [], [], 0.0
    for i, c in enumerate(codes):
        schedule.append((t, c))
        t = (T_REL + SEARCH_FIRST) if i == 0 else t + SEARCH_NEXT
        ends.append(t)
    time, s = fll_deck(name, table, schedule, 0.0, T_REL, ends[-1], delays, FLL_SAVE)
    out = {}
    for c, te in zip(codes, ends):
        try:
            f = pllmeas.phase_frequency(time, s["v(xosc.xbeh.phi)"], te - SEARCH_READ, te)
            vt, _ = pllmeas.window_mean_drift(time, s["v(vtune)"], te - SEARCH_READ, te)
        except ValueError as exc:
            raise BenchError(f"{name}, code {c}: {exc}") from None
        whi = float(np.interp(te, time, s["v(whi)"])) > VDD / 2
        wlo = float(np.interp(te, time, s["v(wlo)"])) > VDD / 2
        out[c] = (f, vt, whi, wlo)
        fig(f"search_{name}_f_c{c}_ghz", f / 1e9, ".5f")
        fig(f"search_{name}_vtune_c{c}_v", vt, ".4f")
    return out


def trim_and_band(centre, delays):
    """The preset codes, searched by simulation: the band nearest 6 GHz at the window centre (ring
    deck), its table; the trim code nearest 6 GHz at VCTRL = VMID among five codes stepped in one
    FLL transient (a second transient if the nearest is at an end); the band stepped while VTUNE
    settles outside VL..VH there (WHI or WLO of the window comparator), at most twice. Returns
    (band, (v, f), table path, trim code, {code: (f, vtune, whi, wlo)})."""
    rc = RSCALE * CSCALE
    start = int(min(13, max(2, TRIM_MID - round(TRIM_STEP_OCT * math.log2(rc)))))
    fig("trim_code_start_input", start, "d")
    band = min(centre, key=lambda b: abs(centre[b] - F24))
    tried = set()
    for attempt in range(3):
        tried.add(band)
        v, f = ring_table(band)
        table = write_ring_table(v, f, band)
        res = search_run(f"search_b{band}", table, [start - 2, start - 1, start, start + 1, start + 2], delays)
        try:
            code = pllmeas.nearest_code({c: r[0] for c, r in res.items()}, F24 * 1e9)
            lo, hi = min(res), max(res)
            more = []
            if res[lo][0] < F24 * 1e9 and lo > 0:        # even the lowest code is too slow
                more = list(range(lo - 1, max(-1, lo - 5), -1))
            elif res[hi][0] > F24 * 1e9 and hi < 15:     # even the highest code is too fast
                more = list(range(hi + 1, min(16, hi + 5)))
            if more:
                # four more codes beyond the end, in a second transient
                res.update(search_run(f"search2_b{band}", table, more, delays))
                code = pllmeas.nearest_code({c: r[0] for c, r in res.items()}, F24 * 1e9)
        except ValueError as exc:
            raise BenchError(f"trim search: {exc}") from None
        f_c, vt_c, whi, wlo = res[code]
        if not (whi or wlo):
            return band, (v, f), table, code, res
        nxt = band + 1 if whi else band - 1
        if not 0 <= nxt <= 7 or nxt in tried:
            break
        band = nxt
    raise BenchError(f"band search: VTUNE settles at {vt_c:.4f} V (WHI {whi}, WLO {wlo}) in band {band} "
                     f"at trim code {code}, and no untried band remains")


# the Kosc pair
FLL_T_STOP, FLL_READ = 30e-9, 10e-9
DV_KOSC = 0.025


def kosc_runs(table, code, delays, states=None):
    """Two FLL runs side by side, released from reset, that differ only in VCTRL (VMID -+ 25 mV),
    read over the last 10 ns (VREF settled: its drift over the window printed). With `states` (a
    dict), each run's node voltages 2 ps before its end go into it under "lo" and "hi"."""
    out = {}
    pair = (("lo", -DV_KOSC), ("hi", DV_KOSC))
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(fll_deck, f"fll_{tag}", table, [(0, code)], dv, T_REL, FLL_T_STOP, delays,
                            FLL_SAVE, state_at=None if states is None else FLL_T_STOP - 2e-12)
                for tag, dv in pair]
        runs = [r.result() for r in runs]
    for (tag, dv), got in zip(pair, runs):
        time, s = got[:2]
        if states is not None:
            states[tag] = got[2]
        t0, t1 = FLL_T_STOP - FLL_READ, FLL_T_STOP
        try:
            f = pllmeas.phase_frequency(time, s["v(xosc.xbeh.phi)"], t0, t1)
            vt, vt_drift = pllmeas.window_mean_drift(time, s["v(vtune)"], t0, t1)
            vref, vref_drift = pllmeas.window_mean_drift(time, s["v(vref)"], t0, t1)
            vmid, _ = pllmeas.window_mean_drift(time, s["v(vmid)"], t0, t1)
        except ValueError as exc:
            raise BenchError(f"fll_{tag}: {exc}") from None
        sel = (time >= t0) & (time <= t1)
        ripple = float(np.max(s["v(vtune)"][sel]) - np.min(s["v(vtune)"][sel]))
        fig(f"fll_{tag}_f_ghz", f / 1e9, ".5f")
        fig(f"fll_{tag}_vtune_v", vt, ".4f")
        fig(f"fll_{tag}_vtune_drift_mv", vt_drift * 1e3, ".3f")
        fig(f"fll_{tag}_vtune_ripple_mv", ripple * 1e3, ".2f")
        fig(f"fll_{tag}_vref_mv", vref * 1e3, ".2f")
        fig(f"fll_{tag}_vref_drift_mv", vref_drift * 1e3, ".3f")
        fig(f"fll_{tag}_vmid_mv", vmid * 1e3, ".2f")
        out[tag] = (f, vt, vmid)
    return out


def lock_values(pair):
    """VCTRL where the Kosc pair's line gives N*fref (N = 24), and VTUNE there."""
    (f_lo, vt_lo, vm_lo), (f_hi, vt_hi, vm_hi) = pair["lo"], pair["hi"]
    try:
        vc, w = pllmeas.lock_point(vm_lo - DV_KOSC, f_lo, vm_hi + DV_KOSC, f_hi, F24 * 1e9)
    except ValueError as exc:
        raise BenchError(f"lock point: {exc}") from None
    return vc, vt_lo + w * (vt_hi - vt_lo)


# pll_core_beh at N = 24 with FRST low: the settling deck, the preset runs and the slow nodes' start

# the bias (every node and output) and the transconductor's gate line (GL behind its series
# resistor, 162 ns with FAST low): the nodes with time constants of 0.16 to 1.6 us, started from the
# operating point with FRST low
SLOW_NODES = {"vref", "xcore.vmid", "xcore.ibias", "xcore.xosc.ibgm", "xcore.xosc.xgm.gl", "xcore.xosc.vh",
              "xcore.xosc.vl", "xcore.xosc.vhh", "xcore.xosc.vll"}
# the behavioural ring's outputs (its sources set them)
BEH_DRIVEN = {"osc", "fb", "xcore.ck8", "xcore.xosc.q2", "xcore.xosc.ck4", "xcore.xosc.ck4b",
              "xcore.xosc.ck8b"}


def is_slow(node):
    return node in SLOW_NODES or node.startswith("xcore.xosc.xbias.")


def block_fast(state):
    """The oscillator block's nodes of a pll_core_beh run (node voltages under their names there)
    but the slow ones and those the behavioural ring drives; the ring's phase and edge frequency
    stay, with VTUNE and the window comparator's outputs."""
    out = {}
    for n, v in state.items():
        if is_slow(n) or n in BEH_DRIVEN:
            continue
        if ".xbeh." in n and not n.endswith((".phi", ".fqs")):
            continue
        if n.startswith("xcore.xosc.") or n in ("vtune", "whi", "wlo", "wout"):
            out[n] = v
    return out


def core_names(fll_state):
    """An FLL run's node voltages (fll_deck's names) under their names inside pll_core_beh."""
    out = {}
    for n, v in fll_state.items():
        if n.startswith("xosc."):
            out["xcore." + n] = v
        elif n == "vmid":
            out["xcore.vmid"] = v
        elif n in ("vtune", "vref", "whi", "wlo", "wout"):
            out[n] = v
    return out


def start_phase(phi_end, delay_cycles):
    """The behavioural ring's start phase: an earlier run's end phase less a multiple of 8 OSC
    cycles (CK4 and CK8 keep their phase), chosen so that FB is high (the counter's phase 0..12
    of 24) and nearest the middle of its high half. Returns (phase, FB's phase at the start)."""
    cands = [phi_end - 8 * k for k in range(3)]
    phi = min(cands, key=lambda p: abs((p - delay_cycles) % 24 - 6))
    return phi, (phi - delay_cycles) % 24


def core_beh_circuit(code, delays, phi0, ref, vctrl=None, fast_fall=None):
    """pll_core_beh at M = 12 with FRST low, REF from `ref` (a source's text), VCTRL held through
    the run where given, FAST high until `fast_fall` where given (low throughout otherwise)."""
    fast = ("Vfast fast 0 0\n" if fast_fall is None else
            f"Vfast fast 0 pwl(0 {{vdd}} {fast_fall:.4e} {{vdd}} {fast_fall + 20e-12:.4e} 0)\n")
    return SUPPLY + m_sources(12) + trim_sources([(0, code)]) + (
        "Ven en 0 {vdd}\n" + fast + "Vfrst frst 0 0\nVpre preset 0 0\n" + ref +
        ("" if vctrl is None else f"Vset_vctrl vctrl 0 {vctrl:.6f}\n") +
        f"Xcore ref m3 m2 m1 m0 {TPINS} frst en fast preset osc fb vctrl vtune whi wlo wout vref vdd 0"
        f" pll_core_beh nhalf=12 tdiv2={delays['d2']:.4e} tcnt={delays['cnt']:.4e} phi0={phi0:.6f} osc=0\n"
        + PFD_OPTIONS)


def held_run(name, title, table, code, delays, vctrl, vtune, before, length, tmax, save, state_at=None,
             fast_fall=None):
    """pll_core_beh with VCTRL held at `vctrl` and REF a copy of FB (the detector in its reset state,
    the pump idle), FRST low, for `length`: the slow nodes from the deck's operating point, the rest
    of the block from `before` (an earlier run's end, which also seeds the operating point), the
    ring's phase moved by whole converter cycles so that FB starts high (start_phase at 6 GHz);
    FAST as core_beh_circuit's `fast_fall` sets it."""
    phi = "xcore.xosc.xbeh.phi"
    phi0, _ = start_phase(before[phi], (delays["d2"] + delays["cnt"]) * F24 * 1e9)
    start = dict(block_fast(before), **{phi: phi0})
    circuit = core_beh_circuit(code, delays, phi0, "Bref ref 0 V = v(fb)\n", vctrl, fast_fall)
    return start_from_op(name, deck_head(title, table), circuit, core_beh_op(vctrl, vtune, before, held_vctrl=True),
                         "", start, length, tmax, save, state_at=state_at)


def core_beh_op(vctrl, vtune, seed, held_vctrl=False):
    """The operating point's holds: VCTRL (unless the run holds it), VTUNE, SUM at VMID, and the
    transconductor's output GMO on VREF. The converter's clocks stand still there, so without that
    tie its M*Io (about 0.5 mA) would flow nowhere and VREF, and through Vpk the bias's current loop
    and the gate line, would sit unloaded; on VREF it is the converter's mean load in lock. The
    integrator's OTA sits at a rail there (its offset), which only its own nodes see, and those
    start from a running block. A servo of SUM on the VTUNE hold's current (100 kOhm) found a
    false solution at ff_cold (SUM at -4.5 V, VMID at -0.21 V), and at tt, unseeded, one with
    VMID at -43 mV. So the slow nodes also start Newton from `seed` (a running block's node
    voltages, names as inside pll_core)."""
    nodesets = "".join(f".nodeset v({n})={v:.6g}\n" for n, v in sorted(seed.items()) if is_slow(n))
    if "v(xcore.vmid)" not in nodesets:
        raise BenchError("operating point with FRST low: no running state of VMID to seed it from")
    return (("" if held_vctrl else f"Vhold_vctrl vctrl 0 {vctrl:.6f}\n") +
            f"Vhold_vtune vtune 0 {vtune:.6f}\n"
            "Bsum xcore.xosc.sum 0 V = v(xcore.vmid)\n"
            "Vop_gmo xcore.xosc.gmo vref 0\n" + pfd_nodesets("xcore.") + nodesets)
