# Fabric clock PLL: datasheet

The fabric clock PLL is an integer-N charge-pump PLL for the network-on-chip clock of a switch
ASIC. It multiplies a 250 MHz reference by N, an even integer from 20 to 30, to 5.0 to 7.5 GHz, in
ASAP7 at 0.7 V ±5 % over −40 to 125 °C. It is a pre-layout design on the kit's predictive models,
with ideal resistors and capacitors spread ±15 % over corners and 0.15 fF of wire load on every
local net.

The oscillator is a banded three-stage ring closed inside a frequency-locked loop (FLL). A
switched-capacitor frequency-to-voltage converter, clocked at the oscillator's frequency over 8,
sets the gain of this oscillator block, so the PLL sees one linear oscillator whose gain does not
follow the ring's own gain, which spreads several times over corners. The analog core (`pll_core`)
is transistor-level SPICE above xschem leaf cells. The control logic (`pll_ctrl`) is synthesisable
SystemVerilog on the reference clock and holds every decoder, the start-up sequencer, the converter
trim, band search, lock detection and an APB register block.

```
 REF ─►┌─────┐UP,DN┌────┐ Icp=M·Iu  VCTRL ┌────────────── osc_block (FLL) ──────────────────┐
 250M  │ pfd ├────►│ cp ├─────┬────────►│ gm ─► GMO ─► f2v (4 slices, TRIM) ─► SUM ─ integ ─┼─ VTUNE ─► ring ─► buf ─► OUT
 FB ──►└─────┘     └────┘    [lf]       │        ▲ CK8, CK4            wcomp ◄─ VTUNE      │   BAND   │        20 fF
  ▲                 ▲ bias   R,C1,C2    └────────┼─────────────────────────────────────────┘          │
  │                          preset              └── D8 ◄── D4 ◄── D2 ◄─────────────────────────────── ring
  └────────────────────────────────── cnt ÷M (N = 2M) ◄──┘
```

Locked, the converter's charge balances the transconductor's current, so the block runs at
`f = 8·(M·Io + gm·(VCTRL − VMID)) / (k·Cf·Vpk)` with k = 4 slices and Vpk = VREF − VMID. Io is
taken from Vpk, so VREF cancels in f(VMID). The trim sets Cf so that f(VMID) = N·fref, and the
block's gain is then `Kosc = 2·fref·gm/Io`, free of the ring. The polarity is the same in every
leaf: REF leading FB gives UP, UP raises VCTRL, and a higher VCTRL or VTUNE gives a higher
frequency. Band 0 is the slowest ring, and a higher trim code is a larger Cf and a lower frequency.
An increment of Cf or Cint whose trim bit is low has its bottom plate tied to its top plate by a
PMOS on the bit itself, so it holds no charge and f does not depend on leakage.

The PFD is a tri-state detector whose reset clears each side's armed latch, and the latch clears
the output gate in turn, so the reset never releases a latch and an output at the same moment.
PRESET clears both armed latches and cuts their arming in the same way, so while VCTRL is preset
to VMID the detector rests in reset and the pump's currents stay in its dummy branch. The
pump steers binary-weighted sink groups and one source between VCTRL and a dummy branch. The
amplifier that holds the dummy at VCTRL sets the source's gate, and the idle dummy carries
I_up − I_dn from the same devices, so the loop forces UP to match DN. FRST also resets the three
divide-by-2 stages and the counter, so every dynamic node of the dividers starts from a defined
state.

Every figure in this datasheet names its bench and run. Unless a cell says otherwise, the run is
the CI run of commit b670d71 (a clean clone, `bash .ci/run`, empty HOME, 2026-12-27 12:54 to
13:55, 61.6 minutes alone on 8 cores, exit 0, SIGNOFF OPEN with 33 of 44 spec items passed and the
goal open, 296 pytest passed). Its table of rows equals that of the CI run of commit 97c4150 row
for row. A figure comes from the schematic (the netlists of the xschem leaves, simulated in ngspice
with the estimated wire loads), from the model (the sampled loop model, whose parameters are
measured on the schematic at the same corner), or from the RTL. No analog figure comes from an
extracted layout: no analog cell is drawn, and the wire-load report doubles every local net's wire
load in its place. The logic's slack is the one figure taken on a layout, the routed logic with its
extracted parasitics.

## Operation

### Reset and start-up

The logic runs on the reference clock. Reset (`rst_n`, asynchronous, released in step with REF)
puts the sequencer in RESET: the bias is disabled, FRST holds VTUNE at the slow end with band 0,
PRESET connects VCTRL to VMID, M is taken from the register block (N = 24 after reset) and the trim
code is 8. In BIAS the bias is enabled and FAST bypasses its reference filters for the register's
count of reference cycles (50 by default, 0.2 µs), after which FRST is released.

