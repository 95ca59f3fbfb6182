# nouflatloop: fabric clock PLL, FLL-linearised ring, ASAP7

Integer-N charge-pump PLL for the network-on-chip clock of a switch ASIC: 250 MHz in, 5.0 to 7.5 GHz
out, N even from 20 to 30, ASAP7 at 0.7 V ±5 %, −40 to 125 °C, pre-layout, at transistor level.
A banded three-stage ring is closed inside a frequency-locked loop, so the PLL sees one linear
oscillator block whose gain is set by a switched-capacitor converter, not by the ring. A control
logic in SystemVerilog (`rtl/`, top `pll_ctrl`) sequences start-up, trim, band search and lock, and
holds the registers.

```
 REF ─►┌─────┐UP,DN┌────┐ Icp=M·Iu  VCTRL ┌────────────── osc_block (FLL) ──────────────────┐
 250M  │ pfd ├────►│ cp ├─────┬────────►│ gm ─► GMO ─► f2v (4 slices, TRIM) ─► SUM ─ integ ─┼─ VTUNE ─► ring ─► buf ─► OUT
 FB ──►└─────┘     └────┘    [lf]       │        ▲ CK8, CK4            wcomp ◄─ VTUNE      │   BAND   │        20 fF
  ▲                 ▲ bias   R,C1,C2    └────────┼─────────────────────────────────────────┘          │
  │                          preset              └── D8 ◄── D4 ◄── D2 ◄─────────────────────────────── ring
  └────────────────────────────────── cnt ÷M (N = 2M) ◄──┘
```

The datasheet ([`doc/datasheet.md`](doc/datasheet.md)) gives the ports, registers, modes, every
figure with its source and what changed from the LC form of the technique. The review table
([`doc/review.md`](doc/review.md)) names the test or run that covers each design-review case and
the cost of every bench. The wire-load report ([`doc/wire_load.md`](doc/wire_load.md)) gives every
row's margin with all wire loads doubled: no row that is met at the specification's 0.15 fF fails
at 0.30 fF, though at two corners of rows that already fail elsewhere a verdict turns from met to
failed.

## Results

The CI run of commit be74ae5 on a clean clone (`bash .ci/run`, empty HOME, from 2026-12-23 00:31,
alone on 8 cores) had not ended when this was written, so its table is not copied here. Its
finished benches gave, at the five corners: static phase error 3.31–8.67 ps against 20, UP/DN
mismatch 1.62–1.92 % against 20, σ(Icp) 4.23–4.83 % against 6 (bench pump); settle_n24 4.94 ps
(tt), 6.61 (ss_cold), 1.28 (ff_cold), 2.02 (ff_hot) and 70.40 (ss_hot) against 20 (bench settle);
range_low 4.66–4.98 GHz against 5.0, now met (bench osc); closed-loop bandwidth 1.87–2.20 MHz
against 2–3 and jitter 30.7–50.3 ps against 5 (bench model, both open). Bench loop's rows and the
verdict are not recorded here. The table below is the last complete one.

