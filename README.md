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

From the CI run of commit b670d71 on a clean clone (`bash .ci/run`, empty HOME, 2026-12-27 12:54 to
13:55, 61.6 minutes alone on 8 cores, the spec check 3430 s and the faults 227 s; SIGNOFF OPEN:
faults passed, spec 33 of 44 items, the goal open; the lock was not compared, as that clone had no
`../shared`; 296 pytest passed; table copied from that run's `build/signoff/pll/spec/table.md`,
which equals that of the CI run of commit 97c4150 row for row). The datasheet gives the figures of
every corner from the same run. The plots in `doc/plots/` are drawn from it too, by
`scripts/plots.py`, and the layout by `scripts/layout_png.py`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency the oscillator block reaches, over all bands | at most 5 | 4.9442 | GHz | ff_cold | 4.6207 | 4.9442 | met on the schematic |
| Highest frequency the oscillator block reaches, over all bands | at least 7.5 | 7.6813 | GHz | ff_hot | 7.6813 | 7.9286 | met on the schematic |
| Least overlap of adjacent ring bands, as a share of the narrower band's span | at least 10 | 51.6 | % | ff_hot | 51.6 | 62.01 | met on the schematic |
| Largest oscillator-block gain over the range, after trim (bound only orients the worst case; goal osc_gain_ratio binds) | at most 100 | 3.3351 | GHz/V | ff_cold | 2.7266 | 3.3351 | met on the schematic |
| Smallest oscillator-block gain over the range, after trim (bound only orients the worst case; goal osc_gain_ratio binds) | at least 0.5 | 2.4795 | GHz/V | ss_hot | 2.4795 | 3.1543 | met on the schematic |
| FLL bandwidth, from its frequency-step response, least over bands and range | at least 50 | 109.49 | MHz | ss_hot | 109.49 | 230.76 | met on the schematic |
| Overshoot of the FLL frequency-step response, largest over bands and range (the sampled loop rings past one correction per sample) | at most 10 | 31.5 | % | ff_hot | 5 | 31.5 | missed on the schematic |
| Static phase error before any trim, worst over 32 fixed mismatch seeds (15 mV sigma on every transistor) and the control window | at most 20 | 8.033 | ps | ss_cold | 2.885 | 8.033 | met on the schematic |
| Reference spur: pump-and-filter ripple from transistor benches, times the oscillator-block gain | at most -35 | -85.482 | dBc | ss_cold | -98.486 | -85.482 | met on the schematic |
| Reference spur, stretch | at most -40 | -85.482 | dBc | ss_cold | -98.486 | -85.482 | met on the schematic (stretch) |
| Closed-loop -3 dB bandwidth at N = 20 | at least 2, at most 3 | 1.855 | MHz | ss_hot | 1.855 | 2.1915 | missed on the schematic |
| Closed-loop -3 dB bandwidth at N = 30 | at least 2, at most 3 | 1.8418 | MHz | ss_hot | 1.8418 | 2.191 | missed on the schematic |
| Closed-loop peaking at N = 20 | at most 1.5 | 1.2141 | dB | ff_cold | 0.8687 | 1.2141 | met on the schematic |
| Closed-loop peaking at N = 30 | at most 1.5 | 1.2144 | dB | ff_cold | 0.8732 | 1.2144 | met on the schematic |
| FLL bandwidth over the PLL bandwidth, least over N | at least 20 | 71.64 | x | ss_hot | 71.64 | 120.3 | met on the schematic |
| Lock from reset, with converter trim and band search, N = 20 to 30 | at most 12 | 5.588 | us | ff_cold | 4.992 | 5.588 | met on the schematic |
| Integrated jitter 10 kHz to 125 MHz, an estimate from .noise and the ring's impulse sensitivity | at most 5 | 50.749 | ps | ss_hot | 30.952 | 50.749 | missed on the schematic |
| Integrated jitter estimate, stretch | at most 4 | 50.749 | ps | ss_hot | 30.952 | 50.749 | missed on the schematic (stretch) |
| All transistors at the typical corner, N = 24: phase error 40 cycles after a 20 ps step over the step | at most 0.9 | 0.1318 |  | tt | 0.1318 | 0.1318 | met on the schematic |
| N = 24, from preset codes and a 100 ps phase error, ring and dividers behavioural (fitted at the corner): largest phase error over the last 20 of 250 reference cycles | at most 20 | 15.971 | ps | tt | 1.467 | 15.971 | met on the schematic |
| All transistors, N = 24, 40 reference cycles started in lock: cycles whose feedback period is not 24 oscillator periods | at most 0 | 0 | cycles | tt | 0 | 0 | met on the schematic |
| All transistors, 40 cycles after a 20 ps phase step: remaining over initial phase error (a wrong-sign correction grows it) | at most 0.9 | 0.5024 |  | ss_hot | 0.0906 | 0.5024 | met on the schematic |
| All transistors, in lock: peak-to-peak spread of the output period with no noise sources (converter, pump and divider ripple) | at most 3 | 2.342 | ps | ff_hot | 2.092 | 2.342 | met on the schematic |
| Model against transistors: FLL frequency-step response, largest difference as a share of the step | at most 20 | 29.885 | % | ss_hot | 14.299 | 29.885 | missed on the schematic |
| Model against transistors: phase error over the first ten reference cycles after a 20 ps step, largest difference as a share of the step | at most 20 | 4.732 | % | ff_hot | 1.643 | 4.732 | met on the schematic |
| Supply power, all transistors, locked at 7.5 GHz (N = 30) | at most 12 | 1.6384 | mW | tt | 1.6384 | 1.6384 | met on the schematic |
| cocotb tests of the control logic that fail | at most 0 | 0 | tests | tt | 0 | 0 | met |
| Worst setup slack after the ASAP7 OpenROAD flow | at least 0 | 168.07 | ps | tt | 168.07 | 168.07 | met |
| Worst hold slack after the ASAP7 OpenROAD flow | at least 0 | 18.91 | ps | tt | 18.91 | 18.91 | met |
| Design-rule violations in the routed logic | at most 0 | 91 | errors | tt | 91 | 91 | missed |
| Project row (architecture, Blocks and ports: gm, at most 0.1 %; design review U3): f at VCTRL = VMID after FRST's release, \|f(600 ns) / f(100 ns) - 1\|, each f from the behavioural ring's phase over +-5 ns; the block on transistors but the ring, at the band and trim code bench osc finds at N = 24 | at most 0.1 | 0.0471 | % | ss_cold | 0.0037 | 0.0471 | met on the schematic |
| Project row (design review R6, L5): FLL released from reset at the searched trim code, two runs at VCTRL = VMID -+ 25 mV read after VREF settles: Kosc = the frequency step over 50 mV; budget 3.75 GHz/V (a swapped sign reads negative) | at least 3, at most 4.5 | 2.7412 | GHz/V | ff_hot | 2.7412 | 3.2313 | missed on the schematic |
| Project row (design review R6): released from reset at the searched trim code, VTUNE settles inside VL..VH in both Kosc runs; distance to the nearer edge, the lesser of the two | at least 0 | 69.36 | mV | ss_hot | 69.36 | 97.01 | met on the schematic |
| Project row (architecture, Sequence): PRESET high and REF running, mean frequency over a 20 ns count window 12 ns after FRST's release against the block's f(VMID) with VCTRL held, largest of two trim codes and two starts; the trim needs it well inside half a code step (2.3 %) | at most 0.5 | 0.0585 | % | tt | 0.0585 | 0.0585 | met on the schematic |
| Project row (architecture, Blocks and ports: lf): the filter's zero, where the impedance's phase is -46.2 deg, against 1/(2 pi R C1) of R = 6 kOhm and C1 = 103 pF at the corner's R and C; the preset switch's load on VZ included | at least -2, at most 2 | 0.029251 | % | tt | 0.0022686 | 0.029251 | met on the schematic |
| Project row (design review R4): \|f(VMID) - N*fref\| after the simulated trim search, largest of N = 20, 24, 30 (one code, searched at N = 24); budget 2.35 % (architecture, The oscillator block) | at most 2.35 | 5.258 | % | ff_cold | 0.977 | 5.258 | missed on the schematic |
| Project row (design review R4): distance of the VCTRL that gives N*fref (linear through VMID and the window's ends) to the nearer edge of VMID +- 0.1 V, least of N = 20, 24, 30 | at least 0 | 17.5 | mV | ff_cold | 17.5 | 80.44 | met on the schematic |
| Project row (design review R5): least overlap of adjacent bands' inner windows f(VL)..f(VH), ring in its block load, as a share of the narrower span | at least 10 | 27.12 | % | ff_hot | 27.12 | 45.71 | met on the schematic |
| Project row (design review R5): each band's room, at the other temperature extreme (band kept), to hold the inner window's frequencies with VTUNE inside VLL..VHH; least over bands | at least 0 | -0.16 | % | ss_cold | -0.16 | 5.51 | missed on the schematic |
| Project row (second review case 4): FLL bandwidth from the 0.2 V VCTRL step with the band chosen at this corner's temperature and kept at the other extreme, where VTUNE lands nearest VLL or VHH | at least 50 | 133.94 | MHz | ss_cold | 133.94 | 304.65 | met on the schematic |
| Project row (second review case 4): overshoot of the same step response, band kept across temperature | at most 10 | 5.09 | % | ff_hot | 3.15 | 5.09 | met on the schematic |
| Project row (second review case 2; design review R6): released from FRST with every node of the loop at 0 V (the bias at its operating point), VTUNE's distance inside VL..VH over the window's last 4 ns | at least 0 | 9.31 | mV | tt | 9.31 | 62.95 | met on the schematic |
| Project row (design review P2): band 7 with VTUNE pulled to VDD, then the watchdog's band 0, FRST pulse and release: 1 when CK8 toggles again and the frequency holds within 1 % over the last two 4 ns windows | at least 1 | 0 |  | tt | 0 | 1 | missed on the schematic |
| Project row (second review case 2): the start from FRST with the loop's nodes at 0 V has settled: \|f - f(VMID)\| over the case's window against the same block's f(VMID) at the code from the operating-point start | at most 1 | 7.782 | % | ss_cold | 1.36 | 7.782 | missed on the schematic |
| Project row (architecture, Risks the designers own): static UP/DN current mismatch \|Iup - Idn\|/mean at M = 12, worst over 32 named seeds (delvtrand 15 mV sigma on every transistor) and VCTRL's window VMID -+ 0.1 V; 20 % is the half of the 12 ps static-phase budget left to mismatch over a 30 ps reset pulse | at most 20 | 2.543 | % | ff_cold | 2.032 | 2.543 | met on the schematic |
| Project row (architecture, Blocks and ports, bias): sigma(Icp)/mean at M = 12 over 32 named seeds, bias and pump together (delvtrand 15 mV sigma on every transistor of both, each pump fed by its own seeded bias leaf); 6 % keeps the bandwidth inside 2-3 MHz at 3 sigma | at most 6 | 5.294 | % | ss_cold | 4.435 | 5.294 | met on the schematic |

The goal `osc_gain_ratio`, the largest block gain over the smallest, is missed: 3.3351 GHz/V at
ff_cold over 2.4795 at ss_hot, 1.3451 against 1.3.

Only `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has everything it did not meet
listed in `signoff/pending`, which CI prints, with its figure and reason.

## Commands

- `make`: netlists every xschem leaf into `build/` and runs the sign-off, `signoff run signoff/pll.toml -j 15`:
  benches `osc`, `oscdrift`, `pump`, `model`, `loop` and `settle` at five corners, `preset` at tt and `logic` and `flow` once,
  one ngspice thread a run (signoff starts them in the order of the locked table's rows).
- `make oscdrift`: bench `oscdrift` alone at the five corners: the oscillator block's frequency drift at
  fixed VCTRL from 100 to 600 ns after FRST's release (479-786 s of CPU a corner in runs of bench oscdrift on
  commit 3f84711, 938-1193 s in the CI run of commit 2ac9287 before its stretches between the reads ran at 10 ps).
- `make test`: pytest of the measurement library, the model, the noise conversions, the pump's
  measurements, the logic's analog stand-in and its lock runner, and the corner decks' grouped trim
  increments.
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
| `benches/` | one plain ngspice deck a leaf, the `fll` deck; a command script a bench: `loop.py`, `settle.py`, `model.py`, `osc.py` (also bench `oscdrift`), `pump.py`, `logic.py` with `logic_tb/` (cocotb), `flow.py` (the OpenROAD flow), `preset.py` (pll_core with PRESET high and REF running); the modules they share: `spicerun.py` (running a deck, or taking its results where another bench ran the same deck at the corner; the cells with identical parallel transistors merged for the corner decks, and the trim increments whose pins follow one source as one; the corner, the start from an operating point, steps and retries), `ringdiv.py` (ring and dividers), `fllruns.py` (trim search and the FLL runs), `blocks.py` and `noise.py` (the model's block and noise decks) |
| `model/` | the sampled z-domain model (`pllmodel.py`) |
| `scripts/` | the measurement libraries (`pllmeas`, `oscmeas`, `pumpmeas`), the ring-table fit, the plots' generator (`plots.py`), the layout picture's (`layout_png.py`), the wire-load report's generator (`wireload.py`) |
| `signoff/` | the sign-off configuration, the copy of the locked table, the pending list |
| `doc/` | the datasheet (`datasheet.md`) and its plots (`plots/`), review table and cost, design failures, design-review cases, the wire-load report (`wire_load.md`) and the causes it prints (`wire_load_notes.toml`) |
| `tests/` | pytest of the measurement library, and the planted faults |
