#!/usr/bin/env python3
import numpy as np

import fllruns as fl
import ringdiv as rd
import spicerun as sr
from spicerun import BenchError, F24, S, STEP_SCALE, TREF, VDD, VH, VL, VMID, deck_head, fig, pllmeas, start_from_op

# half step over the first 25 reference cycles (tt): phase errors within 1.4 ps as they run from
# -131 to +522 ps (27082 against 45439 points)
TMAX_SETTLE = 5e-12

SETTLE_CYCLES = 250
SETTLE_ERR0 = 100e-12

# VCTRL's preset: runs of the block in pll_core_beh with VCTRL held, read over their last 10 ns, a
# secant until the block's frequency lies within PRESET_TOL of 6 GHz. A preset error eps leaves a
# tail of about eps/wc*exp(-wz*t), under 10 ps at 0.92 us for 0.05 %.
PRESET_RUN, PRESET_READ = 20e-9, 10e-9
# The first run is longer: it starts from a Kosc run's end, only 30 ns after an operating point,
# where the block still drifts at fixed VCTRL through its slow nodes. With a 20 ns first run the
# preset at ss_cold lay -0.034 % off with f still moving 93 ppm across its read, under the stretch
# limit, and settle_n24 read 24.7 ps against 20 (4.9 ps with 150 ns in the CI run of commit 2ac9287);
# the later runs start from its end.
PRESET_FIRST = 150e-9
PRESET_TOL = 5e-4
PRESET_RUNS = 4
# A run whose frequency moves more than F_MOVE_TOL across its read goes on from its own end state
# in stretches of 10 ns (read whole), at most PRESET_STRETCHES times. At ss_hot the first run, from
# the Kosc run's end, still fell 210 to 630 ppm a read over 50 ns (VTUNE settling in the FLL).
F_MOVE_TOL = 1e-4
# The move is read over whole converter cycles (8 OSC cycles, CK8): over the plain 5 ns halves the
# packet ripple on the phase read -280 to -320 ppm in stretches whose frequency held within 50 ppm.
PACKET_CYCLES = 8
PRESET_STRETCH = 10e-9
PRESET_STRETCHES = 3
PHI = "xcore.xosc.xbeh.phi"
SLOW_SAVE = {"ibgm": "v(xcore.xosc.ibgm)", "gl": "v(xcore.xosc.xgm.gl)", "vmid": "v(xcore.vmid)", "vref": "v(vref)",
             "vmf": "v(xcore.xosc.xbias.vmf)", "gq": "v(xcore.xosc.xbias.gq)"}
PRESET_SAVE = ["v(xcore.xosc.xbeh.phi)", "v(vtune)"] + list(SLOW_SAVE.values())


def settle_ref(t_ref1):
    """REF high at the operating point (the PFD's reset state, as FB is high there), low from
    0.3 ns, then rising at t_ref1 and every reference period; the PWL's corners are breakpoints."""
    pts = ["0 {vdd}", "0.3n {vdd}", "0.32n 0"]
    for k in range(SETTLE_CYCLES + 1):
        tk = t_ref1 + k * TREF
        pts += [f"{tk - 10e-12:.6e} 0", f"{tk + 10e-12:.6e} {{vdd}}", f"{tk + TREF / 2 - 10e-12:.6e} {{vdd}}",
                f"{tk + TREF / 2 + 10e-12:.6e} 0"]
    return f"Vref ref 0 pwl({' '.join(pts)})\n"


def slow_drift(t, s, t_end, tag):
    """The slow nodes' drift over the last 10 ns before t_end (mean of its second half less its first)."""
    for n, vec in SLOW_SAVE.items():
        try:
            _, d = pllmeas.window_mean_drift(t, s[vec], t_end - 10e-9, t_end)
        except ValueError as exc:
            raise BenchError(f"{tag}: {n}: {exc}") from None
        fig(f"{tag}_{n}_drift_10ns_uv", d * 1e6, ".2f")


