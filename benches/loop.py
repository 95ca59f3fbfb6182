#!/usr/bin/env python3
import math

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
# The pre-runs at 3 ps, where spicerun's retry at half the step covers a stop (at most 25 000
# steps). Against 1.5 ps (tt, ss_cold): FB's period within 0.15 ps, VTUNE within 0.7 mV, 20 %
# fewer points and 17 % less CPU (tt). The power deck stays at 1.5 ps: at 3 ps it took 22 % fewer
# points but 13 % more CPU (tt, 282 against 251 s), for the same power within 0.02 %.
TMAX_SLOW = 3e-12


def core_deck(name, m, code, band, vctrl, vtune, ref, t_stop, save, fine=None, state=None, state_at=None,
              fast_fall=None, tmax=TMAX_CORE, slow=None, plates=None):
    """pll_core on transistors at M, started from its operating point with VCTRL and VTUNE held at
    the settled FLL state (FRST held there, so SUM sits at VMID and the dividers in reset, FB high),
    REF held high (the PFD idle with both inputs high) and OSC held low (the ring's kick), then
    released; `ref` is the REF source's text. The operating point
    carries no converter current on VREF: with it, it does not converge (the pre-run lets VREF
    settle under the converter before REF takes over). `fine`: (t0, t1) over which a PWL source's breakpoints force
    steps of TFINE_CORE (the period spread). `state`, `state_at`: as start_from_op's (a run that goes
    on from an earlier run's node voltages, and the node voltages at an instant of this one).
    `fast_fall`: FAST high, as the logic holds it for 20 reference cycles after FRST's release, until
    this instant of the deck (None: FAST low throughout). `slow`: node voltages that replace the
    operating point's at the transient's start (the slow nodes as in lock). `plates`: as
    start_from_op's `relative` (the off increments' bottom plates, plate_start)."""
    circuit = SUPPLY + m_sources(m) + trim_sources([(0, code)]) + band_sources(band) + (
        "Ven en 0 {vdd}\nVpre preset 0 0\n"
        f"Xcore ref m3 m2 m1 m0 {TPINS} b2 b1 b0 frst en fast preset out osc fb vctrl vtune whi wlo"
        " wout vref vdd 0 pll_core\nCo out 0 20f\n" + PFD_OPTIONS)
    op_only = (f"Vfrst frst 0 {{vdd}}\nVhold_vctrl vctrl 0 {vctrl:.6f}\n"
               f"Vhold_vtune vtune 0 {vtune:.6f}\nVhold_ref ref 0 {{vdd}}\n"
               "Vhold_osc osc 0 0\n" + pfd_nodesets("xcore."))
    tran_only = "Vfrst frst 0 0\n" + ref
    if fast_fall is None:
        op_only += "Vfast fast 0 0\n"
        tran_only += "Vfast fast 0 0\n"
    else:
        op_only += "Vfast fast 0 {vdd}\n"
        tran_only += (f"Vfast fast 0 pwl(0 {{vdd}} {max(fast_fall, 0):.4e} {{vdd}} "
                      f"{max(fast_fall, 0) + 20e-12:.4e} 0)\n")
    if fine:
        t0, t1 = fine
        n = int(round((t1 - t0) / (TFINE_CORE * STEP_SCALE)))
        pts = " ".join(f"{t0 + k * (t1 - t0) / n:.6e} 0" for k in range(n + 1))
        tran_only += (f"* breakpoints every {TFINE_CORE * STEP_SCALE * 1e12:.3f} ps over the period-spread window\n"
                      f"Vfine fine 0 pwl(0 0 {pts})\nRfine fine 0 1meg\n")
    return start_from_op(name, deck_head(f"pll_core on transistors: {name}"), circuit, op_only,
                         tran_only, dict(slow or {}), t_stop, tmax * STEP_SCALE, save, state, state_at,
                         relative=plates)


K_STEP = 3           # REF edges before the 20 ps step
N_AFTER = 40
STEP = 20e-12


