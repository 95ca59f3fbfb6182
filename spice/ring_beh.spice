* ring_beh: behavioural ring and dividers (architecture, Blocks and ports: SPICE above the leaves).
* It stands in for the transistor ring, D2, D4, D8 and the counter in the long settling run:
*   OSC  = f(VTUNE)      the ring (ring, with its band fixed by the table)
*   Q2   = f/2           D2's Q, the counter's clock
*   CK4  = f/4, CK4B     D4's Q and QB (converter phases)
*   CK8  = f/8, CK8B     D8's Q and QB (converter phases)
*   FB   = f/(2*nhalf)   the counter, nhalf = M = N/2 (10..15)
* Ports: VTUNE OSC Q2 CK4 CK4B CK8 CK8B FB VDD VSS.
* Polarity (architecture, Polarity): higher VTUNE is a faster ring; ringfit writes only points whose
* frequency rises with VTUNE (every step over the outer window; flat tails outside it are cut).
*
* Frequency: ringf(v), in GHz, a .func in ring_table.spice, which ringfit writes into the run
* folder for one band from the ring's bench at the corner; the deck includes it beside this file
* (in either order), so one subcircuit serves every corner. A deck that includes this file but
* instantiates no ring_beh needs no table; an instance without the table is a fatal error
* ("no such function 'ringf'"). Beyond the table's ends the frequency holds the end value
* (clamped in the table's function).
* Phase: Cphi = 1 nF charged by a current equal to f in GHz: dV/dt = f[GHz]/1n = f in cycles/s, so
* v(phi) counts OSC cycles. Before the transient (time = 0) the same source holds phi at phi0
* (with uic, the capacitor's ic does).
* Outputs: vdd/2*(1 + tanh(a*sin(2*pi*phase/n))), n = 1, 2, 4, 8, 2*nhalf. Each rises where its
* phase is a multiple of n, as a ripple chain of rising-edge dividers does. a = n*ka/f makes the
* 10-90 % edge tedge at any frequency (tanh crosses 10..90 % over +-1.0986 of its argument). The
* frequency in a's denominator is held at 0.1 GHz or more, so that the operating point's first
* Newton iterations (fq still at 0 V) give no division by zero.
* Delays: each divide-by-2 stage adds tdiv2 and the counter adds tcnt after Q2; a delay td is a
* phase shift of f*td cycles (exact while f holds over td).
* Edge frequency: a and the delays read fqs, the frequency through a first-order lag of tfs (20 ps,
* under an eighth of a 6 GHz cycle), not fq itself. With fq there, an edge of CK4 or CK8 that
* couples charge onto VTUNE (the converter's switches, the integrator) moved fq, and so the same
* edge, within the same time point: a loop with no state in it, which at 3.5 to 20 ps steps ended
* in "Timestep too small" at the first clock edge (settling deck, ss_hot). The phase integrates fq
* itself, so the frequency and the phase are as before; only the edges' shape and the delays lag.
* OSC and Q2: osc = 0 holds both at VSS (the settling and FLL decks load neither: the 6 GHz and
* 3 GHz squares are then not evaluated); osc = 1 (default) gives them as above.
* Supply: the outputs are ideal sources from VSS; nothing is drawn from VDD (not for power runs).
* VTUNE is sensed only: the ring's input capacitance is not modelled.
* Time step: a max step of tedge/5 or less resolves the edges; nothing else limits the step
* (5 ps steps put edges within 0.32 ps of their time at tedge = 7p, 0.03 ps at tedge = 25p).
*
* Parameters: nhalf (M), tdiv2, tcnt (s), tedge (10-90 % edge, s), phi0 (start phase, OSC cycles),
* tfs (the edge frequency's lag, s), osc (1: OSC and Q2 given; 0: held at VSS).
* Use (ringfit FIGURES --vdd V --target GHZ --out RUN/ring_table.spice writes the table):
*   .include <project>/spice/ring_beh.spice
*   .include RUN/ring_table.spice
*   Xring VTUNE OSC Q2 CK4 CK4B CK8 CK8B FB VDD VSS ring_beh nhalf=12 tdiv2=15p tcnt=40p
* Probes: v(xring.phi) phase (OSC cycles), v(xring.fq) frequency (GHz), v(xring.fqs) its lagged copy.
.subckt ring_beh VTUNE OSC Q2 CK4 CK4B CK8 CK8B FB VDD VSS nhalf=12 tdiv2=0 tcnt=0 tedge=7p phi0=0
+ tfs=20p osc=1
* Internal nodes are ground-referenced (a source's expression on two nodes costs twice the load
* time); the outputs sit on VSS through their sources' own terminals.
* frequency in GHz (volts), half the supply, and the phase integrator (cycles)
Bf   fq  0 V = ringf(v(VTUNE,VSS))
Bhv  hv  0 V = v(VDD,VSS)/2
Bphi 0 phi I = time > 0 ? v(fq) : ({phi0} - v(phi))
Cphi phi 0 1n ic={phi0}
* the edge frequency: fq through a lag of tfs (1 kOhm, tfs/1k; a model element, not scaled by the corner)
Rfs  fq fqs 1k
Cfs  fqs 0 {tfs/1k}
* phases of the divider outputs, delayed (OSC cycles)
Bp2  p2  0 V = v(phi) - {tdiv2*1e9}*v(fqs)
Bp4  p4  0 V = v(phi) - {2*tdiv2*1e9}*v(fqs)
Bp8  p8  0 V = v(phi) - {3*tdiv2*1e9}*v(fqs)
Bpfb pfb 0 V = v(phi) - {(tdiv2+tcnt)*1e9}*v(fqs)
* squares: a = n*ka/f, ka = 2*1.0986/(2*pi*tedge) with f in GHz
Bosc OSC  VSS V = {osc} > 0 ? v(hv)*(1 + tanh({1*2.1972/(2*pi*tedge*1e9)}/max(v(fqs),0.1)*sin(2*pi*v(phi)))) : 0
Bq2  Q2   VSS V = {osc} > 0 ? v(hv)*(1 + tanh({2*2.1972/(2*pi*tedge*1e9)}/max(v(fqs),0.1)*sin(pi*v(p2)))) : 0
Bc4  CK4  VSS V = v(hv)*(1 + tanh({4*2.1972/(2*pi*tedge*1e9)}/max(v(fqs),0.1)*sin(pi/2*v(p4))))
Bc4b CK4B VSS V = v(hv)*(1 - tanh({4*2.1972/(2*pi*tedge*1e9)}/max(v(fqs),0.1)*sin(pi/2*v(p4))))
Bc8  CK8  VSS V = v(hv)*(1 + tanh({8*2.1972/(2*pi*tedge*1e9)}/max(v(fqs),0.1)*sin(pi/4*v(p8))))
Bc8b CK8B VSS V = v(hv)*(1 - tanh({8*2.1972/(2*pi*tedge*1e9)}/max(v(fqs),0.1)*sin(pi/4*v(p8))))
Bfb  FB   VSS V = v(hv)*(1 + tanh({2*nhalf*2.1972/(2*pi*tedge*1e9)}/max(v(fqs),0.1)*sin(pi/{nhalf}*v(pfb))))
.ends ring_beh
