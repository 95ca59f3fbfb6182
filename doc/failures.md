# Design failures

A short note for each failure met while designing, with its cause and its fix ("open" where the
fix is still owed; such items also stand in `signoff/pending` where they bear on a row).

## Lean leaves (second round: leaves redrawn by hand, design review L1–L6)

### bias
- **Run stopped at EN's edge** ("timestep too small" at the enable inverter's node). The cause was
  not found; the run completed with an ideal inverter. Fix: no inverter; the master resistor hangs
  from EN itself (EN must be a full-VDD logic level), and the deck ramps EN over 50 ns.
- **VREF and VMID 10–14 % high:** the filtered mid tap had not settled (800k/2p behind a 280k
  ladder, weak bypass). Fix: 28k ladder, 320k/5p filter, 8-fin slvt FAST bypass.
- **VREF step error −2.2 % at ss_hot** with the follower's pass device idling in weak inversion.
  Fix: 110 µA preload, larger sense device and sink; the set-point amplifier compares a divided
  VREF (an NMOS pair has no room at 0.55 V).
- **Amplifier offsets of 2–7 mV (IBIAS +6 to +19 %).** Fix: stacked loads and degenerated
  current-loop devices.
- **PMOS mirror compliance −7 %.** Fix: cascodes at VLL (−0.9 to −4.2 %).
- **NaN operating point at ss_cold** with an rvt PMOS mirror, and with two bias copies in one deck.
  Fix: lvt mirror kept; one copy, compliance taken in the transient.
- **Open:** IBIAS +7.3 % at ff_hot and −4.2 % over its pin's 0.2–0.45 V at ss_hot; power 0.19–0.37
  mW against 0.2 mW for pump and bias; start-up 192–330 ns against the 0.2 µs bias share.

### gm
- **Reference noise:** the 22.5 µA reference diode, mirrored ×24 into the offset units, gave
  73 nV/√Hz input-referred at M = 12. A 20 pF gate-line capacitor brought it to 51 nV/√Hz (open).
- **gm/Io tracking ±4.2 %** against ±1.7 % (design review R7): one degenerated device reaches gm·R
  of only 0.6–0.75 in the headroom at 0.665 V; a scan of sizes and thresholds gives ±5–8 %, and a
  servo with replicas at the window ends (not kept) left ±6 %. Open; Kosc also moves 4 % from M = 10
  to 15, since the pair's quiescent current does not scale with M.

### cp
- **Off-group leakage:** with the cascode gate switched, off slvt cascodes leaked about 17 nA a fin
  at ff_hot (Icp +1.7 % at M = 10). Fix: switch the rvt source's gate, keep the cascode on.
- **Dummy offset up to 76 mV** (ff_hot, VCTRL 0.45 V) with the dummy buffer driving an NMOS. Fix:
  a 48-fin PMOS output against an NMOS sink on IBIAS.
- **DUM moved 7 mV on the steering edges** at ss_hot. Fix: 200 fF on DUM (0.2 mV).
- **Threshold mismatch:** in a check at tt (15 mV σ on every transistor, M = 12, 32 seeds) the
  sources in weak inversion gave 53 % rms UP/DN mismatch; source degeneration (33 mV N, 39 mV P)
  brought it to 31 % rms, 74 % worst. More P degeneration broke the UP budget at ss_hot. Open
  against the static phase error row (bench pump, not built).

### pfd
- **No operating point at −40 °C** (NaN during gmin stepping). Fix in the deck only: `.nodeset` to
  the idle state and `.option itl1=1000`.
- **Complements led by 3.7 ps** with lvt pass gates. Fix: rvt pass gates.
- **Open:** 56 transistors against the ~50 budget; at zero phase offset the PFD and pump deliver
  net DN charge worth about −4 ps at tt and −11.5 ps at ss_hot (steering-switch timing; for bench
  pump).

### f2v and integ
- **Window glitch (open).** The four windows are the states of (CK8, CK4) in binary order; two of
  the four window changes switch both bits at CK4's rising edge, and CK8 follows a D8 delay later,
  so for 10–20 ps the window before the last shows and the delivery switch of a slice just
  precharged closes. No assignment of the slices' roles to the windows avoids it. With plain drivers
  SUM jumped 0.19 V and VTUNE rippled 252 mV pp at tt. Partial fix: NMOS delivery switches (on late,
  off early, source at VMID) and CK4 delayed to meet CK8 in the `fll` deck: 151 mV pp of spikes and
  1.82 ps pp of period spread (budget 1.5). Fix owed: window clocks in Gray order.
- **Off trim increments held only by leakage:** the operating point failed at ss_cold in both
  leaves. Fix: 10 MΩ bleeds on every node no switch holds in some window.
- **Trim range:** about 100 fF of plate parasitics moved the tt code to 5 and ran out of codes at
  ss_hot (code 0 at 5.69 GHz). Fix: base capacitor cut to 536 fF, so the effective Cf is
  636 fF·2^(c/15) (tt code 7, ss_hot code 1).
- **Timestep too small** at the first-cut transconductor's IBGM node at 3.3 ps (tt) and 2 ps
  (ff_cold). Fix: 2 ps steps, 1 ps at the ff corners.
- **Band pinned VTUNE** at 0.56 V (ss_hot) and 0 V (ff_cold) with one band for all corners. Fix:
  the band is a corner input of the `fll` deck.
- **integ deck:** 100 MΩ of DC feedback let gate leakage set VTUNE near 0.6 V when cold. Fix: 1 MΩ.
- **Open:** FLL overshoot 14.1 % at ff_cold (OTA phase margin 36°, high Kring); 5.8 ns rise at
  ss_hot (delivery share 69 %); OTA 0.47 mW at ff_hot against 0.4 mW; β·GBW below the packet rate
  at every corner but ff_cold (a full packet is slew-limited, about 0.8 ns).

### ring
- **MOS load capacitors (all terminals on VSS) failed the operating point at ff_cold.** Fix: dummy
  lvt inverters as the load.
- **Trap steps stall at 2 ps at ff_cold** at a bias node. Fix: 1 ps steps and 50 fF on the bias
  nodes.
- **Kring fell 1.4:1 from band 0 to band 7** with 16-fin inverters. Fix: 32-fin slvt inverters and
  smaller dummy loads.
- **Kring fell toward VHH (13 → 5 GHz/V)**: the fine pair's input device lost headroom under 2-fin
  loads. Fix: 8-fin loads (spread 1.93 at tt).
- **First deck printed zeros:** measures kept in the transient's plot are lost after each point.
  Fix: a constant plot.
- **Open, thin:** drift room at ss 49.4 of 50 mV (the fine pair's tails lose headroom at VL when
  cold).

### wcomp
- **Systematic offset up to 16 mV at ff_hot** (1-fin second stage against a 1-fin sink). Fix:
  2-fin second stage and series 2-fin PMOS for WOUT.
- **Open: delay not measured.** Steps past a threshold stop the transient ("timestep too small" at
  a mirror node, trap and gear); the deck prints the lag behind a 0.2 mV/ns ramp instead.

### cnt and div2
- **No DC solution for TSPC with the clock held** (dynamic nodes float). First fix in the decks:
  each run started (`uic`) from a stated logic state with `.ic`, and the loop bench's operating
  points leaned on a 1 GΩ node shunt. A run of bench `model` between the corners then stopped at a
  TSPC node. Fix: a reset input RST on both leaves, driven by FRST. In div2 it pulls Y low through
  the clock foot (never against the precharge), sets D high and pulls the stage-1 stack node low
  (5 devices with the RST inverter). In cnt it sets every flip-flop output high, so A0 and A1 hold
  cells 1 and 2 at their clock's high level (10 devices). The decks div2, cnt and fll start from
  the operating point with RST high and carry no shunt.
- **The counter's operating point with RST high and the clock high failed at ss_cold** (NaN from
  the first iteration, also with every logic node set by `.nodeset`). Cause: the gates' PMOS stack
  nodes sit between three off devices in reset, and at −40 °C their leakage leaves them undefined.
  Fix: one NMOS on RST a stack node (6 devices), which pulls it low with no contention.
- **FB glitches at RST's release** (to about 0.15 V for 5 ps at the first clock edge), since FB is
  held high across that edge. It comes while the pump is still off.
- **Timestep too small at 2 and 3 ps** at the clock node. Fix: 1 ps.
- **A first FB "edge" at the start** (FB starts high). Fix: count edges from 1.5 CK periods on.
- **ngspice accumulators lost after `reset`.** Fix: define them before the first analysis.
- **Design choice:** FB is taken from a normally-low flip-flop, since a TSPC output held high
  glitches at each clock edge.
- **Open (for the logic):** M is read on CK edges 1 to 4 after FB rises; the logic must hold M
  steady from FB's rise through the 4th CK edge (e.g. change M on REF's falling edge).

### loop and settle benches, osc_block
- **The converter's clock lines were not driven:** each of CK4, CK4B, CK8, CK8B carries about
  1680 fins of switch gate (about 115 fF), which a div2 output cannot swing at 1.5 GHz; the FLL in
  pll_core ran VTUNE to VSS and the ring to 3 GHz. Fix (interim): osc_block drives each line
  through a `buf` leaf; the architecture's block list names no clock driver (pending).
- **The 40-cycle deck's start is near lock, not in it:** three pre-runs bring FB's period to
  within about 0.2 % of REF's, but the FLL still drifts (about 600 ppm over 160 ns), so with no step
  at all the phase moved −30 ps in 40 cycles and err_ratio_40 read 1.136 at tt. Fix: a twin run
  without the step; the ratio is taken from the difference of the two runs' phase errors (0.085 at
  tt in a run by hand before the change).
- **Runaway at ss_hot and ff_hot:** trim code 0 was still 1.9 % off at ss_hot (trim range too short
  on the converter before its base capacitor was cut), and the phase ran +1382 and +678 ps in
  40 cycles; FB then no longer pairs with REF and the bench stops (open).
- **Operating points:** the PFD's fails with REF low at ss_cold and ff_cold (seeded from a REF-high
  run); the ring's fails in some bands (band 7 at ff_cold, band 1 at tt when seeded): a failed ring
  deck runs again with its inner nodes seeded at VDD/2; the TSPC dividers have none without a
  shunt, so the `op` decks alone carry 1 GΩ, stated in the deck; with the converter's mean current
  on VREF the operating point of pll_core and of the settling deck does not converge, so it is put
  there only in the FLL runs.
- **A PWL reference ended in "Timestep too small"** at its falling edge. Fix: a smooth B-source
  clock with no breakpoints.
- **The FLL with behavioural dividers runs 2.9 % away from the transistor loop** at one code. Fix:
  the pre-runs re-trim on transistors.
- **Settling from a wrong preset:** at the operating point the PFD sat with UP high and the preset
  switch carried it into VMID (+65 mV at tt). Fix: the PFD's operating point with UP and DN low
  seeds the deck's.
- **Open:** settling deck 186 ps at ff_hot against 20 (trim residual and FLL drift); 2.5 ps steps
  (4 ps ends in "Timestep too small" at the PFD).

## Third round: control logic, benches osc, pump and model

### control logic (rtl/) and bench logic
- **Band climbed while CK8 was dead:** in the watchdog case lock was lost, the sequencer went back to
  acquisition and band tracking stepped to band 7 on WHI before the watchdog fired, which worsens
  design review P2. Fix: band tracking holds after 8 reference cycles with no CK8 edge.
- **Stale timer after a new N in acquisition:** going from acquisition to the new-N state kept an old
  timer, so that state could end before applying M. Fix: the timer restarts on that transition.
- **Trim took 3.54 us:** a registered count-done handshake made each count a cycle longer (886
  cycles). Fix: the count is taken on the window's closing edge: 880 cycles (3.52 us, against the
  3.5 us budget; open by 0.02 us, a band-step restart inside the trim costs 8 cycles).
- **Lint warning on N's unused bit 0:** fix: the register holds M = N/2 and reads back 2·M.
- **Bench: the CK8 stand-in never restarted:** it waited on an event of an input written from
  Python, which Verilator never raised. Fix: it polls every 1 ns.
- **Bench: the stand-in missed the divider stopping:** it checked D2's limit only at the end of each
  reference cycle, after the FLL had pulled VTUNE back. Fix: it checks at every sub-step.

### noise decks of bench model
- **Kicked and unkicked ring copies in one deck:** the operating point failed at tt (the ring's bias
  node). Fix: the phase shift of each kick is read from the edges' trend of one copy.
