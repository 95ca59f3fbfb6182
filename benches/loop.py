#!/usr/bin/env python3
import functools
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import blocks as bk
import fllruns as fl
import ringdiv as rd
import spicerun as sr
from spicerun import (BenchError, F24, F30, FREF, PFD_OPTIONS, S, STEP_SCALE, SUPPLY, TPINS, TREF, VDD, VH,
                      VL, VMID, VWC, band_sources, deck_head, fig, m_sources, pfd_nodesets, pllmeas, start_from_op,
                      trim_sources)

# The 40-cycle deck and its twin at 1.5 ps. At 3 ps the twin stopped in "Timestep too small" at the
# PFD's M node 15.9 ns in (tt), as a pre-run did 4.0 ns in at ff_cold, and the retry at half the
# step would then run the whole deck again. At ss_cold it ran through but read the free drift 1.2 ps
# off (62.05 against 60.83 ps from the same state), err_ratio_40 0.081 against 0.020, for 16 % less
# CPU. With chgtol the truncation error holds the step near 1 ps anyway (the twin at 1.5 ps: mean
# 1.27 ps, 60 % of its steps at the limit). Half step (ff_cold pre-run, 21 ns): FB's edges within
# 0.4 ps, its last period 3993.62 against 3993.59 ps, VTUNE within 0.11 mV, OSC within 8 ppm (20158
# against 31222 points). The period spread at 200 steps a cycle over one reference cycle, forced by
# a PWL source's breakpoints.
TMAX_CORE = 1.5e-12
TFINE_CORE = 0.83e-12
# The holds at 3 ps, where spicerun's retry at half the step covers a stop. Against 1.5 ps (the
# pre-runs before them, tt and ss_cold): FB's period within 0.15 ps, VTUNE within 0.7 mV, 20 % fewer
# points and 17 % less CPU (tt). The power deck stays at 1.5 ps: at 3 ps it took 22 % fewer points
# but 13 % more CPU (tt, 282 against 251 s), for the same power within 0.02 %.
TMAX_SLOW = 3e-12


@functools.lru_cache(maxsize=None)
def held_core():
    """pll_core with its detector's inputs tied high, so that it rests in its reset state (UP and DN
    low) and never switches: the holds, which hold VCTRL, then run at ngspice's default chgtol,
    where the detector's latch node stops a live detector's deck."""
    text = open(os.path.join(sr.ROOT, "spice", "pll_core.spice")).read()
    m = re.search(r"^\.subckt pll_core\s.*?^\.ends pll_core\s*$", text, re.M | re.S)
    line = "Xpfd REF FB PRESET UP UPB DN DNB VDD VSS pfd"
    if not m or line not in m.group(0):
        raise BenchError("pll_core.spice: no pll_core with its detector's line to tie")
    body = m.group(0).replace(line, "Xpfd VDD VDD PRESET UP UPB DN DNB VDD VSS pfd")
    return ("* pll_core_held: pll_core with the detector's inputs tied high\n" +
            body.replace(".subckt pll_core", ".subckt pll_core_held", 1).replace(".ends pll_core", ".ends pll_core_held") +
            "\n")