### Band search and trim

In BAND the FLL runs and the band follows the window comparator: WHI (VTUNE above VH) steps the
band up and WLO (VTUNE below VL) steps it down, at most one step every 8 reference cycles so that
the FLL has settled VTUNE before the next look. Where the target lies between the inner windows of
two bands, the band reverses direction at most once and is then kept. When the band has been quiet
for 8 cycles, TRIM runs a 4-bit successive approximation from code 8 and then counts the two
neighbouring codes, keeping the code whose count is nearest the target. Each count settles for 16
reference cycles and then counts CK8 edges over 128 reference cycles against 32·M. PRESET stays
high from RESET through the trim and holds the PFD in reset, so the pump is idle and each count
reads the block's own f(VMID) (within 0.0585 % at tt, codes 7 and 12, row preset_count). Band
tracking continues during the trim, and a band step restarts the count in progress.

### Lock and loss of lock

After the trim, PRESET is released and the pump drives VCTRL (ACQ). Counts run back to back. Lock
is declared after two successive counts within ±1 of 32·M, with UP and DN low at every sample taken
half a reference cycle after REF's rising edge. While locked the band is frozen, because a band
step costs about one oscillator period of phase (the FLL restores frequency, not phase). A count
off by more than 1, or UP or DN sampled high, drops lock, returns to ACQ and sets the sticky
loss-of-lock flag.

### Change of N, drift and the watchdog

A new N takes effect at the counter's terminal count, with the pump and offset codes in the same
cycle. While locked, M is moved while FB is within the static phase error of REF, PRESET follows a
cycle later, and band search and trim run again before relock, because the trim absorbed the offset
units' mismatch at the old N only, and only where f(VMID) lay within the trim's reach. Before
lock, a new N restarts the search at the new M. While locked, VTUNE outside the outer window VLL..VHH (WOUT) for 8 cycles sets the sticky drift flag and,
if relock is enabled, starts the same band search, trim and relock. A count window with no CK8
edge while the ring runs is a stopped divider: the watchdog sets its sticky flag, resets the
integrator with band 0 for 16 cycles and starts the band search again.

| State | Code | Outputs and action |
|---|---|---|
| RESET | 0 | EN low, FRST and PRESET high |
| BIAS | 1 | EN and FAST high for VREFCYC reference cycles, FRST and PRESET high |
| FRST | 2 | after the watchdog: FRST high for 16 cycles, band 0 |
| BAND | 3 | band tracking until quiet |
| TRIM | 4 | trim search with band tracking |
| HOLD | 5 | trimmed with the PLL disabled: PRESET high, the FLL alone holds f(VMID) |
| ACQ | 6 | PRESET low, lock detection |
| LOCK | 7 | locked, band frozen, drift watched |
| NEWN | 8 | PRESET high for 2 cycles after a new N or a drift relock, then BAND |

The lock budget is 8 µs (bias 0.2, band search 0.5, trim 3.5, acquire 2.5 and detect 0.5 µs)
inside the 12 µs limit. The trim takes six counts of 144 reference cycles.

## Ports

### Analog core (`pll_core`)

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| REF | in | REF, 250 MHz | reference clock to the PFD |
| M3..M0 | in | static code from the logic | M = N/2 (10 to 15): pump current M·Iu, the transconductor's offset M·Io and the counter's modulus |
| T15..T1 | in | static code from the logic | trim, thermometer-coded (code c sets T1..Tc), to Cf in the converter and Cint in the integrator |
| B2..B0 | in | static code from the logic | ring band, 0 slowest |
| FRST | in | logic level | integrator reset, VTUNE to the slow end; the dividers' reset |
| EN | in | logic level | bias enable |
| FAST | in | logic level | bypasses the bias's reference filters during start-up |
| PRESET | in | logic level | connects VCTRL to VMID through the filter's NMOS switch and holds the PFD in reset, so the pump is idle |
| OUT | out | oscillator | buffered output, 5.0 to 7.5 GHz into 20 fF |
| OSC | out | oscillator | ring output ahead of the output buffer, also D2's clock |
| FB | out | 250 MHz in lock | counter output, the oscillator over N |
| CK8 | out | oscillator over 8 | the converter's buffered D8, counted by the logic |
| UP, DN | out | asynchronous | PFD outputs, sampled by the logic |
| VCTRL | analog | | PLL control voltage on the filter, window VMID ± 0.1 V |
| VTUNE | analog | | ring's fine control, the integrator's output |
| WHI, WLO, WOUT | out | asynchronous levels | VTUNE above VH, below VL, outside VLL..VHH |
| VREF | analog | | converter's packet reference (the bias's follower), a port for decks that load it; nothing above the block uses it |
| VDD, VSS | supply | | 0.7 V ± 5 % |