- **Impulse-sensitivity transient at 4 ps steps:** "Timestep too small" at 0.6 ns at tt. Fix: 1.5 ps
  (0.75 ps gave Gamma_rms 1.154 against 1.135 and the same phase noise within 0.05 dB).
- **OSC periods alternate (198.6 / 201.2 ps at tt):** D2 loads OSC differently on alternate cycles; a
  fit with one period left 609 fs of residual. Fix: the fit carries an alternation term (14 fs).
- **Stage noise with one stage held:** the two other stages amplified their noise into it
  (7.7 nA/rtHz). Fix: a second stage held too (9.7 pA/rtHz).
- **Ring operating points at ss_hot, ss_cold and ff_cold** (its bias node): fix: a 1 GOhm shunt,
  stated in the two decks; its noise is about a millionth of a stage's.
- **The OTA's noise grid ended at 1 GHz, below f/4,** so no folding was counted. Fix: the grid runs
  to 100 GHz; the delivery switches are a resistor (136 uV rms on a slice's plate, 245 with a bare Cf).
- **Device groups matched by prefix** (the transconductor's n1 took n10 too). Fix: exact names.
- **A 1 fC kick** (20 % of the node's charge swing) shifted the phase by 0.37 rad, out of the linear
  range. Fix: 0.1 fC.
- **Open: VREF's and the offset source's noise** are far over their budgets (architecture, Loop
  budgets): the VREF follower's own noise is flat to about 100 MHz, unfiltered after the follower
  (its divider resistors are 63 % of it at 10 MHz); Io's reference of 11 uA through 17.8 kOhm sets a
  thermal floor of about 8.6e-8 /rtHz, with the bias mirror's flicker on top. Row `jitter` stays open.

### bench osc
- **Late ring start:** under `uic`, source-driven nodes left without `.ic` started their capacitors
  from 0 V; the ring's bias node (a capacitor to VDD) started at 1.05 V and the ring began 1.7 ns
  late. Fix: those nodes keep their `.ic`, and the ring's bias resistors are held at the operating point.
- **Unsettled first reading:** at release VTUNE runs about 0.13 V past its start; 7 ns after release
  f was still 3 % high at ss_hot, which read a false Kosc of 1.33 GHz/V. Fix: an 11 ns first segment.
- **No operating point with the converter's load on VREF** (ss_hot, ss_cold, ff_hot, case 4 at
  125 C). Fix: once more without it, printed as `*_op_without_vref_load`.
- **Slow ring not measured:** band 0 at VLL runs at 2.22 GHz at ss, -40 C, too slow for a 2.5 ns
  window. Fix: 3.5 ns a ring point.
- **Trim at N = 30:** on N = 24's code f was 4.87 % low at tt (the offset current is not exactly
  proportional to M). Fix: the neighbouring code is run where the residual exceeds 2.35 %, as the
  logic re-trims after a new N.
- **Overshoot hidden by averaging:** a four-packet mean cut the N = 20 overshoot at tt from 19 % to
  13.6 %. Fix: one packet a point.
- **Open: FLL overshoot at N = 20 in band 0** (17 % at tt, 21 % at ff_hot against 10): the packet
  period is longest at 5 GHz and the lowest band that reaches the target has the highest Kring.
- **Open: start from FRST with every node at 0 V** (second review case 2): SUM creeps from about 0.2
  to 0.34 V with about 12 ns, so at the 16 ns read f is still 23 % low at tt (a slow node of integ).
- **Open: a ring above D2's limit cannot be provoked:** D2 follows the ring at band 7 with VTUNE at
  VDD (11.2 to 12.3 GHz), so CK8 never stops; the watchdog's action (band 0, FRST, release) is run
  anyway, and at ff_hot f still moved 1.4 % within the 12 ns read after it.

### bench pump
- **The static UP/DN mismatch sets the offset:** each current-setting device is one instance drawing
  one 15 mV offset whatever its fins, and the degeneration drops are only 33 to 39 mV, so about 1 %
  of current per mV (regression over the 32 seeds at tt: the pump's PMOS pair +1.25 and -1.01 %/mV,
  the sink group -0.98 %/mV). Open: split those devices into unit instances (sigma/sqrt(k)), more
  degeneration where headroom allows, or a trim; each costs instances against the 600 budget.
- **Nominal offset +3.7 to +5.8 ps at tt, growing with VCTRL:** a net DN charge at zero offset; UP
  rises about 0.7 ps after DN and is 0.7 ps shorter, and the steering switches' injection adds the
  rest. Open: equal UPB and DN paths, complementary dummy switches, or a few ps in DN's driver.
- **A seed's PFD started with UP latched** with REF and FB low at the operating point. Fix: start with
  both high (the reset state); ff_cold still latched one seed (open: start from the idle state and
  run one reset cycle first).
- **Edges stepped over** without breakpoints (charge read about 0). Fix: a 2 ps breakpoint grid.
- **Cost grows faster than the deck:** 33 pumps in one DC deck took 70.6 s against 1.1 s for 3; the
  99-copy transient did not finish in 10 minutes. Fix: groups of three seeds.
- **"Timestep too small" at ss_hot** where the fine window ended 80 ps after the edge. Fix: a window
  to 140 ps and spacings doubling after it.
- **Singular operating point at -40 C:** fix: a shunted operating-point deck, the transient from it.
- **Open: operating points of one seed at ss_cold** (its bias node, even with the shunt) and of one
  at ff_cold (UP latched): the bench stops at those corners.
- **UP/DN mismatch 57 to 90 % over the seeds:** the sinks and the UP source sat in weak inversion
  (0.5 uA a fin, 33 to 39 mV of degeneration), so one 15 mV offset moved a current 7.5 to 19 %, and
  the replica bias put four separately mismatched sets in series. Fix: the amplifier that holds the
  dummy at VCTRL drives the UP source's gate and is closed on the dummy branch, which carries
  I_up - I_dn from the same devices while the pump idles, so UP follows DN whatever the offsets; the
  replica chain is gone (cp 56 to 34 transistors). At tt the worst of 32 seeds is 4.5 % and the
  static phase error 17.3 ps worst, 6.3 ps nominal (bench pump at tt, run of commit d00aeeb
  with the bias leaf among the bench's cells).
- **Static phase error 21.3 ps at ss_cold and 25.5 ps at ff_cold, open** (worst seed s05 at both,
  the window's low end; nominal 8.9 and 5.7 ps; same commit and cells): the UP/DN mismatch is under
  5.2 % at both, so the spread over the seeds comes from the detector's UP and DN timing and the
  steering switches, not from the currents. No seed started latched at ff_cold with this pump.
- **A held-on pump opens the dummy loop,** so the static UP and DN currents are measured on copies
  with VBP and DUM held at the idle copy's values, as they stand over a pulse.
- **Icp spread, open:** the dummy loop matches UP to DN but not Icp to M.Iu. The bias's output
  mirror (two single lvt instances near 1 uA a fin) gives Icp a sigma of 45 % over the seeds at tt
  (3.5 to 28 uA at M = 12, closed-loop bandwidth 0.77 to 5.9 MHz in the sampled model against 2.38
  nominal, same run). The pump's own sinks, three rvt devices in series, give about 15 % alone
  (32 seeds at tt with an ideal IBIAS, a DC deck outside the bench).

### bench model and the model
- **Pump current read on the bias's VMID:** VMID moved 50 to 300 mV under a pump's current, so Icp/M
  read 8 to 16 uA. Fix: VCTRL held by a source at VMID's level.
- **FLL step read against its own pre-step level:** 348 MHz for 50 mV (6.95 GHz/V), since VMID drops
  from 347 to 302 mV when the converter starts and recovers over tens of ns. Fix: the step is read
  against its twin without the step (loop's Kosc run, the same deck up to the step).
- **One-packet frequency mean swings +-20 MHz** with CK8's period (the window glitch): the model and
  the measurement are both read over one CK8 period (a reading method, chosen after seeing the data,
  not a fit; delivery delays of one and two packets fitted worse, 28 and 66 %).
- **PFD deck's operating point at ss_cold with REF low:** fix: REF starts high (the state the PFD's
  node guesses come from).
- **Open: loop bandwidth 1.68 to 1.92 MHz** against 2 to 3: Kosc is 2.63 to 3.19 GHz/V against the
  3.75 budget, so fc falls short of 1.8 MHz (same cause as `fll_kosc`).

### benches loop and settle (cost round)
- **`uic` start:** ngspice took the node voltages but not the transistors' charges, so the first
  point jumped (VTUNE 0.356 to 0.181 V at ss_hot; PFD nodes past VDD). Fix: no `uic`; the first point
  is solved with every node held at its `.ic`.
- **Settling deck's operating point with REF low and FB high:** the PFD held DN high and pulled VMID
  to 0.109 V through the preset switch (ss_hot; the cycle slips), and the tt operating point failed.
  Fix: REF high at the operating point (the PFD in its reset state); the tt failure is gone, but in
  the CI run of commit 5b00706 FB still paired with only 249 of 250 REF edges at ss_hot and ff_hot (open).
- **Behavioural ring read its own edge's effect within one time point** (edges on `fq`, which a CK
  edge moves through VTUNE): "Timestep too small" at the first CK4 edge. Fix: a 20 ps lagged frequency.
- **The 40-cycle deck stopped 0.5 ns after REF's last edge,** losing FB's last edge at ff_hot (the
  "runaway"): FB lagged 0.67 ns there, the FLL drifting faster than the loop at 1.8 MHz corrects.
  Fix: half a period later; ff_hot now completes.
- **The device count took `meas` lines for transistors.** Fix: `.control` blocks skipped.
- **One pre-run moved the reference:** with the retune threshold at 5 %, REF took FB's period,
  3884.6 ps at tt (+3 %). Fix: back to 0.2 % (two or three pre-runs).
- **A retry's text on the bench's output:** signoff reads an ngspice error line as a failed run, even
  one the bench recovered. Fix: the notes name the log instead of quoting it.
- **Open: the PFD needs steps of 2.5 ps or less** (1 ps at ff_cold) at its events; 4 to 10 ps, also
  with 2 ps breakpoints around REF's edges, ended in "Timestep too small" in the PFD: the cost floor
  of both benches. At ff_cold the 40-cycle decks and the settling deck would need half steps beyond
  the retry's point limit, so those benches stop there.
- **Settling from preset codes** (the start since replaced, below): 872 ps at tt: releasing FRST and the VTUNE hold together
  swings VTUNE 0.41 -> 0.24 -> 0.66 V within 1 ns (FB's first edge 633 ps early), and the trim
  residual (-1.7 %) needs VCTRL to move 57 mV, which decays with about 0.7 us (1/(2 pi fz)).

### benches loop and settle (start from the lock values)
- **Settling started away from lock** (872 to 918 ps; design review T4): VCTRL preset to VMID, and
  FRST released with the VTUNE hold. Fix: the codes are set and VCTRL, VTUNE and SUM start at
  their lock values, with FRST low throughout. Bench settle at tt on the code of commit e70deed
  gave a first error of -131 ps against the 100 ps placed, with VTUNE moving smoothly.
- **A converter started from its operating point:** in the first run of the new start, the
  oscillator block's nodes came from an operating point where the converter's clocks stand still.
  When they started, VMID was pulled about 45 mV down and VTUNE swung 0.41 -> 0.32 -> 0.69 V within
  1 ns. The first error was -598 ps and the peak -1506 ps. Fix: the block starts from the end state
  of a 60 ns FLL run at the lock VCTRL (node voltages read at its end). Only the ring's phase is
  moved, by a whole number of CK8 periods.
- **SUM held at VMID at the operating point** leaves the integrator's OTA at a rail, because of
  its offset (2.42 mV at tt). Fix: at the operating point only, SUM is servoed until the VTUNE
  hold carries no current (100 kOhm: 24 nA left). At 1 MOhm the operating point failed ("trouble
  with node xcore.xpfd.u_in").
- **Lock values from short FLL runs run slow:** the Kosc pair, read 20 to 30 ns after the
  release, put the lock at VCTRL = 0.431 V at tt. The 60 ns run at that VCTRL read 6.209 GHz, so
  the start was moved to 0.360 V. Over the 1 us settling run VCTRL still climbed to 0.405 V, so the
  block's frequency at a fixed VCTRL falls by about 2 % between 60 ns and 1 us. The error grew from
  -131 ps to +1470 ps at cycle 100, and settle_err_ps read 781.3 ps against 20. The slow node was
  not isolated: the bias's set-point filter and the transconductor's gate line are the candidates.
  Open: the lock values need the block's slow nodes at their loaded steady state.
- **The twin run stays at tt:** FB's last three pre-run periods (4026.6, 4006.4, 3999.5 ps) predict
  a free drift of -141.4 ps over the 40 cycles after the step, and the measured free drift was
  +89.1 ps. Letting the pre-run go on four more cycles did not settle FB. Its period moved from
  3999.5 to 3989.2 ps, a slower drift than the last periods show, so that extension was dropped.
  Bench loop at tt took 2428.6 s of CPU (40-cycle deck 989.3 s, twin 734.6 s) against a 30-minute
  share, with figures equal to the CI run of commit 0705165. Open.
- **Open: the settling deck keeps 2.5 ps steps** at the PFD's events (403k points, 2074.7 s of
  CPU at tt, 2334.8 s for the bench, against 15 minutes). No step was made larger, so no half-step
  comparison was run.

## Fourth round: the wire-load report

### leaves: nets without their wire load
- **Driven nets with no `{cwire}`:** a listing of every leaf's nets against its `{cwire}`
  capacitors found the ring's output OSC (the fastest net: D2's clock and the buffer's input), the
  window comparator's outputs WHI, WLO and WOUT, and the bias's VREF, VMID and inner VMF, G1 and GQ
  without one; the specification puts 0.15 fF on every local net. Cause: each leaf loaded its inner
  nets and left its outputs to the leaf they feed, and those inputs are the loaded leaf's ports.
  Fix: one `{cwire}` on every net in the leaf that drives it (outputs included). Left without one:
  series-stack nodes inside a gate (shared diffusion) and the nets the logic or a bench drives.

### ring decks
- **A 0.15 fF load on OSC tipped the ring deck's operating point:** at tt, band 5 at -40 C (bench
  osc) failed from the default guess and from every inner node at VDD/2, while the same deck without
  that capacitor, or with the node shunt at 0.5 or 2 GOhm instead of 1, converged (f at 250 mV:
  4.691 without the capacitor; 4.694 and 4.696 GHz with it at 2 and 0.5 GOhm). The same held for
  the oscillator block's operating-point decks at ff_cold (osc_n24_op and _op2, "trouble with node
  vctrl"), in a CI run stopped there, which converged at 2 or 0.5 GOhm. Cause: the ring's metastable
  operating point (loop gain in the hundreds) is a narrow Newton target, and a capacitor's entries
  change the solver's pivots even where it carries no current. Fix: every deck with the 1 GOhm shunt
  whose operating point fails runs once more with the shunt at 2 GOhm (at most 0.35 nA a node, against
  tens of uA); ring decks also try every inner node seeded at VDD/2.
- **The second shunt on every deck timed bench osc out at ff_hot** (CI run of commit 713912f, 40
  minutes): the oscillator block's operating point with the converter's current on VREF fails at
  ss_hot and ff_hot at 1 GOhm and at 2 GOhm alike, about 1.3 minutes each, at each of the bench's
  seven starts, before the start without that current (which converges). Fix: that operating point
  and the ring's all-band decks go straight to their own next start; the 2 GOhm retry stays on the
  other decks (it let bench pump run to its end at tt, where the DC deck of seed group 9 had failed).

### logic stand-in: a CK8 slower than its port
- **Bench model's lock run stopped at ff_cold with the wire loads doubled** (wire-load runs of
  commit 7372b07): the stand-in of the analog handed the testbench a CK8 half period of 9.93 us
  (9,932,371,183 fs), which its 32-bit port cannot hold, and cocotb refused the write. Cause: the
  stand-in's ring is a line through each band's f(VL) and f(VH), clamped at 0 Hz, and while FRST
  pulls VTUNE to 0 V a band's line can pass just above 0 Hz (here about 0.4 MHz), which gives a half
  period past 4.3 us. At 0.15 fF no value crossed that size. Fix: a half period past the port's
  range goes to the testbench as a stopped CK8 (0), as it gives no edge within a lock run; values
  inside the range are unchanged, so the runs at 0.15 fF are not affected.

## First cut (superseded by the leaves above; kept for its causes)

### ring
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

### wcomp
- **Timestep too small and no operating point at ss_cold.** Stacked mirror diodes near zero current
  and lvt tails biased at VL gave sub-µA currents. Fix: single slvt mirror devices and slvt tails.
- **Current too high at ff_hot (54 µA).** Fix: one-fin tails and a four-high sink (29 µA).

### buf
- **Rise too slow at ss_hot (25 ps).** Fix: last stage from 24 to 32 fins (19.6 ps).

### pfd
- **Internal nets joined the outputs.** Internal names built from "D"+"N" and "U"+"P" became DN and
  UP. Fix: internal names carry a `U_`/`D_` prefix.
- **Reset pulse width.** Four lvt delay inverters gave 24.5 ps and six rvt 39.5 ps. Fix: six lvt
  inverters, 28.6 ps at tt (20.7 ps at ff_cold: open against the 25 ps budget).
- **No operating point at ss_cold.** With both inputs low the latches are metastable. Fix in the
  bench: the supply ramps over 0.3 ns from zero (`uic`).

### cp
- **No DC solution.** gmin and source stepping and the transient operating point all fail, even
  without the amplifiers. Fix in the benches: the pump starts from zero with `uic`; its sweep is a
  slow transient.
- **Open: UP/DN mismatch 5 % at ss_hot (0.45 V)** and 1.6 % at ff_hot, against 1 %: the four-high
  rvt sources run out of headroom at 0.665 V and 125 °C.
- **Open: ff_cold aborts** ("timestep too small" at IBIAS when the bias turns on).
- **Open: Icp 3.7 % low at tt** (11.85 against 12.3 µA): drain-voltage difference between the
  IBIAS diode and the sinks.

### lf
- The preset switch is an NMOS only (96 slvt fins): the filter's ports carry no VDD for the
  complement of a transmission gate.

### bias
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

### gm, f2v, integ (the FLL)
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

### dividers and counter
- **No operating point for the TSPC divider** at ff_hot and ss_cold: the bistable stage defeated
  gmin and source stepping. Fix in the block decks: the supplies ramp from zero in 20 ps and the
  input starts at 30 ps.
- **Timestep too small at the clock node** with a maximum step of 2.2 to 3.3 ps. Fix: 1 ps.
- **A floating node while the clock is held high:** at ff_hot and 0.1 GHz, node Y of the TSPC
  stage leaks down to 0.39 V within about 1 ns; it still toggles, but its third stage draws crowbar
  current meanwhile (open; it matters only while the ring starts slowly).

### loop bench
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

## The logic's flow

- **Open: the flow's KLayout deck finds 79 items in the routed logic, where the detailed router
  finds none** (flow bench run of commit f53e804). 34 lie inside the kit's own cells, each counted
  once a master: TIEHIx1 and TIELOx1 (LIG to LISD corner spacing, V0 spacing), DFFASRHQNx1 (LIG to
  SDT spacing, V0 and V1 spacing), AO211x2 (GATE to ACTIVE spacing) and three via cells of the power
  grid (via width against M3, M5 and M6). The other 45 lie in the routing: corner spacing of M1 and
  V1 beside pin access (M1.S.2, M1.S.6, V1.S.4) and short parallel runs on adjacent M4 tracks
  (M4.S.5), rules that the technology LEF read by the router does not carry. A sparser floorplan
  (utilisation 30 % against 40, placement density 0.50 against 0.60) with AO211x2 kept out gave 103
  items, 70 of them in the routing, so the floorplan was kept. DFFASRHQNx1 is the kit's only
  flip-flop with an asynchronous reset, and the tie cells carry the netlist's constants, so those
  items stay while the logic uses either.
- **The KLayout deck asks for eight threads** (`threads(8)`). Fix: the bench runs a run-time copy
  of the deck with one thread, its rules unchanged.
- **Open: the deck still finds 76 items** (flow bench run of commit 594da1c, setup slack 160.61 ps,
  hold slack 18.45 ps). The power grid's default via arrays put V2 and V4 cuts in the middle of
  their M3 and M5 pads, which the deck takes for a fault (V2.M3.AUX.2, V4.M5.AUX.2). Fix: the
  project's grid gives the M2 to M5 connection a cut pitch of 186 nm and draws M5 stripes 216 nm
  wide, the width of the kit's wide M4 to M5 power via, so each stack holds two V2 cuts at the ends
  of their M3, one V3 cut and one V4 cut as wide as the stripe. V5.M6.AUX.2 remains on every V5,
  the kit's own VIA56 on a plain M6 wire included, because the deck compares each V5 with the
  vertical edges of M6, which runs horizontally. The 44 items in the routing lie at the router's V1
  vias on the outputs of AND3x1 and OR3x1 (M1.S.2, which the deck files under a blank category
  name), beside OAI21x1 and AOI21x1 (M1.S.6), between close V1 pairs (V1.S.4) and at short M4 ends
  on adjacent tracks (M4.S.5). Keeping those four cells and AO211x2 out, with signals below M6,
  cleared every M1 item but brought 22 GATE.S.1 at filler abutments and 28 M4.S.5 (89 in all). A
  run-time technology LEF with the deck's 20 nm M1 corner spacing left the router unable to clear
  27 violations, and that run was stopped. Standing alone, the deck fails TIEHIx1, TIELOx1,
  DFFASRHQNx1, AO211x2 and every positive-edge flip-flop of the kit (DFFHQNx1 to x3, DFFHQx4);
  only the negative-edge DFFLQN cells pass.

## The PFD redrawn (design review T5)

### pfd
- **Steps of 1–2.5 ps and a latched UP.** The nine-NAND detector kept its state in cross-coupled
  one-fin latches on nodes of about 0.3 fF, and its delayed reset released latch L2 and the output
  gate at the same moment, so a regenerative race was resolved every cycle in lock. Decks through
  it needed 1–2.5 ps steps (the loop decks stopped at ff_cold with "Timestep too small") and one
  mismatch seed latched UP high at ff_cold. Fix: each side is an armed latch M (armed while its
  input is low, cleared by the reset) and an output gate N = NOT(M AND (input OR output)). The
  reset, a NOR of UPB and DNB, clears M alone and N follows M, so the reset only releases nodes
  that have settled. 40 transistors, no edge faster than 5.4 ps (ff_cold), and bench pfd runs at
  5 ps steps at the five corners and at points between them.
- **The truncation error never shortened the step.** ngspice's default chgtol (10 fC) is above
  every charge in the detector, so the step stayed at tmax through the edges, and the pump's charge
  at 5 ps missed the 1.25 ps figure by up to 3 ps of pump current. Fix: `.option chgtol=1e-18` in
  the deck (half step then within 0.54 ps of charge).
- **Operating point with both inputs low:** it lands on a metastable point of the reset loop (UP
  and DN near 0.6 V). Fix: decks start with REF and FB high, where the symmetric solution is the
  idle state, with no seeds or shunts.
- **Open: reset pulse 23.2 ps at ff_cold** against 25 (40.0 ps at ss_hot, 29.9 at tt; bench pfd
  at the five corners). The gate delays spread by 1.72 from ff_cold to ss_hot, more than the
  window's 1.6, in every device flavour of the kit.

### benches loop and settle
- **pll_core at 3 ps stopped in the PFD.** At ff_cold the pre-run (REF a copy of FB) ended in
  "Timestep too small" at the detector's M node 4.0 ns in. The cause was not isolated: with REF
  2 ps late through an RC it stopped 5.35 ns in, and with ngspice's default chgtol 61 ps in. FB
  sat 0.17 V below ground between its pulses there. Fix: 1.5 ps, which costs about the same,
  because with chgtol at 1e-18 the truncation error of the ring's and dividers' nodes holds the
  step near 1 ps (949 points a ns at 3 ps, 960 at 1.5 ps).
- **Open: chgtol sets the cost of the pll_core decks.** About 10 s of CPU a ns at ff_cold (the
  21 ns pre-run 210.7 s, 20158 points), against about 6 at tt with the old detector at 2 ps.
- **Open: the settling deck at 5 ps** runs to its end at tt and ss_hot with every REF edge paired
  (no slipped cycle at ss_hot; 270488 and 258292 points, 1374 and 1371 s of CPU), but the bench
  takes 1635 and 1543 s against its 15-minute share.
- **Open: the settling start lies off lock.** At tt the phase error runs from −131 ps to
  +1126 ps by cycle 80 and decays to 608 ps by cycle 240 (settle_n24 643.5 ps against 20).
  VCTRL starts at 0.360 V (the FLL lock run's frequency, 6.210 GHz at 0.432 V, moved by Kosc,
  2.9 GHz/V) and ends at 0.405 V, so the start is about 45 mV below the deck's own lock. At ss_hot
  (668.5 ps) VCTRL starts at 0.343 V and ends at 0.370 V.
- **chgtol at 1e-17 and 1e-16 on the detector** (bench pfd at tt and ff_cold, commit e667692):
  at 1e-17 the reset pulse read 30.09 and 23.36 ps against 29.91 and 23.23 at 1e-18, and the charge
  at each lead within 0.43 ps of it; at 1e-16 the deck stopped at tt ("Timestep too small" at the
  M node, 38 ns in). The pll_core decks at 1e-17 were not run, so their cost at it is not known.
- **Open: the settling deck's operating point at ff_cold** fails with both shunts ("Timestep too
  small" at the PFD's M node; bench settle at ff_cold on commit e667692, as in its CI run).

### bench osc
- **Open: the block's gain ratio** read 1.3042 against 1.3 (bench osc at the five corners on commit
  e667692, as in its CI run): 3.3874 GHz/V at ff_cold over 2.5973 at ss_hot at N = 30 re-trimmed by
  one code, against 1.2556 in the CI run of commit 7807793 (ss_hot 2.6891). The dividers' reset from
  FRST came between the two; its share in the fall was not isolated.