def core_deck(name, m, code, band, vctrl, vtune, ref, t_stop, save, fine=None, state=None, state_at=None,
              tmax=TMAX_CORE, slow=None, hold=None, held_detector=False, retry_points=sr.RETRY_POINTS,
              fast_fall=None, preset=False, frst_high=False, detector_chgtol=True):
    """pll_core on transistors at M, started from its operating point with VCTRL and VTUNE held at
    the settled FLL state (FRST held there, so SUM sits at VMID and the dividers in reset, FB high),
    REF held high (the PFD idle with both inputs high) and OSC held low (the ring's kick), then
    released with FAST low; `ref` is the REF source's text. The operating point carries no
    converter current on VREF: with it, it does not converge (the hold lets VREF settle under the
    converter before REF takes over). `fine`: (t0, t1) over which a PWL source's breakpoints force
    steps of TFINE_CORE (the period spread). `state`, `state_at`: as start_from_op's (a run that
    goes on from an earlier run's node voltages, and the node voltages at an instant of this one).
    `slow`: node voltages that replace the operating point's at the transient's start (the slow
    nodes as in lock). `hold`: VCTRL held at `vctrl` through the transient (True), or until that
    instant (s), then released over 20 ps. `held_detector`: pll_core_held in place of pll_core, at
    ngspice's default chgtol. `fast_fall`: FAST high from the operating point until this instant
    of the deck, as the logic holds it for 20 reference cycles after FRST's release (None: low).
    `preset`: PRESET high throughout; `vctrl` None leaves VCTRL to the preset switch, and `hold`
    "vmid" holds it at VMID. `frst_high`: FRST held through the transient too. `detector_chgtol`:
    a live detector's chgtol (False: ngspice's default, for a detector that PRESET holds)."""
    circuit = SUPPLY + m_sources(m) + trim_sources([(0, code)]) + band_sources(band) + (
        f"Ven en 0 {{vdd}}\nVpre preset 0 {'{vdd}' if preset else 0}\n"
        f"Xcore ref m3 m2 m1 m0 {TPINS} b2 b1 b0 frst en fast preset out osc fb ck8 up dn vctrl vtune whi wlo"
        f" wout vref vdd 0 {'pll_core_held' if held_detector else 'pll_core'}\nCo out 0 20f\n"
        "* the logic's inputs: two flip-flop pins and their wire each\n"
        "Cl_ck8 ck8 0 1f\nCl_up up 0 1f\nCl_dn dn 0 1f\n" +
        (held_core() if held_detector else PFD_OPTIONS if detector_chgtol else ""))
    op_only = ("Vfrst frst 0 {vdd}\n" + ("" if vctrl is None else f"Vhold_vctrl vctrl 0 {vctrl:.6f}\n") +
               f"Vhold_vtune vtune 0 {vtune:.6f}\nVhold_ref ref 0 {{vdd}}\n"
               "Vhold_osc osc 0 0\n" + pfd_nodesets("xcore."))
    tran_only = f"Vfrst frst 0 {'{vdd}' if frst_high else 0}\n" + ref
    if hold == "vmid":
        tran_only += "Bset_vctrl vctrl 0 V = v(xcore.vmid)\n"
    elif hold is True:
        tran_only += f"Vset_vctrl vctrl 0 {vctrl:.6f}\n"
    elif hold is not None:
        tran_only += (f"Bset_vctrl vctrl 0 I = (v(vctrl) - {vctrl:.6f})*0.5*(1 - tanh((time - {hold:.6e})/20e-12))\n")
    if fast_fall is None or fast_fall <= 0:
        op_only += "Vfast fast 0 0\n"
        tran_only += "Vfast fast 0 0\n"
    else:
        op_only += "Vfast fast 0 {vdd}\n"
        tran_only += f"Vfast fast 0 pwl(0 {{vdd}} {fast_fall:.4e} {{vdd}} {fast_fall + 20e-12:.4e} 0)\n"
    if fine:
        t0, t1 = fine
        n = int(round((t1 - t0) / (TFINE_CORE * STEP_SCALE)))
        pts = " ".join(f"{t0 + k * (t1 - t0) / n:.6e} 0" for k in range(n + 1))
        tran_only += (f"* breakpoints every {TFINE_CORE * STEP_SCALE * 1e12:.3f} ps over the period-spread window\n"
                      f"Vfine fine 0 pwl(0 0 {pts})\nRfine fine 0 1meg\n")
    return start_from_op(name, deck_head(f"pll_core on transistors: {name}"), circuit, op_only,
                         tran_only, dict(slow or {}), t_stop, tmax * STEP_SCALE, save, state, state_at,
                         retry_points=retry_points)


K_STEP = 3           # REF edges before the 20 ps step
N_AFTER = 40
N_CMP = 10           # cycles after the step that row model_phase_step compares
STEP = 20e-12


# The start: FRST released at the operating point with VCTRL held by a source, the slow nodes from
# a held run of the behavioural block (slow_start), FAST high for FAST_AFTER, and the detector's
# inputs tied high (pll_core_held), so the holds run at ngspice's default chgtol. With REF held
# high and the detector live, a hold stopped at the detector's latch node 2.19 ns in, at FB's first
# edge (tt, 3 ps). HOLD_FIRST reads FB's period after the start-up (about 12 ns); where a retune
# follows, the holds go on from the first one's end at the new code and VCTRL with FAST still high
# (the slow nodes do not follow VCTRL). The holds go on in runs of about HOLD_SEGMENT through
# FAST's fall to HOLD_STEADY_END, then in stretches of HOLD_STRETCH while FB's last HOLD_PERIODS
# periods spread by more than HOLD_SETTLED; the 40-cycle deck's reference is their mean. With FAST low from the
# start, the gate line took a -167 uV kick in the first 24 ns after FRST's release as IBGM swung,
# and crept back with its 0.16 us (tt, commit 6816aaf); FAST high lets it follow IBGM through the
# start and leaves it there.
FAST_AFTER = 40e-9
HOLD_PERIODS = 8
HOLD_FIRST = 24e-9
HOLD_SEGMENT = 30e-9
HOLD_STEADY_END = FAST_AFTER + 32e-9
HOLD_STRETCH = 16e-9
HOLD_STRETCHES = 2
HOLD_SETTLED = 5e-4
# at the default chgtol a hold at 3 ps stopped at the pump's node xcp.xa1 (tt and ff_cold, 0.07 and
# 2.7 ns in; ss_hot ran through) and ran through at 1.5 ps
HOLD_RETRY_POINTS = 70000
# The twin runs at every corner, beside the stepped run and over the model comparison's N_CMP
# cycles only: row correction_n24 reads the stepped run itself, whose remaining error holds the
# block's own drift as a user's loop would. The free run settles to the loop's static phase offset
# (-10.3 ps over 40 cycles at ss_hot, time constant about 10 cycles), which the drift predicted
# from FB's trend in the hold does not see (+2.1 ps there). LOOP_TWIN=1 runs it over all 40 cycles.
# FB's period further than this from 4 ns: the trim code and VCTRL are corrected and the block held
# again (twice at most). The 40-cycle deck's reference is FB's settled period (printed
# as ref_period_input_ps), so this bounds how far the run's reference lies from 250 MHz: at 5 % it
# once lay at 3884.6 ps at tt (257 MHz), not the row's.
HOLD_RETUNE = 2e-3


