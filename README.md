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

From the CI run of commit 12a37db on a clean clone (`bash .ci/run`, 2026-12-20 23:29 to 2026-12-21 01:04, 95 minutes on 8 cores, SIGNOFF OPEN, 57 pytest passed; table copied from that run's `build/signoff/pll/spec/table.md`):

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
| All transistors at the typical corner, N = 24: phase error 40 cycles after a 20 ps step over the step | at most 0.9 | 0.1244 |  | tt | 0.1244 | 0.1244 | met on the schematic |
| N = 24, from preset codes and a 100 ps phase error, ring and dividers behavioural (fitted at the corner): largest phase error over the last 20 of 250 reference cycles | at most 20 |  | ps |  |  |  | not measured |
| All transistors, N = 24, 40 reference cycles started in lock: cycles whose feedback period is not 24 oscillator periods | at most 0 |  | cycles |  |  |  | not measured |
| All transistors, 40 cycles after a 20 ps phase step: remaining over initial phase error (a wrong-sign correction grows it) | at most 0.9 |  |  |  |  |  | not measured |
| All transistors, in lock: peak-to-peak spread of the output period with no noise sources (converter, pump and divider ripple) | at most 3 |  | ps |  |  |  | not measured |
| Model against transistors: FLL frequency-step response, largest difference as a share of the step | at most 20 |  | % |  |  |  | not measured |
| Model against transistors: phase error over the first ten reference cycles after a 20 ps step, largest difference as a share of the step | at most 20 |  | % |  |  |  | not measured |
| Supply power, all transistors, locked at 7.5 GHz (N = 30) | at most 12 | 1.682 | mW | tt | 1.682 | 1.682 | met on the schematic |
| cocotb tests of the control logic that fail | at most 0 |  | tests |  |  |  | not measured |
| Worst setup slack after the ASAP7 OpenROAD flow | at least 0 |  | ps |  |  |  | not measured |
| Worst hold slack after the ASAP7 OpenROAD flow | at least 0 |  | ps |  |  |  | not measured |
| Design-rule violations in the routed logic | at most 0 |  | errors |  |  |  | not measured |
| Project row (design review R6, L5): FLL released from reset at the searched trim code, two runs at VCTRL = VMID -+ 25 mV read after VREF settles: Kosc = the frequency step over 50 mV; budget 3.75 GHz/V (a swapped sign reads negative) | at least 3, at most 4.5 |  | GHz/V |  |  |  | not measured |
| Project row (design review R6): released from reset at the searched trim code, VTUNE settles inside VL..VH in both Kosc runs; distance to the nearer edge, the lesser of the two | at least 0 |  | mV |  |  |  | not measured |

Only `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has everything it did not meet
listed in `signoff/pending`, which CI prints.

The leaves are drawn lean and by hand (510 transistors in pll_core; the review table counts them leaf
by leaf), the converter delivers each packet's net charge to SUM in one event, and Io is taken from
the packet reference behind a fast VREF follower. This round added the control logic (`rtl/`,
SystemVerilog: sequencer, band tracking, trim by successive approximation and the two neighbours,
lock detect, the dead-divider watchdog, a Gray-coded CK8 count into the reference domain, APB
registers) with its cocotb bench `logic`, and the benches `osc` (the oscillator block on
transistors with its FLL closed: range, bands, gain, FLL steps, trim residual, window overlap,
drift room, the start from FRST, the ring above D2's limit), `pump` (PFD, pump and filter over 32
named mismatch seeds) and `model` (short transistor decks at the corner, `.noise` and the ring's
impulse sensitivity, then the sampled model: bandwidth, peaking, spur, jitter by source, and lock
time from the logic's own sequence in Verilator); bench `loop` compares the model with the
transistors. What is not met stands in `signoff/pending`, with its figure and reason; the logic's
OpenROAD flow, the wire-load report and the datasheet are not built yet.

## Commands

- `make`: netlists every xschem leaf into `build/` and runs the sign-off, `signoff run signoff/pll.toml -j 10`:
  benches `osc`, `pump`, `model`, `loop` and `settle` at five corners and `logic` once, one ngspice
  thread a run (signoff starts them in the order of the locked table's rows).
- `make test`: pytest of the measurement library, the model, the noise conversions, the pump's
  measurements, the logic's analog stand-in and its lock runner.
- `python3 benches/logic.py`: bench `logic` by hand (cocotb on Verilator, ten cases);
  `python3 benches/logic.py lock PARAMS.json --trace FILE`: the logic's lock sequence against the
  model's analog for N = 20..30 (bench `model` runs it with the corner's measured figures).
- `python3 scripts/plots.py build/signoff/pll/spec "RUN"`: the datasheet's plots (tuning curves, lock
  transient, phase noise by source) into `doc/plots/`, drawn from one sign-off run's bench logs.

The project needs these tools on the machine: **signoff** (the sign-off: its last line is the
verdict, and only `SIGNOFF PASS` is signed off), ngspice 45 with OSDI, xschem, Verilator (with
cocotb from `requirements.txt`), Python 3 with the packages of `requirements.txt`, and the ASAP7 kit
under `$PDK_ROOT`. `.ci/run` installs the Python packages and runs both commands.

## Layout of the project

| folder | what |
|---|---|
| `xschem/` | one leaf a schematic with its symbol; `xschem/devices/` the project's ASAP7 device symbols |
| `spice/` | SPICE above the leaves: `osc_block`, `pll_core`, and the behavioural ring and dividers |
| `rtl/` | the control logic in SystemVerilog, one module a file (top `pll_ctrl`) |
| `benches/` | one plain ngspice deck a leaf, the `fll` deck; command scripts: `loop.py` (benches `loop`, `settle`, `model`), `blocks.py` and `noise.py` (the model's block and noise decks), `pllmodel.py` (the sampled model), `osc.py`, `pump.py`, `logic.py` with `logic_tb/` (cocotb) |
| `scripts/` | the measurement libraries (`pllmeas`, `oscmeas`, `pumpmeas`), the ring-table fit, the plots' generator |
| `signoff/` | the sign-off configuration, the copy of the locked table, the pending list |
| `doc/` | review table and cost, design failures, design-review cases |
| `tests/` | pytest of the measurement library, and the planted faults |