### Control logic (`pll_ctrl`)

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| clk_ref | in | REF | reference clock, 250 MHz |
| rst_n | in | asynchronous | reset, active low, released in step with REF |
| ck8 | in | CK8 | the oscillator over 8, up to 937.5 MHz, counted for trim and lock |
| whi, wlo, wout | in | asynchronous | window comparator, each through a two-flop synchroniser |
| up, dn | in | asynchronous | PFD outputs, sampled on REF's falling edge and then synchronised |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | REF | APB |
| prdata[31:0], pready, pslverr | out | REF | APB, no wait states (pready high) |
| en, fast, frst, preset | out | REF | to EN, FAST, FRST and PRESET, registered |
| band[2:0] | out | REF | to B2..B0 |
| trim_t[15:1] | out | REF | to T15..T1, registered so that every line changes on one edge |
| m[3:0] | out | REF, falling edge | to M3..M0, changed 2 ns after REF's rise |
| lock | out | REF | locked |
| irq | out | REF | any of the sticky loss-of-lock, drift and watchdog flags |

The logic reads CK8 and the PFD's UP and DN at the ports of `pll_core` of the same names.

## Modes

The PLL mode is the default: FLL and PLL enabled, relock on drift disabled. With `pll_en` cleared
the sequence stops after the trim in HOLD, where PRESET holds VCTRL at VMID and the FLL alone holds
the output at f(VMID), within the trim residual of N·fref and with no phase lock. Clearing `fll_en`
holds the sequence in RESET. A write of 1 to `restart` starts the sequence again from RESET.

Three overrides replace the logic's own choices. The band override loads the band and holds it, so
band tracking takes no steps and resumes from that band when the override is released. The trim
override sets the code and skips the search. The pump-code override sets M directly (10 to 15);
since M is one bus to the pump, the offset source and the counter, it also moves the counter's
modulus and is applied as a new N is. With `relock_en` set, a drift past the outer window while
locked starts band search, trim and relock; otherwise it only sets the drift flag.

## Registers

APB on the reference clock, word addresses, no wait states. A write of an odd N or one outside
20..30, or of an M override below 10, is refused: PSLVERR is asserted, the register is unchanged and
the refused-write flag is set. Any other address answers with PSLVERR and reads 0.

| Address | Register | Field | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | fll_en | 0 | rw | 1 | FLL and sequence enabled; 0 holds RESET |
| | | pll_en | 1 | rw | 1 | PLL enabled; 0 stops in HOLD after the trim |
| | | relock_en | 2 | rw | 0 | drift past the outer window relocks |
| | | restart | 3 | w, reads 0 | 0 | write 1 to start again from RESET |
| 0x04 | NDIV | N | 4:0 | rw | 24 | division ratio, even, 20 to 30; reads back 2·M |
| 0x08 | VREFCYC | cycles | 9:0 | rw | 50 | reference cycles of FAST (50 is 0.2 µs) |
| 0x0C | OVR | band_ovr_en | 0 | rw | 0 | band override on |
| | | band | 6:4 | rw | 0 | override band |
| | | trim_ovr_en | 8 | rw | 0 | trim override on, search skipped |
| | | trim | 15:12 | rw | 0 | override trim code |
| | | m_ovr_en | 16 | rw | 0 | pump-code override on |
| | | m | 23:20 | rw | 12 | override M, 10 to 15 |
| 0x10 | STATUS | state | 3:0 | r | 0 | sequencer state (table in Operation) |
| | | lock | 4 | r | 0 | locked |
| | | lol | 5 | r, w1c | 0 | loss of lock, sticky |
| | | drift | 6 | r, w1c | 0 | VTUNE past the outer window while locked, sticky |
| | | refused | 7 | r, w1c | 0 | a write was refused, sticky |
| | | watchdog | 8 | r, w1c | 0 | the watchdog restarted the FLL, sticky |
| | | wout | 9 | r | | VTUNE outside VLL..VHH now |
| | | band | 14:12 | r | 0 | band applied |
| | | trim | 19:16 | r | 8 | trim code applied |
| | | m | 23:20 | r | 12 | M applied |
| 0x14 | COUNT | count | 11:0 | r | 0 | last count of CK8 edges over 128 reference cycles |
| | | target | 27:16 | r | 384 | target 32·M |

A sticky flag is set by its event and cleared by writing 1; an event in the same cycle wins.

## Electrical figures

### Rows of the specification

