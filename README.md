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

RESULTS_RUN

RESULTS_TABLE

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