PRE_STOPS = (21e-9, 29e-9, 37e-9)   # pre-run lengths tried in turn until FB's period has settled
PRE_SETTLED = 3e-3   # FB's last two periods in the pre-run agree within this share
# FB's period further than this from 4 ns: the trim code and VCTRL are corrected and a second
# (and third) pre-run checks it. The 40-cycle deck's reference is FB's settled period (printed as
# ref_period_input_ps), so this bounds how far the run's reference lies from 250 MHz: at 5 % one
# pre-run served, but the reference was then 3884.6 ps at tt (+3 %, 257 MHz), not the row's; at
# 0.2 % it takes two or three pre-runs (about 300 s of CPU more at tt).
PRE_RETUNE = 2e-3
# FAST after FRST's release, as the sequencer drives it; without it the transconductor's gate line
# relaxed through the 40 cycles (err_ratio_40 2.18 at tt, the drift estimate 0.68 ps)
FAST_AFTER = 20 * 4e-9


def slow_start(table, code, delays, vctrl, vtune, seed):
    """The slow nodes (the bias, VREF, VMID, IBGM and the transconductor's gate line) at the
    operating point of pll_core_beh with FRST low, held as in lock (fllruns.core_beh_op), seeded
    from a running block's node voltages. With FRST high at pll_core's own operating point the
    collecting plate sits on GMO's hold and the gate line away from its running value, and the
    pre-run's block then drifted through the 40 cycles (71-306 ps with no step, CI run of commit
    be74ae5)."""
    circuit = fl.core_beh_circuit(code, delays, float(seed.get("xcore.xosc.xbeh.phi", 0.0)),
                                  "Bref ref 0 V = v(fb)\n")
    text = (deck_head("pll_core_beh with FRST low: the slow nodes in lock", table) + circuit +
            fl.core_beh_op(vctrl, vtune, seed) + sr.OP_SHUNT +
            ".control\nset numdgt=15\nop\nprint all\n.endc\n.end\n")
    nodes = pllmeas.parse_figures(sr.run_deck("core_slow_op", text))
    slow = {n: v for n, v in nodes.items() if fl.is_slow(n) and not n.endswith("#branch")}
    for n in ("vref", "xcore.vmid", "xcore.xosc.ibgm", "xcore.xosc.xgm.gl"):
        if n not in slow or not math.isfinite(slow[n]):
            raise BenchError(f"core_slow_op: {n} missing from the operating point")
    fig("slow_vref_v", slow["vref"], ".5f")
    fig("slow_vmid_v", slow["xcore.vmid"], ".5f")
    fig("slow_ibgm_v", slow["xcore.xosc.ibgm"], ".5f")
    fig("slow_gl_v", slow["xcore.xosc.xgm.gl"], ".5f")
    return slow


SLOW = {}   # the slow nodes' start of the transistor decks at M = 12 (slow_start)

# The converter's off increments: a bottom plate whose trim bit is low floats on its off switch and
# at the operating point sits on its top plate (the bleed), while running at ss_hot and ff_hot it
# sits 365-412 mV lower, where the switch's leakage drains it with a time constant of 13-28 ns at
# 125 C; f moves as it does (design failures, benches loop and settle). The transistor decks start each off increment at the
# voltage across it in a block that has run PLATE_RUN with VCTRL held.
PLATE_RUN = 150e-9
# at half its step the run takes 75 000 points of the behavioural block, over spicerun's limit for
# the transistor decks; the FLL runs' 30 ns took 15 017 points at ff_cold (CI run of commit
# 35775b0), their retry at 2 ps
PLATE_RETRY_POINTS = 80000
PLATE_READ = 10e-9
PLATES = {}   # {bottom plate: (top plate, dV)} of the transistor decks' start (plate_start)
F2V = "xcore.xosc.xf2v."