def preset_read(name, t, s, t_end):
    """f, its move across the read (the second half's mean frequency over the first's, less 1, each
    over whole converter cycles) and VTUNE's mean over the last PRESET_READ before t_end; the
    block must stay in lock."""
    t0 = t_end - PRESET_READ
    tm = t0 + PRESET_READ / 2
    phi = s["v(xcore.xosc.xbeh.phi)"]
    try:
        f = pllmeas.phase_frequency(t, phi, t0, t_end)
        f_move = (pllmeas.cycle_frequency(t, phi, tm, t_end, PACKET_CYCLES) /
                  pllmeas.cycle_frequency(t, phi, t0, tm, PACKET_CYCLES) - 1)
        vt, vt_drift = pllmeas.window_mean_drift(t, s["v(vtune)"], t0, t_end)
    except ValueError as exc:
        raise BenchError(f"{name}: {exc}") from None
    fig(f"{name}_f_ghz", f / 1e9, ".6f")
    fig(f"{name}_f_move_ppm", f_move * 1e6, ".1f")
    fig(f"{name}_vtune_v", vt, ".5f")
    fig(f"{name}_vtune_drift_mv", vt_drift * 1e3, ".3f")
    slow_drift(t, s, t_end, name)
    vmid = float(np.mean(s["v(xcore.vmid)"][t >= t0]))
    if abs(vmid - VMID) > 0.05 * S or not VL < vt < VH:
        raise BenchError(f"{name}: the block runs off lock (VMID {vmid:.4f} V, VTUNE {vt:.4f} V)")
    return f, f_move, vt


def preset_run(name, table, code, delays, vctrl, vtune, before, length=PRESET_RUN):
    """The block held at `vctrl` (fllruns.held_run) for `length` from `before`. Returns (f, f_move,
    VTUNE's mean over the read, the node voltages 2 ps before the end)."""
    t, s, state = fl.held_run(name, f"pll_core_beh, VCTRL held: {name}", table, code, delays, vctrl, vtune,
                              before, length, TMAX_SETTLE * STEP_SCALE, PRESET_SAVE, state_at=length - 2e-12)
    fig(f"{name}_vctrl_input_v", vctrl, ".5f")
    return preset_read(name, t, s, length) + (state,)


def preset_stretch(name, table, code, delays, vctrl, state):
    """A preset run going on from its own end state (every node, no operating point) for
    PRESET_STRETCH, read whole. The ring's phase is taken back by whole counter cycles (24 OSC
    cycles), which leaves every divider output where it was."""
    phi0 = state[PHI] - 24 * np.floor(state[PHI] / 24)
    circuit = fl.core_beh_circuit(code, delays, phi0, "Bref ref 0 V = v(fb)\n", vctrl)
    t, s, state = start_from_op(name, deck_head(f"pll_core_beh, VCTRL held: {name}", table), circuit, "", "",
                                {}, PRESET_STRETCH, TMAX_SETTLE * STEP_SCALE, PRESET_SAVE,
                                state=dict(state, **{PHI: phi0}), state_at=PRESET_STRETCH - 2e-12)
    return preset_read(name, t, s, PRESET_STRETCH) + (state,)


def preset(table, code, delays, vctrl, vtune, kosc, before):
    """VCTRL's preset by runs of the block (preset_run), each gone on (preset_stretch) while its
    frequency moves across the read: the second moved by Kosc, the later ones by the secant of
    the last two, until f lies within PRESET_TOL of 6 GHz or PRESET_RUNS are spent. Returns
    (VCTRL, f, VTUNE, the last run's end state)."""
    f24 = F24 * 1e9
    runs = []
    gain = kosc
    for k in range(PRESET_RUNS):
        name = f"preset{k + 1}"
        length = PRESET_FIRST if k == 0 else PRESET_RUN
        f, f_move, vt, state = preset_run(name, table, code, delays, vctrl, vtune, before, length)
        for j in range(PRESET_STRETCHES):
            if abs(f_move) <= F_MOVE_TOL:
                break
            f, f_move, vt, state = preset_stretch(f"{name}s{j + 1}", table, code, delays, vctrl, state)
            length += PRESET_STRETCH
        fig(f"{name}_f_move_final_ppm", f_move * 1e6, ".1f")
        fig(f"{name}_length_ns", length * 1e9, ".0f")
        runs.append((vctrl, f))
        if abs(f / f24 - 1) <= PRESET_TOL or k == PRESET_RUNS - 1:
            return vctrl, f, vt, state

        # secant of the last two runs where they lie 2 mV apart or more (6 MHz at Kosc); readings
        # of separate runs scatter by 1 to 4 MHz about one line (ss_hot at 90 C)
        if k >= 1 and abs(runs[-1][0] - runs[-2][0]) >= 2e-3:
            gain = (runs[-1][1] - runs[-2][1]) / (runs[-1][0] - runs[-2][0])
            fig(f"preset_gain{k + 1}_ghz_per_v", gain / 1e9, ".4f")
            if not gain > 0:
                raise BenchError(f"preset: f falls with VCTRL ({gain / 1e9:.3f} GHz/V)")
        before, vtune = state, vt
        vctrl += (f24 - f) / gain


