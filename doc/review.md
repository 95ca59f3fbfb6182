# Review table and cost

## Design review of the architecture: what covers each row

Each row of the design review of the architecture (rows R1–R8, P1–P2), with the test or run that
covers it here, or "owed" with its row in `signoff/pending`.

| # | case | covered by | status |
|---|---|---|---|
| R1 | peaking at ff_cold with fz = fc/5 | bench model rows `peaking_n20/n30` (the sampled model with the corner's measured Icp, R, C1, C2, Kosc, PFD delay and FLL pole); pytest of the peaking formula (tests/test_pllmodel.py: R·C 0.72 and 1.32, Kosc ±8 %: 1.223 dB worst, f−3dB 2.19–2.73 MHz, against the review's 1.24 dB and 2.25–2.83) | met in the helper runs of bench model (`signoff sim`, this round): 1.050 dB (tt), 0.935 (ss_hot), 1.082 (ss_cold), 1.212 (ff_cold), 1.065 (ff_hot) at N = 20; figures of record in the README's results |
| R2 | FLL bandwidth window over corners | bench osc rows `fll_bw`, `fll_overshoot` (frequency-step responses at N = 20, 24, 30); bench model's FLL step | bandwidth met where osc ran (116.9 MHz least, ff_hot); overshoot open: 17.3 % (tt), 21.0 % (ff_hot) at N = 20 in band 0 against 10 (`pll:spec:fll_overshoot`) |
| R3 | jitter budget by source | bench model row `jitter` (benches/noise.py: `.noise` at the cycle's bias points, the ring's impulse sensitivity from 25 kicks in one transient), each source's share printed | open: 28–49 ps estimate against 5; VREF 19–41 ps and the offset source 19–28 ps against budgets of 0.5 and 2.0 (`pll:spec:jitter`). The shares are computed at N = 24, the searched code, not at N = 20 as the review asks (noise decks run by hand at N = 20 gave the same ranking: VREF 15–31 ps, offset 12–19 ps, first-order check) |
| R4 | trim residual, VCTRL at the window edge | bench osc project rows `osc_trim_residual`, `osc_vctrl_margin` at N = 20, 24, 30; bench pump over VCTRL's window | met at tt, ss_cold, ff_hot (1.82–2.27 %, margin 59–68 mV); ff_cold sits at code 15, the end of the trim range (6.1 % at N = 20, margin −2.75 mV in a run by hand): pending rows |
| R5 | band steps and overlapping inner windows | bench osc project rows `osc_inner_overlap`, `osc_drift_room`; cocotb case band_toggle_r5 (bench logic) | inner overlap 27.1–45.7 %; drift room −0.30 % at ss_cold (open, `pll:spec:osc_drift_room`); cocotb: one band change after reaching band b+1, then none (met) |
| R6 | sign across SUM | bench loop: FLL released from reset settles inside VL..VH; +10 mV of VCTRL raises f by Kosc·10 mV (project rows `fll_kosc`, `fll_reset_window`); pytest rejects a swapped sign | measured at every corner in the loop bench (run of record below): VTUNE settles inside VL..VH at four corners and 4.3 mV above VH at ss_hot; the +10 mV step reads −35.5 to +0.4 GHz/V because VREF, sagging 24 to 61 mV under the converter, still recovers in the window: `pll:spec:fll_kosc`, `pll:spec:fll_reset_window` |
| R7 | gain ratio at the supply limits | goal `osc_gain_ratio` on rows `osc_gain_max`/`osc_gain_min` | 1.049 (tt), 1.127 (ss_cold), 1.124 (ff_hot) at one corner each; across those three 3.311/2.827 = 1.171 against 1.3; the figure of record spans all five corners (README's results) |
| R8 | CI time | counted devices, points and CPU seconds below; the whole run's wall time | over budget: see Cost of the benches (`cost_budget` in the pending list) |
| P1 | converter sawtooth on VTUNE | bench loop row `deterministic_jitter` | measured on transistors (L1 below); open: `pll:spec:deterministic_jitter` |
| P2 | divider slower than the ring: latch-up | div2 block deck against the ring's highest frequency; cocotb watchdog (bench logic case watchdog_dead_ck8); bench osc project row `osc_p2_recovery` (band 7, VTUNE at VDD, then the watchdog's band 0, FRST and release on transistors) | div2 toggles at 28 GHz and above at every corner against 12.55 GHz, the ring's highest; cocotb watchdog met (fires 133 cycles after CK8 stops, relock 1182 cycles later); the transistor run cannot provoke a stop (D2 follows the ring at band 7 and VTUNE = VDD) and recovers at tt and ss_cold; at ff_hot f still moves 1.4 % in the 12 ns read (open, `pll:spec:osc_p2_recovery`) |

