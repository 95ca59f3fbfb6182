* osc_block: the oscillator block of the fabric clock PLL (architecture, SPICE above the leaves; The
* oscillator block). The banded ring closed inside the frequency-locked loop: bias, transconductor,
* converter, integrator, ring, window comparator, the three TSPC divide-by-2 stages (D2, D4 = CK4,
* D8 = CK8) and the converter's clock drivers (four buf).
* Polarity (architecture, Polarity): the transconductor draws M*Io + gm*(VCTRL - VMID) out of GMO, the
* top plate of the slice that is collecting; the converter then puts each slice's net charge
* Cf*(VREF - VMID) - Q_gm into SUM in one event, so more gm current means less charge into SUM, VTUNE
* rises and the ring speeds up until the packets (one every two ring periods) balance it:
*   f = 8*(M*Io + gm*(VCTRL - VMID)) / (k*Cf*Vpk), k = 4, Vpk = VREF - VMID.
* Trim: the thermometer code T15..T1 (code c sets T1..Tc high) sets Cf in the converter and Cint in the
* integrator alike; a higher code is a larger Cf and a lower frequency. The logic decodes; no leaf does.
* Ports: VCTRL M3..M0 T15..T1 B2..B0 FRST EN FAST | OSC Q2 CK8 WHI WLO WOUT IBIAS VREF VMID VTUNE | VDD VSS.
* VREF (the bias's fast follower, which supplies the packets) is a port so that a deck can put the
* converter's mean current on it at the operating point; nothing above the block uses it.
* Clock lines: each of CK4, CK4B, CK8, CK8B drives about 1680 fins of the converter's switch gates
* (about 115 fF), far more than a div2 output (4/3 fins) can swing at 1.5 GHz; with the dividers on the
* switches directly the block's FLL runs VTUNE to VSS (loop bench, pll_core pre-run at tt). So each
* line passes a buf leaf (four inverters, 32 fins at the end); D8 is clocked by D4's own output, so
* CK4 and CK8 keep their order. Interim: the architecture's block list names no clock driver.
.subckt osc_block VCTRL M3 M2 M1 M0 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1
+ B2 B1 B0 FRST EN FAST OSC Q2 CK8 WHI WLO WOUT IBIAS VREF VMID VTUNE VDD VSS
Xbias EN FAST IBIAS IBGM VREF VMID VH VL VHH VLL VDD VSS bias
Xgm   VCTRL VMID M3 M2 M1 M0 IBGM GMO VDD VSS gm
Xf2v  CK8 CK8B CK4 CK4B T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VREF VMID GMO SUM VDD VSS f2v
Xint  SUM VTUNE FRST T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VMID VDD VSS integ
Xring VTUNE B2 B1 B0 OSC VDD VSS ring
Xwc   VTUNE VH VL VHH VLL WHI WLO WOUT VDD VSS wcomp
Xd2   OSC FRST Q2 Q2B VDD VSS div2
Xd4   Q2 FRST C4 C4B VDD VSS div2
Xd8   C4 FRST C8 C8B VDD VSS div2
Xb4   C4 CK4 VDD VSS buf
Xb4b  C4B CK4B VDD VSS buf
Xb8   C8 CK8 VDD VSS buf
Xb8b  C8B CK8B VDD VSS buf
.ends osc_block

* osc_block_beh: the same block with the ring and the dividers behavioural (ring_beh: a phase integrator
* on the ring's table fitted at the corner, for one band), for the FLL runs and the long settling run.
* It also holds the behavioural counter, so it gives FB (a rising edge every 2*nhalf ring periods) in
* place of Q2. The band is the table's, so B2..B0 are not ports. osc = 0 holds OSC at VSS (ring_beh).
.subckt osc_block_beh VCTRL M3 M2 M1 M0 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1
+ FRST EN FAST OSC FB CK8 WHI WLO WOUT IBIAS VREF VMID VTUNE VDD VSS
+ nhalf=12 tdiv2=0 tcnt=0 phi0=0 osc=1
Xbias EN FAST IBIAS IBGM VREF VMID VH VL VHH VLL VDD VSS bias
Xgm   VCTRL VMID M3 M2 M1 M0 IBGM GMO VDD VSS gm
Xf2v  CK8 CK8B CK4 CK4B T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VREF VMID GMO SUM VDD VSS f2v
Xint  SUM VTUNE FRST T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VMID VDD VSS integ
Xwc   VTUNE VH VL VHH VLL WHI WLO WOUT VDD VSS wcomp
Xbeh  VTUNE OSC Q2 CK4 CK4B CK8 CK8B FB VDD VSS ring_beh nhalf={nhalf} tdiv2={tdiv2} tcnt={tcnt}
+     phi0={phi0} tedge=25p osc={osc}
.ends osc_block_beh