def bench_settle():
    centre = rd.ring_measure()
    delays = rd.divider_delays()
    band, (v, f), table, code, res = fl.trim_and_band(centre, delays)
    fig("band_n24_input", band, "d")
    fig("trim_code_input", code, "d")
    fig("fll_trim_err_pct", (res[code][0] / (F24 * 1e9) - 1) * 100, ".3f")
    states = {}
    pair = fl.kosc_runs(table, code, delays, states)
    vctrl, vtune = fl.lock_values(pair)
    kosc = (pair["hi"][0] - pair["lo"][0]) / (2 * fl.DV_KOSC)
    fig("vctrl_lock_fll_v", vctrl, ".5f")

    # the preset: the first run's block starts from the nearer Kosc run's end
    side = "hi" if vctrl > (pair["lo"][2] + pair["hi"][2]) / 2 else "lo"
    vctrl, f_pre, vtune, state = preset(table, code, delays, vctrl, vtune, kosc, fl.core_names(states[side]))
    fig("vctrl_start_input_v", vctrl, ".5f")
    fig("vtune_start_input_v", vtune, ".5f")
    fig("settle_start_ferr_pct", (f_pre / (F24 * 1e9) - 1) * 100, ".4f")

    # FB's first rising edge from the start phase; REF's first edge follows it by SETTLE_ERR0
    f24 = F24 * 1e9
    phi0, r = fl.start_phase(state[PHI], (delays["d2"] + delays["cnt"]) * f_pre)
    t_ref1 = (24 - r) / f24 + SETTLE_ERR0
    t_stop = t_ref1 + (SETTLE_CYCLES - 1) * TREF + 1e-9
    circuit = fl.core_beh_circuit(code, delays, phi0, settle_ref(t_ref1))
    # The operating point gives the PFD, pump and filter (VCTRL held) and the slow nodes; the rest of
    # the oscillator block starts from the last preset run's end: a converter started from its
    # operating point pulled VMID about 45 mV down and swung VTUNE 0.41 -> 0.32 -> 0.69 V within 1 ns.
    start = fl.block_fast(state)
    start[PHI] = phi0
    t, s = start_from_op("settle", deck_head("settling from preset codes and voltages, behavioural ring",
                                             table),
                         circuit, fl.core_beh_op(vctrl, vtune, state), "", start, t_stop, TMAX_SETTLE * STEP_SCALE,
                         ["v(ref)", "v(fb)", "v(vctrl)", "v(vtune)"] + list(SLOW_SAVE.values()))
    try:
        ref_e = pllmeas.rising_edges(t, s["v(ref)"], VDD / 2)
        fb_e = pllmeas.rising_edges(t, s["v(fb)"], VDD / 2)
        if len(ref_e) != SETTLE_CYCLES:
            raise ValueError(f"{len(ref_e)} REF edges, {SETTLE_CYCLES} placed")
        err = pllmeas.paired_phase_errors(ref_e, fb_e)
        e_last = pllmeas.settle_err_ps(err, last=20)
    except ValueError as exc:
        raise BenchError(f"settle: {exc}") from None
    fig("settle_err_first_ps", err[0] * 1e12, ".3f")
    fig("settle_err_peak_ps", np.max(np.abs(err)) * 1e12, ".3f")
    for k in range(0, SETTLE_CYCLES, 10):
        print(f"settle_err_{k:03d}_ps = {err[k] * 1e12:.3f}")
    fig("settle_err_ps", e_last, ".3f")
    fig("settle_vctrl_end_v", float(s["v(vctrl)"][-1]), ".5f")
    slow_drift(t, s, float(t[-1]), "settle")
    sr.cost_total("settle")


if __name__ == "__main__":
    sr.main("settle", bench_settle)
