# Review table and cost

## Design review of the architecture: what covers each row

Each row of the design review of the architecture (rows R1–R8, P1–P2), with the test or run that
covers it here, or "owed" with its row in `signoff/pending`.

| # | case | covered by | status |
|---|---|---|---|
| R1 | peaking at ff_cold with fz = fc/5 | bench model rows `peaking_n20/n30`; pytest of the peaking formula | owed: `pll:spec:peaking_n20`, `pll:spec:peaking_n30`, `model` |
| R2 | FLL bandwidth window over corners | bench osc rows `fll_bw`, `fll_overshoot` | owed: `pll:spec:fll_bw`, `pll:spec:fll_overshoot` |
| R3 | jitter budget by source | bench model row `jitter` | owed: `pll:spec:jitter` |
| R4 | trim residual, VCTRL at the window edge | bench osc, trim error and VCTRL margin at N = 20, 24, 30 | owed: `pll:spec:range_low` (bench osc) |
| R5 | band steps and overlapping inner windows | bench osc (window overlap, drift room); cocotb band toggle | owed: `pll:spec:band_overlap`, `fault_band_toggle` |
| R6 | sign across SUM | bench loop: FLL released from reset settles inside VL..VH; +10 mV of VCTRL raises f by Kosc·10 mV (project rows `fll_kosc`, `fll_reset_window`); pytest rejects a swapped sign | measured at every corner in the loop bench (run of record below): VTUNE settles inside VL..VH at four corners and 4.3 mV above VH at ss_hot; the +10 mV step reads −35.5 to +0.4 GHz/V because VREF, sagging 24 to 61 mV under the converter, still recovers in the window: `pll:spec:fll_kosc`, `pll:spec:fll_reset_window` |
| R7 | gain ratio at the supply limits | goal `osc_gain_ratio` | owed: `pll:goals:osc_gain_ratio` |
| R8 | CI time | counted steps and CPU time below | bench loop is within 30 minutes a corner with its three first decks; the settling, 40-cycle and power decks are not (below): `pll:spec:settle_n24`, `pll:spec:lock_typical` |
| P1 | converter sawtooth on VTUNE | bench loop row `deterministic_jitter` | owed: `pll:spec:deterministic_jitter`; the fll block deck shows 76 mV pp of VTUNE ripple at tt and the loop bench 88 mV pp (first cut, two collection capacitors) |
| P2 | divider slower than the ring: latch-up | div2 block deck against the ring's highest frequency; cocotb watchdog; run started above D2's limit | div2 block deck: toggles at 30 GHz and above at every corner (the top of its list), against 14.2 GHz, the ring's highest (ring block deck, ff_cold); cocotb and the run above D2's limit owed: `fault_watchdog`, `fault_ring_above_d2` |

## Cost of the benches (R8)

Counted time points and ngspice CPU seconds of each deck of bench `loop`, one thread, from the CI run of commit 47aed30 on a clean clone (`bash .ci/run`, 2026-12-20, 18:38 to 18:55,
SIGNOFF OPEN), as `cost_DECK_points` and `cost_DECK_cpu_s` in the bench's log at each corner. The bench took about
18 minutes a corner; the whole `signoff run`, the five corners side by side, 17 minutes of wall time
on 8 cores (R8).

| deck | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ring_bands | 16088 pts, 76 s | 16088 pts, 74 s | 16088 pts, 76 s | 16088 pts, 82 s | 16088 pts, 78 s |
| ring_table | 32176 pts, 141 s | 32176 pts, 139 s | 32176 pts, 144 s | 32176 pts, 141 s | 32176 pts, 143 s |
| div_delays | 14961 pts, 96 s | 14961 pts, 111 s | 14961 pts, 104 s | 14961 pts, 97 s | 14961 pts, 101 s |
| bias_op | 1 pts, 0 s | 1 pts, 0 s | 1 pts, 1 s | 1 pts, 0 s | 1 pts, 0 s |
| fll_op | 1 pts, 36 s | 1 pts, 28 s | 1 pts, 32 s | 1 pts, 44 s | 1 pts, 24 s |
| fll | 27529 pts, 629 s | 27528 pts, 634 s | 27528 pts, 630 s | 27711 pts, 638 s | 27548 pts, 624 s |

Decks not built, from measured rates at tt with 2 ps steps (the largest the kit's models take on
these blocks without "timestep too small"):

| deck | circuit | measured rate | length | estimate |
|---|---|---|---|---|
| settling, N = 24 | oscillator block, transistor converter, behavioural ring | about 11 s a ns (the FLL deck) | 2 µs | about 6 hours |
| 40 cycles after a step | pll_core, 1327 transistors | 152 s for 5 ns from zero | about 200 ns | about 100 minutes |
| power, N = 30 | pll_core | as above | about 40 ns | about 20 minutes |

The block decks, run while designing at tt with `signoff sim` (user time of signoff sim): ring
838 s, wcomp 29 s, buf 4 s, pfd 48 s, cp 104 s, lf 2 s, bias 234 s, gm 2 s, integ 42 s, f2v 364 s,
fll 196 s, div2 285 s, cnt 993 s.