## The pump matched by its dummy loop: the model's decks

### bench model
- **Icp read 143.9 µA at M = 12 (tt)**, and the closed loop 14.3 MHz wide. The block deck held UP on
  and DN off in DC, which opens the dummy loop: the dummy no longer carries I_up − I_dn, and the
  amplifier drives the UP source's gate to a rail. The pump-noise deck held both switches on and
  read the same. Fix: an idle pump beside the measured one sets VBP and DUM, and the held pump
  copies both (12.49 µA, 1.88 MHz at tt). In lock the pulses are far shorter than the dummy loop's
  response, so the gate holds the same way.
### cp and bench pump with the redrawn PFD
- **Static phase error 38.3 ps at ff_cold, from the dummy amplifier's offset.** With the
  mismatch on one part at a time (the bench's method on the worst seeds s04, s19 and s01, ff_cold,
  commit 4b72a97), the amplifier alone gave 18.7, 9.9 and 11.7 ps with DUM 65.6, 29.7 and 38.1 mV
  below VCTRL, the PFD alone 5.1, 3.6 and 3.2 ps, the rest of the pump 4.4, 3.9 and 4.2 ps, against
  3.7 ps with no mismatch. At every switch event the source nodes NS and PS move from DUM to VCTRL,
  so each cycle carries their charge C.(DUM - VCTRL) into VCTRL, the same sign on both sides: 1 fF
  added to either node moved s04 by 4.2 ps, as 65.6 mV x 1 fF predicts, and the two nodes hold
  about 3.5 fF together. The error in ps is that charge over Icp, and the bias's output mirror set
  Icp of these seeds to 7.1, 5.5 and 6.8 uA against 15.2, which doubles it. The amplifier's offset
  was 25.6 mV sigma (a four-fin pair and a two-fin load, one instance each).