Each figure is the one at that corner, and the worst corner's figure is in bold. The corners are
tt (0.70 V, 25 °C, R and C nominal), ss_hot (0.665 V, 125 °C, R and C +15 %), ss_cold (0.665 V,
−40 °C, R +15 %, C −15 %), ff_cold (0.735 V, −40 °C, R and C −15 %) and ff_hot (0.735 V, 125 °C,
R −15 %, C +15 %). Every bench ran to its end at every corner.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Status | Source | From |
|---|---|---|---|---|---|---|---|---|---|---|
| range_low: lowest frequency over all bands | at most 5.0 | GHz | 4.7126 | 4.6861 | 4.7058 | **4.9442** | 4.6207 | met | bench osc | schematic |
| range_high: highest frequency over all bands | at least 7.5 | GHz | 7.9286 | 7.7388 | 7.7946 | 7.7503 | **7.6813** | met | bench osc | schematic |
| band_overlap: least overlap of adjacent bands | at least 10 | % | 57.35 | 56.02 | 62.01 | 57.86 | **51.6** | met | bench osc | schematic |
| osc_gain_max: largest block gain after trim | at most 100 | GHz/V | 3.1828 | 3.0771 | 3.2358 | **3.3351** | 2.7266 | met | bench osc | schematic |
| osc_gain_min: smallest block gain after trim | at least 0.5 | GHz/V | 3.0336 | **2.4795** | 2.8675 | 3.1543 | 2.6636 | met | bench osc | schematic |
| osc_gain_ratio (goal): worst gain_max over worst gain_min | at most 1.3 | | | | | | | missed, 1.3451 | bench osc | schematic |
| fll_bw: FLL bandwidth, least over bands and range | at least 50 | MHz | 168.96 | **109.49** | 146.64 | 230.76 | 158.91 | met | bench osc | schematic |
| fll_overshoot: FLL step overshoot, largest | at most 10 | % | 20.8 | 5.0 | 9.5 | 24.09 | **31.5** | missed | bench osc | schematic |
| static_phase_error: worst of 32 mismatch seeds, before trim | at most 20 | ps | 5.345 | 4.876 | **8.033** | 5.242 | 2.885 | met | bench pump | schematic |
| ref_spur: pump-and-filter ripple times the block gain | at most −35 | dBc | −89.566 | −95.844 | **−85.482** | −85.81 | −98.486 | met | bench model | model, ripple and gain from the schematic |
| ref_spur_stretch | at most −40 | dBc | −89.566 | −95.844 | **−85.482** | −85.81 | −98.486 | met (stretch) | bench model | model, ripple and gain from the schematic |
| bw_n20: closed-loop −3 dB bandwidth, N = 20 | 2 to 3 | MHz | 2.0193 | **1.855** | 1.9441 | 2.1915 | 1.8721 | missed | bench model | model |
| bw_n30: closed-loop −3 dB bandwidth, N = 30 | 2 to 3 | MHz | 2.0178 | **1.8418** | 1.9437 | 2.191 | 1.8545 | missed | bench model | model |
| peaking_n20 | at most 1.5 | dB | 1.0037 | 0.8687 | 1.0512 | **1.2141** | 1.0818 | met | bench model | model |
| peaking_n30 | at most 1.5 | dB | 1.0043 | 0.8732 | 1.0514 | **1.2144** | 1.0897 | met | bench model | model |
| fll_to_pll_bw: FLL over PLL bandwidth, least over N | at least 20 | x | 98.64 | **71.64** | 106.0 | 120.3 | 112.1 | met | bench model | model |
| lock_time: from reset with trim and band search, N = 20 to 30 | at most 12 | µs | 4.992 | 5.072 | 5.572 | **5.588** | 5.48 | met | bench model | RTL in Verilator against the model's analog |
| jitter: integrated 10 kHz to 125 MHz, an estimate | at most 5 | ps | 39.289 | **50.749** | 42.965 | 30.952 | 38.212 | missed (estimate) | bench model | model, noise from the schematic |
| jitter_stretch, an estimate | at most 4 | ps | 39.289 | **50.749** | 42.965 | 30.952 | 38.212 | missed (stretch, estimate) | bench model | model, noise from the schematic |
| lock_typical: phase error 40 cycles after a 20 ps step over the step, N = 24 | at most 0.9 |  | **0.1318** |  |  |  |  | met | bench loop | schematic |
| settle_n24: largest phase error over the last 20 of 250 cycles from preset codes | at most 20 | ps | **15.971** | 14.657 | 13.713 | 1.467 | 1.821 | met | bench settle | schematic, ring and dividers behavioural |
| count_n24: cycles whose FB period is not 24 periods, 40 cycles | at most 0 | cycles | **0** | 0 | 0 | 0 | 0 | met | bench loop | schematic |
| correction_n24: remaining over initial phase error, 40 cycles after a 20 ps step | at most 0.9 |  | 0.1318 | **0.5024** | 0.0906 | 0.0962 | 0.1092 | met | bench loop | schematic |
| deterministic_jitter: output period spread pp in lock, no noise sources | at most 3 | ps | 2.157 | 2.107 | 2.117 | 2.092 | **2.342** | met | bench loop | schematic |
| model_fll_step: model against transistors, FLL step | at most 20 | % | 18.72 | **29.885** | 21.833 | 14.299 | 26.074 | missed | bench loop | model against schematic |
| model_phase_step: model against transistors, first ten cycles after a 20 ps step | at most 20 | % | 1.643 | 2.568 | 2.02 | 4.097 | **4.732** | met | bench loop | model against schematic |
| power: supply power, N = 30 | at most 12 | mW | **1.6384** |  |  |  |  | met at 7.208 GHz; not measured at 7.5 GHz | bench loop | schematic |
| logic_bench: cocotb tests that fail | at most 0 | tests | **0** of 10 |  |  |  |  | met | bench logic | RTL in Verilator |
| flow_setup, flow_hold, flow_drc | | | | | | | | see Logic implementation | | |

