# nouflatloop: fabric clock PLL, FLL-linearised ring, ASAP7

Integer-N charge-pump PLL for the network-on-chip clock of a switch ASIC: 250 MHz in, 5.0 to 7.5 GHz
out, N even from 20 to 30, ASAP7 at 0.7 V ±5 %, −40 to 125 °C, pre-layout, at transistor level.
A banded three-stage ring is closed inside a frequency-locked loop, so the PLL sees one linear
oscillator block whose gain is set by a switched-capacitor converter, not by the ring.

```
 REF ─►┌─────┐UP,DN┌────┐ Icp=M·Iu  VCTRL ┌────────────── osc_block (FLL) ──────────────────┐
 250M  │ pfd ├────►│ cp ├─────┬────────►│ gm ─► GMO ─► f2v (4 slices, TRIM) ─► SUM ─ integ ─┼─ VTUNE ─► ring ─► buf ─► OUT
 FB ──►└─────┘     └────┘    [lf]       │        ▲ CK8, CK4            wcomp ◄─ VTUNE      │   BAND   │        20 fF
  ▲                 ▲ bias   R,C1,C2    └────────┼─────────────────────────────────────────┘          │
  │                          preset              └── D8 ◄── D4 ◄── D2 ◄─────────────────────────────── ring
  └────────────────────────────────── cnt ÷M (N = 2M) ◄──┘
```

## Results