- **Attempt 1: the pair in eight one-fin instances a side, the load in four with 20k of
  degeneration** (offset 8.4 mV sigma in a DC run over the 32 seeds at ff_cold, ss_cold and
  ss_hot with mismatch on the amplifier alone). Bench pump at ff_cold: 35.4 ps (seed s03), UP/DN
  mismatch 106 %, 410 s of CPU. The tail follows IBIAS's gate, and in a seed whose mirror gave Icp
  1.9 times nominal it carried 2.4 times its current: 150 mV across the degeneration crushed the
  pair at the window's top, and DUM stood 223 mV off. The new instances also broke Newton in the
  group decks (10343 iterations against 527 for one group's DC sweep).
- **Attempt 2: degeneration 8k** (offset 9.6 mV sigma), operating points and DC sweeps a seed at a
  time. Bench pump at ff_cold: worst 24.1 ps (s16: DUM 33 mV off with Icp at 4.2 uA), all other
  seeds at most 9.5 ps, rms 5.3 ps, nominal 3.8 ps, UP/DN mismatch 3.6 % worst, 355 s of CPU; the
  rows were not printed, because seed s25's DC sweep found no first point at the window's top
  with either shunt (it finds every point from the foot up). Fix in the bench: such a sweep runs
  again from the foot up (at tt seed s09's sweep from the top landed on -300 A in its DN copy,
  and from the foot up found every point).
- **Open: static phase error 31.8 ps at ss_cold, 24.1 at ff_cold, 22.0 at tt and 20.4 at ss_hot**
  (13.7 at ff_hot) against 20, every time seed s16 at the window's foot: DUM 33 mV below VCTRL
  (3.4 sigma of the amplifier's 9.6 mV) with Icp at 2.5 to 4.6 uA, 24 to 30 % of nominal, from
  the bias's output mirror (Icp sigma 35 to 64 % over the seeds). Every other seed is at most
  14.6 ps; rms 3.2 to 6.9 ps, nominal 1.7 to 5.8 ps, UP/DN mismatch 3.3 to 4.6 % worst, reset
  pulse 23.7 ps (ff_cold) to 40.0 ps (ss_hot). The same charge at nominal Icp would give about 12 ps. The error in ps falls
  with the amplifier's offset, the source nodes' capacitance or the spread of Icp; the pump
  carries 54 transistors (34 before). Bench pump, runs of commit 2d4cc66 (ss_cold: 7643880).
- **Bench pump over its CPU share:** 518 s at ss_cold, 482 s at ff_cold, 440 s at ff_hot, 364 s
  at tt and 317 s at ss_hot against 360 (224 s before, at ff_cold). The transients grew with the amplifier's 20
  instances, and each operating point that fails at 1 GOhm before passing at 2 GOhm costs tens of
  seconds (four at ff_cold).
- **A latched start read one cycle after its reset.** Seed s01 at ss_cold started with DN high, so
  DN stayed on for 3.4 ns before the reset cycle; that drives DUM far off, and one cycle later the
  dummy loop had not settled: 46.9, -15.1 and -23.5 ps over the window, against 5.4, 5.7 and 4.9 ps
  three cycles later (a private deck with the bench's method). Fix in the bench: three cycles at
  zero offset follow the reset cycle.

### planted faults in circuits
- **Faults aimed at bench pump's rows stopped the bench instead of moving a row.** The dummy-side
  NMOS switch on DN in place of DNB, the dummy amplifier's inputs swapped, and its tail's gate on
  VSS each left seed groups with no operating point or DC sweep, and the bench then prints no row
  (runs at tt on commit 80d6a64), which is no catch. Both circuit faults now sit on bench model's
  peaking rows, through the loop filter's values (c2_decimal: 3.35 dB at tt; r1_decimal: 11.44 dB).
- **r1_decimal ran bench model at five corners.** Each fault runs its row's bench at every
  corner, and bench model takes 4-5 minutes of CPU a corner. Fix: r1_decimal is aimed at the new
  row lf_zero of bench lf (the filter's zero against 1/(2 pi R C1), within 2 %), a deck of about a
  second; it reads -90.0 % at the five corners with the patch (a faults run on commit 528effd),
  and c2_decimal stays on bench model's peaking_n20.

## Icp's current path, the pump's shared node and the start after reset (design review U1–U5)

### bias
- **Icp's reference spread 40–57 % over the seeds.** The output mirror was one instance a side in
  weak inversion, and with every bias instance seeded Vpk itself spreads 35–38 mV (18–20 %) from
  the one-instance pairs of VREF's set-point amplifier and the VMID follower, so any IBIAS copied
  from Vpk carries that too. Fix: IBIAS is (VDD − VH) over Rb = 19.25k·rscale through a regulated
  48-fin pass device, with no mirror after the resistor; the amplifier's pair is 16 one-fin
  instances a side. σ(IBIAS) 2.5–2.8 % at the five corners (a DC script over the 32 seeds, every
  bias instance seeded, commit 47588c7), against 40–57 % before.
- **First cut of the new amplifier ran its VH-side pair in triode** (lvt loads degenerated by 20k
  put the load node 25 mV above the tail): IBIAS +19 % at tt. Fix: one slvt load a device, two a
  side over 60k.
- **96-fin pass device** left the output load at 75 mV of Vsd at ff_hot (IBIAS +1.7 %, σ 3.6 %).
  Fix: 48 fins.
- **Pair of 12 instances a side** gave σ 3.4–4.3 %. Fix: 16 a side.
- **Operating point at ss_cold failed with EN low at t = 0** (the rvt pair's tail node floats when
  tail and pair are off). Fix: N87, a one-fin PMOS on EN holding the tail node at VDD.
- **The VMID follower collapsed under a packet** (about 17 µA of tail: a 40 µA load moved VMID by
  0.55–1.6 V in a leaf run). Fix: a tail of 58–117 µA over the corners. VMID still moves 34–78 mV
  under ±40 µA, since the follower is class A.

### cp and bench pump
- **The sinks' own spread, 9.1 % of σ(Icp),** with three instances a group (commit 3d3f294 with the
  redrawn bias). Fix: one one-fin instance an Iu at every level of the reference and of the sink
  groups (cp 59 → 119 transistors): σ(Icp) 4.1–4.7 % with the bias, commit a06c4b6.
- **Dummy loads of one lvt fin over 200k** put D at 0.36 V, so at VCTRL = 0.45 V the pair had 36 mV
  of Vds (dummy 9.1 mV off at tt). Fix: slvt loads of two fins over 150k, and the UP source slvt so
  VBP sits near D.
- **lvt cascodes, and cascodes at two Iu a fin,** for the sink's headroom at VCTRL = 0.25 V: both
  took the stack's top device out of saturation (−1.47 to −2.04 % at ss_hot and ff_hot). Reverted.
- **A seed's bias with no operating point** (s29 at ff_cold, singular at the amplifier's tail with
  both shunts). Fix in the bench: that seed runs once more from the nominal's nodes as `.nodeset`.
- **A seed's detector started latched** (s01 at tt and at ss_cold 0 °C): with REF and FB high the PFD
  has more than one operating point, and a `.nodeset` at the nominal's state did not keep it off.
  The bench's reset cycle recovers it at about twice a group's transient cost; the PFD is unchanged.

### f2v and gm
- **An NMOS hold cannot reach a few tens of mV.** Its gate drive is VDD − GMO, about 0.15–0.2 V, so
  256 fins still drop 65–135 mV at 0.7 mA. Kept at 192 fins: GMO sits 88–169 mV below VREF in
  reset, 66–128 mV above the transconductor's compliance floor, so the units stay saturated. A PMOS
  would need FRST's complement from the logic.
- **Drift after FRST with the hold alone: −0.83 % from 100 to 600 ns at tt** (−0.18 % with the
  stronger VMID follower). VMID sits 1–4.5 mV lower in reset than running, and the 20 pF gate line
  integrated that. Fix: the units' gates on 2 pF behind 81 kΩ, bypassed by FAST, and the sequencer
  holds FAST for 20 reference cycles after every release of FRST: +0.039 % at tt, +0.025 % at
  ss_hot (bench osc, commit 1239743). The 81 kΩ raises the offset group's input noise from 50.9 to
  151.6 nV/√Hz at 1 MHz (gm deck, tt).
- **The drift deck at 5 ps stopped at 0.43 ns** ("Timestep too small" at the offset units' drain).
  It runs at 2.5 ps, about 1100 s of CPU a corner.
- **Case 2 of bench osc started the new gate line at 0 V** (the ring at 2 GHz in the read window).
  Fix: the case starts it from the bias's IBGM and drives FAST as the logic does.
- **The gm deck's offset sweep lost its last point at X1** by rounding. Fix: one step past each end.

### div2
- **D dipped to 0.39 V at each ring edge in reset**: the one-fin N15 against the three-fin N8/N9
  stack. Fix: N15 at 3 fins (0.51–0.58 V over the corners and X2), for 0.17–0.26 ps of delay.

### benches settle and loop
- **The settling start lay off lock through the slow nodes.** The bench copied the bias's nodes and
  IBGM from a 60 ns FLL run while the gate line still relaxed (VCTRL 0.360 → 0.405 V at tt). Fix:
  the slow nodes from the settling deck's own operating point with FRST low (GMO tied to VREF, so
  VREF carries M·Io), and VCTRL's preset from 20 ns runs of the block at held VCTRL and a secant,
  to within 0.05 % of 6 GHz. settle_n24 643.5 → 22.45 ps at tt (commit 7e42be7), 15.68 ps with the
  GMO hold and the gate line's bypass (commit 087a471).
- **False operating points through SUM's servo**: SUM at −4.5 V and VMID at −0.21 V at ff_cold, VMID
  at −43 mV at tt. Fix: SUM held at VMID there, the slow nodes seeded from a running block, and a
  preset run off lock stops the bench. The old deck's operating point at ff_cold had failed for
  the same cause; it now converges (20.59 ps at ff_cold, commit 530c792).
- **The preset did not reach 0.05 % at ss_hot** (−0.19 % after four runs, commit 105cc21): the
  20 ns runs still drift 100–370 ppm across their read window there. Open.
- **Bench loop's twin estimate is blind to slow drift.** With the same slow nodes in loop's pre-runs
  the three-period estimate read −0.38 ps at tt and the twin did not run, but the 40-cycle run
  drifted about +18 ps (err_ratio_40 0.912 against 0.9). That change was taken back: bench loop
  keeps its start and its twin.
- **Bench loop's 40 cycles drifted with the new gate line.** With the 81 kΩ ahead of the units'
  gates and FAST low, the gate line relaxed through the run: err_ratio_40 2.18 at tt, with a drift
  estimate of 0.68 ps, so the twin did not run (a run of bench loop at tt on the merged leaves).
  Bench loop now drives FAST for 20 reference cycles after FRST's release as the sequencer does.
  In the CI run of commit be74ae5 ss_cold still read 3.27 without its twin (estimate 1.15 ps), so
  the twin now runs at every corner.
- **The drift deck stopped at ff_cold** 1.5 ns after FRST's release ("Timestep too small" at node
  vctrl; with chgtol at 1e-18 at 7.8 ns). The node ngspice names changed with every variant (vctrl,
  xbias.nb, xgm.d3), and every stop fell on an OSC edge at D2: div2's stack nodes had no wire load
  and floated between edges at −40 °C (see div2 below).

### div2, f2v and bench oscdrift
- **Bare stack nodes in div2.** A1, B2, B3 and RSTB carried no wire load where every other node of
  the leaves carries `{cwire}`. At ff_cold, where off devices leak almost nothing, A1 was kicked to
  0.84 V and B2 to −0.056 V between edges, and the Newton iteration failed at the next OSC edge
  whatever the step (gear, slower ring edges, a source resistance on OSC, itl4 100 and a precharged
  plate all stopped too). Fix: `{cwire}` on the four nodes of each divider. The drift deck then
  completes at every corner.
- **Plate P2 enters its first collecting window uncharged after FRST.** The dividers' first state
  after release puts P2 on GMO, but in reset P2 has every switch open and sits where the bleeds put
  it (56–180 mV), so GMO is drained to under 1 mV for about 0.5 ns (tt and ff_cold). A 16-fin NMOS
  from VREF to P2 on FRST held P2 at 0.43 V in a copy of the netlist. Open (the f2v leaf).
- **The drift deck at 5 ps.** After release at 5 ps f read 0.1453 % of drift at ff_cold against
  0.0605 % at 2.5 ps, 0.0480 against 0.0582 % at tt: the converter's window length sets f, and a
  0.5 ps error in a 325 ps window is 0.15 %. Tighter chgtol at 5 and 10 ps was still 0.05–0.06 %
  off, and 4 and 5 ps on the transistor dividers stopped at a divider edge. The continuation stays
  at 2.5 ps; handing the dividers to the behavioural ring's own 0.6 ns after release (at the
  transistor chain's count) cut the deck by 10–20 %, not the half that room in the sign-off run needs.

### bench loop
- **3 ps stops at the PFD's latch.** The 40-cycle deck and its twin stopped in "Timestep too small"
  at xcore.xpfd.u_m at 3 ps (12.3 and 15.9 ns in, tt), as a pre-run had at ff_cold; at ss_cold the
  twin ran through at 3 ps but read the free drift 1.2 ps off the 1.5 ps twin (err_ratio_40 0.081
  against 0.020). Both stay at 1.5 ps; only the pre-runs take 3 ps (FB's period within 0.15 ps).
  The cost falls only with a PFD whose decks pass at larger steps.
- **The step limit is not what sets the 40-cycle deck's cost; chgtol is.** A copy of bench loop's
  40-cycle deck at tt (run on commit 8d90a0b), its first 30 ns by hand: at 3 ps with chgtol at
  1e-18 it ran through, 40 728 points and 437 s of CPU, against 45 446 points and 434 s at 1.5 ps,
  FB's and OSC's edges within 0.33 ps and VCTRL within 0.2 uV; without chgtol at 3 ps it stopped at
  4.46 ns at xcore.xpfd.u_m after 1 493 points in 26 s. The truncation error under chgtol 1e-18, which
  only the PFD's latch needs, holds every step near 1 ps: a PFD whose decks pass at the default
  chgtol is the lever on bench loop's and settle's cost, not a larger step. Gear with chgtol ran
  the same 30 ns at 3 and at 5 ps in 62 752 and 62 726 points, 670 and 668 s.
- **The twin's estimate misses in sign and size.** From the pre-run's last FB periods against the
  free run's drift over the 40 cycles: tt 7.7 against 84.5 ps, ss_hot −84.1 against 305.7, ff_cold
  141.0 against 71.4, ff_hot −6.0 against 191.6 (CI run of commit be74ae5), ss_cold 0.05 against
  60.8 (run of bench loop at ss_cold on commit 03d7b2e). The twin runs at every corner.
- **The slow nodes in lock do not stop the free drift.** Bench loop's decks now start with the bias,
  VREF, VMID, IBGM and the gate line from pll_core_beh's operating point with FRST low. The free
  drift over the 40 cycles fell to 12.5 ps at tt, −2.1 at ss_cold and 19.9 at ff_cold, but stays
  216.8 at ss_hot and 136.7 at ff_hot (runs of commit 6372e60), where the block drifts at fixed
  VCTRL through a node that start does not carry (as bench settle sees at 90 °C). The twin stays.
- **FAST's fall inside the 40 cycles is not the drift.** The decks hold FAST, the gate line's bypass,
  for 80 ns of the pre-run's time, so it falls about 10 cycles into the 40-cycle window. With FAST
  low throughout (the slow nodes already in lock) the free drift over the 40 cycles was −9.6 ps at tt
  and 204.6 at ss_hot, against 12.5 and 216.8 with it (runs of bench loop on a test branch, not
  kept). At ss_hot VCTRL climbed 3.6 mV over 160 ns, about 1450 ppm of f, while IBGM, the gate
  line, VREF, VMID and the integrator's SUM held within 0.02 mV. The decks keep FAST as the
  sequencer drives it, and the twin stays at every corner.

- **The twin beside its stepped deck overloaded the machine.** The twin went on from the stepped
  deck's node voltages just before the step, so the two 40-cycle decks ran one after the other,
  56-74 minutes of one core a corner, and bench loop ended last in the sign-off run. Tried: the
  twin from the same pre-run end as the stepped deck, beside it in a second ngspice process (one
  thread each). Alone that held: before the step the two runs' phase errors agreed within 0.035 ps
  (ss_hot) and 0.022 ps (ff_hot), and bench loop took 37 minutes of wall time for 55 minutes of CPU
  at ss_hot (runs of bench loop on commit 528effd). In the sign-off run, fifteen ngspice processes
  then shared the eight cores for an hour (five settling decks and five pairs), each deck took more
  CPU than with fewer beside it (the settling deck at ss_hot had used 2161.8 s of user CPU when it
  was stopped, against 1794-1964 s for the whole deck in the CI run of commit 2ac9287), and bench
  settle's deck at ss_hot was stopped at its 90-minute limit (a clean-clone run of commit 8d90a0b, stopped after 98
  minutes, not kept). Fix: the twin starts from the same pre-run end but runs after the stepped
  deck. Open: the cost (pending row cost_budget).
- **The off increments started from the bleed's level.** At the operating point each off
  increment's bottom plate sits on its top plate (its 10 MOhm bleed), but running at ss_hot and
  ff_hot it sits 365-412 mV lower, where its off switch's leakage has drained it. Fix: a 150 ns run
  of pll_core_beh with VCTRL held gives the voltage across each off increment (moving 0.16 mV over
  its last 30 ns), and the transistor decks start each bottom plate that far below its top plate.
  The free drift over the 40 cycles fell from 216.8 to 152.3 ps at ss_hot and from 136.7 to 59.6
  at ff_hot (runs of bench loop on commit 528effd); it reads 11.3 ps at tt (226 mV carried), −2.0
  at ss_cold (16.8 mV) and 17.8 at ff_cold (code 15, no increment off) (runs on commit 8d90a0b).
  The plates are only part of it, and the twin stays at every corner.

### bench settle
- **The preset's frequency move read the packet ripple.** Over plain 5 ns halves the move read
  −280 to −320 ppm on stretches that held within 50 ppm, so every preset run used all its
  stretches. Fix: the move over whole converter cycles (eight OSC cycles).
- **The preset at ss_hot ended 0.20 % off.** The secant took its gain from the first two runs
  (1.34 GHz/V against 2.5–3.2 between later ones) while those still drifted. Fix: a run that still
  moves over 100 ppm across its read goes on from its own end in 10 ns stretches (at most three),
  and the secant takes the last two runs: −0.027 %, settle_n24 15.23 ps at ss_hot (commit c737c6f).
- **At ss_hot with 90 °C the block drifts at fixed VCTRL.** The start lay 0.0092 % off, yet
  settle_n24 read 71.65 ps: with REF a copy of FB and VCTRL steady the settling deck's own start
  falls −620 ppm over 100 ns, with IBIAS, IBGM, VREF, VMID and SUM flat and the gate line moving by
  about 0.7 MHz' worth. Open.
- **The drifting node at ss_hot: the off increments' bottom plates.** An increment whose trim bit is
  low leaves its bottom plate (xf2v.bK_I) floating on its off 24-fin NMOS, following the slice's
  plate through about 0.22 V each cycle. Running at 125 °C it settles with its minimum 46 mV below
  VSS, where the off switch conducts backwards, but the preset runs start it from the end of a Kosc
  run only 30 ns after an operating point, and there slice 2's plates sat 80–100 mV high. They leak
  down with a time constant of 13–28 ns at 125 °C (51–68 ns at 90 °C) and f falls as they do:
  −2640 ppm by 60–80 ns after the start with VCTRL held, −100 ppm with those 60 plates started at
  their settled level (diagnostic decks of the settle preset on a test branch, not kept, 250 ns at 5 ps,
  about 280 s of CPU each). At tt f rises 4–5 ppm/ns whatever the plates' start, a cause not yet
  separated. Open. Owed: a defined level for an off increment's plate in the f2v leaf (stacked or
  rvt switches cut the step to −275 ppm in one trial run) or a bench start that carries the plates
  from a settled run.