# The slow nodes: a held run of pll_core_beh (ring and dividers behavioural) with FAST high for
# SLOW_FAST and on for SLOW_AFTER, read at its end, the gate line set to IBGM, which it follows at
# DC. From the operating point alone the bias sat 0.4-0.6 mV off its running values and the held
# transistor block took about 150 ns with FAST high to settle them (VREF 613 uV, ss_hot); the held
# behavioural run read VREF, VMID and VMF within 0.6 uV of the transistor block's after it and IBGM
# within 16 uV (ss_cold, VCTRL 11 mV apart; runs by hand on commit 8e28d43).
SLOW_FAST = 150e-9
SLOW_AFTER = 10e-9
TMAX_BEH = 5e-12


def slow_start(table, code, delays, vctrl, vtune, seed):
    """The slow nodes (the bias, VREF, VMID, IBGM and the transconductor's gate line) of the block
    held at `vctrl` in pll_core_beh (fllruns.held_run) with FAST high for SLOW_FAST, from `seed` (a
    running block's node voltages)."""
    t_end = SLOW_FAST + SLOW_AFTER
    _, _, end = fl.held_run("core_slow", "pll_core_beh, VCTRL held, FAST high: the slow nodes", table, code,
                            delays, vctrl, vtune, seed, t_end, TMAX_BEH * STEP_SCALE, ["v(vtune)"],
                            state_at=t_end - 2e-12, fast_fall=SLOW_FAST)
    slow = {n: v for n, v in end.items() if fl.is_slow(n)}
    for n in ("vref", "xcore.vmid", "xcore.xosc.ibgm", "xcore.xosc.xbias.vmf"):
        if n not in slow or not math.isfinite(slow[n]):
            raise BenchError(f"core_slow: {n} missing from its end state")
    slow["xcore.xosc.xgm.gl"] = slow["xcore.xosc.ibgm"]
    fig("slow_vref_v", slow["vref"], ".5f")
    fig("slow_vmid_v", slow["xcore.vmid"], ".5f")
    fig("slow_ibgm_v", slow["xcore.xosc.ibgm"], ".5f")
    fig("slow_vmf_v", slow["xcore.xosc.xbias.vmf"], ".5f")
    return slow


SLOW = {}   # the slow nodes' start of the transistor decks at M = 12 (slow_start)

def hold_run(name, code, vctrl, vtune, band, length, state=None, elapsed=0.0):
    """pll_core_held with VCTRL held for `length`, from its operating point (FRST released at 0) or
    from `state` (an earlier hold's end, `elapsed` after FRST's release). Returns FB's and OSC's
    rising edges, FB's high time, the settled VTUNE over the last FB period, and the end state with
    its time."""
    t_state = length - 2e-12
    t, s, end = core_deck(name, 12, code, band, vctrl, vtune, "Vhold_ref ref 0 {vdd}\n", length,
                          ["v(fb)", "v(osc)", "v(vtune)"], state=state, state_at=t_state,
                          slow=None if state else SLOW, tmax=TMAX_SLOW, hold=True, held_detector=True,
                          retry_points=HOLD_RETRY_POINTS, fast_fall=FAST_AFTER - elapsed)
    try:
        rise = pllmeas.rising_edges(t, s["v(fb)"], VDD / 2)
        rise = rise[rise < t_state]
        if len(rise) < 3:
            raise ValueError(f"{len(rise)} FB edges, 3 or more needed")
        fall = pllmeas.rising_edges(t, -s["v(fb)"], -VDD / 2)
        fall = fall[(fall > rise[-2]) & (fall < rise[-1])]
        if len(fall) != 1:
            raise ValueError(f"{len(fall)} FB falls in its last period")
        osc = pllmeas.rising_edges(t, s["v(osc)"], VDD / 2)
    except ValueError as exc:
        raise BenchError(f"{name}: {exc}") from None
    vt = float(np.mean(s["v(vtune)"][t > rise[-2]]))
    return rise, osc[osc < t_state], fall[0] - rise[-2], vt, end, t_state


