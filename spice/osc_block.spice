* osc_block: the oscillator block of the fabric clock PLL (architecture, SPICE above the leaves).
* The banded ring closed inside the frequency-locked loop: bias, transconductor, converter, integrator,
* ring, window comparator and the three TSPC divide-by-2 stages (D2, D4 = CK4, D8 = CK8).
* Polarity (architecture, Polarity): higher VCTRL draws more current out of the collection node GMO,
* whose charge is taken out of SUM with each packet, so VTUNE rises and the ring speeds up until the
* converter's packets (Cf*VREF each, one every two ring periods) balance it:
*   f = 8*(M*Io + gm*(VCTRL - VMID)) / (k*Cf*VREF), k = 4.
* GMO: the transconductor's output port (named SUM in the transconductor's port list) meets the
* converter's rotating collection capacitors here, not the integrator's SUM.
.subckt osc_block VCTRL M3 M2 M1 M0 TRIM3 TRIM2 TRIM1 TRIM0 B2 B1 B0 FRST EN FAST
+ OSC Q2 CK8 WHI WLO WOUT IBIAS VMID VTUNE VDD VSS
Xbias EN FAST IBIAS IBGM VREF VMID VH VL VHH VLL VDD VSS bias
Xgm   VCTRL VMID M3 M2 M1 M0 IBGM GMO VDD VSS gm
Xf2v  CK8 CK8B CK4 CK4B TRIM3 TRIM2 TRIM1 TRIM0 VREF VMID GMO SUM VDD VSS f2v
Xint  SUM VTUNE FRST TRIM3 TRIM2 TRIM1 TRIM0 VMID VDD VSS integ
Xring VTUNE B2 B1 B0 OSC VDD VSS ring
Xwc   VTUNE VH VL VHH VLL WHI WLO WOUT VDD VSS wcomp
Xd2   OSC Q2 Q2B VDD VSS div2
Xd4   Q2 CK4 CK4B VDD VSS div2
Xd8   CK4 CK8 CK8B VDD VSS div2
.ends osc_block

* osc_block_beh: the same block with the ring and the dividers behavioural (a phase integrator on the
* ring's table fitted at the corner), for the long settling run. It also holds the behavioural counter,
* so it gives FB (rising edge every 2*nhalf ring periods) in place of Q2.
.subckt osc_block_beh VCTRL M3 M2 M1 M0 TRIM3 TRIM2 TRIM1 TRIM0 FRST EN FAST
+ OSC FB CK8 WHI WLO WOUT IBIAS VMID VTUNE VDD VSS nhalf=12 tdiv2=0 tcnt=0 phi0=0
Xbias EN FAST IBIAS IBGM VREF VMID VH VL VHH VLL VDD VSS bias
Xgm   VCTRL VMID M3 M2 M1 M0 IBGM GMO VDD VSS gm
Xf2v  CK8 CK8B CK4 CK4B TRIM3 TRIM2 TRIM1 TRIM0 VREF VMID GMO SUM VDD VSS f2v
Xint  SUM VTUNE FRST TRIM3 TRIM2 TRIM1 TRIM0 VMID VDD VSS integ
Xwc   VTUNE VH VL VHH VLL WHI WLO WOUT VDD VSS wcomp
Xbeh  VTUNE OSC Q2 CK4 CK4B CK8 CK8B FB VDD VSS ring_beh nhalf={nhalf} tdiv2={tdiv2} tcnt={tcnt}
+     phi0={phi0} tedge=25p
.ends osc_block_beh