def plate_start(table, code, delays, vctrl, vtune, seed):
    """The voltage across each off increment (top plate less bottom, mean over the last
    PLATE_READ) after PLATE_RUN of pll_core_beh with VCTRL held and REF a copy of FB, the block
    from `seed` (a running block's node voltages) and the slow nodes from the operating point."""
    off = [(k, i) for k in (1, 2, 3, 4) for i in range(code + 1, 16)]
    fig("plate_off_increments", len(off), "d")
    if not off:
        return {}
    save = [f"v({F2V}p{k})" for k in (1, 2, 3, 4)] + [f"v({F2V}b{k}_{i})" for k, i in off]
    t, s = fl.held_run("core_plates", "pll_core_beh, VCTRL held: the off increments settling", table, code,
                       delays, vctrl, vtune, seed, PLATE_RUN, fl.TMAX_FLL * STEP_SCALE, save,
                       retry_points=PLATE_RETRY_POINTS)
    t1 = PLATE_RUN - 2e-12
    out, moves = {}, []
    for k, i in off:
        dv = s[f"v({F2V}p{k})"] - s[f"v({F2V}b{k}_{i})"]
        try:
            end, _ = pllmeas.window_mean_drift(t, dv, t1 - PLATE_READ, t1)
            before, _ = pllmeas.window_mean_drift(t, dv, t1 - 4 * PLATE_READ, t1 - 3 * PLATE_READ)
        except ValueError as exc:
            raise BenchError(f"core_plates: {exc}") from None
        out[f"{F2V}b{k}_{i}"] = (f"{F2V}p{k}", -end)
        moves.append(end - before)
    fig("plate_dv_min_mv", min(-d for _, d in out.values()) * 1e3, ".2f")
    fig("plate_dv_max_mv", max(-d for _, d in out.values()) * 1e3, ".2f")
    fig("plate_dv_move_30ns_mv", max(moves, key=abs) * 1e3, ".3f")
    return out


def pre_run(name, code, band, vctrl, vtune, stops):
    """pll_core with REF a copy of FB (the phase detector sees no error, the pump only its reset
    pulses): FB's last rising edge, its period (checked settled) and the instant at which REF may
    take over (FB and the reference clock both low). The ring's start and the FLL's settling from
    the operating point take 10 to 15 ns; a longer run of `stops` follows while FB's last two
    periods still differ. Returns (t_last, period, t_sw, vtune settled, the run's end state, the
    end's time, FB's last periods with the cycles from the last to REF's first edge, the stops
    left); t_last and t_sw moved on to after the end (_pre_run)."""
    for i, stop in enumerate(stops):
        try:
            return _pre_run(name if i == 0 else f"{name}_{i + 1}", code, band, vctrl, vtune, stop) + (stops[i:],)
        except _Unsettled as exc:
            last = exc
    raise BenchError(f"{name}: {last}")


class _Unsettled(Exception):
    pass


def _pre_run(name, code, band, vctrl, vtune, PRE_STOP):
    """One pre-run; FB's last edge t_last, its period, the switch-over instant t_sw (all moved on
    by whole FB periods to after the run's end, where the 40-cycle deck goes on from its node
    voltages), the settled VTUNE and the run's end state (node voltages 2 ps before PRE_STOP)."""
    t_state = PRE_STOP - 2e-12        # a time point of the run (ngspice's meas refuses its end)
    t, s, state = core_deck(name, 12, code, band, vctrl, vtune, "Bref ref 0 V = v(fb)\n", PRE_STOP,
                            ["v(fb)", "v(osc)", "v(vtune)"], state_at=t_state, fast_fall=FAST_AFTER, slow=SLOW,
                            tmax=TMAX_SLOW, plates=PLATES)
    try:
        rise = pllmeas.rising_edges(t, s["v(fb)"], VDD / 2)
        fall = pllmeas.rising_edges(t, -s["v(fb)"], -VDD / 2)
        rise = rise[rise < PRE_STOP - 0.6e-9]
        if len(rise) < 3:
            raise ValueError(f"{len(rise)} FB edges before {(PRE_STOP - 0.6e-9) * 1e9:.1f} ns, 3 needed")
        tail = np.diff(rise[-4:])
        p1, p2 = tail[-2:]
        if abs(p2 - p1) > PRE_SETTLED * p2:
            raise _Unsettled(f"FB's period not settled in {PRE_STOP * 1e9:.0f} ns: {p1 * 1e12:.1f} "
                             f"then {p2 * 1e12:.1f} ps")
        t_last = rise[-1]
        fall = fall[fall > t_last]
        if len(fall) == 0:
            raise ValueError("FB does not fall after its last edge")
        t_sw = max(fall[0], t_last + 1e-9) + 0.1e-9
        if t_sw > t_last + p2 - 0.5e-9:
            raise ValueError("no instant where FB and the reference clock are both low")
    except ValueError as exc:
        raise BenchError(f"{name}: {exc}") from None
    vt = float(np.mean(s["v(vtune)"][t > t_last - p2]))
    fig(f"{name}_fb_period_ps", p2 * 1e12, ".3f")
    fig(f"{name}_vtune_v", vt, ".4f")
    # the 40-cycle deck goes on from this run's end (PRE_STOP): FB's edges and the switch-over move
    # on by whole settled periods (FB's last two within PRE_SETTLED) until the switch-over lies
    # after the end
    k = max(0, math.ceil((PRE_STOP + 0.05e-9 - t_sw) / p2))
    return t_last + k * p2, p2, t_sw + k * p2, vt, state, t_state, (tail, k + 1)