def hold_start(name, code, band, vctrl, vtune, state=None, offset=0.0):
    """Holds (hold_run) from the operating point: HOLD_FIRST, segments through FAST's fall to
    HOLD_STEADY past it, and stretches until FB's last HOLD_PERIODS periods agree within
    HOLD_SETTLED, then a short run on to the middle of
    FB's next high half (the hand-over). With `state`, the holds go on from an earlier first hold's
    end (`offset` after FRST's release) at this code and VCTRL, in segments to HOLD_STEADY_END.
    Returns (FB's last rising edge, the mean period, the
    switch-over instant where REF may take over, both in the hand-over's time and moved on by whole
    periods to after its end; VTUNE; that end's state and time; FB's last periods fitted over OSC's
    edges, with the cycles from the last to REF's first edge). A first hold whose FB runs further
    than HOLD_RETUNE from 4 ns returns at once with the trend None, for the caller's retune."""
    edges, osc = np.empty(0), np.empty(0)
    # every run ends a whole number of reference periods from the operating point, where FB is
    # halfway between edges (a run ending at FB's edge hands the edge on to the next)
    first = [] if state else [HOLD_FIRST]
    t_first = offset if state else HOLD_FIRST
    n_seg = math.ceil((HOLD_STEADY_END - t_first) / HOLD_SEGMENT)
    seg = TREF * math.floor((HOLD_STEADY_END - t_first) / n_seg / TREF)
    lengths = first + [seg] * (n_seg - 1) + [HOLD_STEADY_END - t_first - seg * (n_seg - 1)]
    stretches, i = 0, 0
    while True:
        length = lengths[i] if i < len(lengths) else HOLD_STRETCH
        tag = name if i == 0 else f"{name}_s{i}"
        rise, osc_rise, high, vt, state, t_state = hold_run(tag, code, vctrl, vtune, band, length, state, offset)
        edges = np.concatenate((edges, rise + offset))
        osc = np.concatenate((osc, osc_rise + offset))
        offset += t_state
        i += 1
        if i == 1:
            p_now = float(np.mean(np.diff(edges[-3:])))
            if abs(p_now / TREF - 1) > HOLD_RETUNE:
                fig(f"{name}_fb_period_ps", p_now * 1e12, ".3f")
                return rise[-1], p_now, None, vt, state, t_state, None, offset
        if i < len(lengths):
            continue
        periods = np.diff(edges[-HOLD_PERIODS - 1:])
        spread = (np.max(periods) - np.min(periods)) / np.mean(periods)
        fig(f"{tag}_fb_period_spread_ppm", spread * 1e6, ".1f")
        if spread <= HOLD_SETTLED:
            break
        stretches += 1
        if stretches > HOLD_STRETCHES:
            raise BenchError(f"{name}: FB's last {HOLD_PERIODS} periods do not agree within "
                             f"{HOLD_SETTLED * 1e6:.0f} ppm {offset * 1e9:.1f} ns after FRST's release")
    period = float(np.mean(periods))
    fig(f"{name}_fb_period_ps", period * 1e12, ".3f")
    fig(f"{name}_vtune_v", vt, ".4f")
    try:
        fitted = pllmeas.fitted_periods(osc[osc <= edges[-1] + 1e-12], 24, HOLD_PERIODS)
    except ValueError as exc:
        raise BenchError(f"{name}: OSC's edges: {exc}") from None
    fig(f"{name}_fb_period_fit_drift_ppm", (fitted[-1] / fitted[0] - 1) * 1e6, ".2f")

    # the hand-over, where the 40-cycle deck's detector inputs (REF a copy of FB) meet the held
    # detector's (both high)
    n = math.ceil((offset + 0.3e-9 - edges[-1]) / period)
    t_next = edges[-1] + n * period - offset
    length = t_next + high / 2 + 2e-12
    t_state = length - 2e-12
    t, s, state = core_deck(f"{name}_handover", 12, code, band, vctrl, vtune, "Vhold_ref ref 0 {vdd}\n",
                            length, ["v(fb)"], state=state, state_at=t_state, tmax=TMAX_SLOW, hold=True,
                            held_detector=True, retry_points=HOLD_RETRY_POINTS, fast_fall=FAST_AFTER - offset)
    try:
        rise = pllmeas.rising_edges(t, s["v(fb)"], VDD / 2)
        if len(rise) != 1 or abs(rise[0] - t_next) > 20e-12:
            raise ValueError(f"FB's edges at {np.round(rise * 1e9, 4)} ns, one at {t_next * 1e9:.4f} expected")
    except ValueError as exc:
        raise BenchError(f"{name}_handover: {exc}") from None
    t_last = rise[0]
    # REF takes over where FB is low
    t_sw = t_last + max(high, 1e-9) + 0.1e-9
    # the 40-cycle deck goes on from the hand-over's end: FB's edge and the switch-over move on by
    # whole periods until the switch-over lies after the end
    k = max(0, math.ceil((t_state + 0.05e-9 - t_sw) / period))
    return (t_last + k * period, period, t_sw + k * period, vt, state, t_state, (fitted, n + k + 1),
            offset + t_state)


