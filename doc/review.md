# Review table and cost

## Design review of the architecture: what covers each row

Each row of the design review of the architecture (rows R1–R8, P1–P2), with the test or run that
covers it here, or "owed" with its row in `signoff/pending`.

| # | case | covered by | status |
|---|---|---|---|
| R1 | peaking at ff_cold with fz = fc/5 | bench model rows `peaking_n20/n30` (the sampled model with the corner's measured Icp, R, C1, C2, Kosc, PFD delay and FLL pole); pytest of the peaking formula (tests/test_pllmodel.py: R·C 0.72 and 1.32, Kosc ±8 %: 1.223 dB worst, f−3dB 2.19–2.73 MHz, against the review's 1.24 dB and 2.25–2.83) | met (CI run of commit 5b00706): 1.054 dB (tt), 0.931 (ss_hot), 1.116 (ss_cold), 1.208 (ff_cold), 1.093 (ff_hot) at N = 20 |
| R2 | FLL bandwidth window over corners | bench osc rows `fll_bw`, `fll_overshoot` (frequency-step responses at N = 20, 24, 30); bench model's FLL step | bandwidth met (CI run of commit 5b00706): 94.9 MHz least (ss_hot); overshoot open: 21.47 % (ff_cold), 21.0 (ff_hot), 17.3 (tt) at N = 20 in band 0 against 10 (`pll:spec:fll_overshoot`) |
| R3 | jitter budget by source | bench model row `jitter` (benches/noise.py: `.noise` at the cycle's bias points, the ring's impulse sensitivity from 25 kicks in one transient), each source's share printed | open (CI run of commit 5b00706): 27.9–48.6 ps estimate against 5; VREF 19–41 ps and the offset source 19–28 ps against budgets of 0.5 and 2.0 (`pll:spec:jitter`). The shares are computed at N = 24, the searched code, not at N = 20 as the review asks (noise decks run by hand at N = 20 gave the same ranking: VREF 15–31 ps, offset 12–19 ps, first-order check) |
| R4 | trim residual, VCTRL at the window edge | bench osc project rows `osc_trim_residual`, `osc_vctrl_margin` at N = 20, 24, 30; bench pump over VCTRL's window | CI run of commit 5b00706: met at tt, ss_cold, ff_hot (1.82–2.27 %, margin 45–68 mV); 3.38 % at ss_hot; ff_cold sits at code 15, the end of the trim range (6.52 %, margin −4.78 mV): pending rows |
| R5 | band steps and overlapping inner windows | bench osc project rows `osc_inner_overlap`, `osc_drift_room`; cocotb case band_toggle_r5 (bench logic) | CI run of commit 5b00706: inner overlap met at every corner; drift room −0.30 % at ss_cold (open, `pll:spec:osc_drift_room`); cocotb: one band change after reaching band b+1, then none (met) |
| R6 | sign across SUM | bench loop: FLL released from reset settles inside VL..VH; Kosc from two FLL runs at VMID ∓ 25 mV, read after VREF settles (project rows `fll_kosc`, `fll_reset_window`); pytest rejects a swapped sign | CI run of commit 7807793: VTUNE settles inside VL..VH by 27.24 (ss_hot) to 87.30 mV (tt) at four corners; Kosc reads 2.54 to 2.95 GHz/V there, positive, below the 3.0 of `pll:spec:fll_kosc`; bench loop stops later at ff_cold, so that corner's figures (3.19 GHz/V, 87.37 mV, printed) are not taken |
| R7 | gain ratio at the supply limits | goal `osc_gain_ratio` on rows `osc_gain_max`/`osc_gain_min` | missed (CI run of commit b670d71; `osc_gain_ratio` in the pending list): 3.3351 GHz/V (ff_cold) over 2.4795 (ss_hot) = 1.3451 against 1.3 |
| R8 | CI time | counted devices, points and CPU seconds below; the whole run's wall time | over budget: the clean-clone CI run of commit b670d71 took 61.6 minutes alone on 8 cores (the spec check 3430 s, the faults 227 s, the benches 23,394 s of CPU), against CI's 120 minutes and the sign-off run's hour; the same decks took 104.8 minutes in the run of commit 97c4150 and 162 in that of commit d96ff01, on days when this machine ran them at 57 % and 35 % of that speed; bench loop's 40-cycle deck is the longest chain and ended that run with cores idle; see Cost of the benches (`cost_budget` in the pending list) |
| P1 | converter sawtooth on VTUNE | bench loop row `deterministic_jitter` | measured on transistors (L1 below); open: `pll:spec:deterministic_jitter` |
| P2 | divider slower than the ring: latch-up | div2 block deck against the ring's highest frequency; cocotb watchdog (bench logic case watchdog_dead_ck8); bench osc project row `osc_p2_recovery` (band 7, VTUNE at VDD, then the watchdog's band 0, FRST and release on transistors) | div2 toggles at 28 GHz and above at every corner against 12.55 GHz, the ring's highest; cocotb watchdog met (fires 133 cycles after CK8 stops, relock 1182 cycles later); the transistor run cannot provoke a stop (D2 follows the ring at band 7 and VTUNE = VDD) and recovers at tt, ss_cold and ff_cold; at ss_hot and ff_hot f still moves more than 1 % in the 12 ns read (open, `pll:spec:osc_p2_recovery`, CI run of commit 5b00706) |

## Second review cases: what covers each