def drift_40(trend):
    """The free run's phase drift over the 40 cycles after the step, from FB's last periods in the
    pre-run (the reference is the last of them); infinite where they do not settle."""
    tail, m = trend
    if len(tail) < 3:
        return math.inf
    try:
        d = pllmeas.drift_estimate(tail, m + K_STEP + N_AFTER) - pllmeas.drift_estimate(tail, m + K_STEP)
    except ValueError as exc:
        raise BenchError(f"pre-run: {exc}") from None
    return d if math.isfinite(d) else math.inf


def loop_decks(code, band, vctrl, vtune, kosc):
    """Pre-run (REF a copy of FB) at the searched code and the FLL runs' lock VCTRL. The FLL runs
    clock the converter from the behavioural dividers; on transistors f(VCTRL) differs, so if FB's
    period is off 4 ns, the trim code is moved to the nearest (15 codes an octave) and VCTRL by the
    rest through Kosc, as the logic's trim on the transistor loop would, and a second pre-run
    checks it. Then the 40-cycle run: REF takes over on FB's edges at FB's period and steps 20 ps
    after K_STEP edges; its twin without the step gives the free run's drift, which the step's
    response leaves out (err_ratio_40 from the difference of the two runs' phase errors)."""
    vt_start = vtune
    t_last, period, t_sw, vt, state, t0, trend, stops = pre_run("core_pre", code, band, vctrl, vt_start, PRE_STOPS)
    f1, v1, c1 = 24 / period, vctrl, code
    # also where the FLL runs' lock point leaves VCTRL outside its window, VMID +-0.1 V
    # (architecture, R4): at ff_hot it was 0.506 V, 139 mV above VMID, with FB 3.6 % fast
    if abs(period / TREF - 1) > PRE_RETUNE or abs(vctrl - VMID) > 0.1 * S:
        # the code whose f(VMID) lies nearest 6 GHz (f at VMID through Kosc), as the logic's trim
        # would choose it; then VCTRL for the rest
        f_vmid = f1 + (VMID - v1) * kosc
        if not f_vmid > 0:
            raise BenchError(f"pll_core: f at VMID through Kosc is {f_vmid / 1e9:.3f} GHz")
        code = int(min(15, max(0, c1 + round(fl.TRIM_STEP_OCT * math.log2(f_vmid / (F24 * 1e9))))))
        f1c = f1 * 2 ** (-(code - c1) / fl.TRIM_STEP_OCT)      # f1 moved to the new code
        vctrl = min(0.5 * S, max(0.2 * S, v1 + (F24 * 1e9 - f1c) / kosc))
        vt_start = vt
        t_last, period, t_sw, vt, state, t0, trend, stops = pre_run("core_pre2", code, band, vctrl, vt_start, stops)
        f2 = 24 / period
        if abs(period / TREF - 1) > PRE_RETUNE or abs(vctrl - VMID) > 0.1 * S:
            # once more, through the gain that the two pre-runs show on transistors
            kt = (f2 - f1c) / (vctrl - v1) if abs(vctrl - v1) > 1e-3 else kosc
            fig("kosc_core_ghz_per_v", kt / 1e9, ".4f")
            if not kt > 0:
                raise BenchError(f"pll_core: f falls with VCTRL between the pre-runs ({kt / 1e9:.3f} GHz/V)")
            vctrl = min(0.5 * S, max(0.2 * S, vctrl + (F24 * 1e9 - f2) / kt))
            vt_start = vt
            t_last, period, t_sw, vt, state, t0, trend, stops = pre_run("core_pre3", code, band, vctrl, vt_start, stops)
    fig("trim_code_core_input", code, "d")
    fig("vctrl_start_input_v", vctrl, ".5f")
    fig("vtune_core_start_input_v", vt_start, ".5f")
    fig("ref_period_input_ps", period * 1e12, ".4f")
    fig("ref_offset_ppm_input", (TREF / period - 1) * 1e6, ".2f")
    n_ref = K_STEP + N_AFTER + 1
    t_sw = max(t_sw, t_last + period / 2 + 0.2e-9)
    edges = pllmeas.ref_edges(t_last + period, period, n_ref, K_STEP, STEP)
    fine = (edges[K_STEP - 1] - 0.2e-9, edges[K_STEP - 1] - 0.2e-9 + period)
    # The start is near lock, not in it: the phase drifts with no step at all. So the same deck runs
    # without the step (a twin) from the same pre-run end, and the step's response is the difference
    # of the two runs' phase errors; the two are the same until REF's step begins to move (0.3 ns
    # before it the move is under 1 fs). The twin runs after the stepped deck: beside it, in a second
    # ngspice process, fifteen processes shared the eight cores in the sign-off run and bench settle
    # passed its 90-minute limit (design failures, bench loop).
    drift = drift_40(trend)
    # The twin runs at every corner. With the slow nodes and the off increments started in lock the
    # free run still drifts over the 40 cycles by 11.3 ps at tt, -2.0 at ss_cold, 17.8 at ff_cold,
    # 152.3 at ss_hot and 59.6 at ff_hot (runs of commits 528effd and 8d90a0b; 216.8 and 136.7 at
    # the hot corners with the off increments started from the operating point). The estimate from
    # the pre-run's last periods misses that drift in sign and size (ss_hot -0.007 against 152.3 ps).
    twin = True
    if math.isfinite(drift):
        fig("loop_drift_estimate_40_ps", drift * 1e12, ".3f")
    else:
        print("# FB's period does not settle in the pre-run: no drift estimate")
    fig("loop_twin_run", int(twin), "d")
    args = (code, band, vctrl, vt_start, t_last, period, t_sw)
    t, s, err, ref_e, fb_e, osc_e = core_40_run("core_40", *args, STEP, fine, state=state, t0=t0)
    err_free = np.zeros_like(err)
    if twin:
        err_free = core_40_run("core_40_free", *args, 0.0, None, state=state, t0=t0)[2]
        fig("loop_free_step_err_ps", (err_free[K_STEP - 1] - err[K_STEP - 1]) * 1e12, ".4f")
    try:
        n = min(len(err), len(err_free))
        diff = err[:n] - err_free[:n]
        ratio = pllmeas.err_ratio(diff, K_STEP, n=N_AFTER, pre=K_STEP)
        raw = pllmeas.err_ratio(err, K_STEP, n=N_AFTER, pre=K_STEP)
        j0 = int(np.argmin(np.abs(fb_e - ref_e[K_STEP])))
        count = pllmeas.count_errors(fb_e[j0:j0 + N_AFTER + 1], osc_e, 24)
        win = osc_e[(osc_e >= fine[0]) & (osc_e <= fine[1])]
        jit = pllmeas.det_jitter_pp_ps(win)
        f_osc = pllmeas.frequency(win)
    except ValueError as exc:
        raise BenchError(f"core_40: {exc}") from None
    if _CMP:
        bk.phase_step_compare(_CMP, diff, K_STEP, STEP, _CMP["kosc"], _CMP["fll_bw"])
    for k in range(K_STEP + 11):
        print(f"loop_err_raw_{k:02d}_ps = {err[k] * 1e12:.3f}")
    for k in range(0, n, 4):
        print(f"loop_err_{k:02d}_ps = {err[k] * 1e12:.3f}")
        if twin:
            print(f"loop_err_free_{k:02d}_ps = {err_free[k] * 1e12:.3f}")
    fig("loop_err_at_step_ps", diff[K_STEP] * 1e12, ".3f")
    fig("loop_err_after_40_ps", diff[K_STEP + N_AFTER] * 1e12, ".3f")
    if twin:
        fig("loop_free_drift_40_ps", (err_free[K_STEP + N_AFTER] - err_free[K_STEP]) * 1e12, ".3f")
    fig("err_ratio_40_uncorrected", raw, ".4f")
    fig("err_ratio_40", ratio, ".4f")
    fig("count_errors", count, "d")
    fig("det_jitter_pp_ps", jit, ".3f")
    fig("det_jitter_periods", len(win) - 1, "d")
    fig("loop_f_osc_ghz", f_osc / 1e9, ".5f")
    sel = t > edges[0]
    fig("loop_vctrl_span_mv", (np.max(s["v(vctrl)"][sel]) - np.min(s["v(vctrl)"][sel])) * 1e3, ".3f")
    return code, vctrl, 24 / period