## Second review cases: what covers each

| case | what | covered by | status |
|---|---|---|---|
| 1 | lock from reset with VREF's settling | bench model row `lock_time`: cocotb drives the Verilated RTL against the model's analog, a reference cycle a step, from reset (FAST held for VREF's measured settling from the bias deck), N = 20..30 | met in the helper runs of bench model: 5.48–5.62 us against 12 (worst N = 26 or 28) |
| 2 | start-up from FRST with no initial conditions | bench osc project rows `osc_case2_start`, `osc_case2_settled` | VTUNE inside VL..VH (39–72 mV); settled only at ff_hot: f 23 % (tt) and 32 % (ss_cold) low at the 16 ns read, a slow SUM node (open) |
| 3 | re-trim after a change of N | bench logic cases n_change_locked, n_change_before_lock (N 24 -> 30 -> 20 while locked: re-trim gives codes 8 and 6, each the nearest for its M; relock 4.67 and 4.72 us) | met |
| 4 | band chosen at one temperature extreme and kept at the other | bench osc project rows `osc_case4_fll_bw`, `osc_case4_overshoot` | met where osc ran: 107.9–298.9 MHz, overshoot 3.8–4.8 % |

## Review of the first landing: what covers each row

Each row of the review of the first landing (L1–L6, design review), with the test or run that
covers it. Block-deck figures are from `signoff sim signoff/pll.toml DECK --corner X` runs of the
lean leaves in this round, at the corners named; bench figures are from the CI run named in the
README's results.

| # | case | covered by | status |
|---|---|---|---|
| L1 | converter transfer: packet and gm charge reached SUM by different paths | converter in top-plate form: the gm charge is collected on the slice's own Cf and one switch per slice delivers the net charge to SUM; `fll` deck on the transistor ring and dividers; bench loop row `deterministic_jitter` | open: the four windows are the states of (CK8, CK4), and both bits change at CK4's rising edge with CK8 a D8 delay later, so for 10–20 ps the previous-but-one window shows and a precharged slice's delivery switch closes (design failures, f2v). `fll` deck: 1.82 ps pp of period spread at tt, 1.90 at ss_hot, 2.21 at ff_cold against the 1.5 ps budget; bench loop (CI run of this issue): 2.706 ps pp at tt, 2.976 at ss_hot, 2.635 at ss_cold against the 3 ps row, not measured at ff_hot and ff_cold. Owed: window clocks in Gray order (a two-flop Johnson counter on D2), `pll:spec:deterministic_jitter` |
| L2 | VREF slewed under the converter's load | bias redrawn: VREF a flipped-voltage follower with 200 pF, Io taken from Vpk = VREF − VMID; `bias` deck 0 → 1 mA step | met at every corner: error 5 ns after the step −0.009 % (tt), −0.29 % (ss_hot), +0.006 % (ss_cold), −0.001 % (ff_cold), +0.12 % (ff_hot) against 0.5 % |
| L3 | cost: 1327 transistors | lean leaves, device counts below; steps by half-step comparisons; decks from operating points | pll_core holds 510 transistors (below); rates and the whole run's wall time in Cost of the benches |
| L4 | pump: no operating point, dummy 30–40 mV off, Icp 3.6 % low | cp redrawn: binary sink groups by nfin under cascodes, only the steering switch next to the output switched, a replica-set source, a two-stage dummy buffer; `cp` deck | met at every corner: operating point without rshunt at M = 10, 12, 15; Icp within 0.32 % (tt) to 0.95 % (ff_hot) of M·Iu over VCTRL 0.25–0.45 V; UP/DN within 0.08 % (tt) to 0.70 % (ss_hot); dummy within 2.14 mV |
| L5 | the loop bench's Kosc read VREF's drift | bench loop: Kosc from two FLL runs that differ only in VCTRL (±25 mV), read after VREF settled, with the converter's mean current on VREF at the operating point; codes the bench chose printed as `*_input` | measured (CI run of this issue): Kosc 2.92 GHz/V at tt, 2.65 at ss_hot, 3.07 at ss_cold, 2.63 at ff_hot against 3.0–4.5 (`pll:spec:fll_kosc`); VTUNE inside VL..VH by 25 to 87 mV where the FLL runs completed |
| L6 | schematic writers | the writers and the `schematics` target are retired; every leaf's `.sch` is its source, edited directly | done |

## Devices in pll_core (L3)

Transistor instances in each leaf's netlist (`build/LEAF.spice`), lean leaves against the first cut:

| leaf | lean | first cut |
|---|---|---|
| pfd | 56 | 76 |
| cp | 56 | 278 |
| lf | 1 | 1 |
| bias | 42 | 64 |
| gm | 10 | 31 |
| f2v | 84 | 296 |
| integ | 29 | 161 |
| ring | 40 | 115 |
| wcomp | 33 | 60 |
| div2 (×3) | 39 | 39 |
| cnt | 80 | 198 |
| buf (output) | 8 | 8 |
| buf (×4, the converter's clock drivers) | 32 | — |
| **pll_core** | **510** | 1327 |

The converter's four clock lines each carry about 1680 fins of switch gate (about 115 fF), which a
div2 output cannot swing at 1.5 GHz; osc_block drives each through a `buf` leaf. The architecture's
block list names no clock driver: an interim, in the pending list as `clock_drivers`.

## Cost of the block decks

Lean leaves, one thread, from the block-deck runs of this round (`signoff sim`, CPU seconds as
ngspice's `rusage` or the run's user time):

| deck | devices | points | CPU s: tt / ss_hot / ss_cold / ff_cold / ff_hot | half-step comparison at tt |
|---|---|---|---|---|
| bias | 42 | 23,668 (0.1 ns max) | 13–16 / 11 / 14 / 14 / 13 | 0.05 ns: 40,963 points, 26 s; step error −0.00914 against −0.00903 %, droop −0.586 against −0.586 %, ripple 1.111 against 1.111 mV |
| gm | 50 (five copies) | DC and noise only | 0.5–1.1 a corner | none (no transient) |
| cp | 224 (four pumps) | 4,157 (10 ps max) | 10.8 / 10.4 / 13.5 / 9.6 / 8.4 | 5 ps: 8,154 points, 14.9 s; turn-on 5.19 against 5.24 ps, ripple 4.7 against 4.4 µV, net charge −1.13 against −1.34 % of a pulse |
| pfd | 56 | 40,224 (1 ps max) | 23.5 / 21.8 / 20.0 / 20.9 / 23.9 | 0.5 ps: 80,223 points, 55 s; reset 31.64 against 31.69 ps |
| ring | 50 | 144,512 (1 ps max, 64 transients) | 134 / 168 / 142 / 150 / 178 | 0.5 ps: 289k points, 259 s; all figures within 0.1 % |
| wcomp | 33 | 21,018 | 9.3 / 7.7 / 8.2 / 7.9 / 7.0 | none recorded (DC ramps) |
| cnt | 84 | 98,163 + 35–40k (search), 1 ps max | 169 / 178 / 146 / 178 / 215 | 0.5 ps: 61,380 points, 96 s against 32,134, 48 s; same counts, tfb 10.628 against 10.638 ps |
| div2 | 51 | 5,319 + 28,676 + 26,375 | 52 / 39 / 39 / 46 / 42 | 0.5 ps: 115,458 points, 104 s; delays within 0.03 ps |
| f2v | 420 (five copies) | 5,475 (1 ps max) | 37–74 a corner | 0.5 ps: 10,818 points, 61 s; packet 151.23 against 151.26 fC |
| integ | 87 | 12,032 (0.5 ps max) | 11–20 a corner | 0.25 ps: 24,032 points, 30 s; identical figures |
| fll | 330 | 20,343 (2 ps, 0.83 ps in the spread window) | 152 (tt), 161 (ss_hot), 335 (ff_cold, 1 ps) | 1 ps / 0.42 ps: 40,643 points, 236 s; f 6.1603 against 6.1605 GHz, Kosc 6.563 against 6.562 GHz/V, spread 1.80 against 1.82 ps |

## Cost of the benches (R8, L3)

Counted devices, time points and ngspice CPU seconds of every deck of benches `loop` and `settle`,
one thread a run, from the CI run of this issue on a clean clone (`bash .ci/run` of commit 12a37db,
2026-12-20 23:29 to 2026-12-21 01:04, see the README's results), as `devices_DECK`,
`cost_DECK_points` and `cost_DECK_cpu_s` in each bench's log. The ten runs (two benches, five
corners) went side by side (`signoff run -j 10`) on the eight cores, so each run's CPU seconds are
its own, its wall time about a quarter longer. Decks that start from an operating point have an
`_op` deck of one point (not listed). "—": the deck did not run at that corner (the bench took
another band, or stopped earlier). Decks ending `_2` or `_seeded` are retries.

Bench loop:

| deck | devices | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| ring_b0 | 63 | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 1 s |
| ring_b1 | 63 | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s |
| ring_b2 | 63 | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s |
| ring_b3 | 63 | 1,351 pts, 3 s | 1,351 pts, 1 s | — | 1,351 pts, 2 s | — |
| ring_b4 | 63 | 1,351 pts, 3 s | 1,351 pts, 2 s | 1,351 pts, 2 s | — | — |
| ring_b5 | 63 | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | — | — |
| ring_b6 | 63 | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 3 s | — | — |
| ring_b7 | 63 | 1,351 pts, 2 s | — | — | — | — |
| div_delays | 119 | 4,691 pts, 9 s | 4,691 pts, 10 s | 4,691 pts, 9 s | 8,654 pts, 15 s | 4,691 pts, 10 s |
| ring_table_b3 | 63 | 14,126 pts, 21 s | — | — | — | — |
| search_b3 | 198 | 44,549 pts, 138 s | — | — | — | — |
| search2_b3 | 198 | 38,543 pts, 125 s | — | — | — | — |
| fll_lo | 198 | 15,025 pts, 55 s | 15,027 pts, 43 s | 15,025 pts, 43 s | 15,026 pts, 42 s | 15,026 pts, 56 s |
| fll_hi | 198 | 15,025 pts, 52 s | 15,027 pts, 54 s | 15,025 pts, 53 s | 15,026 pts, 51 s | 15,026 pts, 56 s |
| core_pre | 510 | 10,515 pts, 120 s | 10,514 pts, 116 s | 10,514 pts, 124 s | 21,015 pts, 211 s | 10,516 pts, 114 s |
| core_pre2 | 510 | 10,515 pts, 158 s | 10,514 pts, 107 s | 10,514 pts, 116 s | 21,015 pts, 284 s | 14,515 pts, 188 s |
| core_pre3 | 510 | 10,515 pts, 155 s | 14,514 pts, 182 s | 10,514 pts, 146 s | — | — |
| core_40 | 510 | 117,594 pts, 1527 s | 127,267 pts, 1555 s | 121,659 pts, 1601 s | 213,184 pts, 2553 s | 121,250 pts, 1576 s |
| core_40_free | 510 | 98,189 pts, 1301 s | 107,344 pts, 1394 s | 102,289 pts, 1406 s | — | — |
| core_power | 510 | 12,015 pts, 196 s | — | — | — | — |
| ring_table_b5 | 63 | — | 14,126 pts, 19 s | 14,126 pts, 22 s | — | — |
| search_b5 | 198 | — | 44,551 pts, 141 s | 44,549 pts, 139 s | — | — |
| core_pre2_2 | 510 | — | 14,514 pts, 214 s | — | — | — |
| core_pre3_2 | 510 | — | 18,514 pts, 265 s | 14,514 pts, 205 s | — | — |
| ring_b3_seeded | 63 | — | — | 1,351 pts, 2 s | — | — |
| ring_table_b2 | 63 | — | — | — | 14,126 pts, 18 s | — |
| search_b2 | 198 | — | — | — | 44,550 pts, 143 s | — |
| ring_table_b1 | 63 | — | — | — | — | 14,126 pts, 18 s |
| search_b1 | 198 | — | — | — | — | 44,550 pts, 146 s |
| search2_b1 | 198 | — | — | — | — | 38,544 pts, 122 s |
| core_pre_2 | 510 | — | — | — | — | 14,516 pts, 222 s |

Bench settle:

| deck | devices | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| ring_b0 | 63 | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 1 s |
| ring_b1 | 63 | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s |
| ring_b2 | 63 | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s |
| ring_b3 | 63 | 1,351 pts, 2 s | 1,351 pts, 1 s | — | 1,351 pts, 2 s | — |
| ring_b4 | 63 | 1,351 pts, 2 s | 1,351 pts, 1 s | 1,351 pts, 2 s | — | — |
| ring_b5 | 63 | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | — | — |
| div_delays | 119 | 4,691 pts, 9 s | 4,691 pts, 10 s | 4,691 pts, 10 s | 8,654 pts, 16 s | 4,691 pts, 10 s |
| ring_table_b3 | 63 | 14,126 pts, 19 s | — | — | — | — |
| search_b3 | 198 | 44,549 pts, 144 s | — | — | — | — |
| search2_b3 | 198 | 38,543 pts, 128 s | — | — | — | — |
| ring_b6 | 63 | — | 1,351 pts, 2 s | 1,351 pts, 2 s | — | — |
| ring_table_b5 | 63 | — | 14,126 pts, 18 s | 14,126 pts, 18 s | — | — |
| search_b5 | 198 | — | 44,551 pts, 146 s | 44,549 pts, 148 s | — | — |
| settle | 311 | — | 402,992 pts, 2697 s | 402,969 pts, 2714 s | — | 402,967 pts, 2748 s |
| ring_b3_seeded | 63 | — | — | 1,351 pts, 2 s | — | — |
| ring_table_b2 | 63 | — | — | — | 14,126 pts, 22 s | — |
| search_b2 | 198 | — | — | — | 44,550 pts, 138 s | — |
| ring_table_b1 | 63 | — | — | — | — | 14,126 pts, 17 s |
| search_b1 | 198 | — | — | — | — | 44,550 pts, 141 s |
| search2_b1 | 198 | — | — | — | — | 38,544 pts, 125 s |

pll_core on transistors (510 transistors) runs at about 6 s of CPU a ns at 2 ps steps at tt (the
40-cycle deck: 117,690 points, 1,195 s for about 180 ns in a bench run of this issue before the
last leaf changes), within the 10 s budget. 3.3 and 5 ps steps end in "Timestep too small" on these
leaves; the pre-run at 2 ps against 1 ps gave FB periods of 3886.64 and 3886.07 ps (10,515 against
21,015 points); the FLL runs at 4 ps against 2 ps gave f within 0.04 % and Kosc 2.9987 against
3.0026 GHz/V; the ring deck at 2.5 against 1.25 ps, frequencies within 0.09 %. No half-step run of
the settling deck was made (pending `cost_budget`).

Whole `signoff run` (R8): 95 minutes of wall time on 8 cores (the spec check, 5700 s), against the
60-minute budget: the ten runs went side by side, and the two at ff_cold reached their 95-minute
limit (its transistor decks needed 1 ps and 1.25 ps steps there, the 40-cycle twin and the settling
deck); the other eight ended by about 00:50. The whole CI run took 95 minutes (`.ci/run`, 23:29 to
01:04). Pending: `cost_budget`.