The power deck runs `pll_core` on transistors at N = 30 with the band and VCTRL as inputs, so the
loop is not closed there and it ran at 7.208 GHz, not at the 7.5 GHz that the row names.

### Project rows

The project adds these rows for the failing cases of its design reviews and for budgets of the
architecture. Bench preset runs at tt alone, at the trim codes and band that the logic keeps there.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Status | Source | From |
|---|---|---|---|---|---|---|---|---|---|---|
| osc_frst_drift: f at VCTRL = VMID, 100 to 600 ns after FRST's release | at most 0.1 | % | 0.0128 | 0.0037 | **0.0471** | 0.0217 | 0.0124 | met | bench oscdrift | schematic, ring behavioural |
| fll_kosc: Kosc from two FLL runs at VMID ∓ 25 mV | 3.0 to 4.5 | GHz/V | 3.1564 | 3.0277 | 3.2065 | 3.2313 | **2.7412** | missed | bench loop | schematic |
| fll_reset_window: VTUNE inside VL..VH after release from reset | at least 0 | mV | 75.31 | **69.36** | 86.97 | 97.01 | 85.56 | met | bench loop | schematic |
| preset_count: PRESET high with REF running, f against f(VMID) with VCTRL held | at most 0.5 | % | **0.0585** |  |  |  |  | met | bench preset | schematic |
| lf_zero: the filter's zero against 1/(2π·R·C1) | −2 to 2 | % | **0.029251** | 0.025627 | 0.0065197 | 0.029191 | 0.0022686 | met | bench lf | schematic |
| osc_trim_residual: \|f(VMID) − N·fref\| after trim | at most 2.35 | % | 1.574 | 1.318 | 0.977 | **5.258** | 1.803 | missed | bench osc | schematic |
| osc_vctrl_margin: lock VCTRL to the window's edge | at least 0 | mV | 60.15 | 77.05 | 80.44 | **17.5** | 64.8 | met | bench osc | schematic |
| osc_inner_overlap: adjacent bands' inner windows | at least 10 | % | 36.93 | 34.81 | 45.71 | 36.82 | **27.12** | met | bench osc | schematic |
| osc_drift_room: band kept across temperature | at least 0 | % | 2.82 | 5.51 | **−0.16** | 1.13 | 2.66 | missed | bench osc | schematic |
| osc_case4_fll_bw: FLL bandwidth, band kept across temperature | at least 50 | MHz | 265.38 | 206.47 | **133.94** | 166.67 | 304.65 | met | bench osc | schematic |
| osc_case4_overshoot | at most 10 | % | 4.29 | 3.73 | 3.15 | 4.52 | **5.09** | met | bench osc | schematic |
| osc_case2_start: VTUNE inside VL..VH after FRST from 0 V | at least 0 | mV | **9.31** | 33.62 | 51.36 | 37.33 | 62.95 | met | bench osc | schematic |
| osc_p2_recovery: recovery from band 7 with VTUNE at VDD | at least 1 |  | **0** | 1 | 1 | 0 | 0 | missed | bench osc | schematic |
| osc_case2_settled: start from FRST settled, \|f − f(VMID)\| | at most 1 | % | 1.36 | 3.721 | **7.782** | 2.674 | 5.735 | missed | bench osc | schematic |
| pump_updn_mismatch: UP/DN mismatch at M = 12, worst of 32 seeds | at most 20 | % | 2.032 | 2.189 | 2.5 | **2.543** | 2.199 | met | bench pump | schematic |
| icp_spread: σ(Icp)/mean at M = 12, bias and pump, 32 seeds | at most 6 | % | 4.836 | 4.534 | **5.294** | 5.121 | 4.435 | met | bench pump | schematic |