def predicted_drift(trend):
    """The free drift after the step, predicted: FB's last periods' linear trend carried on as the
    oscillator block's own drift against their mean (the reference), and the loop's answer to it
    from the model with this bench's block figures. Returns the drift over the 40 cycles, closed
    and open loop, and the largest over the model comparison's N_CMP cycles against the pre-step
    mean, closed and open loop (what the twin takes out of row model_phase_step)."""
    periods, m = trend
    n = K_STEP + N_AFTER + 1
    try:
        own = pllmeas.trend_lateness(periods, m + np.arange(n))
        loop = bk.pm.Loop(_CMP["icp"], _CMP["r"], _CMP["c1"], _CMP["c2"], _CMP["kosc"], 24, _CMP["fll_bw"],
                          _CMP["tpd"])
        err = bk.pm.loop_errors(loop, np.zeros(n), own)
    except ValueError as exc:
        raise BenchError(f"drift prediction: {exc}") from None

    def cmp_drift(e):
        w = e[K_STEP:K_STEP + N_CMP] - np.mean(e[:K_STEP])
        return float(w[np.argmax(np.abs(w))])

    return (err[K_STEP + N_AFTER] - err[K_STEP], own[K_STEP + N_AFTER] - own[K_STEP], cmp_drift(err),
            cmp_drift(own))