- **The preset started the plates 30 ns after an operating point.** Fix: the first preset run of
  the block lasts 150 ns (the later ones 20 ns, from its end), so the off increments reach their
  running level before the settling deck takes the block's state. At ss_hot with 90 °C settle_n24
  read 19.75 ps against 20, from 71.65 (start −0.022 % off; run of bench settle on commit 528effd);
  at tt 3.37 ps and at ff_cold 1.57 (runs on commit 8d90a0b), against 12.49 and 3.70 in the CI run
  of commit 5ef465c.
  The drift at fixed VCTRL that remains is not separated.

## The trim's off increments and the loop's start (design review V1–V5)

### f2v and integ
- **The off increments' plates floated.** An increment whose bit was low left its bottom plate on
  its off slvt switch (24 fins to VSS in f2v, 16 fins to SUM in integ), held only by a 10 MΩ bleed.
  At 125 °C the converter's switch leaks 260–590 nA, so the plate settled with a 13–28 ns time
  constant, the increment took part in every packet, and f at fixed VCTRL followed the leakage and
  the plates' start (−2640 ppm over 60–80 ns at ss_hot). Fix: each off plate is tied to its top
  plate by a 4-fin pmos_slvt whose gate is the bit itself, the converter's increment switches are
  nmos_rvt (6–15 nA at 125 °C), and the bleeds are gone. In block deck fllhold the top off plate
  stays within 0.90–1.05 mV of its top plate, and f from plates started at 0 V and at their top
  plates agrees within 0.0057–0.0084 % over 20–40 ns and 0.0023–0.0035 % over 180–200 ns at
  ss_hot, ff_hot, tt and X2 (runs on commit 9e2c8b2). The fll deck at ss_hot moved from 6.3387 to
  6.2984 GHz at VMID and from 2.655 to 2.853 GHz/V (commit a92d6ed against its parent). Cost: 75
  transistors, and about 30 % more CPU in the fll deck.