### Jitter and phase noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter and
phase noise given here are estimates, never the jitter of a simulated run. Bench model takes the
noise of each source from `.noise` at the bias points of the converter's cycle, the ring's from its
impulse sensitivity (25 charge kicks in one transient), and passes each through the sampled
model's closed-loop transfer at the corner. Each source's share is integrated from 10 kHz to
125 MHz, at N = 24 with the searched trim code. The budget is the architecture's at 5 GHz.

| Source | Budget | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| VREF (Vpk's reference) | 0.5 | 31.60 | 44.45 | 32.88 | 22.96 | 32.32 |
| offset source (M·Io) | 2.0 | 22.81 | 23.19 | 27.17 | 20.47 | 19.63 |
| integrator OTA | 1.0 | 4.32 | 7.02 | 4.40 | 2.90 | 4.88 |
| converter | 1.5 | 2.21 | 3.13 | 2.32 | 1.60 | 2.22 |
| filter resistor | 1.2 | 0.84 | 1.05 | 0.83 | 0.67 | 0.83 |
| transconductor | 1.0 | 0.81 | 1.14 | 0.87 | 0.60 | 0.78 |
| ring | 1.0 | 0.48 | 0.76 | 0.49 | 0.33 | 0.44 |
| pump | 0.5 | 0.15 | 0.17 | 0.16 | 0.13 | 0.14 |
| total (rms sum) | 3.4 | 39.29 | 50.75 | 42.96 | 30.95 | 38.21 |

All figures are in ps rms and estimates (bench model). The reference clock is taken as noiseless.

### Wire loads

The wire-load report ([`wire_load.md`](wire_load.md)) gives every row's margin at the
specification's 0.15 fF on every local net and with all wire loads doubled to 0.30 fF, with the
causes of the largest moves. Its row benches ran on commit 7372b07, before the PFD, pump and
dividers were redrawn, so its figures at 0.15 fF are not those above.

## Plots

Each plot is drawn by `scripts/plots.py` from the bench logs of the CI run of commit b670d71 at the
typical corner, and names that run in its title.

![Tuning curves per band](plots/tuning.png)

The ring's tuning curves per band (bench osc, tt, schematic): the ring alone in its block load (D2's
clock, the output buffer and 20 fF), at VTUNE = VLL, VL, VH and VHH. The grey band is 5.0 to 7.5 GHz.

![Lock from reset](plots/lock.png)

Lock from reset at every N from 20 to 30 (bench model, tt): the RTL in Verilator runs its own
sequence against the model's analog, with the block parameters measured at the corner. The
frequency is the model's, not a transistor run's.

![Phase noise by source](plots/phase_noise.png)

The output phase noise by source (bench model, tt, N = 24), an estimate as described under Jitter
and phase noise.

The layout of the control logic is under Logic implementation.

## Logic implementation

The control logic (`rtl/`, top `pll_ctrl`) goes through the stock ASAP7 OpenROAD flow by one
script (`make flow`, bench `flow`, `benches/flow.py`, configuration in `flow/`). Synthesis reads the
SystemVerilog through slang at the slow library corner. The flow then places, builds the clock
trees, repairs and routes against both library corners (slow and fast) with a 5 % derate (0.95
early, 1.05 late), and the routed layout goes through the flow's own KLayout deck. The logic holds
2158 cells on a core of 544.18 µm² (a die of 25.5 × 25.5 µm), and the run took 556 s of CPU and
1233 s of wall time. The flow's `make lvs` fails as installed, because the asap7 platform names no CDL netlist and
no LVS deck, so no LVS is run on the logic.

There are two clocks. REF (`clk_ref`, 250 MHz, 4000 ps) runs all the logic but the CK8 counter.
CK8 (`ck8`, up to 937.5 MHz, 1066.7 ps) clocks only that counter, its Gray copy and its own reset
synchroniser. The Gray code reaches the reference domain only at the first of two synchroniser
stages. That path is held to one CK8 period, skew included, so that a sample never holds more than
one bit in flight, and its hold check is cut. WHI, WLO, WOUT, UP, DN and `rst_n` change at any time
and reach only two-flop synchronisers (`rst_n` their reset pins), so each is held to 500 ps up to
the first stage, with hold cut. The APB inputs and every output are timed against REF with 40 % of
the period outside the block, counted from the built tree's mean arrival. Flip-flops on REF's
falling edge are timed as half-cycle paths.

The figures are from bench flow in the CI run of commit b670d71.

| Row | Limit | Slow corner | Fast corner | Worst | Unit | Status | From |
|---|---|---|---|---|---|---|---|
| flow_setup: worst setup slack after the flow | at least 0 | 168.07 | 297.82 | 168.07 | ps | met | routed logic, extracted parasitics |
| flow_hold: worst hold slack after the flow | at least 0 | 44.73 | 18.91 | 18.91 | ps | met | routed logic, extracted parasitics |
| flow_drc: design-rule violations in the routed logic | at most 0 | | | 91 | errors | missed | detailed router 0, KLayout deck 91 |

