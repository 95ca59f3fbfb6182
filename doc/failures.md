# Design failures

A short note for each failure met while designing, with its cause and its fix ("open" where the
fix is still owed; such items also stand in `signoff/pending` where they bear on a row).

## ring
- **Fine gain moved with the band.** With VTUNE only on the NMOS footers, the fine span grew with
  the band or saturated against the header, and Kring spread far beyond 4:1. Fix: VTUNE's current
  is mirrored into a PMOS header on each stage, the band bits sit on both header and footer, and the
  inverters are stronger than the starving devices (about 2:1 of Kring from band 0 to band 7).
- **No operating point in band 0.** Switched-off band stacks left their inner nodes floating. Fix:
  in each band stack only the device next to the stage switches; the others are always on.
- **Band 0 read slow.** Runs started from zero node voltages read band 0 at low VTUNE up to 12 %
  slow while the stacked inner nodes charged. Fix: start from an operating point with the three
  stage nodes set by `.ic`.
- **Open: ff_hot low end.** Band 0 at VL gives 5.20 GHz against the 4.75 GHz the range needs at
  ff_hot; the band-0 base is to be weakened and the five corners recentred.

## wcomp
- **Timestep too small and no operating point at ss_cold.** Stacked mirror diodes near zero current
  and lvt tails biased at VL gave sub-µA currents. Fix: single slvt mirror devices and slvt tails.
- **Current too high at ff_hot (54 µA).** Fix: one-fin tails and a four-high sink (29 µA).

## buf
- **Rise too slow at ss_hot (25 ps).** Fix: last stage from 24 to 32 fins (19.6 ps).

## pfd
- **Internal nets joined the outputs.** Internal names built from "D"+"N" and "U"+"P" became DN and
  UP. Fix: internal names carry a `U_`/`D_` prefix.
- **Reset pulse width.** Four lvt delay inverters gave 24.5 ps and six rvt 39.5 ps. Fix: six lvt
  inverters, 28.6 ps at tt (20.7 ps at ff_cold: open against the 25 ps budget).
- **No operating point at ss_cold.** With both inputs low the latches are metastable. Fix in the
  bench: the supply ramps over 0.3 ns from zero (`uic`).

## cp
- **No DC solution.** gmin and source stepping and the transient operating point all fail, even
  without the amplifiers. Fix in the benches: the pump starts from zero with `uic`; its sweep is a
  slow transient.
- **Open: UP/DN mismatch 5 % at ss_hot (0.45 V)** and 1.6 % at ff_hot, against 1 %: the four-high
  rvt sources run out of headroom at 0.665 V and 125 °C.
- **Open: ff_cold aborts** ("timestep too small" at IBIAS when the bias turns on).
- **Open: Icp 3.7 % low at tt** (11.85 against 12.3 µA): drain-voltage difference between the
  IBIAS diode and the sinks.

## lf
- The preset switch is an NMOS only (96 slvt fins): the filter's ports carry no VDD for the
  complement of a transmission gate.

## bias
- **VREF 3.4 % low.** A single-stage amplifier driving the VREF follower had a gain of about 20.
  Fix: a two-stage amplifier, stage 2 at the load's current density.
- **A boosted tail while FAST is high** gave a 6 mV offset and a 60 mV jump when FAST fell. Fix: no
  boost; steady 20 µA tails, degeneration and a 0.2 pF filter capacitor.
- **A foot switch on the ladder** left the taps at VDD while EN was low. Fix: a head switch.
- **IBIAS moved 5.6 % over its pin's 0.2..0.45 V.** Fix: a cascode at VLL (1.1 % at tt; 4.6 % at
  ss_hot, open).
- **No operating point with EN low at −40 °C.** The middle nodes of stacked mirrors floated between
  off devices. Fix: EN-gated pull-ups on those nodes.