From the CI run of commit 47aed30 on a clean clone (`bash .ci/run`, 2026-12-20, 18:38 to 18:55, 17 minutes on 8 cores, SIGNOFF OPEN; table copied from that run's `spec/table.md`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency the oscillator block reaches, over all bands | at most 5 |  | GHz |  |  |  | not measured |
| Highest frequency the oscillator block reaches, over all bands | at least 7.5 |  | GHz |  |  |  | not measured |
| Least overlap of adjacent ring bands, as a share of the narrower band's span | at least 10 |  | % |  |  |  | not measured |
| Largest oscillator-block gain over the range, after trim (bound only orients the worst case; goal osc_gain_ratio binds) | at most 100 |  | GHz/V |  |  |  | not measured |
| Smallest oscillator-block gain over the range, after trim (bound only orients the worst case; goal osc_gain_ratio binds) | at least 0.5 |  | GHz/V |  |  |  | not measured |
| FLL bandwidth, from its frequency-step response, least over bands and range | at least 50 |  | MHz |  |  |  | not measured |
| Overshoot of the FLL frequency-step response, largest over bands and range (the sampled loop rings past one correction per sample) | at most 10 |  | % |  |  |  | not measured |
| Static phase error before any trim, worst over 32 fixed mismatch seeds (15 mV sigma on every transistor) and the control window | at most 20 |  | ps |  |  |  | not measured |
| Reference spur: pump-and-filter ripple from transistor benches, times the oscillator-block gain | at most -35 |  | dBc |  |  |  | not measured |
| Reference spur, stretch | at most -40 |  | dBc |  |  |  | not measured (stretch) |
| Closed-loop -3 dB bandwidth at N = 20 | at least 2, at most 3 |  | MHz |  |  |  | not measured |
| Closed-loop -3 dB bandwidth at N = 30 | at least 2, at most 3 |  | MHz |  |  |  | not measured |
| Closed-loop peaking at N = 20 | at most 1.5 |  | dB |  |  |  | not measured |
| Closed-loop peaking at N = 30 | at most 1.5 |  | dB |  |  |  | not measured |
| FLL bandwidth over the PLL bandwidth, least over N | at least 20 |  | x |  |  |  | not measured |
| Lock from reset, with converter trim and band search, N = 20 to 30 | at most 12 |  | us |  |  |  | not measured |
| Integrated jitter 10 kHz to 125 MHz, an estimate from .noise and the ring's impulse sensitivity | at most 5 |  | ps |  |  |  | not measured |
| Integrated jitter estimate, stretch | at most 4 |  | ps |  |  |  | not measured (stretch) |
| All transistors at the typical corner, N = 24: phase error 40 cycles after a 20 ps step over the step | at most 0.9 |  |  |  |  |  | not measured |
| N = 24, from preset codes and a 100 ps phase error, ring and dividers behavioural (fitted at the corner): largest phase error over the last 20 of 500 reference cycles | at most 20 |  | ps |  |  |  | not measured |
| All transistors, N = 24, 40 reference cycles started in lock: cycles whose feedback period is not 24 oscillator periods | at most 0 |  | cycles |  |  |  | not measured |
| All transistors, 40 cycles after a 20 ps phase step: remaining over initial phase error (a wrong-sign correction grows it) | at most 0.9 |  |  |  |  |  | not measured |
| All transistors, in lock: peak-to-peak spread of the output period with no noise sources (converter, pump and divider ripple) | at most 3 |  | ps |  |  |  | not measured |
| Model against transistors: FLL frequency-step response, largest difference as a share of the step | at most 20 |  | % |  |  |  | not measured |
| Model against transistors: phase error over the first ten reference cycles after a 20 ps step, largest difference as a share of the step | at most 20 |  | % |  |  |  | not measured |
| Supply power, all transistors, locked at 7.5 GHz (N = 30) | at most 12 |  | mW |  |  |  | not measured |
| cocotb tests of the control logic that fail | at most 0 |  | tests |  |  |  | not measured |
| Worst setup slack after the ASAP7 OpenROAD flow | at least 0 |  | ps |  |  |  | not measured |
| Worst hold slack after the ASAP7 OpenROAD flow | at least 0 |  | ps |  |  |  | not measured |
| Design-rule violations in the routed logic | at most 0 |  | errors |  |  |  | not measured |
| Project row (design review R6): FLL closed from reset, +10 mV of VCTRL raises f by Kosc times 10 mV; budget 3.75 GHz/V (a swapped sign reads negative) | at least 3, at most 4.5 | -35.515 | GHz/V | tt | -35.515 | 0.4365 | missed on the schematic |
| Project row (design review R6): released from reset, VTUNE settles inside VL..VH; distance to the nearer edge | at least 0 | -4.29 | mV | ss_hot | -4.29 | 95.81 | missed on the schematic |

Only `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has everything it did not meet
listed in `signoff/pending`, which CI prints.

This is a first cut. Every leaf is at transistor level with its block deck; the loop bench measures
the ring, the dividers and the oscillator block's FLL released from reset (ring behavioural) at
every corner. The loop's long decks (settling, the 40 cycles on transistors, power) are not built:
on the first-cut leaves they cost hours a corner (review table, Cost of the benches), so their rows,
`lock_typical` among them, stand in `signoff/pending`. So do the oscillator, pump and model benches,
the logic and its flow.

## Commands

- `make`: netlists every xschem leaf into `build/` and runs the sign-off, `signoff run signoff/pll.toml`.
- `make test`: the Python measurement library's tests.

The project needs these tools on the machine: **signoff** (the sign-off: its last line is the
verdict, and only `SIGNOFF PASS` is signed off), ngspice 45 with OSDI, xschem, Python 3 with the
packages of `requirements.txt`, and the ASAP7 kit under `$PDK_ROOT`. `.ci/run` installs the Python
packages and runs both commands.

## Layout of the project

| folder | what |
|---|---|
| `xschem/` | one leaf a schematic with its symbol; `xschem/devices/` the project's ASAP7 device symbols |
| `spice/` | SPICE above the leaves: `osc_block`, `pll_core`, and the behavioural ring and dividers |
| `benches/` | one plain ngspice deck a leaf, and the command bench `loop` |
| `scripts/` | the measurement library and the ring-table fit |
| `signoff/` | the sign-off configuration, the copy of the locked table, the pending list |
| `doc/` | review table and cost, design failures, design-review cases |
| `tests/` | pytest of the measurement library, and the planted faults |