- **The starts still differ through the gate line.** With FAST low, as in the fll and fllhold decks,
  the transconductor's gate line keeps what the first nanoseconds after FRST put on it (GL 29 µV
  apart at 36–40 ns, ss_hot), and the starts' difference falls with its 160–215 ns time constant;
  with FAST high it fell to 0.0001 % by 80–100 ns (ss_hot).
- **An off integrator switch still sees VTUNE − SUM.** With its plate on VTUNE and its gate at 0 V,
  the 16-fin slvt switch leaks 0.03–0.06 nA with VTUNE above SUM and 0.5–1.1 nA with VTUNE 0.17 V
  below it at 125 °C (a DC deck of the switch, ss and ff), at most 16 nA with all fifteen off,
  about 0.04 % of the offset current Io. Kept.

### gm and bias
- **FAST's fall stepped the filtered nodes.** The FAST bypass across the gate line's 81 kΩ (N11, 32
  fins) and across VMF's 320 kΩ (N8, 8 fins) left half their channel charge and their overlap
  charge on the filtered side when FAST fell: the gate line stepped −156 µV and VMF −21 µV at tt,
  I(GMO) −598 ppm and Vpk −73 ppm at M = 12, and both then crept back with the filters' 0.16 and
  1.6 µs time constants (a deck of bias and gm alone, tt, commit 8e28d43). In bench loop FB's
  periods jumped 280 ppm at FAST's fall and still shortened 120 ns after the release. Fix: N11 is
  8 fins, and each switch has a dummy of half its fins on the filtered side, its source and drain
  tied, driven by FAST's complement from an inverter in the leaf. Deck gm reads I(GMO)'s step at
  M = 12 as −20.4 ppm at tt and −13.8 to −38.6 ppm over the corners (−578.8 ppm at tt before); deck
  bias reads VMF's step as −8.6 µV at tt (−25 µV before) and −8.0 to −28.6 µV over the corners, VMF
  still settling at 400 ns in that deck (runs of decks gm and bias on commit 78c9554).

### div2
- **Reset fought the running clock.** In reset D dipped to 0.49–0.56 V at each clock edge, with a
  crowbar through N1 and N18. Fix: stage 3's pull-down sits on a 6-fin foot N19 driven by RSTB, off
  in reset; D now stays within 14 mV of VDD and D2 draws 2.97–4.21 µA in reset (6.91–10.78 before),
  for 1.0–1.6 ps more of D2's delay and no loss of toggle margin (deck div2 at the five corners and
  ss_cold at 0.68 V, commit eccc62b).

### bench loop
- **A hold with REF held high stopped at the detector's latch.** The start was to hold the block at
  VCTRL with REF high, so the detector sits still and the deck can run at the default chgtol. It
  stopped in "Timestep too small" at xcore.xpfd.u_m 2.19 ns in, at FB's first edge (tt, 3 ps), and
  its retry at 1.5 ps would have cost about as much as the twin. The holds keep REF a copy of FB,
  chgtol at 1e-18 and 3 ps.
- **A hold that went on after a retune still drifted.** The first hold reads FB's period about
  0.4–1.0 % off 4 ns at every corner, and VCTRL is moved by 8–20 mV. Held on from the first hold's
  end, FB's eight periods still shortened by 32–104 ppm, and the predicted free drift read −20 to
  −67 ps (runs of bench loop on commit 1a00597): the slow nodes, started in lock at the first
  VCTRL, followed the step. Fix: after a retune the slow nodes are taken again at the new VCTRL and
  the block is held afresh from its operating point.
- **The block is not steady within a hold that costs less than the twin.** The holds run on
  pll_core_held, the detector's inputs tied high, at the default chgtol (3 ps, or 1.5 ps where 3 ps
  stops at the pump's node xcp.xa1), about 7 s of CPU a ns at 1.5 ps against 9–13 with the detector
  live under chgtol 1e-18. With FAST low throughout, FB's periods fitted over OSC's edges still
  shortened by 32 ppm over the eight read at 120 ns (ss_hot, commit 49b42e4): the gate line, 160–215
  ns behind its resistor, keeps what the start put on it. With FAST high to 80 ns, as the sequencer
  drives it, the periods fell 150 ppm while FAST was high, jumped 280 ppm at its fall and still
  shortened by 24 ppm at 120 ns (predicted free drift −15.7 ps; ss_hot, commit 2ac39b4). So the
  holds stop once FB's eight periods agree within 0.05 % (44 ns from the operating point), FAST falls
  inside the 40 cycles, and the twin runs where the predicted drift passes 3 ps, which at tt it did
  (−134.6 ps, commit 4bf339a). Owed: a gate line that FAST's fall does not step (pending row
  loop_steady_start).

- **FAST's fall inside the 40 cycles made the prediction useless.** In the clean-clone run of
  commit 4bf339a the prediction read −96.9 to −185.1 ps where the twins read −4.2 to +12.3 ps. Fix:
  the step at FAST's fall is mended in gm and bias, and the holds keep FAST high to 80 ns and run
  32 ns past its fall, in runs of about 30 ns. Each run ends a whole number of reference periods
  from the operating point, as a run that ended at FB's edge handed the edge on and left the
  hand-over two edges (ss_hot and ff_cold, runs of bench loop on commit 8e28d43).
