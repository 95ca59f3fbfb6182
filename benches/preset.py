#!/usr/bin/env python3
import math
from concurrent.futures import ThreadPoolExecutor

import loop
import spicerun as sr
from spicerun import BenchError, TREF, VDD, VWC, fig, pfd_nodesets, pllmeas

# The band and trim codes of a trim count at tt, N = 24: band 2 is the band the logic's search keeps
# there, and codes 7 and 12 the lowest and highest its successive approximation counts at (from
# code 8: 12, 10, 9, then 7 and 9 beside the result)
BAND = 2
CODES = (7, 12)

# REF from the operating point's high level, first rising edge at REF_FIRST; the count window
# starts WINDOW_START after FRST's release. The held block's f over 12-32 ns lay within 0.008 % of
# its f over 24-64 ns (code 7).
REF_FIRST = 3e-9
WINDOW_START = 12e-9
WINDOW = 20e-9
T_STOP = WINDOW_START + WINDOW + 1e-9

# The state BIAS leaves: from the operating point at the trim's reset code, FRST high, REF runs for
# the bias's settling count with FAST high and FB held by FRST. OSC is held low meanwhile, as FRST
# leaves no divider or converter clock to run and the stalled ring lets the run take 10 ps steps
# (20 ps stopped at the detector's M node).
RESET_CODE = 8
BIAS_TIME = 50 * TREF
BIAS_TMAX = 10e-12


def ref_clock():
    a = 2.1972 / (2 * math.pi * 20e-12 / TREF)
    return f"Bref ref 0 V = {{vdd}}/2*(1 + tanh({a:.4f}*sin(2*pi*(time - {REF_FIRST - TREF:.6e})/{TREF:.6e})))\n"


def osc_frequency(name, t, s):
    try:
        edges = pllmeas.rising_edges(t, s["v(osc)"], VDD / 2)
        edges = edges[(edges >= WINDOW_START) & (edges <= WINDOW_START + WINDOW)]
        f = pllmeas.frequency(edges)
        half = edges[edges <= WINDOW_START + WINDOW / 2]
        drift = pllmeas.frequency(edges[len(half) - 1:]) / pllmeas.frequency(half) - 1
    except ValueError as exc:
        raise BenchError(f"{name}: {exc}") from None
    return f, drift


def held_run(code):
    name = f"held_c{code}"
    t, s = loop.core_deck(name, 12, code, BAND, None, VWC, "Vhold_ref ref 0 {vdd}\n", T_STOP,
                          ["v(osc)", "v(vtune)"], hold="vmid", held_detector=True,
                          retry_points=loop.HOLD_RETRY_POINTS, preset=True)
    f, drift = osc_frequency(name, t, s)
    fig(f"{name}_f_ghz", f / 1e9, ".5f")
    fig(f"{name}_drift_pct", drift * 100, ".4f")
    return f


def bias_state():
    _, _, end = loop.core_deck("bias", 12, RESET_CODE, BAND, None, VWC, ref_clock() + "Vbias_osc osc 0 0\n",
                               BIAS_TIME + 2e-12, ["v(up)"], state_at=BIAS_TIME, tmax=BIAS_TMAX, preset=True,
                               frst_high=True, fast_fall=BIAS_TIME + 1e-9, detector_chgtol=False)
    fig("bias_vmid_end_v", end["xcore.vmid"], ".5f")
    fig("bias_up_end_v", end["up"], ".4f")
    return end


# PRESET holds the detector, so the counts run at ngspice's default chgtol
def preset_run(code, start, state=None):
    name = f"preset_c{code}_{start}"
    t, s = loop.core_deck(name, 12, code, BAND, None, VWC, ref_clock(), T_STOP,
                          ["v(osc)", "v(up)", "v(dn)"], state=state, preset=True, detector_chgtol=False)
    f, _ = osc_frequency(name, t, s)
    w = t >= WINDOW_START
    fig(f"{name}_f_ghz", f / 1e9, ".5f")
    fig(f"{name}_up_high_pct", 100 * float((s["v(up)"][w] > VDD / 2).mean()), ".2f")
    fig(f"{name}_dn_high_pct", 100 * float((s["v(dn)"][w] > VDD / 2).mean()), ".2f")
    return f


def bench_preset():
    fig("band_input", BAND, "d")
    fig("bias_trim_code_input", RESET_CODE, "d")
    for code in CODES:
        fig(f"trim_code_input_c{code}", code, "d")
    pfd_nodesets("xcore.")
    # five decks at once: the bench starts behind loop and settle, and ends the sign-off run
    with ThreadPoolExecutor(max_workers=5) as pool:
        bias = pool.submit(bias_state)
        held = {code: pool.submit(held_run, code) for code in CODES}
        runs = {(code, "idle"): pool.submit(preset_run, code, "idle") for code in CODES}
        state = bias.result()
        for code in CODES:
            runs[code, "bias"] = pool.submit(preset_run, code, "bias", state)
        worst = 0.0
        for (code, start), run in runs.items():
            err = (run.result() / held[code].result() - 1) * 100
            fig(f"preset_c{code}_{start}_err_pct", err, ".4f")
            worst = max(worst, abs(err))
    fig("preset_f_err_abs_pct", worst, ".4f")
    sr.cost_total("preset")


if __name__ == "__main__":
    sr.main("preset", bench_preset)
