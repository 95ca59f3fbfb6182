Design review cases held against the plan
=========================================

Cases from the second review of the plan (found by reading the plan and the specification), each
entered here because it held for the plan as written, in the project's words, with what was done.
The status of each is in the review table (Review table and cost) and, where a part is owed, in the
pending list.

1. VREF still settling during trim
----------------------------------
The plan filters VREF below 100 kHz (a time constant of about 1.6 µs) but gives the bias 0.2 µs of
the lock budget, and trim starts about 0.7 µs after reset. Counts taken while VREF is still rising
read the frequency high, so the successive approximation keeps too large a code, and once VREF has
settled VCTRL's ±4.8 % cannot cover the error. Waiting for VREF instead costs about 8 µs of the 12 µs
lock budget.

Done: the bias leaf has a FAST input that bypasses the filter's resistance while it is high; the
logic is to open it before trim. The bias block deck shows VREF's settling within 0.5 % with the
bypass held for the first 0.2 µs and without it: 130 ns against 8.6 µs at tt, 95 to 224 ns over
the corners (224 ns at ss_hot, over the 0.2 µs of the budget: open); that was the first cut. The
lean bias keeps the bypass (an 8-fin NMOS across its 320k/5p filter); its block deck gives VREF's
start-up from EN with FAST held in 192 (ff_cold) to 330 ns (ss_hot), 263 ns at tt: still over the
0.2 µs (pending, budget_bias).
Done: bench model measures VREF's settling from EN with FAST held on the transistor bias at each
corner (264 ns at tt, 191 to 348 ns over the corners in this round's runs) and the logic holds FAST
for that many reference cycles (at least 50) before band tracking and trim; the lock time from reset,
the Verilated logic against the model's analog, is 5.1 to 5.7 us over N = 20..30 at every corner
(row lock_time). The bias's own start-up stays over its 0.2 us budget (pending, budget_bias).

2. A ring stopped at the reset level of VTUNE is never started
--------------------------------------------------------------
Reset selects band 0 and pulls VTUNE to the slow end. If the current-starved ring does not oscillate
there, no converter packet is clocked, the collection capacitors never reach SUM, VTUNE stays put,
and the dead-divider watchdog re-applies the same reset state forever.

Done: the ring carries an always-on starving device, so it oscillates at VTUNE = 0 in band 0; the
ring's block deck measures the frequency there at every corner (first cut: 2.3 to 4.5 GHz in
band 0 at VTUNE = 0; the lean ring, whose band-0 current is its keep-alive: 1.89 to 2.53 GHz),
and the divide-by-2's block deck toggles down to 0.25 GHz at ff_hot. The loop bench
releases the oscillator block from FRST at every corner (with the ring behavioural).
Done in bench osc: the transistor oscillator block released from FRST with every node of the loop
at 0 V (the bias at its operating point) at every corner: VTUNE comes inside VL..VH (6.7 to 100 mV
inside, row osc_case2_start), but at the 16 ns read f is still 10 to 32 % from f(VMID) at four
corners, SUM creeping with about 12 ns (open, row osc_case2_settled).

3. A new N without re-trim can push VCTRL out of its window
-----------------------------------------------------------
Trim at N = 20 absorbs the mean offset of the ten offset units that are on; at N = 30 five more
units that trim never saw add about 0.7 to 1.4 % sigma of frequency error, against the 0.65 % of the
±4.8 % VCTRL window that the residual, count and drift leave. Only the pump bench draws mismatch.

Done in the sequencer (rtl/pll_seq.sv): a new N takes effect at a safe edge (M moves on REF's
falling edge), then the pump turns off (PRESET), VCTRL is preset, and band tracking and trim run
again before relock; bench logic's cases n_change_locked and n_change_before_lock (N 24 -> 30 -> 20
while locked: codes 8 and 6, each the nearest for its M, relock in 4.67 and 4.72 us). Not built: a
mismatch bench of the transconductor's units (only the pump bench draws mismatch).

4. FLL bandwidth and overshoot are not held where VTUNE sits after temperature drift
------------------------------------------------------------------------------------
The plan bounds the FLL bandwidth at the inner window, yet the band is frozen while locked, so a
part locked at −40 °C near a window edge and heated to 125 °C runs with VTUNE out in the drift
region, where the ring's fine gain, and so the FLL bandwidth, is not bounded.

Done in bench osc: the band chosen at the corner's temperature and kept at the other extreme
(the ring run with `.temp` at the corner's process and supply), an FLL step there: 107.9 to
298.9 MHz, overshoot 3.8 to 6.3 % at every corner (rows osc_case4_fll_bw, osc_case4_overshoot);
the drift room of each band over VLL..VHH is -0.30 % at ss_cold (open, row osc_drift_room).