def loop_decks(code, band, vctrl, vtune, kosc, power=None):
    """The held start (hold_start) at the searched code and the FLL runs' lock VCTRL. The FLL runs
    clock the converter from the behavioural dividers; on transistors f(VCTRL) differs, so if FB's
    period is off 4 ns, the trim code is moved to the nearest (15 codes an octave) and VCTRL by the
    rest through Kosc, as the logic's trim on the transistor loop would, and the holds go on from
    the first one's end (a third retune holds the block afresh from its operating point). Then the
    40-cycle run: REF takes over on FB's edges at FB's period and steps 20 ps after K_STEP edges,
    and beside it a twin without the step over the model comparison's cycles,
    whose error the comparison leaves out, and `power` (code, VCTRL, f), where given."""
    vt_start = vtune
    t_last, period, t_sw, vt, state, t0, trend, elapsed = hold_start("core_hold", code, band, vctrl, vt_start)
    f1, v1, c1 = 24 / period, vctrl, code
    # also where the FLL runs' lock point leaves VCTRL outside its window, VMID +-0.1 V
    # (architecture, R4): at ff_hot it was 0.506 V, 139 mV above VMID, with FB 3.6 % fast
    if abs(period / TREF - 1) > HOLD_RETUNE or abs(vctrl - VMID) > 0.1 * S:
        # the code whose f(VMID) lies nearest 6 GHz (f at VMID through Kosc), as the logic's trim
        # would choose it; then VCTRL for the rest
        f_vmid = f1 + (VMID - v1) * kosc
        if not f_vmid > 0:
            raise BenchError(f"pll_core: f at VMID through Kosc is {f_vmid / 1e9:.3f} GHz")
        code = int(min(15, max(0, c1 + round(fl.TRIM_STEP_OCT * math.log2(f_vmid / (F24 * 1e9))))))
        f1c = f1 * 2 ** (-(code - c1) / fl.TRIM_STEP_OCT)      # f1 moved to the new code
        vctrl = min(0.5 * S, max(0.2 * S, v1 + (F24 * 1e9 - f1c) / kosc))
        vt_start = vt
        # the block goes on from the first hold's end at the new code and VCTRL, FAST still high,
        # the filter's C1 set to the new VCTRL as the operating point leaves it (from the first
        # hold's VCTRL it relaxed through R1*C1, 618 ns, and moved f 0.6 % once VCTRL was free)
        if "xcore.xlf.vz" not in state:
            raise BenchError("core_hold: the filter's node xcore.xlf.vz missing from the first hold's end state")
        state = dict(state, **{"xcore.xlf.vz": vctrl})
        t_last, period, t_sw, vt, state, t0, trend, elapsed = hold_start("core_hold2", code, band, vctrl, vt_start,
                                                                          state, elapsed)
        f2 = 24 / period
        if abs(period / TREF - 1) > HOLD_RETUNE or abs(vctrl - VMID) > 0.1 * S:
            # once more, through the gain that the two holds show on transistors
            kt = (f2 - f1c) / (vctrl - v1) if abs(vctrl - v1) > 1e-3 else kosc
            fig("kosc_core_ghz_per_v", kt / 1e9, ".4f")
            if not kt > 0:
                raise BenchError(f"pll_core: f falls with VCTRL between the holds ({kt / 1e9:.3f} GHz/V)")
            vctrl = min(0.5 * S, max(0.2 * S, vctrl + (F24 * 1e9 - f2) / kt))
            vt_start = vt
            t_last, period, t_sw, vt, state, t0, trend, elapsed = hold_start("core_hold3", code, band, vctrl, vt_start)
    fig("trim_code_core_input", code, "d")
    fig("vctrl_start_input_v", vctrl, ".5f")
    fig("vtune_core_start_input_v", vt_start, ".5f")
    fig("ref_period_input_ps", period * 1e12, ".4f")
    fig("ref_offset_ppm_input", (TREF / period - 1) * 1e6, ".2f")
    n_ref = K_STEP + N_AFTER + 1
    t_sw = max(t_sw, t_last + period / 2 + 0.2e-9)
    edges = pllmeas.ref_edges(t_last + period, period, n_ref, K_STEP, STEP)
    fine = (edges[K_STEP - 1] - 0.2e-9, edges[K_STEP - 1] - 0.2e-9 + period)
    # The twin: the same deck without the step, from the same hold's end, beside the stepped run in
    # a second ngspice
    if trend is None:
        raise BenchError(f"pll_core: FB's period {period * 1e12:.2f} ps after three holds, over "
                         f"{HOLD_RETUNE * 100:.1f} % from {TREF * 1e12:.0f} ps")
    drift, drift_open, drift_cmp, drift_cmp_open = predicted_drift(trend)
    fig("loop_drift_open_40_ps", drift_open * 1e12, ".3f")
    fig("loop_drift_predicted_40_ps", drift * 1e12, ".3f")
    fig("loop_drift_open_cmp_ps", drift_cmp_open * 1e12, ".3f")
    fig("loop_drift_predicted_cmp_ps", drift_cmp * 1e12, ".3f")
    forced = os.environ.get("LOOP_TWIN") == "1"
    n_twin = N_AFTER if forced else N_CMP
    fig("loop_twin_run", int(n_twin > 0), "d")
    fig("loop_twin_cycles", n_twin, "d")
    args = (code, band, vctrl, vt_start, t_last, period, t_sw)
    with ThreadPoolExecutor(max_workers=3) as pool:
        pw = pool.submit(power, code, vctrl, 24 / period) if power else None
        stepped = pool.submit(core_40_run, "core_40", *args, STEP, fine, state=state, t0=t0, elapsed=elapsed)
        free = (pool.submit(core_40_run, "core_40_free", *args, 0.0, None, state=state, t0=t0, elapsed=elapsed,
                            n_after=n_twin) if n_twin else None)
        t, s, err, ref_e, fb_e, osc_e = stepped.result()
        err_free = free.result()[2] if free else np.zeros_like(err)
        if pw:
            pw.result()
    if n_twin:
        fig("loop_free_step_err_ps", (err_free[K_STEP - 1] - err[K_STEP - 1]) * 1e12, ".4f")
    try:
        n = min(len(err), len(err_free))
        diff = err[:n] - err_free[:n]
        ratio = pllmeas.err_ratio(err, K_STEP, n=N_AFTER, pre=K_STEP)
        j0 = int(np.argmin(np.abs(fb_e - ref_e[K_STEP])))
        count = pllmeas.count_errors(fb_e[j0:j0 + N_AFTER + 1], osc_e, 24)
        win = osc_e[(osc_e >= fine[0]) & (osc_e <= fine[1])]
        jit = pllmeas.det_jitter_pp_ps(win)
        f_osc = pllmeas.frequency(win)
        if n_twin == N_AFTER:
            fig("err_ratio_40_twin_corrected", pllmeas.err_ratio(diff, K_STEP, n=N_AFTER, pre=K_STEP), ".4f")
    except ValueError as exc:
        raise BenchError(f"core_40: {exc}") from None
    if _CMP:
        bk.phase_step_compare(_CMP, diff, K_STEP, STEP, _CMP["kosc"], _CMP["fll_bw"], n_cmp=N_CMP)
    for k in range(K_STEP + 11):
        print(f"loop_err_raw_{k:02d}_ps = {err[k] * 1e12:.3f}")
    for k in range(0, len(err), 4):
        print(f"loop_err_{k:02d}_ps = {err[k] * 1e12:.3f}")
        if k < n and n_twin:
            print(f"loop_err_free_{k:02d}_ps = {err_free[k] * 1e12:.3f}")
    if n_twin:
        w = err_free[K_STEP:K_STEP + N_CMP] - np.mean(err_free[:K_STEP])
        fig("loop_free_drift_cmp_ps", float(w[np.argmax(np.abs(w))]) * 1e12, ".3f")
    if n_twin == N_AFTER:
        fig("loop_free_drift_40_ps", (err_free[K_STEP + N_AFTER] - err_free[K_STEP]) * 1e12, ".3f")
    fig("loop_err_at_step_ps", (err[K_STEP] - np.mean(err[:K_STEP])) * 1e12, ".3f")
    fig("loop_err_after_40_ps", (err[K_STEP + N_AFTER] - np.mean(err[:K_STEP])) * 1e12, ".3f")
    fig("err_ratio_40", ratio, ".4f")
    fig("count_errors", count, "d")
    fig("det_jitter_pp_ps", jit, ".3f")
    fig("det_jitter_periods", len(win) - 1, "d")
    fig("loop_f_osc_ghz", f_osc / 1e9, ".5f")
    sel = t > edges[0]
    fig("loop_vctrl_span_mv", (np.max(s["v(vctrl)"][sel]) - np.min(s["v(vctrl)"][sel])) * 1e3, ".3f")