Of the deck's 91 items, 31 lie inside the kit's own cells, which fail the deck standing alone: 29
in the tie cells TIEHIx1 and TIELOx1, the flip-flop DFFASRHQNx1 and AO211x2, and two
V5.M6.AUX.2, which the deck raises on every V5 cut, in the kit's own via. DFFASRHQNx1 is the kit's
only flip-flop with an asynchronous reset, and every positive-edge flip-flop of the kit fails the
deck too. The other 60 lie in the routing, at M1 spacing (M1.S.2, 22; M1.S.6, 9) and V1 spacing
(V1.S.4, 3) beside pin vias and at short M4 ends on adjacent tracks (M4.S.5, 22; M4.S.3, 4), rules
that the technology LEF read by the router does not carry. The detailed router itself reports no
violation. The design failures (the logic's flow) record the three attempts and their counts, and
the row stands in `signoff/pending`.

![Layout of the control logic](plots/logic_layout.png)

The routed layout of the control logic from the same run, drawn by `scripts/layout_png.py` from the
flow's final GDS (metal and via layers).

## Changes from the LC form of the technique

The technique follows the reference on an on-chip frequency-locked loop over a VCO, linearising it
and suppressing its phase noise, inside a PLL. There an FLL closes around a 10 GHz LC VCO with a
dual-slope LC frequency-to-voltage converter, in 0.25 µm BiCMOS. Once the FLL settles, the
oscillator follows the inverse of the converter's response and no longer depends on the VCO's own
gain (Section II-A), and the PLL's control enters the FLL by current addition through a
transconductance amplifier (Section IV). This design keeps that principle and changes its parts.

| Part | LC form | Here | Why |
|---|---|---|---|
| Oscillator | 10 GHz LC VCO, tuned over about 9 to 11 GHz (Section II-B) | three-stage single-ended current-starved ring with 3-bit parallel-PMOS bands | The output must cover 5.0 to 7.5 GHz (N from 20 to 30) at every corner, a 1.5:1 range before process, supply and temperature spread. Here the block reaches 4.94 GHz or less and 7.68 GHz or more at every corner (rows range_low and range_high, bench osc). The FLL makes the ring's gain spread harmless, since the block's gain is set by the converter. The reference itself names inverter-ring oscillators as the case where the technique helps most (Sections I and V). |
| Frequency detector | dual-slope detector of two LC tanks resonant near 9 and 12 GHz, linear only near its centre (Section III-A, equations 8 to 11) | switched-capacitor converter, 4 slices clocked at VCO/8 on the phases of CK8 and CK4; each packet carries k·Cf·Vpk less the transconductor's charge since the previous packet | Its gain is set by a capacitor Cf and a reference voltage Vpk, not by inductors and tank currents, and is linear over the whole range. With Io taken from Vpk, VREF cancels in f(VMID), and after trim the gain is 2·fref·gm/Io, free of the ring. The divider chain that feeds the counter also clocks it, and four slices give one correction every two oscillator periods, fast enough for an FLL of 60 to 140 MHz. |
| Converter trim | none; the converter's centre sets the block's centre (Section II-A) | 4-bit trim of Cf, and of Cint alike, 16 geometric codes over 2.0:1, found by counting CK8 against 32·M | With ideal R and C spread ±15 %, f(VMID) goes as 1/(R·C) and spreads 1.83:1 untrimmed. The trim puts f(VMID) at N·fref, so VCTRL's window of ±0.1 V (±4.8 % of the carrier) has to cover only the residual, the count and drift. Cint follows Cf, so the FLL bandwidth spreads only with the ring's fine gain and VREF. |
| Bands and their search | one continuous range | 8 bands, chosen by the logic from a window comparator on VTUNE, frozen while locked | The ring's fine range alone cannot cover the output range at every corner. Bands of parallel PMOS with a comparator-driven band selection are the form of the reference on a continuous fine-tuning PLL with an additional negative feedback loop (Sections 2.1 and IV). Inner windows of adjacent bands overlap so that the search cannot toggle, and the band is frozen in lock because a step costs about an oscillator period of phase. |
| Joining the two loops | voltage adder, or current addition through a transconductance amplifier into the FLL's filter (Section IV) | the pump charges the PLL filter; a transconductor turns VCTRL into current, plus an offset of M unit currents Io, drawn from SUM, the virtual ground of the FLL's OTA-C integrator | An adder's noise adds to the detector's and has a strong effect on the loop's noise (Section III-B), and current addition needs no adder. The offset scaled with M keeps Kosc flat over N and takes the transconductor's offset into the trim while f(VMID) stays within the trim's reach, which the offset units' mismatch exceeds on a share of dice (What is not met). |
| Loop separation | bandwidths two decades apart, 50 kHz and 8 MHz (Section IV, Fig. 10) | FLL bandwidth at least 20 times the PLL's, budgeted at 60 MHz or more against the PLL's 3.0 MHz ceiling (2.5 MHz ±20 %) | The FLL is a sampled loop with about one packet of delay, so its gain per sample must stay at or below 0.35, which caps it near 140 MHz at 5 GHz. Two decades above 2.5 MHz would be 250 MHz. |
| Process and verification | 0.25 µm BiCMOS, Verilog-A models with transistor-level noise (Section V) | ASAP7 at 0.7 V on predictive models, every analog block on transistors in ngspice, the loop model fed from them | The specification sets the process and requires the blocks on transistors. Because the converter samples, the specification adds two rows: FLL overshoot (a sampled loop must not ring) and the output period's deterministic spread (the packets and dividers must not modulate the period). |

## What is not met

Every row below stands in `signoff/pending`, with its cause. Figures are from the CI run of commit
b670d71 unless noted.

- `osc_gain_ratio` (the goal): the block's gain spreads 1.3451 to 1 (3.3351 GHz/V at ff_cold over
  2.4795 GHz/V at ss_hot) against 1.3 to 1, so the loop's bandwidth spreads with it (bench osc).