- **The operating point leaves the bias 0.4–0.6 mV from its running values.** The slow nodes come
  from an operating point of pll_core_beh, and the running block moves them. A hold of the block at
  ss_hot (the deck of bench loop's second hold, run on to 230 ns by hand, commit 8e28d43) read VREF
  613 µV, VMID 407 µV, VMF 454 µV and the gate line 440 µV below their running values 14 ns in,
  settling over about 150 ns with FAST high. At FAST's fall at 80 ns the gate line is left about
  14 µV behind and creeps back with its 0.16 µs, and FB's periods shorten by 0.15 ps over the next
  60 ns; with FAST high to 150 ns they shortened by 0.05 ps over 60 ns. The twins (closed loop, runs
  of bench loop with LOOP_TWIN=1 on commit 8e28d43) read −1.47 ps at tt, −9.85 ps at ss_cold and
  −2.00 ps at ff_hot, where FB's fitted trend carried on in open loop predicted −15.25, −39.86 and
  −7.91 ps, and through the loop model −9.1, −24.2 and −4.9 ps (computed from those runs' trend and
  block figures). On commit b8b0e45 the twins read −1.60 ps at tt and −10.37 ps at ss_hot where the
  prediction through the model read −6.9 and −5.4 ps. The trend is the block still settling, which
  decays, so a line carried on misses the drift both ways, and the twin still runs at every corner. Fix: the slow nodes come from a held run of pll_core_beh
  with FAST high for 150 ns (about 370 s of CPU), which read VREF, VMID and VMF within 0.6 µV of the
  held transistor block's running values and IBGM within 16 µV (ss_cold, VCTRL 11 mV apart).
- **With those slow nodes and FAST low the gate line still took a kick.** IBGM swings as the block
  starts after FRST's release, and the gate line, behind its 81 kΩ, was pulled 167 µV down in the
  first 24 ns and crept back with its 0.16 µs (tt). FB's eight periods at 24–56 ns still shortened
  by 31–44 ppm and the prediction read −17.6, −15.6 and −12.8 ps at tt, ss_cold and ff_hot (−29.4,
  −25.7 and −20.7 in open loop; runs of bench loop on commit 6816aaf, stopped before their twins).
  Fix: FAST stays high for the first 40 ns of each hold, so the gate line follows IBGM through the
  start and is left at its running value. FB's eight periods at 40–72 ns then shortened by 17, 29
  and 8 ppm, and the prediction read −6.8, −11.7 and −3.1 ps at tt, ss_cold and ff_hot (runs of
  bench loop on commit 64bb1c6): closer, and still over 3 ps, so the twin runs.
- **The holds cost 8 s of CPU a ns.** At 3 ps they stop at the pump's node xcp.xa1 at tt, ss_cold,
  ff_cold and ff_hot (ss_hot ran through, at 4.5 s a ns), and run at 1.5 ps. With the pump replaced
  by a 40.5 kΩ load on IBIAS, the first hold stopped at IBIAS itself, 0.52 ns in at tt and 0.06 ns
  at ff_cold (the holds of commit 8e28d43, run by hand). Bench loop with these holds and the twin
  took 5275 s at ff_hot and 5374 s at ss_cold, against 3572–4734 s in the clean-clone run of
  commit 4bf339a.

- **The twin over the 40 cycles at every corner cost more than CI could carry.** Run after the
  stepped deck at every corner, the twin added 1783-1875 s of CPU (runs of bench loop on commit
  8e28d43) and as much wall time to bench loop, and a CI run of that state did not end within its
  120 minutes. Fix: the twin runs beside the stepped deck in a second ngspice, over the model
  comparison's ten cycles only, and row correction_n24 reads the stepped run itself.
- **The predicted free drift missed the twin in sign.** Forced over the 40 cycles at the five
  corners (runs of bench loop with LOOP_TWIN=1 on commit 898713b), the twins read +0.47, -8.39,
  -0.28, +0.26 and -1.67 ps at tt, ss_hot, ss_cold, ff_cold and ff_hot, where the prediction from
  FB's trend in the hold read -6.77, +2.13, -11.72, -8.16 and -3.13 ps. At ss_hot the free error
  falls like an exponential to about -10.5 ps with a time constant of about ten cycles: the loop
  settling to its static phase offset from a start with REF on FB's edge, not the block drifting,
  and a hold with VCTRL on a source cannot show it. Under a 3 ps rule the twin would have run at
  four corners and not at ss_hot, where the comparison would have taken the -5.75 ps (about 29 %
  of the step). Fix: the twin runs at every corner over the ten cycles; still owed, REF started at
  the loop's static phase offset (pending row loop_steady_start).
- **Every corner's first hold retuned, and the retune held the block afresh.** The first hold read
  FB at 3967.06, 3980.59, 3972.80, 3959.74 and 3974.17 ps at tt, ss_hot, ss_cold, ff_cold and
  ff_hot (0.5–1.0 % fast; CI run of commit 59dfdbd), so at every corner the second hold started
  again from the operating point and its first 24 ns ran twice (175 s of CPU at tt, run of bench
  loop on commit b84da35). Fix: after a retune the holds go on from the first hold's end at the new
  code and VCTRL, FAST still high to 40 ns, with the filter's C1 set to the new VCTRL (below).
- **A hold that went on from the first hold's end left C1 at the first VCTRL.** Without the C1
  setting, in the CI run of commit 59dfdbd the holds read FB at 4000.05–4000.47 ps with its eight
  periods within 9.9–45.2 ppm, as the fresh holds did (4000.292 ps at tt against 4000.285), but once
  VCTRL was released the block ran 0.35 % fast (OSC at 6.0207 GHz at tt), the phase error fell by
  about 24 ps a cycle and err_ratio_40 read 14.56 at tt and 12.93 at ss_hot against 0.9: the
  filter's node VZ sat at 0.3407 V against VCTRL's 0.3262 V and relaxed through R1·C1 (618 ns).
  Fix: the continuation sets VZ to the new VCTRL, as the operating point leaves it. With it
  (runs of bench loop on commit 54b6cad at the five corners) err_ratio_40 read 0.0316, 0.4950,
  0.1147, 0.1042 and 0.1335, model_phase_step 1.013, 2.509, 2.036, 1.271 and 2.619 %, count 0 and
  the period spread 2.071–2.352 ps (tt, ss_hot, ss_cold, ff_cold, ff_hot), and bench loop took
  3759–4929 s of CPU a corner, the five side by side in 66 minutes.
- **The FLL trim search started two codes low.** At R·C = 1 it started at code 6 and tt ended at
  8, in a second transient (109–116 s of CPU in benches loop and settle on commit b84da35). Starting
  at 8, the searched codes are those of that run at every corner (8, 2, 7, 15 and 11 at tt, ss_hot,
  ss_cold, ff_cold and ff_hot; CI run of commit 59dfdbd), and only ff_hot still takes the second
  transient.
- **The sign-off does not end within CI's 120 minutes on this machine.** The clean-clone run of
  commit 59dfdbd had spent 106 minutes when it was stopped, with the 40-cycle decks of three
  corners and bench oscdrift still running and the faults and tests not begun. Its CPU a corner:
  osc 917–1324 s, pump 548–749 s, model 356–460 s, settle 2996–3379 s (the settling deck 2327–2571
  s), loop 3660 s at ss_hot and 4794 s at tt (the 40-cycle deck 1922 and 2222 s, its twin 665 and
  754 s), against 540–984, 402–522, 234–318, 1794–1962 and 3360–4458 s a corner in the CI run of
  commit 2ac9287 on an earlier machine, whose pll_core had 629 transistors against 713. How much
  of the rise is this machine and how much the added devices was not separated. Not mended:
  pending row cost_budget.

### pfd
- **A detector without a latch still needs chgtol at 1e-18.** A dynamic tri-state detector was
  tried in place of the latched one: a node A armed while its input is low and cleared by the
  reset, B = NOT(A AND input) driving the output, a weak hold on a cleared A, and the reset a NOR of
  the B nodes through two inverters, 40 transistors. Deck pfd ran at 10 ps under chgtol 1e-18 at
  the five corners, with the charge within 0.15 ps of runs at 5 ps and a reset pulse of 21.8–38.1
  ps. At the default chgtol the step stays at its limit through the edges, and the pump's charge
  is resolved only at 1.25 ps. Through pll_core the gain was small and the losses large: the
  settling deck at the default chgtol and 5 ps took 1553 s at tt (about 1990 s with the latched
  detector), the 40-cycle deck at 3 ps stopped at its node u_ap 3.17 ns in, bench pump at tt found
  no operating point for seeds s12 and s19, and at ss_hot it read a static phase error of 14.5 ps
  (3.3–8.7 ps with the latched detector). The latched detector stays.

### bench oscdrift
- **The stretches at 12.5 and 20 ps stopped** ("Timestep too small" at node vctrl, 45 ps to 3.3 ns
  into a stretch at tt, under trap and gear and with the ring's edge-frequency lag at 20, 100 and
  200 ps); at ff_cold 10 ps stops there too. The stretches between the reads run at 10 ps, again at
  5 ps where they stop, and the reads stay at 2.5 ps: 465–786 s of CPU a corner, not the 300 s
  aimed at, 83–188 s of it the trim search that bench osc shares.
- **The deck at 2.5 ps throughout carried an IBGM error.** In its first 12 ns IBGM ran 2.5 µV away
  from runs at 1.25, 5 and 10 ps, and ended 6.7 µV off by 580 ns, about 100 ppm of f at 600 ns.
  That run read 0.0618 % at tt against 0.0451 % with the stretches at 10 ps and 0.0410 % with every
  step halved (runs on commit 3f84711). The ±5 ns read holds 7.5 converter cycles and moves by up to
  0.012 % with the read instant; the bench prints the drift over whole converter cycles beside it.

### bench settle
- **A 20 ns first preset run left ss_cold drifting.** With the plates tied, the first preset run was
  cut from 150 to 20 ns. In the clean-clone run of commit 4bf339a the preset at ss_cold lay −0.034 %
  off with f still moving 93 ppm across its read, under the 100 ppm stretch limit, and settle_n24
  read 24.7 ps against 20, its error climbing from −6 ps at cycle 100 to 29 ps at cycle 180
  (13.6, 14.1, 1.0 and 5.6 ps at the other corners). The block still drifts at fixed VCTRL after the
  Kosc run through its slow nodes, not the plates. Fix: the first run is 150 ns again (4.9 ps at
  ss_cold in the CI run of commit 2ac9287).

### bench oscdrift
- **The second stretch at ff_hot stopped at its first time point.** In the run on commit c04a944,
  deck osc_frst_drift_s2 ended in "Timestep too small" at node b.xbeh.bc8b#branch at 2.5 ps and
  again at 1.25 ps. Each stretch took the last one's node voltages as `.ic`, and these included the
  behavioural ring's nodes fq and hv, which its own sources set. ngspice holds such a node against
  its source through 1e10 S, so the initial solution carried −7118 A in the source of fq (its `.ic`
  was 0.7 µV off at seven digits) and −9.6e7 A in VDD's source. The instant handed over also fell
  on a CK4 edge with the clock buffers mid-switch. Run by hand, the deck went through with the `.ic`
  of hv or those of the CK4 buffers left out, and stopped with only that of fq left out. Fix: of the
  ring's own nodes the stretches carry only its two capacitors (phase and edge frequency), as the
  FLL runs' start already does. On the working tree on commit c31e759 the row reads 0.0035 % at
  ff_hot (502 s of CPU), 0.0138 % at tt as before (603 s against 550 s, the same points in every
  stretch), 0.0482 % at ss_cold against 0.0478 % and 0.0238 % at ff_cold against 0.0261 %.

## PRESET and the pump

### pfd and bench preset
- **PRESET did not stop the pump.** PRESET only closed the filter's switch between VCTRL and VMID.
  The PFD ran on REF in every state, so through BIAS, band search, trim and HOLD the pump moved
  VCTRL and, through the switch, VMID, the class-A follower's output. In bench preset on the
  unmended detector (the working tree on commit c04a944 with the bench added, tt, N = 24, band 2),
  BIAS left UP set and VMID at 0.4756 V. The counts from there read 4.152 GHz at code 7 and 3.495
  GHz at code 12 (−34.5 and −31.2 %), and from an idle detector 6.178 and 5.462 GHz (−2.57 and
  +7.52 %), against the block's 6.341 and 5.079 GHz with VCTRL held. The trim counted the
  frequency that the pump imposed. The settling deck had met the same effect earlier ("Settling
  from a wrong preset") and seeded its operating point instead. Fix: PRESET clears both armed
  latches of the PFD and cuts their arming, an NMOS and a series PMOS a side, so the detector
  rests in reset and the pump's currents stay in the dummy branch. The same bench on the working
  tree on commit c31e759 reads at most 0.0641 % (UP and DN never high, VMID 0.3496 V after BIAS).
- **Bench pump's seeds moved.** The four new devices come first in the bench's draw order, so
  every cp and bias instance took another offset. Over the five corners icp_spread went from
  4.23–4.83 % to 4.44–5.29 % and pump_updn_mismatch from 1.62–1.92 % to 2.03–2.54 %
  (runs of bench pump on commits c04a944 and c31e759). With the old draws kept on the old devices
  (a scratch copy at tt) every static figure was unchanged, and the static phase error of seed 7
  fell from 11.11 to 2.58 ps because its detector no longer starts latched at the operating point.
- **The BIAS run at 20 ps stopped** at the detector's M node (9.5 ns in under chgtol 1e-18, 0.6 ns
  in at the default chgtol), so it runs at 10 ps with the ring held. The counts run at 1.5 ps and
  the default chgtol, because PRESET holds the detector. At 3 ps the held count stopped at the
  pump's node XA1 82 ps in (as bench loop's holds do).

## Mismatch and the trim's reach

### documents
- **The datasheet said that the trim absorbs the offset units' mismatch.** It held only while
  f(VMID) stays within the trim's 2.0:1. Io spreads with a sigma of 40–56 % over 32 seeds (a DC
  script over the bias alone on commit 47588c7), and with the bias, transconductor and integrator
  seeded, 3 to 8 of 16 seeds at each corner and at N = 20 and 30 leave f(VMID) farther from N·fref
  than the best trim code and VCTRL's window reach. Fix: the datasheet's table of changes from the
  LC form and its section on changes of N say so, and What is not met lists `budget_io_spread`
  as failing.

## The datasheet's figures

### documents
- **The datasheet gave the goal osc_gain_ratio as met, and every row from an old run.** Its tables
  of rows, its jitter by source and What is not met carried the CI run of commit 7807793, from
  before the PFD, pump and dividers were redrawn, with osc_gain_ratio met at 1.2556; its plots
  came from that run's logs and its flow figures from a flow bench run of commit 594da1c. The
  README carried the run of commit 97c4150 and the pending list mostly that of commit 5ef465c, so
  the three disagreed: range_low, static_phase_error and settle_n24 read missed in the datasheet
  and met in the README, and fll_overshoot read 21.57, 28.26 and 31.5 %. Fix: a clean-clone CI
  run of commit b670d71, whose table equals that of commit 97c4150 row for row, gives every
  figure of the datasheet's row tables, jitter by source, flow and What is not met, the README's
  table, the plots and the pending list's row figures; osc_gain_ratio reads missed at 1.3451 in
  all three.

## The sign-off run and CI's 120 minutes

### the run's cost
- **The landing's CI run ran past CI's 120 minutes.** The clean-clone CI run of commit 58a0f24 on
  this machine took 129 minutes (spec check 7112 s, faults 592 s), and the landing run of commit
  1c942d8 was stopped at 120 minutes. The benches take about 50,100 s of CPU, so the spec check
  needs about 104 minutes on 8 cores however signoff orders them; benches oscdrift and preset, which
  signoff starts once loop and settle free their places, ended it, and the faults then ran bench
  model at five corners three at a time, each run one deck after another (about 5 minutes a corner).
  Fix, in part: bench model runs its block decks beside its ring, search and Kosc pair and the lock
  beside the jitter decks (every figure equal to that run's at the five corners, 197 to 203 compared
  a corner: runs of bench model on commit 8d6bf17), and bench oscdrift's row comes first among the
  project rows so that its chains of stretches start before bench preset's decks. The CPU is
  unchanged: none of the attempts below took it down.
- **Bench model's FLL step beside the Kosc pair read the pair's file before it was written.** The
  step's response is its run less the Kosc run fll_lo, which it reads from fll_lo.txt; run beside
  the pair, at ss_cold in the clean-clone CI run of commit c185f7f the step ended first (51.3
  against 54.4 s of CPU) and bench model stopped there ("No such file or directory"), though the
  five corners by hand had run in the other order. Fix: the step runs after the pair again; only the
  block decks, which read no other deck's file, run beside the chain, and the lock beside the jitter
  decks.
- **The 40-cycle deck at 3 ps with chgtol 1e-17 stops at the detector's latch node.** The twin's
  first 30 ns by hand ran through at tt and ff_cold, with 40 and 38 % fewer points, 16 and 27 % less
  CPU and FB's edges within 0.62 and 0.70 ps of the decks at 1.5 ps and 1e-18. In bench loop at the
  five corners (the working tree on commit 955573f with the change) the decks stopped at
  xcore.xpfd.u_m 31.8 to 60.5 ns in, both at tt and ff_cold and the twin at ff_hot, and ran again at
  1.5 ps, past the CPU they had saved (the run was stopped there). They stay at 1.5 ps under chgtol
  1e-18. At the default chgtol the twin stopped 1.67 ns in (tt) at 3 ps, with gear 3.0 ns in; 1e-16
  stopped 2.19 ns in.
- **The settling deck at 7.5 and 10 ps stops at the detector's M node.** Copies of the settling
  decks of the CI run of commit 58a0f24 by hand: at 10 ps it stopped 27.2 ns in at tt, as FB rose
  100 ps before REF; at 7.5 ps with chgtol 1e-17 it stopped 3.1 ns in at ff_cold, and bench settle's
  first preset run at 7.5 ps stopped at ff_cold (30.5 ns in under 1e-18, 26.5 under 1e-17). With
  breakpoints every 5 ps within 0.3 ns of REF's edges and 10 ps between them it stopped 0.80 ns in
  at ff_cold, 0.5 ns after REF's fall, with no edge on REF or FB. Where 7.5 ps ran (tt, 100 ns) it
  took 23 % fewer points; chgtol 1e-17 at 5 ps took 6 % fewer. The deck stays at 5 ps.