From the CI run of commit 5ced290 on a clean clone (`bash .ci/run`, empty HOME, 2026-12-21 23:38 to
2026-12-22 00:38, 61 minutes alone on 8 cores, exit 0, SIGNOFF OPEN: lock, goals and faults passed,
spec 19 of 40 items; 248 pytest passed; table copied from that run's
`build/signoff/pll/spec/table.md`). Its figures equal those of the CI run of commit 7807793 row for
row, with the logic's flow rows added. A row missing a figure at one corner shows no figure here;
the datasheet gives the figures of every corner that ran. The plots in `doc/plots/` are drawn from
the CI run of commit 7807793 by `scripts/plots.py`, the layout from the flow bench run of commit
594da1c by `scripts/layout_png.py`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency the oscillator block reaches, over all bands | at most 5 | 5.0154 | GHz | ff_cold | 4.7585 | 5.0154 | missed on the schematic |
| Highest frequency the oscillator block reaches, over all bands | at least 7.5 | 7.7357 | GHz | tt | 7.7357 | 7.9266 | met on the schematic |
| Least overlap of adjacent ring bands, as a share of the narrower band's span | at least 10 | 51.59 | % | ff_hot | 51.59 | 62.01 | met on the schematic |
| Largest oscillator-block gain over the range, after trim (bound only orients the worst case; goal osc_gain_ratio binds) | at most 100 | 3.3765 | GHz/V | ff_cold | 3.1789 | 3.3765 | met on the schematic |
| Smallest oscillator-block gain over the range, after trim (bound only orients the worst case; goal osc_gain_ratio binds) | at least 0.5 | 2.6891 | GHz/V | ss_hot | 2.6891 | 3.1943 | met on the schematic |
| FLL bandwidth, from its frequency-step response, least over bands and range | at least 50 | 94.87 | MHz | ss_hot | 94.87 | 220.82 | met on the schematic |
| Overshoot of the FLL frequency-step response, largest over bands and range (the sampled loop rings past one correction per sample) | at most 10 | 21.57 | % | ff_cold | 8.1 | 21.57 | missed on the schematic |
| Static phase error before any trim, worst over 32 fixed mismatch seeds (15 mV sigma on every transistor) and the control window | at most 20 |  | ps |  |  |  | not measured |
| Reference spur: pump-and-filter ripple from transistor benches, times the oscillator-block gain | at most -35 | -82.085 | dBc | ss_cold | -91.729 | -82.085 | met on the schematic |
| Reference spur, stretch | at most -40 | -82.085 | dBc | ss_cold | -91.729 | -82.085 | met on the schematic (stretch) |
| Closed-loop -3 dB bandwidth at N = 20 | at least 2, at most 3 | 1.6875 | MHz | ss_hot | 1.6875 | 2.2024 | missed on the schematic |
| Closed-loop -3 dB bandwidth at N = 30 | at least 2, at most 3 | 1.6895 | MHz | ss_hot | 1.6895 | 2.2023 | missed on the schematic |
| Closed-loop peaking at N = 20 | at most 1.5 | 1.2107 | dB | ff_cold | 0.9305 | 1.2107 | met on the schematic |
| Closed-loop peaking at N = 30 | at most 1.5 | 1.2108 | dB | ff_cold | 0.9296 | 1.2108 | met on the schematic |
| FLL bandwidth over the PLL bandwidth, least over N | at least 20 | 83.9 | x | ss_hot | 83.9 | 124 | met on the schematic |
| Lock from reset, with converter trim and band search, N = 20 to 30 | at most 12 | 5.672 | us | ff_cold | 5.06 | 5.672 | met on the schematic |
| Integrated jitter 10 kHz to 125 MHz, an estimate from .noise and the ring's impulse sensitivity | at most 5 | 48.59 | ps | ss_hot | 27.961 | 48.59 | missed on the schematic |
| Integrated jitter estimate, stretch | at most 4 | 48.59 | ps | ss_hot | 27.961 | 48.59 | missed on the schematic (stretch) |
| All transistors at the typical corner, N = 24: phase error 40 cycles after a 20 ps step over the step | at most 0.9 | 0.092 |  | tt | 0.092 | 0.092 | met on the schematic |
| N = 24, from preset codes and a 100 ps phase error, ring and dividers behavioural (fitted at the corner): largest phase error over the last 20 of 250 reference cycles | at most 20 |  | ps |  |  |  | not measured |
| All transistors, N = 24, 40 reference cycles started in lock: cycles whose feedback period is not 24 oscillator periods | at most 0 |  | cycles |  |  |  | not measured |
| All transistors, 40 cycles after a 20 ps phase step: remaining over initial phase error (a wrong-sign correction grows it) | at most 0.9 |  |  |  |  |  | not measured |
| All transistors, in lock: peak-to-peak spread of the output period with no noise sources (converter, pump and divider ripple) | at most 3 |  | ps |  |  |  | not measured |
| Model against transistors: FLL frequency-step response, largest difference as a share of the step | at most 20 |  | % |  |  |  | not measured |
| Model against transistors: phase error over the first ten reference cycles after a 20 ps step, largest difference as a share of the step | at most 20 |  | % |  |  |  | not measured |
| Supply power, all transistors, locked at 7.5 GHz (N = 30) | at most 12 | 1.6689 | mW | tt | 1.6689 | 1.6689 | met on the schematic |
| cocotb tests of the control logic that fail | at most 0 | 0 | tests | tt | 0 | 0 | met |
| Worst setup slack after the ASAP7 OpenROAD flow | at least 0 | 160.61 | ps | tt | 160.61 | 160.61 | met |
| Worst hold slack after the ASAP7 OpenROAD flow | at least 0 | 18.45 | ps | tt | 18.45 | 18.45 | met |
| Design-rule violations in the routed logic | at most 0 | 76 | errors | tt | 76 | 76 | missed |
| Project row (design review R6, L5): FLL released from reset at the searched trim code, two runs at VCTRL = VMID -+ 25 mV read after VREF settles: Kosc = the frequency step over 50 mV; budget 3.75 GHz/V (a swapped sign reads negative) | at least 3, at most 4.5 |  | GHz/V |  |  |  | not measured |
| Project row (design review R6): released from reset at the searched trim code, VTUNE settles inside VL..VH in both Kosc runs; distance to the nearer edge, the lesser of the two | at least 0 |  | mV |  |  |  | not measured |
| Project row (design review R4): \|f(VMID) - N*fref\| after the simulated trim search, largest of N = 20, 24, 30 (one code, searched at N = 24); budget 2.35 % (architecture, The oscillator block) | at most 2.35 | 6.534 | % | ff_cold | 1.82 | 6.534 | missed on the schematic |
| Project row (design review R4): distance of the VCTRL that gives N*fref (linear through VMID and the window's ends) to the nearer edge of VMID +- 0.1 V, least of N = 20, 24, 30 | at least 0 | -4.94 | mV | ff_cold | -4.94 | 67.72 | missed on the schematic |
| Project row (design review R5): least overlap of adjacent bands' inner windows f(VL)..f(VH), ring in its block load, as a share of the narrower span | at least 10 | 27.1 | % | ff_hot | 27.1 | 45.7 | met on the schematic |
| Project row (design review R5): each band's room, at the other temperature extreme (band kept), to hold the inner window's frequencies with VTUNE inside VLL..VHH; least over bands | at least 0 | -0.25 | % | ss_cold | -0.25 | 5.02 | missed on the schematic |
| Project row (second review case 4): FLL bandwidth from the 0.2 V VCTRL step with the band chosen at this corner's temperature and kept at the other extreme, where VTUNE lands nearest VLL or VHH | at least 50 | 107.81 | MHz | ss_cold | 107.81 | 296.51 | met on the schematic |
| Project row (second review case 4): overshoot of the same step response, band kept across temperature | at most 10 | 6.4 | % | ss_hot | 3.92 | 6.4 | met on the schematic |
| Project row (second review case 2; design review R6): released from FRST with every node of the loop at 0 V (the bias at its operating point), VTUNE's distance inside VL..VH over the window's last 4 ns | at least 0 | 2.47 | mV | ss_hot | 2.47 | 99.7 | met on the schematic |
| Project row (design review P2): band 7 with VTUNE pulled to VDD, then the watchdog's band 0, FRST pulse and release: 1 when CK8 toggles again and the frequency holds within 1 % over the last two 4 ns windows | at least 1 | 0 |  | ss_hot | 0 | 1 | missed on the schematic |
| Project row (second review case 2): the start from FRST with the loop's nodes at 0 V has settled: \|f - f(VMID)\| over the case's window against the same block's f(VMID) at the code from the operating-point start | at most 1 | 31.182 | % | ss_cold | 0.43 | 31.182 | missed on the schematic |
| Project row (architecture, Risks the designers own): static UP/DN current mismatch \|Iup - Idn\|/mean at M = 12, worst over 32 named seeds (delvtrand 15 mV sigma on every transistor) and VCTRL's window VMID -+ 0.1 V; 20 % is the half of the 12 ps static-phase budget left to mismatch over a 30 ps reset pulse | at most 20 |  | % |  |  |  | not measured |

Only `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has everything it did not meet
listed in `signoff/pending`, which CI prints, with its figure and reason.

## Commands

- `make`: netlists every xschem leaf into `build/` and runs the sign-off, `signoff run signoff/pll.toml -j 10`:
  benches `osc`, `pump`, `model`, `loop` and `settle` at five corners and `logic` and `flow` once,
  one ngspice thread a run (signoff starts them in the order of the locked table's rows).
- `make oscdrift`: bench `oscdrift` at the five corners, outside the sign-off run: the oscillator block's
  frequency drift at fixed VCTRL from 100 to 600 ns after FRST's release (about 1000-1200 s of CPU a corner).
- `make test`: pytest of the measurement library, the model, the noise conversions, the pump's
  measurements, the logic's analog stand-in and its lock runner.
- `python3 benches/logic.py`: bench `logic` by hand (cocotb on Verilator, ten cases);
  `python3 benches/logic.py lock PARAMS.json --trace FILE`: the logic's lock sequence against the
  model's analog for N = 20..30 (bench `model` runs it with the corner's measured figures).
- `make flow`: bench `flow` by hand, the logic through the stock ASAP7 OpenROAD flow (`flow/`,
  run by `benches/flow.py`: routed, slack at the slow and fast corners with a 5 % derate, design-rule
  violations); `scripts/layout_png.py` draws the routed layout into `doc/plots/logic_layout.png`.
- `make wireload RECORD=DIR RECORD_NAME="..." RUN_NAME="..."`: every bench of the sign-off at every
  corner with `cwire` doubled (`signoff sim ... --at cwire=0.30e-15`, each in its own folder under
  `build/wireload`, ten at once, one ngspice thread each; about as long as the sign-off run), then
  the wire-load report against the record DIR (a sign-off run's `build/signoff/pll`); it fails
  where any run failed, after writing the report. `python3 scripts/wireload.py run --resume` keeps
  the runs that finished in `build/wireload` and runs the others.
- `python3 scripts/plots.py build/signoff/pll/spec "RUN"`: the datasheet's plots (tuning curves, lock
  transient, phase noise by source) into `doc/plots/`, drawn from one sign-off run's bench logs.

The project needs these tools on the machine: **signoff** (the sign-off: its last line is the
verdict, and only `SIGNOFF PASS` is signed off), ngspice 45 with OSDI, xschem, Verilator (with
cocotb from `requirements.txt`), Python 3 with the packages of `requirements.txt`, the ASAP7 kit
under `$PDK_ROOT`, and for the logic's layout the OpenROAD flow scripts under `$FLOW_HOME` (with
OpenROAD, Yosys and KLayout; the picture needs KLayout's Python module, `$PYTHON_EXE`). `.ci/run` installs the Python packages and runs both commands.

## Layout of the project

| folder | what |
|---|---|
| `xschem/` | one leaf a schematic with its symbol; `xschem/devices/` the project's ASAP7 device symbols |
| `spice/` | SPICE above the leaves: `osc_block`, `pll_core`, and the behavioural ring and dividers |
| `rtl/` | the control logic in SystemVerilog, one module a file (top `pll_ctrl`) |
| `flow/` | the logic's ASAP7 OpenROAD flow: its configuration, constraints and post-CTS script (`make flow`, bench `flow`) |
| `benches/` | one plain ngspice deck a leaf, the `fll` deck; a command script a bench: `loop.py`, `settle.py`, `model.py`, `osc.py` (also bench `oscdrift`), `pump.py`, `logic.py` with `logic_tb/` (cocotb), `flow.py` (the OpenROAD flow); the modules they share: `spicerun.py` (running a deck, the corner, the start from an operating point, steps and retries), `ringdiv.py` (ring and dividers), `fllruns.py` (trim search and the FLL runs), `blocks.py` and `noise.py` (the model's block and noise decks) |
| `model/` | the sampled z-domain model (`pllmodel.py`) |
| `scripts/` | the measurement libraries (`pllmeas`, `oscmeas`, `pumpmeas`), the ring-table fit, the plots' generator (`plots.py`), the layout picture's (`layout_png.py`), the wire-load report's generator (`wireload.py`) |
| `signoff/` | the sign-off configuration, the copy of the locked table, the pending list |
| `doc/` | the datasheet (`datasheet.md`) and its plots (`plots/`), review table and cost, design failures, design-review cases, the wire-load report (`wire_load.md`) and the causes it prints (`wire_load_notes.toml`) |
| `tests/` | pytest of the measurement library, and the planted faults |