- `fll_overshoot`: 31.5 % at ff_hot, 24.09 at ff_cold and 20.8 at tt (bench osc).
- `bw_n20`, `bw_n30`: 1.855 and 1.8418 MHz at ss_hot, under 2 MHz at three corners, since Kosc
  (`fll_kosc`, 2.74 to 3.23 GHz/V) sits below its 3.75 GHz/V budget (bench model, bench loop).
- `fll_kosc`: 2.7412 GHz/V at ff_hot against 3.0 to 4.5 (bench loop).
- `jitter`: 50.749 ps at ss_hot and 30.952 to 42.965 ps elsewhere, an estimate, dominated by VREF
  and the offset source (bench model).
- `model_fll_step`: 29.885 % at ss_hot, over 20 % at three corners (bench loop).
- `osc_trim_residual`: 5.258 % at ff_cold, where the trim sits at code 15, the end of its range
  (bench osc).
- `osc_drift_room` −0.16 % at ss_cold, `osc_p2_recovery` 0 at tt, ff_cold and ff_hot,
  `osc_case2_settled` 7.782 % at ss_cold and over 1 % at every corner (bench osc).
- `flow_drc`: 91 items of the flow's KLayout deck, none from the detailed router (bench flow;
  Logic implementation).
- `power_at_7g5`: the power row reads a deck at 7.208 GHz, not 7.5 GHz.
- `budget_io_spread`: the offset units' current Io spreads with a sigma of 40 to 56 % over 32
  mismatch seeds (15 mV sigma on every transistor of the bias, from a DC script over the bias
  alone on commit 47588c7), which moves f(VMID) beyond the trim's 2.0:1 and VCTRL's window on a
  share of dice, so on those dice the loop fails to reach N·fref.

The pending list also names `window_glitch` (the converter's window clocks are not Gray-ordered),
`clock_drivers`, `stack_node_load`, `pfd_reset_state`, `loop_steady_start`, the budgets
`budget_gm`, `budget_bias`, `budget_integ`, `budget_pfd`, `budget_wcomp_delay`,
`budget_trim_time`, `budget_cp_headroom` and `budget_devices`, the misses at the crossings of the
specification's ranges (`crossings_breaks`), the parts of the check not built
(`calibration_fail_case`, `icarus_reset_test`, `fault_layout`, `tests_cases`,
`design_review_table`) and the run's cost (`cost_budget`: the sign-off run took 61 minutes in
this run, against 60, and 104 minutes with the same decks in the CI run of commit 97c4150, on a day
when this machine ran them at a little over half the speed). The block decks ran at 0.30 fF of
wire load beside their runs at 0.15 fF (runs of commit e34a6bc, wire-load report, The block decks
at 0.30 fF). The gates' delays grow most: the PFD's reset pulse by 25–32 %, from 39.62 to
51.94 ps at ss_hot and from 33.43 to 43.96 ps at ss_cold, past its 25–40 ps window, the
counter's feedback delay by 21–24 % and div2's by 8–11 %. The ring's inner windows fall by about
1 %, the fll deck's Kosc by 1.2–2.0 % and its step's overshoot rises from 9.95 to 10.83 % at tt.
The DC figures of the cp, bias, gm and lf decks move by less than 0.001 in their units.