def core_40_run(name, code, band, vctrl, vt_start, t_last, period, t_sw, step, fine, state=None, t0=0.0,
                elapsed=0.0, n_after=N_AFTER):
    """One 40-cycle run of pll_core: REF a copy of FB until t_sw, then the reference clock at FB's
    last hold's period, moved by `step` from edge K_STEP on, to `n_after` edges past it. Returns
    the waveforms, the phase errors and the REF, FB and OSC edges. Times are the last hold's; with `state` (node voltages at t0) the
    deck starts there, its own time 0 being t0, `elapsed` after FRST's release."""
    n_ref = K_STEP + n_after + 1
    edges = pllmeas.ref_edges(t_last + period, period, n_ref, K_STEP, step)
    # REF: a smooth square in time, no breakpoints (a PWL reference ended in "Timestep too small" at
    # its falling edge, tt): rising where sin() of its phase does, 20 ps edges, moved by `step` over
    # 50 ps in the low half-period before edge K_STEP; it takes over from the copy of FB at t_sw,
    # half a period before its first edge, where both are low.
    a = 2.1972 / (2 * math.pi * 20e-12 / period)
    t_mv = edges[0] + (K_STEP - 0.25) * period
    tm = f"(time + {t0:.9e})" if t0 else "time"     # the hold's time
    ref = (f"* REF: a copy of FB until {t_sw * 1e9:.4f} ns, then the reference clock: first edge at\n"
           f"* {edges[0] * 1e9:.4f} ns, period {period * 1e12:.4f} ps (FB's in the hold), {step * 1e12:.0f} ps later"
           f" from edge {K_STEP} on (times of the hold; this deck's time 0 is its {t0 * 1e9:.4f} ns)\n"
           f"Brclk rclk 0 V = {{vdd}}/2*(1 + tanh({a:.4f}*sin(2*pi*({tm} - {edges[0]:.6e} - {step:.3e}*0.5*"
           f"(1 + tanh(({tm} - {t_mv:.6e})/50e-12)))/{period:.6e})))\n"
           f"Bref ref 0 V = v(fb) + (v(rclk) - v(fb))*0.5*(1 + tanh(({tm} - {t_sw:.6e})/5e-12))\n")
    # half a period past REF's last edge: at ff_hot (CI run of commit 12a37db) FB lagged REF by
    # 0.67 ns at the end (the free run's drift), and a stop 0.5 ns past REF's last edge left out
    # FB's last edge ("43 phase errors, 44 needed")
    t_stop = edges[-1] + 0.5 * period
    save = ["v(ref)", "v(fb)", "v(osc)", "v(vctrl)", "v(vtune)"]
    # VCTRL held as in the hold until REF's first edge
    out = core_deck(name, 12, code, band, vctrl, vt_start, ref, t_stop - t0, save,
                    fine=None if fine is None else (fine[0] - t0, fine[1] - t0), state=state,
                    hold=edges[0] + 0.5e-9 - t0, fast_fall=FAST_AFTER - elapsed)
    t, s = out[0] + t0, out[1]
    try:
        ref_e = pllmeas.rising_edges(t, s["v(ref)"], VDD / 2)
        ref_e = ref_e[ref_e > t_sw]
        fb_e = pllmeas.rising_edges(t, s["v(fb)"], VDD / 2)
        osc_e = pllmeas.rising_edges(t, s["v(osc)"], VDD / 2)
        if len(ref_e) != n_ref:
            raise ValueError(f"{len(ref_e)} REF edges after the switch, {n_ref} placed")
        err = pllmeas.phase_errors(ref_e, fb_e)
        if len(err) < n_ref:
            raise ValueError(f"{len(err)} phase errors, {n_ref} needed")
    except ValueError as exc:
        raise BenchError(f"{name}: {exc}") from None
    return t, s, err, ref_e, fb_e, osc_e