- **Ripple under packets 1.0 mV (VREF, 200 pF) and 1.5 mV (VMID, 30 pF).** Fix: 300 pF and 60 pF.
- **Open: power 396 µW at tt** against 0.2 mW for pump and bias (the VMID class-A sink takes
  about 210 µW); **VREF settles in 224 ns at ss_hot** against 0.2 µs; **VREF rings** when the
  converter is idle.

## gm, f2v, integ (the FLL)
- **f2v delivered 84 % of the packet and a code ratio of 1.50.** Switches and drivers were too weak
  for 1.3 pF in 333 ps. Fix: top switch, bottom drivers and trim switches about 8 times wider
  (ratio 1.993).
- **No operating point in integ.** The bottom nodes of switched-off trim increments floated. Fix:
  10 MΩ bleeds (to VMID in integ, to VSS in f2v).
- **Integrator loop too slow (156 MHz with about 5 pF on SUM).** Fix: three times the current and
  20 fF of Miller capacitance (0.9 GHz at tt; over its power budget, open).
- **FLL stuck at the slow end.** A 1 µs RC filter on the transconductor's mirror bias held Io at
  zero from start-up. Fix: filter removed (the offset source's noise is open).
- **Open: VTUNE ripple 76 mV pp at tt** (budget 1 mV pp). The collected charge and the packet reach
  SUM with different speed and timing; larger switches and clocking the collection switches from the
  slices' delayed phases brought it from 150 to 76 mV. Two alternating collection capacitors stand
  where the architecture has four rotating ones.

## dividers and counter
- **No operating point for the TSPC divider** at ff_hot and ss_cold: the bistable stage defeated
  gmin and source stepping. Fix in the block decks: the supplies ramp from zero in 20 ps and the
  input starts at 30 ps.
- **Timestep too small at the clock node** with a maximum step of 2.2 to 3.3 ps. Fix: 1 ps.
- **A floating node while the clock is held high:** at ff_hot and 0.1 GHz, node Y of the TSPC
  stage leaks down to 0.39 V within about 1 ns; it still toggles, but its third stage draws crowbar
  current meanwhile (open; it matters only while the ring starts slowly).

## loop bench
- **The ring table took 14 minutes** (97 transients) when the loop bench ran the ring's own block
  deck. Fix: the loop bench measures every band at the window centre, then only the band it uses.
- **Chained TSPC stages have no operating point** with their clock held (a single stage converges).
  Fix in the loop bench's decks: a 1 GΩ shunt on every node (`rshunt`), leaking at most 0.7 nA.
- **The oscillator block has no operating point** in a transient's start, and starting it from zero
  (`uic`) left the bias and the transconductor's input node unbiased for over 12 ns (the FLL ran
  VTUNE to the rail; a supply ramp kicked the bias's compensation capacitors the same way). Fix: the
  bias and transconductor's operating point alone, as `.nodeset` guesses, lets an `op` analysis of
  the whole block converge; the transient starts (`uic`) from that operating point, node by node.
- **Steps over 2 ps abort** ("timestep too small") on the first-cut blocks at the kit's models, so
  every transistor deck is bound to 2 ps steps, which sets the cost of the loop's decks (review
  table, Cost of the benches).
- **Open: the all-transistor loop costs about 30 s of CPU a nanosecond** at tt (5 ns of `pll_core`
  from zero in 152 s, 2 ps steps, one thread), so the 40-cycle deck (about 200 ns) would take about
  100 minutes against a bench's 30. Cause: the first-cut leaves hold 1327 transistors (converter
  296 with its trim decoder and switches, pump 278 in four-high unit stacks, counter 198 in static
  flip-flops, integrator 161, ring 115) where the plan's cost (design review R8) counted about 300.
  The pump also has no DC solution and its replica loop settles over about 1 µs from zero. Fix
  owed: fewer, larger devices where the leaves' static logic and stacks allow, and a start of the
  all-transistor decks from the operating point of each block.