- **The holds at 2 ps stop, and at 3 ps under chgtol 1e-17 they cost more.** bench loop's first hold
  at 2 ps stopped 0.52 ns in at ff_cold (at the ring's node sp1); at 3 ps with chgtol 1e-17 it ran
  through at tt and ff_cold in 235.6 and 271.5 s of CPU against 214.4 and 202.0 s in the CI run of
  commit 58a0f24 at 1.5 ps. The holds keep 3 ps with the retry at 1.5 ps.
- **Three benches ran the same decks at every corner.** Benches loop, settle and model each ran the
  ring's bands, the dividers' delays, the ring table, the preset search and the Kosc pair (about
  550 s of CPU a corner run twice over), and benches osc and oscdrift each ran the trim search
  (about 170 s). Fix: a deck whose text and included project files equal those of a deck already
  run at that corner in the same sign-off run takes that run's log and output files
  (benches/spicerun.py); bench model's Kosc pair now carries the end-state probes of loop's and
  settle's, so the three are one deck. 195 decks were taken so in the CI run of commit d9c1cd7.
- **The corner decks evaluated every split transistor.** The pump's sink groups and the bias's
  mirrors are split into instances so that mismatch draws an offset for each; at the corners,
  which carry no mismatch, 110 of the 647 transistor instances of the leaves (80 of the pump's 119,
  30 of the bias's 84) lie in parallel with an identical one. Fix: the corner decks read a copy of
  the cells with each such set as one instance with m = its count; bench pump, which seeds each
  instance, reads them as drawn. A test deck's drain current and output noise agree to 9 digits
  between three instances and one with m = 3. The 40-cycle deck's first 12 ns at tt took 136 s of
  CPU against 190 s (FB's edges within 0.011 ps, OSC's within 0.043 ps). In the CI run of commit
  d9c1cd7 the settling deck took 1630-1781 s against 2285-2576 s and the 40-cycle deck 1548-1815 s
  against 2033-2391 s in that of commit 58a0f24. The figures that rest on a few picoseconds moved
  as a physically equal circuit entered Newton by another path: settle_n24 13.73, 18.88, 16.41,
  0.65 and 5.41 ps became 16.84, 16.89, 14.57, 1.80 and 5.39 ps (tt, ss_hot, ss_cold, ff_cold,
  ff_hot), correction_n24 0.094, 0.515, 0.022, 0.100 and 0.118 became 0.057, 0.519, 0.087, 0.134
  and 0.142, model_phase_step 1.47 to 2.64 % became 1.43 to 3.26 %, and the lock time at ss_hot
  5.072 µs became 5.584 µs (one more step of the search on inputs that moved by under 0.05 %); no
  row changed its verdict.
- **Wire load on the detector's stack nodes does not let the 40-cycle deck run at 3 ps and the
  default chgtol.** With `{cwire}` on the eleven stack nodes of the pfd (a copy of the 40-cycle
  deck of the CI run of commit 58a0f24) it stopped at xcore.xpfd.u_m at the same instants as
  without, 1.67 ns in at tt and 0.34 ns in at ff_cold; xmu 0.3, gear, reltol 1e-4, abstol 1e-15 with
  vntol 1e-7, itl4 100 and chgtol 1e-16 stopped between 0.01 and 3.0 ns in. At tt the stop follows
  FB falling below ground between its pulses (−0.09 V; −0.15 V in the deck at 1.5 ps), where the
  counter's output stage holds FB on its capacitance. Not mended. The settling deck at 10 ps
  stopped 27.2 ns in as before, on FB's rising edge from the behavioural counter (FB at 0.098 V
  after a 10 ps step). chgtol 1e-17 at 1.5 ps ran the 40-cycle deck's first 12 ns with 15 and 19 %
  fewer points at tt and ff_cold (edges within 0.12 ps of 1e-18); it was not carried through the
  benches.
- **The CI run of commit c464a0f stopped bench osc at its 40 minutes and passed CI's 120.** On this
  machine the same commit's clean-clone run had taken 104 minutes, and that of commit d9c1cd7,
  with the same decks, 91: the decks' CPU moves by a tenth from run to run, and a bench's wall time
  with it and with what runs beside it. Beside a run of the same benches at tt with the fix below
  (two `signoff sim` runs at once of benches settle, osc, oscdrift and preset, with loop and model
  run again beside them), commit a9d8ab1 passed bench osc's 40 minutes, oscdrift's 25 and settle's
  90. Cause: 150 of the 717 transistors of pll_core are the
  trim increments' switches and ties (60 in the converter, 15 in the integrator, each with both),
  and every corner deck evaluated each of them, though at a held code the increments that it
  switches on differ from one another only in their capacitor, and so do those it leaves off. Fix:
  a deck reads the cells with the increments whose T pins follow one source (held on, held off, or
  switched alike in a trim search) as one, its transistors at m = their count and its capacitors
  summed (benches/spicerun.py; 130 fewer instances at a held code). The merged nodes stay in the
  decks' node lists as copies of their group's first, so that states carry between decks at other
  codes. An operating point's node shunt sits on every node and on each transistor's two internal
  channel nodes, so the merged plates carry the shunts of the increments merged away: without them
  a branch's plates, which only leakage holds while the converter's clocks rest, started 52 mV off
  the drawn cells' at tt, code 8; with them 12 µV. Runs at tt side by side with commit a9d8ab1
  (CPU of the same decks; the Kosc pair, preset's decks, the twin and the holds with the held-code
  grouping before the shunts were carried): Kosc pair 47.7 and 41.8 s against 86.4 and 80.4 s,
  preset's pll_core decks 406-448 s against 546-555 s (22,008 points each), the twin 934 s
  against 1324 (46,381 points against 46,421), the holds 241-290 s against 328-363, a trim search
  113 s against 220 (11,531 points each) and bench oscdrift 700 s against 1189 s. Figures there:
  Kosc 3.1579 against 3.1567 GHz/V, the VTUNE margin 75.35 against 75.32 mV, preset's frequencies
  within 87 ppm, the search's within 80 ppm, and osc_frst_drift 0.0128 against 0.0139 %. The
  time-outs of benches osc, preset, oscdrift, model and pump were raised to 90, 90, 60, 60 and 45
  minutes. The clean-clone CI run of commit ab97cbb on this machine then found it running the same
  decks at twice the CPU of the run of commit d9c1cd7 (bench pump, whose decks did not change,
  919-1173 s a corner against 457-581): its spec check took 8319 s, the benches 61,475 s of CPU
  against 37,306, and bench flow, started last, passed its 20 minutes, so the check ended in ERROR.
  The time-outs of loop, settle, flow and logic were raised to 150, 130, 60 and 20 minutes, which
  no whole sign-off run has tried since. The same deck beside that run took 144.7 s with the
  increments grouped and 201.6 s as drawn (osc_n24 at tt, 12,531 points each).
- **The 40-cycle deck's cost is the model's evaluation, not the solver.** In one nanosecond of the
  deck at tt (the deck of the CI run of commit ab97cbb, 477 instances) ngspice spent 23.4 of 26.1 s
  loading the matrix, that is evaluating the kit's BSIM-CMG through OSDI at 3.2 Newton iterations a
  point, 1.2 s factoring and 0.3 s solving. KLU in place of Sparse 1.3, and `.option bypass=1`,
  which the OSDI devices do not take, moved neither the points nor the time. Tolerances over its
  first 30 ns, against 50,839 points and 973 s at 1.5 ps under chgtol 1e-18: chgtol 1e-17 43,272
  points and 860 s, FB's edges within 0.34 ps; reltol 2e-3 43,723 and 836 s, 0.55 ps; both 40,144
  and 764 s, 1.01 ps; chgtol 1e-17 with trtol 14 40,023 and 772 s, 0.99 ps; chgtol 1e-16 39,080 and
  751 s, 1.68 ps. At most 23 % less CPU, for edges a picosecond off: none was taken.
- **The settling deck's step is set by its accuracy.** Its first 100 ns at tt (the same run's
  deck) took 30,902 points and 267 s at 5 ps under chgtol 1e-18, 62 % of the steps at the limit.
  Under 1e-17 at 5 ps it took 28,333 points with the phase error 4.4 ps off by cycle 25; gear under
  1e-17 at 10 ps 28,604 points, 39.6 ps off; gear under 1e-18 at 20 ps 34,948 points; trap at 10 ps
  stopped 18.5 ns in under 1e-18 and 2.5 ns in under 1e-17. With wire load on the detector's 11
  stack nodes it ran through at 10 ps (21,555 points, 218 s) but 10.1 ps off, while the load alone
  moved the errors at 5 ps by 0.9 ps. The deck stays at 5 ps under 1e-18.
- **The stops at 3 ps follow the counter's unloaded nodes.** A hold of bench loop (the detector
  held, VCTRL on a source; the same run's deck at tt) at 3 ps and the default chgtol stopped 0.517
  ns in whatever node ngspice named: xcore.xpfd.u_m, xcore.xcp.xr with abstol 1e-10, and the same
  instant with vntol 1e-5, gmin 1e-10, rshunt 1e12 or the detector replaced by sources; rshunt 1e9
  moved it to 2.03 ns, and 2 fF on FB to 0.67 ns, at node xcore.xosc.ck8b. At that instant the
  counter's stack nodes, which carry no wire load and, as the kit's cards take no junction
  geometry, no diffusion capacitance, stood outside the rails: ua22 at -146 mV after falling 138 mV
  in its last five steps, ua01 and ua02 at 737 mV; FB, held on its capacitance between its pulses, had stood at
  0.81 V before its fall. With {cwire} on the 27 nodes of cnt that have none (RSTB, a logic net,
  among them) and on the detector's 11, the hold ran its 24 ns at 3 ps and the default chgtol, and
  the 40-cycle deck's first 30 ns ran through at 3 ps (29,879 points and 584 s at the default
  chgtol, 32,555 and 653 s under 1e-16), but with FB's edges 8.3 and 3.6 ps from the same circuit's
  deck at 1.5 ps under 1e-18: the detector's charge still needs the tight chgtol. The loads were
  not put in the leaves: from a start carried over from a hold without them the deck's VCTRL moved
  by 43 mV, so every row through cnt and pfd needs its runs again with them (pending row
  stack_node_load).
- **The landing run of commit 27d019d did not end within CI's 120 minutes.** The clean-clone run
  of commit ab97cbb on this machine needed 62,807 s of the benches' CPU (bench flow's 1,332 s run
  alone), where eight cores give 57,600 s in 120 minutes. A processor-sharing schedule of those
  CPU seconds gives its spec check 142.2 minutes at -j 10, 141.6 at -j 15 and 139.7 at -j 20, and 142.5
  to 148.7 with benches loop and settle given the CPU first: no start order gets it under. A deck's
  CPU moves with the machine, not with what runs beside it: the 40-cycle deck's first 30 ns at tt
  took 434 s for 45,446 points in a run by hand on commit 8d90a0b (717 instances) and 973 s for
  50,839 points by hand on 2026-12-26, on the deck of the CI run of commit ab97cbb (477 instances),
  where one nanosecond of it took 26.1 s beside six other runs and 26.8 s beside one. The clean-clone run of commit d96ff01, with the
  same decks, passed in 162 minutes, its benches at 66,617 s of CPU. Not mended: pending row
  cost_budget.
- **The landing run of commit 2810ba4 did not end within CI's 120 minutes, and the sign-off run
  left cores idle.** It carried the decks of commit d96ff01. The clean-clone run of commit
  97c4150, the same decks at -j 15, passed on this machine in 104.8 minutes on a day when it ran
  them at about 1.5 times the speed of that of commit d96ff01 (the benches at 40,756 s of CPU
  against 66,617; the spec check 5876 s, the faults 373 s with five cores each against 830 s with
  three at -j 10 in that run, as c2_decimal's bench model runs its five corners at once). The benches kept 6.9 of the 8 cores busy:
  bench loop at ss_hot, ss_cold, ff_cold and ff_hot is 22nd to 25th in signoff's start order, and
  its 40-cycle decks ended the check with three to five cores idle. Two attempts to start them
  sooner were stopped, with every bench but loop and settle at nice 10 and the decks saving only
  the vectors read back (every node and branch at every point took 1.1 to 1.5 GB for a 40-cycle
  deck; bench model at tt printed the same figures so, and three of bench loop's decks the same
  waveforms and end states to the last digit). At -j 20 (commit 459dbf8) bench model at nice 10
  held its places, and bench loop at ff_hot started its holds only 50 minutes in. At -j 33
  (commit 634cf71) the five loops and five settles shared the eight cores among sixteen ngspice
  runs, their 40-cycle decks only 3.6 to 12.0 minutes of CPU in after 47 minutes, while benches
  osc, preset and flow, at nice 10, had barely begun, so the run would have ended no sooner. The
  sign-off runs at -j 15 again. Not mended: the benches' CPU, which on a machine at the speed of
  the run of commit d96ff01 needs more than CI's 120 minutes (pending row cost_budget).