| case | what | covered by | status |
|---|---|---|---|
| 1 | lock from reset with VREF's settling | bench model row `lock_time`: cocotb drives the Verilated RTL against the model's analog, a reference cycle a step, from reset (FAST held for VREF's measured settling from the bias deck), N = 20..30 | met (CI run of commit 5b00706): 5.06–5.68 us against 12 over N = 20..30 at the five corners |
| 2 | start-up from FRST with no initial conditions | bench osc project rows `osc_case2_start`, `osc_case2_settled` | CI run of commit 5b00706: VTUNE inside VL..VH at every corner (6.7–100.2 mV); settled only at ff_hot: f 10–32 % from f(VMID) at the 16 ns read at the other four, a slow SUM node (open, `pll:spec:osc_case2_settled`) |
| 3 | re-trim after a change of N | bench logic cases n_change_locked, n_change_before_lock (N 24 -> 30 -> 20 while locked: re-trim gives codes 8 and 6, each the nearest for its M; relock 4.67 and 4.72 us) | met |
| 4 | band chosen at one temperature extreme and kept at the other | bench osc project rows `osc_case4_fll_bw`, `osc_case4_overshoot` | met (CI run of commit 5b00706): 107.9–298.9 MHz, overshoot 3.8–6.3 % |

## Review of the logic, model and corners landing: what covers each row

| # | case | covered by | status |
|---|---|---|---|
| T1 | jitter 28–49 ps from the references' noise | bench model row `jitter`, each source's share printed | open (`pll:spec:jitter`): 37.04 ps at tt in the run of bench model on commit f87bfd3 |
| T2 | pump UP/DN mismatch 57–90 %, static phase error 25–68 ps | cp redrawn: UP matched to DN by the dummy loop (its amplifier closed on the dummy branch), the replica chain removed, the amplifier's pair in eight instances a side (54 transistors); bench `pump` rows `static_phase_error`, `pump_updn_mismatch` at five corners over 32 seeds, the bias's output mirror among the seeded devices, Icp's spread and the bandwidth it gives printed | UP/DN mismatch met at every corner, 3.3–4.6 % worst (runs on commits 2d4cc66 and 7643880); static phase error open (`pll:spec:static_phase_error`): 31.8 ps at ss_cold, 13.7 at ff_hot, from the dummy amplifier's offset carried by the pump's source nodes, doubled where the bias mirror sets Icp low (`budget_icp_spread`) |
| T3 | FLL overshoot and delay | bench osc rows `fll_bw`, `fll_overshoot`; bench loop `fll_kosc`, `model_fll_step`; bench model `bw_n20/n30` | open (pending rows of the same names) |
| T4 | settling from VCTRL preset to VMID | bench `settle` starts from the codes and the FLL runs' lock voltages, FRST not pulsed, REF 100 ps off; a slipped cycle names itself | the preset and the start were redone for design review U3: see T4 under the review of the PFD, pump and settling landing |
| T5 | PFD race, 1–2.5 ps steps | pfd redrawn (40 transistors): an armed latch and an output gate a side, the reset acting on the latch only; bench `pfd` at five corners at 5 ps with its half-step record, dead-zone sweep and complements' skew; decks through it with chgtol at 1e-18; bench loop and settle at ff_cold | the pfd deck runs at 5 ps at every corner and at four points between them; bench loop ran to its end at ff_cold (commit 317005a: correction 0.0385, count 0, period spread 2.320 ps); pll_core decks still need 1.5 ps at ff_cold (`budget_pfd`); the settling deck's operating point fails at ff_cold |
| T6 | dividers' operating point through floating TSPC nodes | reset pin RST on div2 and cnt from FRST; decks div2, cnt and fll without a node shunt at five corners and two points between them; the blocks' shortest benches at the crossings (below); row benches at points between the corners (below) | dividers met; crossings: see below and `crossings_breaks` |
| T7 | parts of the check not built | planted fault `c2_decimal` (the filter's C2 ten times too large) on bench model's row `peaking_n20`, run in CI; the other items are pending rows (`calibration_fail_case`, `icarus_reset_test`, `fault_layout`, `tests_cases`, `design_review_table`) | partly built |
| T8 | style | owed before the release | open |

## Review of the PFD, pump and settling landing: what covers each row

| # | case | covered by | status |
|---|---|---|---|
| U1 | Icp over 32 seeds, σ 44.6 % | bias: IBIAS is (VDD − VH) over Rb through a regulated pass device, the amplifier's pair in 16 instances a side; cp: one one-fin instance an Iu at every level of the reference and the sinks; bench pump seeds every instance of bias and cp, each pump on its own seeded bias, and prints σ(Icp)/Icp and the bandwidth's ratio to nominal at the lowest and highest seed's Icp; project row `icp_spread` (6 %) | met at the five corners: 4.07–4.70 % (runs of bench pump on commits a06c4b6 and a4dec06), bandwidth 0.877–1.075 of nominal over the seeds at tt (run of bench pump on commit 4a2ce65) |
| U2 | static phase error 14–32 ps from the source nodes' charge | cp: groups selected at their cascode gates, NW3..NW0 gone (NS 25 fins of drain), the dummy amplifier's tail from the reference's lower devices over 32k, its loads over 150k (gm·R about 2.5); bench pump rows `static_phase_error`, `pump_updn_mismatch` | met at the five corners: 3.30–8.55 ps, UP/DN 1.62–1.91 % (same runs); the sink's headroom at VCTRL = 0.25 V stays open (`budget_cp_headroom`) |
| U3 | the gate line integrates Io's excursion through FRST; the settling start drifts | bias: VMID follower on a 58–117 µA tail; gm: the units' gates on 2 pF behind 81 kΩ bypassed by FAST, which the sequencer holds for 20 reference cycles after every release of FRST (cocotb cases reset_sequence and watchdog_dead_ck8); bench oscdrift prints f's drift at fixed VCTRL from 100 to 600 ns after release (`osc_frst_drift_abs_pct`); bench settle takes the slow nodes from an operating point with FRST low and prints their drift over its last 10 ns | drift within 0.1 % at every corner: 0.0106 % (ss_hot) to 0.0587 % (ff_cold), 0.0613 % at ff_cold with 0.68 V and 0 °C (runs of bench oscdrift on commits 358bf25 and a6009e8); the deck no longer stops at ff_cold (div2's stack nodes now carry their wire load); row `osc_frst_drift` reads it in the sign-off run, met at the five corners in the CI run of commit 2ac9287: 0.0590 % (tt), 0.0103 (ss_hot), 0.0436 (ss_cold), 0.0623 (ff_cold), 0.0296 (ff_hot), 938-1193 s of CPU a corner; with the stretches between the reads at 10 ps, 0.0451 % (tt), 0.0166 (ss_hot), 0.0404 (ss_cold), 0.0524 (ff_cold), 0.0340 (ff_hot) and 0.0551 at ff_cold with 0.68 V and 0 °C, 465–786 s of CPU a corner (runs of bench oscdrift on commit 3f84711) |
| U4 | the dividers' reset drains the collecting plate | f2v: an NMOS on FRST (192 fins) holds GMO 88–169 mV below VREF in reset; the f2v deck's copy in reset prints that drop at the largest GMO current; bench osc rows `osc_p2_recovery`, `osc_case2_settled` measured again | the collecting plate no longer drains (0 V before); the next plate, P2, still enters its first window after release uncharged and drains GMO below 1 mV for about 0.5 ns (hand runs of the drift deck, tt and ff_cold; design failures, f2v); `osc_case2_settled` 1.72–5.96 % (was 8.8–31.2 %) and `osc_p2_recovery` met at ss_hot only, both open (CI run of commit be74ae5) |
| U5 | r1_decimal's text claimed a tenfold crossover | the patch's text: the crossover C2 alone sets, 4.2–4.7 MHz, 2.3–2.6 times; since commit 528effd the fault is aimed at bench lf's row `lf_zero`, and its text gives the zero's tenfold fall (−90.0 % at the five corners in a faults run on that commit) | mended |
| T4 | settling from a start off lock | bench settle: VCTRL's preset from runs of the block at held VCTRL that go on while their frequency still moves, within 0.05 % of N·fref (`settle_start_ferr_pct`), the slow nodes from the operating point with FRST low; bench loop's decks take the same slow nodes | `settle_n24` met at the five corners in the CI run of commit 5ef465c: 12.49 ps (tt), 16.51 (ss_hot), 4.90 (ss_cold), 3.70 (ff_cold), 3.16 (ff_hot), starts −0.023 to +0.038 % off (1.21 ps at tt and 15.50 at ss_hot on commit b80042e, before div2's stack nodes took their wire load); 71.65 ps at ss_hot with 90 °C before the first preset run took 150 ns (commit c737c6f), 19.75 ps after (run of bench settle on commit 528effd); bench loop's twin still runs at every corner, beside its stepped deck since commit 528effd, with the off increments started at their running level (free drift 152.3 ps at ss_hot and 59.6 at ff_hot, runs of bench loop on commit 528effd), with FAST held low through its decks too (free drift −9.6 ps at tt and 204.6 at ss_hot, run of bench loop on a test branch, not kept; with FAST as the sequencer drives it, free drift over the 40 cycles 12.5, −2.1 and 19.9 ps at tt, ss_cold and ff_cold, 216.8 and 136.7 ps at ss_hot and ff_hot; correction_n24 0.035–0.106, model_phase_step 1.5–2.2 %, the same CI run) |

Lesser points: bench pfd takes leads of 0.6, 1.5 and 3 ns both ways and a missing FB edge (width
error within +2.6/−4.3 ps, one pulse each, no extra pulse, at the five corners and the crossings);
div2's reset device N15 is 3 fins (D in reset within 14 mV of VDD since the stack foot N19, V5); the gm leaf's unused VMID pin is removed
and its gate line's comment gives its settling time; the pfd, lf, integ, cp, bias, gm, f2v and fll
decks name `rscale` and `cscale` alone once, so the crossings run through `signoff sim --at`; bench
model's impulse-sensitivity deck starts from an operating point with the ring's stages at a known
phase (no node shunt, no kick). The stop at 16 ns was not reproduced at 18 points between the
corners with the old start; bench model with the new start ran to its end at tt, ff_cold at 0 °C,
tt at 85 °C and ss_hot at 0.68 V (commit c1cccb3).

### The blocks' shortest benches at the crossings

Each block deck once at four crossings of the specification's ranges, outside CI, through
`signoff sim signoff/pll.toml DECK --corner C --at NAME=VALUE` (the command takes several `--at`;
each crossing sets only what differs from its corner). The decks name `rscale` and `cscale` alone
once, so the command takes them even where only their leaves use them (the ring leaf's R and C, the
cp leaf's capacitors under pfd); decks ring and pfd do since commit e34a6bc and ran there at all
four crossings, with the corners at 0.15 fF on the same commit beside them (ring 103–112 s of CPU a
crossing, pfd 47–56 s). Runs on commits 1c7277f (lf, integ, div2, cnt, wcomp, buf), e34a6bc (pfd,
ring), 47588c7 (bias), a06c4b6 (cp) and b3054c4 (gm, f2v); the earlier runs of commits 21accee and
c68c9e2 used hand-edited copies of the decks and are replaced. div2, cnt, wcomp and buf have no R
or C, so X1, X3 and X4 are their corners.

| crossing | corner | `--at` | VDD | temperature | R, C |
|---|---|---|---|---|---|
| X1 slow and cold, passives fast | ss_cold | rscale=0.85 (cscale 0.85 is the corner's) | 0.665 V | −40 °C | ×0.85, ×0.85 |
| X2 fast and hot at low supply | ff_hot | vdd=0.665, rscale=1.15, cscale=1.15 | 0.665 V | 125 °C | ×1.15, ×1.15 |
| X3 slow and hot, passives fast | ss_hot | rscale=0.85, cscale=0.85 | 0.665 V | 125 °C | ×0.85, ×0.85 |
| X4 fast and cold, passives slow | ff_cold | rscale=1.15, cscale=1.15 | 0.735 V | −40 °C | ×1.15, ×1.15 |

| block | X1 | X2 | X3 | X4 |
|---|---|---|---|---|
| pfd | met: reset 33.54 ps (the corner 33.43), large leads and the missing edge one pulse a side, width error −2.89 to +2.05 ps | met: 29.48 ps (the corner 27.54) | met: 39.78 ps (the corner 39.62), width error −4.03 to +2.81 ps | 23.08 ps against 25 (the corner 23.16) |
| lf | zero 356.5 kHz (R·C1 +0.03 %) | 194.8 kHz | 356.5 kHz | 194.8 kHz |
| integ | β·GBW 2.08 GHz | 1.08 GHz | 0.72 GHz | 3.32 GHz against 3.75 |
| div2, wcomp, buf | as ss_cold | met (D in reset 0.519 V, fmax 30 GHz) | as ss_hot | as ff_cold |
| cnt | as ss_cold | met (counts 10, 12, 15; fmax 24 GHz) | as ss_hot | as ff_cold |
| ring | met: inner windows 3.28–10.74 GHz, least overlap 47.4 %, fine gain spread 1.92 (the corner 45.7 %, 1.95) | met: 3.56–9.11 GHz, overlap 25.8 %, spread 1.84 (the corner 27.1 %, 1.91) | met: 3.81–10.32 GHz, overlap 37.9 %, spread 1.85 (the corner 34.8 %, 1.84) | met: 3.41–9.39 GHz, overlap 32.2 %, spread 2.13 (the corner 36.8 %, 2.03) |
| bias | IBIAS −0.76 %, start-up 228 ns | IBIAS +0.56 % (was +7.4 %), IBGM +5.10 %, start-up 310 ns | IBIAS −1.20 % over its pin, IBGM −4.85 % over its pin | start-up 318 ns against 0.2 µs |
| cp | UP/DN 0.04 %, sink at 0.25 V −0.65 % | Icp at M = 10 +1.43 % against 1 (off groups leak) | sink at 0.25 V −2.85 % against 1 | met |
| gm | Io −8.11 %, noise 5.90 nV/√Hz | noise 8.85 nV/√Hz against 8 | Io −14.26 %, noise 8.18 nV/√Hz, compliance 11.1 % | met (noise 6.21) |
| f2v | trim range 1.28 against 2.0, hold 169 mV | 1.51, hold 108 mV | 1.37, hold 151 mV | 1.63, hold 118 mV |
| fll | not run in this round | not run | not run | not run |

### Row benches between the corners

| bench | point | run | result |
|---|---|---|---|
| osc | ss, 0.72 V, 0 °C, R ×0.9, C ×1.1 | commit f87bfd3, 863 s of CPU | reached its end; `fll_overshoot` 31.43 %, `osc_p2_recovery` 0, `osc_case2_settled` 26.98 %, the other rows met |
| model | tt, 0.68 V, 85 °C, R ×1.1, C ×0.9 | commit f87bfd3, 277 s | reached its end; `bw_n20` 1.865 MHz, `jitter` 42.0 ps, the other rows met |
| pump | ss_cold at 0 °C | commit d00aeeb | reached its end; static phase error 20.98 ps, UP/DN mismatch 5.18 % |
| pfd | tt at 60 °C, ss_hot at 0.68 V, tt with R ×1.1, ff_cold at 25 °C | commit 106868d | met (reset 30.9, 39.2, 29.8, 25.1 ps) |
| div2, cnt, fll | tt at 60 °C, ff_hot at 0.68 V | commit df2f3ec | reached their ends; fll overshoot 21.9 % at ff_hot, 0.68 V |
| pump | ss_cold at 0 °C | commit a4dec06, 661 s | reached its end; static phase error 8.13 ps, UP/DN 1.58 %, σ(Icp) 4.50 % |
| model | tt at 85 °C; ss_hot at 0.68 V; ff_cold at 0 °C | commit c1cccb3, 243–327 s | reached their ends; jitter 39.3, 47.5, 29.6 ps (open), `bw_n20` 1.85–1.88 MHz at tt 85 °C (open), the other rows met |
| bias, div2 | tt at 60 °C, 0.68 V, R ×1.1 (bias); tt at 85 °C, 0.68 V (div2) | commits 47588c7, 0b51ce4 | met |
| oscdrift | ff_cold at 0.68 V, 0 °C | commit 358bf25, 985 s | met: drift 0.0613 % |
| oscdrift | ff_cold at 0.68 V, 0 °C | commit 3f84711, 465 s | met: drift 0.0551 % |
| fllhold | X2 (ff, 0.665 V, 125 °C, R and C ×1.15) | commit 9e2c8b2, 1105 s | met: the off plates' two starts within 0.0084 % |
| div2 | ss_cold at 0.68 V | commit eccc62b, 63 s | met: D in reset 0.670 V at its lowest, toggles at 30 GHz |
| settle | ss_hot at 90 °C | commit c737c6f, 1992 s | reached its end; `settle_n24` 71.65 ps against 20 with the start 0.0092 % off: the block drifts −620 ppm over 100 ns at fixed VCTRL there (design failures, bench settle); open (`settle_between_corners`) |
| settle | ss_hot at 90 °C | commit 528effd (first preset run 150 ns) | reached its end; `settle_n24` 19.75 ps against 20, start −0.022 % off |
| osc, loop | none between the corners in this round | | not run: their runs at the corners took the time |

## Review of the current-path landing: what covers each row

| # | case | covered by | status |
|---|---|---|---|
| V1 | the trim's off increments floated on leaking switches, so f at fixed VCTRL followed leakage and the plates' start | f2v: each off increment's bottom plate tied to its top plate by a 4-fin pmos_slvt whose gate is its bit, the increment switches nmos_rvt, the 10 MΩ bleeds removed; integ: each off Cint increment's plate tied to VTUNE the same way; block deck `fllhold` (the fll deck's FLL at VCTRL = VMID for 200 ns, the off plates started at 0 V and at their top plates), run by hand: 1105–2186 s of CPU a corner is too long for a row; bench loop no longer carries the plates | met (runs of deck fllhold on commit 9e2c8b2): the two starts agree within 0.0057 % at ss_hot, 0.0075 % at ff_hot, 0.0071 % at tt and 0.0084 % at X2 against 0.01 %, and within 0.0023–0.0035 % over 180–200 ns; f moves +0.005 to +0.018 % from 20–40 to 180–200 ns (−2640 ppm over 60–80 ns before); the rest of the difference is the transconductor's gate line with FAST low. ss_cold and ff_cold were not run |
| V2 | bench loop started its 40-cycle decks inside the block's start-up, and the twin ran at every corner | bench loop: the slow nodes (the bias, VREF, VMID, IBGM, the gate line) from a held run of pll_core_beh with FAST high for 150 ns, beside the model's block runs; the block held at VCTRL on pll_core_held (the detector's inputs tied high) at the default chgtol from its operating point with FAST high for the first 40 ns, on to 72 ns in runs that end a whole number of reference periods from the operating point, then until FB's last eight periods agree within 0.05 %, the 40-cycle deck's reference their mean; after a retune (every corner's first hold reads FB 0.5–1.0 % fast) the holds go on from the first hold's end at the new code and VCTRL, FAST still high, the filter's C1 set to the new VCTRL; the free drift predicted from FB's periods, carried on through the loop model with the bench's block figures, printed over the 40 cycles and over the model comparison's ten (`loop_drift_predicted_40_ps`, `loop_drift_predicted_cmp_ps`, the open-loop figures beside them); the off-increment run removed; the twin over the comparison's ten cycles only, beside the stepped deck, at every corner, since the check below shows the prediction missing the free run; `err_ratio_40` read on the stepped run itself | open (`loop_steady_start`). With the holds going on after the retune (runs of bench loop on commit 54b6cad) the twins over the comparison's ten cycles read −1.08, −5.31, −0.35, −1.35 and −1.08 ps at tt, ss_hot, ss_cold, ff_cold and ff_hot against predictions of −1.73, −0.01, −1.81, −1.03 and −0.62 ps, and every loop row met before is met. Prediction against the twin forced over the 40 cycles (runs of bench loop with LOOP_TWIN=1 on commit 898713b, outside CI), predicted / twin over 40 cycles and over the comparison's ten, in ps: tt −6.77 / +0.47 and −1.17 / −1.52; ss_hot +2.13 / −8.39 and +0.35 / −5.75; ss_cold −11.72 / −0.28 and −2.00 / −0.47; ff_cold −8.16 / +0.26 and −1.47 / −1.29; ff_hot −3.13 / −1.67 and −0.53 / −1.42. The prediction misses in sign at ss_hot, where the free error falls like an exponential to about −10.5 ps with a time constant of about ten cycles (0.24, −2.50, −4.59, −6.22, −7.44, −8.25, −8.99, −9.65, −9.98, −10.08, −10.26 ps every fourth cycle): the loop settling to its static phase offset from a start with REF on FB's edge, which a hold with VCTRL on a source cannot show (−10.37 ps on commit b8b0e45 too). In those runs: err_ratio_40 0.0795, 0.5117, 0.1479, 0.0497 and 0.1384 on the stepped run (0.0798, 0.0690, 0.1186, 0.0377 and 0.0398 less the twin), model_phase_step 1.869, 5.255, 1.436, 2.101 and 2.521 %, count 0, period spread 2.154, 2.104, 2.127, 2.094 and 2.357 ps (tt, ss_hot, ss_cold, ff_cold, ff_hot); without the twin, model_phase_step at ss_hot would take the −5.75 ps as well, about 29 % of the step. The 40-cycle decks took 2614–2948 s of CPU and the forced twins 2351–2701 s. Owed: REF started at the loop's static phase offset, so the free run starts steady and the twin can go. Before: the clean-clone run of commit 4bf339a (FAST falling inside the 40 cycles) predicted −96.9 to −185.1 ps against twins of −4.2 to +12.3 ps; with the slow nodes from the operating point (commit 8e28d43) the model predicted −9.1, −24.2 and −4.9 ps at tt, ss_cold and ff_hot against twins of −1.47, −9.85 and −2.00 |
| V3 | bench pump's bandwidth read from the Kosc budget | bench pump prints the bandwidth's ratio to nominal at the lowest and highest seed's Icp (`pump_bw_ratio_icp_min/max`), the same Kosc for nominal and seed; the absolute bandwidths, the peaking and `pump_kosc_ghz_per_v_input` are gone | 0.877–1.075 of nominal at tt; rows met there (static phase error 8.668 ps, UP/DN 1.621 %, σ(Icp) 4.46 %; run of bench pump on commit 4a2ce65); the other corners from this landing's CI run |
| V4 | the transconductor's standing current sits in the offset | the transconductor's currents scaled with M and the bandwidth centred by the pump's unit current: owed by the jitter and bandwidth work (rows `fll_kosc`, `bw_n20`, `bw_n30`) | open: not in this landing |
| V5 | div2's reset fights the running clock | div2: stage 3's pull-down N8/N9 on a 6-fin foot N19 driven by RSTB, off in reset; deck div2's reset run prints D's lowest and mean level and D2's supply current | met: D in reset 0.653–0.723 V at its lowest (0.490–0.561 before), its mean at VDD; D2's current in reset 2.97–4.21 µA (6.91–10.78 before); toggle limit unchanged (30 GHz, the deck's top, at four corners, 26 at ss_hot); D2's delay +1.0–1.6 ps (runs of deck div2 on commit eccc62b at the five corners and at ss_cold with 0.68 V) |

The two `tool:` rows are gone: every block deck names `rscale`, `cscale` and `cwire` alone where its
leaves use them, so `signoff sim --at` runs it. Decks ring and pfd ran at the four crossings and
every block deck at 0.30 fF (the wire-load report, "The block decks at 0.30 fF"; runs on commit
e34a6bc, 6112 s of CPU in all). pll_core brings out CK8, UP and DN, and bench loop's decks load each
with 1 fF, the logic's two flip-flop pins and their wire.

## PRESET and the pump

| case | covered by | status |
|---|---|---|
| PRESET left the PFD running, so the pump moved VCTRL and VMID through band search and trim | PRESET holds the PFD in reset; bench preset, row `preset_count` | met: 0.0641 % against 0.5 % at tt |

## Review of the first landing: what covers each row

Each row of the review of the first landing (L1–L6, design review), with the test or run that
covers it. Block-deck figures are from `signoff sim signoff/pll.toml DECK --corner X` runs of the
lean leaves in this round, at the corners named; bench figures are from the CI run named in the
README's results.

| # | case | covered by | status |
|---|---|---|---|
| L1 | converter transfer: packet and gm charge reached SUM by different paths | converter in top-plate form: the gm charge is collected on the slice's own Cf and one switch per slice delivers the net charge to SUM; `fll` deck on the transistor ring and dividers; bench loop row `deterministic_jitter` | open: the four windows are the states of (CK8, CK4), and both bits change at CK4's rising edge with CK8 a D8 delay later, so for 10–20 ps the previous-but-one window shows and a precharged slice's delivery switch closes (design failures, f2v). `fll` deck: 1.82 ps pp of period spread at tt, 1.90 at ss_hot, 2.21 at ff_cold against the 1.5 ps budget; bench loop (CI run of commit 12a37db): 2.706 ps pp at tt, 2.976 at ss_hot, 2.635 at ss_cold against the 3 ps row, not measured at ff_hot and ff_cold. Owed: window clocks in Gray order (a two-flop Johnson counter on D2), `pll:spec:deterministic_jitter` |
| L2 | VREF slewed under the converter's load | bias redrawn: VREF a flipped-voltage follower with 200 pF, Io taken from Vpk = VREF − VMID; `bias` deck 0 → 1 mA step | met at every corner: error 5 ns after the step −0.009 % (tt), −0.29 % (ss_hot), +0.006 % (ss_cold), −0.001 % (ff_cold), +0.12 % (ff_hot) against 0.5 % |
| L3 | cost: 1327 transistors | lean leaves, device counts below; steps by half-step comparisons; decks from operating points | pll_core holds 510 transistors (below); rates and the whole run's wall time in Cost of the benches |
| L4 | pump: no operating point, dummy 30–40 mV off, Icp 3.6 % low | cp redrawn: binary sink groups by nfin under cascodes, only the steering switch next to the output switched, a replica-set source, a two-stage dummy buffer; `cp` deck | met at every corner: operating point without rshunt at M = 10, 12, 15; Icp within 0.32 % (tt) to 0.95 % (ff_hot) of M·Iu over VCTRL 0.25–0.45 V; UP/DN within 0.08 % (tt) to 0.70 % (ss_hot); dummy within 2.14 mV |
| L5 | the loop bench's Kosc read VREF's drift | bench loop: Kosc from two FLL runs that differ only in VCTRL (±25 mV), read after VREF settled, with the converter's mean current on VREF at the operating point; codes the bench chose printed as `*_input` | measured (CI run of commit 12a37db): Kosc 2.92 GHz/V at tt, 2.65 at ss_hot, 3.07 at ss_cold, 2.63 at ff_hot against 3.0–4.5 (`pll:spec:fll_kosc`); VTUNE inside VL..VH by 25 to 87 mV where the FLL runs completed |
| L6 | schematic writers | the writers and the `schematics` target are retired; every leaf's `.sch` is its source, edited directly | done |

## Devices in pll_core (L3)

Transistor instances in each leaf's netlist (`build/LEAF.spice`) after the repairs of design review
U1–U4 and V1–V5, the FAST bypass's dummies and PRESET's hold of the PFD, against the lean leaves before them and the first cut:

| leaf | now | lean leaves | first cut |
|---|---|---|---|
| pfd | 44 (PRESET's clear and arming cut, two a side) | 40 | 76 |
| cp | 119 (one one-fin instance an Iu) | 54 | 278 |
| lf | 1 | 1 | 1 |
| bias | 84 (IBIAS's regulated path; FAST's dummy and its inverter) | 42 | 64 |
| gm | 14 (FAST's dummy and its inverter) | 10 | 31 |
| f2v | 145 (the GMO hold; a tie on each of the 60 trim increments) | 84 | 296 |
| integ | 44 (a tie on each of the 15 trim increments) | 29 | 161 |
| ring | 40 | 40 | 115 |
| wcomp | 33 | 33 | 60 |
| div2 (×3) | 57 (the reset foot N19) | 54 | 39 |
| cnt | 96 | 96 | 198 |
| buf (output) | 8 | 8 | 8 |
| buf (×4, the converter's clock drivers) | 32 | 32 | — |
| **pll_core** | **717** (budget 600, `budget_devices`) | 523 | 1327 |

The corner decks of the command benches evaluate fewer instances of the same circuit: 607, with
each set of identical parallel transistors as one (m = its count), and 477 at a held trim code,
with the trim increments that one source drives as one (benches/spicerun.py; design failures, the
sign-off run and CI's 120 minutes). Bench pump, which seeds every instance, evaluates all 717.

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

### CI run of commit b670d71 (-j 15)

Clean clone, `bash .ci/run` with an empty HOME, alone on the 8 cores, 2026-12-27 12:53:48 to
13:55:21: exit 0 in 3693 s (61.6 minutes), the spec check 3430 s with 33 of 44 items passed and
the 11 others open on the pending list, the faults 3 of 3 in 227 s, the tests 296 passed. The
decks are those of commit 97c4150, and its table of rows equals that run's row for row. The
machine ran the decks at 1.74 times that run's speed (the benches' CPU, 23,394 s against 40,756),
and the benches kept 6.8 of the 8 cores busy over the spec check.

| Bench | CPU a corner (s) | Sum (s) |
|---|---|---|
| loop | 1636-2164 (40-cycle deck 1017-1264, twin 322-362) | 9,925 |
| settle | 955-1105 (settling deck 834-906) | 5,088 |
| osc | 426-610 | 2,689 |
| pump (cells as drawn) | 405-508 | 2,219 |
| preset | 1124 (tt) | 1,124 |
| oscdrift | 155-229 | 892 |
| model | 162-201 | 885 |
| flow | 556 | 556 |
| logic | 16 | 16 |
| all | | 23,394 |

### CI run of commit 97c4150 (-j 15)

Clean clone, `bash .ci/run` with an empty HOME, alone on the 8 cores, 2026-12-27 03:55:00 to
05:39:48: exit 0 in 6288 s (104.8 minutes), the spec check 5876 s with 33 of 44 items passed and
the 11 others open on the pending list, the faults 3 of 3 in 373 s (830 s at -j 10 in the run of
commit d96ff01, on a day of slower decks), the tests 296 passed. The decks are those of commit d96ff01 and every row figure
read as there. The machine ran the decks at about 1.5 times the speed of that day (bench pump,
whose decks did not change: 599-809 s a corner against 1043-1324).

| Bench | CPU a corner (s) | Sum (s) |
|---|---|---|
| loop | 2886-3778 (40-cycle deck 1804-2261, twin 483-698) | 17,743 |
| settle | 1768-2040 (settling deck 1545-1707) | 9,360 |
| osc | 695-1084 | 4,658 |
| pump (cells as drawn) | 599-809 | 3,356 |
| preset | 1681 (tt) | 1,681 |
| oscdrift | 237-390 | 1,620 |
| model | 268-331 | 1,471 |
| flow | 836 | 836 |
| logic | 32 | 32 |
| all | | 40,756 |

The benches kept 6.9 of the 8 cores busy on average: bench loop at ss_hot, ss_cold, ff_cold and
ff_hot is 22nd to 25th in signoff's start order (its first row there, count_n24, follows the
locked table's rows of benches osc, pump, model and settle), and from 78 minutes in, its 40-cycle
decks ran with three to five cores idle. A processor-sharing schedule of these CPU seconds in signoff's start order gives the spec check 97.7
minutes at -j 15 (97.9 measured), 91.9 at -j 10 and 94.3 at -j 24 to 33; with every bench but
loop and settle at nice 10 it gives 87.3 at -j 20 and 88.4 at -j 33, but two clean-clone runs so
were stopped (commits 459dbf8 at -j 20 and 634cf71 at -j 33, the decks saving only the vectors read
back): at -j 20 bench model at nice 10 held its places and bench loop at ff_hot started its holds
only 50 minutes in, and at -j 33 the five loops and five settles shared the eight cores among
sixteen ngspice runs, their 40-cycle decks 3.6-12.0 minutes of CPU in at 47 minutes, while the
finished decks of benches osc and preset had taken 754 and 20 s and bench flow had not begun.
Neither was carried further.

### CI run of commit d96ff01

Clean clone, `bash .ci/run` with an empty HOME, alone on the 8 cores, 2026-12-26 22:35 to
2026-12-27 01:17: exit 0 in 9728 s (162 minutes), the spec check 8844 s with 33 of 44 items passed
and the 11 others open on the pending list, the faults 3 of 3 in 830 s, the tests 296 passed. The
decks are those of commit ab97cbb (trim_instances reads the same paths, checked on that run's 1468
decks), and every row figure read as there: settle_n24 15.97, 14.66, 13.71, 1.47 and 1.82 ps (tt,
ss_hot, ss_cold, ff_cold, ff_hot), err_ratio_40 0.132, 0.502, 0.091, 0.096 and 0.109,
det_jitter_pp 2.157, 2.107, 2.117, 2.092 and 2.342 ps, model_phase_step 1.64, 2.57, 2.02, 4.10 and
4.73 %, count_n24 0, preset_count 0.0585 % at tt, the setup and hold slack 168.07 and 18.91 ps.

| Bench | CPU a corner (s) | Sum (s) |
|---|---|---|
| loop | 4690–5986 (40-cycle deck 2876–3416, twin 935–1072) | 27,789 |
| settle | 2908–3333 (settling deck 2563–2801) | 15,336 |
| osc | 1260–1767 | 7,914 |
| pump (cells as drawn) | 1043–1324 | 5,734 |
| preset | 3186 (tt) | 3,186 |
| oscdrift | 490–756 | 2,890 |
| model | 405–456 | 2,146 |
| flow | 1579 | 1,579 |
| logic | 45 | 45 |
| all | | 66,617 |

Eight cores give 57,600 s of CPU in CI's 120 minutes. A processor-sharing schedule of the CPU
seconds of the run of commit ab97cbb in signoff's start order gives its spec check 142.2 minutes at
-j 10, 141.6 at -j 15 and 139.7 at -j 20.

### Trim increments in groups: CI run of commit ab97cbb

The corner decks read the cells with the converter's and the integrator's trim increments grouped
by the sources on their T pins (477 instances of pll_core at a held code; devices counted as drawn).
Clean clone of commit ab97cbb, `bash .ci/run` with an empty HOME, alone on the 8 cores, 2026-12-26
16:39:12 on: the spec check took 8319 s and ended in ERROR with 31 of 44 items passed, as bench
flow, started last beside the loops and preset, passed its 20-minute time-out (flow_setup,
flow_hold and flow_drc gave no value); the time-outs of loop, settle, flow and logic are raised
since to 150, 130, 60 and 20 minutes, not run again in a whole sign-off run. That day this machine ran
the same decks at about twice the CPU of the run of commit d9c1cd7: bench pump, whose decks read the
cells as drawn and did not change, took 919–1173 s a corner against 457–581 s, and the settling
deck at ss_hot 2544 s for 257,115 points against 1630–1781 s for 255–278k. A deck run twice beside
the CI run (osc_n24 at tt, 12,531 points each) took 144.7 s grouped and 201.6 s as drawn.

| Bench | CPU a corner (s) | Sum (s) | CI run of commit d9c1cd7 (s) |
|---|---|---|---|
| loop | 4404–5957 (40-cycle deck 2670–3132, twin 924–1141) | 26,629 | 15,073 |
| settle | 2942–3304 (settling deck 2544 at ss_hot) | 15,503 | 9,997 |
| osc | 1110–1648 | 7,244 | 4,607 |
| pump (cells as drawn) | 919–1173 | 5,085 | 2,508 |
| oscdrift | 406–583 | 2,361 | 2,086 |
| preset | 2610 (tt) | 2,610 | 1,611 |
| model | 345–449 | 1,998 | 1,400 |
| logic | 45 | 45 | 24 |
| flow | stopped at its 20 minutes | — | 647 |
| all but flow | | 61,475 | 37,306 |

Row figures against the CI run of commit d9c1cd7: settle_n24 15.97, 14.66, 13.71, 1.47 and 1.82 ps
(tt, ss_hot, ss_cold, ff_cold, ff_hot) against 16.84, 16.89, 14.57, 1.80 and 5.39; the trim
residual at tt and ss_hot 1.574 and 1.318 % against 1.591 and 1.318, the VCTRL margin there 60.15
and 77.05 mV against 59.66 and 77.06, the settled start at ss_hot 3.721 % as before; besides bench flow's three items, eleven failed,
all on the pending list, as eleven did in that run.

### Shared decks and merged parallel transistors: CI run of commit d9c1cd7

A deck that another bench has already run at the same corner in the same sign-off run, with the
same text and the same included project files, takes that run's log and output files (195 decks in
this run: the ring's bands, the dividers' delays, the ring tables, the preset searches and the Kosc
pairs among loop, settle and model, and the trim search between osc and oscdrift); the store holds
a copy of every deck's files, 868 MB in this run. The corner decks read the cells with each set of
identical parallel transistors as one instance with m = its count (537 instances for the leaves'
647; bench pump reads the cells as drawn). Device counts stay those of the drawn cells.

Clean clone of commit d9c1cd7, `bash .ci/run` with an empty HOME, alone on the 8 cores, 2026-12-26
09:19:29 to 10:50:31: 5462 s (91 minutes), exit 0, spec check 4993 s, faults 442 s, SIGNOFF OPEN
with 33 of 44 spec items passed (as in the CI run of commit 58a0f24), 292 pytest passed. The last
benches to end were loop at ff_cold and ff_hot, 83 minutes in.

| Bench | CPU a corner (s) | Sum (s) | CI run of commit 58a0f24 (s) |
|---|---|---|---|
| loop | 2556–3288 (40-cycle deck 1548–1815, twin 471–650) | 15,073 | 20,658 (3511–4446) |
| settle | 1891–2135 (settling deck 1630–1781) | 9,997 | 15,265 (2759–3275) |
| osc | 698–1133 | 4,607 | 4,598 |
| pump | 457–581 | 2,508 | 2,302 |
| oscdrift | 359–577 | 2,086 | 3,007 |
| preset | 1611 (tt) | 1,611 | 2,021 |
| model | 249–339 | 1,400 | 1,508 |
| flow, logic | 647, 24 | 671 | 765 |
| all | | 37,953 | about 50,100 |

Row figures against the CI run of commit 58a0f24 (design failures, the sign-off run and CI's 120
minutes): bench pump's and logic's equal; settle_n24, correction_n24 and model_phase_step moved by
up to 3.1 ps, 0.065 and 0.8 points, the trim residual at tt and ss_hot from 1.571 and 1.239 % to
1.591 and 1.318 %, the VCTRL margin there from 60.22 and 78.13 mV to 59.66 and 77.06, the settled
start at ss_hot from 3.646 to 3.721 %, the drift after FRST at ff_cold from 0.0238 to 0.0277 %, the
lock time at ss_hot from 5.072 to 5.584 µs and the reference spur by up to 0.06 dB; every other
row's figure within 0.4 %. No row changed its verdict.

### Bench model's decks side by side (commit 8d6bf17)

Bench model runs its block decks (pump current, filter fit, detector delay, ripple, VREF's
settling, band edges) three at a time beside its ring, search and Kosc pair, then the FLL's step
(whose twin is the Kosc run fll_lo) and the model's figures, and the lock run beside the jitter
decks. `signoff sim signoff/pll.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5` on
commit 8d6bf17, 2026-12-26 06:17 to 06:25: every figure equal to the CI run of commit 58a0f24
(198, 199, 199, 197 and 203 compared at tt, ss_hot, ss_cold, ff_cold and ff_hot). With the step
beside the Kosc pair as well (commit 955573f) the wall time at tt was 200 s against 257 s in that
run's faults, but the step read fll_lo.txt before the pair had written it at ss_cold in a CI run
(design failures, the sign-off run and CI's 120 minutes). The decks are the same; their CPU
depends on what else runs on this machine (model at tt: 276 s in that CI run, 435 s in the runs
above, five corners side by side on a slower machine). The attempts at larger steps in the
40-cycle deck, the settling deck and the holds, which stopped at the detector's latch node or cost
more, are in the design failures.

### Runs of bench preset on commit c31e759

`signoff sim signoff/pll.toml preset --corner tt` on the working tree on commit c31e759 with the
bench added, two decks at a time: 2089 s of CPU in all. Every deck holds pll_core's 717
transistors.

| deck | length | step | points | CPU s |
|---|---|---|---|---|
| bias (BIAS, ring held, FRST high) | 200 ns | 10 ps | 20,008 | 333 |
| held_c7, held_c12 (VCTRL on VMID, detector tied) | 33 ns | 1.5 ps | 22,008 | 302, 280 |
| preset_c7_idle, preset_c12_idle | 33 ns | 1.5 ps | 22,008 | 288, 270 |
| preset_c7_bias, preset_c12_bias | 33 ns | 1.5 ps | 22,008 | 301, 288 |

Half-step comparison (the same bench with every step halved, LOOP_STEP_SCALE=0.5, on the same
tree, stopped before its two counts from BIAS): the held f at code 7 6.34121 against 6.34072 GHz
and at code 12 5.07972 against 5.07942 GHz (0.008 and 0.006 %), the counts from an idle detector
−0.0035 against −0.0036 % and −0.0032 against −0.0044 % from them, VMID after BIAS 0.34959 V in
both, at 1.66 to 2.01 times the CPU.

Between the corners (tt models at 70 °C and 0.68 V, `--at vdd=0.68 --at temp=70`, the same tree):
preset_count 0.0608 % (−0.0028 and −0.0014 % from an idle detector, +0.0549 and +0.0608 % from
BIAS), VMID after BIAS 0.3393 V, 2111 s of CPU.

With the seven decks five at a time (commit dbcc07a, tt) every figure is the same and the bench
took 1891 s of CPU and about 12 minutes beside the tail of a sign-off run.

### Runs of bench loop on commit 54b6cad

`signoff sim signoff/pll.toml loop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5`, the five
corners side by side alone on this machine, 2026-12-25 04:57 to 06:03 (66 minutes); no clean-clone
CI run of this commit was made. CPU a corner: 4929 s (tt, with the power deck beside the 40-cycle
deck), 3759 (ss_hot), 4478 (ss_cold), 4794 (ff_cold) and 4377 (ff_hot); the 40-cycle deck
2204–2519 s, its twin 673–973 s, the slow nodes' run 244–275 s. Rows: count_n24 0, correction_n24
0.0316–0.4950, deterministic_jitter 2.071–2.352 ps, model_phase_step 1.013–2.619 %, power 1.6383 mW
(tt), fll_reset_window 69.35–96.99 mV, met; fll_kosc 2.7472–3.2310 GHz/V and model_fll_step
13.78–29.89 % as before (pending).

With the CPU of the stopped run below for the other benches, these loop figures, bench oscdrift's
564 s at tt (run of bench oscdrift on commit b84da35, beside loop and settle only) taken for every
corner, and bench flow's 603 s, the benches' CPU comes to about 52,900 s (881 minutes): at least
110 minutes on 8 cores, 220 on 4 and 441 on 2, before the faults (652 s of wall time in the CI run
of commit 2ac9287) and the tests.

### Clean-clone run of commit 59dfdbd (stopped)

Clean clone, `bash .ci/run`, empty HOME, 2026-12-25 03:11, alone on this machine's eight cores,
stopped at 04:57 after 106 minutes: benches osc, pump, model and settle had ended at every corner,
bench loop at tt and ss_hot, and the 40-cycle decks of ss_cold, ff_cold and ff_hot, bench oscdrift,
the faults and the tests were still to run. Its loop rows failed (err_ratio_40 14.56 at tt and
12.93 at ss_hot: the filter's C1 left at the first hold's VCTRL, design failures, bench loop), and
commit 54b6cad mends that. CPU a corner, by bench, from each bench's total
`cost_*_cpu_s` line:

| bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| osc | 1322 s, 23 decks, 297k pts | 1324 s, 23 decks, 294k pts | 1293 s, 22 decks, 259k pts | 917 s, 15 decks, 187k pts | 1118 s, 19 decks, 212k pts |
| pump | 749 s, 26k pts | 548 s, 22k pts | 620 s, 22k pts | 703 s, 21k pts | 563 s, 21k pts |
| model | 363 s, 119k pts | 356 s, 120k pts | 393 s, 121k pts | 376 s, 120k pts | 460 s, 134k pts |
| settle | 3190 s, 379k pts (the settling deck 2464 s, 269k) | 2996 s, 362k pts (2327 s, 256k) | 3379 s, 396k pts (2565 s, 277k) | 3277 s, 387k pts (2571 s, 278k) | 3159 s, 381k pts (2393 s, 259k) |
| loop | 4794 s (the 40-cycle deck 2222 s, its twin 754 s, the power deck beside them) | 3660 s (1922 s, 665 s) | not ended | not ended | not ended |

settle_n24 read 14.72, 11.52, 14.52, 1.54 and 3.21 ps (tt, ss_hot, ss_cold, ff_cold, ff_hot), met.
The FLL searches chose the codes of commit b84da35 at every corner (design failures, bench loop).
The same benches of the stopped clean-clone run of commit b84da35 on this machine (2026-12-25
02:36, stopped after 35 minutes to run the commit above) read osc 899–1356 s, pump 503–725 s and
model 396–515 s a corner: osc within 2.6 % of the figures above, pump 3–10 % below them, model
4–42 % above them (at tt the FLL search's second transient, which the search's new start saves).

### Clean-clone run of commit 8d90a0b (stopped)

Clean clone, `bash .ci/run`, empty HOME, 2026-12-23 21:31, stopped at 23:09 after 98 minutes: bench
loop ran its twin beside the stepped deck in a second ngspice process. From about 35 minutes in,
five settling decks and five pairs of 40-cycle decks shared the eight cores; bench settle's deck at
ss_hot was stopped at the bench's 90-minute limit with 2161.8 s of user CPU spent (the whole deck
took 1794-1964 s in the CI run of commit 2ac9287), and no loop or settle bench had ended. Bench
model took 256-360 s and bench osc 714-1210 s a corner in it. Commit af7f8f6 runs the twin after
the stepped deck again.

### CI run of commit 2ac9287

Clean clone, `bash .ci/run`, empty HOME, 2026-12-23 15:09 to 17:05: 116 minutes of wall time (the
spec check 6264 s, the faults 652 s), alone on the machine, exit 0, SIGNOFF OPEN with 31 of 42 spec
items passed, 281 pytest passed; its table equals that of the run of commit 5ef465c but for row
`osc_frst_drift`, which bench oscdrift now gives. CPU a corner, by bench, from each bench's total
`cost_*_cpu_s` line:

| bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| osc | 11.8 min, 19 decks, 249k pts | 13.1 min, 30 decks, 294k pts | 16.4 min, 31 decks, 377k pts | 9.0 min, 14 decks, 187k pts | 11.3 min, 18 decks, 212k pts |
| pump | 8.7 min, 124 decks, 26k pts | 6.7 min, 125 decks, 22k pts | 7.4 min, 125 decks, 22k pts | 8.7 min, 128 decks, 21k pts | 6.8 min, 126 decks, 21k pts |
| model | 5.0 min, 40 decks, 138k pts | 3.9 min, 39 decks, 120k pts | 4.1 min, 39 decks, 120k pts | 4.5 min, 38 decks, 121k pts | 5.3 min, 38 decks, 138k pts |
| loop | 72.9 min, 33 decks, 438k pts | 56.0 min, 27 decks, 361k pts | 65.1 min, 29 decks, 389k pts | 74.3 min, 27 decks, 414k pts | 60.8 min, 26 decks, 391k pts |
| settle | 31.5 min, 25 decks, 367k pts | 29.9 min, 26 decks, 343k pts | 32.5 min, 25 decks, 358k pts | 32.7 min, 24 decks, 363k pts | 30.6 min, 21 decks, 352k pts |
| oscdrift | 16.3 min, 10 decks, 340k pts | 15.9 min, 10 decks, 340k pts | 19.9 min, 20 decks, 496k pts | 15.6 min, 8 decks, 332k pts | 17.0 min, 8 decks, 332k pts |

Bench logic 21.1 s, bench flow 603.3 s. Within bench loop the 40-cycle deck took 1725-2055 s and
its twin 1256-1671 s. The loops start 12 to 21 minutes into the run, after osc, pump, model and
settle, and end last (ff_cold at 104 minutes). A processor-sharing schedule of these CPU seconds in
the command's start order at -j 10 on eight cores gives 104.2 minutes for the spec check against
104.4 measured, 100.2 without bench oscdrift, 123.7 at -j 8 and 108.8 to 112.3 at -j 12 to 16.

### CI run of commit 5ced290

Clean clone, `bash .ci/run`, empty HOME, 2026-12-21 23:38 to 2026-12-22 00:38: 61 minutes of wall
time (the spec check 3592 s), alone on the machine, exit 0, SIGNOFF OPEN with 19 of 40 spec items
passed, 248 pytest passed. Its values.csv equals that of the run of commit 7807793 row for row, with
the three rows of bench flow added. Bench flow ran once: the logic's 2064 cells through the
OpenROAD flow and its KLayout deck on one core, 575 s of CPU and 671 s of wall time (the flow
bench run of commit 594da1c, alone: 625 s of CPU, about 235 s of it the deck).

### CI run of commit 7807793

Clean clone, `bash .ci/run`, empty HOME, 2026-12-21 19:30 to 20:52: 82 minutes of wall time (the
spec check 4866 s), alone on the machine, exit 0, SIGNOFF OPEN with 17 of 40 spec items passed, 234
pytest passed. Its values.csv equals that of the run of commit 7372b07 below, row for row.

### CI run of commit 7372b07 (the record of the wire-load report)

Clean clone, `bash .ci/run`, empty HOME, 2026-12-21 16:43 to 18:29: 106 minutes of wall time (the
spec check 6252 s), exit 0, SIGNOFF OPEN with 17 of 40 spec items passed, 231 pytest passed. The
wire-load runs shared the machine throughout (they start only while fewer than ten benches run, so
ten or eleven at once in all). CPU a corner, by bench, summed from each bench's `cost_DECK_cpu_s`
lines (failed decks print none):

| bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| osc | 32.5 min, 25 decks, 237k pts | 33.0 min, 17 decks, 200k pts | 35.4 min, 21 decks, 221k pts | 31.4 min, 15 decks, 187k pts | 42.5 min, 19 decks, 212k pts |
| pump | 14.7 min, 47 decks, 22k pts | 14.2 min, 47 decks, 22k pts | 16.4 min, 47 decks, 23k pts | 1.8 min, 14 decks, 7k pts | 13.4 min, 47 decks, 22k pts |
| model | 7.5 min, 40 decks, 168k pts | 5.5 min, 39 decks, 147k pts | 5.5 min, 39 decks, 146k pts | 5.4 min, 36 decks, 145k pts | 6.5 min, 37 decks, 161k pts |
| loop | 55.5 min, 35 decks, 341k pts | 53.7 min, 32 decks, 327k pts | 51.0 min, 30 decks, 304k pts | 10.6 min, 21 decks, 103k pts | 55.4 min, 30 decks, 341k pts |
| settle | 47.0 min, 16 decks, 475k pts | 46.1 min, 15 decks, 454k pts | 44.8 min, 15 decks, 454k pts | 2.4 min, 11 decks, 50k pts | 45.0 min, 13 decks, 467k pts |

The decks and their points are those of the run of commit 35775b0 below, but osc and pump read about
twice its CPU. They ran first, eleven benches on the eight cores; what raised the count is not
separated. The wire-load runs of the same code, each alone in its process tree
(`runs.json` of `make wireload`), took 14.0 to 22.7 minutes a corner for osc and 2.3 to 8.4 for pump.
Bench logic: 32.5 s of CPU.

### CI run of commit 35775b0

Clean clone, `bash .ci/run`, empty HOME, 2026-12-21 10:24 to 12:10: 105 minutes of wall time (the
spec check 6181 s), 589 minutes of user CPU. From about 11:00 the wire-load runs shared the
machine (they start only while fewer than ten benches run, so ten at once in all, as the sign-off
run's own `-j 10`); the last loop runs of the sign-off ran beside them. CPU a corner, by bench, summed
as below from each bench's `cost_DECK_cpu_s` lines (failed decks print none; the oscillator block's
failing operating points, about 1.3 minutes each at ss_hot and ff_hot, are not in the sums):

| bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| osc | 15.9 min, 25 decks, 237k pts | 15.0 min, 17 decks, 200k pts | 17.5 min, 21 decks, 221k pts | 13.9 min, 15 decks, 187k pts | 17.6 min, 19 decks, 212k pts |
| pump | 7.0 min, 47 decks, 22k pts | 7.1 min, 47 decks, 22k pts | 7.7 min, 47 decks, 23k pts | 2.6 min, 14 decks, 7k pts | 6.8 min, 47 decks, 22k pts |
| model | 6.3 min, 40 decks, 168k pts | 5.3 min, 39 decks, 147k pts | 5.6 min, 39 decks, 146k pts | 5.6 min, 36 decks, 145k pts | 7.6 min, 37 decks, 161k pts |
| loop | 55.4 min, 35 decks, 341k pts | 52.3 min, 32 decks, 327k pts | 50.0 min, 30 decks, 304k pts | 8.8 min, 21 decks, 103k pts | 56.8 min, 30 decks, 341k pts |
| settle | 48.0 min, 16 decks, 475k pts | 44.3 min, 15 decks, 454k pts | 42.2 min, 15 decks, 454k pts | 2.8 min, 11 decks, 50k pts | 44.4 min, 13 decks, 467k pts |

Bench logic: 25.4 s of CPU (10 cases run, 0 failed). Bench pump now runs to its end at tt and
ss_cold (the 2 GOhm retry of its DC and operating-point decks); it stops at ff_cold (seed group 3:
UP held high with REF and FB high). Loop and settle stop at ff_cold and settle at ss_hot and ff_hot,
as before.

### CI run of commit 5b00706

Counted devices, time points and ngspice CPU seconds of every deck, one thread a run, from the CI
run of commit 5b00706 on a clean clone (`bash .ci/run`, 2026-12-21 05:11 to 06:42, see the README's
results), summed from the `cost_DECK_cpu_s` and `cost_DECK_points` lines of each bench's log
(`build/signoff/pll/spec/BENCH/CORNER/command.log`; decks that failed print no cost line, so the
failed settling deck at ff_cold, about 40 minutes of wall time there, is not in its sum). The 26
runs went ten at a time (`signoff run -j 10`) on the eight cores; signoff starts them in the order
of the locked table's rows (osc, pump, model, settle, loop, logic).

CPU a corner, by bench (shares of the 60-minute whole run: loop 30, settle 15, osc 12, model 10,
pump 6):

| bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| osc | 14.1 min, 18 decks, 237k pts | 14.5 min, 24 decks, 200k pts | 17.0 min, 28 decks, 221k pts | 15.4 min, 22 decks, 218k pts | 17.0 min, 19 decks, 222k pts |
| pump | 5.4 min, 38 decks, 17k pts | 6.6 min, 47 decks, 22k pts | 3.3 min, 21 decks, 11k pts | 1.7 min, 14 decks, 7k pts | 6.6 min, 47 decks, 22k pts |
| model | 8.9 min, 40 decks, 195k pts | 5.6 min, 39 decks, 147k pts | 5.7 min, 39 decks, 146k pts | 6.9 min, 36 decks, 168k pts | 6.7 min, 37 decks, 161k pts |
| loop | 58.0 min, 35 decks, 367k pts | 53.7 min, 32 decks, 327k pts | 50.1 min, 30 decks, 304k pts | 14.2 min, 23 decks, 147k pts | 56.2 min, 30 decks, 341k pts |
| settle | 49.8 min, 16 decks, 495k pts | 47.7 min, 15 decks, 454k pts | 46.1 min, 15 decks, 454k pts | 2.1 min, 11 decks, 50k pts | 47.4 min, 13 decks, 467k pts |

Bench logic (no corners): 29.4 s of CPU with its Verilator build (ten cocotb cases, 10 run, 0 failed; 132 us of
simulated time); the planted fault band_wrong_way reran it in 26 s. Bench pump failed at tt (the DC
deck of seed group 9), ss_cold and ff_cold (operating points of one seed), bench settle at ss_hot and
ff_hot (249 of 250 phase errors paired) and ff_cold (the PFD at 2.5 ps, its half step over the retry's point limit),
bench loop at ff_cold (the 40-cycle deck at 2 ps, its half step 178,674 points against the limit of
60,000): their sums stop there.

Whole `signoff run` (R8): 90 minutes of wall time on 8 cores (the spec check, 5387 s), against the
60-minute budget (`cost_budget` in the pending list); CI as a whole 90 min 43 s (616 minutes of
user CPU). Half-step comparisons of this round: the pump's nominal charges at 2 ps against 1 and
0.25 ps within 0.01 ps (4 ps moved them 0.11 ps); the model's PFD deck at 1 against 0.5 ps (delay
35.337 against 35.328 ps), ripple deck (8.598 against 8.582 uV), VREF deck at 0.2 against 0.1 ns
(264.10 ns both) and FLL step at 2 against 1 ps (147.38 against 147.36 MHz); the noise decks' ring
impulse sensitivity at 1.5 against 0.75 ps (Gamma_rms 1.135 against 1.154, phase noise at 1 MHz
-73.25 against -73.20 dBc/Hz); the settling deck's first 20 cycles at 2.5 against 1.25 ps (phase
errors within 6.4 ps, VCTRL 0.36133 against 0.36146 V; 32,254 against 64,254 points); the logic's
stand-in at 16 against 32 sub-steps a reference cycle (the same lock times). No half-step run of
the whole pump and osc benches (osc keeps bench loop's 2 ps record).

Bench loop, deck by deck:
| deck | devices | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| ring_b0 | 61 | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 3 s | 1,351 pts, 3 s |
| ring_b1 | 61 | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 3 s | 1,351 pts, 3 s | 1,351 pts, 3 s |
| ring_b2 | 61 | 1,351 pts, 2 s | 1,351 pts, 3 s | 1,351 pts, 2 s | 1,351 pts, 3 s | 1,351 pts, 3 s |
| ring_b3 | 61 | 1,351 pts, 2 s | 1,351 pts, 2 s | — | 1,351 pts, 2 s | — |
| ring_b4 | 61 | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | — | — |
| ring_b5 | 61 | 1,351 pts, 3 s | 1,351 pts, 2 s | 1,351 pts, 2 s | — | — |
| ring_b6 | 61 | 1,351 pts, 2 s | 1,351 pts, 3 s | 1,351 pts, 2 s | — | — |
| ring_b7 | 61 | 1,351 pts, 3 s | — | — | — | — |
| div_delays | 119 | 8,648 pts, 25 s | 4,688 pts, 14 s | 4,688 pts, 12 s | 8,648 pts, 22 s | 4,688 pts, 14 s |
| ring_table_b3 | 61 | 14,126 pts, 23 s | — | — | — | — |
| search_b3 | 198 | 22,291 pts, 73 s | — | — | — | — |
| search2_b3 | 198 | 38,535 pts, 142 s | — | — | — | — |
| fll_lo | 198 | 7,517 pts, 24 s | 7,517 pts, 24 s | 7,517 pts, 23 s | 15,017 pts, 40 s | 7,517 pts, 28 s |
| fll_hi | 198 | 7,517 pts, 25 s | 7,517 pts, 22 s | 7,517 pts, 23 s | 15,017 pts, 50 s | 7,517 pts, 29 s |
| blk_icp | 98 | 6 pts, 1 s | 6 pts, 1 s | 6 pts, 1 s | 6 pts, 2 s | 6 pts, 1 s |
| blk_lf | 1 | 121 pts, 0 s | 121 pts, 0 s | 121 pts, 0 s | 121 pts, 0 s | 121 pts, 0 s |
| blk_pfd | 56 | 9,039 pts, 6 s | 9,039 pts, 4 s | 9,039 pts, 5 s | 9,039 pts, 6 s | 9,039 pts, 7 s |
| cmp_fll_step | 198 | 15,023 pts, 78 s | 7,523 pts, 27 s | 7,523 pts, 26 s | 15,023 pts, 55 s | 7,523 pts, 27 s |
| core_pre | 510 | 10,508 pts, 189 s | 10,508 pts, 127 s | 10,508 pts, 135 s | 21,008 pts, 250 s | 10,508 pts, 137 s |
| core_pre2 | 510 | 10,508 pts, 128 s | 14,508 pts, 200 s | 10,508 pts, 147 s | 21,008 pts, 273 s | 14,508 pts, 208 s |
| core_pre3 | 510 | 10,508 pts, 154 s | 14,508 pts, 192 s | 10,508 pts, 133 s | — | 14,508 pts, 191 s |
| core_40 | 510 | 108,547 pts, 1333 s | 108,721 pts, 1301 s | 108,481 pts, 1348 s | — | 108,721 pts, 1291 s |
| core_40_free | 510 | 81,648 pts, 1041 s | 81,638 pts, 939 s | 81,652 pts, 974 s | — | 81,654 pts, 979 s |
| core_power | 510 | 12,008 pts, 162 s | — | — | — | — |
| ring_table_b5 | 61 | — | 14,126 pts, 24 s | 14,126 pts, 29 s | — | — |
| search_b5 | 198 | — | 22,291 pts, 94 s | 22,291 pts, 91 s | — | — |
| core_pre_2 | 510 | — | 14,508 pts, 189 s | — | — | 14,508 pts, 199 s |
| ring_b3_seeded | 61 | — | — | 1,351 pts, 3 s | — | — |
| ring_table_b2 | 61 | — | — | — | 14,126 pts, 26 s | — |
| search_b2 | 198 | — | — | — | 22,291 pts, 84 s | — |
| ring_table_b1 | 61 | — | — | — | — | 14,126 pts, 22 s |
| search_b1 | 198 | — | — | — | — | 22,291 pts, 88 s |
| search2_b1 | 198 | — | — | — | — | 19,285 pts, 60 s |

Bench settle, deck by deck:
| deck | devices | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| ring_b0 | 61 | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s |
| ring_b1 | 61 | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s |
| ring_b2 | 61 | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s |
| ring_b3 | 61 | 1,351 pts, 2 s | 1,351 pts, 2 s | — | 1,351 pts, 2 s | — |
| ring_b4 | 61 | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | — | — |
| ring_b5 | 61 | 1,351 pts, 2 s | 1,351 pts, 2 s | 1,351 pts, 2 s | — | — |
| div_delays | 119 | 8,648 pts, 14 s | 4,688 pts, 12 s | 4,688 pts, 9 s | 8,648 pts, 15 s | 4,688 pts, 9 s |
| ring_table_b3 | 61 | 14,126 pts, 17 s | — | — | — | — |
| search_b3 | 198 | 22,291 pts, 97 s | — | — | — | — |
| search2_b3 | 198 | 38,535 pts, 127 s | — | — | — | — |
| settle | 311 | 403,007 pts, 2716 s | 402,989 pts, 2722 s | 403,011 pts, 2647 s | — | 403,012 pts, 2583 s |
| ring_b6 | 61 | — | 1,351 pts, 2 s | 1,351 pts, 3 s | — | — |
| ring_table_b5 | 61 | — | 14,126 pts, 24 s | 14,126 pts, 19 s | — | — |
| search_b5 | 198 | — | 22,291 pts, 87 s | 22,291 pts, 73 s | — | — |
| ring_b3_seeded | 61 | — | — | 1,351 pts, 2 s | — | — |
| ring_table_b2 | 61 | — | — | — | 14,126 pts, 17 s | — |
| search_b2 | 198 | — | — | — | 22,291 pts, 79 s | — |
| ring_table_b1 | 61 | — | — | — | — | 14,126 pts, 22 s |
| search_b1 | 198 | — | — | — | — | 22,291 pts, 117 s |
| search2_b1 | 198 | — | — | — | — | 19,285 pts, 103 s |