def power_deck(code, centre, vctrl, vtune, band):
    """pll_core on transistors at N = 30, REF a copy of FB (the phase detector in lock), power over
    the last three reference cycles of six."""
    t_stop = 6 * TREF
    t, s = core_deck("core_power", 15, code, band, vctrl, vtune, "Bref ref 0 V = v(fb)\n", t_stop,
                     ["v(osc)", "i(vdd)"])
    try:
        p = pllmeas.power_mw(t, s["i(vdd)"], VDD, FREF, t0=3 * TREF)
        osc = pllmeas.rising_edges(t, s["v(osc)"], VDD / 2)
        f = pllmeas.frequency(osc[osc > 3 * TREF])
    except ValueError as exc:
        raise BenchError(f"core_power: {exc}") from None
    fig("power_mw", p, ".4f")
    fig("power_f_osc_ghz", f / 1e9, ".4f")


_CMP = {}   # block figures for the model's comparison rows (bench loop only)


def bench_loop():
    centre = rd.ring_measure(F30 if sr.CORNER == "tt" else F24)
    delays = rd.divider_delays()
    band, (v, f), table, code, res = fl.trim_and_band(centre, delays)
    fig("band_n24_input", band, "d")
    fig("trim_code_input", code, "d")
    fig("fll_trim_err_pct", (res[code][0] / (F24 * 1e9) - 1) * 100, ".3f")
    states = {}
    k = fl.kosc_runs(table, code, delays, states)
    (f_lo, vt_lo, _), (f_hi, vt_hi, _) = k["lo"], k["hi"]
    fig("fll_kosc_ghz_per_v", (f_hi - f_lo) / 1e9 / (2 * fl.DV_KOSC), ".4f")
    fig("fll_vtune_margin_mv", min(min(x - VL, VH - x) for x in (vt_lo, vt_hi)) * 1e3, ".2f")
    vc, vt = fl.lock_values(k)
    fig("vctrl_lock_fll_v", vc, ".5f")
    fig("vtune_start_input_v", vt, ".5f")
    kosc = (f_hi - f_lo) / (2 * fl.DV_KOSC)
    # the slow nodes: the held run starts from the nearer Kosc run's end, beside the model's block
    # figures
    side = "hi" if vc > (k["lo"][2] + k["hi"][2]) / 2 else "lo"
    seed = fl.core_names(states[side])
    with ThreadPoolExecutor(max_workers=2) as pool:
        slow = pool.submit(slow_start, table, code, delays, vc, vt, seed)
        _CMP.update(bk.loop_blocks(), kosc=kosc)
        _, _CMP["fll_bw"] = bk.fll_step_compare(table, code, delays, v, f, kosc)
        SLOW.update(slow.result())
    power = None
    if sr.CORNER == "tt":
        def power(code_core, vc_core, f_core):
            # N = 30: M = 15 scales the offset current by 15/12 at the same Cf, so the 40-cycle
            # deck's trim code serves; VCTRL from its start, by Kosc for the rest
            b30 = min(centre, key=lambda b: abs(centre[b] - F30))
            vc30 = min(0.5 * S, max(0.2 * S, vc_core + (F30 * 1e9 - f_core * 15 / 12) / kosc))
            fig("band_n30_input", b30, "d")
            fig("vctrl_n30_input_v", vc30, ".5f")
            fig("vtune_n30_input_v", VWC, ".5f")
            power_deck(code_core, centre, vc30, VWC, b30)
    # the power deck beside the 40-cycle deck, from the holds' code and VCTRL
    loop_decks(code, band, vc, vt, kosc, power)
    sr.cost_total("loop")


if __name__ == "__main__":
    sr.main("loop", bench_loop)