def core_40_run(name, code, band, vctrl, vt_start, t_last, period, t_sw, step, fine, state=None, t0=0.0):
    """One 40-cycle run of pll_core: REF a copy of FB until t_sw, then the reference clock at FB's
    pre-run period, moved by `step` from edge K_STEP on. Returns the waveforms, the phase errors
    and the REF, FB and OSC edges. Times are the pre-run's; with `state` (node voltages at t0) the
    deck starts there, its own time 0 being t0."""
    n_ref = K_STEP + N_AFTER + 1
    edges = pllmeas.ref_edges(t_last + period, period, n_ref, K_STEP, step)
    # REF: a smooth square in time, no breakpoints (a PWL reference ended in "Timestep too small" at
    # its falling edge, tt): rising where sin() of its phase does, 20 ps edges, moved by `step` over
    # 50 ps in the low half-period before edge K_STEP; it takes over from the copy of FB at t_sw,
    # half a period before its first edge, where both are low.
    a = 2.1972 / (2 * math.pi * 20e-12 / period)
    t_mv = edges[0] + (K_STEP - 0.25) * period
    tm = f"(time + {t0:.9e})" if t0 else "time"     # the pre-run's time
    ref = (f"* REF: a copy of FB until {t_sw * 1e9:.4f} ns, then the reference clock: first edge at\n"
           f"* {edges[0] * 1e9:.4f} ns, period {period * 1e12:.4f} ps (FB's in the pre-run), {step * 1e12:.0f} ps later"
           f" from edge {K_STEP} on (times of the pre-run; this deck's time 0 is its {t0 * 1e9:.4f} ns)\n"
           f"Brclk rclk 0 V = {{vdd}}/2*(1 + tanh({a:.4f}*sin(2*pi*({tm} - {edges[0]:.6e} - {step:.3e}*0.5*"
           f"(1 + tanh(({tm} - {t_mv:.6e})/50e-12)))/{period:.6e})))\n"
           f"Bref ref 0 V = v(fb) + (v(rclk) - v(fb))*0.5*(1 + tanh(({tm} - {t_sw:.6e})/5e-12))\n")
    # half a period past REF's last edge: at ff_hot (CI run of commit 12a37db) FB lagged REF by
    # 0.67 ns at the end (the free run's drift), and a stop 0.5 ns past REF's last edge left out
    # FB's last edge ("43 phase errors, 44 needed")
    t_stop = edges[-1] + 0.5 * period
    save = ["v(ref)", "v(fb)", "v(osc)", "v(vctrl)", "v(vtune)"]
    out = core_deck(name, 12, code, band, vctrl, vt_start, ref, t_stop - t0, save,
                    fine=None if fine is None else (fine[0] - t0, fine[1] - t0), state=state,
                    fast_fall=FAST_AFTER - t0)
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
    # model against transistors
    _CMP.update(bk.loop_blocks(), kosc=kosc)
    _, _CMP["fll_bw"] = bk.fll_step_compare(table, code, delays, v, f, kosc)
    # the slow nodes in lock: the operating point seeded from the nearer Kosc run's end
    side = "hi" if vc > (k["lo"][2] + k["hi"][2]) / 2 else "lo"
    SLOW.update(slow_start(table, code, delays, vc, vt, fl.core_names(states[side])))
    PLATES.update(plate_start(table, code, delays, vc, vt, fl.core_names(states[side])))
    code_core, vc_core, f_core = loop_decks(code, band, vc, vt, kosc)
    if sr.CORNER == "tt":
        # N = 30: M = 15 scales the offset current by 15/12 at the same Cf, so the 40-cycle deck's
        # trim code serves; VCTRL from its start, by Kosc for the rest
        b30 = min(centre, key=lambda b: abs(centre[b] - F30))
        vc30 = min(0.5 * S, max(0.2 * S, vc_core + (F30 * 1e9 - f_core * 15 / 12) / kosc))
        fig("band_n30_input", b30, "d")
        fig("vctrl_n30_input_v", vc30, ".5f")
        fig("vtune_n30_input_v", VWC, ".5f")
        power_deck(code_core, centre, vc30, VWC, b30)
    sr.cost_total("loop")


if __name__ == "__main__":
    sr.main("loop", bench_loop)
