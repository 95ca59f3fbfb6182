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
| R6 | sign across SUM | bench loop: FLL released from reset settles inside VL..VH; +10 mV of VCTRL raises f by Kosc·10 mV (project rows `fll_kosc`, `fll_reset_window`); pytest rejects a swapped sign | RUN_R6 |
| R7 | gain ratio at the supply limits | goal `osc_gain_ratio` | owed: `pll:goals:osc_gain_ratio` |
| R8 | CI time | counted steps and CPU time below | COST_R8 |
| P1 | converter sawtooth on VTUNE | bench loop row `deterministic_jitter` | RUN_P1 |
| P2 | divider slower than the ring: latch-up | div2 block deck against the ring's highest frequency; cocotb watchdog; run started above D2's limit | RUN_P2 |

## Cost of the benches (R8)

COST_TABLE
